package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib startup.tcl]

# helpers

set pi [expr {acos(-1)}]

# parallel tank of inductance and capacitance with the given total and coil
# conductances, sampled from f_low to f_high
proc tank {inductance capacitance g_total g_coil f_low f_high points} {
    global pi
    set frequencies {}
    set total_re {}
    set total_im {}
    set coil_re {}
    for {set k 0} {$k < $points} {incr k} {
        set f [expr {$f_low + ($f_high - $f_low) * $k / ($points - 1.0)}]
        set w [expr {2 * $pi * $f}]
        lappend frequencies $f
        lappend total_re $g_total
        lappend total_im [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]
        lappend coil_re $g_coil
    }
    return [list $frequencies $total_re $total_im $coil_re]
}

proc near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        return "got $actual"
    }
    return 1
}

# 0.3 nH and 0.5 pF resonate at 12.995 GHz
set f_tank [expr {1.0 / (2 * $pi * sqrt(0.3e-9 * 0.5e-12))}]

# loop gain

test gain-1 {negative conductance equal to the coil loss gives a gain of 2} -body {
    lassign [startup::loop_gain {*}[tank 0.3e-9 0.5e-12 -2e-3 2e-3 6e9 20e9 1401]] frequency gain
    list [near $frequency $f_tank 1e-3] [near $gain 2.0 1e-9]
} -result {1 1}

test gain-2 {a negative conductance of half the coil loss gives 1.5} -body {
    lassign [startup::loop_gain {*}[tank 0.3e-9 0.5e-12 -1e-3 2e-3 6e9 20e9 1401]] frequency gain
    near $gain 1.5 1e-9
} -result 1

test gain-3 {a dead core, with loss and no negative conductance, stays well below 1} -body {
    lassign [startup::loop_gain {*}[tank 0.3e-9 0.5e-12 3e-3 2e-3 6e9 20e9 1401]] frequency gain
    expr {$gain < 0}
} -result 1

test gain-4 {a susceptance that only falls through zero is no resonance} -body {
    lassign [tank 0.3e-9 0.5e-12 -2e-3 2e-3 6e9 20e9 101] frequencies total_re total_im coil_re
    set flipped {}
    foreach value $total_im {
        lappend flipped [expr {-$value}]
    }
    startup::loop_gain $frequencies $total_re $flipped $coil_re
} -returnCodes error -result {startup: no resonance in the band}

# choice between two resonances

proc two_resonances {g_first g_second} {
    # susceptance rises through zero at 10 and at 14 GHz
    set frequencies {}
    set total_re {}
    set total_im {}
    set coil_re {}
    foreach f {9e9 11e9 12e9 13e9 15e9} b {-1 1 -1 -1 1} g [list $g_first $g_first 0 $g_second $g_second] {
        lappend frequencies $f
        lappend total_re $g
        lappend total_im $b
        lappend coil_re 1e-3
    }
    return [list $frequencies $total_re $total_im $coil_re]
}

test pick-1 {the resonance with the smaller conductance magnitude is the tank, second one} -body {
    startup::loop_gain {*}[two_resonances -4e-3 -1e-3]
} -result {14000000000.0 2.0}

test pick-2 {the resonance with the smaller conductance magnitude is the tank, first one} -body {
    startup::loop_gain {*}[two_resonances -1e-3 -4e-3]
} -result {10000000000.0 2.0}

# broken input

test input-1 {no points} -body {
    startup::loop_gain {} {} {} {}
} -returnCodes error -result {startup: too few frequency points}

test input-2 {lists of unequal length} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 1} {1 1 1}
} -returnCodes error -result {startup: total_im has 2 points, frequency has 3}

test input-3 {a garbled value} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 oops 1} {1 1 1}
} -returnCodes error -result {startup: susceptance is not a number: 'oops'}

test input-4 {nan from a failed analysis} -body {
    startup::loop_gain {1 2 3} {0 nan 0} {-1 1 2} {1 1 1}
} -returnCodes error -result {startup: conductance is not a number: 'nan'}

test input-5 {frequency that does not rise} -body {
    startup::loop_gain {1 3 2} {0 0 0} {-1 1 2} {1 1 1}
} -returnCodes error -result {startup: frequency does not rise at point 2}

test input-6 {a coil with no loss gives no gain} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 1 2} {0 0 0}
} -returnCodes error -result {startup: coil conductance is not positive at the resonance: 0.0}

# flattening the oscillator netlist

set osc_text {* comment
.subckt osc vcc vss ep en
+ vtune
xcore vcc vss bp bn ep en ct osc_core
xvar ep en vtune
+ vss varactor
.ends osc
}

test flatten-1 {pins renamed, continuation lines joined, inner nets kept} -body {
    startup::flatten $osc_text {vss 0 vtune tune}
} -result "xcore vcc 0 bp bn ep en ct osc_core\nxvar ep en tune 0 varactor"

test flatten-2 {a map entry that is no pin} -body {
    startup::flatten $osc_text {gnd 0}
} -returnCodes error -result {startup: 'gnd' is not a pin of the subcircuit}

test flatten-3 {no .ends} -body {
    startup::flatten ".subckt osc a b\nr1 a b 1k\n" {}
} -returnCodes error -result {startup: no .ends}

test flatten-4 {no subcircuit} -body {
    startup::flatten "r1 a b 1k\n" {}
} -returnCodes error -result {startup: no subcircuit found}

tcltest::cleanupTests
