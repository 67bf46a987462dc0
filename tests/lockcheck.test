package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib lockcheck.tcl]

proc close_to {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

set t_osc [expr {1.0 / 12.8e9}]
set t_ref 2.5e-9

# alignment

test aligned-known {first sample 12 ps early of its crossing, wanted 5 ps, moves the reference by 7 ps} {
    close_to [lockcheck::aligned_delay 12e-12 2e-9 5e-12 $t_osc] 2.007e-9 1e-16
} 1

test aligned-sign {a negative wanted error moves the reference the other way} {
    close_to [lockcheck::aligned_delay 0 2e-9 -5e-12 $t_osc] 2.005e-9 1e-16
} 1

test aligned-wraps {a shift of more than half a cycle wraps by one cycle} {
    set delay [lockcheck::aligned_delay 50e-12 2e-9 0 $t_osc]
    close_to $delay [expr {2e-9 + 50e-12 - $t_osc}] 1e-16
} 1

test aligned-garbled {a garbled error fails} -body {
    lockcheck::aligned_delay abc 2e-9 5e-12 $t_osc
} -returnCodes error -match glob -result {*not a number*}

test aligned-period {a zero period fails} -body {
    lockcheck::aligned_delay 1e-12 2e-9 5e-12 0
} -returnCodes error -match glob -result {*positive*}

# samples and windows

test value-at {the first sample at or after the time} {
    lockcheck::value_at {0 1 2 3} {10 11 12 13} 1.5
} 12

test value-at-end {past the end fails} -body {
    lockcheck::value_at {0 1 2 3} {10 11 12 13} 4
} -returnCodes error -match glob -result {*no sample*}

test mean-over {mean of the samples inside the window} {
    lockcheck::mean_over {0 1 2 3 4} {1 2 3 4 100} 1 3
} 3.0

test mean-over-empty {an empty window fails} -body {
    lockcheck::mean_over {0 1 2 3} {1 2 3 4} 1.2 1.8
} -returnCodes error -match glob -result {*no sample*}

test mean-over-garbled {a garbled value fails} -body {
    lockcheck::mean_over {0 1 2} {1 x 3} 0 2
} -returnCodes error -match glob -result {*not a number*}

test lowest-over {the lower of two waveforms after the start, whichever holds it} {
    list [lockcheck::lowest_over {0 1 2 3} {{-5 0.4 0.3 0.2} {1 0.1 0.5 0.6}} 1] \
        [lockcheck::lowest_over {0 1 2 3} {{1 0.1 0.5 0.6} {-5 0.4 0.3 0.2}} 1]
} {0.1 0.1}

test lowest-over-negative {a node below ground reads negative} {
    lockcheck::lowest_over {0 1 2} {{0.3 -0.09 0.2}} 0
} -0.09

test lowest-over-late {a start past the last sample fails} -body {
    lockcheck::lowest_over {0 1 2} {{1 2 3}} 2.5
} -returnCodes error -match glob -result {*no sample*}

test lowest-over-ragged {a waveform shorter than its times fails} -body {
    lockcheck::lowest_over {0 1 2} {{1 2}} 0
} -returnCodes error -match glob -result {*differ in length*}

test lowest-over-garbled {a garbled value fails} -body {
    lockcheck::lowest_over {0 1 2} {{1 x 3}} 0
} -returnCodes error -match glob -result {*not a number*}

# runs

# oscillator crossings that give exactly the listed error at each sample, 32 cycles a period
proc run_from {errors} {
    global t_osc t_ref
    set oscillator {}
    set samples {}
    set index 0
    foreach error $errors {
        set sample [expr {($index + 1) * $t_ref}]
        lappend samples $sample
        for {set cycle 0} {$cycle < 32} {incr cycle} {
            lappend oscillator [expr {$sample + $error + $cycle * $t_osc}]
        }
        incr index
    }
    return [dict create oscillator $oscillator samples $samples \
        phase [measure::phase_errors $oscillator $samples $t_osc]]
}

# free oscillator at frequency, its first sample at the given error
proc free_run {frequency first periods} {
    global t_osc t_ref
    set oscillator {}
    for {set cycle -2} {$cycle < 32 * $periods + 40} {incr cycle} {
        lappend oscillator [expr {$t_ref + $first + $cycle / $frequency}]
    }
    set samples {}
    for {set index 1} {$index <= $periods} {incr index} {
        lappend samples [expr {$index * $t_ref}]
    }
    return [dict create oscillator $oscillator samples $samples \
        phase [measure::phase_errors $oscillator $samples $t_osc]]
}

# errors about a lock point, decaying from the start error by the given factor a period
proc decaying {lock_point start factor periods} {
    set errors {}
    for {set index 0} {$index < $periods} {incr index} {
        lappend errors [expr {$lock_point + $start * $factor ** $index}]
    }
    return $errors
}

# wrdata file of a free oscillator and its sampling clock, 16 points a cycle, the clock falling
# through 0.6 V at every multiple of the reference period
proc free_wave {name frequency delay periods} {
    global t_osc t_ref
    set step [expr {$t_osc / 16.0}]
    set stop [expr {($periods + 0.5) * $t_ref}]
    set lines {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set oscillator [expr {0.5 * sin(2 * acos(-1) * $frequency * ($time - $delay))}]
        set since [expr {fmod($time, $t_ref)}]
        if {$since < 0.5 * $t_ref} {
            set clock [expr {max(0.0, 0.6 - 0.6 * $since / 50e-12)}]
        } else {
            set clock [expr {min(1.2, 0.6 + 0.6 * ($t_ref - $since) / 50e-12)}]
        }
        lappend lines [format "%.10e %.8e %.10e %.8e" $time $oscillator $time $clock]
    }
    return [tcltest::makeFile [join $lines \n] $name]
}

# reading a run

test read-run-known {a sine 5 ps late of each sample reads +5 ps at both samples} {
    set run [lockcheck::read_run [file join $here cases loop_run.txt] $t_osc rise 0.6]
    list [llength [dict get $run samples]] [close_to [lindex [dict get $run samples] 0] 1.25e-9 1e-15] \
        {*}[lmap error [dict get $run phase] {close_to $error 5e-12 0.05e-12}]
} {2 1 1 1}

test read-run-edge {the falling crossings of the same sine sit half a period away} {
    set run [lockcheck::read_run [file join $here cases loop_run.txt] $t_osc fall 0.6]
    close_to [lindex [dict get $run phase] 0] [expr {5e-12 - $t_osc / 2.0}] 0.05e-12
} 1

test read-run-missing {a missing file fails} -body {
    lockcheck::read_run [file join $here cases no_such_run.txt] $t_osc rise 0.6
} -returnCodes error -match glob -result {*cannot read*}

test read-run-garbled {a garbled file fails} -body {
    lockcheck::read_run [file join $here cases bad_number.txt] $t_osc rise 0.6
} -returnCodes error -match glob -result {*not a number*}

test read-run-one-vector {a file without the clock fails} -body {
    set path [tcltest::makeFile "0 0.1\n1e-10 -0.1\n2e-10 0.1" one_vector.txt]
    lockcheck::read_run $path $t_osc rise 0.6
} -returnCodes error -match glob -result {*needs the oscillator and the clock*}

test read-run-no-clock-edge {a clock that never falls fails} -body {
    set path [tcltest::makeFile "0 0.1 0 1.2\n1e-10 -0.1 1e-10 1.2\n2e-10 0.1 2e-10 1.2" flat_clock.txt]
    lockcheck::read_run $path $t_osc rise 0.6
} -returnCodes error -match glob -result {*no sampling edge*}

# judged cycles

test judged-known {final error, spread and an exact count over the last five periods} {
    set result [lockcheck::judged [run_from {9e-12 3e-12 1e-12 2e-12 1e-12 2e-12 1e-12 2e-12}] 5]
    list [close_to [dict get $result final] 1.5e-12 1e-18] [close_to [dict get $result spread] 0.5e-12 1e-18] \
        [dict get $result count_error] [close_to [dict get $result start] 9e-12 1e-18]
} {1 1 0 1}

test judged-short {fewer samples than the judged periods need fails} -body {
    lockcheck::judged [run_from {1e-12 1e-12 1e-12}] 5
} -returnCodes error -match glob -result {*too few*}

test judged-garbled {a garbled error fails} -body {
    set run [run_from {1e-12 1e-12 1e-12 1e-12}]
    dict set run phase {1e-12 1e-12 x 1e-12}
    lockcheck::judged $run 2
} -returnCodes error -match glob -result {*not a number*}

test worst-count {the larger count error wins in both orders} {
    list [lockcheck::worst_count {1 -2}] [lockcheck::worst_count {-2 1}] [lockcheck::worst_count {0 0}]
} {-2 -2 0}

test worst-count-garbled {a count that is not an integer fails} -body {
    lockcheck::worst_count {0 0.5}
} -returnCodes error -match glob -result {*not an integer*}

# settling verdict

test settling-locked {both runs settle on -3 ps from 5 ps either side} {
    set plus [run_from [decaying -3e-12 5e-12 0.8 40]]
    set minus [run_from [decaying -3e-12 -5e-12 0.8 40]]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10]
    list [dict get $result locked] [close_to [dict get $result lock_point] -3e-12 1e-15] \
        [close_to [dict get $result start_plus] 5e-12 1e-15] [close_to [dict get $result start_minus] -5e-12 1e-15] \
        [dict get $result count_error]
} {1 1 1 1 0}

test settling-dead-pump {a dead pump holds both start errors, so the runs never meet} {
    set plus [lockcheck::read_run [free_wave dead_plus.txt 12.8e9 5e-12 14] $t_osc rise 0.6]
    set minus [lockcheck::read_run [free_wave dead_minus.txt 12.8e9 -5e-12 14] $t_osc rise 0.6]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10]
    list [dict get $result locked] [close_to [dict get $result gap] 10e-12 0.1e-12] \
        [dict get $result count_error] [close_to [dict get $result spread] 0 0.1e-12]
} {0 1 0 1}

test settling-free-oscillator {a free oscillator 0.5 MHz fast drifts apart and slips a cycle} {
    set plus [free_run 12.8005e9 1.28e-12 20]
    set minus [free_run 12.8005e9 -5e-12 20]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10]
    list [dict get $result locked] [dict get $result count_error] [expr {abs([dict get $result gap]) > 5e-12}]
} {0 1 1}

test settling-small-start {a start of 0.6 e is too close to the lock point} {
    set plus [run_from [decaying 0 3e-12 0.8 40]]
    set minus [run_from [decaying 0 -3e-12 0.8 40]]
    dict get [lockcheck::settling $plus $minus 5e-12 1e-12 10] locked
} 0

test settling-swapped {runs that start on the wrong sides are not locked} {
    set plus [run_from [decaying 0 -5e-12 0.8 40]]
    set minus [run_from [decaying 0 5e-12 0.8 40]]
    dict get [lockcheck::settling $plus $minus 5e-12 1e-12 10] locked
} 0

test settling-apart {runs that end 1.5 ps apart are not locked} {
    set plus [run_from [decaying 0.75e-12 5e-12 0.8 40]]
    set minus [run_from [decaying -0.75e-12 -5e-12 0.8 40]]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10]
    list [dict get $result locked] [close_to [dict get $result gap] 1.5e-12 1e-13]
} {0 1}

test settling-still-moving {runs that meet while both still walk 0.3 ps a period are not locked} {
    set plus {}
    set minus {}
    for {set index 0} {$index < 40} {incr index} {
        lappend plus [expr {5e-12 * 0.7 ** $index - 0.3e-12 * $index}]
        lappend minus [expr {-5e-12 * 0.7 ** $index - 0.3e-12 * $index}]
    }
    set result [lockcheck::settling [run_from $plus] [run_from $minus] 5e-12 1e-12 10]
    list [dict get $result locked] [expr {abs([dict get $result gap]) < 1e-12}]
} {0 1}

test settling-count {a run one cycle short over the judged periods is not locked} {
    set plus [run_from [decaying 0 5e-12 0.8 40]]
    set minus [run_from [decaying 0 -5e-12 0.8 40]]
    dict set minus oscillator [lreplace [dict get $minus oscillator] 1200 1200]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10]
    list [dict get $result locked] [dict get $result count_error]
} {0 -1}

test settling-bad-tolerance {a zero tolerance fails} -body {
    set run [run_from [decaying 0 5e-12 0.8 40]]
    lockcheck::settling $run $run 5e-12 0 10
} -returnCodes error -match glob -result {*positive*}

test settling-wrap {runs that settle at -42 ps, which reads +36 ps across the wrap, are locked with a period} {
    set plus [run_from [lmap error [decaying -42e-12 5.5e-12 0.8 40] {lockcheck::wrap $error $t_osc}]]
    set minus [run_from [lmap error [decaying -42e-12 -5.5e-12 0.8 40] {lockcheck::wrap $error $t_osc}]]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10 $t_osc]
    list [dict get $result locked] [close_to [dict get $result lock_point] [expr {-42e-12 + $t_osc}] 1e-13] \
        [close_to [dict get $result start_minus] -5.5e-12 1e-13] [close_to [dict get $result gap] 0 1e-13]
} {1 1 1 1}

test settling-wrap-apart {the same runs 1.5 ps apart across the wrap are not locked} {
    set plus [run_from [lmap error [decaying -38.5e-12 5.5e-12 0.8 40] {lockcheck::wrap $error $t_osc}]]
    set minus [run_from [lmap error [decaying -40e-12 -5.5e-12 0.8 40] {lockcheck::wrap $error $t_osc}]]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10 $t_osc]
    list [dict get $result locked] [close_to [dict get $result gap] 1.5e-12 1e-13]
} {0 1}

# correction verdict

test correction-shrinks {runs from +5 and -5 ps that close in show the right sign and 320 cycles} {
    set result [lockcheck::correction [run_from [decaying 0 5e-12 0.8 11]] [run_from [decaying 0 -5e-12 0.8 11]] 10]
    list [dict get $result correction_sign] [dict get $result count_error] \
        [close_to [dict get $result gap_start] 10e-12 1e-15] [close_to [dict get $result gap_end] [expr {10e-12 * 0.8 ** 10}] 1e-15]
} {1 0 1 1}

test correction-overshoot {a right-way overshoot past the lock point is a correction} {
    set plus {5e-12 -2e-12 1e-12 -0.5e-12 0.3e-12 0 0 0 0 0 0}
    set minus [lmap error $plus {expr {-$error}}]
    list [dict get [lockcheck::correction [run_from $plus] [run_from $minus] 10] correction_sign] \
        [measure::first_correction [lrange $plus 0 1]] [measure::first_correction [lrange $minus 0 1]]
} {1 1 1}

test correction-walk {both runs walking 1.1 ps a period the same way keep their gap, so no correction} {
    set plus {}
    set minus {}
    for {set index 0} {$index <= 10} {incr index} {
        lappend plus [expr {5.06e-12 - 1.1e-12 * $index}]
        lappend minus [expr {-5.06e-12 - 1.1e-12 * $index}]
    }
    list [dict get [lockcheck::correction [run_from $plus] [run_from $minus] 10] correction_sign] \
        [measure::first_correction [lrange $plus 0 1]] [measure::first_correction [lrange $minus 0 1]]
} {-1 1 -1}

test correction-slight {a gap that shrinks by less than a tenth is no correction} {
    dict get [lockcheck::correction [run_from [decaying 0 5e-12 0.995 11]] [run_from [decaying 0 -5e-12 0.995 11]] 10] correction_sign
} -1

test correction-wrong-way {runs pushed away from each other show the wrong sign} {
    dict get [lockcheck::correction [run_from [decaying 0 5e-12 1.05 11]] [run_from [decaying 0 -5e-12 1.05 11]] 10] correction_sign
} -1

test correction-dead-pump {a dead pump keeps the gap, so the sign is wrong} {
    set plus [lockcheck::read_run [free_wave dead_short_plus.txt 12.8e9 5e-12 11] $t_osc rise 0.6]
    set minus [lockcheck::read_run [free_wave dead_short_minus.txt 12.8e9 -5e-12 11] $t_osc rise 0.6]
    set result [lockcheck::correction $plus $minus 10]
    list [dict get $result correction_sign] [dict get $result count_error]
} {-1 0}

test correction-free-oscillator {a free oscillator 0.5 MHz fast counts 321 in ten periods} {
    set result [lockcheck::correction [free_run 12.8005e9 0.5e-12 11] [free_run 12.8005e9 -5e-12 11] 10]
    list [dict get $result count_plus] [dict get $result count_minus] [dict get $result count_error]
} {1 0 1}

test correction-count-order {the worse count wins whichever run holds it} {
    set good [run_from [decaying 0 5e-12 0.8 11]]
    set short [run_from [decaying 0 -5e-12 0.8 11]]
    dict set short oscillator [lreplace [dict get $short oscillator] 100 100]
    list [dict get [lockcheck::correction $good $short 10] count_error] \
        [dict get [lockcheck::correction $short $good 10] count_error]
} {-1 -1}

test correction-short {a run of fewer than eleven samples fails} -body {
    lockcheck::correction [run_from {5e-12 4e-12}] [run_from {-5e-12 -4e-12}] 10
} -returnCodes error -match glob -result {*needs 11*}

test correction-same-start {runs from the same error can't be judged} -body {
    set run [run_from [decaying 0 5e-12 0.8 11]]
    lockcheck::correction $run $run 10
} -returnCodes error -match glob -result {*same error*}

test correction-wrap {runs closing in near -40 ps, the minus run across the wrap, correct the right way with a period} {
    set plus {}
    set minus {}
    for {set index 0} {$index <= 10} {incr index} {
        lappend plus [lockcheck::wrap [expr {-25.5e-12 - 1.09e-12 * $index}] $t_osc]
        lappend minus [lockcheck::wrap [expr {-36.5e-12 - 0.81e-12 * $index}] $t_osc]
    }
    set result [lockcheck::correction [run_from $plus] [run_from $minus] 10 $t_osc]
    list [dict get $result correction_sign] [close_to [dict get $result gap_start] 11e-12 1e-15] \
        [close_to [dict get $result gap_end] 8.2e-12 1e-15]
} {1 1 1}

test correction-wrap-away {runs drawn apart across the wrap still show the wrong sign} {
    set plus {}
    set minus {}
    for {set index 0} {$index <= 10} {incr index} {
        lappend plus [lockcheck::wrap [expr {-34e-12 + 0.5e-12 * $index}] $t_osc]
        lappend minus [lockcheck::wrap [expr {-45e-12 - 0.5e-12 * $index}] $t_osc]
    }
    dict get [lockcheck::correction [run_from $plus] [run_from $minus] 10 $t_osc] correction_sign
} -1

test wrap-known {an error of 45 ps reads -33.1 ps at 12.8 GHz, and no period leaves it} {
    list [close_to [lockcheck::wrap 45e-12 $t_osc] [expr {45e-12 - $t_osc}] 1e-18] [lockcheck::wrap 45e-12 0]
} {1 45e-12}

# lock point

proc detector {errors slope offset {shift 0}} {
    global t_osc
    lmap error $errors {expr {$slope * sin(2 * acos(-1) * $error / $t_osc - $shift) + $offset}}
}

set spread_errors {-6e-12 -2e-12 1e-12 3e-12 8e-12 12e-12 20e-12}

test lock-point-known {charge of 2 fC times the sine less 1 fC settles a twelfth of a period late} {
    set result [lockcheck::lock_point $spread_errors [detector $spread_errors 2e-15 -1e-15] $t_osc]
    list [close_to [dict get $result lock_point] [expr {$t_osc / 12.0}] 1e-16] \
        [close_to [dict get $result slope] [expr {2e-15 * cos(acos(-1) / 6)}] 1e-20] [close_to [dict get $result offset] -1e-15 1e-20]
} {1 1 1}

test lock-point-sign {a positive offset moves the lock point early} {
    close_to [dict get [lockcheck::lock_point $spread_errors [detector $spread_errors 2e-15 1e-15] $t_osc] lock_point] [expr {-$t_osc / 12.0}] 1e-16
} 1

test lock-point-shifted {a detector shifted by 0.3 rad locks 0.3 rad late} {
    close_to [dict get [lockcheck::lock_point $spread_errors [detector $spread_errors 3e-15 0 0.3] $t_osc] lock_point] \
        [expr {0.3 * $t_osc / (2 * acos(-1))}] 1e-16
} 1

test lock-point-reversed {a detector that falls with the error locks half a period away} {
    set result [lockcheck::lock_point $spread_errors [detector $spread_errors -2e-15 -1e-15] $t_osc]
    list [close_to [dict get $result lock_point] [expr {-5 * $t_osc / 12.0}] 1e-16] [expr {[dict get $result slope] > 0}]
} {1 1}

test lock-point-one-side {points from one side of the zero still find it, as the fit runs do} {
    set errors {7.6e-12 9e-12 10.2e-12 15.5e-12 18.5e-12 21.4e-12}
    close_to [dict get [lockcheck::lock_point $errors [detector $errors -2e-15 1e-15 0.4] $t_osc] lock_point] \
        [expr {(0.4 + 5 * acos(-1) / 6) * $t_osc / (2 * acos(-1))}] 1e-16
} 1

test lock-point-dead {a dead pump, no charge at any error, fails} -body {
    lockcheck::lock_point $spread_errors [lrepeat 7 0.0] $t_osc
} -returnCodes error -match glob -result {*no detector*}

test lock-point-range {an offset larger than the swing fails} -body {
    lockcheck::lock_point $spread_errors [detector $spread_errors 1e-15 -1.5e-15] $t_osc
} -returnCodes error -match glob -result {*no lock point*}

test lock-point-narrow {errors all at one point fail} -body {
    lockcheck::lock_point {2e-12 2e-12 2e-12} {1e-15 1e-15 1e-15} $t_osc
} -returnCodes error -match glob -result {*too little*}

test lock-point-garbled {a garbled charge fails} -body {
    lockcheck::lock_point {1e-12 2e-12 3e-12} {1e-15 x 1e-15} $t_osc
} -returnCodes error -match glob -result {*not a finite number*}

test charge-known {1 mA for 2 ns carries 2 pC} {
    close_to [lockcheck::charge {0 1e-9 2e-9 3e-9} {1e-3 1e-3 1e-3 5e-3} 0 2e-9] 2e-12 1e-20
} 1

# sampler devices

set netlist_text {.subckt pump a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sampler ep en trk hp vdd vss
XMSP sp trk hp vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 m=1
XCCP ep sp cap_cmim w=6.2e-6 l=6.2e-6 m=1
XMP1 hp trk
+ vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
}

test lv-devices {the devices of the named cell only, continuation lines joined} {
    lockcheck::lv_devices $netlist_text sampler
} {{sp trk hp vss} {hp trk vdd vdd}}

test lv-devices-none {a cell with no lv device fails} -body {
    lockcheck::lv_devices $netlist_text nocell
} -returnCodes error -match glob -result {*no sg13_lv device*}

test peak-terminal {the largest difference between any two terminals, in both orders} {
    set columns [dict create a {0 1.0 0.2} b {0 -0.3 0.1} c {0.5 0.5 0.5}]
    list [lockcheck::peak_terminal_v {{a b} {c b}} $columns] [lockcheck::peak_terminal_v {{c b} {a b}} $columns]
} {1.3 1.3}

test peak-terminal-missing {a net without a waveform fails} -body {
    lockcheck::peak_terminal_v {{a z}} [dict create a {0 1}]
} -returnCodes error -match glob -result {*no waveform for net z*}

# power

test power-sum {two supplies add, each delivering positive power} {
    set times {0 1 2}
    set result [lockcheck::power_mw $times [list {2.5 2.5 2.5} {-4e-3 -4e-3 -4e-3} {1.2 1.2 1.2} {-1e-3 -1e-3 -1e-3}] 0 2]
    close_to $result 11.2 1e-9
} 1

test power-order {the order of the supplies does not change the sum} {
    set times {0 1 2}
    set result [lockcheck::power_mw $times [list {1.2 1.2 1.2} {-1e-3 -1e-3 -1e-3} {2.5 2.5 2.5} {-4e-3 -4e-3 -4e-3}] 0 2]
    close_to $result 11.2 1e-9
} 1

test power-odd {an amps column without volts fails} -body {
    lockcheck::power_mw {0 1} [list {1 1}] 0 1
} -returnCodes error -match glob -result {*pairs*}

# settling estimate

test settle-estimate-known {a proportional loop that halves the gap each period takes 4 periods from 10 ps to 1 ps} {
    lockcheck::settle_estimate 1e-6 100e6 318309.886 1.0 1e-15 $t_ref 12.8e9 10e-12 1e-12 100
} 4

test settle-estimate-gain {twice the detector gain closes the gap in one period} {
    lockcheck::settle_estimate 2e-6 100e6 318309.886 1.0 1e-15 $t_ref 12.8e9 10e-12 1e-12 100
} 1

test settle-estimate-planned {the planned loop, damped near 1 at 1.9 MHz, needs about 3.2 of its 84 ns} {
    set cycles [lockcheck::settle_estimate 5.6e-6 200e6 3.3e3 50e-12 2.5e-12 $t_ref 12.8e9 11e-12 1e-12 2000]
    expr {$cycles >= 100 && $cycles <= 120}
} 1

test settle-estimate-half-gain {half the planned gain takes longer} {
    expr {[lockcheck::settle_estimate 2.8e-6 200e6 3.3e3 50e-12 2.5e-12 $t_ref 12.8e9 11e-12 1e-12 2000]
        > [lockcheck::settle_estimate 5.6e-6 200e6 3.3e3 50e-12 2.5e-12 $t_ref 12.8e9 11e-12 1e-12 2000]}
} 1

test settle-estimate-dead-pump {a pump that barely answers never settles} -body {
    lockcheck::settle_estimate 1e-12 200e6 3.3e3 50e-12 2.5e-12 $t_ref 12.8e9 11e-12 1e-12 2000
} -returnCodes error -match glob -result {*does not settle*}

test settle-estimate-unstable {a gain two thousand times the plan rings up and never settles} -body {
    lockcheck::settle_estimate 1e-2 200e6 3.3e3 50e-12 2.5e-12 $t_ref 12.8e9 11e-12 1e-12 2000
} -returnCodes error -match glob -result {*does not settle*}

test settle-estimate-garbled {a garbled gain fails} -body {
    lockcheck::settle_estimate abc 200e6 3.3e3 50e-12 2.5e-12 $t_ref 12.8e9 11e-12 1e-12 2000
} -returnCodes error -match glob -result {*not a number*}

test settle-estimate-zero {a zero resistance fails} -body {
    lockcheck::settle_estimate 5.6e-6 200e6 0 50e-12 2.5e-12 $t_ref 12.8e9 11e-12 1e-12 2000
} -returnCodes error -match glob -result {*positive*}

test settle-gaps-known {the proportional loop above halves a 10 ps gap each period, starting from the gap itself} {
    set gaps [lockcheck::settle_gaps 1e-6 100e6 318309.886 1.0 1e-15 $t_ref 12.8e9 10e-12 3]
    list [llength $gaps] [lindex $gaps 0] {*}[lmap value [lrange $gaps 1 end] expected {5e-12 2.5e-12 1.25e-12} {
        close_to $value $expected 0.01e-12
    }]
} {4 10e-12 1 1 1}

test settle-gaps-sign {a negative gap closes from below in the same way} {
    close_to [lindex [lockcheck::settle_gaps 1e-6 100e6 318309.886 1.0 1e-15 $t_ref 12.8e9 -10e-12 1] 1] -5e-12 0.01e-12
} 1

test settle-gaps-zero {a zero start gap fails} -body {
    lockcheck::settle_gaps 5.6e-6 200e6 3.3e3 50e-12 2.5e-12 $t_ref 12.8e9 0 10
} -returnCodes error -match glob -result {*not be zero*}

# loop gain from the gaps of the settling runs

set fast_loop {3.134e-6 201e6 3.3e3 50e-12 2.5e-12 2.5e-9 12.8e9}

test fit-gain-known {gaps of a loop at 0.56 of the given gain read 0.56, and at twice the gain read 2} {
    lmap factor {0.563 2.0} {
        set gaps [lockcheck::settle_gaps [expr {$factor * 3.134e-6}] {*}[lrange $fast_loop 1 end] 11e-12 20]
        close_to [dict get [lockcheck::fit_loop_gain $gaps {*}$fast_loop] factor] $factor 1e-4
    }
} {1 1}

test fit-gain-noisy {0.1 ps of alternating error on twenty gaps moves the gain by less than 5%} {
    set index 0
    set gaps [lmap value [lockcheck::settle_gaps 3.134e-6 {*}[lrange $fast_loop 1 end] 11e-12 20] {
        expr {$value + ([incr index] % 2 ? 0.1e-12 : -0.1e-12)}
    }]
    set result [lockcheck::fit_loop_gain $gaps {*}$fast_loop]
    list [close_to [dict get $result factor] 1.0 0.05] [close_to [dict get $result rms] 0.1e-12 0.03e-12]
} {1 1}

test fit-gain-minus-ahead {gaps of the other sign give the same gain} {
    set gaps [lmap value [lockcheck::settle_gaps [expr {0.7 * 3.134e-6}] {*}[lrange $fast_loop 1 end] 11e-12 20] {expr {-$value}}]
    close_to [dict get [lockcheck::fit_loop_gain $gaps {*}$fast_loop] factor] 0.7 1e-4
} 1

test fit-gain-dead-pump {a gap that holds, as with a dead pump, fits no gain} -body {
    lockcheck::fit_loop_gain [lrepeat 21 11e-12] {*}$fast_loop
} -returnCodes error -match glob -result {*fit no loop gain*}

test fit-gain-wrong-way {a gap that grows, as with a swapped pump, fits no gain} -body {
    set gaps [lmap value [lockcheck::settle_gaps 3.134e-6 {*}[lrange $fast_loop 1 end] 11e-12 20] {expr {22e-12 - $value}}]
    lockcheck::fit_loop_gain $gaps {*}$fast_loop
} -returnCodes error -match glob -result {*fit no loop gain*}

test fit-gain-short {five gaps are too few} -body {
    lockcheck::fit_loop_gain {11e-12 10e-12 9e-12 8e-12 7e-12} {*}$fast_loop
} -returnCodes error -match glob -result {*needs at least 6*}

test fit-gain-garbled {a garbled gap fails} -body {
    lockcheck::fit_loop_gain {11e-12 10e-12 x 8e-12 7e-12 6e-12} {*}$fast_loop
} -returnCodes error -match glob -result {*not a finite number*}

test run-gaps-known {gaps of +5 and -5 ps runs, over the samples that both have} {
    set gaps [lockcheck::run_gaps [run_from {5e-12 4e-12 3e-12}] [run_from {-5e-12 -4e-12}]]
    list [llength $gaps] {*}[lmap value $gaps expected {10e-12 8e-12} {close_to $value $expected 1e-16}]
} {2 1 1}

test run-gaps-wrap {runs either side of the wrap read a small gap with a period} {
    set plus [run_from [list [lockcheck::wrap 41e-12 $t_osc]]]
    set minus [run_from {35e-12}]
    close_to [lindex [lockcheck::run_gaps $plus $minus $t_osc] 0] 6e-12 1e-16
} 1

# prediction from the crossings of a free oscillator

# rising crossings of an oscillator at a frequency, the last of them at the given time
proc crossings_at {frequency anchor count} {
    set crossings {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend crossings [expr {$anchor - $index / double($frequency)}]
    }
    return $crossings
}

test predicted-known {a sample 5 ps before a crossing reads +5 ps} {
    set crossings [crossings_at 12.8e9 1e-9 40]
    close_to [lockcheck::predicted_error $crossings [expr {1e-9 + 20 * $t_osc - 5e-12}] 32 $t_osc] 5e-12 1e-16
} 1

test predicted-late {a sample 5 ps after a crossing reads -5 ps} {
    set crossings [crossings_at 12.8e9 1e-9 40]
    close_to [lockcheck::predicted_error $crossings [expr {1e-9 + 20 * $t_osc + 5e-12}] 32 $t_osc] -5e-12 1e-16
} 1

test predicted-frequency {an oscillator 1 MHz fast is carried forward at its own period, not the nominal one} {
    set crossings [crossings_at 12.801e9 1e-9 40]
    set at [expr {1e-9 + 128 / 12.801e9}]
    close_to [lockcheck::predicted_error $crossings $at 32 $t_osc] 0 1e-16
} 1

test predicted-short {fewer crossings than the fit needs fails} -body {
    lockcheck::predicted_error {1e-9 1.08e-9} 2e-9 32 $t_osc
} -returnCodes error -match glob -result {*needs 32*}

test predicted-before {a sample before the last crossing fails} -body {
    lockcheck::predicted_error [crossings_at 12.8e9 1e-9 40] 0.5e-9 32 $t_osc
} -returnCodes error -match glob -result {*before the last crossing*}

test predicted-period {crossings at half the frequency fail} -body {
    lockcheck::predicted_error [crossings_at 5e9 1e-9 40] 2e-9 32 $t_osc
} -returnCodes error -match glob -result {*far from*}

test predicted-garbled {a garbled crossing fails} -body {
    lockcheck::predicted_error {1e-9 x 1.2e-9} 2e-9 2 $t_osc
} -returnCodes error -match glob -result {*not a finite number*}

# swing drift

proc growing_sine {start end} {
    global t_osc
    set times {}
    set values {}
    for {set index 0} {$index <= 3200} {incr index} {
        set time [expr {$index * $t_osc / 100.0}]
        lappend times $time
        lappend values [expr {($time < 16 * $t_osc ? $start : $end) * sin(2 * acos(-1) * $time / $t_osc)}]
    }
    list $times $values
}

test swing-drift-grows {0.5 V then 0.55 V reads +10%} {
    lassign [growing_sine 0.5 0.55] times values
    close_to [lockcheck::swing_drift $times $values 0 [expr {16 * $t_osc}] [expr {32 * $t_osc}]] 0.1 1e-3
} 1

test swing-drift-falls {0.55 V then 0.5 V reads -9.1%, the other sign} {
    lassign [growing_sine 0.55 0.5] times values
    close_to [lockcheck::swing_drift $times $values 0 [expr {16 * $t_osc}] [expr {32 * $t_osc}]] [expr {0.5 / 0.55 - 1}] 1e-3
} 1

test swing-drift-flat {no swing in a window fails} -body {
    lockcheck::swing_drift {0 1 2 3} {0 0 0 0} 0 1.5 3
} -returnCodes error -match glob -result {*no swing*}

test swing-drift-order {windows out of order fail} -body {
    lockcheck::swing_drift {0 1 2 3} {1 1 1 1} 2 1 3
} -returnCodes error -match glob -result {*follow each other*}

test swing-drift-garbled {a garbled value fails} -body {
    lockcheck::swing_drift {0 1 2 3} {1 x 1 1} 0 1.5 3
} -returnCodes error -match glob -result {*not a number*}

# switch tree at a static code

# a two-bit tree over four ladder taps t0 to t3, transmission gates of n and p switches
set tree {}
foreach {node low high bit} {a t0 t1 0 b t2 t3 0 out a b 1} {
    lappend tree [list mn_${node}0 [list $node "s_b\[$bit\]" $low vss] nch {w=1u}]
    lappend tree [list mp_${node}0 [list $node "s\[$bit\]" $low vdd] pch {w=2u}]
    lappend tree [list mn_${node}1 [list $node "s\[$bit\]" $high vss] nch {w=1u}]
    lappend tree [list mp_${node}1 [list $node "s_b\[$bit\]" $high vdd] pch {w=2u}]
}
foreach {name a b} {r0 top t3 r1 t3 t2 r2 t2 t1 r3 t1 t0 r4 t0 vss} {
    lappend tree [list $name [list $a $b vss] res {w=1u}]
}
lappend tree [list inv0 [list "s_b\[0\]" "s\[0\]" vss vss] nch {w=1u}]

proc code_levels {code} {
    set levels {}
    foreach bit {0 1} {
        dict set levels "s\[$bit\]" [expr {($code >> $bit) & 1}]
        dict set levels "s_b\[$bit\]" [expr {!(($code >> $bit) & 1)}]
    }
    return $levels
}

proc kept_names {code} {
    lmap device [lockcheck::switch_path $::tree [code_levels $code] out nch pch] {lindex $device 0}
}

test switch-path-code2 {code 2 keeps the path from t2 and the off switches beside it, with the ladder and the inverter} {
    kept_names 2
} {mn_b0 mp_b0 mn_b1 mp_b1 mn_out0 mp_out0 mn_out1 mp_out1 r0 r1 r2 r3 r4 inv0}

test switch-path-code1 {code 1 takes the other branch} {
    kept_names 1
} {mn_a0 mp_a0 mn_a1 mp_a1 mn_out0 mp_out0 mn_out1 mp_out1 r0 r1 r2 r3 r4 inv0}

test switch-path-fold {the off branch beside the path rests on its own selected tap} {
    set kept [lockcheck::switch_path $tree [code_levels 2] out nch pch]
    set off [lsearch -inline -index 0 $kept mn_out0]
    list [lindex $off 1] [lindex $off 3]
} {{out {s_b[1]} t0 vss} w=1u}

test switch-path-fold-other {with bit 0 set the same branch rests on t1} {
    set kept [lockcheck::switch_path $tree [code_levels 3] out nch pch]
    lindex [lsearch -inline -index 0 $kept mn_out0] 1
} {out {s_b[1]} t1 vss}

test switch-path-level {a level that is not 0 or 1 fails} -body {
    lockcheck::switch_path $tree [dict replace [code_levels 2] "s\[1\]" x] out nch pch
} -returnCodes error -match glob -result {*not 0 or 1*}

test switch-path-undriven {levels that drive no switch fail} -body {
    lockcheck::switch_path $tree {q 1} out nch pch
} -returnCodes error -match glob -result {*no switch*}

test switch-path-no-output {an output that no switch reaches fails} -body {
    lockcheck::switch_path $tree [code_levels 2] elsewhere nch pch
} -returnCodes error -match glob -result {*reaches elsewhere*}

# standby bias of a powered-down cell

set helper_pins {ip in pd vb_tail vcc vdd vss}
set helper {
    {Mbp {vbh pd vb_tail vdd} {sg13_lv_pmos w=4u l=0.13u}}
    {Mbn {vbs pd vss vss} {sg13_lv_nmos w=1u l=0.13u}}
    {Rsa {vb_tail vbh vss} {rppd w=0.5u l=18u}}
    {Rsb {vbh vbs vss} {rppd w=0.5u l=35u}}
    {Qt {latch vbh te vss} {npn13G2 nx=2}}
    {Rte {te vss vss} {rppd w=1u l=0.7u}}
    {Rload {vcc latch vss} {rppd w=2u l=1u}}
    {Qa {latch ip te vss} {npn13G2 nx=1}}
    {Cc {ip cin} {cap_cmim w=3u l=3u}}
    {Mck {clk pd vdd vdd} {sg13_lv_pmos w=2u l=0.13u}}
}

test standby-load-known {the divider from vb_tail, its switch and the tail with its emitter resistor, collector on vcc} {
    lockcheck::standby_load $helper $helper_pins
} {{Mbp vbh pd vb_tail vdd sg13_lv_pmos w=4u l=0.13u} {Mbn vbs pd vss vss sg13_lv_nmos w=1u l=0.13u} {Rsa vb_tail vbh vss rppd w=0.5u l=18u} {Rsb vbh vbs vss rppd w=0.5u l=35u} {Qt vcc vbh te vss npn13G2 nx=2} {Rte te vss vss rppd w=1u l=0.7u}}

test standby-load-order {the same devices in the other order keep the same lines} {
    lsort [lockcheck::standby_load [lreverse $helper] $helper_pins]
} [lsort [lockcheck::standby_load $helper $helper_pins]]

test standby-load-internal-gate {a switch on the bias whose gate is an inner net fails} -body {
    lockcheck::standby_load [lreplace $helper 1 1 {Mbn {vbs pdb vss vss} {sg13_lv_nmos w=1u l=0.13u}}] $helper_pins
} -returnCodes error -match glob -result {*gate of Mbn*}

test standby-load-no-tail {a cell with nothing on vb_tail fails} -body {
    lockcheck::standby_load [lrange $helper 6 end] $helper_pins
} -returnCodes error -match glob -result {*no tail*}

# checkpoints of a settling run

test settle-cap {half as long again as the loop needs, within the limit} {
    list [lockcheck::settle_cap 130 400 1.5] [lockcheck::settle_cap 300 400 1.5] [lockcheck::settle_cap Inf 400 1.5]
} {195 400 400}

test settle-cap-garbled {a garbled length or a margin under 1 fails} -body {
    list [catch {lockcheck::settle_cap 13x 400 1.5}] [catch {lockcheck::settle_cap 130 400 0.5}] \
        [catch {lockcheck::settle_cap 130 {} 1.5}]
} -result {1 1 1}

test settle-cap-slow-loop {a pair still apart at its cap stops there and is not locked} {
    set cap [lockcheck::settle_cap 130 400 1.5]
    list [lockcheck::next_check 190 130 $cap 10] [lockcheck::next_check $cap 130 $cap 10] \
        [lockcheck::verdict 0 $cap 130 0 1]
} {195 {} 0}

test next-check {first at the needed length, then every ten cycles, never past the cap} {
    list [lockcheck::next_check 0 116 200 10] [lockcheck::next_check 116 116 200 10] \
        [lockcheck::next_check 195 116 200 10] [lockcheck::next_check 200 116 200 10]
} {116 126 200 {}}

test next-check-short {a cap below the needed length runs to the cap once} {
    list [lockcheck::next_check 0 116 12 10] [lockcheck::next_check 12 116 12 10]
} {12 {}}

test next-check-no-estimate {no settling estimate runs to the cap} {
    lockcheck::next_check 0 Inf 80 10
} 80

test next-check-garbled {a garbled count fails} -body {
    lockcheck::next_check 0 116 x 10
} -returnCodes error -match glob -result {*not a count*}

# lock verdict

test verdict-locked {settled, long enough, exact count and the right correction} {
    lockcheck::verdict 1 120 110 0 1
} 1

test verdict-short-run {a settled reading from a run shorter than the loop needs is not lock} {
    lockcheck::verdict 1 40 110 0 1
} 0

test verdict-no-estimate {no settling estimate is never lock} {
    lockcheck::verdict 1 40 Inf 0 1
} 0

test verdict-unsettled {runs that did not settle are not lock} {
    lockcheck::verdict 0 120 110 0 1
} 0

test verdict-count {a cycle slip on transistors is not lock, either way} {
    list [lockcheck::verdict 1 120 110 1 1] [lockcheck::verdict 1 120 110 -1 1]
} {0 0}

test verdict-wrong-way {a correction of the wrong sign is not lock} {
    lockcheck::verdict 1 120 110 0 -1
} 0

test verdict-garbled {a garbled count fails} -body {
    lockcheck::verdict 1 120 110 x 1
} -returnCodes error -match glob -result {*not an integer*}

# phase walks of the fit

# errors of a walk from start in count equal steps, with the charges of a sine detector about lock
proc walk {start step count lock slope offset} {
    global t_osc
    set errors {}
    for {set index 0} {$index < $count} {incr index} {
        lappend errors [expr {$start + $index * $step}]
    }
    set shift [expr {2 * acos(-1) * $lock / $t_osc}]
    return [dict create errors $errors charges [detector $errors $slope $offset $shift]]
}

# the bench's walks: 0.12 rad a sample, fourteen samples, the first skipped, about a lock point at -18 ps
set walk_samples 14
set walk_step [expr {0.12 / (2 * acos(-1)) * $t_osc}]
set walk_half [expr {6 * $walk_step}]
set window [expr {0.5 / (2 * acos(-1)) * $t_osc}]
set half_span [expr {0.35 / (2 * acos(-1)) * $t_osc}]
proc bench_walks {lock {slope 2e-15} {offset 0} {centre ""} {step ""} {samples ""}} {
    global walk_step walk_half walk_samples
    if {$centre eq ""} { set centre $lock }
    if {$step eq ""} { set step $walk_step }
    if {$samples eq ""} { set samples $walk_samples }
    set half [expr {$step * ($samples - 2) / 2.0}]
    list [walk [expr {$centre - $half - $step}] $step $samples $lock $slope $offset] \
        [walk [expr {$centre + $half + 1.5 * $step}] [expr {-$step}] $samples $lock $slope $offset]
}

test walk-fit-known {walks either way about -18 ps find it and the 2 fC a radian slope within 5%, with at least eight samples} {
    set result [lockcheck::walk_fit [bench_walks -18e-12] 1 $t_osc $window $half_span 8]
    list [close_to [dict get $result lock_point] -18e-12 0.01e-12] [close_to [dict get $result slope] 2e-15 0.1e-15] \
        [expr {[dict get $result samples] >= 8}] [expr {[dict get $result span_low] <= -$half_span}] \
        [expr {[dict get $result span_high] >= $half_span}]
} {1 1 1 1 1}

test walk-fit-sign {a detector that falls with the error locks half a period away, on the rising zero} {
    set walks [bench_walks [expr {-18e-12 + $t_osc / 2}] 2e-15 0]
    set walks [lmap walk $walks {dict set walk charges [lmap value [dict get $walk charges] {expr {-$value}}]}]
    close_to [dict get [lockcheck::walk_fit [bench_walks -18e-12 2e-15 0] 1 $t_osc $window $half_span 8] lock_point] -18e-12 0.01e-12
} 1

test walk-fit-startup-sample {a first sample with a start-up-sized extra charge moves the lock point by less than 1 ps} {
    set clean [dict get [lockcheck::walk_fit [bench_walks -18e-12] 1 $t_osc $window $half_span 8] lock_point]
    set walks [lmap walk [bench_walks -18e-12] {
        dict set walk charges [lreplace [dict get $walk charges] 0 0 [expr {[lindex [dict get $walk charges] 0] + 4e-15}]]
    }]
    set kicked [dict get [lockcheck::walk_fit $walks 1 $t_osc $window $half_span 8] lock_point]
    expr {abs($kicked - $clean) < 1e-12}
} 1

test walk-fit-clipped {a detector clipped at +8 and -5.3 fC a third of a radian out keeps its zero and its slope at the zero} {
    set walks [lmap walk [bench_walks -5e-12 20e-15 0] {
        dict set walk charges [lmap value [dict get $walk charges] {expr {min(8e-15, max(-5.3e-15, $value))}}]
    }]
    set result [lockcheck::walk_fit $walks 1 $t_osc $window $half_span 8]
    list [close_to [dict get $result lock_point] -5e-12 0.05e-12] [expr {[dict get $result slope] > 10e-15}]
} {1 1}

test walk-fit-kick-near-lock {the same extra charge on a sample near the lock point moves it by more than 1 ps} {
    set walks [bench_walks -18e-12]
    set walk [lindex $walks 0]
    dict set walk charges [lreplace [dict get $walk charges] 6 6 [expr {[lindex [dict get $walk charges] 6] + 4e-15}]]
    set moved [dict get [lockcheck::walk_fit [lreplace $walks 0 0 $walk] 1 $t_osc $window $half_span 8] lock_point]
    expr {abs($moved + 18e-12) > 1e-12}
} 1

test walk-fit-order {the walks give the same lock point in either order} {
    set walks [bench_walks 7e-12 2e-15 -0.5e-15]
    close_to [dict get [lockcheck::walk_fit $walks 1 $t_osc $window $half_span 8] lock_point] \
        [dict get [lockcheck::walk_fit [lreverse $walks] 1 $t_osc $window $half_span 8] lock_point] 1e-18
} 1

test walk-fit-off-centre {either walk alone, centred anywhere within 2 ps of the lock point, reaches 0.35 rad on both sides} {
    set missed {}
    for {set index -8} {$index <= 8} {incr index} {
        set centre [expr {-18e-12 + $index * 0.25e-12}]
        foreach walk [bench_walks -18e-12 2e-15 0 $centre] {
            if {[catch {lockcheck::walk_fit [list $walk] 1 $t_osc $window $half_span 8}]} { lappend missed $index }
        }
    }
    set missed
} {}

test walk-fit-coarse-step {a walk of 0.18 rad a sample misses one side for some centres} {
    set step [expr {0.18 / (2 * acos(-1)) * $t_osc}]
    set missed 0
    for {set index -8} {$index <= 8} {incr index} {
        set centre [expr {-18e-12 + $index * 0.25e-12}]
        set walk [lindex [bench_walks -18e-12 2e-15 0 $centre $step 10] 0]
        if {[catch {lockcheck::walk_fit [list $walk] 1 $t_osc $window $half_span 3} message]
                && [string match {*short of*} $message]} {
            incr missed
        }
    }
    expr {$missed > 0}
} 1

test walk-fit-one-side {walks that stay on one side of the lock point fail} -body {
    set walks [list [walk -10e-12 $walk_step $walk_samples -18e-12 2e-15 0] [walk 12e-12 [expr {-$walk_step}] $walk_samples -18e-12 2e-15 0]]
    lockcheck::walk_fit $walks 1 $t_osc $window $half_span 8
} -returnCodes error -match glob -result {*lockcheck:*}

test walk-fit-short-span {a walk that reaches only 0.25 rad either side fails} -body {
    set short [expr {0.05 / (2 * acos(-1)) * $t_osc}]
    set walks [list [walk [expr {-18e-12 - 6 * $short}] $short 11 -18e-12 2e-15 0]]
    lockcheck::walk_fit $walks 1 $t_osc $window $half_span 8
} -returnCodes error -match glob -result {*short of*}

test walk-fit-dead-pump {no charge at any error fails} -body {
    set walks [lmap walk [bench_walks -18e-12] {dict set walk charges [lrepeat $walk_samples 0.0]}]
    lockcheck::walk_fit $walks 1 $t_osc $window $half_span 8
} -returnCodes error -match glob -result {*never rises*}

test walk-fit-garbled {a garbled charge fails} -body {
    set walks [bench_walks -18e-12]
    set walk [lindex $walks 0]
    dict set walk charges [lreplace [dict get $walk charges] 3 3 x]
    lockcheck::walk_fit [lreplace $walks 0 0 $walk] 1 $t_osc $window $half_span 8
} -returnCodes error -match glob -result {*not a finite number*}

test walk-fit-missing {a walk without its charges fails} -body {
    lockcheck::walk_fit [list [dict create errors {1e-12 2e-12 3e-12}]] 1 $t_osc $window $half_span 8
} -returnCodes error -match glob -result {*errors and charges*}

test walk-fit-ragged {a walk with fewer charges than errors fails} -body {
    lockcheck::walk_fit [list [dict create errors {1e-12 2e-12 3e-12} charges {1e-15 2e-15}]] 1 $t_osc $window $half_span 8
} -returnCodes error -match glob -result {*errors for*}

test walk-fit-skipped-away {a walk no longer than its skipped samples fails} -body {
    lockcheck::walk_fit [list [dict create errors {1e-12} charges {1e-15}]] 1 $t_osc $window $half_span 8
} -returnCodes error -match glob -result {*leaves none*}

# a detector once round the cycle, sixteen samples
set round_errors [lmap index [lsearch -all [lrepeat 16 x] x] {expr {-$t_osc / 2 + ($index + 0.3) * $t_osc / 16}}]
proc clipped {errors lock high low} {
    global t_osc
    lmap value [detector $errors 20e-15 0 [expr {2 * acos(-1) * $lock / $t_osc}]] {expr {min($high, max($low, $value))}}
}

test rising-zero-clipped {a detector clipped at +8 and -5.3 fC, zero at -27 ps, reads within 0.3 ps} {
    close_to [lockcheck::rising_zero $round_errors [clipped $round_errors -27e-12 8e-15 -5.3e-15] $t_osc] -27e-12 0.3e-12
} 1

test rising-zero-sine {a sine detector reads its rising zero, not its falling one, either side of the wrap} {
    list [close_to [lockcheck::rising_zero $round_errors [detector $round_errors 2e-15 0 0.5] $t_osc] \
            [expr {0.5 / (2 * acos(-1)) * $t_osc}] 0.3e-12] \
        [close_to [lockcheck::rising_zero $round_errors [detector $round_errors 2e-15 0 -2.9] $t_osc] \
            [expr {-2.9 / (2 * acos(-1)) * $t_osc}] 0.3e-12]
} {1 1}

test rising-zero-order {the order of the samples does not matter} {
    set charges [clipped $round_errors 10e-12 6e-15 -6e-15]
    close_to [lockcheck::rising_zero $round_errors $charges $t_osc] \
        [lockcheck::rising_zero [lreverse $round_errors] [lreverse $charges] $t_osc] 1e-18
} 1

test rising-zero-steepest {of two rising zeros the steeper is taken, in either order} {
    set errors {-30e-12 -20e-12 -10e-12 0 10e-12 20e-12 30e-12}
    set charges {-1e-15 1e-15 -1e-15 -6e-15 6e-15 2e-15 1e-15}
    list [close_to [lockcheck::rising_zero $errors $charges $t_osc] 5e-12 1e-16] \
        [close_to [lockcheck::rising_zero [lreverse $errors] [lreverse $charges] $t_osc] 5e-12 1e-16]
} {1 1}

test rising-zero-dead {a charge that never crosses zero fails} -body {
    lockcheck::rising_zero $round_errors [lrepeat 16 1e-15] $t_osc
} -returnCodes error -match glob -result {*never rises*}

test rising-zero-garbled {a garbled charge fails} -body {
    lockcheck::rising_zero {1e-12 2e-12 3e-12} {1e-15 x 2e-15} $t_osc
} -returnCodes error -match glob -result {*not a finite number*}

test rising-zero-ragged {fewer charges than errors fail} -body {
    lockcheck::rising_zero {1e-12 2e-12 3e-12 4e-12} {1e-15 -1e-15 2e-15} $t_osc
} -returnCodes error -match glob -result {*errors for*}

# what the count and the settling verdict each catch

test settling-free-oscillator-mhz {a free oscillator 3 MHz fast, started in lock, fails the settling verdict} {
    set plus [free_run 12.803e9 5e-12 40]
    set minus [free_run 12.803e9 -5e-12 40]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10 $t_osc]
    list [dict get $result locked] [expr {[dict get $result spread] > 1e-12}]
} {0 1}

test correction-free-oscillator-mhz {the same free oscillator over ten periods counts 320, so the count alone can not see it} {
    set result [lockcheck::correction [free_run 12.803e9 20e-12 11] [free_run 12.803e9 10e-12 11] 10 $t_osc]
    list [dict get $result count_error] [dict get $result correction_sign]
} {0 -1}

# a run in lock that gains one oscillator cycle in its fifth period: its sampled errors do not show it
proc slipped {run} {
    global t_osc
    set samples [dict get $run samples]
    set oscillator [dict get $run oscillator]
    set at [expr {[lindex $samples 4] + 10.5 * $t_osc}]
    set index [lsearch -sorted -real -bisect $oscillator $at]
    dict set run oscillator [linsert $oscillator [expr {$index + 1}] $at]
    return $run
}

test count-slip {a cycle slip within lock fails the count, whichever run holds it} {
    set good [run_from [decaying 0 5e-12 0.8 11]]
    set slip [slipped [run_from [decaying 0 -5e-12 0.8 11]]]
    list [dict get [lockcheck::correction $good $slip 10] count_error] \
        [dict get [lockcheck::correction $slip $good 10] count_error] \
        [dict get [lockcheck::correction $good $slip 10] correction_sign]
} {1 1 1}

test settling-slip {a slip in the judged periods fails the settling verdict through its count} {
    set plus [run_from [decaying -3e-12 5e-12 0.8 40]]
    set minus [run_from [decaying -3e-12 -5e-12 0.8 40]]
    set samples [dict get $minus samples]
    set at [expr {[lindex $samples 35] + 10.5 * $t_osc}]
    set oscillator [dict get $minus oscillator]
    dict set minus oscillator [linsert $oscillator [expr {[lsearch -sorted -real -bisect $oscillator $at] + 1}] $at]
    set result [lockcheck::settling $plus $minus 5e-12 1e-12 10]
    list [dict get $result locked] [dict get $result count_error]
} {0 1}

tcltest::cleanupTests
