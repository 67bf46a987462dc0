package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
set cases [file join $here cases]

# helpers

# elementwise with a relative tolerance, or an absolute one where expected is zero
proc near {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return "got [llength $actual] values: $actual"
    }
    foreach a $actual e $expected {
        set limit [expr {$e == 0 ? $tolerance : $tolerance * abs($e)}]
        if {abs($a - $e) > $limit} {
            return "got $actual"
        }
    }
    return 1
}

proc sine {frequency points_per_cycle cycles offset amplitude phase} {
    set times {}
    set values {}
    set step [expr {1.0 / ($frequency * $points_per_cycle)}]
    for {set k 0} {$k <= $points_per_cycle * $cycles} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

# triangle from 0.2 V to 1.2 V with a 1 ns period, rising first
set triangle_times {0 0.5e-9 1.0e-9 1.5e-9 2.0e-9}
set triangle_values {0.2 1.2 0.2 1.2 0.2}

set osc_period [expr {1 / 12.8e9}]

# read_wrdata

test read_wrdata-1 {pair layout from ngspice} -body {
    set data [measure::read_wrdata [file join $cases wrdata_sine_pairs.txt]]
    set time [dict get $data time]
    lassign [dict get $data values] osc clk
    list [llength [dict get $data values]] [llength $time] [llength $osc] [llength $clk] \
        [lindex $time 0] [lindex $time end] [lindex $osc 0] [lindex $clk end]
} -result {2 250 250 250 0.00000000e+00 4.00000000e-10 6.00000000e-01 1.20000000e+00}

test read_wrdata-2 {wr_singlescale layout gives the same data} -body {
    set pairs [measure::read_wrdata [file join $cases wrdata_sine_pairs.txt]]
    set single [measure::read_wrdata [file join $cases wrdata_sine_single.txt] 2]
    expr {$pairs eq $single}
} -result 1

test read_wrdata-3 {pair layout with the vector count given} -body {
    set data [measure::read_wrdata [file join $cases wrdata_sine_pairs.txt] 2]
    llength [dict get $data values]
} -result 2

test read_wrdata-4 {frequencies of the ngspice sine and pulse} -body {
    set data [measure::read_wrdata [file join $cases wrdata_sine_pairs.txt]]
    set time [dict get $data time]
    lassign [dict get $data values] osc clk
    set osc_rises [measure::crossings $time $osc 0.6 rise]
    set clk_rises [measure::crossings $time $clk 0.6 rise]
    list [llength $osc_rises] [near [measure::frequency $osc_rises 0 1] 12.8e9 1e-4] \
        [near $clk_rises {55e-12 155e-12 255e-12 355e-12} 1e-6] \
        [near [measure::frequency $clk_rises 0 1] 10e9 1e-6]
} -result {5 1 1 1}

test read_wrdata-5 {missing file} -body {
    measure::read_wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read file*}

test read_wrdata-6 {file without data rows} -body {
    measure::read_wrdata [file join $cases no_rows.txt]
} -returnCodes error -match glob -result {*no data rows*}

test read_wrdata-7 {row with a different column count} -body {
    measure::read_wrdata [file join $cases ragged_row.txt]
} -returnCodes error -match glob -result {*line 2: 3 columns, expected 4*}

test read_wrdata-8 {field that is not a number} -body {
    measure::read_wrdata [file join $cases bad_number.txt]
} -returnCodes error -match glob -result {*line 3: not a number: "x2.2"*}

test read_wrdata-9 {single scale file read as pairs} -body {
    measure::read_wrdata [file join $cases wrdata_sine_single.txt]
} -returnCodes error -match glob -result {*3 columns*}

test read_wrdata-10 {vector count that fits neither layout} -body {
    measure::read_wrdata [file join $cases wrdata_sine_single.txt] 3
} -returnCodes error -match glob -result {*fits neither layout*}

test read_wrdata-11 {pair file whose time columns disagree} -body {
    measure::read_wrdata [file join $cases time_mismatch.txt]
} -returnCodes error -match glob -result {*line 3: time of vector 1 differs*}

test read_wrdata-12 {time running backwards} -body {
    measure::read_wrdata [file join $cases backwards_time.txt]
} -returnCodes error -match glob -result {*not in ascending order*}

test read_wrdata-13 {vector count that is not a number} -body {
    measure::read_wrdata [file join $cases wrdata_sine_pairs.txt] two
} -returnCodes error -match glob -result {*positive integer*}

# crossings

test crossings-1 {12.8 GHz sine at 50 points a cycle over 40 cycles} -body {
    lassign [sine 12.8e9 50 40 0.6 0.4 0.3] times values
    set rises [measure::crossings $times $values 0.6 rise]
    list [llength $rises] [near [measure::frequency $rises 0 1] 12.8e9 1e-4]
} -result {40 1}

test crossings-2 {both directions give twice the edges at the same frequency} -body {
    lassign [sine 12.8e9 50 40 0.6 0.4 0.3] times values
    set rises [measure::crossings $times $values 0.6 rise]
    set falls [measure::crossings $times $values 0.6 fall]
    set both [measure::crossings $times $values 0.6 both]
    list [llength $falls] [llength $both] [expr {$both eq [lsort -real [concat $rises $falls]]}] \
        [near [measure::frequency $both 0 1] 25.6e9 1e-4]
} -result {40 80 1 1}

test crossings-3 {rising edges of an offset triangle} -body {
    near [measure::crossings $triangle_times $triangle_values 0.45 rise] {0.125e-9 1.125e-9} 1e-9
} -result 1

test crossings-4 {falling edges of an offset triangle} -body {
    near [measure::crossings $triangle_times $triangle_values 0.45 fall] {0.875e-9 1.875e-9} 1e-9
} -result 1

test crossings-5 {both edges of an offset triangle} -body {
    near [measure::crossings $triangle_times $triangle_values 0.45 both] \
        {0.125e-9 0.875e-9 1.125e-9 1.875e-9} 1e-9
} -result 1

test crossings-6 {sample on the level counts as high} -body {
    list [measure::crossings {0 1 2 3} {0 1 1 0} 1 rise] [measure::crossings {0 1 2 3} {0 1 1 0} 1 fall]
} -result {1.0 2.0}

test crossings-7 {integer samples interpolate in floating point} -body {
    list [measure::crossings {0 2} {0 2} 1 rise] [measure::crossings {0 3} {3 0} 2 fall]
} -result {1.0 1.0}

test crossings-8 {level never reached} -body {
    measure::crossings {0 1 2} {0 1 0} 2 both
} -result {}

test crossings-9 {unknown direction} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test crossings-10 {lists of different length} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 points but values has 2*}

test crossings-11 {value that is not a number} -body {
    measure::crossings {0 1 2} {0 high 0} 0.5 rise
} -returnCodes error -match glob -result {*values item 1 is not a finite number*}

test crossings-12 {empty waveform} -body {
    measure::crossings {} {} 0.5 rise
} -returnCodes error -match glob -result {*needs at least 2*}

# frequency and count_between

test frequency-1 {count less one over the span, on uneven crossings} -body {
    measure::frequency {0 1 3 4} 0 4
} -result 0.75

test frequency-2 {window bounds are inclusive} -body {
    measure::frequency {0 1 2 3 5 9} 1 5
} -result 0.75

test frequency-3 {one crossing in the window} -body {
    measure::frequency {0 1 2 3} 2.5 10
} -returnCodes error -match glob -result {*1 crossings*needs at least 2*}

test frequency-4 {crossing that is not a number} -body {
    measure::frequency {0 1 nan} 0 4
} -returnCodes error -match glob -result {*not a finite number*}

test count_between-1 {start included, end excluded} -body {
    measure::count_between {1 2 3 4 5} 2 4
} -result 2

test count_between-2 {no crossing in the window} -body {
    measure::count_between {1 2 3} 3.5 9
} -result 0

test count_between-3 {window end before its start} -body {
    measure::count_between {1 2 3} 3 2
} -returnCodes error -match glob -result {*not after its start*}

test count_between-4 {garbled bound} -body {
    measure::count_between {1 2 3} 1 {}
} -returnCodes error -match glob -result {*tb is not a finite number*}

# phase_errors

proc osc_edges {offset count} {
    global osc_period
    set result {}
    for {set k -2} {$k < $count} {incr k} {
        lappend result [expr {$offset + $k * $osc_period}]
    }
    return $result
}

test phase_errors-1 {oscillator 5 ps late is +5 ps} -body {
    near [measure::phase_errors [osc_edges 5e-12 200] {0 2.5e-9 5e-9} $osc_period] {5e-12 5e-12 5e-12} 1e-6
} -result 1

test phase_errors-2 {oscillator 5 ps early is -5 ps} -body {
    near [measure::phase_errors [osc_edges -5e-12 200] {0 2.5e-9 5e-9} $osc_period] {-5e-12 -5e-12 -5e-12} 1e-6
} -result 1

test phase_errors-3 {offset over half a period wraps} -body {
    near [measure::phase_errors [osc_edges 50e-12 200] {0 2.5e-9} $osc_period] \
        [lrepeat 2 [expr {50e-12 - $osc_period}]] 1e-6
} -result 1

test phase_errors-4 {exactly half a period is positive} -body {
    near [measure::phase_errors [osc_edges [expr {$osc_period / 2}] 10] {0} $osc_period] \
        [expr {$osc_period / 2}] 1e-9
} -result 1

test phase_errors-5 {integer times, wrapped and tied} -body {
    measure::phase_errors {-3 7 17 27} {-12 -8 0 10 12 21} 10
} -result {-1 5 -3 -3 5 -4}

test phase_errors-6 {reference edge beyond the oscillator crossings} -body {
    measure::phase_errors [osc_edges 0 10] {0 2.5e-9} $osc_period
} -returnCodes error -match glob -result {*no oscillator crossing within*2.5e-9*}

test phase_errors-7 {no oscillator crossings} -body {
    measure::phase_errors {} {0} $osc_period
} -returnCodes error -match glob -result {*oscillator crossings has 0 values*}

test phase_errors-8 {zero period} -body {
    measure::phase_errors {0 1} {0} 0
} -returnCodes error -match glob -result {*period must be positive*}

# settled

test settled-1 {last values within tolerance of their mean} -body {
    measure::settled {10 5 2 1.0 1.1 0.9 1.0} 0.2 4
} -result 1

test settled-2 {window that reaches back into the transient} -body {
    measure::settled {10 5 2 1.0 1.1 0.9 1.0} 0.2 5
} -result 0

test settled-3 {constant offset away from zero still settles} -body {
    measure::settled {3e-12 3e-12 3e-12} 1e-15 3
} -result 1

test settled-4 {fewer values than the count} -body {
    measure::settled {1 1} 0.1 3
} -result 0

test settled-5 {zero count} -body {
    measure::settled {1 1 1} 0.1 0
} -returnCodes error -match glob -result {*positive integer*}

test settled-6 {garbled error value} -body {
    measure::settled {1 1,0 1} 0.1 2
} -returnCodes error -match glob -result {*errors item 1*}

test settled-7 {empty errors} -body {
    measure::settled {} 0.1 2
} -returnCodes error -match glob -result {*errors has 0 values*}

# first_correction

test first_correction-1 {toward zero from either side} -body {
    list [measure::first_correction {4e-12 2e-12}] [measure::first_correction {-4e-12 -2e-12}]
} -result {1 1}

test first_correction-2 {right-way overshoot past the lock point is a correction} -body {
    list [measure::first_correction {2e-12 -3e-12}] [measure::first_correction {-4e-12 5e-12}]
} -result {1 1}

test first_correction-2a {away from zero or standing still} -body {
    list [measure::first_correction {2e-12 4e-12}] [measure::first_correction {-2e-12 -4e-12}] \
        [measure::first_correction {2e-12 2e-12}] [measure::first_correction {-3e-12 -3e-12}]
} -result {-1 -1 -1 -1}

test first_correction-2b {only the first two errors count} -body {
    list [measure::first_correction {5e-12 4e-12 9e-12}] [measure::first_correction {5e-12 6e-12 0}]
} -result {1 -1}

test first_correction-2c {garbled second error} -body {
    measure::first_correction {5e-12 4e-12x}
} -returnCodes error -match glob -result {*item 1*}

test first_correction-3 {one value} -body {
    measure::first_correction {4e-12}
} -returnCodes error -match glob -result {*needs at least 2*}

test first_correction-4 {first error zero} -body {
    measure::first_correction {0 1e-12}
} -returnCodes error -match glob -result {*first error is zero*}

# average_power

test average_power-1 {delivered power is positive} -body {
    list [measure::average_power {0 1e-9 2e-9} {1.2 1.2 1.2} {-1e-3 -1e-3 -1e-3} 0 2e-9] \
        [measure::average_power {0 1e-9 2e-9} {1.2 1.2 1.2} {1e-3 1e-3 1e-3} 0 2e-9]
} -result {0.0012 -0.0012}

test average_power-2 {uneven steps weighted by time and clipped to the window} -body {
    near [measure::average_power {0 1 1.5 4} {1 1 1 1} {0 -1 -1.5 -4} 0.25 3.5] 1.875 1e-12
} -result 1

test average_power-3 {product of two in-phase sines} -body {
    lassign [sine 400e6 200 5 1.0 1.0 0] times volts
    set amps {}
    foreach v $volts {
        lappend amps [expr {-1e-3 * $v}]
    }
    near [measure::average_power $times $volts $amps 0 [expr {5 / 400e6}]] 1.5e-3 1e-4
} -result 1

test average_power-4 {integer samples} -body {
    measure::average_power {0 1 3} {1 1 1} {0 -1 -1} 0 3
} -result 0.8333333333333334

test average_power-5 {window outside the data} -body {
    measure::average_power {0 1 2} {1 1 1} {-1 -1 -1} 0.5 3
} -returnCodes error -match glob -result {*outside the data*}

test average_power-6 {lists of different length} -body {
    measure::average_power {0 1 2} {1 1} {-1 -1 -1} 0 2
} -returnCodes error -match glob -result {*have 3, 2 and 3 points*}

test average_power-7 {current that is not a number} -body {
    measure::average_power {0 1 2} {1 1 1} {-1 -1mA -1} 0 2
} -returnCodes error -match glob -result {*amps item 1*}

# worst

test worst-1 {largest and smallest in both orders} -body {
    list [measure::worst {3 -1 7 2} max] [measure::worst {2 7 -1 3} max] \
        [measure::worst {3 -1 7 2} min] [measure::worst {2 7 -1 3} min]
} -result {7 7 -1 -1}

test worst-2 {negative values} -body {
    list [measure::worst {-5e-3 -2e-3} max] [measure::worst {-2e-3 -5e-3} max] \
        [measure::worst {-5e-3 -2e-3} min] [measure::worst {-2e-3 -5e-3} min]
} -result {-2e-3 -2e-3 -5e-3 -5e-3}

test worst-3 {empty list} -body {
    measure::worst {} max
} -returnCodes error -match glob -result {*values has 0 values*}

test worst-4 {value that is not a number} -body {
    measure::worst {1 x 3} min
} -returnCodes error -match glob -result {*values item 1*}

test worst-5 {unknown kind} -body {
    measure::worst {1 2} mean
} -returnCodes error -match glob -result {*max or min*}

set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
exit $failed
