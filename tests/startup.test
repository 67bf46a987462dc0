package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib startup.tcl]
set cases [file join $here cases]

# helpers

set pi [expr {acos(-1)}]

# parallel tank of inductance and capacitance, with constant block conductances
# given as a dictionary; the total is their sum plus extra
proc tank {inductance capacitance blocks f_low f_high points {extra 0}} {
    global pi
    set frequencies {}
    set total_re {}
    set total_im {}
    set lists {}
    set sum $extra
    dict for {name g} $blocks {
        set sum [expr {$sum + $g}]
    }
    for {set k 0} {$k < $points} {incr k} {
        set f [expr {$f_low + ($f_high - $f_low) * $k / ($points - 1.0)}]
        set w [expr {2 * $pi * $f}]
        lappend frequencies $f
        lappend total_re $sum
        lappend total_im [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]
        dict for {name g} $blocks {
            dict lappend lists $name $g
        }
    }
    return [list $frequencies $total_re $total_im $lists]
}

proc near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        return "got $actual"
    }
    return 1
}

proc gain_of {blocks {extra 0}} {
    dict get [startup::loop_gain {*}[tank 0.3e-9 0.5e-12 $blocks 6e9 20e9 1401 $extra]] loop_gain
}

# 0.3 nH and 0.5 pF resonate at 12.995 GHz
set f_tank [expr {1.0 / (2 * $pi * sqrt(0.3e-9 * 0.5e-12))}]

# loop gain

test gain-1 {6 mS of negative conductance against 2 mS of coil and 1 mS of load is 2, not the 2.5 of 1 - Re(Ytotal)/Re(Ycoil)} -body {
    set result [startup::loop_gain {*}[tank 0.3e-9 0.5e-12 {core -6e-3 coil 2e-3 coarse 1e-3} 6e9 20e9 1401]]
    list [near [dict get $result frequency] $f_tank 1e-3] [near [dict get $result loop_gain] 2.0 1e-9] \
        [near [dict get $result gneg] 6e-3 1e-9] [near [dict get $result gother] 1e-3 1e-9] \
        [near [dict get $result share coarse] 0.5 1e-9] [near [dict get $result share core] -3.0 1e-9]
} -result {1 1 1 1 1 1}

test gain-2 {half the negative conductance halves the gain} -body {
    near [gain_of {core -3e-3 coil 2e-3 coarse 1e-3}] 1.0 1e-9
} -result 1

test gain-3 {the load counts in the denominator: moving 1 mS from the coarse bank to the sampler keeps the gain, dropping it raises it to 3} -body {
    list [near [gain_of {core -6e-3 coil 2e-3 sampler 1e-3}] 2.0 1e-9] [near [gain_of {core -6e-3 coil 2e-3}] 3.0 1e-9]
} -result {1 1}

test gain-4 {a dead core, whose conductance is a loss, gives a negative gain} -body {
    near [gain_of {core 6e-3 coil 2e-3 coarse 1e-3}] -2.0 1e-9
} -result 1

test gain-5 {a load that is in the total but in no block fails} -body {
    gain_of {core -6e-3 coil 2e-3} 1e-3
} -returnCodes error -result {startup: blocks add up to -0.004 S against a total of -0.003 S}

test gain-6 {a susceptance that only falls through zero is no resonance} -body {
    lassign [tank 0.3e-9 0.5e-12 {core -6e-3 coil 2e-3} 6e9 20e9 101] frequencies total_re total_im lists
    set flipped {}
    foreach value $total_im {
        lappend flipped [expr {-$value}]
    }
    startup::loop_gain $frequencies $total_re $flipped $lists
} -returnCodes error -result {startup: no resonance in the band}

# choice between two resonances

proc two_resonances {g_first g_second} {
    # susceptance rises through zero at 10 and at 14 GHz
    set frequencies {9e9 11e9 12e9 13e9 15e9}
    set total_im {-1 1 -1 -1 1}
    set core {}
    set coil {}
    set total_re {}
    foreach g [list $g_first $g_first 0 $g_second $g_second] {
        lappend core [expr {$g - 1e-3}]
        lappend coil 1e-3
        lappend total_re $g
    }
    return [list $frequencies $total_re $total_im [dict create core $core coil $coil]]
}

test pick-1 {the resonance with the smaller conductance magnitude is the tank, second one} -body {
    set result [startup::loop_gain {*}[two_resonances -4e-3 -1e-3]]
    list [dict get $result frequency] [near [dict get $result loop_gain] 2.0 1e-9]
} -result {14000000000.0 1}

test pick-2 {the resonance with the smaller conductance magnitude is the tank, first one} -body {
    set result [startup::loop_gain {*}[two_resonances -1e-3 -4e-3]]
    list [dict get $result frequency] [near [dict get $result loop_gain] 2.0 1e-9]
} -result {10000000000.0 1}

# the bench's own file layout

proc read_case {name} {
    global cases
    set data [measure::read_wrdata [file join $cases $name] 5]
    lassign [dict get $data values] total_re total_im core coil coarse
    startup::loop_gain [dict get $data time] $total_re $total_im [dict create core $core coil $coil coarse $coarse]
}

test file-1 {a hand network written as the bench writes it gives 2} -body {
    set result [read_case startup_split.txt]
    list [near [dict get $result loop_gain] 2.0 1e-9] [near [dict get $result frequency] $f_tank 1e-3]
} -result {1 1}

test file-2 {a garbled value fails} -body {
    read_case startup_split_garbled.txt
} -returnCodes error -match glob -result {*not a number: "-4.2e-03x"}

test file-3 {a missing file fails} -body {
    read_case startup_split_missing.txt
} -returnCodes error -match glob -result {*cannot read file*}

# broken input

test input-1 {no points} -body {
    startup::loop_gain {} {} {} {core {} coil {}}
} -returnCodes error -result {startup: too few frequency points}

test input-2 {lists of unequal length} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 1 2} {core {-1 -1} coil {1 1 1}}
} -returnCodes error -result {startup: core has 2 points, frequency has 3}

test input-3 {a garbled susceptance} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 oops 1} {core {-1 -1 -1} coil {1 1 1}}
} -returnCodes error -result {startup: susceptance is not a number: 'oops'}

test input-4 {nan from a failed analysis} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 1 2} {core {-1 nan -1} coil {1 1 1}}
} -returnCodes error -result {startup: core conductance is not a number: 'nan'}

test input-5 {frequency that does not rise} -body {
    startup::loop_gain {1 3 2} {0 0 0} {-1 1 2} {core {-1 -1 -1} coil {1 1 1}}
} -returnCodes error -result {startup: frequency does not rise at point 2}

test input-6 {a coil with no loss gives no gain} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 1 2} {core {0 0 0} coil {0 0 0}}
} -returnCodes error -result {startup: coil conductance is not positive at the resonance: 0.0}

test input-7 {no core among the blocks} -body {
    startup::loop_gain {1 2 3} {0 0 0} {-1 1 2} {coil {1 1 1}}
} -returnCodes error -result {startup: no core conductance}

# netlist text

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

set cells_text {.subckt first a b
r1 a b 1k
.ends
.subckt osc_core vcc vss ep tb
XQ1 vcc tb ep vss npn13G2 nx=10
XC1 ep vss cap_cmim w=2e-6 l=2e-6 m=1
.ends
}

test inline-1 {one subcircuit of several, inner nets and names prefixed, parameters untouched} -body {
    lassign [startup::subcircuit $cells_text osc_core] pins lines
    list $pins [startup::inline $pins $lines {vcc vcc vss 0 ep ep tb tail} core]
} -result {{vcc vss ep tb} {{Xcore_Q1 vcc tail ep 0 npn13G2 nx=10} {Xcore_C1 ep 0 cap_cmim w=2e-6 l=2e-6 m=1}}}

test inline-2 {a pin with no net fails when inner nets are prefixed} -body {
    lassign [startup::subcircuit $cells_text osc_core] pins lines
    startup::inline $pins $lines {vcc vcc vss 0} core
} -returnCodes error -result {startup: pin 'ep' has no net}

test tap-1 {tank nets of an element move onto nets of its block} -body {
    startup::tap "xdivider ep en ip in vb_tail vcc 0 iq_divider" divider {bp bn ep en}
} -result {{xdivider ep__divider en__divider ip in vb_tail vcc 0 iq_divider} {ep en}}

test tap-2 {an element kind that is not handled fails} -body {
    startup::tap "q1 c b e npn" core {ep}
} -returnCodes error -result {startup: element kind 'q' is not handled: q1 c b e npn}

tcltest::cleanupTests
