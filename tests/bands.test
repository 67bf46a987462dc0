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

test nodes-1 {drift nodes: large cmim outside the skipped instances, less ground and supplies} -body {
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

test levels-1 {coarse bits and mid units from the codes} -body {
    bands::configure vdd 1.2
    set levels [bands::code_levels 9 3 0.45]
    lmap node {vtune coarse[0] coarse[1] coarse[3] mid_n[2] mid_n[3] mid_n[63]} {dict get $levels $node}
} -result {0.45 1.2 0 1.2 0 1.2 1.2}

test levels-2 {coarse code out of range} -body {
    bands::code_levels 16 0 0.6
} -returnCodes error -match glob -result {*coarse code*}

test levels-3 {garbled vtune} -body {
    bands::code_levels 3 10 0.6x
} -returnCodes error -match glob -result {*not a number*}

proc nanoseconds {time} {
    if {$time eq {}} {
        return {}
    }
    return [format %.2f [expr {$time * 1e9}]]
}

# Windows of one reference period (2.5 ns). The root settles for 8 periods, and
# each chain point steps 10 ps after the end of the windows before it.
test schedule-1 {root run on reference edges} -body {
    bands::configure f_ref 400e6 window_periods 1 code_delay 10e-12
    lmap timing [bands::schedule 0 {8}] {lmap time $timing {nanoseconds $time}}
} -result {{{} 20.00 25.00}}

test schedule-2 {chain points after their holds} -body {
    lmap timing [bands::schedule 25e-9 {1 4}] {lmap time $timing {format %.2f [expr {$time * 1e9}]}}
} -result {{25.01 27.50 32.50} {32.51 42.50 47.50}}

test schedule-3 {hold of no period} -body {
    bands::schedule 25e-9 {1 0}
} -returnCodes error -match glob -result {hold must be a positive number*}

test schedule-4 {no points} -body {
    bands::schedule 0 {}
} -returnCodes error -result {no points}

# bits 0 to 3 turning off hold 1 to 4 periods
test hold-1 {bit turning off holds by its weight, one mid unit either way is short} -body {
    bands::configure step_periods 1 bit_on_periods 2 swap_periods 4
    list [bands::hold_periods {3 0 0.9} {2 0 0.9}] [bands::hold_periods {3 0 0.9} {1 0 0.9}] \
        [bands::hold_periods {6 64 0.3} {2 64 0.3}] [bands::hold_periods {12 64 0.3} {4 64 0.3}] \
        [bands::hold_periods {0 0 0.6} {0 1 0.6}] [bands::hold_periods {0 64 0.6} {0 63 0.6}]
} -result {1 2 3 4 1 1}

# bits 0, 1, 2 and 3 turning on hold 2, 3, 4 and 5 periods
test hold-2 {bit turning on holds one period more than the same bit turning off} -body {
    list [bands::hold_periods {0 0 0.9} {1 0 0.9}] [bands::hold_periods {1 0 0.9} {3 0 0.9}] \
        [bands::hold_periods {10 64 0.3} {14 64 0.3}] [bands::hold_periods {4 0 0.9} {12 0 0.9}]
} -result {2 3 4 5}

test hold-3 {two bits, many units, a unit with a bit, or a vtune step is a long hold} -body {
    list [bands::hold_periods {1 0 0.9} {2 0 0.9}] [bands::hold_periods {0 1 0.6} {0 64 0.6}] \
        [bands::hold_periods {0 0 0.9} {0 0 0.6}] [bands::hold_periods {8 0 0.9} {8 64 0.3}] \
        [bands::hold_periods {0 0 0.6} {1 1 0.6}]
} -result {4 4 4 4 4}

test hold-4 {code out of range} -body {
    bands::hold_periods {0 0 0.9} {16 0 0.9}
} -returnCodes error -match glob -result {*coarse code*}

test timing-1 {root first, each chain from the end of the root} -body {
    bands::configure settle_periods 8 step_periods 1 bit_on_periods 2 swap_periods 4 window_periods 1 code_delay 10e-12 f_ref 400e6
    set timings [bands::timing {0 0 0.9} {{{1 0 0.9} {3 0 0.9}} {{0 64 0.3}}}]
    lmap run $timings {lmap timing $run {lmap time $timing {nanoseconds $time}}}
} -result {{{{} 20.00 25.00}} {{25.01 30.00 35.00} {35.01 42.50 47.50}} {{25.01 35.00 40.00}}} -cleanup {
    bands::configure settle_periods 10
}

test gray-1 {codes in Gray order} -body {
    lmap entry [lsort -integer -index 0 [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {list [bands::gray_rank $code] $code}]] {lindex $entry 1}
} -result {0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8}

test gray-2 {garbled code} -body {
    bands::gray_rank 1.5
} -returnCodes error -match glob -result {code must be*}

test plan-1 {root at coarse 8, upper ends then mid steps in one chain, lower ends in the other, reverse Gray order} -body {
    bands::plan {{2 64 0.3} {4 0 0.9} {8 0 0.9} {0 0 0.9} {1 64 0.3} {0 1 0.6} {2 0 0.9} {0 64 0.3} {3 0 0.9} {0 63 0.6}
        {0 0 0.6} {0 64 0.6} {3 64 0.3} {12 0 0.9}}
} -result {{8 0 0.9} {{{12 0 0.9} {4 0 0.9} {2 0 0.9} {3 0 0.9} {0 0 0.9} {0 0 0.6} {0 1 0.6} {0 64 0.6} {0 63 0.6}} {{2 64 0.3} {3 64 0.3} {1 64 0.3} {0 64 0.3}}}}

test plan-2 {a root with no chain of its own kind} -body {
    bands::plan {{0 0 0.9} {0 64 0.3} {1 64 0.3}}
} -result {{0 0 0.9} {{{1 64 0.3} {0 64 0.3}}}}

test plan-3 {no points} -body {
    bands::plan {}
} -returnCodes error -result {no points}

test sources-1 {steps at the scheduled times, vtune as a ramp, unchanged codes as constants} -body {
    bands::configure code_edge 80e-12 tune_ramp 300e-12 code_delay 10e-12 window_periods 1 f_ref 400e6 vdd 1.2
    set points {{0 0 0.9} {0 1 0.6} {2 1 0.9}}
    set lines [bands::code_sources $points [concat [bands::schedule 0 {4}] [bands::schedule 15e-9 {1 1}]]]
    list [lsearch -inline $lines {vtune *}] [lsearch -inline $lines {vc1 *}] [lsearch -inline $lines {vc0 *}] \
        [lsearch -inline $lines {vm0 *}] [lsearch -inline $lines {vm1 *}] [llength $lines]
} -result {{vtune vtune 0 pwl(0 0.9 1.501e-08 0.9 1.531e-08 0.6 2.251e-08 0.6 2.281e-08 0.9)} {vc1 coarse[1] 0 pwl(0 0 2.251e-08 0 2.259e-08 1.2)} {vc0 coarse[0] 0 0} {vm0 mid_n[0] 0 pwl(0 1.2 1.501e-08 1.2 1.509e-08 0)} {vm1 mid_n[1] 0 1.2} 69}

test sources-2 {vtune ramp longer than a reference period} -body {
    bands::configure tune_ramp 3e-9
    bands::code_sources {{0 0 0.9} {0 1 0.6}} [concat [bands::schedule 0 {4}] [bands::schedule 15e-9 {1}]]
} -returnCodes error -match glob -result {*within the reference period*} -cleanup {
    bands::configure tune_ramp 300e-12
}

test sources-3 {schedule of another chain} -body {
    bands::code_sources {{0 0 0.9} {0 1 0.6}} [bands::schedule 0 {4 1 1}]
} -returnCodes error -result {3 scheduled steps for 2 points}

test circuit-1 {supplies, the sources given and the loads by pin name} -body {
    bands::configure vdd 1.2 vcc 2.5 header {} netlist {} osc {}
    set text [join [bands::circuit [bands::read_subckts $loads] {{vtune vtune 0 0.45}}] \n]
    list [regexp -line {^vcc vcc 0 2.5$} $text] \
        [regexp -line {^vtune vtune 0 0.45$} $text] \
        [regexp -line {^xsampler ep en trk trkb hp hn v_half vdd 0 sampler$} $text] \
        [regexp -line {^rrefsource refsource ref 50$} $text] \
        [regexp -line {^xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias$} $text]
} -result {1 1 1 1 1}

test circuit-2 {load cell missing from the netlist} -body {
    bands::circuit {} {}
} -returnCodes error -result {no subcircuit bias for the oscillator bench}

# 50 steps a cycle at 12.8 GHz, saved from one cycle before the root windows at 20 ns
test circuit-3 {circuit of a chain with its codes, kick, saved nodes and stop, and no option line} -body {
    bands::configure f_nominal 12.8e9 steps_per_cycle 50 settle_periods 8 window_periods 1 code_delay 10e-12 vcc 2.5
    set schedule [concat [bands::schedule 0 {8}] [bands::schedule 25e-9 {1}]]
    set text [bands::circuit_file [bands::read_subckts $loads] {{0 0 0.9} {0 1 0.9}} $schedule {a} {x.g[0] ep} 40e-9]
    list [regexp -line {^\.tran 1\.5625e-12 4e-08 1\.99219e-08 1\.5625e-12$} $text] \
        [regexp -line {^vm0 mid_n\[0\] 0 pwl\(0 1\.2 2\.501e-08 1\.2 2\.509e-08 0\)$} $text] \
        [regexp -line {^\.ic v\(xosc\.bp\)=1\.9925 v\(xosc\.bn\)=1\.9725$} $text] \
        [regexp -line {^\.save v\(a\) v\(en\) v\(ep\) v\(x\.g\[0\]\)$} $text] \
        [regexp -line {^\.end$} $text] [regexp -line {^\.(option|control)} $text]
} -result {1 1 1 1 1 0}

test commands-1 {root run stops after its windows, writes its nodes and saves a snapshot} -body {
    split [bands::root_commands root 25e-9 {a} {x.g[0]}] \n
} -result {{set num_threads=1} {source root.cir} {stop when time > 2.5e-08} run {set wr_singlescale} {set numdgt=6} {wrdata root.txt v(ep)-v(en) "a" "x.g[0]"} {snsave root.snap} {rusage totalcputime} quit {}}

test commands-2 {chain loads the snapshot with its own circuit} -body {
    lrange [split [bands::chain_commands chain1 root 4e-8 {a} {}] \n] 0 3
} -result {{set num_threads=1} {snload chain1.cir root.snap} {stop when time > 4e-08} resume}

# results

# rows at 0 to 10 s, and each span keeps one row either side
proc write_rows {name rows} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle [join $rows \n]
    close $handle
    return $path
}

test spans-1 {rows of each span with one either side} -setup {
    set path [write_rows spans_case.txt [lmap k {0 1 2 3 4 5 6 7 8 9 10} {list $k [expr {$k * 10}] [expr {-$k}]}]]
} -body {
    set spans [bands::read_spans $path 2 {{2 3} {6.5 7}}]
    lmap span $spans {list [dict get $span time] [dict get $span values]}
} -result {{{1 2 3 4} {{10 20 30 40} {-1 -2 -3 -4}}} {{6 7 8} {{60 70 80} {-6 -7 -8}}}} -cleanup {
    removeFile spans_case.txt
}

test spans-2 {file ends inside the last span} -setup {
    set path [write_rows spans_case.txt [lmap k {0 1 2 3} {list $k $k $k}]]
} -body {
    bands::read_spans $path 2 {{1 2} {3 5}}
} -returnCodes error -match glob -result {*ends at 3 s, before the span \[3, 5\] is complete} -cleanup {
    removeFile spans_case.txt
}

test spans-3 {garbled value inside a span} -setup {
    set path [write_rows spans_case.txt {{0 0 0} {1 nan 1} {2 2 2} {3 3 3}}]
} -body {
    bands::read_spans $path 2 {{1 2}}
} -returnCodes error -match glob -result {*not a number: 'nan'} -cleanup {
    removeFile spans_case.txt
}

test spans-4 {row with a column missing outside the spans} -setup {
    set path [write_rows spans_case.txt {{0 0} {1 1 1} {2 2 2} {3 3 3}}]
} -body {
    bands::read_spans $path 2 {{1 2}}
} -returnCodes error -match glob -result {*line 1: not 3 numbers} -cleanup {
    removeFile spans_case.txt
}

test spans-5 {overlapping spans} -body {
    bands::read_spans [info script] 2 {{1 3} {2 4}}
} -returnCodes error -match glob -result {spans must ascend*}

test spans-6 {missing file} -body {
    bands::read_spans nofile.txt 2 {{1 2}}
} -returnCodes error -result {cannot read nofile.txt}

# A point at 12.5 GHz with 0.9 V between the emitters. With ep at 2.0 V plus
# half of it, e1 at 1.0 V and mid at 1.2 V, vce is 1.45 V, bc -0.35 V and lv 1.2 V.
proc point_wave {rate drift} {
    global period
    lassign [sine 12.5e9 0.9 $rate [expr {80 * $period}]] times values
    set state [lmap t $times {expr {0.7 + $drift / (32 * $period) * $t}}]
    set ep [lmap v $values {expr {2.0 + $v / 2}}]
    set e1 [lmap v $values {expr {1.0}}]
    set mid [lmap v $values {expr {1.2}}]
    return [dict create time $times values [list $values $state $ep $e1 $mid]]
}

test result-1 {settled point, known figures} -body {
    bands::configure window_cycles 32 tolerance 0.02 drift_rate 3e6
    set result [bands::point_result $devices {xt.xu.ctl 0.6} {a} {ep xt.xu.e1 xt.xu.mid} [point_wave 0 0] \
        [expr {10 * $period}] [expr {74 * $period}]]
    list [format %.4f [dict get $result freq_ghz]] [format %.3f [dict get $result amplitude_v]] \
        [lmap kind {vce bcf lv} {format %.3f [dict get $result peaks $kind]}]
} -result {12.5000 0.900 {1.450 -0.350 1.200}}

test result-2 {unsettled point fails} -body {
    bands::point_result $devices {xt.xu.ctl 0.6} {a} {ep xt.xu.e1 xt.xu.mid} [point_wave [expr {-0.04 / (32 * $period)}] 0] \
        [expr {10 * $period}] [expr {74 * $period}]
} -returnCodes error -match glob -result {amplitude not settled*}

# 10 mV a window against 3 mV/ns over 2.56 ns
test result-3 {drifting slow node fails} -body {
    bands::point_result $devices {xt.xu.ctl 0.6} {a} {ep xt.xu.e1 xt.xu.mid} [point_wave 0 0.010] \
        [expr {10 * $period}] [expr {74 * $period}]
} -returnCodes error -result {a moved 10.0 mV between the windows}

test result-4 {column missing} -body {
    set wave [point_wave 0 0]
    dict set wave values [lrange [dict get $wave values] 0 3]
    bands::point_result $devices {xt.xu.ctl 0.6} {a} {ep xt.xu.e1 xt.xu.mid} $wave [expr {10 * $period}] [expr {74 * $period}]
} -returnCodes error -match glob -result {4 columns for the reference*}

test seconds-1 {run time from the ngspice log} -body {
    bands::run_seconds "Total analysis time (seconds) = 1.1\nTotal elapsed time (seconds) = 612.500 \n"
} -result 612.5

test seconds-2 {log without its run time} -body {
    bands::run_seconds "Total analysis time (seconds) = 1.1"
} -returnCodes error -result {no run time in the log}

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

test log-3 {snapshot that cannot be read} -body {
    bands::check_log chain1 "ngspice 2 -> snload chain1.cir root.snap\nUnable to read spice circuit from snapshot.\n"
} -returnCodes error -match glob -result {chain1: Unable to read*}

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
    foreach {name body} {bad "x1 a b nothing\n.end" good "r1 a 0 1\nv1 a 0 1\n.end"} {
        set handle [open [file join $pool_dir $name.cir] w]
        puts $handle "pool test $name\n$body"
        close $handle
        set handle [open [file join $pool_dir $name.cmd] w]
        puts $handle "source $name.cir\nop\nquit"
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
