# small-signal start-up of the oscillator

namespace eval startup {}

proc startup::fail {message} {
    error "startup: $message"
}

proc startup::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# The oscillator subcircuit written out at the top level, so that the bench
# can reach the coil ends. Pins are renamed through the map; inner nets keep
# their names.
proc startup::flatten {text map} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                fail "continuation line before any element"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set pins {}
    set body {}
    set inside 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                fail "nested .subckt"
            }
            set inside 1
            set pins [lrange $words 2 end]
            continue
        }
        if {$keyword eq ".ends"} {
            if {!$inside} {
                fail ".ends without .subckt"
            }
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set renamed {}
        foreach word $words {
            if {[dict exists $map $word]} {
                set word [dict get $map $word]
            }
            lappend renamed $word
        }
        lappend body [join $renamed]
    }
    if {$inside} {
        fail "no .ends"
    }
    if {[llength $pins] == 0 || [llength $body] == 0} {
        fail "no subcircuit found"
    }
    foreach pin [dict keys $map] {
        if {$pin ni $pins} {
            fail "'$pin' is not a pin of the subcircuit"
        }
    }
    return [join $body \n]
}

# Rising zero crossings of the differential susceptance, each as
# {frequency re_total re_coil}, linear between points.
proc startup::resonances {frequencies total_re total_im coil_re} {
    set count [llength $frequencies]
    if {$count < 2} {
        fail "too few frequency points"
    }
    foreach list [list $total_re $total_im $coil_re] name {total_re total_im coil_re} {
        if {[llength $list] != $count} {
            fail "$name has [llength $list] points, frequency has $count"
        }
    }
    set found {}
    for {set k 1} {$k < $count} {incr k} {
        set f0 [number frequency [lindex $frequencies [expr {$k - 1}]]]
        set f1 [number frequency [lindex $frequencies $k]]
        if {$f1 <= $f0} {
            fail "frequency does not rise at point $k"
        }
        set b0 [number susceptance [lindex $total_im [expr {$k - 1}]]]
        set b1 [number susceptance [lindex $total_im $k]]
        if {!($b0 < 0 && $b1 >= 0)} {
            continue
        }
        set share [expr {-$b0 / ($b1 - $b0)}]
        set row [list [expr {$f0 + $share * ($f1 - $f0)}]]
        foreach list [list $total_re $coil_re] {
            set g0 [number conductance [lindex $list [expr {$k - 1}]]]
            set g1 [number conductance [lindex $list $k]]
            lappend row [expr {$g0 + $share * ($g1 - $g0)}]
        }
        lappend found $row
    }
    return $found
}

# Loop gain at the tank resonance: the negative conductance that the rest of
# the oscillator presents across the coil ends, over the coil's own loss
# conductance, both at the frequency where the whole circuit's susceptance
# is zero. It is 1 - Re(Ytotal)/Re(Ycoil), so 1 is the edge of start-up and a
# dead core gives a value below zero. Where the band holds more than one
# resonance, the one with the least conductance magnitude (the highest
# impedance) is the tank. Returns {frequency loop_gain}.
proc startup::loop_gain {frequencies total_re total_im coil_re} {
    set found [resonances $frequencies $total_re $total_im $coil_re]
    if {[llength $found] == 0} {
        fail "no resonance in the band"
    }
    set best {}
    foreach row $found {
        if {$best eq {} || abs([lindex $row 1]) < abs([lindex $best 1])} {
            set best $row
        }
    }
    lassign $best frequency re_total re_coil
    if {$re_coil <= 0} {
        fail "coil conductance is not positive at the resonance: $re_coil"
    }
    return [list $frequency [expr {1.0 - $re_total / $re_coil}]]
}
