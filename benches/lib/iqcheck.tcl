package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval iqcheck {}

proc iqcheck::fail {caller message} {
    return -code error -level 2 "iqcheck::$caller: $message"
}

proc iqcheck::number {caller name value} {
    if {![measure::is_number $value]} {
        fail $caller "$name is not a finite number: \"$value\""
    }
    return $value
}

proc iqcheck::numbers {caller name values {minimum 1}} {
    if {[catch {llength $values} length]} {
        fail $caller "$name is not a list"
    }
    if {$length < $minimum} {
        fail $caller "$name has $length values, needs at least $minimum"
    }
    foreach value $values {
        if {![measure::is_number $value]} {
            fail $caller "$name holds something that is not a finite number: \"$value\""
        }
    }
    return $values
}

proc iqcheck::window {caller times values from to} {
    numbers $caller times $times 2
    numbers $caller values $values 2
    number $caller from $from
    number $caller to $to
    if {[llength $times] != [llength $values]} {
        fail $caller "times has [llength $times] points but values has [llength $values]"
    }
    if {$to <= $from} {
        fail $caller "window end $to is not after its start $from"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail $caller "window \[$from, $to\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $time $value
        }
    }
    if {[llength $inside] < 4} {
        fail $caller "fewer than 2 samples in \[$from, $to\]"
    }
    return $inside
}

# levels

proc iqcheck::swing {times values from to} {
    set inside [window swing $times $values $from $to]
    set levels {}
    foreach {time value} $inside {
        lappend levels $value
    }
    return [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
}

# time average over the samples in the window, by trapezoids
proc iqcheck::average {times values from to} {
    set inside [window average $times $values $from $to]
    set area 0.0
    lassign $inside first previous
    set last $first
    foreach {time value} [lrange $inside 2 end] {
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $last)}]
        set last $time
        set previous $value
    }
    if {$last <= $first} {
        fail average "samples in \[$from, $to\] span no time"
    }
    return [expr {$area / ($last - $first)}]
}

proc iqcheck::inside {edges from to} {
    numbers inside edges $edges 0
    number inside from $from
    number inside to $to
    set result {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend result $edge
        }
    }
    return $result
}

# phase

proc iqcheck::wrap {degrees} {
    set wrapped [expr {$degrees - 360.0 * round($degrees / 360.0)}]
    if {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# mean delay from each I edge to the nearest Q edge, in degrees of the period, in (-180, 180]
proc iqcheck::delay_degrees {i_edges q_edges period} {
    numbers delay_degrees "I edges" $i_edges
    numbers delay_degrees "Q edges" $q_edges
    number delay_degrees period $period
    if {$period <= 0} {
        fail delay_degrees "period must be positive, got $period"
    }
    set q_sorted [lsort -real $q_edges]

    # each delay is unwrapped against the first, so a spread across +-180 does not average to zero
    set sum 0.0
    set first {}
    foreach edge $i_edges {
        set nearest [measure::nearest_offset $q_sorted $edge]
        if {abs($nearest) > $period} {
            fail delay_degrees "no Q edge within one period of the I edge at $edge"
        }
        set degrees [wrap [expr {360.0 * $nearest / $period}]]
        if {$first eq {}} {
            set first $degrees
        } else {
            set degrees [expr {$first + [wrap [expr {$degrees - $first}]]}]
        }
        set sum [expr {$sum + $degrees}]
    }
    return [wrap [expr {$sum / [llength $i_edges]}]]
}

# distance from the nearer of +90 and -90
proc iqcheck::quadrature_error {degrees} {
    number quadrature_error degrees $degrees
    set wrapped [wrap $degrees]
    return [expr {abs(abs($wrapped) - 90.0)}]
}

# rising and falling delays are averaged on the circle before the error is taken, so duty-cycle skew cancels
proc iqcheck::spacing_error {i_rise q_rise i_fall q_fall period} {
    set rising [delay_degrees $i_rise $q_rise $period]
    set falling [delay_degrees $i_fall $q_fall $period]
    set mean [wrap [expr {$rising + [wrap [expr {$falling - $rising}]] / 2.0}]]
    return [quadrature_error $mean]
}

# worst over cases, each a dict with swing and error
proc iqcheck::worst {cases} {
    if {[catch {dict size $cases} count] || $count == 0} {
        fail worst "cases must be a non-empty dict of case names to results"
    }
    set swing {}
    set error {}
    dict for {name result} $cases {
        foreach key {swing error} {
            if {[catch {dict get $result $key} value]} {
                fail worst "case $name has no $key"
            }
            number worst "$key of case $name" $value
        }
        set case_swing [dict get $result swing]
        set case_error [dict get $result error]
        if {$swing eq {} || $case_swing < $swing} {
            set swing $case_swing
            set swing_case $name
        }
        if {$error eq {} || $case_error > $error} {
            set error $case_error
            set error_case $name
        }
    }
    return [dict create swing $swing swing_case $swing_case error $error error_case $error_case]
}
