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

test deck-1 {coarse bits and mid units from the codes} -body {
    bands::configure vdd 1.2 vcc 2.5
    set text [bands::deck 9 3 0.45]
    list [regexp -line {^vc0 coarse\[0\] 0 1.2$} $text] \
        [regexp -line {^vc1 coarse\[1\] 0 0$} $text] \
        [regexp -line {^vc3 coarse\[3\] 0 1.2$} $text] \
        [regexp -line {^vm2 mid_n\[2\] 0 0$} $text] \
        [regexp -line {^vm3 mid_n\[3\] 0 1.2$} $text] \
        [regexp -line {^vtune vtune 0 0.45$} $text]
} -result {1 1 1 1 1 1}

test deck-2 {counted cycles set the frequency measure} -body {
    bands::configure cycles 11 skip 3
    set text [bands::deck 0 0 0.6]
    list [regexp -line {rise=3$} $text] [regexp -line {rise=9$} $text] \
        [regexp -line {param='6/\(t_last-t_first\)\*1e-9'} $text]
} -result {1 1 1}

test deck-3 {coarse code out of range} -body {
    bands::deck 16 0 0.6
} -returnCodes error -match glob -result {*coarse code*}

test deck-4 {garbled vtune} -body {
    bands::deck 3 10 0.6x
} -returnCodes error -match glob -result {*not a number*}

test deck-5 {too few cycles to count} -body {
    bands::configure cycles 6 skip 3
    bands::deck 3 10 0.6
} -returnCodes error -match glob -result {*too few counted cycles*} -cleanup {
    bands::configure cycles 11 skip 3
}

test configure-1 {unknown setting} -body {
    bands::configure colour red
} -returnCodes error -result {unknown setting 'colour'}

cleanupTests
