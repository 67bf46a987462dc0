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

# netlist text

# Lines of one subcircuit with continuation lines joined. With no name the
# text must hold exactly one subcircuit. Returns {pins lines}.
proc startup::subcircuit {text {name {}}} {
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
    set found 0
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
            if {$name eq {} || [string equal -nocase [lindex $words 1] $name]} {
                if {$found} {
                    fail "more than one subcircuit [lindex $words 1]"
                }
                set found 1
                set inside 2
                set pins [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            if {!$inside} {
                fail ".ends without .subckt"
            }
            set inside 0
            continue
        }
        if {$inside == 2} {
            lappend body [join $words]
        }
    }
    if {$inside} {
        fail "no .ends"
    }
    if {!$found || [llength $pins] == 0 || [llength $body] == 0} {
        fail "no subcircuit found"
    }
    return [list $pins $body]
}

# Index of the first and last node of an element line.
proc startup::node_range {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        x {
            set last [expr {[llength $words] - 1}]
            while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
                incr last -1
            }
            if {$last < 2} {
                fail "instance with no nodes: [join $words]"
            }
            return [list 1 [expr {$last - 1}]]
        }
        r - c - l - v - i {
            if {[llength $words] < 3} {
                fail "element with too few nodes: [join $words]"
            }
            return {1 2}
        }
        default {
            fail "element kind '$kind' is not handled: [join $words]"
        }
    }
}

# Lines of a subcircuit written out at the top level. Pins are renamed
# through the map, every pin must be in it. With a prefix, inner nets
# become prefix_net and element names keep their letter and gain the prefix.
proc startup::inline {pins lines map {prefix {}}} {
    foreach pin [dict keys $map] {
        if {$pin ni $pins} {
            fail "'$pin' is not a pin of the subcircuit"
        }
    }
    if {$prefix ne {}} {
        foreach pin $pins {
            if {![dict exists $map $pin]} {
                fail "pin '$pin' has no net"
            }
        }
    }
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string index [lindex $words 0] 0] eq "."} {
            fail "control line inside the subcircuit: $line"
        }
        lassign [node_range $words] first last
        for {set k $first} {$k <= $last} {incr k} {
            set node [lindex $words $k]
            if {[dict exists $map $node]} {
                lset words $k [dict get $map $node]
            } elseif {$prefix ne {} && $node ne "0"} {
                lset words $k ${prefix}_$node
            }
        }
        if {$prefix ne {}} {
            set element [lindex $words 0]
            lset words 0 "[string index $element 0]${prefix}_[string range $element 1 end]"
        }
        lappend result [join $words]
    }
    return $result
}

# The oscillator subcircuit written out at the top level, inner nets kept.
proc startup::flatten {text map} {
    lassign [subcircuit $text] pins lines
    return [join [inline $pins $lines $map] \n]
}

# Moves the nodes of an element line that sit on the given nets onto nets
# of its own block (net__block). Returns {line nets_moved}.
proc startup::tap {line block nets} {
    set words [regexp -all -inline {\S+} $line]
    lassign [node_range $words] first last
    set moved {}
    for {set k $first} {$k <= $last} {incr k} {
        set node [lindex $words $k]
        if {$node in $nets} {
            lset words $k ${node}__$block
            if {$node ni $moved} {
                lappend moved $node
            }
        }
    }
    return [list [join $words] $moved]
}

# resonance and loop gain

# Rising zero crossings of the total susceptance. Each is
# {frequency share index}, the crossing lying share of the way from point
# index-1 to point index.
proc startup::resonances {frequencies total_im} {
    set count [llength $frequencies]
    if {$count < 2} {
        fail "too few frequency points"
    }
    if {[llength $total_im] != $count} {
        fail "total_im has [llength $total_im] points, frequency has $count"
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
        lappend found [list [expr {$f0 + $share * ($f1 - $f0)}] $share $k]
    }
    return $found
}

proc startup::at {name list share k} {
    set g0 [number $name [lindex $list [expr {$k - 1}]]]
    set g1 [number $name [lindex $list $k]]
    return [expr {$g0 + $share * ($g1 - $g0)}]
}

# Loop gain at the tank resonance from the conductance of every block
# across the coil ends: the negative conductance of the core over the
# coil's own loss and the loss of every other block, Gneg / (Gcoil + Gother).
# blocks is a dictionary of conductance lists by block name and must hold
# core and coil. The blocks must add up to the total within a hundredth of
# the coil's conductance, so a load left out fails. Where the band holds
# more than one resonance, the tank is the one with the least total
# conductance magnitude. Returns a dictionary: frequency, loop_gain, gneg,
# gcoil, gother, residual and, under share, each block over the coil.
proc startup::loop_gain {frequencies total_re total_im blocks} {
    foreach name {core coil} {
        if {![dict exists $blocks $name]} {
            fail "no $name conductance"
        }
    }
    set count [llength $frequencies]
    if {[llength $total_re] != $count} {
        fail "total_re has [llength $total_re] points, frequency has $count"
    }
    dict for {name list} $blocks {
        if {[llength $list] != $count} {
            fail "$name has [llength $list] points, frequency has $count"
        }
    }
    set found [resonances $frequencies $total_im]
    if {[llength $found] == 0} {
        fail "no resonance in the band"
    }
    set best {}
    foreach row $found {
        lassign $row frequency share k
        set g [expr {abs([at conductance $total_re $share $k])}]
        if {$best eq {} || $g < $best_g} {
            set best $row
            set best_g $g
        }
    }
    lassign $best frequency share k

    set total [at conductance $total_re $share $k]
    set values {}
    set sum 0.0
    dict for {name list} $blocks {
        set g [at "$name conductance" $list $share $k]
        dict set values $name $g
        set sum [expr {$sum + $g}]
    }
    set gcoil [dict get $values coil]
    if {$gcoil <= 0} {
        fail "coil conductance is not positive at the resonance: $gcoil"
    }
    set residual [expr {($sum - $total) / $gcoil}]
    if {abs($residual) > 0.01} {
        fail [format "blocks add up to %.4g S against a total of %.4g S" $sum $total]
    }
    set gneg [expr {-[dict get $values core]}]
    set gother [expr {$sum - [dict get $values core] - $gcoil}]
    if {$gcoil + $gother <= 0} {
        fail "the loss across the coil ends is not positive"
    }
    set shares {}
    dict for {name g} $values {
        dict set shares $name [expr {$g / $gcoil}]
    }
    return [dict create frequency $frequency loop_gain [expr {$gneg / ($gcoil + $gother)}] \
        gneg $gneg gcoil $gcoil gother $gother residual $residual share $shares]
}
