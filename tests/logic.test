package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tb params.tcl]
source [file join $root benches logic.tcl]

set scratch [file join $root build logic_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a complete parameter file with the model's names
proc parameter_text {} {
    set text "* typical\n"
    for {set k 0} {$k < 16} {incr k} {
        append text [format ".param f_band_%d = %.4fg\n" $k [expr {14.2 - 0.12 * $k}]]
    }
    append text {.param mid_unit_hz = 5meg
.param kvco_hz_v=236e6
.param tc_hz_k = -0.55e6
.param temp_c = 27
.param kd_a_rad = 5.6u
.param pulse_s = 250p
.param amp_v = 0.35
.param preset_v0 = 0.285 preset_step_v = 9.8m
.param preset_settle_s = 150n
.param r_filter = 3.3k
.param c_filter = 50pF
.param c_filter2 = 2.5p
.param window_out_lo = 0.30
.param window_in_lo = 0.45
.param window_in_hi = 0.75
.param window_out_hi = 0.90
.param pump_gain_0 = 0.43 pump_gain_1 = 0.57 pump_gain_2 = 0.71 pump_gain_3 = 0.86
.param pump_gain_4 = 1 pump_gain_5 = 1.14 pump_gain_6 = 1.29 pump_gain_7 = 1.43
}
    return $text
}

# numbers

test number-suffixes {SPICE scale suffixes, with and without units} -body {
    list [params::number 3.3k] [params::number 5.6u] [params::number 2.5p] [params::number 5meg] \
        [params::number 12.8G] [params::number 50pF] [params::number 1e3] [params::number -0.55e6]
} -result {3300.0 5.6e-6 2.5e-12 5000000.0 12800000000.0 5e-11 1000.0 -550000.0}

test number-milli-not-mega {m is milli, meg is mega} -body {
    format "%.6g %.6g" [params::number 9.8m] [params::number 9.8meg]
} -result {0.0098 9.8e+06}

test number-garbled {a garbled number fails} -body {
    params::number 1..2
} -returnCodes error -match glob -result {not a number*}

test number-empty {an empty value fails} -body {
    params::number ""
} -returnCodes error -match glob -result {not a number*}

# parameter files

test read-values {known values come back in SI units} -body {
    set values [params::read_spice [write_text good.spice [parameter_text]]]
    set figures {}
    foreach name {f_band_0 f_band_15 mid_unit_hz preset_step_v c_filter tc_hz_k} {
        lappend figures [format %.6g [dict get $values $name]]
    }
    set figures
} -result {1.42e+10 1.24e+10 5e+06 0.0098 5e-11 -550000}

test read-missing {a missing name fails and is named} -body {
    regsub {\.param kd_a_rad = 5.6u\n} [parameter_text] {} text
    params::read_spice [write_text missing.spice $text]
} -returnCodes error -match glob -result {*missing kd_a_rad}

test read-missing-gain {a file without the pump's gain at one code fails and names it} -body {
    regsub { pump_gain_6 = 1.29} [parameter_text] {} text
    params::read_spice [write_text missing_gain.spice $text]
} -returnCodes error -match glob -result {*missing pump_gain_6}

test read-garbled {a garbled value fails} -body {
    regsub {kvco_hz_v=236e6} [parameter_text] {kvco_hz_v={236e6*2}} text
    params::read_spice [write_text garbled.spice $text]
} -returnCodes error -match glob -result {*kvco_hz_v*}

test read-other-line {a line that is not a .param fails} -body {
    params::read_spice [write_text other.spice "[parameter_text].include other.lib\n"]
} -returnCodes error -match glob -result {*not a .param line*}

test read-twice {a name given twice fails} -body {
    params::read_spice [write_text twice.spice "[parameter_text].param temp_c = 85\n"]
} -returnCodes error -match glob -result {*temp_c given twice}

test read-no-file {a missing file fails} -body {
    params::read_spice [file join $scratch none.spice]
} -returnCodes error -match glob -result {*none.spice*}

test write-sv {the include file holds one real localparam for each name} -body {
    set values [params::read_spice [write_text good.spice [parameter_text]]]
    set path [file join $scratch params.svh]
    params::write_sv $values $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [llength [regexp -all -inline -line {^localparam real \w+ = \S+;$} $text]] \
        [regexp -inline -line {^localparam real mid_unit_hz = .*$} $text]
} -result {41 {{localparam real mid_unit_hz = 5.000000000000e+06;}}}

# figures of the bench log

test figures-known {figures read in either order} -body {
    list [logic::figures "x\nfailures = 3\ncal_fail_flagged = 1\n" {failures cal_fail_flagged}] \
        [logic::figures "cal_fail_flagged = 0\nfailures = 12\n" {failures cal_fail_flagged}]
} -result {{failures 3 cal_fail_flagged 1} {failures 12 cal_fail_flagged 0}}

test figures-missing {a missing figure fails} -body {
    logic::figures "failures = 0\n" {failures cal_fail_flagged}
} -returnCodes error -match glob -result {no 'cal_fail_flagged' line*}

test figures-garbled {a figure that is not an integer fails} -body {
    logic::figures "failures = x\n" {failures}
} -returnCodes error -match glob -result {*not an integer*}

test figures-twice {a figure printed twice fails} -body {
    logic::figures "failures = 0\nfailures = 1\n" {failures}
} -returnCodes error -match glob -result {*more than once}

test bench-no-params {the bench fails without its parameter file} -body {
    logic::main [file join $scratch none.spice]
} -returnCodes error -match glob -result {*missing}

# copies of the logic and its bench, each with its own build folder
unset -nocomplain ::env(SIGNOFF_DIR)

proc bench_tree {name} {
    set tree [file join $::scratch $name]
    file mkdir $tree
    foreach folder {rtl tb benches} {
        file copy -force [file join $::root $folder] $tree
    }
    return $tree
}

proc bench_failures {tree params} {
    set output [exec [info nameofexecutable] [file join $tree benches logic.tcl] $params]
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
        error "no failures line in: $output"
    }
    return $failures
}

# The same parameters pass on the design as it is and fail below with a planted fault.
test bench-healthy {the bench passes the design at a Kvco of 236 MHz/V} -body {
    bench_failures [bench_tree healthy] [write_text healthy.spice [parameter_text]]
} -result 0

test bench-dead-pump {the bench fails a loop whose pump gives no current} -body {
    regsub {kd_a_rad = 5.6u} [parameter_text] {kd_a_rad = 0} text
    expr {[bench_failures [bench_tree dead] [write_text dead.spice $text]] > 0}
} -result 1

# The whole bench on a tree whose drift tracking steps the wrong way must count failures.
test bench-broken-tracking {the bench fails a design that cannot hold lock} -body {
    set tree [bench_tree swapped]
    exec patch -p1 -d $tree -i [file join $root tests faults logic_swapped_track.patch]
    expr {[bench_failures $tree [write_text bench.spice [parameter_text]]] > 0}
} -result 1

file delete -force $scratch
tcltest::cleanupTests
