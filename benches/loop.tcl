set root [pwd]

# the model and loop benches share this script; the model bench stops after the behavioural model
set mode [lindex [concat $argv loop] 0]
if {$mode eq "model"} {
    source [file join $root benches lib model.tcl]
    exit [model::main]
}

source [file join $root benches lib lockcheck.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vcc $env(SIGNOFF_VCC)
set wall_start [clock milliseconds]

# loop constants
set f_ref 400e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {32 * $f_ref}]
set t_osc [expr {1.0 / $f_target}]
set step [expr {$t_osc / 50.0}]
set fit_step [expr {$t_osc / 12.5}]
set first_edge 2.5e-9
set reference_start 0.5e-9
set start_error 5.5e-12
set start_offset 2e6
set settle_limit 400
set settle_margin 1.5
set judge_cycles 10
set gain_cycles 40
set tolerance 1e-12
set filter {3.3e3 50e-12 2.5e-12}
set transistor_cycles 10
set prefix_first 10e-9
set prefix_limit 30e-9
set prefix_tolerance 0.005
set count_periods 2
set kvco_levels {0.55 0.65}
set release_lead 50e-12
set trim 4
set jobs 4

# phase walks of the fit: a coarse walk once round the cycle on the fitted deck, then two walks of the
# whole deck from the snapshot, in opposite directions about the coarse lock point
set coarse_samples 17
# a step under the 0.15 rad between walk_half_span_rad and walk_window_rad keeps a sample of each walk
# in that band on both sides; the walk spans 12 steps past its skipped sample
set walk_samples 14
set walk_skip 1
set walk_step_rad 0.12
set walk_window_rad 0.5
set walk_half_span_rad 0.35
set walk_least 8

# the pump sinks current from vtune while hp is above hn, so the loop settles on the rising crossing of ep-en
set lock_edge rise

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

# parallel runs and the cap of the settling runs can be set from outside, for a shared machine
foreach {name variable} {LOOP_JOBS jobs LOOP_SETTLE_LIMIT settle_limit} {
    if {[info exists env($name)]} {
        set $variable $env($name)
        if {![string is integer -strict $env($name)] || $env($name) < 1} {
            fail "$name must be a positive integer, got '$env($name)'"
        }
    }
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# pins of a .subckt line, continuation lines joined
proc subckt_pins {path cell} {
    set text [string map [list "\n+" " "] [read_text $path]]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    fail "no .subckt $cell in $path"
}

set netlist [read_text $env(SIGNOFF_NETLIST)]

# a cell of the top that the bench's cell list leaves out is taken from its own netlist, with a note
set extra_cells {}
foreach cell {preset_dac} {
    if {![regexp -line -nocase "^\\.subckt $cell\\M" $netlist] && [regexp -line "^x\\S+\\s.*\\s$cell\\s*\$" [read_text $root/spice/ilmsubsampler.spice]]} {
        set path $root/build/netlist/$cell.spice
        if {![file exists $path]} { fail "the top uses $cell, which is neither in the bench's netlist nor built" }
        puts stderr "loop: note: $cell is not in the bench's cell list, so $path is included"
        lappend extra_cells $path
        append netlist \n [read_text $path]
    }
}
set top_pins [subckt_pins $root/spice/ilmsubsampler.spice ilmsubsampler]
set osc_pins [subckt_pins $root/spice/osc.spice osc]
set has_preset [expr {"preset\[0\]" in $top_pins}]

# runs, at most jobs at once, one thread each
set cpu_total 0.0

proc write_deck {name text} {
    set handle [open [file join $::dir $name.sp] w]
    puts $handle $text
    puts $handle ".end"
    close $handle
}

proc check_log {name} {
    set log [read_text [file join $::dir $name.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector} $line]} {
            error "$name: $line"
        }
    }
    if {![regexp {Transient iterations = (\d+)} $log - iterations]
        || ![regexp {Total elapsed time \(seconds\) = (\S+)} $log - seconds]} {
        error "$name: no iteration count or elapsed time in the log"
    }
    set ::cpu_total [expr {$::cpu_total + $seconds}]
    set ::run_seconds($name) $seconds
    return [list $iterations $seconds]
}

# a failed run stops the bench, unless the caller collects the failures to report what did run first
proc run_all {names {failed_name ""}} {
    if {$failed_name ne ""} {
        upvar $failed_name failed
        set failed {}
    }
    set results {}
    set failures {}
    for {set first 0} {$first < [llength $names]} {incr first $::jobs} {
        set running {}
        foreach name [lrange $names $first [expr {$first + $::jobs - 1}]] {
            set path [file join $::dir $name]
            lappend running $name [open [list |ngspice -b $path.sp >& $path.log] w]
        }
        # wait for every run of the batch before failing, so that none is left behind
        foreach {name pipe} $running {
            if {[catch {close $pipe} message]} {
                lappend failures "ngspice failed on $name: $message"
                lappend failed $name
            } elseif {[catch {check_log $name} message]} {
                lappend failures $message
                lappend failed $name
            } else {
                dict set results $name $message
            }
        }
        if {[llength $failures] && $failed_name eq ""} { fail [join $failures "; "] }
    }
    foreach message $failures { puts stderr "loop: $message" }
    return $results
}

proc control {name saves} {
    return ".control\nset num_threads=1\nrun\nrusage all\nwrdata [file join $::dir $name.txt] $saves\n.endc\n"
}

# decks
# a deck that saves or loads a snapshot takes no option line, since a snapshot saved with KLU or rshunt
# crashes ngspice 45 when it is loaded
proc deck_head {title {netlist_text ""} {top_path ""} {options ".option method=trap klu"}} {
    global env root
    if {$top_path eq ""} { set top_path $root/spice/ilmsubsampler.spice }
    set lines [list $title ".include $env(SIGNOFF_HEADER)"]
    if {$netlist_text eq ""} {
        lappend lines ".include $env(SIGNOFF_NETLIST)" ".include $root/spice/osc.spice"
        foreach path $::extra_cells { lappend lines ".include $path" }
    } else {
        lappend lines $netlist_text
    }
    lappend lines ".include $top_path" $options ""
    return [join $lines \n]
}

proc supplies {} {
    return "vvcc vcc 0 $::vcc\nvvdd vdd 0 $::vdd\n"
}

proc bus {name width} {
    set pins {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins "$name\[$bit\]"
    }
    return $pins
}

# control pins of the top: codes, trim, helper down, preset off
proc controls {coarse mid {preset ""}} {
    global vdd trim top_pins
    set lines {}
    set code 0
    set release ""
    if {$preset ne ""} { lassign $preset code release }
    foreach pin $top_pins {
        if {[regexp {^coarse\[(\d+)\]$} $pin - bit]} {
            lappend lines "vcoarse$bit $pin 0 [expr {($coarse >> $bit) & 1 ? $vdd : 0}]"
        } elseif {[regexp {^mid_n\[(\d+)\]$} $pin - unit]} {
            lappend lines "vmid$unit $pin 0 [expr {$unit < $mid ? 0 : $vdd}]"
        } elseif {[regexp {^trim\[(\d+)\]$} $pin - bit]} {
            lappend lines "vtrim$bit $pin 0 [expr {($trim >> $bit) & 1 ? $vdd : 0}]"
        } elseif {[regexp {^preset\[(\d+)\]$} $pin - bit]} {
            lappend lines "vpreset$bit $pin 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        } elseif {$pin eq "preset_en" && $release ne ""} {
            lappend lines "vpreset_en preset_en 0 pwl(0 $vdd $release $vdd [expr {$release + 100e-12}] 0)"
        } elseif {$pin eq "preset_en"} {
            lappend lines "vpreset_en preset_en 0 0"
        } elseif {$pin eq "pd_helper"} {
            lappend lines "vpd pd_helper 0 $vdd"
        }
    }
    return "[join $lines \n]\n"
}

# 50 ohm source with 80 ps 10-90% edges; a linear ramp of 100 ps has 80 ps from 10 to 90%
proc reference {delay {period ""}} {
    global vdd t_ref
    if {$period eq ""} { set period $t_ref }
    set high [expr {$period / 2.0 - 100e-12}]
    return "vrefsource refsource 0 pulse(0 $vdd $delay 100p 100p $high $period)\nrrefsource refsource ref 50\n"
}

proc spine {} {
    set lines {}
    foreach pin {outi_p outi_n outq_p outq_n} {
        lappend lines "cnear_$pin $pin 0 100f" "rspine_$pin $pin far_$pin 50" "cfar_$pin far_$pin 0 200f"
    }
    return "[join $lines \n]\n"
}

proc top {} {
    set nets [lmap pin $::top_pins {expr {$pin eq "vss" ? 0 : $pin}}]
    return "xdut [join $nets] ilmsubsampler\n[spine]"
}

# the coil is a short at DC, so a small differential step on the bases starts the tank near its final swing;
# the bases sit at the centre-tap level that osc_core sets, 0.793 of vcc
proc kick {instance} {
    set centre [expr {0.793 * $::vcc}]
    return [format ".ic v(%s.bp)=%.4f v(%s.bn)=%.4f\n" $instance [expr {$centre + 0.01}] $instance [expr {$centre - 0.01}]]
}

# device lines of one cell as name, nets and the rest
proc cell_devices {cell} {
    set text [string map [list "\n+" " "] $::netlist]
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} break
            continue
        }
        if {$inside && [string match x* $head]} {
            set model [lsearch -regexp $fields {^(npn13G2|cap_cmim|rppd|rsil|rhigh|cparasitic|sg13_\w+)$}]
            if {$model > 1} {
                lappend devices [list [lindex $fields 0] [lrange $fields 1 [expr {$model - 1}]] [lrange $fields $model end]]
            }
        }
    }
    if {[llength $devices] == 0} { fail "no devices of $cell in the netlist" }
    return $devices
}

# the tail transistors that a cell hangs on vb_tail, with their emitter resistors, so that the bias cell
# keeps its load; collectors go to the nets given in order, then to vcc
proc tail_load {cell prefix collectors} {
    set devices [cell_devices $cell]
    set lines {}
    set index 0
    foreach device $devices {
        lassign $device name nets rest
        if {[lindex $rest 0] ne "npn13G2" || [lindex $nets 1] ne "vb_tail"} continue
        set collector [expr {$index < [llength $collectors] ? [lindex $collectors $index] : "vcc"}]
        set emitter [lindex $nets 2]
        lappend lines "X${prefix}$name $collector vb_tail ${prefix}$emitter vss [lrange $rest 0 end]"
        foreach other $devices {
            lassign $other other_name other_nets other_rest
            set ends [lrange $other_nets 0 1]
            if {[lindex $other_rest 0] ni {rppd rsil rhigh} || $emitter ni $ends || "vss" ni $ends} continue
            lappend lines "X${prefix}$other_name ${prefix}$emitter vss vss [lrange $other_rest 0 end]"
        }
        incr index
    }
    if {$index == 0} { fail "$cell has no tail transistor on vb_tail" }
    return $lines
}

# standby bias of a powered-down cell; the fitted deck at fast found no operating point with this load
# left off vb_tail
proc standby_load {cell pins} {
    if {[catch {lockcheck::standby_load [cell_devices $cell] $pins} lines]} { fail "$cell: $lines" }
    return $lines
}

# fitted oscillator in place of osc, and the dividers at rest. iq_divider keeps its resistors and its
# tails, with each tail's collector on the output that a latched state pulls down (master on ip, slave
# on qn), so that vb_tail, vcc and the buffers see the divider held in one state; its clock coupling
# capacitors stay on the emitters, now to ground. The powered-down helper keeps its Johnson outputs
# and its standby bias, and the preset DAC keeps the path of its code
proc fitted_netlist {f_centre kvco v_centre amplitude level code} {
    global root f_target osc_pins
    set text $::netlist
    foreach cell {iq_divider freq_helper preset_dac} {
        set text [regsub -line -nocase "^\\.subckt $cell\\M" $text ".subckt ${cell}_unused"]
    }
    lappend lines $text ".include $root/benches/standins.spice"
    lappend lines ".subckt osc [join $osc_pins]"
    lappend lines "xfit ep en vtune vss osc_fit f0=$f_centre kvco=$kvco vt0=$v_centre amp=$amplitude vdc=$level rout=20 fnom=$f_target"
    lappend lines {*}[tail_load osc_core core_ {}]
    lappend lines ".ends osc"

    # divider at rest
    set devices [cell_devices iq_divider]
    set tails {}
    foreach device $devices {
        lassign $device name nets rest
        if {[lindex $rest 0] eq "npn13G2" && [lindex $nets 1] eq "vb_tail"} { lappend tails [lindex $nets 2] }
    }
    lappend lines ".subckt iq_divider [join [subckt_pins_text $::netlist iq_divider]]"
    foreach device $devices {
        lassign $device name nets rest
        if {[lindex $rest 0] eq "npn13G2"} continue
        set on_tail 0
        foreach net $nets {
            if {$net in $tails} { set on_tail 1 }
        }
        if {$on_tail} continue
        if {[lindex $rest 0] eq "cap_cmim" && [lindex $nets 0] in {ep en}} { lset nets 1 vss }
        lappend lines "$name [join $nets] [join $rest]"
    }
    lappend lines {*}[tail_load iq_divider rest_ {ip qn}]
    lappend lines ".ends iq_divider"

    # a powered-down helper holds its ring, and its outputs drive no block
    set pins [subckt_pins_text $::netlist freq_helper]
    lappend lines ".subckt freq_helper [join $pins]"
    foreach pin $pins {
        if {[string match johnson* $pin]} {
            lappend lines "Xhold_$pin $pin vss vss rppd w=0.5u l=5u m=1 b=0"
        }
    }
    lappend lines {*}[standby_load freq_helper $pins]
    lappend lines ".ends freq_helper"
    if {$code ne ""} { lappend lines {*}[preset_path $code] }
    return [join $lines \n]
}

# preset DAC at one code: the off branches of its switch tree are dead ends that rest on their ladder
# taps, so only the selected path and the off switches beside it are kept; the ladder, the bit
# inverters and the enable stay whole
proc preset_path {code} {
    set levels {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1}]
        dict set levels "preset\[$bit\]" $level
        dict set levels "preset_b\[$bit\]" [expr {!$level}]
    }
    set devices [lmap device [cell_devices preset_dac] {
        lassign $device name nets rest
        list $name $nets [lindex $rest 0] [lrange $rest 1 end]
    }]
    set kept [lockcheck::switch_path $devices $levels v_preset sg13_lv_nmos sg13_lv_pmos]
    set lines [list ".subckt preset_dac [join [subckt_pins_text $::netlist preset_dac]]"]
    foreach device $kept {
        lassign $device name nets model parameters
        lappend lines "$name [join $nets] $model [join $parameters]"
    }
    lappend lines ".ends preset_dac"
    return $lines
}

# settling run on the fitted deck, preset until handoff, the reference delayed to set the start error.
# the deck is read by an interactive run, so it has no control block and its saves are kept for the run
proc closed_deck {name coarse mid delay stop fit preset} {
    global fit_step saves
    set text [deck_head "closed loop from presets, fitted oscillator" $fit]
    append text [supplies] [controls $coarse $mid $preset] [reference $delay] [top]

    # the decks with the preset DAC on found no operating point without a shunt (singular nodes inside
    # its resistors, then NaN); 1 Tohm from every node, 1 pA a volt, lets them start
    append text ".option rshunt=1e12\n"

    # the phase node integrates a frequency offset, so at DC it would sit at the offset times its
    # 1e15 ohm leak and leave the carrier phase without precision; hold it at zero for the start
    append text ".ic v(xdut.xosc.xfit.xph)=0\n"
    append text ".tran $fit_step $stop 0 $fit_step\n"
    set saves($name) "v(xdut.ep,xdut.en) v(xdut.trk) v(vtune)"
    write_deck $name $text
}

# whole transistor deck from power-up, the preset held until release. The prefix and every run that
# loads its snapshot share this circuit and differ in their sources only
proc whole_deck {name code release delay period} {
    global step whole_stop sensed_top coarse mid saves whole_saves
    set text [deck_head "whole deck from power-up" [whole_netlist $code] $sensed_top ""]
    append text [supplies] [controls $coarse $mid [list $code $release]] [reference $delay $period] [top]
    append text [kick xdut.xosc]
    append text ".tran $step $whole_stop 0 $step\n"
    set saves($name) $whole_saves
    write_deck $name $text
}

# cells of the whole deck, with the preset DAC cut to the path of its code. With the whole tree the
# operating point at fast, -40 C found no solution (gmin and source stepping failed)
proc whole_netlist {code} {
    set text [regsub -line -nocase "^\\.subckt preset_dac\\M" $::netlist ".subckt preset_dac_unused"]
    return [join [list $text ".include $::root/spice/osc.spice" {*}[preset_path $code]] \n]
}

# the top with a 0 V source in the pump's output, whose current gives the pump charge of each sample
proc sensed_top {} {
    set text [read_text $::root/spice/ilmsubsampler.spice]
    if {[regsub -line {^(xpump(?:[ \t]+\S+){3}[ \t]+)vtune([ \t])} $text {\1vtune_pump\2} text] != 1} {
        fail "the top has no pump instance with its output on vtune"
    }
    if {[regsub -line {^\.ends[ \t]+ilmsubsampler[ \t]*$} $text "vsense_pump vtune_pump vtune 0\n.ends ilmsubsampler" text] != 1} {
        fail "the top has no .ends ilmsubsampler line"
    }
    set path [file join $::dir ilmsubsampler_sensed.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# interactive runs: each is an ngspice reading commands from the bench, paused at stop times so that
# the bench can read the run so far and decide how it goes on
proc session_open {name} {
    set opening [expr {[info exists ::opening($name)] ? $::opening($name) : "source [file join $::dir $name].sp"}]
    set path [file join $::dir $name]
    set channel [open [list |ngspice -p 2>@1] r+]
    fconfigure $channel -buffering line -blocking 0
    set ::session($name,channel) $channel
    set ::session($name,log) [open $path.log w]
    set ::session($name,sent) 0
    set ::session($name,seen) 0
    set ::session($name,text) ""
    set ::session($name,ended) 0
    session_send $name "set num_threads=1\n$opening"
}

proc session_send {name commands} {
    set count [incr ::session($name,sent)]
    puts $::session($name,channel) "$commands\necho @@done $count@@"
    flush $::session($name,channel)
}

# reads what a run has printed; true once it has answered every command sent
proc session_poll {name} {
    set channel $::session($name,channel)
    while {[gets $channel line] >= 0} {
        puts $::session($name,log) $line
        append ::session($name,text) $line \n
        if {[regexp {^@@done (\d+)@@\s*$} $line - count]} { set ::session($name,seen) $count }
    }
    if {[eof $channel]} { set ::session($name,ended) 1 }
    return [expr {$::session($name,seen) == $::session($name,sent)}]
}

# errors in what a run printed since the last look
proc session_check {name} {
    set text $::session($name,text)
    set ::session($name,text) ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector|interrupted due to error} $line]} {
            error "$name: $line"
        }
    }
    if {$::session($name,ended) && $::session($name,seen) != $::session($name,sent)} {
        error "$name: ngspice ended before it answered"
    }
}

proc session_close {name} {
    session_send $name "rusage all\nquit"
    set channel $::session($name,channel)
    fconfigure $channel -blocking 1
    while {[gets $channel line] >= 0} {
        puts $::session($name,log) $line
        append ::session($name,text) $line \n
    }
    set failed [catch {close $channel} message]
    close $::session($name,log)
    if {$failed} { error "ngspice failed on $name: $message" }
    set ::session($name,ended) 1
    set ::session($name,seen) $::session($name,sent)
    session_check $name
    return [check_log $name]
}

# stop at a time, go on, then write the run so far
proc session_segment {name until vectors {first 0}} {
    set go [expr {$first ? "run" : "resume"}]
    set stop [expr {$until eq "" ? "" : "stop when time > $until\n"}]
    session_send $name "delete all\n${stop}$go\nwrdata [file join $::dir $name.txt] $vectors"
}

# tasks run their sessions until done; a task is called with its state whenever all of its sessions
# have answered, and returns its next state or done. At most jobs sessions run at once
proc run_tasks {tasks} {
    set waiting $tasks
    set active {}
    set failures {}
    while {[llength $waiting] || [llength $active]} {
        set free [expr {$::jobs - [tcl::mathop::+ 0 {*}[lmap {task state} $active {llength [dict get $::task_sessions $task]}]]}]
        while {[llength $waiting]} {
            set task [lindex $waiting 0]
            set size [llength [dict get $::task_sessions $task]]
            if {$size > $free && [llength $active]} break
            set waiting [lrange $waiting 1 end]
            set free [expr {$free - $size}]
            if {[catch {
                foreach name [dict get $::task_sessions $task] { session_open $name }
                set state [{*}$task start]
            } message]} {
                lappend failures $task $message
                task_abort $task
                continue
            }
            lappend active $task $state
        }
        set next {}
        foreach {task state} $active {
            set ready 1
            foreach name [dict get $::task_sessions $task] {
                if {![session_poll $name]} { set ready 0 }
            }
            if {!$ready} {
                set ended 0
                foreach name [dict get $::task_sessions $task] {
                    if {$::session($name,ended) && ![session_poll $name]} { set ended 1 }
                }
                if {!$ended} {
                    lappend next $task $state
                    continue
                }
            }
            if {[catch {
                foreach name [dict get $::task_sessions $task] { session_check $name }
                set state [{*}$task $state]
            } message]} {
                lappend failures $task $message
                task_abort $task
                continue
            }
            if {$state eq "done"} {
                if {[catch {foreach name [dict get $::task_sessions $task] { session_close $name }} message]} {
                    lappend failures $task $message
                }
                continue
            }
            lappend next $task $state
        }
        set active $next
        if {[llength $active]} { after 500 }
    }
    return $failures
}

# a failed task's runs are ended at once, since a run in the middle of a segment reads no command
proc task_abort {task} {
    foreach name [dict get $::task_sessions $task] {
        if {![info exists ::session($name,channel)]} continue
        foreach process [pid $::session($name,channel)] { catch {exec kill $process} }
        catch {close $::session($name,channel)}
        catch {close $::session($name,log)}
    }
}

# sampler nets as the top deck names them
proc sampler_map {} {
    global top_pins
    set top_text [read_text $::root/spice/ilmsubsampler.spice]
    set text [string map [list "\n+" " "] $top_text]
    set line [lindex [regexp -all -inline -line {^x\S+\s.*\ssampler\s*$} $text] 0]
    if {$line eq ""} { fail "no sampler instance in the top" }
    set fields [regexp -all -inline {\S+} $line]
    set outer [lrange $fields 1 end-1]
    set inner [subckt_pins_text $::netlist sampler]
    if {[llength $outer] != [llength $inner]} { fail "sampler instance and subcircuit pins differ" }
    set map {}
    foreach pin $inner net $outer {
        dict set map [string tolower $pin] [expr {$net in $top_pins ? ($net eq "vss" ? "0" : $net) : "xdut.$net"}]
    }
    return [list [lindex $fields 0] $map]
}

proc subckt_pins_text {text cell} {
    set text [string map [list "\n+" " "] $text]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    fail "no .subckt $cell in the netlist"
}

lassign [sampler_map] sampler_instance sampler_pin_map
set lv_devices [lmap device [lockcheck::lv_devices $netlist sampler] {
    lmap net $device {
        expr {[dict exists $sampler_pin_map $net] ? [dict get $sampler_pin_map $net] : "xdut.$sampler_instance.$net"}
    }
}]
set sampler_nets [lsort -unique [lsearch -all -inline -not -exact [concat {*}$lv_devices] 0]]

# preset DAC output at codes 0 and 63 on its own, enabled
proc preset_levels {} {
    global vdd
    set pins [subckt_pins_text $::netlist preset_dac]
    set text [deck_head "preset DAC levels"]
    append text [supplies]
    foreach code {0 63} {
        set nets {}
        foreach pin $pins {
            if {[regexp {^preset\[(\d+)\]$} $pin - bit]} {
                lappend nets [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
            } else {
                switch -- $pin {
                    preset_en { lappend nets vdd }
                    v_preset { lappend nets level_$code }
                    vdd { lappend nets vdd }
                    vss { lappend nets 0 }
                    default { fail "preset_dac pin $pin is not known to the bench" }
                }
            }
        }
        append text "xdac$code [join $nets] preset_dac
"
    }
    append text ".control
set num_threads=1
op
rusage all
print v(level_0) v(level_63)
.endc
"
    write_deck preset_levels $text
    set handle [open [list |ngspice -b [file join $::dir preset_levels.sp] 2>@1] r]
    set log [read $handle]
    if {[catch {close $handle} message]} { fail "ngspice failed on preset_levels: $message" }
    if {![regexp {v\(level_0\) = (\S+)} $log - low] || ![regexp {v\(level_63\) = (\S+)} $log - high]} {
        fail "preset_levels: no DAC levels in the log"
    }
    set step [expr {($high - $low) / 63.0}]
    if {$step <= 0} { fail "preset DAC falls with its code" }
    return [list $low $step]
}

# reference delay that puts the first sample at the wanted error from the lock point
proc aligned_delay {first wanted} {
    return [lockcheck::aligned_delay $first $::first_edge $wanted $::t_osc]
}

proc run_figures {name} {
    global t_osc lock_edge vdd
    return [lockcheck::read_run [file join $::dir $name.txt] $t_osc $lock_edge [expr {$vdd / 2.0}]]
}

# open-loop frequency at fixed codes and vtune, the oscillator with every block that hangs on its
# emitters. The search decks stop 24 cycles after the first edge; a count deck has no stop of its own
# and is read by an interactive run until its swing has settled
proc search_deck {coarse mid vtune {name ""}} {
    global step t_osc first_edge prefix_limit t_ref
    set count [expr {$name ne ""}]
    if {!$count} { set name "search_${coarse}_${mid}_[format %.3f $vtune]" }
    set stop [expr {$count ? $prefix_limit + 2 * $t_ref : $first_edge + 24 * $t_osc}]
    # no KLU: with it the transient operating point under the kick failed at typical and slow, and it
    # solves without
    set text [deck_head "open-loop frequency" "" "" ".option method=trap"]
    append text [supplies] [controls $coarse $mid] [reference $first_edge]
    append text "xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias\n"
    append text "xosc [join [lmap pin $::osc_pins {expr {$pin eq {vss} ? 0 : $pin}}]] osc\n"
    append text "xref ref trk trkb pulse strobe clk_logic ref_ok vdd 0 ref_buffer\n"
    append text "xsampler ep en trk trkb hp hn v_half vdd 0 sampler\n"
    append text "xdivider ep en ip in qp qn vb_tail vcc 0 iq_divider\n"
    append text "vtune vtune 0 $vtune\n"
    append text [kick xosc]
    append text ".tran $step $stop 0 $step\n"
    if {$count} {
        set ::saves($name) "v(ep,en) v(ep)"
    } else {
        append text [control $name "v(ep,en)"]
    }
    write_deck $name $text
    return $name
}

proc search_frequency {name} {
    global first_edge t_osc
    set wave [measure::read_wrdata [file join $::dir $name.txt]]
    set rising [measure::crossings [dict get $wave time] [lindex [dict get $wave values] 0] 0 rise]
    return [measure::frequency $rising $first_edge [expr {$first_edge + 24 * $t_osc}]]
}

# a run from power-up, lengthened a reference period at a time until the peak swing holds within
# prefix_tolerance from one period to the next. The prefix then runs on into the low phase of the
# reference and saves its snapshot there, so that the runs that load it can move the reference edges
proc settle_run {name kind state} {
    global t_ref prefix_first prefix_limit prefix_tolerance saves reference_start
    if {$state eq "start"} {
        session_segment $name $prefix_first $saves($name) 1
        return $prefix_first
    }
    if {$state eq "saved"} { return done }

    set wave [measure::read_wrdata [file join $::dir $name.txt]]
    set times [dict get $wave time]
    set last [lindex $times end]
    if {$last < $state} { error "$name stopped at $last s, before $state s" }
    set drift [lockcheck::swing_drift $times [lindex [dict get $wave values] 0] \
        [expr {$last - 2 * $t_ref}] [expr {$last - $t_ref}] $last]
    set ::settled_drift($name) $drift
    if {abs($drift) > $prefix_tolerance} {
        set next [expr {$state + $t_ref}]
        if {$next > $prefix_limit} {
            error "$name: the swing still moves [format %.2f [expr {100 * $drift}]]% a reference period at [format %.2f [expr {$last * 1e9}]] ns"
        }
        session_segment $name $next $saves($name)
        return $next
    }
    if {$kind ne "prefix"} { return done }

    set period [expr {floor(($last - $reference_start) / $t_ref)}]
    set snap [expr {$reference_start + ($period + 0.8) * $t_ref}]
    if {$snap <= $last} { set snap [expr {$snap + $t_ref}] }
    session_send $name [join [list "delete all" "stop when time > $snap" resume \
        "wrdata [file join $::dir $name.txt] $saves($name)" "snsave [file join $::dir $name.snap]"] \n]
    return saved
}

# one segment to a fixed end, from the deck's own start or from a snapshot
proc straight_run {name until state} {
    if {$state eq "start"} {
        session_segment $name $until $::saves($name) [expr {![info exists ::opening($name)]}]
        return end
    }
    return done
}

# settled figures over the last count_periods reference periods of a run: frequency, swing (half the
# peak difference), emitter level and mean vtune where the run saves them
proc settled_figures {name {vtune_column ""} {level_column 1}} {
    global t_ref count_periods
    set wave [measure::read_wrdata [file join $::dir $name.txt]]
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set end [lindex $times end]
    set from [expr {$end - $count_periods * $t_ref}]
    set difference [lindex $columns 0]
    set crossings [measure::crossings $times $difference 0 rise]
    set peak 0.0
    foreach time $times value $difference {
        if {$time >= $end - $t_ref} { set peak [expr {max($peak, abs($value))}] }
    }
    set figures [dict create wave $wave crossings $crossings end $end \
        frequency [measure::frequency $crossings $from $end] amplitude [expr {$peak / 2.0}] \
        level [lockcheck::mean_over $times [lindex $columns $level_column] $from $end]]
    if {$vtune_column ne ""} {
        dict set figures vtune [lockcheck::mean_over $times [lindex $columns $vtune_column] $from $end]
    }
    return $figures
}

# pump charge of each sample of a run: over 32 oscillator cycles from the crossing before the sample,
# so that a carrier current in the column cancels
proc sample_charges {name run column from} {
    set wave [dict get $run wave]
    set times [dict get $wave time]
    set current [lindex [dict get $wave values] $column]
    set oscillator [dict get $run oscillator]
    set errors {}
    set charges {}
    foreach sample [dict get $run samples] error [dict get $run phase] {
        if {$sample < $from} continue
        set index [lsearch -sorted -real -bisect $oscillator $sample]
        if {$index < 0} { error "$name: no oscillator crossing before the sample at $sample s" }
        if {$index + 32 >= [llength $oscillator]} break
        lappend errors $error
        lappend charges [lockcheck::charge $times $current [lindex $oscillator $index] [lindex $oscillator [expr {$index + 32}]]]
    }
    return [dict create errors $errors charges $charges]
}

# peak between the terminals of the sampler's lv devices over a whole-deck wave
proc sampler_peak {wave} {
    global lv_devices sampler_nets sampler_column
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set nodes [dict create 0 [lrepeat [llength $times] 0.0]]
    foreach net $sampler_nets column [lrange $columns $sampler_column end] {
        dict set nodes $net $column
    }
    return [lockcheck::peak_terminal_v $lv_devices $nodes]
}

# lowest of the two hold nodes over a whole-deck wave, from a time on
proc hold_lowest {wave from} {
    global sampler_nets sampler_column sampler_pin_map
    set columns [dict get $wave values]
    set holds {}
    foreach pin {hp hn} {
        set index [lsearch -exact $sampler_nets [dict get $sampler_pin_map $pin]]
        if {$index < 0} { error "the sampler's $pin is not among the saved nets" }
        lappend holds [lindex $columns [expr {$sampler_column + $index}]]
    }
    return [lockcheck::lowest_over [dict get $wave time] $holds $from]
}

proc report_failures {failures} {
    foreach {task message} $failures { puts stderr "loop: $message" }
}

proc stage_time {stage names started} {
    set seconds 0.0
    foreach name $names {
        if {[info exists ::run_seconds($name)]} { set seconds [expr {$seconds + $::run_seconds($name)}] }
    }
    puts "${stage}_cpu_s = [format %.0f $seconds]"
    puts "${stage}_wall_s = [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]]"
}

if {!$has_preset} { fail "the top has no preset DAC, which the runs start from" }
set sensed_top [sensed_top]
set whole_saves "v(xdut.ep,xdut.en) v(xdut.trk) v(vtune) v(xdut.ep) i(v.xdut.vsense_pump) v(vcc) i(vvcc) v(vdd) i(vvdd)"
set sampler_column 9
append whole_saves " [join [lmap net $sampler_nets {string cat v( $net )}]]"
set whole_stop [expr {$prefix_limit + 2 * $t_ref + ([tcl::mathfunc::max $walk_samples $transistor_cycles] + 3) * $t_ref}]

# preset search: each round measures the band and a mid step together
set coarse 8
set mid 32
set probe_mid 40
set started [clock milliseconds]
for {set round 0} {$round < 4} {incr round} {
    set names [list [search_deck $coarse $mid 0.6] [search_deck $coarse $probe_mid 0.6]]
    run_all $names
    lappend search_names {*}$names
    set measured [search_frequency [lindex $names 0]]
    set mid_step [expr {($measured - [search_frequency [lindex $names 1]]) / ($probe_mid - $mid)}]
    if {$mid_step <= 0} { fail "mid bank moves the wrong way: [expr {$mid_step / 1e6}] MHz a unit" }
    set move [expr {round(($measured - $f_target) / 110e6)}]
    if {$move == 0 || ($coarse + $move) < 0 || ($coarse + $move) > 15} break
    set coarse [expr {$coarse + $move}]
}
set mid [expr {min(63, max(1, $mid + round(($measured - $f_target) / $mid_step)))}]
puts "preset_coarse = $coarse"
puts "preset_mid = $mid"
puts "mid_step_mhz = [format %.3f [expr {$mid_step / 1e6}]]"
stage_time search [lsort -unique $search_names] $started

# oscillator gain from the settled windows of two count runs with vtune held
set started [clock milliseconds]
set task_sessions [dict create]
foreach level $kvco_levels {
    set name count_[format %.3f $level]
    search_deck $coarse $mid $level $name
    dict set task_sessions [list settle_run $name count] [list $name]
}
set failures [run_tasks [dict keys $task_sessions]]
if {[llength $failures]} {
    report_failures $failures
    fail "the count runs failed, so there is no oscillator gain"
}
lassign $kvco_levels level_low level_high
set low [settled_figures count_[format %.3f $level_low]]
set high [settled_figures count_[format %.3f $level_high]]
set kvco [expr {([dict get $high frequency] - [dict get $low frequency]) / ($level_high - $level_low)}]
if {$kvco <= 0} { fail "varactor tunes the wrong way: [expr {$kvco / 1e6}] MHz/V" }
puts "kvco_mhz_per_v = [format %.2f [expr {$kvco / 1e6}]]"
puts "count_drift_pct = [format %.3f [expr {100 * max(abs($settled_drift(count_[format %.3f $level_low])), abs($settled_drift(count_[format %.3f $level_high])))}]]"
puts "count_settled_ns = [format %.2f [expr {max([dict get $low end], [dict get $high end]) * 1e9}]]"
stage_time count [concat {*}[dict values $task_sessions]] $started

# the mid code takes up what the search left, so that vtune locks near 0.6 V
set f_middle [expr {[dict get $low frequency] + $kvco * (0.6 - $level_low)}]
set recentre [expr {round(($f_middle - $f_target) / $mid_step)}]
if {$mid + $recentre < 1 || $mid + $recentre > 63} { set recentre 0 }
set mid [expr {$mid + $recentre}]
set f_middle [expr {$f_middle - $recentre * $mid_step}]
set guess_vtune [expr {0.6 + ($f_target - $f_middle) / $kvco}]
if {$guess_vtune < 0.3 || $guess_vtune > 0.9} {
    fail "lock point at vtune [format %.3f $guess_vtune] V is outside the tuning window"
}
puts "lock_mid = $mid"
set amplitude [expr {([dict get $high amplitude] + [dict get $low amplitude]) / 2.0}]
set level [expr {([dict get $high level] + [dict get $low level]) / 2.0}]
lassign [preset_levels] preset_v0 preset_step
puts "preset_step_mv = [format %.3f [expr {$preset_step * 1e3}]]"
proc code_for {vtune} {
    return [expr {min(63, max(0, round(($vtune - $::preset_v0) / $::preset_step)))}]
}

# prefix of the whole deck from power-up, preset at the code of the guessed lock point, with the
# reference running; beside it, a coarse walk once round the cycle on the fitted deck with vtune held,
# whose oscillator runs at exactly 32 times the reference so that the reference period sets the walk
proc coarse_deck {name code vtune} {
    global amplitude level kvco f_target first_edge t_ref t_osc coarse_samples fit_step saves
    set fit [fitted_netlist $f_target $kvco $vtune [format %.4f $amplitude] [format %.4f $level] $code]
    set period [expr {$t_ref + $t_osc / ($coarse_samples - 1)}]
    set text [deck_head "coarse phase walk, fitted oscillator" $fit]
    append text [supplies] [controls $::coarse $::mid [list $code ""]] [reference $first_edge $period] [top]
    append text "vhold vtune 0 $vtune\n"
    append text ".option rshunt=1e12\n"
    append text ".ic v(xdut.xosc.xfit.xph)=0\n"
    append text ".tran $fit_step [expr {$first_edge + ($coarse_samples + 1.5) * $period}] 0 $fit_step\n"
    set saves($name) "v(xdut.ep,xdut.en) v(xdut.trk) i(vhold)"
    write_deck $name $text
    return [expr {$first_edge + ($coarse_samples + 1.2) * $period}]
}

proc prefix_figures {name} {
    global t_ref vdd reference_start
    set figures [settled_figures $name 2 3]
    set wave [dict get $figures wave]
    set times [dict get $wave time]
    set samples [measure::crossings $times [lindex [dict get $wave values] 1] [expr {$vdd / 2.0}] fall]
    set last ""
    foreach sample $samples {
        if {$sample > $reference_start && $sample < [dict get $figures end] - $t_ref} { set last $sample }
    }
    if {$last eq ""} { error "$name has no sample to time the reference buffer" }
    set edge [expr {$reference_start + floor(($last - $reference_start) / $t_ref) * $t_ref}]
    dict set figures latency [expr {$last - $edge}]
    return $figures
}

set code [code_for $guess_vtune]
set started [clock milliseconds]
set prefix_names {}
set peak_lv 0.0
for {set attempt 0} {$attempt < 2} {incr attempt} {
    set name prefix_$attempt
    lappend prefix_names $name
    whole_deck $name $code [expr {$whole_stop + 1e-9}] $reference_start $t_ref
    set task_sessions [dict create [list settle_run $name prefix] [list $name]]
    if {$attempt == 0} {
        set coarse_end [coarse_deck coarse_walk $code $guess_vtune]
        dict set task_sessions [list straight_run coarse_walk $coarse_end] [list coarse_walk]
    }
    set failures [run_tasks [dict keys $task_sessions]]
    if {[llength $failures]} {
        report_failures $failures
        fail "the prefix or the coarse walk failed"
    }
    if {[catch {prefix_figures $name} prefix]} { fail $prefix }
    set peak_lv [expr {max($peak_lv, [sampler_peak [dict get $prefix wave]])}]
    if {[catch {hold_lowest [dict get $prefix wave] 0} hold_prefix]} { fail "$name: $hold_prefix" }

    # the preset that the count asks for, as FINE takes it, in DAC steps from the code that ran, since
    # vtune settles a few millivolts from the DAC's own level; a second prefix runs where it moves the code
    set wanted_code [expr {min(63, max(0, $code + round(($f_target - [dict get $prefix frequency]) / $kvco / $preset_step)))}]
    puts "prefix_${attempt}_code = $code"
    puts "prefix_${attempt}_offset_mhz = [format %.3f [expr {([dict get $prefix frequency] - $f_target) / 1e6}]]"
    if {$wanted_code == $code} break
    if {$attempt == 0} {
        set first_prefix $prefix
        set code $wanted_code
    }
}
set prefix_name $name
set snap [dict get $prefix end]
set v_prefix [dict get $prefix vtune]
set f_free [dict get $prefix frequency]
set latency [dict get $prefix latency]
set amplitude [dict get $prefix amplitude]
set level [dict get $prefix level]
set lock_vtune [expr {$v_prefix + ($f_target - $f_free) / $kvco}]
puts "preset_code = $code"
puts "prefix_ns = [format %.3f [expr {$snap * 1e9}]]"
puts "prefix_drift_pct = [format %.3f [expr {100 * abs($settled_drift($prefix_name))}]]"
puts "free_frequency_ghz = [format %.6f [expr {$f_free / 1e9}]]"
puts "transistor_start_offset_mhz = [format %.3f [expr {($f_free - $f_target) / 1e6}]]"
puts "prefix_vtune_v = [format %.4f $v_prefix]"
puts "fit_amplitude_v = [format %.4f $amplitude]"
puts "fit_level_v = [format %.4f $level]"
puts "lock_vtune_v = [format %.4f $lock_vtune]"
puts "buffer_latency_ps = [format %.2f [expr {$latency * 1e12}]]"
if {[info exists first_prefix]} {
    set kvco_prefix [expr {($f_free - [dict get $first_prefix frequency]) / ($v_prefix - [dict get $first_prefix vtune])}]
    puts "kvco_prefix_mhz_per_v = [format %.2f [expr {$kvco_prefix / 1e6}]]"
}
stage_time prefix [concat $prefix_names coarse_walk] $started

# coarse lock point from the walk once round the cycle, its first sample dropped
if {[catch {
    set run [run_figures coarse_walk]
    set walk [sample_charges coarse_walk $run 2 0]
    if {[llength [dict get $walk errors]] < $coarse_samples} {
        error "[llength [dict get $walk errors]] samples with a whole window, the walk has $coarse_samples"
    }
    set coarse_lock [lockcheck::rising_zero [lrange [dict get $walk errors] 1 end] [lrange [dict get $walk charges] 1 end] $t_osc]
} message]} { fail "coarse walk: $message" }
puts "coarse_lock_point_ps = [format %.3f [expr {$coarse_lock * 1e12}]]"

# reference delay whose first edge after the release puts the first sample at the wanted error; the
# oscillator runs free from the snapshot until then, so its crossings are carried forward
set release [expr {$snap + $release_lead}]
set nominal [expr {$release + 0.5 * $t_ref}]
if {[catch {lockcheck::predicted_error [dict get $prefix crossings] [expr {$nominal + $latency}] 32 $t_osc} predicted]} {
    fail "prefix: $predicted"
}
proc loaded_delay {wanted} {
    return [lockcheck::aligned_delay $::predicted $::nominal $wanted $::t_osc]
}
proc loaded_run {name code delay period until} {
    global release prefix_name dir
    whole_deck $name $code $release $delay $period
    set ::opening($name) "snload [file join $dir $name.sp] [file join $dir $prefix_name.snap]"
    return [list straight_run $name $until]
}

# fit: two walks from the snapshot with the preset released, one reference period a little shorter
# than 32 free-running cycles and one a little longer, about the coarse lock point
set started [clock milliseconds]
set walk_delta [expr {$walk_step_rad / (2 * acos(-1)) * $t_osc}]
set walk_half [expr {$walk_delta * ($walk_samples - $walk_skip - 1) / 2.0}]
set task_sessions [dict create]
foreach direction {up down} sign {1 -1} shift {0 0.5} {
    set period [expr {32.0 / $f_free - $sign * $walk_delta}]
    set wanted [expr {$coarse_lock - $sign * ($walk_half + $walk_skip * $walk_delta) + $shift * $walk_delta}]
    set delay [loaded_delay $wanted]
    set until [expr {$delay + $latency + $walk_samples * $period + 0.3 * $t_ref}]
    dict set task_sessions [loaded_run fit_$direction $code $delay $period $until] [list fit_$direction]
}
set failures [run_tasks [dict keys $task_sessions]]
if {[llength $failures]} {
    report_failures $failures
    fail "the fit walks failed"
}
set walks {}
set hold_lows {}
foreach direction {up down} {
    if {[catch {
        set run [run_figures fit_$direction]
        set peak_lv [expr {max($peak_lv, [sampler_peak [dict get $run wave]])}]
        lappend hold_lows [hold_lowest [dict get $run wave] 0]
        set walk [sample_charges fit_$direction $run 4 $release]
        if {[llength [dict get $walk errors]] < $walk_samples} {
            error "[llength [dict get $walk errors]] samples, the walk has $walk_samples"
        }
        lappend walks $walk
    } message]} { fail "fit_$direction: $message" }
}
set to_time [expr {$t_osc / (2 * acos(-1))}]
if {[catch {lockcheck::walk_fit $walks $walk_skip $t_osc [expr {$walk_window_rad * $to_time}] \
        [expr {$walk_half_span_rad * $to_time}] $walk_least} detector]} {
    fail "fit: $detector"
}
set lock_estimate [dict get $detector lock_point]
set kd [expr {[dict get $detector slope] / $t_ref}]
puts "lock_point_estimate_ps = [format %.3f [expr {$lock_estimate * 1e12}]]"
puts "fit_samples = [dict get $detector samples]"
puts "fit_span_rad = [format %.3f [expr {[dict get $detector span_low] / $to_time}]] [format %.3f [expr {[dict get $detector span_high] / $to_time}]]"
puts "kd_trim4_ua_per_rad = [format %.3f [expr {$kd * 1e6}]]"
stage_time fit {fit_up fit_down} $started

# every run keeps trim 4, which the snapshot fixes; the trim that FINE would set from this Kvco is
# printed beside it (3 + trim pump units)
puts "trim = $trim"
puts "trim_from_fit = [expr {min(7, max(0, round(7 * 200e6 / $kvco) - 3))}]"
set kd_trimmed [expr {$kd * ($trim + 3) / 7.0}]
puts "kd_kvco_ratio = [format %.3f [expr {$kd_trimmed * $kvco / (5.6e-6 * 200e6)}]]"

# settling run sized from the loop that was measured, on the filter's planned 3.3 kohm, 50 pF and 2.5 pF:
# the gap between the two runs must have closed to the tolerance before the judged periods begin.
# a run too short for that can still read settled while its gap swings through zero, so it is not
# taken as locked
if {[catch {lockcheck::settle_estimate $kd_trimmed $kvco {*}$filter $t_ref $f_target \
        [expr {2 * $start_error}] $tolerance 2000} settle_needed]} {
    puts stderr "loop: note: $settle_needed"
    set settle_needed Inf
} else {
    set settle_needed [expr {$settle_needed + $judge_cycles}]
    puts "settle_cycles_needed = $settle_needed"
}
puts "settle_limit = $settle_limit"

# the fitted oscillator crosses zero rising at every whole cycle of its own frequency from t = 0, and
# the reference buffer delays the sample as it does in the whole deck
proc fitted_first_error {vtune} {
    global f_free kvco v_prefix first_edge latency
    set frequency [expr {$f_free + $kvco * ($vtune - $v_prefix)}]
    set sample [expr {$first_edge + $latency}]
    return [expr {round($sample * $frequency) / $frequency - $sample}]
}

# the settling runs start from the first code at or above the lock point plus start_offset, held until
# handoff half a reference period before the first edge, so that the frequency error is never less
# than start_offset
set settle_release [expr {$first_edge - 0.5 * $t_ref}]
set start_vtune [expr {$lock_vtune + $start_offset / $kvco}]
set settle_code [expr {min(63, max(0, int(ceil(($start_vtune - $preset_v0) / $preset_step - 1e-9))))}]
set start_vtune [expr {$preset_v0 + $settle_code * $preset_step}]
puts "settle_preset_code = $settle_code"
puts "start_offset_mhz = [format %.3f [expr {$kvco * ($start_vtune - $lock_vtune) / 1e6}]]"

# settling runs on the fitted oscillator, and ten reference cycles on the whole transistor deck from
# the snapshot, each from +e and -e about the lock point
set started [clock milliseconds]
set fit [fitted_netlist $f_free $kvco [format %.5f $v_prefix] [format %.4f $amplitude] [format %.4f $level] $settle_code]
set fitted_first [fitted_first_error $start_vtune]
set task_sessions [dict create {settle_task} {settle_plus settle_minus}]
foreach side {plus minus} sign {1 -1} {
    set wanted [expr {$lock_estimate + $sign * $start_error}]
    set settle_delay($side) [aligned_delay $fitted_first $wanted]
    closed_deck settle_$side $coarse $mid $settle_delay($side) \
        [expr {$settle_delay($side) + ($settle_limit + 0.2) * $t_ref}] $fit [list $settle_code $settle_release]

    set delay [loaded_delay $wanted]
    set until [expr {$delay + $latency + ($transistor_cycles + 0.2) * $t_ref}]
    dict set task_sessions [loaded_run transistor_$side $code $delay $t_ref $until] [list transistor_$side]
}

# a pair that has not settled within half as long again as the measured loop asks is not locked, so
# it stops there rather than at the hard cap
proc settle_cap {} {
    global settle_limit settle_needed settle_margin
    return [lockcheck::settle_cap $settle_needed $settle_limit $settle_margin]
}

# the settling pair is read at its checkpoints and stops once both runs have met. The first checkpoint
# comes after gain_cycles, where the gap between the runs shows the loop gain that sizes the run
proc settle_task {state} {
    global settle_limit settle_needed judge_cycles gain_cycles t_ref settle_delay saves start_error tolerance
    set first [expr {$state eq "start"}]
    set done [expr {$first ? 0 : $state}]
    if {!$first} {
        set ::settle_cycles $done
        set plus [run_figures settle_plus]
        set minus [run_figures settle_minus]
        set ::settling [lockcheck::settling $plus $minus $start_error $tolerance $judge_cycles $::t_osc]
        settle_gain [lockcheck::run_gaps $plus $minus $::t_osc]
        if {[dict get $::settling locked] && $done >= $settle_needed} { return done }
    }
    set cap [settle_cap]
    set next [lockcheck::next_check $done $settle_needed $cap $judge_cycles]
    if {$first && $next ne ""} { set next [expr {min($next, $gain_cycles)}] }
    if {$next eq ""} { return done }
    foreach side {plus minus} {
        set until [expr {$next < $settle_limit ? $settle_delay($side) + ($next + 0.2) * $t_ref : ""}]
        session_segment settle_$side $until $saves(settle_$side) $first
    }
    return $next
}

# the loop gain that the gaps show, as a factor on the Kd Kvco of the fit runs. Where the model at that
# gain follows the gaps within a quarter of the tolerance, it sizes the run in place of the fit, in
# either direction: the fit runs see the detector at only six points
proc settle_gain {gaps} {
    global kd_trimmed kvco filter t_ref f_target start_error tolerance judge_cycles
    if {[catch {lockcheck::fit_loop_gain $gaps $kd_trimmed $kvco {*}$filter $t_ref $f_target} gain]} {
        puts stderr "loop: note: $gain"
        return
    }
    set ::settle_gain $gain
    if {[dict get $gain rms] > $tolerance / 4.0} return
    if {[catch {lockcheck::settle_estimate [expr {[dict get $gain factor] * $kd_trimmed}] $kvco {*}$filter \
            $t_ref $f_target [expr {2 * $start_error}] $tolerance 2000} cycles]} {
        set ::settle_needed Inf
    } else {
        set ::settle_needed [expr {$cycles + $judge_cycles}]
    }
}

set failures [run_tasks [dict keys $task_sessions]]
set failed {}
foreach {task message} $failures {
    puts stderr "loop: $message"
    lappend failed {*}[dict get $task_sessions $task]
}
stage_time settle {settle_plus settle_minus} $started
stage_time transistor {transistor_plus transistor_minus} $started

# settling runs, printed first so that a failed transistor run still leaves them
set settled ""
if {"settle_plus" ni $failed && "settle_minus" ni $failed} {
    set settled [dict get $settling locked]
    puts "settle_cycles = $settle_cycles"
    puts "fit_locked = $settled"
    puts "fit_start_plus_ps = [format %.3f [expr {[dict get $settling start_plus] * 1e12}]]"
    puts "fit_start_minus_ps = [format %.3f [expr {[dict get $settling start_minus] * 1e12}]]"
    puts "fit_final_gap_ps = [format %.3f [expr {[dict get $settling gap] * 1e12}]]"
    puts "fit_final_spread_ps = [format %.3f [expr {[dict get $settling spread] * 1e12}]]"
    puts "fit_count_error = [dict get $settling count_error]"
    puts "fit_lock_point_ps = [format %.3f [expr {[dict get $settling lock_point] * 1e12}]]"
    if {[info exists settle_gain]} {
        puts "settle_gain_factor = [format %.3f [dict get $settle_gain factor]]"
        puts "settle_gain_rms_ps = [format %.3f [expr {[dict get $settle_gain rms] * 1e12}]]"
    } else {
        puts stderr "loop: note: the settling gaps fit no loop gain, so settle_gain_factor is not printed"
    }
    if {$settle_needed ne "Inf"} { puts "settle_cycles_used = $settle_needed" }
    puts "settle_cap = [settle_cap]"
}
if {"transistor_plus" in $failed || "transistor_minus" in $failed} {
    puts "cpu_s = [format %.0f $cpu_total]"
    fail "the transistor runs failed, so there is no count, correction or lock"
}

# transistor runs; their samples before the release belong to the prefix. They start in lock, so
# their count catches a cycle slip within lock; a free-running oscillator a few MHz off still counts
# 320 in ten periods, and it is the settling verdict that catches it
set plus [run_figures transistor_plus]
set minus [run_figures transistor_minus]
foreach side {plus minus} {
    set run [set $side]
    set kept {}
    foreach sample [dict get $run samples] error [dict get $run phase] {
        if {$sample >= $release} { lappend kept $sample $error }
    }
    dict set run samples [lmap {sample error} $kept {set sample}]
    dict set run phase [lmap {sample error} $kept {set error}]
    set $side $run
}
if {[catch {lockcheck::correction $plus $minus $transistor_cycles $t_osc} correction]} { fail "transistor runs: $correction" }
set correction_sign [dict get $correction correction_sign]
set count_error [dict get $correction count_error]
foreach side {plus minus} run [list $plus $minus] {
    set phase [dict get $run phase]
    set start($side) [lockcheck::wrap [expr {[lindex $phase 0] - $lock_estimate}] $t_osc]
    set end($side) [lockcheck::wrap [expr {[lindex $phase $transistor_cycles] - $lock_estimate}] $t_osc]
    set next [lockcheck::wrap [expr {[lindex $phase 1] - $lock_estimate}] $t_osc]
    set single($side) [measure::first_correction [list $start($side) $next]]
}

# whole deck against the fit: mean frequency over the ten cycles against the fitted oscillator at the
# mean vtune. Both sides run at 50 steps a cycle on the same deck, so the step's frequency error cancels
set offsets {}
set swing_drifts {}
foreach side {plus minus} run [list $plus $minus] {
    set wave [dict get $run wave]
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set samples [dict get $run samples]
    set from [lindex $samples 0]
    set to [lindex $samples $transistor_cycles]
    set frequency [measure::frequency [dict get $run oscillator] $from $to]
    set mean_vtune [lockcheck::mean_over $times [lindex $columns 2] $from $to]
    lappend offsets [expr {$frequency - ($f_free + $kvco * ($mean_vtune - $v_prefix))}]
    set power($side) [lockcheck::power_mw $times [lrange $columns 5 8] $from $to]

    # differential peak in the first and the last judged period, since a swing still moving also moves
    # the frequency
    foreach window {first last} window_start [list $from [lindex $samples [expr {$transistor_cycles - 1}]]] \
            window_end [list [lindex $samples 1] $to] {
        set peak 0.0
        foreach time $times value [lindex $columns 0] {
            if {$time >= $window_start && $time <= $window_end} { set peak [expr {max($peak, abs($value))}] }
        }
        set swing($side,$window) $peak
    }
    lappend swing_drifts [expr {$swing($side,last) / $swing($side,first) - 1}]
    set peak_lv [expr {max($peak_lv, [sampler_peak $wave])}]
    if {[catch {hold_lowest $wave 0} low]} { fail "transistor_$side: $low" }
    lappend hold_lows $low
}
set offset [lindex $offsets 0]
foreach value $offsets {
    if {abs($value) > abs($offset)} { set offset $value }
}

puts "transistor_gap_start_ps = [format %.3f [expr {[dict get $correction gap_start] * 1e12}]]"
puts "transistor_gap_end_ps = [format %.3f [expr {[dict get $correction gap_end] * 1e12}]]"
puts "whole_deck_offset_mhz = [format %.3f [expr {$offset / 1e6}]]"
puts "whole_deck_offset_plus_mhz = [format %.3f [expr {[lindex $offsets 0] / 1e6}]]"
puts "whole_deck_offset_minus_mhz = [format %.3f [expr {[lindex $offsets 1] / 1e6}]]"
puts "hold_min_prefix_v = [format %.3f $hold_prefix]"
puts "hold_min_v = [format %.3f [tcl::mathfunc::min {*}$hold_lows]]"
puts "transistor_swing_drift_pct = [format %.2f [expr {100 * [lindex [lsort -real -decreasing [lmap value $swing_drifts {expr {abs($value)}}]] 0]}]]"
puts "transistor_start_plus_ps = [format %.3f [expr {$start(plus) * 1e12}]]"
puts "transistor_end_plus_ps = [format %.3f [expr {$end(plus) * 1e12}]]"
puts "transistor_start_minus_ps = [format %.3f [expr {$start(minus) * 1e12}]]"
puts "transistor_end_minus_ps = [format %.3f [expr {$end(minus) * 1e12}]]"
puts "first_correction_plus = $single(plus)"
puts "first_correction_minus = $single(minus)"
puts "form = 2"
puts "cpu_s = [format %.0f $cpu_total]"
puts "wall_s = [format %.0f [expr {([clock milliseconds] - $wall_start) / 1000.0}]]"
puts "count_error = $count_error"
puts "correction_sign = $correction_sign"
puts "power_mw = [format %.2f [expr {($power(plus) + $power(minus)) / 2.0}]]"
puts "peak_lv_v = [format %.3f $peak_lv]"
if {$settled eq ""} { fail "the settling runs failed, so there is no lock verdict" }
puts "locked = [lockcheck::verdict $settled $settle_cycles $settle_needed $count_error $correction_sign]"
