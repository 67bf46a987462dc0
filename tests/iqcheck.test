package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib iqcheck.tcl]

proc close_to {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

set period [expr {1.0 / 6.4e9}]

# edges of a clock with the given delay in degrees; an offset of skew degrees makes the rising edge that much later than the falling one
proc edges {delay skew count} {
    global period
    set rise {}
    set fall {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {($k + $delay / 360.0) * $period}]
        lappend rise [expr {$start + $skew / 720.0 * $period}]
        lappend fall [expr {$start + (0.5 - $skew / 720.0) * $period}]
    }
    return [list $rise $fall]
}

# 6.4 GHz sine, 100 points a cycle
proc sine {amplitude offset cycles} {
    global period
    set times {}
    set values {}
    for {set k 0} {$k <= 100 * $cycles} {incr k} {
        set t [expr {$k * $period / 100.0}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $k / 100.0)}]
    }
    return [list $times $values]
}

# swing

test swing-sine {a 0.3 V amplitude sine swings 0.6 V peak to peak} {
    lassign [sine 0.3 0.1 10] times values
    close_to [iqcheck::swing $times $values [expr {2 * $period}] [expr {9 * $period}]] 0.6 1e-12
} 1

test swing-window {a step before the window is left out} {
    iqcheck::swing {0 1 2 3 4} {5 0.2 -0.1 0.3 0.1} 1 4
} 0.4

test swing-outside {a window past the data fails} -body {
    iqcheck::swing {0 1 2 3} {0 1 0 1} 1 5
} -returnCodes error -match glob -result {*outside the data*}

test swing-short {one sample in the window fails} -body {
    iqcheck::swing {0 1 2 3} {0 1 0 1} 1.5 2.5
} -returnCodes error -match glob -result {*fewer than 2 samples*}

test swing-garbled {a garbled value fails} -body {
    iqcheck::swing {0 1 2 3} {0 1 x 1} 0 3
} -returnCodes error -match glob -result {*not a finite number*}

test swing-missing {an empty waveform fails} -body {
    iqcheck::swing {} {} 0 1
} -returnCodes error -match glob -result {*needs at least 2*}

test swing-unequal {lists of different length fail} -body {
    iqcheck::swing {0 1 2} {0 1} 0 1
} -returnCodes error -match glob -result {*3 points*2*}

# average

test average-uneven {uneven steps are weighted by time} {
    close_to [iqcheck::average {0 1 3} {-2e-3 -2e-3 -6e-3} 0 3] [expr {(-2e-3 + 2 * -4e-3) / 3}] 1e-15
} 1

test average-sign {a delivering source keeps its negative sign} {
    expr {[iqcheck::average {0 1 2} {-1e-3 -1e-3 -1e-3} 0 2] < 0}
} 1

test average-garbled {a garbled current fails} -body {
    iqcheck::average {0 1 2} {1 nan 1} 0 2
} -returnCodes error -match glob -result {*not a finite number*}

# edges in a window

test inside-bounds {window bounds are inclusive} {
    iqcheck::inside {1 2 3 4 5} 2 4
} {2 3 4}

test inside-garbled {a garbled edge fails} -body {
    iqcheck::inside {1 two 3} 0 4
} -returnCodes error -match glob -result {*not a finite number*}

# delay and quadrature error

test wrap-half {exactly 180 stays positive, -180 becomes 180} {
    list [iqcheck::wrap 180] [iqcheck::wrap -180] [iqcheck::wrap 270] [iqcheck::wrap -450]
} {180.0 180.0 -90.0 -90.0}

test delay-lag {Q a quarter period late is +90} {
    lassign [edges 0 0 10] i_rise
    lassign [edges 90 0 10] q_rise
    close_to [iqcheck::delay_degrees $i_rise $q_rise $period] 90 1e-9
} 1

test delay-lead {Q a quarter period early is -90} {
    lassign [edges 0 0 10] i_rise
    lassign [edges -90 0 10] q_rise
    close_to [iqcheck::delay_degrees $i_rise $q_rise $period] -90 1e-9
} 1

test delay-spread {delays on both sides of 180 average to 180, not to 0} {
    set i_rise [list 0 $period]
    set q_rise [list [expr {179.0 / 360 * $period}] [expr {181.0 / 360 * $period}]]
    close_to [iqcheck::delay_degrees $i_rise $q_rise $period] 180 1e-9
} 1

test delay-none {no Q edge within a period fails} -body {
    iqcheck::delay_degrees {0 1e-10} {1e-9} $period
} -returnCodes error -match glob -result {*no Q edge*}

test delay-missing {no I edges fail} -body {
    iqcheck::delay_degrees {} {1e-10} $period
} -returnCodes error -match glob -result {*needs at least 1*}

test delay-period {a zero period fails} -body {
    iqcheck::delay_degrees {0} {1e-10} 0
} -returnCodes error -match glob -result {*positive*}

test quadrature-known {91 and -91 are both 1 degree off, 89 too} {
    list [iqcheck::quadrature_error 91] [iqcheck::quadrature_error -91] [iqcheck::quadrature_error 89]
} {1.0 1.0 1.0}

test quadrature-far {in phase and antiphase are 90 off} {
    list [iqcheck::quadrature_error 0] [iqcheck::quadrature_error 180] [iqcheck::quadrature_error 450]
} {90.0 90.0 0.0}

test quadrature-garbled {a garbled phase fails} -body {
    iqcheck::quadrature_error {}
} -returnCodes error -match glob -result {*not a finite number*}

# spacing error

test spacing-late {Q a quarter period plus 1 degree late gives 1 degree} {
    lassign [edges 0 0 12] i_rise i_fall
    lassign [edges 91 0 12] q_rise q_fall
    close_to [iqcheck::spacing_error $i_rise $q_rise $i_fall $q_fall $period] 1.0 1e-9
} 1

test spacing-early {Q a quarter period less 1 degree late gives 1 degree} {
    lassign [edges 0 0 12] i_rise i_fall
    lassign [edges 89 0 12] q_rise q_fall
    close_to [iqcheck::spacing_error $i_rise $q_rise $i_fall $q_fall $period] 1.0 1e-9
} 1

test spacing-lead {Q leading by a quarter period gives 0} {
    lassign [edges 0 0 12] i_rise i_fall
    lassign [edges -90 0 12] q_rise q_fall
    close_to [iqcheck::spacing_error $i_rise $q_rise $i_fall $q_fall $period] 0 1e-9
} 1

test spacing-large {Q 30 degrees late gives 60, not 30 or 120} {
    lassign [edges 0 0 12] i_rise i_fall
    lassign [edges 30 0 12] q_rise q_fall
    close_to [iqcheck::spacing_error $i_rise $q_rise $i_fall $q_fall $period] 60 1e-9
} 1

test spacing-skew {a 4 degree duty-cycle skew on Q cancels between rising and falling} {
    lassign [edges 0 0 12] i_rise i_fall
    lassign [edges 91 4 12] q_rise q_fall
    list [close_to [iqcheck::delay_degrees $i_rise $q_rise $period] 93 1e-9] \
        [close_to [iqcheck::delay_degrees $i_fall $q_fall $period] 89 1e-9] \
        [close_to [iqcheck::spacing_error $i_rise $q_rise $i_fall $q_fall $period] 1.0 1e-9]
} {1 1 1}

test spacing-wrap {rising at 179 and falling at -179 average to 180, 90 off} {
    set i_rise [list 0]
    set i_fall [list 0]
    set q_rise [list [expr {179.0 / 360 * $period}]]
    set q_fall [list [expr {-179.0 / 360 * $period}]]
    close_to [iqcheck::spacing_error $i_rise $q_rise $i_fall $q_fall $period] 90 1e-9
} 1

test spacing-missing {no falling edges fail} -body {
    lassign [edges 0 0 4] i_rise i_fall
    lassign [edges 90 0 4] q_rise
    iqcheck::spacing_error $i_rise $q_rise $i_fall {} $period
} -returnCodes error -match glob -result {*needs at least 1*}

test spacing-garbled {a garbled edge fails} -body {
    iqcheck::spacing_error {0 abc} {1e-11} {5e-11} {9e-11} $period
} -returnCodes error -match glob -result {*not a finite number*}

# worst over cases

test worst-first {least swing and largest error when the first case holds both} {
    set result [iqcheck::worst {on {swing 0.41 error 1.2} off {swing 0.45 error 0.3}}]
    list [dict get $result swing] [dict get $result swing_case] [dict get $result error] [dict get $result error_case]
} {0.41 on 1.2 on}

test worst-second {least swing and largest error when the second case holds both} {
    set result [iqcheck::worst {on {swing 0.45 error 0.3} off {swing 0.41 error 1.2}}]
    list [dict get $result swing] [dict get $result swing_case] [dict get $result error] [dict get $result error_case]
} {0.41 off 1.2 off}

test worst-split {least swing and largest error from different cases, in both orders} {
    set a [iqcheck::worst {on {swing 0.41 error 0.3} off {swing 0.45 error 1.2}}]
    set b [iqcheck::worst {off {swing 0.45 error 1.2} on {swing 0.41 error 0.3}}]
    list [dict get $a swing] [dict get $a error] [dict get $b swing] [dict get $b error]
} {0.41 1.2 0.41 1.2}

test worst-empty {no cases fail} -body {
    iqcheck::worst {}
} -returnCodes error -match glob -result {*non-empty*}

test worst-missing {a case without an error fails} -body {
    iqcheck::worst {on {swing 0.4}}
} -returnCodes error -match glob -result {*case on has no error*}

test worst-garbled {a garbled swing fails} -body {
    iqcheck::worst {on {swing 0.4 error 1} off {swing - error 1}}
} -returnCodes error -match glob -result {*swing of case off*}

test worst-odd {a list that is no dict fails} -body {
    iqcheck::worst {on}
} -returnCodes error -match glob -result {*non-empty dict*}

tcltest::cleanupTests
