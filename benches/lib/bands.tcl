source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bands {
    variable settings [dict create \
        dir . vcc 2.5 vdd 1.2 jobs 2 \
        settle_periods 20 step_periods 4 bit_on_periods 4 swap_periods 6 window_periods 1 window_cycles 16 \
        steps_per_cycle 50 check_steps 200 code_edge 80e-12 tune_ramp 300e-12 code_delay 10e-12 \
        f_nominal 12.8e9 f_ref 400e6 tolerance 0.02]
}

proc bands::configure {args} {
    variable settings
    foreach {key value} $args {
        if {![dict exists $settings $key]} {
            error "unknown setting '$key'"
        }
        dict set settings $key $value
    }
    return $settings
}

proc bands::number {value what} {
    if {![measure::is_number $value]} {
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

# Trapezoidal integration at a fixed step h turns a phase advance of w h a
# step into 2 atan(w h / 2), so a frequency read from the run is low by about
# (w h)^2 / 12. This returns the frequency that the read one stands for.
proc bands::trap_corrected {frequency step} {
    set frequency [number $frequency "frequency"]
    set step [number $step "time step"]
    if {$frequency <= 0 || $step <= 0} {
        error "frequency and time step must be positive"
    }
    set x [expr {acos(-1) * $frequency * $step}]
    if {$x >= 0.5} {
        error "fewer than 6 steps a cycle"
    }
    return [expr {tan($x) / (acos(-1) * $step)}]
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

# a subcircuit under a new name, and every instance of it
proc bands::rename {subckts old new} {
    dict set subckts $new [dict get $subckts $old]
    dict unset subckts $old
    dict for {name body} $subckts {
        dict set subckts $name lines [lmap words [dict get $body lines] {lmap word $words {if {$word eq $old} {set new} {set word}}}]
    }
    return $subckts
}

proc bands::subckt_text {subckts name} {
    set lines [list ".subckt $name [join [dict get $subckts $name ports]]"]
    foreach words [dict get $subckts $name lines] {
        lappend lines [join $words]
    }
    lappend lines .ends
    return [join $lines \n]
}

# nets, model and parameters of an instance line
proc bands::instance {words subckts} {
    set terms {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend params {*}[split $word =]
        } elseif {[llength $params] == 0} {
            lappend terms $word
        }
    }
    return [list [lrange $terms 0 end-1] [lindex $terms end] $params]
}

# leaf devices below one instance as {path model nets}, nets named as ngspice names them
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
        if {[string index [lindex $words 0] 0] ne "x"} continue
        lassign [instance $words $subckts] terms model
        set local [lmap node $terms {if {[dict exists $map $node]} {dict get $map $node} {string cat $path . $node}}]
        if {[dict exists $subckts $model]} {
            lappend devices {*}[flatten $subckts $model $path.[lindex $words 0] $local]
        } else {
            lappend devices [list $path.[lindex $words 0] $model $local]
        }
    }
    return $devices
}

# Units of a bank that carry the same code at every point of a run are
# merged into one unit with m on each kit device. Unit lines are those that
# name [i]. A merge is exact only without mismatch.
proc bands::merge_units {subckts cell groups} {
    set size [dict create]
    foreach group $groups {
        if {[llength $group] == 0} {
            error "empty group of units"
        }
        foreach unit $group {
            dict set size $unit 0
        }
        dict set size [lindex $group 0] [llength $group]
    }
    set lines {}
    foreach words [dict get $subckts $cell lines] {
        if {![regexp {\[(\d+)\]} $words -> unit]} {
            lappend lines $words
            continue
        }
        if {![dict exists $size $unit]} {
            error "unit $unit of $cell is in no group"
        }
        set count [dict get $size $unit]
        if {$count == 0} continue
        set index [lsearch -glob $words m=*]
        if {$index < 0} {
            lappend words m=$count
        } else {
            set m [string range [lindex $words $index] 2 end]
            if {![string is integer -strict $m] || $m < 1} {
                error "m of [lindex $words 0] is not a positive integer: '$m'"
            }
            lset words $index m=[expr {$count * $m}]
        }
        lappend lines $words
    }
    dict set subckts $cell lines $lines
    return $subckts
}

# units of the mid bank grouped by their levels over every point
proc bands::unit_groups {points} {
    set groups [dict create]
    for {set unit 0} {$unit < 64} {incr unit} {
        set key [lmap point $points {dict get [code_levels {*}$point] "mid_n\[$unit\]"}]
        dict lappend groups $key $unit
    }
    return [dict values $groups]
}

# Devices that drive none of the nets that the bench uses are left out. A MOS
# drives through its drain and source, every other device through any pin.
# The first MOS of a branch that is left out stays as the load on its gate,
# so that the edges that the bench uses keep their timing.
proc bands::prune {subckts cell used {supplies {vdd vss vcc 0}}} {
    set needed [dict create]
    foreach net $used {
        if {$net ni $supplies} {
            dict set needed $net 1
        }
    }
    set lines [dict get $subckts $cell lines]
    set kept [lrepeat [llength $lines] 0]
    set changed 1
    while {$changed} {
        set changed 0
        set index 0
        foreach words $lines {
            if {![lindex $kept $index]} {
                lassign [instance $words $subckts] nets model
                set drives $nets
                if {[string match sg13_*mos $model]} {
                    set drives [lmap i {0 2} {lindex $nets $i}]
                }
                if {[llength [lmap net $drives {if {[dict exists $needed $net]} {set net} continue}]]} {
                    lset kept $index 1
                    set changed 1
                    foreach net $nets {
                        if {$net ni $supplies} {
                            dict set needed $net 1
                        }
                    }
                }
            }
            incr index
        }
    }
    set result {}
    foreach words $lines keep $kept {
        lassign [instance $words $subckts] nets model
        if {$keep || ([string match sg13_*mos $model] && [dict exists $needed [lindex $nets 1]])} {
            lappend result $words
        }
    }
    dict set subckts $cell lines $result
    return $subckts
}

# stress

# {kind a b} for every device: vce is v(a)-v(b) from collector to emitter,
# bcf base to collector, and lv either way between two terminals
proc bands::stress_pairs {devices} {
    set pairs {}
    foreach device $devices {
        lassign $device path model nets
        if {[string match npn13g2* $model]} {
            if {[llength $nets] < 3} {
                error "$path has [llength $nets] terminals, expected at least 3"
            }
            lassign $nets collector base emitter
            lappend pairs [list vce $collector $emitter] [list bcf $base $collector]
        } elseif {[string match sg13_lv_* $model]} {
            if {[llength $nets] != 4} {
                error "$path has [llength $nets] terminals, expected 4"
            }
            foreach {i j} {0 1 0 2 0 3 1 2 1 3 2 3} {
                set pair [lsort [list [lindex $nets $i] [lindex $nets $j]]]
                if {[lindex $pair 0] ne [lindex $pair 1]} {
                    lappend pairs [list lv {*}$pair]
                }
            }
        }
    }
    set pairs [lsort -unique $pairs]
    foreach kind {vce lv} name {npn13G2 sg13_lv} {
        if {[lsearch -index 0 $pairs $kind] < 0} {
            error "no $name device"
        }
    }
    return $pairs
}

proc bands::pair_nodes {pairs} {
    set nodes {}
    foreach pair $pairs {
        foreach node [lrange $pair 1 2] {
            if {$node ne "0"} {
                lappend nodes $node
            }
        }
    }
    return [lsort -unique $nodes]
}

# ngspice lines that print the largest and least difference of every pair
proc bands::peak_commands {pairs} {
    set lines {}
    set index 0
    foreach pair $pairs {
        lassign $pair kind a b
        set terms [lmap node [list $a $b] {if {$node eq "0"} {string cat 0} {string cat \" $node \"}}]
        set difference "[lindex $terms 0] - [lindex $terms 1]"
        lappend lines "let peak_high$index = vecmax($difference)" "let peak_low$index = vecmin($difference)" \
            "print peak_high$index" "print peak_low$index"
        incr index
    }
    return $lines
}

# worst of each kind from a log of peak_commands, as kind -> {value a b}
proc bands::read_peaks {log pairs} {
    set found [dict create]
    foreach {-> side index value} [regexp -all -inline -line {^peak_(high|low)(\d+) = (\S+)} $log] {
        dict set found $side$index [number $value "peak $side $index"]
    }
    set result [dict create]
    set index 0
    foreach pair $pairs {
        lassign $pair kind a b
        foreach side {high low} {
            if {![dict exists $found $side$index]} {
                error "no $side peak for $kind from $a to $b"
            }
        }
        set value [dict get $found high$index]
        if {$kind eq "lv"} {
            set value [expr {max($value, -[dict get $found low$index])}]
        }
        if {![dict exists $result $kind] || $value > [lindex [dict get $result $kind] 0]} {
            dict set result $kind [list $value $a $b]
        }
        incr index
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

# codes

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

# code and vtune sources that rise from 0 over ramp at power-up and step
# from point to point at the times of the schedule
proc bands::code_sources {points schedule {ramp 0}} {
    variable settings
    if {[llength $points] == 0} {
        error "no points"
    }
    if {[llength $schedule] != [llength $points]} {
        error "[llength $schedule] scheduled steps for [llength $points] points"
    }
    set edge [dict get $settings code_edge]
    set tune_ramp [dict get $settings tune_ramp]
    if {[dict get $settings code_delay] + max($edge, $tune_ramp) >= 1.0 / [dict get $settings f_ref]} {
        error "code edge and vtune ramp must end within the reference period after a step"
    }
    set levels [lmap point $points {code_levels {*}$point}]
    set lines {}
    foreach node [dict keys [lindex $levels 0]] {
        set values [lmap level $levels {dict get $level $node}]
        set name [source_name $node]
        set first [lindex $values 0]
        if {[llength [lsort -unique -real $values]] == 1 && ($ramp == 0 || $first == 0)} {
            lappend lines "$name $node 0 $first"
            continue
        }
        set rise [expr {$node eq "vtune" ? $tune_ramp : $edge}]
        set pwl [expr {$ramp > 0 && $first != 0 ? [list 0 0 [format %.6g $ramp] $first] : [list 0 $first]}]
        foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] timing [lrange $schedule 1 end] {
            if {$value == $previous} continue
            set time [lindex $timing 0]
            lappend pwl [format %.6g $time] $previous [format %.6g [expr {$time + $rise}]] $value
        }
        lappend lines "$name $node 0 pwl([join $pwl])"
    }
    return $lines
}

# schedule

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
# holds one period more for each bit of weight, since the swing rings for
# longer after a larger step. A bit that turns on comes in as its switch
# nodes discharge through their 20 kohm. With three periods, points in the
# top half of the bands still moved 2.2% to 2.7% between the windows at slow
# and fast, 125 C, where the amplitude loop settles slowest. A step in vtune
# or in many mid units takes the long hold.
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

# runs

# A snapshot keeps the time step and stop time of the run that saved it and
# takes the sources of the circuit that loads it. ngspice 45 crashes on a
# snapshot saved with KLU or rshunt, so no run sets either. Early, when
# given, is {time file}: the run saves a snapshot there on its way to end.
# A stop condition stays met once it has been, so it is deleted before the
# next one is set.
proc bands::commands {name end pairs {snapshot {}} {early {}}} {
    set lines [list "set num_threads=1"]
    if {$snapshot eq {}} {
        lappend lines "source $name.cir"
        set go run
    } else {
        lappend lines "snload $name.cir $snapshot"
        set go resume
    }
    if {[llength $early]} {
        lassign $early time file
        lappend lines [format "stop when time > %.6g" $time] $go "snsave $file" "delete all"
        set go resume
    }
    lappend lines [format "stop when time > %.6g" $end] $go
    lappend lines "set wr_singlescale" "set numdgt=7" "wrdata $name.txt v(ep)-v(en)" {*}[peak_commands $pairs]
    if {$name eq "root"} {
        lappend lines "snsave root.snap"
    }
    lappend lines quit
    return [join $lines \n]\n
}

# ngspice 45 writes the stop time, time step and largest step of the run
# into a snapshot twice, as three doubles in a row (once for the circuit and
# once for its transient job). A copy with both steps divided by factor
# continues from the saved state at the finer step.
proc bands::refine_snapshot {source target stop step factor} {
    set stop [number $stop "stop time"]
    set step [number $step "time step"]
    set factor [number $factor "step factor"]
    if {$stop <= 0 || $step <= 0 || $factor <= 1} {
        error "stop time and step must be positive and the factor above 1"
    }
    set handle [open $source rb]
    set data [read $handle]
    close $handle
    set old [binary format q3 [list $stop $step $step]]
    set fine [expr {$step / $factor}]
    set new [binary format q3 [list $stop $fine $fine]]
    set places {}
    for {set at [string first $old $data]} {$at >= 0} {set at [string first $old $data [expr {$at + 1}]]} {
        lappend places $at
    }
    if {[llength $places] != 2} {
        error [format "snapshot %s holds its stop time %.6g and step %.6g %d times, not twice" \
            [file tail $source] $stop $step [llength $places]]
    }
    foreach at $places {
        set data [string replace $data $at [expr {$at + 23}] $new]
    }
    set handle [open $target wb]
    puts -nonewline $handle $data
    close $handle
    return $fine
}

# largest time step between t0 and t1, to confirm the step that a run was written for
proc bands::largest_step {times t0 t1} {
    measure::numbers largest_step times $times 2
    set largest {}
    set previous {}
    foreach t $times {
        if {$t > $t1} break
        if {$previous ne {} && $previous >= $t0 && ($largest eq {} || $t - $previous > $largest)} {
            set largest [expr {$t - $previous}]
        }
        set previous $t
    }
    if {$largest eq {}} {
        error "fewer than two time points in \[$t0, $t1\]"
    }
    return $largest
}

proc bands::check_log {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector|bad v\(\) syntax|unable to} $line]} {
            error [string trim $line]
        }
    }
}

# CPU seconds of the children from the shell's times builtin
proc bands::cpu_seconds {log} {
    set lines [split [string trim $log] \n]
    if {[llength $lines] < 1 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [string trim [lindex $lines end]] -> um us sm ss]} {
        error "no CPU time at the end of the log"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# pool of ngspice runs; done is called with name, status and log as each ends
# and returns the runs that may start now
proc bands::run_all {names done} {
    variable settings
    variable pool
    set jobs [dict get $settings jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a positive integer: '$jobs'"
    }
    set pool [dict create queue $names running 0 done $done failed 0]
    set here [pwd]
    cd [dict get $settings dir]
    try {
        while {[dict get $pool running] > 0 || ([llength [dict get $pool queue]] > 0 && ![dict get $pool failed])} {
            while {[dict get $pool running] < $jobs && [llength [dict get $pool queue]] > 0 && ![dict get $pool failed]} {
                set name [lindex [dict get $pool queue] 0]
                dict set pool queue [lrange [dict get $pool queue] 1 end]
                set channel [open [list |bash -c "ngspice -p < $name.cmd; status=\$?; times; exit \$status" 2>@1] r]
                fconfigure $channel -blocking 0
                fileevent $channel readable [list bands::collect $channel $name]
                dict set pool log,$name {}
                dict incr pool running
            }
            vwait bands::pool
        }
    } finally {
        cd $here
    }
    return [expr {![dict get $pool failed]}]
}

proc bands::collect {channel name} {
    variable pool
    dict append pool log,$name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set log [dict get $pool log,$name]
    dict unset pool log,$name
    set handle [open $name.log w]
    puts -nonewline $handle $log
    close $handle
    if {[catch {close $channel} message]} {
        set status "ngspice failed: $message"
    } elseif {[catch {check_log $log} message]} {
        set status $message
    } else {
        set status ok
    }
    if {[catch {{*}[dict get $pool done] $name $status $log} next]} {
        dict set pool failed 1
    } else {
        dict lappend pool queue {*}$next
    }
    dict incr pool running -1
}
