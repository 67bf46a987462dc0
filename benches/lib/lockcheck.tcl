package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval lockcheck {}

proc lockcheck::number {value what} {
    if {![measure::is_number $value]} {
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

# lowest value of several waveforms on one time axis, from a time on
proc lockcheck::lowest_over {times waves from} {
    number $from start
    if {[llength $waves] == 0} { error "lockcheck: lowest_over needs at least one waveform" }
    set lowest ""
    foreach values $waves {
        if {[llength $values] != [llength $times]} { error "lockcheck: a waveform and its times differ in length" }
        foreach time $times value $values {
            if {$time < $from} continue
            set value [number $value value]
            if {$lowest eq "" || $value < $lowest} { set lowest $value }
        }
    }
    if {$lowest eq ""} { error "lockcheck: no sample at or after $from" }
    return $lowest
}

# one closed-loop run from its wrdata file: the oscillator difference first, the sampling clock second
proc lockcheck::read_run {path t_osc edge clock_level} {
    set wave [measure::read_wrdata $path]
    set times [dict get $wave time]
    set columns [dict get $wave values]
    if {[llength $columns] < 2} {
        error "lockcheck: $path holds [llength $columns] vectors, needs the oscillator and the clock"
    }
    set oscillator [measure::crossings $times [lindex $columns 0] 0 $edge]

    # the sampler holds on the falling edge of trk
    set samples [measure::crossings $times [lindex $columns 1] $clock_level fall]
    if {[llength $samples] == 0} {
        error "lockcheck: $path has no sampling edge"
    }
    return [dict create oscillator $oscillator samples $samples \
        phase [measure::phase_errors $oscillator $samples $t_osc] wave $wave]
}

# difference of two errors taken to the nearest cycle, since an error near half a period reads at
# either end of the range; a period of 0 leaves it as it is
proc lockcheck::wrap {value period} {
    if {$period <= 0} { return $value }
    return [expr {$value - $period * round($value / $period)}]
}

# final error, its spread and the cycle count over the last judge reference periods of a run; with a
# period the errors are followed across the wrap at half a period
proc lockcheck::judged {run judge {period 0}} {
    if {![string is integer -strict $judge] || $judge < 1} {
        error "lockcheck: judged cycles must be a positive integer, got '$judge'"
    }
    set phase [dict get $run phase]
    set samples [dict get $run samples]
    if {[llength $phase] != [llength $samples]} {
        error "lockcheck: [llength $phase] errors for [llength $samples] samples"
    }
    if {[llength $samples] < $judge + 1} {
        error "lockcheck: [llength $samples] samples are too few to judge $judge cycles"
    }
    set tail [lrange $phase end-$judge end]
    set first [number [lindex $tail 0] error]
    set tail [lmap value $tail {expr {$first + [wrap [expr {[number $value error] - $first}] $period]}}]
    set final [expr {[tcl::mathop::+ 0.0 {*}[lmap value $tail {number $value error}]] / [llength $tail]}]
    set spread 0.0
    foreach value $tail {
        set spread [expr {max($spread, abs($value - $final))}]
    }
    set count [measure::count_between [dict get $run oscillator] [lindex $samples end-$judge] [lindex $samples end]]
    return [dict create start [lindex $phase 0] final $final spread $spread count_error [expr {$count - 32 * $judge}]]
}

# the count error of larger size, the first on a tie
proc lockcheck::worst_count {errors} {
    if {[llength $errors] == 0} { error "lockcheck: no count errors to pick from" }
    set worst [lindex $errors 0]
    foreach value $errors {
        if {![string is integer -strict $value]} { error "lockcheck: count error is not an integer: '$value'" }
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# settling runs from +e and -e: locked when both start at least 0.8 e on their own side of the
# final lock point, end within tolerance of each other, hold steady and count exactly. With a period,
# errors are compared across the wrap at half a period
proc lockcheck::settling {plus minus e tolerance judge {period 0}} {
    number $e "start error"
    number $tolerance tolerance
    number $period period
    if {$e <= 0 || $tolerance <= 0} { error "lockcheck: start error and tolerance must be positive" }
    set high [judged $plus $judge $period]
    set low [judged $minus $judge $period]
    set gap [wrap [expr {[dict get $high final] - [dict get $low final]}] $period]
    set lock_point [wrap [expr {[dict get $high final] - $gap / 2.0}] $period]
    set start_plus [wrap [expr {[dict get $high start] - $lock_point}] $period]
    set start_minus [wrap [expr {[dict get $low start] - $lock_point}] $period]
    set spread [expr {max([dict get $high spread], [dict get $low spread])}]
    set count_error [worst_count [list [dict get $high count_error] [dict get $low count_error]]]
    set locked [expr {$start_plus >= 0.8 * $e && $start_minus <= -0.8 * $e
        && abs($gap) <= $tolerance && $spread <= $tolerance && $count_error == 0}]
    return [dict create locked $locked lock_point $lock_point start_plus $start_plus start_minus $start_minus \
        gap $gap spread $spread count_error $count_error]
}

# transistor runs from +e and -e: the correction has the right sign when the gap between their
# errors shrinks over the run, and each run must count exactly 32 cycles a reference period.
# the gap must close by more than a tenth, since crossing interpolation alone moves it by a few fs.
# with a period the gap is taken across the wrap at half a period
proc lockcheck::correction {plus minus cycles {period 0}} {
    number $period period
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "lockcheck: cycles must be a positive integer, got '$cycles'"
    }
    set counts {}
    foreach run [list $plus $minus] {
        set samples [dict get $run samples]
        if {[llength $samples] < $cycles + 1 || [llength [dict get $run phase]] != [llength $samples]} {
            error "lockcheck: a run has [llength $samples] samples, needs [expr {$cycles + 1}] with their errors"
        }
        set count [measure::count_between [dict get $run oscillator] [lindex $samples 0] [lindex $samples $cycles]]
        lappend counts [expr {$count - 32 * $cycles}]
    }
    set high [dict get $plus phase]
    set low [dict get $minus phase]
    set gap_start [wrap [expr {[number [lindex $high 0] error] - [number [lindex $low 0] error]}] $period]
    set gap_end [wrap [expr {[number [lindex $high $cycles] error] - [number [lindex $low $cycles] error]}] $period]
    if {$gap_start == 0} { error "lockcheck: both runs start at the same error, so no correction can be judged" }
    set sign [expr {abs($gap_end) < 0.9 * abs($gap_start) ? 1 : -1}]
    return [dict create correction_sign $sign gap_start $gap_start gap_end $gap_end \
        count_error [worst_count $counts] count_plus [lindex $counts 0] count_minus [lindex $counts 1]]
}

# charge that a current column carries over a window, by trapezoids
proc lockcheck::charge {times amps from to} {
    set unit [lrepeat [llength $times] -1.0]
    return [expr {[measure::average_power $times $unit $amps $from $to] * ($to - $from)}]
}

# lock point of a sampling detector from its charge per period against the sampled error. The held
# voltage is a sine of the error with an unknown phase, so the fit is q = a sin(p) + c cos(p) + b with
# p = 2 pi e / T, and the lock point is the zero where the charge rises with the error
proc lockcheck::lock_point {errors charges t_osc} {
    measure::numbers lock_point errors $errors 3
    measure::numbers lock_point charges $charges 3
    if {[llength $errors] != [llength $charges]} {
        error "lockcheck: [llength $errors] errors for [llength $charges] charges"
    }
    set pi [expr {acos(-1)}]

    # normal equations
    foreach name {xx xy x yy y n xq yq q qq} { set sum($name) 0.0 }
    foreach error $errors charge $charges {
        set x [expr {sin(2 * $pi * $error / $t_osc)}]
        set y [expr {cos(2 * $pi * $error / $t_osc)}]
        foreach name {xx xy x yy y n xq yq q qq} value [list [expr {$x * $x}] [expr {$x * $y}] $x [expr {$y * $y}] $y 1.0 \
                [expr {$x * $charge}] [expr {$y * $charge}] $charge [expr {$charge * $charge}]] {
            set sum($name) [expr {$sum($name) + $value}]
        }
    }
    set matrix [list [list $sum(xx) $sum(xy) $sum(x)] [list $sum(xy) $sum(yy) $sum(y)] [list $sum(x) $sum(y) $sum(n)]]
    set right [list $sum(xq) $sum(yq) $sum(q)]
    set determinant [determinant $matrix]
    if {abs($determinant) <= 1e-6 * $sum(n) ** 3} {
        error "lockcheck: the errors span too little of the detector to fit it"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced [lmap row $matrix value $right {lreplace $row $column $column $value}]
        lappend solution [expr {[determinant $replaced] / $determinant}]
    }
    lassign $solution a c b
    set swing [expr {hypot($a, $c)}]
    if {$swing <= 1e-6 * sqrt($sum(qq) / $sum(n))} {
        error "lockcheck: the charge does not change with the error, so there is no detector"
    }
    if {abs($b) >= $swing} {
        error "lockcheck: the charge offset exceeds the detector's swing, so there is no lock point"
    }
    set turn [expr {asin(-$b / $swing)}]
    set phase [expr {$turn - atan2($c, $a)}]
    set phase [expr {$phase - 2 * $pi * round($phase / (2 * $pi))}]
    return [dict create lock_point [expr {$t_osc * $phase / (2 * $pi)}] \
        slope [expr {$swing * cos($turn)}] offset $b]
}

proc lockcheck::determinant {matrix} {
    lassign $matrix r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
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

# sg13_lv devices of one subcircuit in a netlist, as lists of their terminal nets
proc lockcheck::lv_devices {netlist cell} {
    set inside 0
    set devices {}
    set text [string map [list "\n+" " "] $netlist]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0} continue
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $cell]}]
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            if {$inside} break
            continue
        }
        if {!$inside || ![string match x* [lindex $fields 0]]} continue
        set model [lsearch -regexp $fields {^sg13_lv_(nmos|pmos)$}]
        if {$model > 1} {
            lappend devices [lrange $fields 1 [expr {$model - 1}]]
        }
    }
    if {[llength $devices] == 0} {
        error "lockcheck: no sg13_lv device in subcircuit $cell"
    }
    return $devices
}

# largest voltage between any two terminals of any device, from node voltage columns
proc lockcheck::peak_terminal_v {devices columns} {
    set peak -Inf
    foreach device $devices {
        foreach a $device {
            if {![dict exists $columns $a]} { error "lockcheck: no waveform for net $a" }
            foreach b $device {
                if {$a eq $b} continue
                if {![dict exists $columns $b]} { error "lockcheck: no waveform for net $b" }
                foreach va [dict get $columns $a] vb [dict get $columns $b] {
                    set peak [expr {max($peak, abs([number $va voltage] - [number $vb voltage]))}]
                }
            }
        }
    }
    return $peak
}

# gap between runs from +e and -e at each sample, from a cycle-by-cycle model of the sampled loop: each
# sample drops the pump's charge onto c2, which then shares it with c1 through r, and the oscillator
# integrates vtune over the cycle. The list starts with the given gap and holds one value a cycle; a
# loop that rings up past a thousand times its start keeps that value from there on
proc lockcheck::settle_gaps {kd kvco r c1 c2 t_ref f_osc gap cycles} {
    foreach {value what} [list $kd "detector gain" $kvco "oscillator gain" $r resistance $c1 "integrating capacitance" \
            $c2 "shunt capacitance" $t_ref "reference period" $f_osc "oscillator frequency"] {
        number $value $what
        if {$value <= 0} { error "lockcheck: $what must be positive, got $value" }
    }
    number $gap "start gap"
    if {$gap == 0} { error "lockcheck: start gap must not be zero" }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "lockcheck: the cycle limit must be a positive integer, got '$cycles'"
    }
    set pi [expr {acos(-1)}]
    set total [expr {$c1 + $c2}]
    set tau [expr {$r * $c1 * $c2 / $total}]
    set share [expr {exp(-$t_ref / $tau)}]
    set error $gap
    set held 0.0
    set tuning 0.0
    set gaps [list $gap]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        if {abs($error) > 1e3 * abs($gap)} {
            lappend gaps $error
            continue
        }
        set charge [expr {$kd * 2 * $pi * $f_osc * $error * $t_ref}]
        set tuning [expr {$tuning + $charge / $c2}]
        set mean [expr {($c1 * $held + $c2 * $tuning) / $total}]
        set difference [expr {$tuning - $held}]
        set area [expr {$mean * $t_ref + $c1 / $total * $difference * $tau * (1 - $share)}]
        set tuning [expr {$mean + $c1 / $total * $difference * $share}]
        set held [expr {$mean - $c2 / $total * $difference * $share}]
        set error [expr {$error - $kvco * $area / $f_osc}]
        lappend gaps $error
    }
    return $gaps
}

# reference cycles after which the modelled gap stays within the tolerance
proc lockcheck::settle_estimate {kd kvco r c1 c2 t_ref f_osc gap tolerance max_cycles} {
    number $tolerance tolerance
    if {$gap <= 0 || $tolerance <= 0} { error "lockcheck: start gap and tolerance must be positive" }
    set gaps [settle_gaps $kd $kvco $r $c1 $c2 $t_ref $f_osc $gap $max_cycles]
    set last_outside 0
    for {set cycle 1} {$cycle <= $max_cycles} {incr cycle} {
        if {abs([lindex $gaps $cycle]) > $tolerance} { set last_outside $cycle }
    }
    if {$last_outside >= $max_cycles - 1} {
        error "lockcheck: the loop does not settle within $max_cycles reference cycles"
    }
    return [expr {$last_outside + 1}]
}

# gap between the errors of two runs at each sample that both have, across the wrap with a period
proc lockcheck::run_gaps {plus minus {period 0}} {
    number $period period
    set high [dict get $plus phase]
    set low [dict get $minus phase]
    set count [expr {min([llength $high], [llength $low])}]
    if {$count == 0} { error "lockcheck: a run has no sampled error" }
    set gaps {}
    foreach a [lrange $high 0 $count-1] b [lrange $low 0 $count-1] {
        lappend gaps [wrap [expr {[number $a error] - [number $b error]}] $period]
    }
    return $gaps
}

# squared distance of measured gaps from the model at a factor on Kd, the model started from the first gap
proc lockcheck::gap_residual {gaps factor kd kvco r c1 c2 t_ref f_osc} {
    set model [settle_gaps [expr {$factor * $kd}] $kvco $r $c1 $c2 $t_ref $f_osc [lindex $gaps 0] [expr {[llength $gaps] - 1}]]
    set sum 0.0
    foreach measured [lrange $gaps 1 end] value [lrange $model 1 end] {
        set sum [expr {$sum + ($measured - $value) ** 2}]
    }
    return $sum
}

# loop gain that a measured gap sequence shows, as a factor on the given Kd Kvco: the factor whose
# modelled gaps lie closest to the measured ones in the least-squares sense, with the rms distance
proc lockcheck::fit_loop_gain {gaps kd kvco r c1 c2 t_ref f_osc} {
    measure::numbers fit_loop_gain gaps $gaps 6
    set model [list $kd $kvco $r $c1 $c2 $t_ref $f_osc]

    # coarse scan over factors of 0.05 to 20, then golden sections between the neighbours of the best
    set best ""
    for {set step 0} {$step <= 120} {incr step} {
        set value [gap_residual $gaps [expr {0.05 * 400.0 ** ($step / 120.0)}] {*}$model]
        if {$best eq "" || $value < $best_value} {
            set best $step
            set best_value $value
        }
    }
    if {$best == 0 || $best == 120} {
        error "lockcheck: the measured gaps fit no loop gain between 0.05 and 20 times the given one"
    }
    set low [expr {0.05 * 400.0 ** (($best - 1) / 120.0)}]
    set high [expr {0.05 * 400.0 ** (($best + 1) / 120.0)}]
    set golden [expr {(sqrt(5) - 1) / 2}]
    for {set round 0} {$round < 40} {incr round} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {[gap_residual $gaps $left {*}$model] < [gap_residual $gaps $right {*}$model]} {
            set high $right
        } else {
            set low $left
        }
    }
    set factor [expr {($low + $high) / 2.0}]
    set rms [expr {sqrt([gap_residual $gaps $factor {*}$model] / ([llength $gaps] - 1))}]
    return [dict create factor $factor rms $rms]
}

# lock on the two forms: the settling runs settled and were at least as long as the measured loop
# needs, and the transistor runs counted exactly and corrected the right way
proc lockcheck::verdict {settled run_cycles needed_cycles count_error correction_sign} {
    foreach {value what} [list $settled "settling verdict" $count_error "count error" $correction_sign "correction sign"] {
        if {![string is integer -strict $value]} { error "lockcheck: $what is not an integer: '$value'" }
    }
    if {![string is integer -strict $run_cycles] || $run_cycles < 1} {
        error "lockcheck: run length is not a positive integer: '$run_cycles'"
    }
    if {$needed_cycles ne "Inf" && (![string is integer -strict $needed_cycles] || $needed_cycles < 1)} {
        error "lockcheck: needed length is not a positive integer: '$needed_cycles'"
    }
    return [expr {$settled == 1 && $run_cycles >= $needed_cycles && $count_error == 0 && $correction_sign == 1}]
}

# error that a sample at a given time would read, from a straight-line fit of the last count
# oscillator crossings carried forward; the oscillator runs free until that sample
proc lockcheck::predicted_error {crossings at count t_osc} {
    measure::numbers predicted_error crossings $crossings 2
    number $at "sample time"
    number $t_osc period
    if {![string is integer -strict $count] || $count < 2} {
        error "lockcheck: the fit needs at least 2 crossings, got '$count'"
    }
    if {[llength $crossings] < $count} {
        error "lockcheck: [llength $crossings] crossings, the fit needs $count"
    }
    set used [lrange $crossings end-[expr {$count - 1}] end]
    set mean_index [expr {($count - 1) / 2.0}]
    set mean_time [expr {[tcl::mathop::+ 0.0 {*}$used] / $count}]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach time $used {
        set numerator [expr {$numerator + ($index - $mean_index) * ($time - $mean_time)}]
        set denominator [expr {$denominator + ($index - $mean_index) ** 2}]
        incr index
    }
    set period [expr {$numerator / $denominator}]
    if {$period < 0.5 * $t_osc || $period > 2 * $t_osc} {
        error "lockcheck: the crossings run at a period of $period s, far from $t_osc s"
    }
    if {$at < [lindex $used end]} { error "lockcheck: the sample at $at s falls before the last crossing" }
    set cycles [expr {round(($at - $mean_time) / $period + $mean_index) - $mean_index}]
    return [expr {$mean_time + $cycles * $period - $at}]
}

# relative change of the peak magnitude from one window to the next
proc lockcheck::swing_drift {times values from middle to} {
    foreach {value what} [list $from start $middle middle $to end] { number $value $what }
    if {!($from < $middle && $middle < $to)} { error "lockcheck: the windows must follow each other" }
    set peaks {0.0 0.0}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set slot [expr {$time < $middle ? 0 : 1}]
        lset peaks $slot [expr {max([lindex $peaks $slot], abs([number $value value]))}]
    }
    lassign $peaks first second
    if {$first <= 0 || $second <= 0} { error "lockcheck: no swing in \[$from, $to\]" }
    return [expr {$second / $first - 1}]
}

# switch tree of a DAC at a static code. A switch has its gate on a net of levels and drives none of
# them (a bit inverter does, and is kept as it is). The nets joined to the output through switches
# that are on form the path, and a switch is kept when it touches the path. The far end of an off
# switch that is kept moves to the net on which the rest of its branch sits, the one that another
# device (the ladder) reaches. Devices are lists of name, nets (drain gate source bulk), model and
# parameters
proc lockcheck::switch_path {devices levels output nmos pmos} {
    set state {}
    set joins {}
    foreach device $devices {
        lassign $device name nets model
        set gate [lindex $nets 1]
        if {$model ni [list $nmos $pmos] || ![dict exists $levels $gate]} continue

        # a device that drives a level net is a driver, not a switch of the tree
        if {[dict exists $levels [lindex $nets 0]] || [dict exists $levels [lindex $nets 2]]} continue
        set level [dict get $levels $gate]
        if {$level ni {0 1}} { error "lockcheck: level of $gate is not 0 or 1: '$level'" }
        set on [expr {$model eq $nmos ? $level : !$level}]
        dict set state $name $on
        if {$on} { lappend joins [lindex $nets 0] [lindex $nets 2] }
    }
    if {[dict size $state] == 0} { error "lockcheck: no switch is driven by the given levels" }

    # nets joined through switches that are on
    set group {}
    foreach {a b} $joins {
        set ra [root_of group $a]
        set rb [root_of group $b]
        if {$ra ne $rb} { dict set group $ra $rb }
    }
    set path [root_of group $output]

    # a branch's resting net is one that a device other than a switch reaches
    set rest {}
    foreach device $devices {
        lassign $device name nets
        if {[dict exists $state $name]} continue
        foreach net $nets {
            set root [root_of group $net]
            if {![dict exists $rest $root]} { dict set rest $root $net }
        }
    }

    set kept {}
    set touches 0
    foreach device $devices {
        lassign $device name nets model
        if {![dict exists $state $name]} {
            lappend kept $device
            continue
        }
        set ends [list [lindex $nets 0] [lindex $nets 2]]
        if {[root_of group [lindex $ends 0]] ne $path && [root_of group [lindex $ends 1]] ne $path} continue
        incr touches
        if {![dict get $state $name]} {
            foreach slot {0 2} {
                set net [lindex $nets $slot]
                set root [root_of group $net]
                if {$root eq $path} continue
                if {![dict exists $rest $root]} { error "lockcheck: the branch at $net rests on no other device" }
                lset nets $slot [dict get $rest $root]
            }
        }
        lappend kept [lreplace $device 1 1 $nets]
    }
    if {$touches == 0} { error "lockcheck: no switch reaches $output" }
    return $kept
}

proc lockcheck::root_of {groupName net} {
    upvar $groupName group
    while {[dict exists $group $net]} { set net [dict get $group $net] }
    return $net
}

# standby bias of a powered-down cell: the resistors and switches that lead from vb_tail to its own
# tail bias, and the tails on that bias with their emitter resistors, collectors moved to vcc. Devices
# are lists of name, nets and the rest of the line from the model on; the lines kept are returned
proc lockcheck::standby_load {devices pins} {
    set reached {vb_tail}
    set kept {}

    # nets reached from vb_tail through resistors and channels
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device name nets rest
            set model [lindex $rest 0]
            if {$name in $kept} continue
            if {$model in {rppd rsil rhigh}} {
                set ends [lrange $nets 0 1]
            } elseif {[string match sg13_*mos $model]} {
                set ends [list [lindex $nets 0] [lindex $nets 2]]
            } else {
                continue
            }
            if {[lindex $ends 0] ni $reached && [lindex $ends 1] ni $reached} continue
            lappend kept $name
            foreach net $ends {
                if {$net ni $reached && $net ni {vcc vdd vss}} {
                    lappend reached $net
                    set grown 1
                }
            }
        }
    }

    set lines {}
    foreach device $devices {
        lassign $device name nets rest
        if {$name ni $kept} continue
        if {[string match sg13_*mos [lindex $rest 0]] && [lindex $nets 1] ni $pins} {
            error "lockcheck: the gate of $name on the standby bias is not a pin"
        }
        lappend lines "$name [join $nets] [join $rest]"
    }

    # tails
    set tails 0
    foreach device $devices {
        lassign $device name nets rest
        if {[lindex $rest 0] ne "npn13G2" || [lindex $nets 1] ni $reached} continue
        incr tails
        set emitter [lindex $nets 2]
        lappend lines "$name vcc [join [lrange $nets 1 end]] [join $rest]"
        foreach other $devices {
            lassign $other other_name other_nets other_rest
            set ends [lrange $other_nets 0 1]
            if {[lindex $other_rest 0] ni {rppd rsil rhigh} || $emitter ni $ends || "vss" ni $ends} continue
            lappend lines "$other_name [join $other_nets] [join $other_rest]"
        }
    }
    if {$tails == 0} { error "lockcheck: no tail hangs on vb_tail" }
    return $lines
}

# cap of a settling run: margin times the length that the measured loop needs, never past limit; a
# run with no estimate goes to limit
proc lockcheck::settle_cap {needed limit margin} {
    if {![string is integer -strict $limit] || $limit < 1} { error "lockcheck: limit is not a count: '$limit'" }
    if {![string is double -strict $margin] || $margin < 1} { error "lockcheck: margin must be 1 or more: '$margin'" }
    if {$needed eq "Inf"} { return $limit }
    if {![string is integer -strict $needed] || $needed < 1} { error "lockcheck: needed length is not a count: '$needed'" }
    return [expr {min($limit, int(ceil($margin * $needed)))}]
}

# next reference cycle at which a settling run is read: none before the length that the loop needs,
# then every step cycles, never past the cap; empty once the cap is reached
proc lockcheck::next_check {done needed cap step} {
    foreach {value what} [list $done "cycles run" $cap cap $step step] {
        if {![string is integer -strict $value] || $value < 0} { error "lockcheck: $what is not a count: '$value'" }
    }
    if {$cap < 1 || $step < 1} { error "lockcheck: cap and step must be at least 1" }
    if {$done >= $cap} { return "" }
    if {$needed eq "Inf"} { return $cap }
    if {![string is integer -strict $needed] || $needed < 1} { error "lockcheck: needed length is not a count: '$needed'" }
    if {$done < $needed} { return [expr {min($needed, $cap)}] }
    return [expr {min($done + $step, $cap)}]
}

# lock point and detector slope from phase walks: each walk is a dict of errors and charges, and its
# first skip samples are dropped, since they carry the handoff from the preset. The detector clips a
# few tenths of a radian from its zero, unequally on either side, so no sine is fitted: the lock point
# is the rising zero between neighbouring samples, and the slope a straight line through the samples
# within half_span of it. The samples within window of the lock point must number min_samples and
# reach half_span on both sides. Times are in seconds of oscillator phase, the slope in charge a radian
proc lockcheck::walk_fit {walks skip t_osc window half_span min_samples} {
    foreach {value what} [list $t_osc period $window window $half_span "half span"] {
        number $value $what
        if {$value <= 0} { error "lockcheck: $what must be positive, got $value" }
    }
    foreach {value what} [list $skip "skipped samples" $min_samples "least samples"] {
        if {![string is integer -strict $value] || $value < 0} { error "lockcheck: $what is not a count: '$value'" }
    }
    if {[llength $walks] == 0} { error "lockcheck: no phase walk to fit" }
    set errors {}
    set charges {}
    foreach walk $walks {
        if {![dict exists $walk errors] || ![dict exists $walk charges]} {
            error "lockcheck: a walk needs its errors and charges"
        }
        set walk_errors [dict get $walk errors]
        set walk_charges [dict get $walk charges]
        if {[llength $walk_errors] != [llength $walk_charges]} {
            error "lockcheck: a walk has [llength $walk_errors] errors for [llength $walk_charges] charges"
        }
        if {[llength $walk_errors] <= $skip} {
            error "lockcheck: a walk of [llength $walk_errors] samples leaves none after skipping $skip"
        }
        lappend errors {*}[lrange $walk_errors $skip end]
        lappend charges {*}[lrange $walk_charges $skip end]
    }
    set lock [rising_zero $errors $charges $t_osc]

    set count 0
    set low Inf
    set high -Inf
    foreach name {x y xx xy} { set sum($name) 0.0 }
    set line 0
    foreach error $errors charge $charges {
        set distance [wrap [expr {$error - $lock}] $t_osc]
        if {abs($distance) > $window} continue
        incr count
        set low [expr {min($low, $distance)}]
        set high [expr {max($high, $distance)}]
        if {abs($distance) > $half_span} continue
        incr line
        foreach name {x y xx xy} value [list $distance $charge [expr {$distance * $distance}] [expr {$distance * $charge}]] {
            set sum($name) [expr {$sum($name) + $value}]
        }
    }
    if {$count < max(3, $min_samples)} {
        error "lockcheck: $count samples lie within $window s of the lock point, the fit needs $min_samples"
    }
    if {$low > -$half_span || $high < $half_span} {
        error "lockcheck: the walk reaches $low to $high s about the lock point, short of $half_span s either side"
    }
    set spread [expr {$line * $sum(xx) - $sum(x) ** 2}]
    if {$line < 3 || $spread <= 0} { error "lockcheck: too few samples near the lock point for its slope" }
    set slope [expr {($line * $sum(xy) - $sum(x) * $sum(y)) / $spread}]
    if {$slope <= 0} { error "lockcheck: the charge does not rise through the lock point" }
    return [dict create lock_point $lock slope [expr {$slope * $t_osc / (2 * acos(-1))}] \
        samples $count span_low $low span_high $high]
}

# rising zero of a detector sampled once round the cycle, by straight lines between neighbouring
# samples in order of error; the detector clips, so a sine fit would be pulled towards its larger side.
# where noise gives several rising zeros the steepest is taken
proc lockcheck::rising_zero {errors charges t_osc} {
    measure::numbers rising_zero errors $errors 3
    measure::numbers rising_zero charges $charges 3
    number $t_osc period
    if {$t_osc <= 0} { error "lockcheck: period must be positive" }
    if {[llength $errors] != [llength $charges]} {
        error "lockcheck: [llength $errors] errors for [llength $charges] charges"
    }
    set points [lsort -real -index 0 [lmap error $errors charge $charges {
        list [expr {$error - $t_osc * floor($error / $t_osc)}] $charge
    }]]
    lappend points [list [expr {[lindex $points 0 0] + $t_osc}] [lindex $points 0 1]]
    set best ""
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left e0 q0
        lassign $right e1 q1
        if {!($q0 < 0 && $q1 >= 0) || $e1 <= $e0} continue
        set slope [expr {($q1 - $q0) / ($e1 - $e0)}]
        if {$best eq "" || $slope > $best_slope} {
            set best [expr {$e0 - $q0 / $slope}]
            set best_slope $slope
        }
    }
    if {$best eq ""} { error "lockcheck: the charge never rises through zero, so there is no lock point" }
    return [wrap $best $t_osc]
}
