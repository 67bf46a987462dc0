package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib bands.tcl]

test range-1 {lowest and highest band ends} -body {
    bands::range {{0 13.2 13.6} {1 13.1 13.5} {2 12.4 12.9}}
} -result {12.4 13.6}

test range-2 {band with its ends swapped} -body {
    bands::range {{0 13.6 13.2}}
} -returnCodes error -match glob -result {*low end at or above*}

test range-3 {garbled frequency} -body {
    bands::range {{0 13.2 abc}}
} -returnCodes error -match glob -result {*not a number*}

test range-4 {missing end} -body {
    bands::range {{0 13.2}}
} -returnCodes error -match glob -result {*needs code, low and high*}

test range-5 {no bands} -body {
    bands::range {}
} -returnCodes error -result {no bands}

# steps of 0.1 GHz and bands 0.4 GHz wide: each pair overlaps by 3 steps
test overlap-1 {known overlap} -body {
    format %.6f [bands::overlap_steps {{2 12.0 12.4} {1 12.1 12.5} {0 12.2 12.6}}]
} -result 3.000000

# the same bands in the other order give the same answer
test overlap-2 {order of the list} -body {
    format %.6f [bands::overlap_steps {{0 12.2 12.6} {1 12.1 12.5} {2 12.0 12.4}}]
} -result 3.000000

# second pair: step 0.2, lower top 12.5 against upper bottom 12.45 gives 0.25
test overlap-3 {worst pair is picked, worst last} -body {
    format %.6f [bands::overlap_steps {{2 12.0 12.4} {1 12.1 12.5} {0 12.45 12.55}}]
} -result 0.250000

# first pair: step 0.225, overlap 0.05 gives 0.2222; second pair overlaps by 3.5
test overlap-4 {worst pair is picked, worst first} -body {
    format %.6f [bands::overlap_steps {{2 12.0 12.1} {1 12.05 12.5} {0 12.15 12.6}}]
} -result 0.222222

test overlap-5 {gap between bands is negative overlap} -body {
    format %.6f [bands::overlap_steps {{1 12.0 12.1} {0 12.2 12.3}}]
} -result -0.500000

test overlap-6 {one band only} -body {
    bands::overlap_steps {{0 12.0 12.1}}
} -returnCodes error -match glob -result {*at least two*}

test largest-1 {larger value last} -body {
    bands::largest {4.2 5.9}
} -result 5.9

test largest-2 {larger value first} -body {
    bands::largest {5.9 4.2}
} -result 5.9

test largest-3 {garbled value} -body {
    bands::largest {4.2 nan}
} -returnCodes error -match glob -result {*not a number*}

test largest-4 {empty list} -body {
    bands::largest {}
} -returnCodes error -result {no values}

test step-1 {unit step in MHz} -body {
    format %.3f [bands::unit_step 13.020 13.000 4]
} -result 5.000

test step-2 {either order} -body {
    format %.3f [bands::unit_step 13.000 13.020 4]
} -result 5.000

test step-3 {zero units} -body {
    bands::unit_step 13.0 13.02 0
} -returnCodes error -match glob -result {*positive integer*}

test value-1 {ngspice line} -body {
    bands::value_of "f_ghz = 1.280123e+01\nother = 2" f_ghz
} -result 12.80123

test value-2 {missing figure} -body {
    bands::value_of "other = 2" f_ghz
} -returnCodes error -result {no value for f_ghz}

test value-3 {garbled figure} -body {
    bands::value_of "f_ghz = 1.2.3" f_ghz
} -returnCodes error -match glob -result {*not a number*}

# netlists

set netlist {
.SUBCKT Pair A B VSS
XQ1 A mid e1 VSS npn13G2 Nx=2
+ le=0.9u
XM1 ctl mid ctl VSS sg13_lv_nmos w=1u l=0.5u
.ends
.subckt top p n vss
xu p n vss pair
xr p n vss rppd w=1u l=2u
l1 p n 1n
.ends
}

test subckt-1 {ports, lower case and continuation lines} -body {
    set subckts [bands::read_subckts $netlist]
    list [dict keys $subckts] [dict get $subckts pair ports] [lindex [dict get $subckts pair lines] 0 end]
} -result {{pair top} {a b vss} le=0.9u}

test subckt-2 {subcircuit without .ends} -body {
    bands::read_subckts ".subckt a x y\nr1 x y 1k\n"
} -returnCodes error -result {subcircuit a has no .ends}

test flatten-1 {ports map to the parent nets, inner nets get the path} -body {
    bands::flatten [bands::read_subckts $netlist] top xt {ep en 0}
} -result {{xt.xu.xq1 npn13g2 {ep xt.xu.mid xt.xu.e1 0} {nx 2 le 0.9u}} {xt.xu.xm1 sg13_lv_nmos {xt.xu.ctl xt.xu.mid xt.xu.ctl 0} {w 1u l 0.5u}} {xt.xr rppd {ep en 0} {w 1u l 2u}} {xt.l1 inductor {ep en}}}

test flatten-2 {wrong net count} -body {
    bands::flatten [bands::read_subckts $netlist] top xt {ep en}
} -returnCodes error -match glob -result {*2 nets for the 3 ports*}

test flatten-3 {unknown subcircuit} -body {
    bands::flatten [bands::read_subckts $netlist] nokit xt {}
} -returnCodes error -result {no subcircuit nokit}

test pairs-1 {npn pairs and the distinct lv pairs of a device with tied source and drain} -body {
    bands::stress_pairs [bands::flatten [bands::read_subckts $netlist] top xt {ep en 0}]
} -result {vce {{ep xt.xu.e1}} bcf {{xt.xu.mid ep}} lv {{0 xt.xu.ctl} {0 xt.xu.mid} {xt.xu.ctl xt.xu.mid}}}

test pairs-2 {lv device with three terminals} -body {
    bands::stress_pairs {{x1 sg13_lv_nmos {a b c}}}
} -returnCodes error -match glob -result {*expected 4*}

test nodes-3 {moving nodes of the stress pairs, held nodes left out} -body {
    set devices [bands::flatten [bands::read_subckts $netlist] top xt {ep en 0}]
    bands::peak_nodes $devices {xt.xu.ctl 0.6}
} -result {ep xt.xu.e1 xt.xu.mid}

test nodes-4 {oscillator without an npn} -body {
    bands::peak_nodes {{x1 sg13_lv_nmos {a b c d}}} {}
} -returnCodes error -result {no npn13G2 in the oscillator}

# samples before 1 s are skipped; vce peaks at 2.1 V on one sample, not the
# 2.3 V of the extremes, mid goes 0.2 V above the collector, lv peaks at 1.7 V
set devices [bands::flatten [bands::read_subckts $netlist] top xt {ep en 0}]
set times {0 1 2 3}
set columns {{9 1.5 2.5 1.0} {9 0.2 0.4 1.0} {9 0.5 1.7 1.2}}

test peaks-1 {known peaks} -body {
    set result [bands::peaks $devices {xt.xu.ctl 0.6} {ep xt.xu.e1 xt.xu.mid} $times $columns 1]
    lmap kind {vce bcf lv} {format %.2f [dict get $result $kind]}
} -result {2.10 0.20 1.70}

# with ctl at 2.5 V the worst lv pair is ctl against mid through its least value
test peaks-2 {worst lv pair on the negative side} -body {
    set result [bands::peaks $devices {xt.xu.ctl 2.5} {ep xt.xu.e1 xt.xu.mid} $times $columns 1]
    format %.2f [dict get $result lv]
} -result 2.50

test peaks-3 {worst lv pair with the held node on the other side} -body {
    set result [bands::peaks $devices {xt.xu.ctl -1.0} {ep xt.xu.e1 xt.xu.mid} $times $columns 1]
    format %.2f [dict get $result lv]
} -result 2.70

test peaks-4 {base-collector never forward stays negative} -body {
    set result [bands::peaks $devices {xt.xu.ctl 0.6} {ep xt.xu.e1 xt.xu.mid} $times {{9 2.5 2.5 2.5} {9 0.2 0.4 1.0} {9 0.5 1.7 1.2}} 1]
    format %.2f [dict get $result bcf]
} -result -0.80

test peaks-5 {missing node} -body {
    bands::peaks $devices {xt.xu.ctl 0.6} {ep xt.xu.e1} $times [lrange $columns 0 1] 1
} -returnCodes error -result {no waveform for xt.xu.mid}

test peaks-6 {garbled sample} -body {
    bands::peaks $devices {xt.xu.ctl 0.6} {ep xt.xu.e1 xt.xu.mid} $times {{9 1.5 2.5 2.0} {9 0.2 nan 1.0} {9 0.5 1.7 1.2}} 1
} -returnCodes error -match glob -result {*not a finite number*}

test peaks-7 {short column} -body {
    bands::peaks $devices {xt.xu.ctl 0.6} {ep xt.xu.e1 xt.xu.mid} $times {{9 1.5 2.5 2.0} {9 0.2 1.0} {9 0.5 1.7 1.2}} 1
} -returnCodes error -match glob -result {node xt.xu.e1 has 3 samples*}

test coil-1 {inductor on the base and its direction} -body {
    set devices [bands::flatten [bands::read_subckts $netlist] top xt {ep en 0}]
    list [bands::coil_inductor $devices ep] [bands::coil_inductor $devices en]
} -result {{l.xt.l1 1} {l.xt.l1 -1}}

test coil-2 {no inductor on the base} -body {
    bands::coil_inductor {{x1 resistor {a b}}} a
} -returnCodes error -result {no inductor ends on a}

test nodes-1 {start nodes: large cmim outside the skipped instances, less ground and supplies} -body {
    bands::slow_nodes {{xo.xcore.c1 cap_cmim {xo.tb 0} {w 20e-6 l 20e-6}} {xo.xcore.c2 cap_cmim {ep xo.xcore.dp} {w 3u l 3u}}
        {xo.xmid.cb cap_cmim {xo.xmid.vgate 0} {w 20e-6 l 20e-6}} {xb.c3 cap_cmim {v_amp vdd} {w 30u l 30u}}
        {xb.q1 npn13g2 {vcc v_amp xb.e 0} {nx 1}}} {xo.xmid.}
} -result {v_amp xo.tb}

test nodes-2 {cmim without its size} -body {
    bands::slow_nodes {{xo.c1 cap_cmim {a 0} {m 1}}} {}
} -returnCodes error -result {xo.c1 has no w and l}

# waveforms

# differential sine of amplitude a at f, with an envelope that grows by rate per second
proc sine {f a rate stop {steps 50}} {
    set times {}
    set values {}
    set step [expr {1.0 / $f / $steps}]
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$a * (1 + $rate * $t) * sin(2 * acos(-1) * $f * $t + 0.3)}]
    }
    return [list $times $values]
}

set period [expr {1 / 12.5e9}]

test settled-1 {known frequency and amplitude} -body {
    lassign [sine 12.5e9 0.9 0 [expr {80 * $period}]] times values
    set result [bands::settled $times $values [expr {10 * $period}] [expr {32 * $period}] 32 0.02]
    format "%.4f %.3f" [dict get $result freq_ghz] [dict get $result amplitude_v]
} -result {12.5000 0.900}

# 1% per window passes, 4% per window fails
test settled-2 {slow growth passes} -body {
    lassign [sine 12.5e9 0.9 [expr {0.01 / (32 * $period)}] [expr {80 * $period}]] times values
    dict exists [bands::settled $times $values [expr {10 * $period}] [expr {32 * $period}] 32 0.02] freq_ghz
} -result 1

test settled-3 {growing swing fails} -body {
    lassign [sine 12.5e9 0.9 [expr {0.04 / (32 * $period)}] [expr {80 * $period}]] times values
    bands::settled $times $values [expr {10 * $period}] [expr {32 * $period}] 32 0.02
} -returnCodes error -match glob -result {amplitude not settled*}

test settled-4 {decaying swing fails} -body {
    lassign [sine 12.5e9 0.9 [expr {-0.04 / (32 * $period)}] [expr {80 * $period}]] times values
    bands::settled $times $values [expr {10 * $period}] [expr {32 * $period}] 32 0.02
} -returnCodes error -match glob -result {amplitude not settled*}

test settled-5 {too few cycles in a window} -body {
    lassign [sine 6e9 0.9 0 [expr {80 * $period}]] times values
    bands::settled $times $values [expr {10 * $period}] [expr {32 * $period}] 32 0.02
} -returnCodes error -match glob -result {does not sustain*}

test settled-6 {run shorter than its windows} -body {
    lassign [sine 12.5e9 0.9 0 [expr {60 * $period}]] times values
    bands::settled $times $values [expr {10 * $period}] [expr {32 * $period}] 32 0.02
} -returnCodes error -match glob -result {run ends at*}

test settled-7 {garbled sample} -body {
    bands::settled {0 1e-12 2e-12} {0.1 abc 0.2} 0 1e-12 1 0.02
} -returnCodes error -match glob -result {*not a finite number*}

test amplitude-1 {half the peak to peak} -body {
    bands::amplitude {0 1 2 3 4} {0.1 0.5 -0.3 0.2 9} 0 3
} -result 0.4

test index-1 {largest sample inside the window, either order} -body {
    list [bands::peak_index {0 1 2 3} {5 1 3 2} 1 3] [bands::peak_index {0 1 2 3} {5 3 1 2} 1 3]
} -result {2 1}

test index-2 {empty window} -body {
    bands::peak_index {0 1 2 3} {5 1 3 2} 5 6
} -returnCodes error -match glob -result {no sample in*}

# start state from a settling run: the coil started at 10 mA from 20 mV, so
# the coil has 2 ohm, and its largest current of 30 mA puts the bases 60 mV apart
test start-1 {start state at the largest coil current} -setup {
    bands::configure f_nominal 12.5e9
    set path [makeFile {} settle_case.txt]
    set handle [open $path w]
    set t0 [expr {77 * $period}]
    foreach k {0 1 2 3 4} current {0.01 0.02 0.03 0.01 -0.02} {
        set t [expr {$t0 + $k * $period / 2}]
        puts $handle [join [list $t $current $t 2.0 $t 1.9 $t [expr {0.5 + $k}]]]
    }
    close $handle
} -body {
    set state [bands::start_state $path "coil_start = 0.01" {xo.xcore.tb}]
    list [dict get $state xo.xcore.tb] [format %.3f [dict get $state xosc.bp]] [format %.3f [dict get $state xosc.bn]]
} -result {2.5 1.980 1.920} -cleanup {
    removeFile settle_case.txt
}

test start-2 {settling run without its start current} -body {
    bands::start_state nofile "" {}
} -returnCodes error -result {no value for coil_start}

test fraction-1 {ends of the tuning range} -body {
    list [bands::tuning_fraction 0 0 0.9] [bands::tuning_fraction 15 64 0.3]
} -result {0.0 1.0}

# 22 * 8 + 32 + 40 * 0.3 = 220 of 418 units
test fraction-2 {centre code} -body {
    format %.4f [bands::tuning_fraction 8 32 0.6]
} -result 0.5263

test fraction-3 {code out of range} -body {
    bands::tuning_fraction 0 65 0.6
} -returnCodes error -match glob -result {*mid code*}

# decks

set loads {
.subckt bias vb_tail vb_pump v_half v_preset v_amp vcc vdd vss
.ends
.subckt ref_buffer ref trk trkb pulse strobe clk_logic ref_ok vdd vss
.ends
.subckt sampler ep en trk trkb hp hn v_half vdd vss
.ends
.subckt iq_divider ep en ip in qp qn vb_tail vcc vss
.ends
}

test circuit-1 {coarse bits and mid units from the codes, loads by pin name} -body {
    bands::configure vdd 1.2 vcc 2.5 header {} netlist {} osc {}
    set text [join [bands::circuit [bands::read_subckts $loads] 9 3 0.45] \n]
    list [regexp -line {^vc0 coarse\[0\] 0 1.2$} $text] \
        [regexp -line {^vc1 coarse\[1\] 0 0$} $text] \
        [regexp -line {^vc3 coarse\[3\] 0 1.2$} $text] \
        [regexp -line {^vm2 mid_n\[2\] 0 0$} $text] \
        [regexp -line {^vm3 mid_n\[3\] 0 1.2$} $text] \
        [regexp -line {^vtune vtune 0 0.45$} $text] \
        [regexp -line {^xsampler ep en trk trkb hp hn v_half vdd 0 sampler$} $text] \
        [regexp -line {^rrefsource refsource ref 50$} $text] \
        [regexp -line {^xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias$} $text]
} -result {1 1 1 1 1 1 1 1 1}

test circuit-2 {coarse code out of range} -body {
    bands::circuit [bands::read_subckts $loads] 16 0 0.6
} -returnCodes error -match glob -result {*coarse code*}

test circuit-3 {garbled vtune} -body {
    bands::circuit [bands::read_subckts $loads] 3 10 0.6x
} -returnCodes error -match glob -result {*not a number*}

test circuit-4 {load cell missing from the netlist} -body {
    bands::circuit {} 3 10 0.6
} -returnCodes error -result {no subcircuit bias for the oscillator bench}

test point-1 {start state as .ic, the run long enough for both windows, the coil and the nodes written} -body {
    bands::configure f_nominal 12.8e9 f_low 11.5e9 skip_cycles 8 window_cycles 16 steps_per_cycle 50
    set text [bands::point_deck [bands::read_subckts $loads] {xosc.bp 1.98 xosc.bn 1.96} 0 0 0.9 {l.xosc.xcoil.l1 -1} {a} {x.g[0]} p]
    list [regexp -line {^\.ic v\(xosc\.bp\)=1\.98000 v\(xosc\.bn\)=1\.96000$} $text] \
        [regexp -line {^\.tran 1\.5625e-12 3\.48573e-09 0 1\.5625e-12$} $text] \
        [regexp -line {^let coil_current = -1 \* l\.xosc\.xcoil\.l1#branch$} $text] \
        [regexp -line {^wrdata p\.txt v\(ep\)-v\(en\) coil_current xosc\.bp xosc\.bn "a" "x\.g\[0\]"$} $text]
} -result {1 1 1 1}

# 8 cycles at 12.8 GHz and two windows of 48 cycles at 11.5 GHz
test point-2 {longer windows for a settling run} -body {
    set text [bands::point_deck [bands::read_subckts $loads] {xosc.bp 1.98} 0 0 0.9 {l.x 1} {} {} p 48]
    regexp -line {^\.tran 1\.5625e-12 9\.05095e-09 0 1\.5625e-12$} $text
} -result 1

test point-3 {no start state} -body {
    bands::point_deck [bands::read_subckts $loads] {} 0 0 0.9 {l.x 1} {} {} p
} -returnCodes error -result {no start state}

test resistance-1 {coil resistance from the 20 mV start} -body {
    bands::coil_resistance "x\ncoil_start = 0.01\n"
} -result 2.0

test resistance-2 {coil current of the wrong sign} -body {
    bands::coil_resistance "coil_start = -0.01"
} -returnCodes error -match glob -result {*expected positive}

# the coil carries its largest current, 30 mA, at t2; with 2 ohm the bases sit 60 mV apart around 1.95 V
test state-1 {end state at the largest coil current} -body {
    bands::configure f_nominal 12.5e9
    set t0 [expr {77 * $period}]
    set times [lmap k {0 1 2 3 4} {expr {$t0 + $k * $period / 2}}]
    set state [bands::state_at_end $times {{0.01 0.02 0.03 0.01 -0.02} {2 2 2.0 2 2} {1.9 1.9 1.9 1.9 1.9} {0.5 1.5 2.5 3.5 4.5}} {xo.tb} 2.0]
    list [dict get $state xo.tb] [format %.3f [dict get $state xosc.bp]] [format %.3f [dict get $state xosc.bn]]
} -result {2.5 1.980 1.920}

test state-2 {column missing for a node} -body {
    bands::state_at_end {0 1} {{0 1} {2 2} {1 1}} {xo.tb} 2.0
} -returnCodes error -match glob -result {3 columns for the coil, the bases and 1 nodes}

test state-3 {garbled node value} -body {
    bands::configure f_nominal 12.5e9
    bands::state_at_end {0 1e-11 2e-11} {{0 1 2} {2 2 2} {1 1 1} {0.5 0.6 nan}} {xo.tb} 2.0
} -returnCodes error -match glob -result {*not a number*}

# a node that ramps by s per second moves s times the window between the window means
test drift-1 {ramping node, known move} -body {
    lassign [sine 12.5e9 0.9 0 [expr {80 * $period}]] times values
    set ramp [lmap t $times {expr {0.7 + 0.010 / (32 * $period) * $t}}]
    set result [bands::drift $times $values [list $ramp] {xo.vc} [expr {10 * $period}] [expr {32 * $period}]]
    list [format %.4f [lindex $result 0]] [lindex $result 1]
} -result {0.0100 xo.vc}

test drift-2 {node swinging in phase with the reference does not move} -body {
    lassign [sine 12.5e9 0.9 0 [expr {80 * $period}]] times values
    set swing [lmap v $values {expr {1.2 + 0.5 * $v}}]
    format %.5f [lindex [bands::drift $times $values [list $swing] {ep} [expr {10 * $period}] [expr {32 * $period}]] 0]
} -result 0.00000

test drift-3 {worst node picked in either order} -body {
    lassign [sine 12.5e9 0.9 0 [expr {80 * $period}]] times values
    set small [lmap t $times {expr {0.7 + 0.002 / (32 * $period) * $t}}]
    set large [lmap t $times {expr {0.7 - 0.020 / (32 * $period) * $t}}]
    set t_skip [expr {10 * $period}]
    set t_window [expr {32 * $period}]
    list [lindex [bands::drift $times $values [list $small $large] {a b} $t_skip $t_window] 1] \
        [lindex [bands::drift $times $values [list $large $small] {b a} $t_skip $t_window] 1]
} -result {b b}

test drift-4 {garbled sample} -body {
    bands::drift {0 1e-12 2e-12 3e-12} {-1 1 -1 1} {{0.1 abc 0.2 0.3}} {a} 0 1e-12
} -returnCodes error -match glob -result {*not a finite number*}

test drift-5 {no crossing in the second window} -body {
    bands::drift {0 1 2 3 4} {-1 1 1 1 1} {{0 0 0 0 0}} {a} 0 2
} -returnCodes error -result {no zero crossing in one of the windows}

test drift-6 {column count} -body {
    bands::drift {0 1} {-1 1} {{0 0} {0 0}} {a} 0 1
} -returnCodes error -result {2 columns for 1 nodes}

test retry-1 {time step failure is run again, other failures are not} -body {
    list [bands::step_failure "doAnalyses: TRAN:  Timestep too small; time = 1e-10"] \
        [bands::step_failure "Error: unknown subckt: xq1"]
} -result {1 0}

test log-1 {ngspice error line} -body {
    bands::check_log p "Circuit: x\nError: unknown subckt: xq1\n"
} -returnCodes error -match glob -result {p: Error: unknown subckt*}

test log-2 {time step too small} -body {
    bands::check_log p "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
} -returnCodes error -match glob -result {*Timestep too small*}

test configure-1 {unknown setting} -body {
    bands::configure colour red
} -returnCodes error -result {unknown setting 'colour'}

test jobs-1 {pool size must be positive} -body {
    bands::configure jobs 0
    bands::run_all {}
} -returnCodes error -match glob -result {jobs must be*} -cleanup {
    bands::configure jobs 2
}

test jobs-2 {a failed run drops the runs still queued} -setup {
    set pool_dir [file join [tcltest::temporaryDirectory] pool]
    file mkdir $pool_dir
    foreach {name body} {bad "x1 a b nothing\n.end" good "r1 a 0 1\nv1 a 0 1\n.op\n.end"} {
        set handle [open [file join $pool_dir $name.sp] w]
        puts $handle "pool test $name\n$body"
        close $handle
    }
    bands::configure dir $pool_dir jobs 1
} -body {
    set results [bands::run_all {bad good}]
    list [dict keys $results] [expr {[lindex [dict get $results bad] 0] ne "ok"}] \
        [file exists [file join $pool_dir good.log]]
} -cleanup {
    file delete -force $pool_dir
    bands::configure jobs 2
} -result {bad 1 0}

cleanupTests
