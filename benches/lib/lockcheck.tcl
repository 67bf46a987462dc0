package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval lockcheck {}

proc lockcheck::number {value what} {
    if {![string is double -strict $value]} {
        error "lockcheck: $what is not a number: '$value'"
    }
    return $value
}

# reference delay that moves the first sample so that its error becomes the wanted one
proc lockcheck::aligned_delay {first_error first_edge wanted t_osc} {
    foreach {value what} [list $first_error "first error" $first_edge "first edge" $wanted "wanted error" $t_osc "period"] {
        number $value $what
    }
    if {$t_osc <= 0} { error "lockcheck: period must be positive" }
    set delay [expr {$first_edge + $first_error - $wanted}]
    while {$delay < $first_edge - $t_osc / 2.0} { set delay [expr {$delay + $t_osc}] }
    while {$delay > $first_edge + $t_osc / 2.0} { set delay [expr {$delay - $t_osc}] }
    return $delay
}

# a faster oscillator brings its crossings earlier, so the error (oscillator minus sample) falls
proc lockcheck::predicted_error {error dvtune kvco t_ref f_osc} {
    foreach {value what} [list $error error $dvtune "vtune step" $kvco kvco $t_ref "reference period" $f_osc frequency] {
        number $value $what
    }
    if {$f_osc <= 0 || $t_ref <= 0} { error "lockcheck: frequency and period must be positive" }
    return [expr {$error - $kvco * $dvtune * $t_ref / $f_osc}]
}

proc lockcheck::value_at {times values at} {
    number $at time
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "lockcheck: value_at needs equal, non-empty lists"
    }
    foreach time $times value $values {
        if {$time >= $at} { return [number $value value] }
    }
    error "lockcheck: no sample at or after $at"
}

proc lockcheck::mean_over {times values from to} {
    number $from start
    number $to end
    if {$to < $from} { error "lockcheck: window ends before it starts" }
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + [number $value value]}]
            incr count
        }
    }
    if {$count == 0} { error "lockcheck: no sample in \[$from, $to\]" }
    return [expr {$sum / $count}]
}

# lock verdict on the last samples: settled about their own mean, near a crossing, and 320 cycles in ten periods
proc lockcheck::verdict {phase samples oscillator judge tolerance t_osc} {
    if {[llength $phase] < $judge || [llength $samples] < 11} {
        error "lockcheck: [llength $phase] errors and [llength $samples] samples are too few to judge"
    }
    set final 0.0
    foreach value [lrange $phase end-[expr {$judge - 1}] end] {
        set final [expr {$final + [number $value error] / $judge}]
    }
    set count [measure::count_between $oscillator [lindex $samples end-10] [lindex $samples end]]
    return [dict create \
        settled [measure::settled $phase $tolerance $judge] \
        near [expr {abs($final) < $t_osc / 4.0}] \
        final $final \
        count_error [expr {$count - 320}]]
}

# delivered power of several supplies, each given as a volts and an amps column
proc lockcheck::power_mw {times supplies from to} {
    if {[llength $supplies] == 0 || [llength $supplies] % 2} {
        error "lockcheck: supplies come as volts and amps pairs"
    }
    set total 0.0
    foreach {volts amps} $supplies {
        set total [expr {$total + [measure::average_power $times $volts $amps $from $to]}]
    }
    return [expr {$total * 1e3}]
}
