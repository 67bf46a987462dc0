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

# first correction

test predicted-faster {vtune up with positive kvco brings a late crossing earlier} {
    set next [lockcheck::predicted_error 5e-12 2e-3 200e6 $t_ref 12.8e9]
    close_to $next [expr {5e-12 - 200e6 * 2e-3 * $t_ref / 12.8e9}] 1e-20
} 1

test predicted-size {one reference period at 400 kHz of step moves the error by 78.1 fs} {
    set next [lockcheck::predicted_error 0 2e-3 200e6 $t_ref 12.8e9]
    close_to $next -78.125e-15 1e-18
} 1

test predicted-sign {vtune down makes a late crossing later} {
    expr {[lockcheck::predicted_error 5e-12 -1e-3 200e6 $t_ref 12.8e9] > 5e-12}
} 1

test predicted-opposes {a late start pulled earlier counts as a correction} {
    measure::first_correction [list 5e-12 [lockcheck::predicted_error 5e-12 2e-3 200e6 $t_ref 12.8e9]]
} 1

test predicted-wrong-way {a late start pushed later does not} {
    measure::first_correction [list 5e-12 [lockcheck::predicted_error 5e-12 -2e-3 200e6 $t_ref 12.8e9]]
} -1

test predicted-missing {a missing argument fails} -body {
    lockcheck::predicted_error 5e-12 {} 200e6 $t_ref 12.8e9
} -returnCodes error -match glob -result {*not a number*}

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

# verdict

proc locked_case {offset drift} {
    global t_osc t_ref
    set oscillator {}
    for {set k 0} {$k < 32 * 30 + 5} {incr k} {
        lappend oscillator [expr {$k * $t_osc + $offset}]
    }
    set samples {}
    set phase {}
    for {set k 1} {$k < 30} {incr k} {
        lappend samples [expr {$k * $t_ref}]
        lappend phase [expr {$offset + $drift * $k}]
    }
    return [list $phase $samples $oscillator]
}

test verdict-locked {a steady error of 3 ps with 32 cycles a period is locked} {
    lassign [locked_case 3e-12 0] phase samples oscillator
    set result [lockcheck::verdict $phase $samples $oscillator 20 1e-12 $t_osc]
    list [dict get $result settled] [dict get $result near] [dict get $result count_error] \
        [close_to [dict get $result final] 3e-12 1e-18]
} {1 1 0 1}

test verdict-drifting {an error drifting 0.5 ps a period is not settled} {
    lassign [locked_case 3e-12 0.5e-12] phase samples oscillator
    dict get [lockcheck::verdict $phase $samples $oscillator 20 1e-12 $t_osc] settled
} 0

test verdict-count {an oscillator one cycle short in ten periods shows -1} {
    lassign [locked_case 0 0] phase samples oscillator
    set faster [lreplace $oscillator 800 800]
    dict get [lockcheck::verdict $phase $samples $faster 20 1e-12 $t_osc] count_error
} -1

test verdict-far {a steady error a quarter cycle off a crossing is not near} {
    lassign [locked_case 25e-12 0] phase samples oscillator
    dict get [lockcheck::verdict $phase $samples $oscillator 20 1e-12 $t_osc] near
} 0

test verdict-short {too few samples fail} -body {
    lockcheck::verdict {1e-12 1e-12} {0 1} {0 1} 20 1e-12 $t_osc
} -returnCodes error -match glob -result {*too few*}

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

tcltest::cleanupTests
