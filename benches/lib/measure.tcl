package require Tcl 8.6

namespace eval measure {}

# input checks

proc measure::fail {caller message} {
    return -code error -level 2 "measure::$caller: $message"
}

proc measure::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # nan passes string is double but breaks expr, so test it separately
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc measure::number {caller name value} {
    if {![is_number $value]} {
        fail $caller "$name is not a finite number: \"$value\""
    }
    return $value
}

proc measure::numbers {caller name values {minimum 1}} {
    if {[catch {llength $values} length]} {
        fail $caller "$name is not a list"
    }
    if {$length < $minimum} {
        fail $caller "$name has $length values, needs at least $minimum"
    }
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            fail $caller "$name item $index is not a finite number: \"$value\""
        }
        incr index
    }
    return $values
}

proc measure::ascending {caller name values} {
    set previous -Inf
    foreach value $values {
        if {$value < $previous} {
            fail $caller "$name is not in ascending order at $value"
        }
        set previous $value
    }
}

# ngspice wrdata files

proc measure::read_wrdata {path {count {}}} {
    if {![file isfile $path] || ![file readable $path]} {
        fail read_wrdata "cannot read file \"$path\""
    }
    if {$count ne {} && (![string is integer -strict $count] || $count < 1)} {
        fail read_wrdata "vector count must be a positive integer, got \"$count\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # rows
    set rows {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![is_number $field]} {
                fail read_wrdata "$path line $line_number: not a number: \"$field\""
            }
        }
        if {$width == 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            fail read_wrdata "$path line $line_number: [llength $fields] columns, expected $width"
        }
        lappend rows $line_number $fields
    }
    if {$width == 0} {
        fail read_wrdata "$path has no data rows"
    }

    # layout
    if {$count eq {}} {
        if {$width % 2} {
            fail read_wrdata "$path has $width columns, which is no time and value pair layout (give the vector count for a wr_singlescale file)"
        }
        set pairs 1
        set count [expr {$width / 2}]
    } elseif {$width == 2 * $count} {
        set pairs 1
    } elseif {$width == $count + 1} {
        set pairs 0
    } else {
        fail read_wrdata "$path has $width columns, which fits neither layout for $count vectors"
    }

    # columns
    set time {}
    set values [lrepeat $count {}]
    foreach {line_number fields} $rows {
        set t [lindex $fields 0]
        lappend time $t
        for {set vector 0} {$vector < $count} {incr vector} {
            if {$pairs} {
                if {[lindex $fields [expr {2 * $vector}]] != $t} {
                    fail read_wrdata "$path line $line_number: time of vector $vector differs from the first time column"
                }
                set value [lindex $fields [expr {2 * $vector + 1}]]
            } else {
                set value [lindex $fields [expr {$vector + 1}]]
            }
            lset values $vector end+1 $value
        }
    }
    ascending read_wrdata "time in $path" $time
    return [dict create time $time values $values]
}

# edges

proc measure::crossings {times values level direction} {
    numbers crossings times $times 2
    numbers crossings values $values 2
    number crossings level $level
    if {[llength $times] != [llength $values]} {
        fail crossings "times has [llength $times] points but values has [llength $values]"
    }
    if {$direction ni {rise fall both}} {
        fail crossings "direction must be rise, fall or both, got \"$direction\""
    }
    ascending crossings times $times

    # a sample exactly on the level counts as high, so rises and falls alternate
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rise [expr {$v0 < $level && $v1 >= $level}]
        set fall [expr {$v0 >= $level && $v1 < $level}]
        if {($rise && $direction ne "fall") || ($fall && $direction ne "rise")} {
            lappend result [expr {$t0 + ($t1 - $t0) * ($level - $v0) / double($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::frequency {crossings t0 t1} {
    numbers frequency crossings $crossings 0
    number frequency t0 $t0
    number frequency t1 $t1
    set inside {}
    foreach t $crossings {
        if {$t >= $t0 && $t <= $t1} {
            lappend inside $t
        }
    }
    if {[llength $inside] < 2} {
        fail frequency "[llength $inside] crossings in \[$t0, $t1\], needs at least 2"
    }
    set first [tcl::mathfunc::min {*}$inside]
    set last [tcl::mathfunc::max {*}$inside]
    if {$last <= $first} {
        fail frequency "crossings in \[$t0, $t1\] span no time"
    }
    return [expr {([llength $inside] - 1) / double($last - $first)}]
}

proc measure::count_between {crossings ta tb} {
    numbers count_between crossings $crossings 0
    number count_between ta $ta
    number count_between tb $tb
    if {$tb <= $ta} {
        fail count_between "window end $tb is not after its start $ta"
    }
    set count 0
    foreach t $crossings {
        if {$t >= $ta && $t < $tb} {
            incr count
        }
    }
    return $count
}

# phase and lock

# offset from a time to the nearest entry of a sorted, non-empty list of times
proc measure::nearest_offset {sorted time} {
    set below [lsearch -sorted -real -bisect $sorted $time]
    set last [expr {[llength $sorted] - 1}]
    set nearest {}
    foreach index [list $below [expr {$below + 1}]] {
        if {$index < 0 || $index > $last} {
            continue
        }
        set offset [expr {[lindex $sorted $index] - $time}]
        if {$nearest eq {} || abs($offset) < abs($nearest)} {
            set nearest $offset
        }
    }
    return $nearest
}

proc measure::phase_errors {osc_crossings ref_edges period} {
    numbers phase_errors "oscillator crossings" $osc_crossings
    numbers phase_errors "reference edges" $ref_edges
    number phase_errors period $period
    if {$period <= 0} {
        fail phase_errors "period must be positive, got $period"
    }
    set sorted [lsort -real $osc_crossings]

    set result {}
    foreach edge $ref_edges {
        set nearest [nearest_offset $sorted $edge]
        if {abs($nearest) > $period} {
            fail phase_errors "no oscillator crossing within $period s of the reference edge at $edge"
        }
        set wrapped [expr {$nearest - $period * round($nearest / double($period))}]
        if {$wrapped <= -$period / 2.0} {
            set wrapped [expr {$wrapped + $period}]
        }
        lappend result $wrapped
    }
    return $result
}

proc measure::settled {errors tolerance count} {
    numbers settled errors $errors
    number settled tolerance $tolerance
    if {$tolerance < 0} {
        fail settled "tolerance must not be negative, got $tolerance"
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail settled "count must be a positive integer, got \"$count\""
    }
    if {[llength $errors] < $count} {
        return 0
    }
    set tail [lrange $errors end-[expr {$count - 1}] end]
    set mean [expr {[tcl::mathop::+ {*}$tail] / double($count)}]
    foreach value $tail {
        if {abs($value - $mean) > $tolerance} {
            return 0
        }
    }
    return 1
}

# a correction has the right sign when the error moves toward the lock point, even past it
proc measure::first_correction {errors} {
    numbers first_correction errors $errors 2
    lassign $errors e0 e1
    if {$e0 == 0} {
        fail first_correction "first error is zero, so no correction can be judged"
    }
    set move [expr {$e0 - $e1}]
    if {$move != 0 && ($move > 0) == ($e0 > 0)} {
        return 1
    }
    return -1
}

# power and limits

proc measure::average_power {times volts amps t0 t1} {
    numbers average_power times $times 2
    numbers average_power volts $volts 2
    numbers average_power amps $amps 2
    number average_power t0 $t0
    number average_power t1 $t1
    set length [llength $times]
    if {[llength $volts] != $length || [llength $amps] != $length} {
        fail average_power "times, volts and amps have [llength $times], [llength $volts] and [llength $amps] points"
    }
    ascending average_power times $times
    if {$t1 <= $t0} {
        fail average_power "window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        fail average_power "window \[$t0, $t1\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }

    # i(vsource) is negative while the source delivers, so -v*i is delivered power
    set power {}
    foreach v $volts i $amps {
        lappend power [expr {-$v * $i}]
    }

    # trapezoids clipped to the window
    set energy 0.0
    for {set k 1} {$k < $length} {incr k} {
        set ta [lindex $times [expr {$k - 1}]]
        set tb [lindex $times $k]
        if {$tb <= $t0 || $ta >= $t1 || $tb == $ta} {
            continue
        }
        set pa [lindex $power [expr {$k - 1}]]
        set pb [lindex $power $k]
        set slope [expr {($pb - $pa) / double($tb - $ta)}]
        set start [expr {max($ta, $t0)}]
        set end [expr {min($tb, $t1)}]
        set p_start [expr {$pa + $slope * ($start - $ta)}]
        set p_end [expr {$pa + $slope * ($end - $ta)}]
        set energy [expr {$energy + 0.5 * ($p_start + $p_end) * ($end - $start)}]
    }
    return [expr {$energy / double($t1 - $t0)}]
}

proc measure::worst {values kind} {
    numbers worst values $values
    switch -- $kind {
        max {return [tcl::mathfunc::max {*}$values]}
        min {return [tcl::mathfunc::min {*}$values]}
        default {fail worst "kind must be max or min, got \"$kind\""}
    }
}
