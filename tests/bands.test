package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib bands.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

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
} -result {{xt.xu.xq1 npn13g2 {ep xt.xu.mid xt.xu.e1 0}} {xt.xu.xm1 sg13_lv_nmos {xt.xu.ctl xt.xu.mid xt.xu.ctl 0}} {xt.xr rppd {ep en 0}}}

test flatten-2 {wrong net count} -body {
    bands::flatten [bands::read_subckts $netlist] top xt {ep en}
} -returnCodes error -match glob -result {*2 nets for the 3 ports*}

test flatten-3 {unknown subcircuit} -body {
    bands::flatten [bands::read_subckts $netlist] nokit xt {}
} -returnCodes error -result {no subcircuit nokit}

test rename-1 {subcircuit and its instances renamed} -body {
    set subckts [bands::rename [bands::read_subckts $netlist] pair pair_bench]
    list [dict keys $subckts] [lindex [dict get $subckts top lines] 0]
} -result {{top pair_bench} {xu p n vss pair_bench}}

# banks

set bank {
.subckt bank ep en c[2] c[1] c[0] vdd vss
xcp[2] ep g[2] cap_cmim w=1u l=1u m=1
xm[2] c[2] g[2] c[2] vss sg13_lv_nmos w=1u l=0.5u
xcp[1] ep g[1] cap_cmim w=1u l=1u m=2
xm[1] c[1] g[1] c[1] vss sg13_lv_nmos w=1u l=0.5u
xcp[0] ep g[0] cap_cmim w=1u l=1u m=1
xm[0] c[0] g[0] c[0] vss sg13_lv_nmos w=1u l=0.5u
xrb vdd vg vss rppd w=0.5e-6 l=46e-6 m=1 b=0
.ends
}

test merge-1 {first unit of a group carries the group's m, the others are left out} -body {
    set subckts [bands::merge_units [bands::read_subckts $bank] bank {{1 2} {0}}]
    lmap words [dict get $subckts bank lines] {join $words}
} -result {{xcp[1] ep g[1] cap_cmim w=1u l=1u m=4} {xm[1] c[1] g[1] c[1] vss sg13_lv_nmos w=1u l=0.5u m=2} {xcp[0] ep g[0] cap_cmim w=1u l=1u m=1} {xm[0] c[0] g[0] c[0] vss sg13_lv_nmos w=1u l=0.5u m=1} {xrb vdd vg vss rppd w=0.5e-6 l=46e-6 m=1 b=0}}

test merge-2 {unit in no group} -body {
    bands::merge_units [bands::read_subckts $bank] bank {{1 2}}
} -returnCodes error -result {unit 0 of bank is in no group}

test merge-3 {garbled m} -body {
    bands::merge_units [bands::read_subckts [string map {m=2 m=2.5} $bank]] bank {{1 0 2}}
} -returnCodes error -match glob -result {m of xcp\[1\] is not a positive integer*}

test groups-1 {band ends leave every mid unit alike} -body {
    bands::configure vdd 1.2
    set groups [bands::unit_groups {{0 0 0.9} {5 64 0.3}}]
    list [llength $groups] [llength [lindex $groups 0]]
} -result {1 64}

test groups-2 {unit steps at either end split off the end units} -body {
    lmap group [bands::unit_groups {{0 0 0.6} {0 1 0.6} {0 63 0.6} {0 64 0.6}}] {list [lindex $group 0] [llength $group]}
} -result {{0 1} {1 62} {63 1}}

set buffer {
.subckt buffer ref out spare vdd vss
xn0 refb ref vss vss sg13_lv_nmos w=2u l=0.13u
xp0 refb ref vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1 out refb vss vss sg13_lv_nmos w=4u l=0.13u
xn2 chain refb vss vss sg13_lv_nmos w=1u l=0.13u
xn3 spare chain vss vss sg13_lv_nmos w=1u l=0.13u
xf1 q fclk vdd vss sg13g2_dfrbp_1
xc1 out vss cap_cmim w=1u l=1u
xc2 spare vss cap_cmim w=1u l=1u
.ends
}

test prune-1 {only what drives the used net stays, and the gate loads on it} -body {
    set subckts [bands::prune [bands::read_subckts $buffer] buffer {out vdd vss}]
    lmap words [dict get $subckts buffer lines] {lindex $words 0}
} -result {xn0 xp0 xn1 xn2 xc1}

test prune-2 {a used net through a cell keeps the cell} -body {
    set subckts [bands::prune [bands::read_subckts $buffer] buffer {spare fclk}]
    lmap words [dict get $subckts buffer lines] {lindex $words 0}
} -result {xn0 xp0 xn1 xn2 xn3 xf1 xc2}

# stress

test pairs-1 {npn pairs and the distinct lv pairs of a device with tied source and drain} -body {
    bands::stress_pairs [bands::flatten [bands::read_subckts $netlist] top xt {ep en 0}]
} -result {{bcf xt.xu.mid ep} {lv 0 xt.xu.ctl} {lv 0 xt.xu.mid} {lv xt.xu.ctl xt.xu.mid} {vce ep xt.xu.e1}}

test pairs-2 {lv device with three terminals} -body {
    bands::stress_pairs {{x1 sg13_lv_nmos {a b c}}}
} -returnCodes error -match glob -result {*expected 4*}

test pairs-3 {oscillator without an npn} -body {
    bands::stress_pairs {{x1 sg13_lv_nmos {a b c d}}}
} -returnCodes error -result {no npn13G2 device}

test peaks-1 {ngspice lines for a pair to ground} -body {
    bands::peak_commands {{lv 0 x.g[0]}}
} -result {{let peak_high0 = vecmax(0 - "x.g[0]")} {let peak_low0 = vecmin(0 - "x.g[0]")} {print peak_high0} {print peak_low0}}

set pairs {{bcf b c} {lv g d} {lv g s} {vce c e}}

# vce 1.45 V, bc 0.35 V forward; lv 1.10 V from g to d, and 1.25 V from s above g
test peaks-2 {known peaks, lv worst on the negative side} -body {
    set result [bands::read_peaks [read_case peaks_log.txt] $pairs]
    lmap kind {vce bcf lv} {list [format %.2f [lindex [dict get $result $kind] 0]] {*}[lrange [dict get $result $kind] 1 2]}
} -result {{1.45 c e} {0.35 b c} {1.25 g s}}

test peaks-3 {worst lv pair picked in the other order} -body {
    set log [string map {high1 high2 low1 low2 high2 high1 low2 low1} [read_case peaks_log.txt]]
    dict get [bands::read_peaks $log $pairs] lv
} -result {1.25 g d}

test peaks-4 {base-collector never forward stays negative} -body {
    set log [string map {"peak_high0 = 3.5e-01" "peak_high0 = -8.0e-01"} [read_case peaks_log.txt]]
    lindex [dict get [bands::read_peaks $log $pairs] bcf] 0
} -result -0.8

test peaks-5 {missing peak} -body {
    bands::read_peaks [read_case peaks_log.txt] [concat $pairs {{vce q e}}]
} -returnCodes error -result {no high peak for vce from q to e}

test peaks-6 {garbled peak} -body {
    bands::read_peaks [string map {1.45 1.4x5} [read_case peaks_log.txt]] $pairs
} -returnCodes error -match glob -result {peak high 3 is not a number*}

# integrator

# 50 steps a cycle at 12.8 GHz read 16.87 MHz low, 200 steps 1.05 MHz
test trap-1 {correction at 50 and 200 steps a cycle} -body {
    lmap steps {50 200} {format %.2f [expr {([bands::trap_corrected 12.8e9 [expr {1 / (12.8e9 * $steps)}]] - 12.8e9) / 1e6}]}
} -result {16.87 1.05}

# a phase of pi/8 read each step stands for tan(pi/8) / (pi/8) of the frequency read
test trap-2 {exact inverse of the phase error} -body {
    format %.6f [bands::trap_corrected 1.0 0.125]
} -result 1.054786

test trap-3 {garbled frequency} -body {
    bands::trap_corrected 12.8e9x 1e-12
} -returnCodes error -match glob -result {frequency is not a number*}

test trap-4 {missing step} -body {
    bands::trap_corrected 12.8e9 {}
} -returnCodes error -match glob -result {time step is not a number*}

test trap-5 {negative step} -body {
    bands::trap_corrected 12.8e9 -1e-12
} -returnCodes error -result {frequency and time step must be positive}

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

# codes and schedule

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

# at power-up every source above 0 rises from 0 over the ramp before its steps
test sources-4 {power-up ramp on the levels above 0} -body {
    set points {{8 0 0.9} {9 0 0.9}}
    set lines [bands::code_sources $points [concat [bands::schedule 0 {4}] [bands::schedule 15e-9 {1}]] 1e-9]
    list [lsearch -inline $lines {vc3 *}] [lsearch -inline $lines {vc0 *}] [lsearch -inline $lines {vc1 *}] \
        [lsearch -inline $lines {vtune *}]
} -result {{vc3 coarse[3] 0 pwl(0 0 1e-09 1.2)} {vc0 coarse[0] 0 pwl(0 0 1.501e-08 0 1.509e-08 1.2)} {vc1 coarse[1] 0 0} {vtune vtune 0 pwl(0 0 1e-09 0.9)}}

test sources-2 {vtune ramp longer than a reference period} -body {
    bands::configure tune_ramp 3e-9
    bands::code_sources {{0 0 0.9} {0 1 0.6}} [concat [bands::schedule 0 {4}] [bands::schedule 15e-9 {1}]]
} -returnCodes error -match glob -result {*within the reference period*} -cleanup {
    bands::configure tune_ramp 300e-12
}

test sources-3 {schedule of another chain} -body {
    bands::code_sources {{0 0 0.9} {0 1 0.6}} [bands::schedule 0 {4 1 1}]
} -returnCodes error -result {3 scheduled steps for 2 points}


# runs

test commands-1 {root run stops after its point, writes the difference and its peaks, and saves a snapshot} -body {
    split [bands::commands root 25e-9 {{vce c e}}] \n
} -result {{set num_threads=1} {source root.cir} {stop when time > 2.5e-08} run {set wr_singlescale} {set numdgt=7} {wrdata root.txt v(ep)-v(en)} {let peak_high0 = vecmax("c" - "e")} {let peak_low0 = vecmin("c" - "e")} {print peak_high0} {print peak_low0} {snsave root.snap} quit {}}

test commands-2 {chain loads the snapshot with its own circuit and saves none} -body {
    set lines [split [bands::commands chain1 4e-8 {} root.snap] \n]
    list [lrange $lines 0 3] [lsearch -glob $lines snsave*]
} -result {{{set num_threads=1} {snload chain1.cir root.snap} {stop when time > 4e-08} resume} -1}

test commands-3 {root saves a snapshot before its windows and goes on to its end} -body {
    set lines [split [bands::commands root 55e-9 {} {} {49.8e-9 windows.snap}] \n]
    lrange $lines 1 8
} -result {{source root.cir} {stop when time > 4.98e-08} run {snsave windows.snap} {delete all} {stop when time > 5.5e-08} resume {set wr_singlescale}}

test commands-4 {check loads its snapshot and saves none} -body {
    set lines [split [bands::commands check 55e-9 {} check.snap] \n]
    list [lrange $lines 1 3] [lsearch -glob $lines snsave*]
} -result {{{snload check.cir check.snap} {stop when time > 5.5e-08} resume} -1}

# A snapshot as ngspice 45 writes it holds stop, step and largest step twice,
# here at 668 and 1732, and the step alone in its history of steps.
proc snapshot_case {name places {stop 3.3e-07} {step 1.5625e-12}} {
    set data [string repeat \x5a 2000]
    set data [string replace $data 116 155 [binary format q5 [lrepeat 5 $step]]]
    foreach at $places {
        set data [string replace $data $at [expr {$at + 23}] [binary format q3 [list $stop $step $step]]]
    }
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

proc snapshot_cleanup {} {
    file delete {*}[lmap name {root.snap check.snap} {file join [tcltest::temporaryDirectory] $name}]
}

proc read_doubles {path at count} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    binary scan $data @${at}q$count values
    return [list [string length $data] {*}[lmap value $values {format %.6g $value}]]
}

test refine-1 {both copies of the step a quarter, the history of steps and the size kept} -body {
    set source [snapshot_case root.snap {668 1732}]
    set target [file join [tcltest::temporaryDirectory] check.snap]
    set fine [bands::refine_snapshot $source $target 3.3e-07 1.5625e-12 4]
    list [format %.6g $fine] [read_doubles $target 668 3] [lrange [read_doubles $target 1732 3] 1 end] \
        [lrange [read_doubles $target 116 5] 1 end] [read_doubles $source 668 3]
} -result {3.90625e-13 {2000 3.3e-07 3.90625e-13 3.90625e-13} {3.3e-07 3.90625e-13 3.90625e-13} {1.5625e-12 1.5625e-12 1.5625e-12 1.5625e-12 1.5625e-12} {2000 3.3e-07 1.5625e-12 1.5625e-12}} -cleanup snapshot_cleanup

test refine-2 {step of another run} -body {
    bands::refine_snapshot [snapshot_case root.snap {668 1732}] [file join [tcltest::temporaryDirectory] check.snap] 3.3e-07 7.8125e-13 4
} -returnCodes error -result {snapshot root.snap holds its stop time 3.3e-07 and step 7.8125e-13 0 times, not twice} -cleanup snapshot_cleanup

test refine-3 {stop and step three times} -body {
    bands::refine_snapshot [snapshot_case root.snap {300 668 1732}] [file join [tcltest::temporaryDirectory] check.snap] 3.3e-07 1.5625e-12 4
} -returnCodes error -match glob -result {*3 times, not twice} -cleanup snapshot_cleanup

test refine-4 {factor that is no refinement} -body {
    bands::refine_snapshot [snapshot_case root.snap {668 1732}] [file join [tcltest::temporaryDirectory] check.snap] 3.3e-07 1.5625e-12 1
} -returnCodes error -result {stop time and step must be positive and the factor above 1} -cleanup snapshot_cleanup

test refine-5 {garbled step} -body {
    bands::refine_snapshot [snapshot_case root.snap {668 1732}] [file join [tcltest::temporaryDirectory] check.snap] 3.3e-07 1.5625e-1x 4
} -returnCodes error -match glob -result {time step is not a number*} -cleanup snapshot_cleanup

test refine-6 {missing snapshot} -body {
    bands::refine_snapshot [file join [tcltest::temporaryDirectory] none.snap] [file join [tcltest::temporaryDirectory] check.snap] 3.3e-07 1.5625e-12 4
} -returnCodes error -match glob -result {couldn't open*} -cleanup snapshot_cleanup

test largest-1 {largest step inside the window, the wide one first or last} -body {
    list [bands::largest_step {0 1 3 4 4.5 8} 1 4.5] [bands::largest_step {0 0.5 1 1.5 2 4 9} 1 4]
} -result {2 2}

test largest-2 {steps outside the window do not count} -body {
    bands::largest_step {0 5 6 6.5 7 20} 5 7
} -result 1

test largest-3 {one point in the window} -body {
    bands::largest_step {0 1 5 9} 4 6
} -returnCodes error -match glob -result {fewer than two time points*}

test largest-4 {garbled time} -body {
    bands::largest_step {0 1 2x 3} 0 3
} -returnCodes error -match glob -result {*not a finite number*}

test cpu-1 {CPU seconds of the children, user and system} -body {
    bands::cpu_seconds "ngspice-45 done\n0m0.002s 0m0.001s\n2m3.500s 0m1.250s\n"
} -result 124.75

test cpu-2 {log without times} -body {
    bands::cpu_seconds "ngspice-45 done\n"
} -returnCodes error -result {no CPU time at the end of the log}

test log-1 {ngspice error line} -body {
    bands::check_log "Circuit: x\nError: unknown subckt: xq1\n"
} -returnCodes error -match glob -result {Error: unknown subckt*}

test log-2 {time step too small} -body {
    bands::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
} -returnCodes error -match glob -result {*Timestep too small*}

test log-3 {snapshot that cannot be read} -body {
    bands::check_log "ngspice 2 -> snload chain1.cir root.snap\nUnable to read spice circuit from snapshot.\n"
} -returnCodes error -match glob -result {Unable to read*}

test configure-1 {unknown setting} -body {
    bands::configure colour red
} -returnCodes error -result {unknown setting 'colour'}

test jobs-1 {pool size must be positive} -body {
    bands::configure jobs 0
    bands::run_all {} {}
} -returnCodes error -match glob -result {jobs must be*} -cleanup {
    bands::configure jobs 2
}

# the first run names the next, and a failed run drops the runs still queued
proc pool_done {name status log} {
    lappend ::pool_seen $name $status
    if {$status ne "ok"} {
        error $status
    }
    return [expr {$name eq "first" ? {bad good} : {}}]
}

test jobs-2 {runs that a finished run names start, and a failure stops the rest} -setup {
    set pool_dir [file join [tcltest::temporaryDirectory] pool]
    file mkdir $pool_dir
    foreach {name body} {first "r1 a 0 1\nv1 a 0 1\n.end" bad "x1 a b nothing\n.end" good "r1 a 0 1\nv1 a 0 1\n.end"} {
        set handle [open [file join $pool_dir $name.cir] w]
        puts $handle "pool test $name\n$body"
        close $handle
        set handle [open [file join $pool_dir $name.cmd] w]
        puts $handle "source $name.cir\nop\nquit"
        close $handle
    }
    bands::configure dir $pool_dir jobs 1
    set pool_seen {}
} -body {
    set finished [bands::run_all {first} pool_done]
    list $finished [lindex $pool_seen 0] [lindex $pool_seen 1] [lindex $pool_seen 2] \
        [expr {[lindex $pool_seen 3] ne "ok"}] [llength $pool_seen] [file exists [file join $pool_dir good.log]]
} -cleanup {
    file delete -force $pool_dir
    bands::configure jobs 2 dir .
} -result {0 first ok bad 1 4 0}

cleanupTests
