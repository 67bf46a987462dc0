source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bands {
    variable settings [dict create \
        dir . header {} netlist {} osc {} vcc 2.5 vdd 1.2 jobs 4 \
        settle_cycles 320 skip_cycles 4 window_cycles 16 steps_per_cycle 50 \
        settle_window_cycles 32 settle_runs 8 point_runs 3 \
        f_nominal 12.8e9 f_low 11.0e9 f_ref 400e6 tolerance 0.02 drift_rate 3e6]
}

proc bands::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# value printed by ngspice as "name = number"
proc bands::value_of {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq {}} {
        error "no value for $name"
    }
    return [number $found $name]
}

# band arithmetic

# each band is {code low high} in GHz; returns {fmin fmax}
proc bands::range {bandlist} {
    if {[llength $bandlist] == 0} {
        error "no bands"
    }
    set fmin {}
    set fmax {}
    foreach band $bandlist {
        if {[llength $band] != 3} {
            error "band needs code, low and high: '$band'"
        }
        lassign $band code low high
        set low [number $low "low end of band $code"]
        set high [number $high "high end of band $code"]
        if {$low >= $high} {
            error "band $code has its low end at or above its high end"
        }
        if {$fmin eq {} || $low < $fmin} {
            set fmin $low
        }
        if {$fmax eq {} || $high > $fmax} {
            set fmax $high
        }
    }
    return [list $fmin $fmax]
}

# least overlap of adjacent bands in band steps; a step is the mean shift of the two band ends
proc bands::overlap_steps {bandlist} {
    range $bandlist
    if {[llength $bandlist] < 2} {
        error "overlap needs at least two bands"
    }
    set sorted [lsort -real -index 1 $bandlist]
    set worst {}
    for {set i 0} {$i < [llength $sorted] - 1} {incr i} {
        lassign [lindex $sorted $i] lower_code lower_low lower_high
        lassign [lindex $sorted [expr {$i + 1}]] upper_code upper_low upper_high
        set step [expr {(($upper_low - $lower_low) + ($upper_high - $lower_high)) / 2.0}]
        if {$step <= 0} {
            error "bands $lower_code and $upper_code do not step up in frequency"
        }
        set overlap [expr {($lower_high - $upper_low) / $step}]
        if {$worst eq {} || $overlap < $worst} {
            set worst $overlap
        }
    }
    return $worst
}

proc bands::largest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst {}
    foreach value $values {
        set value [number $value "value"]
        if {$worst eq {} || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# frequency change per unit between two codes, in MHz from GHz
proc bands::unit_step {f_first f_second units} {
    set f_first [number $f_first "first frequency"]
    set f_second [number $f_second "second frequency"]
    if {![string is integer -strict $units] || $units <= 0} {
        error "unit count must be a positive integer: '$units'"
    }
    return [expr {abs($f_first - $f_second) * 1000.0 / $units}]
}

# netlists

# subcircuits as name -> {ports lines}, lower case as ngspice has them
proc bands::read_subckts {text} {
    set joined {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing before it"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set subckts [dict create]
    set current {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne {}} {
                    error "subcircuit $current has no .ends"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                dict set subckts $current [dict create ports $ports lines {}]
            }
            .ends {
                if {$current eq {}} {
                    error ".ends without .subckt"
                }
                set current {}
            }
            default {
                if {$current ne {}} {
                    dict with subckts $current {
                        lappend lines $words
                    }
                }
            }
        }
    }
    if {$current ne {}} {
        error "subcircuit $current has no .ends"
    }
    return $subckts
}

# leaf devices below one instance as {path model nets params}, nets named as ngspice names them
proc bands::flatten {subckts name path nets} {
    if {![dict exists $subckts $name]} {
        error "no subcircuit $name"
    }
    set ports [dict get $subckts $name ports]
    if {[llength $ports] != [llength $nets]} {
        error "$path has [llength $nets] nets for the [llength $ports] ports of $name"
    }
    set map [dict create 0 0]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach words [dict get $subckts $name lines] {
        set instance [lindex $words 0]
        set kind [string index $instance 0]
        if {$kind in {r c l}} {
            set local {}
            foreach node [lrange $words 1 2] {
                if {[dict exists $map $node]} {
                    lappend local [dict get $map $node]
                } else {
                    lappend local $path.$node
                }
            }
            lappend devices [list $path.$instance [dict get {r resistor c capacitor l inductor} $kind] $local]
            continue
        }
        if {$kind ne "x"} {
            continue
        }
        set terms {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend params {*}[split $word =]
            } elseif {[llength $params] == 0} {
                lappend terms $word
            }
        }
        set model [lindex $terms end]
        set local {}
        foreach node [lrange $terms 0 end-1] {
            if {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } else {
                lappend local $path.$node
            }
        }
        if {[dict exists $subckts $model]} {
            lappend devices {*}[flatten $subckts $model $path.$instance $local]
        } else {
            lappend devices [list $path.$instance $model $local $params]
        }
    }
    return $devices
}

# stress pairs
proc bands::stress_pairs {devices} {
    set vce {}
    set bc {}
    set lv {}
    foreach device $devices {
        lassign $device path model nets
        if {[string match npn13g2* $model]} {
            if {[llength $nets] < 3} {
                error "$path has [llength $nets] terminals, expected at least 3"
            }
            lassign $nets collector base emitter
            lappend vce [list $collector $emitter]
            lappend bc [list $base $collector]
        } elseif {[string match sg13_lv_* $model]} {
            if {[llength $nets] != 4} {
                error "$path has [llength $nets] terminals, expected 4"
            }
            for {set i 0} {$i < 4} {incr i} {
                for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                    set a [lindex $nets $i]
                    set b [lindex $nets $j]
                    if {$a ne $b} {
                        lappend lv [lsort [list $a $b]]
                    }
                }
            }
        }
    }
    return [dict create vce [lsort -unique $vce] bcf [lsort -unique $bc] lv [lsort -unique $lv]]
}

proc bands::probe {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# vector name in .control, quoted for bus brackets
proc bands::vector {node} {
    return "\"$node\""
}

# nodes of the stress pairs not held by a source
proc bands::peak_nodes {devices constants} {
    set pairs [stress_pairs $devices]
    if {[llength [dict get $pairs vce]] == 0} {
        error "no npn13G2 in the oscillator"
    }
    if {[llength [dict get $pairs lv]] == 0} {
        error "no sg13_lv device in the oscillator"
    }
    set nodes {}
    dict for {kind list} $pairs {
        foreach pair $list {
            foreach node $pair {
                if {$node ne "0" && ![dict exists $constants $node]} {
                    lappend nodes $node
                }
            }
        }
    }
    return [lsort -unique $nodes]
}

# peaks from the samples at or after from: vce, bcf (negative while never forward), lv, and the pair of each
proc bands::peaks {devices constants nodes times columns from} {
    if {[llength $nodes] != [llength $columns]} {
        error "[llength $columns] columns for [llength $nodes] nodes"
    }
    measure::numbers peaks times $times 2
    set first -1
    set index 0
    foreach t $times {
        if {$t >= $from} {
            set first $index
            break
        }
        incr index
    }
    if {$first < 0} {
        error "no sample after $from s"
    }
    dict set constants 0 0.0
    set wave [dict create]
    foreach node $nodes column $columns {
        if {[llength $column] != [llength $times]} {
            error "node $node has [llength $column] samples for [llength $times] times"
        }
        set column [lrange $column $first end]
        measure::numbers peaks $node $column
        dict set wave $node $column
    }
    set result [dict create]
    dict for {kind list} [stress_pairs $devices] {
        foreach pair $list {
            lassign $pair a b
            set ends {}
            foreach node $pair {
                if {[dict exists $constants $node]} {
                    lappend ends [list [dict get $constants $node]]
                } elseif {[dict exists $wave $node]} {
                    lappend ends [dict get $wave $node]
                } else {
                    error "no waveform for $node"
                }
            }
            lassign $ends va vb
            if {[llength $va] == 1} {
                set most [expr {$va - [tcl::mathfunc::min {*}$vb]}]
                set least [expr {$va - [tcl::mathfunc::max {*}$vb]}]
            } elseif {[llength $vb] == 1} {
                set most [expr {[tcl::mathfunc::max {*}$va] - $vb}]
                set least [expr {[tcl::mathfunc::min {*}$va] - $vb}]
            } else {
                set differences [lmap x $va y $vb {expr {$x - $y}}]
                set most [tcl::mathfunc::max {*}$differences]
                set least [tcl::mathfunc::min {*}$differences]
            }
            set value [expr {$kind eq "lv" ? max($most, -$least) : $most}]
            if {![dict exists $result $kind] || $value > [dict get $result $kind]} {
                dict set result $kind $value
                dict set result ${kind}_pair $pair
            }
        }
    }
    return $result
}

# waveforms

# index of the largest sample in [t0, t1]
proc bands::peak_index {times values t0 t1} {
    measure::numbers peak_index times $times 2
    measure::numbers peak_index values $values 2
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set best -1
    set best_value {}
    set index 0
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1 && ($best_value eq {} || $v > $best_value)} {
            set best $index
            set best_value $v
        }
        incr index
    }
    if {$best < 0} {
        error "no sample in \[$t0, $t1\]"
    }
    return $best
}

# half the peak-to-peak differential voltage in [t0, t1]
proc bands::amplitude {times values t0 t1} {
    measure::numbers amplitude times $times 2
    measure::numbers amplitude values $values 2
    set high {}
    set low {}
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} continue
        if {$high eq {} || $v > $high} {set high $v}
        if {$low eq {} || $v < $low} {set low $v}
    }
    if {$high eq {} || $high == $low} {
        error "no swing in \[$t0, $t1\]"
    }
    return [expr {($high - $low) / 2.0}]
}

# frequency and settled amplitude over two equal windows after t_skip
proc bands::settled {times values t_skip t_window cycles tolerance} {
    set t_mid [expr {$t_skip + $t_window}]
    set t_end [expr {$t_skip + 2 * $t_window}]
    if {[lindex $times end] < $t_end * (1 - 1e-9)} {
        error "run ends at [lindex $times end] s, before the second window ends at $t_end s"
    }
    set rising [measure::crossings $times $values 0 rise]
    set first [measure::count_between $rising $t_skip $t_mid]
    set second [measure::count_between $rising $t_mid $t_end]
    if {$first < $cycles || $second < $cycles} {
        error "does not sustain: $first and $second cycles in windows that need $cycles"
    }
    set a1 [amplitude $times $values $t_skip $t_mid]
    set a2 [amplitude $times $values $t_mid $t_end]
    set change [expr {abs($a2 - $a1) / $a1}]
    if {$change > $tolerance} {
        error [format "amplitude not settled: %.4f V then %.4f V (%.1f%%)" $a1 $a2 [expr {100 * $change}]]
    }
    set frequency [measure::frequency $rising $t_skip $t_end]
    return [dict create freq_ghz [expr {$frequency * 1e-9}] amplitude_v $a2 change $change]
}

# decks

proc bands::configure {args} {
    variable settings
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $settings $key]} {
            error "unknown setting '$key'"
        }
        dict set settings $key $value
    }
    return $settings
}

proc bands::code_check {coarse mid vtune} {
    if {![string is integer -strict $coarse] || $coarse < 0 || $coarse > 15} {
        error "coarse code must be 0 to 15: '$coarse'"
    }
    if {![string is integer -strict $mid] || $mid < 0 || $mid > 64} {
        error "mid code must be 0 to 64: '$mid'"
    }
    set vtune [number $vtune "vtune"]
    if {$vtune < 0 || $vtune > 1.2} {
        error "vtune out of 0 to 1.2 V: '$vtune'"
    }
}

proc bands::bus {name width} {
    set pins {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins "$name\[$bit\]"
    }
    return $pins
}

# bias or emitter load wired by pin name from its own .subckt line
proc bands::load_line {subckts cell instance} {
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell for the oscillator bench"
    }
    set nets {}
    foreach port [dict get $subckts $cell ports] {
        switch -- $port {
            vss {lappend nets 0}
            default {lappend nets $port}
        }
    }
    return "$instance [join $nets] $cell"
}

# supplies, codes, bias, oscillator and its loads
proc bands::circuit {subckts coarse mid vtune} {
    variable settings
    code_check $coarse $mid $vtune
    set vcc [dict get $settings vcc]
    set vdd [dict get $settings vdd]
    set f_ref [dict get $settings f_ref]
    set lines {}
    foreach key {header netlist osc} {
        if {[dict get $settings $key] ne {}} {
            lappend lines ".include [dict get $settings $key]"
        }
    }
    lappend lines "vcc vcc 0 $vcc" "vdd vdd 0 $vdd" "vtune vtune 0 $vtune"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vc$bit coarse\[$bit\] 0 [expr {($coarse >> $bit) & 1 ? $vdd : 0}]"
    }
    for {set unit 63} {$unit >= 0} {incr unit -1} {
        lappend lines "vm$unit mid_n\[$unit\] 0 [expr {$unit < $mid ? 0 : $vdd}]"
    }
    lappend lines [load_line $subckts bias xbias]
    lappend lines "xosc vcc vdd 0 ep en vtune [join [bus coarse 4]] [join [bus mid_n 64]] v_amp v_half vb_tail osc"

    # reference through 50 ohm with 80 ps 10-90% edges, for the sampler clocks
    set period [expr {1.0 / $f_ref}]
    set high [expr {$period / 2.0 - 100e-12}]
    lappend lines [format "vrefsource refsource 0 pulse(0 %s 0 100p 100p %.6g %.6g)" $vdd $high $period]
    lappend lines "rrefsource refsource ref 50"
    lappend lines [load_line $subckts ref_buffer xref]
    lappend lines [load_line $subckts sampler xsampler]
    lappend lines [load_line $subckts iq_divider xdivider]
    return $lines
}

proc bands::timing {} {
    variable settings
    set period [expr {1.0 / [dict get $settings f_nominal]}]
    set step [expr {$period / [dict get $settings steps_per_cycle]}]
    set skip [expr {[dict get $settings skip_cycles] * $period}]
    set window [expr {[dict get $settings window_cycles] / double([dict get $settings f_low])}]
    return [list $period $step $skip $window]
}

# ngspice name of the coil inductor that ends on a base
proc bands::coil_inductor {devices base} {
    foreach device $devices {
        lassign $device path model nets
        if {$model eq "inductor" && $base in $nets} {
            return [list l.$path [expr {[lindex $nets 0] eq $base ? 1 : -1}]]
        }
    }
    error "no inductor ends on $base"
}

# Only the nodes of large cap_cmim hold slow states. An .ic on every node
# over-constrains the operating point and it fails, so the rest is left to it.
# The limit of 30 um2 takes in the detector's hold and input nodes, without
# which every restart lifts the swing by about 3%.
proc bands::slow_nodes {devices skipped {min_area 30e-12}} {
    set nodes {}
    foreach device $devices {
        lassign $device path model nets params
        if {$model ne "cap_cmim"} continue
        set inside 0
        foreach prefix $skipped {
            if {[string match $prefix* $path]} {
                set inside 1
            }
        }
        if {$inside} continue
        if {![dict exists $params w] || ![dict exists $params l]} {
            error "$path has no w and l"
        }
        set area [expr {[number [string map {u e-6} [dict get $params w]] "w of $path"]
            * [number [string map {u e-6} [dict get $params l]] "l of $path"]}]
        if {$area < $min_area} continue
        foreach net $nets {
            if {$net ni {0 vcc vdd}} {
                lappend nodes $net
            }
        }
    }
    return [lsort -unique $nodes]
}

# settling run; its 20 mV .ic on the bases calibrates the coil resistance for start_state
proc bands::settle_deck {subckts nodes coil coarse mid vtune name} {
    variable settings
    lassign [timing] period step
    lassign $coil inductor sign
    set stop [expr {[dict get $settings settle_cycles] * $period}]
    set lines [list "oscillator settling run at coarse $coarse mid $mid vtune $vtune"]
    lappend lines {*}[circuit $subckts $coarse $mid $vtune]
    set centre [expr {0.793 * [dict get $settings vcc]}]
    lappend lines [format ".ic v(xosc.bp)=%.4f v(xosc.bn)=%.4f" [expr {$centre + 0.01}] [expr {$centre - 0.01}]]
    # KLU alone loses the operating point of the core at -40 and 125 C, and a 1 Tohm shunt on every node restores it
    lappend lines ".option method=trap klu rshunt=1e12"
    lappend lines [format ".tran %.6g %.6g 0 %.6g" $step $stop $step]
    lappend lines ".control" "set num_threads=1" "run" \
        "let coil_current = $sign * $inductor#branch" \
        "let coil_start = coil_current\[0\]" \
        "echo \"coil_start = \$&coil_start\"" \
        "linearize" \
        "let coil_current = $sign * $inductor#branch" \
        "wrdata $name.txt coil_current xosc.bp xosc.bn [join [lmap node $nodes {vector $node}]]" ".endc" ".end"
    return [join $lines \n]\n
}

# band point from a start state; it writes ep-en, the coil current, the bases, the state nodes and the peak nodes
proc bands::point_deck {subckts start coarse mid vtune coil state_nodes peak_nodes name {window_cycles {}}} {
    variable settings
    lassign [timing] period step skip window
    if {$window_cycles ne {}} {
        set window [expr {$window_cycles / double([dict get $settings f_low])}]
    }
    lassign $coil inductor sign
    set stop [expr {$skip + 2 * $window + $period}]
    set lines [list "oscillator band point coarse $coarse mid $mid vtune $vtune"]
    lappend lines {*}[circuit $subckts $coarse $mid $vtune]
    set ics {}
    dict for {node value} $start {
        lappend ics [format "v(%s)=%.5f" $node $value]
    }
    if {[llength $ics] == 0} {
        error "no start state"
    }
    foreach {a b c d} $ics {
        lappend lines ".ic [string trim "$a $b $c $d"]"
    }
    lappend lines ".option method=trap klu rshunt=1e12"
    lappend lines [format ".tran %.6g %.6g 0 %.6g" $step $stop $step]
    lappend lines ".control" "set num_threads=1" "run" "set wr_singlescale" \
        "let coil_current = $sign * $inductor#branch" \
        "wrdata $name.txt v(ep)-v(en) coil_current xosc.bp xosc.bn [join [lmap node [concat $state_nodes $peak_nodes] {vector $node}]]" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# coil resistance from the settling run, whose bases start 20 mV apart
proc bands::coil_resistance {log} {
    set start_current [value_of $log coil_start]
    if {$start_current <= 0} {
        error "coil current at the start is $start_current A, expected positive"
    }
    return [expr {0.02 / $start_current}]
}

# The state is taken at the largest coil current in the last two cycles,
# where the tank voltage crosses zero. The coil is a short at DC, so the
# bases are set apart by the voltage that drives that current through the
# coil resistance. Columns are the coil current, the bases, then the nodes.
proc bands::state_at_end {times columns nodes resistance} {
    if {[llength $columns] != [llength $nodes] + 3} {
        error "[llength $columns] columns for the coil, the bases and [llength $nodes] nodes"
    }
    set t1 [lindex $times end]
    lassign [timing] period
    set index [peak_index $times [lindex $columns 0] [expr {$t1 - 2 * $period}] $t1]
    set current [lindex $columns 0 $index]
    set centre [expr {([lindex $columns 1 $index] + [lindex $columns 2 $index]) / 2.0}]
    set state [dict create]
    foreach node $nodes column [lrange $columns 3 end] {
        dict set state $node [number [lindex $column $index] "$node at the end"]
    }
    dict set state xosc.bp [expr {$centre + $current * $resistance / 2.0}]
    dict set state xosc.bn [expr {$centre - $current * $resistance / 2.0}]
    return $state
}

proc bands::start_state {path log nodes} {
    set resistance [coil_resistance $log]
    set wave [measure::read_wrdata $path [expr {[llength $nodes] + 3}]]
    return [state_at_end [dict get $wave time] [dict get $wave values] $nodes $resistance]
}

# largest move of a node between two windows, each node sampled at the
# rising zero crossings of the reference, so a swinging node compares in phase
proc bands::drift {times reference columns nodes t_skip t_window} {
    if {[llength $columns] != [llength $nodes]} {
        error "[llength $columns] columns for [llength $nodes] nodes"
    }
    set t_mid [expr {$t_skip + $t_window}]
    set t_end [expr {$t_skip + 2 * $t_window}]
    set rising [measure::crossings $times $reference 0 rise]
    set worst 0.0
    set worst_node {}
    foreach node $nodes column $columns {
        if {[llength $column] != [llength $times]} {
            error "node $node has [llength $column] samples for [llength $times] times"
        }
        measure::numbers drift $node $column
        set sums {0.0 0.0}
        set counts {0 0}
        set index 1
        foreach t $rising {
            if {$t < $t_skip || $t >= $t_end} continue
            while {[lindex $times $index] < $t} {
                incr index
            }
            set ta [lindex $times [expr {$index - 1}]]
            set tb [lindex $times $index]
            set va [lindex $column [expr {$index - 1}]]
            set vb [lindex $column $index]
            set value [expr {$tb > $ta ? $va + ($vb - $va) * ($t - $ta) / ($tb - $ta) : $vb}]
            set half [expr {$t < $t_mid ? 0 : 1}]
            lset sums $half [expr {[lindex $sums $half] + $value}]
            lset counts $half [expr {[lindex $counts $half] + 1}]
        }
        if {[lindex $counts 0] == 0 || [lindex $counts 1] == 0} {
            error "no zero crossing in one of the windows"
        }
        set move [expr {abs([lindex $sums 1] / [lindex $counts 1] - [lindex $sums 0] / [lindex $counts 0])}]
        if {$worst_node eq {} || $move > $worst} {
            set worst $move
            set worst_node $node
        }
    }
    return [list $worst $worst_node]
}

# a run that ngspice stopped for its time step is run again with finer steps
proc bands::step_failure {log} {
    return [regexp -nocase {timestep too small} $log]
}

# place of a code between the top (0) and bottom (1) of the range, which orders the points; a coarse step is about 22 mid units, the vtune window 24
proc bands::tuning_fraction {coarse mid vtune} {
    code_check $coarse $mid $vtune
    set units [expr {22.0 * $coarse + $mid + 40.0 * (0.9 - $vtune)}]
    set fraction [expr {$units / (22.0 * 15 + 64 + 24)}]
    return [expr {min(1.0, max(0.0, $fraction))}]
}

# runs

proc bands::check_log {name log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector|bad v\(\) syntax} $line]} {
            error "$name: $line"
        }
    }
}

# pool of ngspice runs, name -> {status log}; done is called as each run ends
proc bands::run_all {names {done {}}} {
    variable settings
    variable pool
    set dir [dict get $settings dir]
    set jobs [dict get $settings jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a positive integer: '$jobs'"
    }
    set pool [dict create queue $names running 0 results {} done $done]
    set here [pwd]
    cd $dir
    try {
        while {[dict get $pool running] > 0 || [llength [dict get $pool queue]] > 0} {
            while {[dict get $pool running] < $jobs && [llength [dict get $pool queue]] > 0} {
                set name [lindex [dict get $pool queue] 0]
                dict set pool queue [lrange [dict get $pool queue] 1 end]
                set channel [open "|ngspice -b $name.sp 2>@1" r]
                fconfigure $channel -blocking 0
                fileevent $channel readable [list bands::collect $channel $name]
                dict set pool buffer,$name {}
                dict incr pool running
            }
            vwait bands::pool
        }
    } finally {
        cd $here
    }
    return [dict get $pool results]
}

proc bands::collect {channel name} {
    variable pool
    variable settings
    append text [read $channel]
    dict append pool buffer,$name $text
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [dict get $pool buffer,$name]
    set handle [open [file join [dict get $settings dir] $name.log] w]
    puts -nonewline $handle $log
    close $handle
    if {$status} {
        set status "ngspice failed: $message"
    } elseif {[catch {check_log $name $log} message]} {
        set status $message
    } else {
        set status ok
    }
    dict unset pool buffer,$name
    dict set pool results $name [list $status $log]
    set done [dict get $pool done]
    set verdict $status
    if {$done ne {}} {
        set verdict [{*}$done $name $status $log]
    }

    # one failed run already fails the bench, so the queue is dropped to save the cores
    if {$verdict ne "ok"} {
        dict set pool queue {}
    }
    dict incr pool running -1
}
