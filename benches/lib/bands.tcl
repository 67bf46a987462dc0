source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bands {
    variable settings [dict create \
        dir . header {} netlist {} osc {} vcc 2.5 vdd 1.2 jobs 1 \
        settle_periods 10 step_periods 1 bit_on_periods 2 swap_periods 4 window_periods 1 window_cycles 16 steps_per_cycle 50 \
        code_edge 80e-12 tune_ramp 300e-12 code_delay 10e-12 \
        f_nominal 12.8e9 f_ref 400e6 tolerance 0.02 drift_rate 3e6]
}

proc bands::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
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
    set shift [expr {[measure::frequency $rising $t_mid $t_end] - [measure::frequency $rising $t_skip $t_mid]}]
    return [dict create freq_ghz [expr {$frequency * 1e-9}] amplitude_v $a2 change $change shift_mhz [expr {$shift * 1e-6}]]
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

# figures of one point from its span of a chain, whose columns are ep-en,
# the state nodes and the peak nodes, or an error when it has not settled
proc bands::point_result {devices constants state_nodes peak_nodes wave start end} {
    variable settings
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set count [llength $state_nodes]
    if {[llength $columns] != 1 + $count + [llength $peak_nodes]} {
        error "[llength $columns] columns for the reference, $count state nodes and [llength $peak_nodes] peak nodes"
    }
    set window [expr {($end - $start) / 2.0}]
    set reference [lindex $columns 0]
    set result [settled $times $reference $start $window [dict get $settings window_cycles] [dict get $settings tolerance]]
    lassign [drift $times $reference [lrange $columns 1 $count] $state_nodes $start $window] move node
    if {$move > [dict get $settings drift_rate] * $window} {
        error [format "%s moved %.1f mV between the windows" $node [expr {1000 * $move}]]
    }
    dict set result drift_v $move
    dict set result drift_node $node
    dict set result peaks [peaks $devices $constants $peak_nodes $times [lrange $columns [expr {1 + $count}] end] $start]
    return $result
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

# level of every code node at one point, in the order of the sources
proc bands::code_levels {coarse mid vtune} {
    variable settings
    code_check $coarse $mid $vtune
    set vdd [dict get $settings vdd]
    set levels [dict create vtune $vtune]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set levels "coarse\[$bit\]" [expr {($coarse >> $bit) & 1 ? $vdd : 0}]
    }
    for {set unit 63} {$unit >= 0} {incr unit -1} {
        dict set levels "mid_n\[$unit\]" [expr {$unit < $mid ? 0 : $vdd}]
    }
    return $levels
}

proc bands::source_name {node} {
    if {[regexp {^coarse\[(\d+)\]$} $node -> bit]} {
        return vc$bit
    }
    if {[regexp {^mid_n\[(\d+)\]$} $node -> unit]} {
        return vm$unit
    }
    return $node
}

# code and vtune sources that step from point to point at the times of the schedule
proc bands::code_sources {points schedule} {
    variable settings
    if {[llength $points] == 0} {
        error "no points"
    }
    if {[llength $schedule] != [llength $points]} {
        error "[llength $schedule] scheduled steps for [llength $points] points"
    }
    set edge [dict get $settings code_edge]
    set ramp [dict get $settings tune_ramp]
    if {[dict get $settings code_delay] + max($edge, $ramp) >= 1.0 / [dict get $settings f_ref]} {
        error "code edge and vtune ramp must end within the reference period after a step"
    }
    set levels [lmap point $points {code_levels {*}$point}]
    set lines {}
    foreach node [dict keys [lindex $levels 0]] {
        set values [lmap level $levels {dict get $level $node}]
        set name [source_name $node]
        if {[llength [lsort -unique -real $values]] == 1} {
            lappend lines "$name $node 0 [lindex $values 0]"
            continue
        }
        set rise [expr {$node eq "vtune" ? $ramp : $edge}]
        set pwl [list 0 [lindex $values 0]]
        foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] timing [lrange $schedule 1 end] {
            if {$value == $previous} continue
            set time [lindex $timing 0]
            lappend pwl [format %.6g $time] $previous [format %.6g [expr {$time + $rise}]] $value
        }
        lappend lines "$name $node 0 pwl([join $pwl])"
    }
    return $lines
}

# supplies, code sources, bias, oscillator and its loads
proc bands::circuit {subckts sources} {
    variable settings
    set vcc [dict get $settings vcc]
    set vdd [dict get $settings vdd]
    set f_ref [dict get $settings f_ref]
    set lines {}
    foreach key {header netlist osc} {
        if {[dict get $settings $key] ne {}} {
            lappend lines ".include [dict get $settings $key]"
        }
    }
    lappend lines "vcc vcc 0 $vcc" "vdd vdd 0 $vdd" {*}$sources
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

# Nodes of the large cap_cmim outside the banks hold the slow states that
# the drift check watches. The limit of 30 um2 takes in the amplitude
# detector's hold and input nodes.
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

# {step start end} of each point of a run: its codes step at step (none for
# the first point of the root run), and its two windows run from start to end.
# Every step falls just after a reference edge and every window spans whole
# reference periods, so that each window counts the same sampler kicks.
proc bands::schedule {begin holds} {
    variable settings
    if {[llength $holds] == 0} {
        error "no points"
    }
    set period [expr {1.0 / [dict get $settings f_ref]}]
    set windows [expr {2 * [dict get $settings window_periods]}]
    set boundary [number $begin "start of the run"]
    set result {}
    foreach hold $holds {
        if {![string is integer -strict $hold] || $hold < 1} {
            error "hold must be a positive number of reference periods: '$hold'"
        }
        set step [expr {$boundary > 0 ? $boundary + [dict get $settings code_delay] : {}}]
        set start [expr {$boundary + $hold * $period}]
        set end [expr {$start + $windows * $period}]
        lappend result [list $step $start $end]
        set boundary $end
    }
    return $result
}

# Reference periods between a step and the first window. Every coarse bit
# holds one period more for each bit of weight, since the swing takes longer
# to recover from a larger step. A bit that turns on holds one period more
# again, because it comes in as its switch nodes discharge through their
# 20 kohm. A step in vtune or in many mid units takes the long hold.
proc bands::hold_periods {from to} {
    variable settings
    lassign $from coarse mid vtune
    code_check $coarse $mid $vtune
    lassign $to next_coarse next_mid next_vtune
    code_check $next_coarse $next_mid $next_vtune
    set flips [expr {$coarse ^ $next_coarse}]
    if {$next_vtune != $vtune} {
        return [dict get $settings swap_periods]
    }
    if {$flips == 0 && abs($mid - $next_mid) == 1} {
        return [dict get $settings step_periods]
    }
    if {$mid != $next_mid || $flips == 0 || ($flips & ($flips - 1))} {
        return [dict get $settings swap_periods]
    }
    set bit 0
    while {(1 << $bit) != $flips} {
        incr bit
    }
    if {$next_coarse & $flips} {
        return [expr {[dict get $settings bit_on_periods] + $bit}]
    }
    return [expr {[dict get $settings step_periods] + $bit}]
}

# timing of the root run (settling and its first point) and of each chain that continues from it
proc bands::timing {root chains} {
    variable settings
    set root_timing [schedule 0 [list [dict get $settings settle_periods]]]
    set begin [lindex $root_timing 0 2]
    set result [list $root_timing]
    foreach chain $chains {
        set holds {}
        set previous $root
        foreach point $chain {
            lappend holds [hold_periods $previous $point]
            set previous $point
        }
        lappend result [schedule $begin $holds]
    }
    return $result
}

# The circuit of one run, with the codes of its points. It carries no .option
# line: a snapshot saved with KLU or rshunt crashes ngspice 45 when it is
# loaded, so the runs use the default solver with no shunt.
proc bands::circuit_file {subckts points schedule state_nodes peak_nodes stop} {
    variable settings
    set period [expr {1.0 / [dict get $settings f_nominal]}]
    set step [expr {$period / [dict get $settings steps_per_cycle]}]
    set first [lindex $schedule 0 1]
    set lines [list "oscillator bands from [join [lindex $points 0]] to [join [lindex $points end]]"]
    lappend lines {*}[circuit $subckts [code_sources $points $schedule]]

    # 20 mV between the bases starts the oscillation from a balanced operating point
    set centre [expr {0.793 * [dict get $settings vcc]}]
    lappend lines [format ".ic v(xosc.bp)=%.4f v(xosc.bn)=%.4f" [expr {$centre + 0.01}] [expr {$centre - 0.01}]]

    set nodes [lsort -unique [concat ep en $state_nodes $peak_nodes]]
    for {set index 0} {$index < [llength $nodes]} {incr index 8} {
        lappend lines ".save [join [lmap node [lrange $nodes $index [expr {$index + 7}]] {format v(%s) $node}]]"
    }
    lappend lines [format ".tran %.6g %.6g %.6g %.6g" $step $stop [expr {max(0.0, $first - $period)}] $step] ".end"
    return [join $lines \n]\n
}

proc bands::write_commands {name state_nodes peak_nodes} {
    return [list "set wr_singlescale" "set numdgt=6" \
        "wrdata $name.txt v(ep)-v(en) [join [lmap node [concat $state_nodes $peak_nodes] {format {"%s"} $node}]]"]
}

# The root run settles from the operating point, measures its own point and
# saves a snapshot that every chain loads, so that no chain starts cold.
proc bands::root_commands {name end state_nodes peak_nodes} {
    set lines [list "set num_threads=1" "source $name.cir" [format "stop when time > %.6g" $end] "run"]
    lappend lines {*}[write_commands $name $state_nodes $peak_nodes] "snsave $name.snap" "rusage totalcputime" "quit"
    return [join $lines \n]\n
}

# A snapshot keeps the time step and stop time of the run that saved it, and
# takes the sources of the circuit that loads it.
proc bands::chain_commands {name root end state_nodes peak_nodes} {
    set lines [list "set num_threads=1" "snload $name.cir $root.snap" [format "stop when time > %.6g" $end] "resume"]
    lappend lines {*}[write_commands $name $state_nodes $peak_nodes] "rusage totalcputime" "quit"
    return [join $lines \n]\n
}

# columns of a wr_singlescale file inside each of the ascending spans {t0 t1},
# with one sample before and after each span, as {time values} dicts
proc bands::read_spans {path count spans} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "vector count must be a positive integer: '$count'"
    }
    if {[llength $spans] == 0} {
        error "no spans"
    }
    set previous_end -Inf
    foreach span $spans {
        lassign $span t0 t1
        if {!($t0 > $previous_end && $t1 > $t0)} {
            error "spans must ascend without overlap: '$spans'"
        }
        set previous_end $t1
    }
    set width [expr {$count + 1}]
    set handle [open $path]
    set result {}
    set index 0
    set rows {}
    set before {}
    set last -Inf
    set line_number 0
    try {
        while {$index < [llength $spans] && [gets $handle line] >= 0} {
            incr line_number
            set line [string trim $line]
            if {$line eq {} || [string index $line 0] eq "#"} continue
            if {[catch {llength $line} fields] || $fields != $width} {
                error "$path line $line_number: not $width numbers"
            }
            set time [lindex $line 0]
            if {![measure::is_number $time] || $time < $last} {
                error "$path line $line_number: time '$time' is not a number after $last"
            }
            set last $time
            while {$index < [llength $spans]} {
                lassign [lindex $spans $index] t0 t1
                if {$time < $t0} {
                    set before $line
                    break
                }
                if {$rows eq {} && $before ne {}} {
                    lappend rows $before
                }
                lappend rows $line
                if {$time <= $t1} break
                lappend result [span_columns $path $rows $count]
                set rows {}
                set before $line
                incr index
            }
        }
    } finally {
        close $handle
    }
    if {$index < [llength $spans]} {
        error "$path ends at $last s, before the span \[[join [lindex $spans $index] {, }]\] is complete"
    }
    return $result
}

proc bands::span_columns {path rows count} {
    set times {}
    set values [lrepeat $count {}]
    foreach row $rows {
        foreach field $row {
            if {![measure::is_number $field]} {
                error "$path: not a number: '$field'"
            }
        }
        lappend times [lindex $row 0]
        for {set column 0} {$column < $count} {incr column} {
            lset values $column end+1 [lindex $row [expr {$column + 1}]]
        }
    }
    return [dict create time $times values $values]
}

# ngspice prints its elapsed time for rusage totalcputime
proc bands::run_seconds {log} {
    if {![regexp {Total elapsed time \(seconds\) = (\S+)} $log -> seconds]} {
        error "no run time in the log"
    }
    return [number $seconds "run time"]
}

# a run that ngspice stopped for its time step is run again with finer steps
proc bands::step_failure {log} {
    return [regexp -nocase {timestep too small} $log]
}

# place of a coarse code in the Gray sequence, in which neighbours differ in one bit
proc bands::gray_rank {code} {
    if {![string is integer -strict $code] || $code < 0} {
        error "code must be a non-negative integer: '$code'"
    }
    set rank $code
    for {set shift [expr {$code >> 1}]} {$shift} {set shift [expr {$shift >> 1}]} {
        set rank [expr {$rank ^ $shift}]
    }
    return $rank
}

# The root point and the chains that continue from its snapshot. The upper
# band ends (mid below 32, vtune not 0.6 V) form one chain, followed by the mid
# steps at vtune 0.6 V, and the lower band ends the other. Each chain takes
# the coarse codes in reverse Gray order from code 8, so every step flips one
# bit and the eight-unit bit, the slowest to come in, never turns on.
proc bands::plan {points} {
    set upper {}
    set lower {}
    foreach point $points {
        lassign $point coarse mid vtune
        code_check $coarse $mid $vtune
        set rank [expr {15 - [gray_rank $coarse]}]
        if {$vtune == 0.6} {
            lappend upper [list [list 1 [expr {$mid < 32 ? $mid : 128 - $mid}] $rank] $point]
        } elseif {$mid < 32} {
            lappend upper [list [list 0 $rank $mid] $point]
        } else {
            lappend lower [list [list 0 $rank $mid] $point]
        }
    }
    if {[llength $upper] + [llength $lower] == 0} {
        error "no points"
    }
    set chains {}
    foreach group [list $upper $lower] {
        if {[llength $group]} {
            lappend chains [lmap entry [lsort -dictionary -index 0 $group] {lindex $entry 1}]
        }
    }
    set root [lindex $chains 0 0]
    lset chains 0 [lrange [lindex $chains 0] 1 end]
    if {[llength [lindex $chains 0]] == 0} {
        set chains [lrange $chains 1 end]
    }
    return [list $root $chains]
}

# runs

proc bands::check_log {name log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector|bad v\(\) syntax|unable to} $line]} {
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
                set channel [open "|ngspice -p < $name.cmd 2>@1" r]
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
