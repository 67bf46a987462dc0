package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib model.tcl]

proc close_to {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

set pi [expr {acos(-1)}]
tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne {} && [info exists env(PDK_ROOT)]}]

# tuning table

test table-ends {two measured codes give the ends back and fill the codes between} -body {
    set table [model::band_table {0 14.0e9 15 12.0e9}]
    list [llength $table] [close_to [lindex $table 0] 14.0e9 1] [close_to [lindex $table 15] 12.0e9 1]
} -result {16 1 1}

test table-inverse-square {a code halfway in capacitance sits halfway in 1/f^2, not in f} -body {
    set table [model::band_table {0 14.0e9 14 12.0e9}]
    set expected [expr {1.0 / sqrt((14.0e9 ** -2 + 12.0e9 ** -2) / 2)}]
    close_to [lindex $table 7] $expected 1e3
} -result 1

test table-beyond {codes past the last measured one follow its step} -body {
    set table [model::band_table {0 14.0e9 5 13.0e9 10 12.3e9}]
    set step [expr {12.3e9 ** -2 - 13.0e9 ** -2}]
    close_to [lindex $table 15] [expr {1.0 / sqrt(12.3e9 ** -2 + $step)}] 1e3
} -result 1

test table-rising {a table that rises with the code fails} -body {
    model::band_table {0 12.0e9 15 14.0e9}
} -returnCodes error -match glob -result {*does not fall*}

test table-one-code {one measured code is not enough} -body {
    model::band_table {8 12.8e9}
} -returnCodes error -match glob -result {*at least two*}

test table-garbled {a garbled frequency fails} -body {
    model::band_table {0 14.0e9 15 abc}
} -returnCodes error -match glob -result {*not a finite number*}

test table-code-range {a code outside 0 to 15 fails} -body {
    model::band_table {0 14.0e9 16 12.0e9}
} -returnCodes error -match glob -result {*0 to 15*}

test landing {the code nearest the target wins, from either side} -body {
    set low [lrepeat 16 0]
    set table {}
    for {set code 0} {$code < 16} {incr code} { lappend table [expr {14.0e9 - $code * 0.1e9}] }
    list [model::landing_code $table 12.81e9] [model::landing_code $table 12.79e9] [model::landing_code $table 12.86e9]
} -result {12 12 11}

test landing-short {a table without 16 codes fails} -body {
    model::landing_code {13e9 12e9} 12.8e9
} -returnCodes error -match glob -result {*not 16*}

# slopes

test slope-sign {frequency falling with the mid code gives a negative slope, in either order} -body {
    list [model::slope 12.80e9 12.76e9 32 40] [model::slope 12.76e9 12.80e9 40 32]
} -result {-5000000.0 -5000000.0}

test slope-same {two runs at one control value fail} -body {
    model::slope 12.8e9 12.9e9 0.6 0.6
} -returnCodes error -match glob -result {*one control value*}

# oscillator waveform

proc sine_wave {frequency amplitude from to step {growth 0}} {
    set times {}
    set differential {}
    set emitter {}
    for {set t $from} {$t <= $to} {set t [expr {$t + $step}]} {
        set a [expr {$amplitude * (1 + $growth * $t / $to)}]
        lappend times $t
        lappend differential [expr {2 * $a * sin(2 * $::pi * $frequency * $t)}]
        lappend emitter [expr {1.0 + $a * sin(2 * $::pi * $frequency * $t)}]
    }
    return [dict create time $times values [list $differential $emitter]]
}

test osc-known {frequency, swing per side and level of a settled sine} -body {
    set result [model::osc_result [sine_wave 12.8e9 0.3 0 5e-9 1e-12] 2.5e-9 5e-9]
    list [close_to [dict get $result frequency] 12.8e9 1e6] [close_to [dict get $result amplitude] 0.3 0.002] \
        [close_to [dict get $result level] 1.0 0.01]
} -result {1 1 1}

test osc-growing {a swing still growing fails} -body {
    model::osc_result [sine_wave 12.8e9 0.3 0 5e-9 1e-12 0.5] 2.5e-9 5e-9
} -returnCodes error -match glob -result {*not settled*}

test osc-dead {a tank that does not oscillate fails} -body {
    model::osc_result [sine_wave 12.8e9 0.01 0 5e-9 1e-12] 2.5e-9 5e-9
} -returnCodes error -match glob -result {*no oscillation*}

test osc-swing-order {a swing that falls or rises by about 4% between the two halves fails either way} -body {
    set falling [sine_wave 12.8e9 0.3 0 5e-9 1e-12 -0.2]
    set rising [sine_wave 12.8e9 0.3 0 5e-9 1e-12 0.2]
    list [catch {model::osc_result $falling 2.5e-9 5e-9}] [catch {model::osc_result $rising 2.5e-9 5e-9}]
} -result {1 1}

# oscillator runs with stepped points

test stepped-constant {one value stays a plain source} -body {
    model::stepped {0.6} {}
} -result 0.6

test stepped-known {each value starts at its step time and lands 100 ps later} -body {
    model::stepped {0.6 0.55 0.65} {15e-9 17e-9}
} -result {pwl(0 0.6 1.5e-08 0.6 1.51e-08 0.55 1.7e-08 0.55 1.71e-08 0.65)}

test stepped-unchanged {equal values need no PWL} -body {
    model::stepped {1.2 1.2} {15e-9}
} -result 1.2

test stepped-count {a step without its value fails} -body {
    model::stepped {0.6 0.55} {15e-9 17e-9}
} -returnCodes error -match glob -result {*2 values for 2 steps*}

test stepped-garbled {a garbled value fails} -body {
    model::stepped {0.6 x} {15e-9}
} -returnCodes error -match glob -result {*not a finite number*}

test stepped-order {steps out of order fail} -body {
    model::stepped {0.6 0.55 0.65} {17e-9 15e-9}
} -returnCodes error -match glob -result {*ascending*}

test codes-mid-step {units 32 to 39 switch on at the step, the others hold} -body {
    set text [model::codes 4 {32 40} 4 {20e-9}]
    list [regexp -line {^vmid31 \S+ 0 0$} $text] [regexp -line {^vmid32 \S+ 0 pwl\(0 1.2 2e-08 1.2 2.01e-08 0\)$} $text] \
        [regexp -line {^vmid39 \S+ 0 pwl} $text] [regexp -line {^vmid40 \S+ 0 1.2$} $text] [regexp -line {^vcoarse2 \S+ 0 1.2$} $text]
} -result {1 1 1 1 1}

# settling and saved states

proc block {frequency swing} {
    dict create frequency $frequency swing $swing
}

test settled-known {three blocks within 0.5% and 0.5 MHz have settled, two blocks are not enough} -body {
    set blocks [list [block 12.8000e9 0.450] [block 12.8003e9 0.4485] [block 12.8001e9 0.4480]]
    list [model::settled $blocks] [model::settled [lrange $blocks 1 end]]
} -result {1 0}

test settled-swing {a swing that moves 1% between blocks has not settled, falling or rising} -body {
    set falling [list [block 12.8e9 0.450] [block 12.8e9 0.4455] [block 12.8e9 0.4410]]
    list [model::settled $falling] [model::settled [lreverse $falling]]
} -result {0 0}

test settled-frequency {a frequency that moves 1 MHz between blocks has not settled, either way} -body {
    set rising [list [block 12.800e9 0.45] [block 12.801e9 0.45] [block 12.802e9 0.45]]
    list [model::settled $rising] [model::settled [lreverse $rising]]
} -result {0 0}

test settled-ends {a drift of 1 MHz a block passes at the table ends' 2 MHz and fails at 0.5 MHz} -body {
    set blocks [list [block 12.800e9 0.45] [block 12.801e9 0.45] [block 12.802e9 0.45]]
    list [model::settled $blocks 2e6] [model::settled $blocks 0.5e6]
} -result {1 0}

test settled-step {after a step two agreeing blocks are enough, and a moving pair is not} -body {
    list [model::settled [list [block 12.80e9 0.45] [block 12.8002e9 0.451]] {} 2] \
        [model::settled [list [block 12.80e9 0.45] [block 12.8008e9 0.45]] {} 2]
} -result {1 0}

test settled-first-pair {only the last three blocks count} -body {
    model::settled [list [block 12.9e9 0.9] [block 12.8e9 0.45] [block 12.8e9 0.45] [block 12.8e9 0.45]]
} -result 1

test settled-garbled {a block without a number fails} -body {
    model::settled [list [block 12.8e9 0.45] [block 12.8e9 nan] [block 12.8e9 0.45]]
} -returnCodes error -match glob -result {*swing*}

set core_text {.subckt osc_core vcc vss bp bn ep en ct v_amp vb_tail
XQ1 vcc bp ep vss npn13G2 Nx=10
XC1 bp ep cap_cmim w=23e-6 l=23e-6 m=1
XC3 ep vss cap_cmim w=1.5e-6 l=1.5e-6 m=1
XC10 tb vss cap_cmim w=18.3e-6 l=18.3e-6 m=1
XC11 ep dp cap_cmim w=4.47e-6 l=4.47e-6 m=1
XC16 vss dcol cap_cmim w=16e-6 l=16e-6 m=1
XC6 ctf vss cparasitic C=4f
XC7 tb vss cparasitic C=4f
XR5 dp db vss rhigh w=0.5e-6 l=4.5e-6 m=1 b=0
.ends
.subckt other a vss
XC1 inner vss cap_cmim w=1e-6 l=1e-6 m=1
.ends
}

test core-nodes {internal nets of osc_core with a capacitor to vss, either way round, once each} -body {
    model::core_nodes $core_text
} -result {tb dcol ctf}

test core-nodes-missing {a netlist without osc_core fails} -body {
    model::core_nodes ".subckt other a vss\nXC1 a vss cap_cmim w=1e-6 l=1e-6 m=1\n.ends\n"
} -returnCodes error -match glob -result {*no osc_core*}

test core-nodes-none {an osc_core with no capacitor to vss fails} -body {
    model::core_nodes ".subckt osc_core vcc vss bp bn\nXC1 bp bn cap_cmim w=1e-6 l=1e-6 m=1\n.ends\n"
} -returnCodes error -match glob -result {*no capacitor*}

test core-nodes-no-vss {an osc_core without a vss pin fails} -body {
    model::core_nodes ".subckt osc_core vcc gnd bp bn\nXC1 tb gnd cap_cmim w=1e-6 l=1e-6 m=1\n.ends\n"
} -returnCodes error -match glob -result {*no vss pin*}

test node-means {the mean over the window, not over the whole run} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set means [model::node_means [dict create time $times values [list {0 0 1 1 1} {2 2 2 0 0}]] {tb ctf} 2e-9 4e-9]
    list [close_to [dict get $means tb] 1.0 1e-12] [close_to [dict get $means ctf] 0.5 1e-12]
} -result {1 1}

test node-means-short {a window past the end of the run fails} -body {
    model::node_means [dict create time {0 1e-9} values {{1 1}}] {tb} 0 2e-9
} -returnCodes error -match glob -result {*span*}

proc deck_setup {} {
    set netlist [file join [tcltest::temporaryDirectory] model_core.spice]
    set channel [open $netlist w]
    puts $channel $::core_text
    close $channel
    set header [file join [tcltest::temporaryDirectory] model_header.spice]
    set channel [open $header w]
    puts $channel ".temp 27"
    close $channel
    set ::saved [model::configure]
    model::configure netlist $netlist header $header temp 27
}

proc deck_cleanup {} {
    model::configure {*}$::saved
    file delete [file join [tcltest::temporaryDirectory] model_core.spice] [file join [tcltest::temporaryDirectory] model_header.spice]
}

test osc-deck-state {a run from a saved state sets the core's slow nodes, saves them and holds every code as a PWL} -setup deck_setup -body {
    set text [model::osc_deck warm 4 27 {0.6 32} {tb 1.45 dcol 0.89 ctf 1.92}]
    set period [expr {1 / 12.8e9}]
    regexp -line {^\.tran (\S+) (\S+) (\S+) } $text - step stop start
    list [close_to $step [expr {$period / 50}] 1e-15] [close_to $stop [expr {2000 * $period}] 1e-13] $start \
        [regexp -line {^\.ic .* v\(xosc\.xcore\.tb\)=1\.45000 v\(xosc\.xcore\.dcol\)=0\.89000 v\(xosc\.xcore\.ctf\)=1\.92000$} $text] \
        [regexp -line {^\.save v\(ep\) v\(en\) v\(xosc\.xcore\.tb\) v\(xosc\.xcore\.dcol\) v\(xosc\.xcore\.ctf\) v\(trk\) i\(vprobe\)$} $text] \
        [regexp -line {^vtune vtune 0 pwl\(0 0.6 1 0.6\)$} $text] [regexp -line {^vmid32 \S+ 0 pwl\(0 1.2 1 1.2\)$} $text] \
        [regexp -line {^vcoarse2 \S+ 0 pwl\(0 1.2 1 1.2\)$} $text] [regexp -line {^vcoarse0 \S+ 0 pwl\(0 0 1 0\)$} $text] \
        [regexp -nocase {klu|rshunt} $text]
} -cleanup deck_cleanup -result {1 1 0 1 1 1 1 1 1 0}

test osc-deck-chain-coarse {a chain from code 6 to code 0 steps bits 1 and 2 down after the snapshot, the rest held} -setup deck_setup -body {
    set text [model::osc_deck band_0 0 27 {0.6 32} {} {1e-08 6 {0.6 32}}]
    list [regexp -line {^vcoarse1 \S+ 0 pwl\(0 1.2 1e-08 1.2 1.01e-08 0\)$} $text] \
        [regexp -line {^vcoarse2 \S+ 0 pwl\(0 1.2 1e-08 1.2 1.01e-08 0\)$} $text] \
        [regexp -line {^vcoarse0 \S+ 0 pwl\(0 0 1 0\)$} $text] [regexp -line {^vcoarse3 \S+ 0 pwl\(0 0 1 0\)$} $text] \
        [regexp -line {^vtune vtune 0 pwl\(0 0.6 1 0.6\)$} $text] [regexp -all -line {^vmid\d+ \S+ 0 pwl\(0 (0|1.2) 1 (0|1.2)\)$} $text]
} -cleanup deck_cleanup -result {1 1 1 1 1 64}

test osc-deck-chain-points {a chain to mid 40 steps the eight probe units only, and one to 0.55 V steps vtune only} -setup deck_setup -body {
    set mid [model::osc_deck root_mid 6 27 {0.6 40} {} {2e-08 6 {0.6 32}}]
    set down [model::osc_deck root_down 6 27 {0.55 32} {} {2e-08 6 {0.6 32}}]
    list [regexp -all -line {^vmid\d+ \S+ 0 pwl\(0 1.2 2e-08 1.2 2.01e-08 0\)$} $mid] \
        [regexp -line {^vmid32 \S+ 0 pwl\(0 1.2 2e-08 1.2 2.01e-08 0\)$} $mid] [regexp -line {^vmid40 \S+ 0 pwl\(0 1.2 1 1.2\)$} $mid] \
        [regexp -line {^vtune vtune 0 pwl\(0 0.6 1 0.6\)$} $mid] \
        [regexp -line {^vtune vtune 0 pwl\(0 0.6 2e-08 0.6 2.01e-08 0.55\)$} $down] \
        [regexp -all -line {^vmid\d+ \S+ 0 pwl\(0 (0|1.2) 1 (0|1.2)\)$} $down]
} -cleanup deck_cleanup -result {8 1 1 1 1 64}

test level-pwl-zero {a step at time zero fails} -body {
    model::level_pwl 0 1.2 0
} -returnCodes error -match glob -result {*after zero*}

test level-pwl-garbled {a garbled level fails} -body {
    model::level_pwl 0 high 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

# trap error

test trap-known {12.8 GHz counted at 50 steps a cycle is 16.87 MHz low, about (w h)^2 / 12} -body {
    set step [expr {1.0 / 12.8e9 / 50}]
    set correction [expr {[model::trap_corrected 12.8e9 $step] - 12.8e9}]
    set series [expr {12.8e9 * (2 * $pi / 50) ** 2 / 12}]
    list [close_to $correction 16.87e6 0.02e6] [close_to $correction $series 0.05e6]
} -result {1 1}

# The counted frequency of trap on a sinusoid is atan(pi f h) / (pi h). From 50
# to 100 steps a cycle it moves by 9.85e-4, near the 9.93e-4 that the oscillator
# deck showed in its period, and both counts correct to the same frequency.
test trap-two-steps {counts at h and h/2 correct to one frequency, and their gap is the known one} -body {
    set f 12.8e9
    set coarse [expr {1.0 / $f / 50}]
    set fine [expr {$coarse / 2}]
    set counted_coarse [expr {atan($pi * $f * $coarse) / ($pi * $coarse)}]
    set counted_fine [expr {atan($pi * $f * $fine) / ($pi * $fine)}]
    list [close_to [model::trap_corrected $counted_coarse $coarse] $f 1] [close_to [model::trap_corrected $counted_fine $fine] $f 1] \
        [close_to [expr {($counted_fine - $counted_coarse) / $counted_coarse}] 9.85e-4 0.01e-4]
} -result {1 1 1}

test trap-garbled {a garbled frequency fails} -body {
    model::trap_corrected 12.8e9x 1.5625e-12
} -returnCodes error -match glob -result {*not a finite number*}

test trap-negative-step {a step that is not positive fails} -body {
    model::trap_corrected 12.8e9 -1.5625e-12
} -returnCodes error -match glob -result {*no correction*}

test trap-coarse-step {a step of a quarter cycle or more fails} -body {
    model::trap_corrected 12.8e9 [expr {1.0 / 12.8e9 / 4}]
} -returnCodes error -match glob -result {*no correction*}

test root-code-missing {a corner without a parameter file starts the root run at code 8} -setup {
    set saved [model::configure]
    model::configure corner nokit
} -body {
    model::root_code
} -cleanup {
    model::configure {*}$saved
} -result 8

test root-code-file {the typical root run starts at the landing code of the typical parameter file} -setup {
    set saved [model::configure]
    model::configure corner typical
} -body {
    expr {[model::root_code] == [dict get [model::parse_params [file join $here .. model params typical.spice]] landing_coarse]}
} -cleanup {
    model::configure {*}$saved
} -result 1

test osc-window-unsettled {a window reports both halves and the whole without failing} -body {
    set window [model::osc_window [sine_wave 12.8e9 0.3 0 5e-9 1e-12 0.5] 2.5e-9 5e-9]
    list [expr {[dict get $window amplitude] > 1.05 * [dict get $window first_amplitude]}] \
        [close_to [dict get $window swing] [dict get $window amplitude] 1e-3]
} -result {1 1}

test preset-level-deck {the levels come from the operating point, with no initial condition} -body {
    set text [model::preset_level_deck 63]
    list [regexp -line {^op$} $text] [regexp -line {^\.ic} $text] [regexp -line {^vpreset5 \S+ 0 1.2$} $text] \
        [regexp -line {^echo preset_level = } $text]
} -result {1 0 1 1}

# phase detector gain

proc walk {steps charge_of} {
    set phases {}
    set charges {}
    for {set k 0} {$k < $steps} {incr k} {
        set phase [expr {2 * $::pi * $k / $steps + 0.3}]
        set phase [expr {$phase - 2 * $::pi * floor($phase / (2 * $::pi))}]
        lappend phases $phase
        lappend charges [apply $charge_of $phase]
    }
    return [list $phases $charges]
}

test kd-linear {a sinusoidal charge of 10 fC amplitude is 4 uA/rad at a 2.5 ns period} -body {
    lassign [walk 16 {{phase} {expr {10e-15 * sin($phase - 1.0) + 1e-15}}}] phases charges
    set fit [model::kd_fit $phases $charges 2.5e-9]
    list [close_to [dict get $fit kd] 4e-6 0.1e-6] [close_to [dict get $fit offset] 0.4e-6 0.01e-6]
} -result {1 1}

test kd-sign {the gain is a magnitude whichever way the pump is wired} -body {
    lassign [walk 16 {{phase} {expr {-10e-15 * sin($phase - 1.0)}}}] phases charges
    close_to [dict get [model::kd_fit $phases $charges 2.5e-9] kd] 4e-6 0.1e-6
} -result 1

test kd-saturated {a pump clipped at half its swing keeps the slope at its zero crossings} -body {
    lassign [walk 32 {{phase} {expr {max(-5e-15, min(5e-15, 10e-15 * sin($phase)))}}}] phases charges
    close_to [dict get [model::kd_fit $phases $charges 2.5e-9] kd] 4e-6 0.3e-6
} -result 1

test kd-flat {charge that does not follow the phase fails} -body {
    lassign [walk 16 {{phase} {expr {1e-15}}}] phases charges
    model::kd_fit $phases $charges 2.5e-9
} -returnCodes error -match glob -result {*does not depend on phase*}

test kd-ragged {phases and charges of different length fail} -body {
    model::kd_fit {0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7} 2.5e-9
} -returnCodes error -match glob -result {*phases but*}

test kd-garbled {a garbled charge fails} -body {
    model::kd_fit {0 1 2 3 4 5 6 7} {0 1 2 x 4 5 6 7} 2.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

test kd-zero-sine {the sine run's stable zero is the falling crossing, wherever the walk starts} -body {
    lassign [walk 16 {{phase} {expr {-10e-15 * sin($phase - 2.0) + 2e-15}}}] phases charges
    close_to [model::cycle_zero $phases $charges] [expr {2.0 + asin(0.2)}] 0.03
} -result 1

test kd-zero-flat {a charge that never changes sign has no stable zero} -body {
    lassign [walk 16 {{phase} {expr {12e-15 + 10e-15 * sin($phase)}}}] phases charges
    model::cycle_zero $phases $charges
} -returnCodes error -match glob -result {*0 falling zero crossings*}

# Kd walk from the oscillator

proc cubic_walk {zero step count first {scale 1.0}} {
    set phases {}
    set charges {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {$first + $k * $step}]
        set x [expr {$phase - $zero}]
        lappend phases $phase
        lappend charges [expr {$scale * (-10e-15 * $x + 4e-15 * $x * $x - 3e-15 * $x ** 3)}]
    }
    return [list $phases $charges]
}

proc degrees {value} {
    expr {$value * $::pi / 180}
}

test cubic-known {a cubic comes back from its values} -body {
    set xs {-0.5 -0.3 -0.1 0.0 0.2 0.4 0.5}
    set ys [lmap x $xs {expr {1.5 - 2.0 * $x + 0.5 * $x * $x + 3.0 * $x ** 3}}]
    lmap value [model::cubic_fit $xs $ys] expected {1.5 -2.0 0.5 3.0} {close_to $value $expected 1e-9}
} -result {1 1 1 1}

test cubic-short {three points do not make a cubic} -body {
    model::cubic_fit {0 1 2} {0 1 4}
} -returnCodes error -match glob -result {*needs at least 4*}

test walk-known {a slope of 10 fC/rad at the zero is 4 uA/rad at a 2.5 ns period, with the curvature of an uneven pump} -body {
    lassign [cubic_walk 0.7 [degrees 5.5] 17 [expr {0.7 - [degrees 44]}]] phases charges
    set fit [model::kd_walk_fit $phases $charges 2.5e-9]
    list [close_to [dict get $fit kd] 4e-6 0.01e-6] [close_to [dict get $fit zero] 0.7 1e-6] [dict get $fit below] [dict get $fit above]
} -result {1 1 5 6}

test walk-scaled {twice the charge is twice the gain} -body {
    lassign [cubic_walk 0.7 [degrees 5.5] 17 [expr {0.7 - [degrees 44]}] 2.0] phases charges
    close_to [dict get [model::kd_walk_fit $phases $charges 2.5e-9] kd] 8e-6 0.02e-6
} -result 1

test walk-swapped {a pump wired the other way has no stable zero on the walk} -body {
    lassign [cubic_walk 0.7 [degrees 5.5] 17 [expr {0.7 - [degrees 44]}] -1.0] phases charges
    model::kd_walk_fit $phases $charges 2.5e-9
} -returnCodes error -match glob -result {*does not cross the stable zero*}

test walk-missed {a walk that stops short of the zero fails} -body {
    lassign [cubic_walk 0.7 [degrees 5.5] 17 [expr {0.7 - [degrees 100]}]] phases charges
    model::kd_walk_fit $phases $charges 2.5e-9
} -returnCodes error -match glob -result {*does not cross the stable zero*}

test walk-one-sided {a walk that just crosses the zero has too few samples past it} -body {
    lassign [cubic_walk 0.7 [degrees 5.5] 17 [expr {0.7 - [degrees 80]}]] phases charges
    model::kd_walk_fit $phases $charges 2.5e-9
} -returnCodes error -match glob -result {*5 samples below and 2 above*needs 5 on each side*}

test walk-sparse {a walk of 9 degrees a sample leaves too few samples within 30 degrees} -body {
    lassign [cubic_walk 0.7 [degrees 9] 15 [expr {0.7 - [degrees 58]}]] phases charges
    model::kd_walk_fit $phases $charges 2.5e-9
} -returnCodes error -match glob -result {*3 samples below and 3 above*}

test walk-garbled {a garbled charge fails} -body {
    lassign [cubic_walk 0.7 [degrees 5.5] 17 [expr {0.7 - [degrees 44]}]] phases charges
    lset charges 3 nan
    model::kd_walk_fit $phases $charges 2.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

test walk-ragged {phases and charges of different length fail} -body {
    lassign [cubic_walk 0.7 [degrees 5.5] 17 [expr {0.7 - [degrees 44]}]] phases charges
    model::kd_walk_fit $phases [lrange $charges 1 end] 2.5e-9
} -returnCodes error -match glob -result {*17 phases but 16 charges*}

test walk-empty {no samples at all fail} -body {
    model::kd_walk_fit {} {} 2.5e-9
} -returnCodes error -match glob -result {*has 0 values*}

# A chain's waveform: the emitters at 12.8 GHz, trk falling through vdd/2 once a
# walk period, and a raised-cosine pump pulse after each fall that carries the
# charge for the oscillator phase at that fall.
proc walk_wave {step_deg count first_phase charge_of} {
    set f_osc 12.8e9
    set t_walk [expr {(32 + $step_deg / 360.0) / $f_osc}]
    set t_fall [expr {(floor(10e-9 * $f_osc) + $first_phase / (2 * $::pi)) / $f_osc - $t_walk}]
    set stop [expr {$t_fall + ($count + 1.2) * $t_walk}]
    set falls {}
    for {set n 0} {$n <= $count + 1} {incr n} { lappend falls [expr {$t_fall + $n * $t_walk}] }
    set times {}
    set differential {}
    set track {}
    set current {}
    set width 400e-12
    for {set t [expr {$t_fall - 0.5e-9}]} {$t < $stop} {set t [expr {$t + 10e-12}]} {
        lappend times $t
        lappend differential [expr {0.8 * sin(2 * $::pi * $f_osc * $t)}]
        lappend track [expr {0.6 + 0.6 * sin(2 * $::pi * ($t - $t_fall) / $t_walk + $::pi)}]
        set n [expr {int(floor(($t - $t_fall) / $t_walk))}]
        set value 0.0
        if {$n >= 0 && $n < [llength $falls]} {
            set s [expr {$t - [lindex $falls $n] - 100e-12}]
            if {$s > 0 && $s < $width} {
                set phase [expr {2 * $::pi * fmod($f_osc * [lindex $falls $n], 1.0)}]
                set value [expr {[apply $charge_of $phase] * (1 - cos(2 * $::pi * $s / $width)) / $width}]
            }
        }
        lappend current $value
    }
    set wave [dict create time $times values [list $differential $track $current]]
    return [list $wave [dict create first [expr {$t_fall - 0.2e-9}] skip 1 samples $count]]
}

test walk-wave {the phase at each trk fall and the charge after it give the slope at the stable zero} -setup {
    set saved [model::configure]
    model::configure vdd 1.2
} -body {
    lassign [walk_wave 5.5 17 [expr {1.0 - [degrees 44]}] {{phase} {expr {-10e-15 * sin($phase - 1.0)}}}] wave plan
    set fit [model::kd_walk_result $wave $plan 2.5e-9]
    list [close_to [dict get $fit kd] 4e-6 0.04e-6] [close_to [dict get $fit zero] 1.0 0.01] [llength [dict get $fit phases]]
} -cleanup {
    model::configure {*}$saved
} -result {1 1 17}

test walk-wave-both {a walk once round the cycle crosses zero both ways, and the falling crossing is taken from either start} -setup {
    set saved [model::configure]
    model::configure vdd 1.2
} -body {
    set results {}
    foreach start {-0.3 2.6} {
        lassign [walk_wave 4 91 $start {{phase} {expr {-10e-15 * sin($phase - 1.0) + 2e-15}}}] wave plan
        set fit [model::kd_walk_result $wave $plan 2.5e-9]
        set zero [expr {fmod([dict get $fit zero], 2 * $::pi)}]
        lappend results [close_to $zero [expr {1.0 + asin(0.2)}] 0.01] \
            [close_to [dict get $fit kd] [expr {4e-6 * cos(asin(0.2))}] 0.05e-6]
    }
    set results
} -cleanup {
    model::configure {*}$saved
} -result {1 1 1 1}

test walk-wave-short {a chain that stops before its last sample fails} -setup {
    set saved [model::configure]
    model::configure vdd 1.2
} -body {
    lassign [walk_wave 5.5 17 0.3 {{phase} {expr {-10e-15 * sin($phase - 1.0)}}}] wave plan
    dict set plan samples 20
    model::kd_walk_result $wave $plan 2.5e-9
} -cleanup {
    model::configure {*}$saved
} -returnCodes error -match glob -result {*samples in the walk, needs 22*}

test walk-plan {the first counted sample falls 40 degrees before the zero, after the snapshot, and the walk turns 4.5 degrees a sample} -body {
    set f 12.78e9
    set period [expr {1 / 12.781e9}]
    set plan [model::kd_walk_plan 20e-9 19.97e-9 $period $f 1.2 1.3e-9]
    set sample [expr {[dict get $plan first] + 1.3e-9 + [dict get $plan period]}]
    set cycles [expr {($sample - 19.97e-9) / $period}]
    set phase [expr {2 * $::pi * ($cycles - floor($cycles))}]
    set step [expr {360 * ($f * [dict get $plan period] - 32)}]
    list [close_to $phase [expr {1.2 - [degrees 40]}] 1e-6] [expr {[dict get $plan first] > 20.2e-9}] \
        [expr {[dict get $plan first] < 20.2e-9 + $period}] [close_to $step 4.5 1e-9] \
        [close_to [dict get $plan stop] [expr {[dict get $plan first] + 1.3e-9 + 20 * [dict get $plan period] + 0.2e-9}] 1e-15]
} -result {1 1 1 1 1}

test walk-plan-garbled {a garbled crossing fails} -body {
    model::kd_walk_plan 20e-9 x 78e-12 12.8e9 1.2 1.3e-9
} -returnCodes error -match glob -result {*not a finite number*}

test reference-period {a chain's reference keeps its edges and takes its own period} -body {
    model::reference 2.02e-08 2.5012e-09
} -result "vrefsource refsource 0 pulse(0 1.2 2.02e-08 100p 100p 1.1506e-09 2.5012e-09)\nrrefsource refsource ref 50\n"

# pump gain per trim code

proc pump_log {gains {skip {}}} {
    set log "Doing analysis\n"
    foreach gain $gains trim {0 1 2 3 4 5 6 7} {
        if {$trim eq $skip} continue
        append log "pump_plus_$trim = [expr {0.2e-6 - $gain * 1.5e-6}]\nDoing analysis\n"
        append log "pump_minus_$trim = [expr {0.2e-6 + $gain * 1.5e-6}]\n"
    }
    return $log
}

test pump-gains-known {gm per code against trim 4, whatever the offset} -body {
    set result [model::pump_gains [pump_log {0.71 0.8 0.87 0.93 1.0 1.04 1.08 1.11}]]
    list [lmap gain [dict get $result gains] expected {0.71 0.8 0.87 0.93 1.0 1.04 1.08 1.11} {close_to $gain $expected 1e-9}] \
        [close_to [dict get $result gm] -150e-6 1e-12]
} -result {{1 1 1 1 1 1 1 1} 1}

test pump-gains-missing {a log without one code fails} -body {
    model::pump_gains [pump_log {0.71 0.8 0.87 0.93 1.0 1.04 1.08 1.11} 6]
} -returnCodes error -match glob -result {*no pump_plus_6 line*}

test pump-gains-sign {a code that pumps the other way fails} -body {
    model::pump_gains [pump_log {0.71 -0.8 0.87 0.93 1.0 1.04 1.08 1.11}]
} -returnCodes error -match glob -result {*trim 1 has the other sign*}

test pump-gains-dead {a pump without gain at trim 4 fails} -body {
    model::pump_gains [pump_log {0.71 0.8 0.87 0.93 0 1.04 1.08 1.11}]
} -returnCodes error -match glob -result {*no gain at trim 4*}

test pump-gains-garbled {a garbled current fails} -body {
    model::pump_gains [string map {"pump_minus_2 = " "pump_minus_2 = x"} [pump_log {0.71 0.8 0.87 0.93 1.0 1.04 1.08 1.11}]]
} -returnCodes error -match glob -result {*not a finite number*}

test pump-gain-deck {sixteen operating points, each echoing the probe current, with 10 mV either way} -setup deck_setup -body {
    set text [model::pump_gain_deck]
    list [regexp -all -line {^op$} $text] [regexp -all -line {^echo pump_(plus|minus)_[0-7] = \$&current$} $text] \
        [regexp -line {^vhp hp 0 0.305$} $text] [regexp -line {^vhn hn 0 0.295$} $text] \
        [regexp -line {^xpump hp hn pulse pump_out v_preset 0 } $text] [regexp -line {^vtune vtune 0 0.6$} $text]
} -cleanup deck_cleanup -result {16 16 1 1 1 1}

test integral-known {a 2 uA pulse of 250 ps with 10 ps edges carries 0.502 fC} -body {
    set times {0 1e-10 1.01e-10 3.51e-10 3.52e-10 1e-9}
    set values {0 0 2e-6 2e-6 0 0}
    close_to [model::integral $times $values 0 1e-9] [expr {2e-6 * 251e-12}] 1e-19
} -result 1

test pulse-width {a 250 ps pulse} -body {
    set times {0 1e-10 1.1e-10 3.5e-10 3.6e-10 1e-9}
    close_to [model::pulse_width $times {0 0 1.2 1.2 0 0} 0.6] 250e-12 1e-15
} -result 1

test pulse-none {a waveform with no pulse fails} -body {
    model::pulse_width {0 1e-9 2e-9} {0 0 0} 0.6
} -returnCodes error -match glob -result {*no whole pulse*}

# settling and filter

test settle-known {an exponential from 0.3 V to 0.6 V with 100 ns settles to 1 mV in 100 ns times ln 300} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {0.6 - 0.3 * exp(-$t / 100e-9)}]
    }
    close_to [model::settle_time $times $values 1e-3] [expr {100e-9 * log(300)}] 2e-9
} -result 1

test settle-never {a ramp that never settles fails} -body {
    model::settle_time {0 1 2 3} {0 1 2 3} 1e-3
} -returnCodes error -match glob -result {*never settles*}

test filter-known {3.3 kohm, 50 pF and 2.5 pF from their admittance} -body {
    set w_low [expr {2 * $pi * 1e3}]
    set w_high [expr {2 * $pi * 1e9}]
    proc admittance {w} {
        set zr 3300.0
        set zi [expr {-1.0 / ($w * 50e-12)}]
        set d [expr {$zr * $zr + $zi * $zi}]
        return [list [expr {$zr / $d}] [expr {-$zi / $d + $w * 2.5e-12}]]
    }
    set values [model::filter_values 1e3 [admittance $w_low] 1e9 [admittance $w_high]]
    list [close_to [dict get $values r_filter] 3300 5] [close_to [dict get $values c_filter] 50e-12 0.2e-12] \
        [close_to [dict get $values c_filter2] 2.5e-12 0.02e-12]
} -result {1 1 1}

test filter-active {negative conductance fails} -body {
    model::filter_values 1e3 {0 3e-7} 1e9 {-3e-4 1.5e-2}
} -returnCodes error -match glob -result {*passive*}

test filter-missing {a missing part fails} -body {
    model::filter_values 1e3 {3e-7} 1e9 {3e-4 1.5e-2}
} -returnCodes error -match glob -result {*not a finite number*}

# loop figures

# second-order type II loop with a known answer: L = K (1 + s tz) / (s^2 tz' ...) is
# avoided; a first-order loop L = wc / s gives bandwidth wc and 90 degrees exactly
proc first_order {crossover} {
    set frequencies {}
    set closed {}
    set open {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {1e4 * 10 ** ($k / 100.0)}]
        set x [expr {$crossover / $f}]
        lappend frequencies $f
        lappend open [list 0.0 [expr {-$x}]]
        set d [expr {1 + $x * $x}]
        lappend closed [list [expr {$x * $x / $d}] [expr {-$x / $d}]]
    }
    return [list $frequencies $closed $open]
}

test loop-first-order {a first-order loop has its -3 dB point at crossover and 90 degrees of margin} -body {
    set figures [model::loop_figures {*}[first_order 5e6]]
    list [close_to [dict get $figures bandwidth] 5e6 0.05e6] [close_to [dict get $figures margin] 90 0.5] \
        [close_to [dict get $figures crossover] 5e6 0.05e6]
} -result {1 1 1}

test loop-scaled {twice the loop gain gives twice the bandwidth} -body {
    set one [dict get [model::loop_figures {*}[first_order 3e6]] bandwidth]
    set two [dict get [model::loop_figures {*}[first_order 6e6]] bandwidth]
    close_to [expr {$two / $one}] 2 0.02
} -result 1

test loop-phase-below {an open-loop phase past -180 degrees gives a negative margin} -body {
    lassign [first_order 5e6] frequencies closed open
    set open [lmap pair $open {lassign $pair re im; list [expr {-$im * 0.2}] [expr {$im}]}]
    set open [lmap pair $open {lassign $pair re im; list [expr {-abs($im)}] [expr {abs($im) * 0.2}]}]
    expr {[dict get [model::loop_figures $frequencies $closed $open] margin] < 0}
} -result 1

test loop-no-crossing {a loop gain that never falls through one fails} -body {
    lassign [first_order 5e6] frequencies closed open
    set open [lmap pair $open {list 0.0 -1e6}]
    model::loop_figures $frequencies $closed $open
} -returnCodes error -match glob -result {*never falls through one*}

test loop-garbled {a garbled response fails} -body {
    lassign [first_order 5e6] frequencies closed open
    lset closed 10 {nan 0}
    model::loop_figures $frequencies $closed $open
} -returnCodes error -match glob -result {*not a finite number*}

# pump trim and parameter files

test trim-fine {code 4 at 200 MHz/V, fewer units for a steeper varactor} -body {
    list [model::fine_trim 200e6] [model::fine_trim 280e6] [model::fine_trim 100e6]
} -result {4 2 7}

test trim-negative {a varactor that tunes the wrong way fails} -body {
    model::fine_trim -200e6
} -returnCodes error -match glob -result {*positive*}

test params-missing {a parameter file without the pump gain fails} -body {
    model::read_params [file join $here cases model_params_no_kd.spice]
} -returnCodes error -match glob -result {*has no kd_a_rad*}

test params-no-gain {a parameter file without one code of the pump gain table fails} -body {
    model::read_params [file join $here cases model_params_no_gain.spice]
} -returnCodes error -match glob -result {*has no pump_gain_5*}

test params-garbled {a parameter file with a stray line fails} -body {
    model::read_params [file join $here cases model_params_garbled.spice]
} -returnCodes error -match glob -result {*not a .param line*}

test params-none {a missing parameter file fails} -body {
    model::read_params [file join $here cases no_such_params.spice]
} -returnCodes error -match glob -result {*cannot read*}

test params-round-trip {written parameters read back} -body {
    set path [file join [tcltest::temporaryDirectory] model_params_round.spice]
    set params {}
    foreach name {f_band_0 f_band_15 mid_unit_hz kvco_hz_v tc_hz_k temp_c kd_a_rad pulse_s amp_v
                  preset_v0 preset_step_v preset_settle_s r_filter c_filter c_filter2
                  window_out_lo window_in_lo window_in_hi window_out_hi
                  pump_gain_0 pump_gain_1 pump_gain_2 pump_gain_3 pump_gain_4 pump_gain_5 pump_gain_6 pump_gain_7} {
        dict set params $name 1.25
    }
    dict set params kd_a_rad 5.6e-6
    model::write_params $path $params
    set back [model::read_params $path]
    file delete $path
    dict get $back kd_a_rad
} -result 5.6e-06

test other-end {40 K toward the middle of the range, from either side} -body {
    list [model::other_end 27] [model::other_end 125] [model::other_end -40] [model::other_end 60]
} -result {67 85 0 20}

test echoed-known {an echoed pair of numbers} -body {
    model::echoed "x\nfilter_low = 3.2e-10 3.3e-07\n" filter_low 2
} -result {3.2e-10 3.3e-07}

test echoed-missing {a log without the line fails} -body {
    model::echoed "Error: no such vector\n" filter_low 2
} -returnCodes error -match glob -result {*no filter_low line*}

test echoed-garbled {a garbled value fails} -body {
    model::echoed "filter_low = 3.2e-10 nan\n" filter_low 2
} -returnCodes error -match glob -result {*not a finite number*}

test echoed-short {a line with one value where two are due fails} -body {
    model::echoed "filter_low = 3.2e-10\n" filter_low 2
} -returnCodes error -match glob -result {*1 values, not 2*}

proc gain_table {} {
    set params {kd_a_rad 7e-6 kvco_hz_v 280e6}
    foreach trim {0 1 2 3 4 5 6 7} gain {0.714 0.798 0.872 0.932 1.0 1.042 1.079 1.109} {
        dict set params pump_gain_$trim $gain
    }
    return $params
}

# trim law

test trim-law-linear {a pump whose gain follows its units departs by nothing} -body {
    close_to [model::trim_law_error [lmap trim {0 1 2 3 4 5 6 7} {expr {($trim + 3) / 7.0}}]] 0 1e-9
} -result 1

test trim-law-single-pair {a pair trimmed by its tail alone, 0.714 at code 0, departs by 67%} -body {
    close_to [model::trim_law_error {0.7141 0.7980 0.8717 0.9320 1 1.0419 1.0790 1.1092}] 66.62 0.05
} -result 1

test trim-law-worst-either-end {the worst code counts wherever it lies, low or high} -body {
    set low {0.3857 0.5714 0.7143 0.8571 1 1.1571 1.2857 1.4286}
    set high {0.4243 0.5714 0.7143 0.8571 1 1.1429 1.2857 1.5714}
    list [close_to [model::trim_law_error $low] 10.0 0.02] [close_to [model::trim_law_error $high] 10.0 0.02]
} -result {1 1}

test trim-law-order {a 5% and a 2% departure give 5% in either order} -body {
    set a {0.45 0.5714 0.7143 0.8571 1 1.1429 1.2857 1.4571}
    set b {0.4371 0.5714 0.7143 0.8571 1 1.1429 1.2857 1.5}
    list [close_to [model::trim_law_error $a] 5.0 0.02] [close_to [model::trim_law_error $b] 5.0 0.02]
} -result {1 1}

test trim-law-short {seven gains fail} -body {
    model::trim_law_error {0.43 0.57 0.71 0.86 1 1.14 1.29}
} -returnCodes error -match glob -result {*needs at least 8*}

test trim-law-garbled {a garbled gain fails} -body {
    model::trim_law_error {0.43 0.57 0.71 x 1 1.14 1.29 1.43}
} -returnCodes error -match glob -result {*not a finite number*}

test loop-gain-trim {loop gain at the FINE trim: 280 MHz/V takes trim 2, at the table's gain for it} -body {
    set gain [model::loop_gain [gain_table]]
    close_to $gain [expr {7e-6 * 0.872 * 280e6}] 1e-3
} -result 1

test loop-gain-no-table {parameters without the gain of the trim fail} -body {
    model::loop_gain [dict remove [gain_table] pump_gain_2]
} -returnCodes error -match glob -result {*no pump_gain_2*}

test loop-gain-bad-trim {a trim outside 0 to 7 fails} -body {
    model::loop_gain [gain_table] 8
} -returnCodes error -match glob -result {*0 to 7*}

test ac-deck-table {the linearised pump takes Kd times the table's gain at the trim} -setup {
    set params [gain_table]
    for {set code 0} {$code < 16} {incr code} { dict set params f_band_$code 12.8e9 }
    dict set params landing_coarse 6
    foreach name {mid_unit_hz tc_hz_k temp_c r_filter c_filter c_filter2} { dict set params $name 1 }
} -body {
    set text [model::ac_deck loop_ac $params osc.osdi 6]
    regexp -line {^bpump_open 0 vtune_open i = (\S+) \*} $text - kd
    close_to $kd [expr {7e-6 * 1.079}] 1e-12
} -result 1

test trim-logic {pump units 7 are trim 4, and 3 are trim 0} -body {
    list [model::logic_trim 7.0] [model::logic_trim 2.999] [model::logic_trim 10]
} -result {4 0 7}

test trim-logic-between {units caught between two codes fail} -body {
    model::logic_trim 5.5
} -returnCodes error -match glob -result {*no trim code*}

test trim-logic-range {units past the trim's range fail} -body {
    list [catch {model::logic_trim 2.0}] [catch {model::logic_trim 11.0}]
} -result {1 1}

test loop-gain-given {a given trim overrides FINE's: trim 4 is the gain that Kd was measured at} -body {
    set gain [model::loop_gain [gain_table] 4]
    close_to $gain [expr {7e-6 * 280e6}] 1e-3
} -result 1

test run-broken {a deck that ngspice cannot run fails the batch} -constraints ngspice -setup {
    set dir [file join [tcltest::temporaryDirectory] model_run]
    file mkdir $dir
    set saved [model::setting dir]
    model::configure dir $dir
} -body {
    model::run_decks [list broken "broken deck\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\nwrdata broken.txt v(nowhere)\n.endc\n.end\n"]
} -cleanup {
    model::configure dir $saved
    file delete -force $dir
} -returnCodes error -match glob -result {*broken*}

test run-slots {slots freed by short runs take the next decks while a long run goes on} -constraints ngspice -setup {
    set dir [file join [tcltest::temporaryDirectory] model_slots]
    file mkdir $dir
    set saved [model::configure]
    model::configure dir $dir jobs 2
    set quick "quick deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    set long "long deck\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.tran 1p 1u 0 1p\n.control\nrun\n.endc\n.end\n"
} -body {
    model::run_decks [list long $long first $quick second $quick third $quick]
    set end [file mtime [file join $dir long.log]]
    lmap name {first second third} {expr {[file mtime [file join $dir $name.log]] < $end}}
} -cleanup {
    model::configure {*}$saved
    file delete -force $dir
} -result {1 1 1}

proc rc_task {name} {
    model::session_open $name "rc step\nv1 a 0 pwl(0 0 1 0)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 20n 0 10p\n.end\n"
    model::session_segment $name 5e-9 v(b)
    set wave [model::session_segment $name 10e-9 v(b) [list "alter @v1\[pwl\] = \[ 0 0 5e-09 0 5.1e-09 1 \]"]]
    model::session_close $name
    return [model::value_at [dict get $wave time] [lindex [dict get $wave values] 0] 10e-9]
}

test session-step {two runs on one slot each step their source in the pause and charge 1 ns RC for 4.95 ns} -constraints ngspice -setup {
    set dir [file join [tcltest::temporaryDirectory] model_session]
    file mkdir $dir
    set saved [model::configure]
    model::configure dir $dir jobs 1
} -body {
    model::spawn first [list rc_task first]
    model::spawn second [list rc_task second]
    lmap value [model::await {first second}] {close_to $value [expr {1 - exp(-4.95)}] 2e-3}
} -cleanup {
    model::configure {*}$saved
    file delete -force $dir
} -result {1 1}

test session-broken {a run that asks for a missing vector fails its task} -constraints ngspice -setup {
    set dir [file join [tcltest::temporaryDirectory] model_session]
    file mkdir $dir
    set saved [model::configure]
    model::configure dir $dir jobs 2
} -body {
    model::spawn broken {model::session_open broken "rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 2n\n.end\n"; model::session_segment broken 1e-9 v(nowhere)}
    model::await broken
} -cleanup {
    model::configure {*}$saved
    file delete -force $dir
} -returnCodes error -match glob -result {*broken*}

# lock time

test lock-known {lock rising 12 us after release and staying high} -body {
    set t {0 5e-6 12.05e-6 12.06e-6 20e-6}
    close_to [model::lock_time $t {0 0 0 1.2 1.2} 0.05e-6] 12.005e-6 1e-9
} -result 1

test lock-dropped {a lock that falls again before the end is no lock} -body {
    model::lock_time {0 5e-6 5.01e-6 9e-6 9.01e-6 20e-6} {0 0 1.2 1.2 0 0} 0.05e-6
} -result {}

test lock-relocked {after a drop only the last rise counts} -body {
    set t {0 5e-6 5.01e-6 9e-6 9.01e-6 15e-6 15.01e-6 20e-6}
    close_to [model::lock_time $t {0 0 1.2 1.2 0 0 1.2 1.2} 0] 15.005e-6 1e-9
} -result 1

test lock-never {a loop that never locks gives no lock time} -body {
    model::lock_time {0 10e-6 20e-6} {0 0 0} 0
} -result {}

test lock-garbled {a garbled lock waveform fails} -body {
    model::lock_time {0 10e-6 20e-6} {0 x 1.2} 0
} -returnCodes error -match glob -result {*not a finite number*}

# temperature ramps

proc lock_wave {edges {stop 100e-6}} {
    set times {0}
    set values {0}
    set level 0
    foreach edge $edges {
        lappend times $edge [expr {$edge + 1e-9}]
        lappend values $level [expr {1.2 - $level}]
        set level [expr {1.2 - $level}]
    }
    lappend times $stop
    lappend values $level
    return [list $times $values]
}

test ramp-drops-known {lock at 18 us that falls twice and comes back gives two drops} -body {
    lassign [lock_wave {18e-6 40e-6 45e-6 70e-6 80e-6}] times flag
    set result [model::ramp_result $times $flag [lrepeat [llength $times] 0.0]]
    list [dict get $result drops] [close_to [dict get $result first] 18.0005e-6 1e-9]
} -result {2 1}

test ramp-drops-none {a lock held to the end gives no drop} -body {
    lassign [lock_wave {18e-6}] times flag
    dict get [model::ramp_result $times $flag [lrepeat [llength $times] 0.0]] drops
} -result 0

test ramp-error-known {0.1 cycle off the nearest whole cycle at 12.8 GHz is 7.8125 ps} -body {
    set times {0 10e-6 20e-6 30e-6 40e-6 50e-6}
    set flag {0 0 1.2 1.2 1.2 1.2}
    set phase {0.45 0.45 2.02 3.1 2.95 -0.96}
    close_to [dict get [model::ramp_result $times $flag $phase] error] 7.8125e-12 1e-15
} -result 1

test ramp-error-before-lock {error before the first lock is not counted} -body {
    set times {0 10e-6 20e-6 30e-6}
    close_to [dict get [model::ramp_result $times {0 0 1.2 1.2} {0.4 0.4 0.01 -0.02}] error] [expr {0.02 / 12.8e9}] 1e-16
} -result 1

test ramp-never-locked {a loop that never locks fails} -body {
    model::ramp_result {0 10e-6 20e-6} {0 0 0} {0 0.3 0.1}
} -returnCodes error -match glob -result {*never rises*}

test ramp-garbled {a garbled phase fails} -body {
    model::ramp_result {0 10e-6 20e-6} {0 1.2 1.2} {0 nan 0.1}
} -returnCodes error -match glob -result {*not a finite number*}

test ramp-ragged {a phase shorter than the lock flag fails} -body {
    model::ramp_result {0 10e-6 20e-6} {0 1.2 1.2} {0 0.1}
} -returnCodes error -match glob -result {*differ in length*}

test ramp-worst-order {the worst of each figure, in either order} -body {
    set one {drops 0 error 12e-12}
    set two {drops 3 error 4e-12}
    list [model::ramp_worst [list $one $two]] [model::ramp_worst [list $two $one]]
} -result {{drops 3 error 1.2e-11} {drops 3 error 1.2e-11}}

test ramp-worst-missing {a ramp without its error fails} -body {
    model::ramp_worst {{drops 0 error 1e-12} {drops 0}}
} -returnCodes error -match glob -result {*has no error*}

test ramp-worst-none {no ramp at all fails} -body {
    model::ramp_worst {}
} -returnCodes error -match glob -result {*no ramp results*}

proc ramp_params {tc} {
    set params {}
    for {set code 0} {$code < 16} {incr code} {
        dict set params f_band_$code [expr {13.2e9 - $code * 100e6}]
    }
    dict set params tc_hz_k $tc
    dict set params temp_c 27
    dict set params mid_unit_hz 5e6
    dict set params kvco_hz_v 100e6
    dict set params window_in_lo 0.45
    dict set params window_in_hi 0.75
    return $params
}

test ramp-plan-rise {a cooling oscillator warmed from -40 C runs its code down by half a step and a count} -body {
    set plan [model::ramp_plan [ramp_params -0.5e6] -40 125]
    list [dict get $plan coarse] [dict get $plan mid_limit] [close_to [dict get $plan shift_last] [expr {-33.5 - 15 * 5}] 1e-6] \
        [close_to [dict get $plan shift_first] [expr {-33.5 - 25}] 1e-6]
} -result {4 17 1 1}

test ramp-plan-fall {the same oscillator cooled from 125 C runs its code up} -body {
    set plan [model::ramp_plan [ramp_params -0.5e6] 125 -40]
    list [dict get $plan coarse] [dict get $plan mid_limit] [close_to [dict get $plan shift_last] [expr {49 + 75}] 1e-6]
} -result {4 47 1}

test ramp-plan-sign {a warming oscillator turns the side round} -body {
    dict get [model::ramp_plan [ramp_params 0.5e6] -40 125] mid_limit
} -result 47

test ramp-start-reached {a code within the dead band of its limit passes} -body {
    model::ramp_start_check {mid_limit 17 reach 15} 19.1 [ramp_params -0.5e6]
} -result 19

test ramp-start-short {a code left near the centre fails} -body {
    model::ramp_start_check {mid_limit 17 reach 15} 28 [ramp_params -0.5e6]
} -returnCodes error -match glob -result {*short of its limit*}

test ramp-start-wrong-side {a code on the far side of the centre fails} -body {
    model::ramp_start_check {mid_limit 17 reach 15} 47 [ramp_params -0.5e6]
} -returnCodes error -match glob -result {*short of its limit*}

proc fast_window {} {
    return [dict merge [ramp_params -0.3e6] {kvco_hz_v 198e6 mid_unit_hz 3.2e6 window_in_lo 0.4725 window_in_hi 0.7875}]
}

test ramp-start-window-high {with the window at 0.4725 to 0.7875 V, a code driven low may stop 12 units short} -body {
    model::ramp_start_check {mid_limit 8 reach 24} 19 [fast_window]
} -result 19

test ramp-start-window-low {the same window leaves only 8 units on the low side, so a code driven high fails 11 units short} -body {
    model::ramp_start_check {mid_limit 56 reach 24} 45 [fast_window]
} -returnCodes error -match glob -result {*short of its limit 56 (dead band 8)*}

tcltest::cleanupTests
