set root [pwd]
source [file join $root benches lib lockcheck.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# loop constants
set f_ref 400e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {32 * $f_ref}]
set t_osc [expr {1.0 / $f_target}]
set step [expr {$t_osc / 50.0}]
set fit_step [expr {$t_osc / 25.0}]
set start_error 5e-12
set first_edge 4.0e-9
set frequency_cycles 24
set settle_cycles 100
set judge_cycles 20
set settle_tolerance 1e-12
set transistor_cycles 10.2

# a whole transistor settling run is allowed up to this many ngspice iterations, about 15 minutes here
set full_run_limit 150000

# the pump sinks current from vtune while hp is above hn, so the loop settles on the rising crossing of ep-en
set lock_edge rise

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc control {name saves} {
    return ".control\nset num_threads=1\nrun\nrusage all\nwrdata [file join $::dir $name.txt] $saves\n.endc\n"
}

# decks
proc deck_head {title {standins ""}} {
    global env root
    set lines [list $title ".include $env(SIGNOFF_HEADER)"]
    if {$standins ne ""} {
        lappend lines $standins
    }
    lappend lines ".include $env(SIGNOFF_NETLIST)"
    if {$standins eq ""} {
        lappend lines ".include $root/spice/osc.spice"
    }
    lappend lines ".include $root/spice/ilmsubsampler.spice" ".option method=trap klu" ""
    return [join $lines \n]
}

proc supplies {} {
    global env
    return "vvcc vcc 0 $env(SIGNOFF_VCC)\nvvdd vdd 0 $env(SIGNOFF_VDD)\n"
}

proc bus {name width} {
    set pins {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins "$name\[$bit\]"
    }
    return $pins
}

proc controls {coarse mid} {
    global vdd trim
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($coarse >> $bit) & 1 ? $vdd : 0}]
        lappend lines "vcoarse$bit coarse\[$bit\] 0 $level"
    }
    for {set unit 0} {$unit < 64} {incr unit} {
        set level [expr {$unit < $mid ? 0 : $vdd}]
        lappend lines "vmid$unit mid_n\[$unit\] 0 $level"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {($trim >> $bit) & 1 ? $vdd : 0}]
        lappend lines "vtrim$bit trim\[$bit\] 0 $level"
    }
    lappend lines "vpd pd_helper 0 $vdd" "vpreset preset_en 0 0"
    return "[join $lines \n]\n"
}

# 50 ohm source with 80 ps 10-90% edges; a linear ramp of 100 ps has 80 ps from 10 to 90%
proc reference {delay} {
    global vdd t_ref
    set high [expr {$t_ref / 2.0 - 100e-12}]
    return "vrefsource refsource 0 pulse(0 $vdd $delay 100p 100p $high $t_ref)\nrrefsource refsource ref 50\n"
}

proc spine {} {
    set lines {}
    foreach pin {outi_p outi_n outq_p outq_n} {
        lappend lines "cnear_$pin $pin 0 100f" "rspine_$pin $pin far_$pin 50" "cfar_$pin far_$pin 0 200f"
    }
    return "[join $lines \n]\n"
}

proc top {} {
    set pins [list ref outi_p outi_n outq_p outq_n vcc vdd 0 {*}[bus coarse 4] {*}[bus mid_n 64]]
    lappend pins {*}[bus trim 3] preset_en pd_helper clk_logic ref_ok beat_hi beat_lo
    lappend pins out_lo in_lo in_hi out_hi {*}[bus johnson 4] vtune
    return "xdut [join $pins] ilmsubsampler\n[spine]"
}

# the coil is a short at DC, so a small differential step on the bases starts the tank near its final swing;
# the bases sit at the centre-tap level that osc_core sets, 0.793 of vcc
proc kick {instance} {
    set centre [expr {0.793 * $::env(SIGNOFF_VCC)}]
    return [format ".ic v(%s.bp)=%.4f v(%s.bn)=%.4f\n" $instance [expr {$centre + 0.01}] $instance [expr {$centre - 0.01}]]
}

proc run_deck {name text} {
    global dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $text
    puts $handle ".end"
    close $handle
    if {[catch {exec ngspice -b $path > [file join $dir $name.log] 2>@1} message]} {
        fail "ngspice failed on $name: $message"
    }
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector} $line]} {
            fail "$name: $line"
        }
    }
    if {![regexp {Transient iterations = (\d+)} $log - iterations]
        || ![regexp {Total analysis time \(seconds\) = (\S+)} $log - seconds]} {
        fail "$name: no iteration count or analysis time in the log"
    }
    set ::cpu_total [expr {$::cpu_total + $seconds}]
    return [list $iterations $seconds]
}

# open-loop frequency at fixed codes and vtune, the oscillator with every block that hangs on its emitters
proc frequency {coarse mid vtune} {
    global step t_osc first_edge frequency_cycles
    set name "freq_${coarse}_${mid}_[format %.3f $vtune]"
    set stop [expr {$first_edge + $frequency_cycles * $t_osc}]
    set text [deck_head "open-loop frequency"]
    append text [supplies] [controls $coarse $mid] [reference $first_edge]
    append text "xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias\n"
    append text "xosc vcc vdd 0 ep en vtune [join [bus coarse 4]] [join [bus mid_n 64]] v_amp v_half vb_tail osc\n"
    append text "xref ref trk trkb pulse strobe clk_logic ref_ok vdd 0 ref_buffer\n"
    append text "xsampler ep en trk trkb hp hn v_half vdd 0 sampler\n"
    append text "xdivider ep en ip in qp qn vb_tail vcc 0 iq_divider\n"
    append text "vtune vtune 0 $vtune\n"
    append text [kick xosc]
    append text ".tran $step $stop 0 $step\n"
    append text [control $name "v(ep,en) v(ep)"]
    run_deck $name $text
    set wave [measure::read_wrdata [file join $::dir $name.txt]]
    set times [dict get $wave time]
    lassign [dict get $wave values] values emitter
    set rising [measure::crossings $times $values 0 rise]

    # swing and level over the last ten cycles, for the fitted oscillator
    set from [expr {$stop - 10 * $t_osc}]
    set swing {}
    set sum 0.0
    set count 0
    foreach time $times value $values level $emitter {
        if {$time < $from} continue
        lappend swing [expr {abs($value)}]
        set sum [expr {$sum + $level}]
        incr count
    }
    set ::osc_amplitude [expr {[measure::worst $swing max] / 2.0}]
    set ::osc_level [expr {$sum / $count}]
    return [measure::frequency $rising $first_edge $stop]
}

# fitted oscillator and load-only dividers with the pins of the cells they stand for
proc osc_fit_lines {f_centre kvco} {
    global root f_target
    set pins [list vcc vdd vss ep en vtune {*}[bus coarse 4] {*}[bus mid_n 64] v_amp v_half vb_tail]
    set amplitude [format %.4f $::osc_amplitude]
    set level [format %.4f $::osc_level]
    return [join [list \
        ".include $root/benches/standins.spice" \
        ".subckt osc [join $pins]" \
        "xfit ep en vtune vss osc_fit f0=$f_centre kvco=$kvco vt0=0.6 amp=$amplitude vdc=$level rout=20 fnom=$f_target" \
        ".ends osc" \
        ".subckt iq_divider ep en ip in qp qn vb_tail vcc vss" \
        "cloadp ep vss 12f" "cloadn en vss 12f" \
        "rip ip vcc 1k" "rin in vcc 1k" "rqp qp vcc 1k" "rqn qn vcc 1k" \
        ".ends iq_divider" \
        ".subckt out_buffer inp inn outp outn vb_tail vcc vss" \
        "routp outp vcc 1k" "routn outn vcc 1k" \
        ".ends out_buffer" \
        ".subckt freq_helper ip in qp qn pd [join [bus johnson 4]] vb_tail vcc vdd vss" \
        "rj3 johnson\[3\] vss 1meg" "rj2 johnson\[2\] vss 1meg" "rj1 johnson\[1\] vss 1meg" "rj0 johnson\[0\] vss 1meg" \
        ".ends freq_helper" \
        ""] \n]
}

# closed loop from preset codes and vtune, started with the oscillator kicked at t = 0
proc closed_loop {name coarse mid vtune delay cycles {fit ""}} {
    global step fit_step t_ref
    set stop [expr {$delay + $cycles * $t_ref}]
    set text [deck_head "closed loop from presets" $fit]
    append text [supplies] [controls $coarse $mid] [reference $delay] [top]
    append text ".ic v(vtune)=$vtune v(xdut.xfilter.zero)=$vtune\n"
    if {$fit eq ""} { append text [kick xdut.xosc] }
    set tmax [expr {$fit eq "" ? $step : $fit_step}]
    append text ".tran $tmax $stop 0 $tmax\n"
    set save "v(xdut.ep,xdut.en) v(xdut.trk) v(vtune) v(xdut.pulse) v(vcc) i(vvcc) v(vdd) i(vvdd)"
    append text [control $name $save]
    return [run_deck $name $text]
}

# oscillator crossings, sampling instants (trk falling) and the phase error at each sample
proc errors {name} {
    global t_osc lock_edge vdd
    set wave [measure::read_wrdata [file join $::dir $name.txt]]
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set oscillator [measure::crossings $times [lindex $columns 0] 0 $lock_edge]
    set samples [measure::crossings $times [lindex $columns 1] [expr {$vdd / 2.0}] fall]
    return [dict create oscillator $oscillator samples $samples \
        phase [measure::phase_errors $oscillator $samples $t_osc] wave $wave]
}

proc power_mw {wave from to} {
    set columns [dict get $wave values]
    return [lockcheck::power_mw [dict get $wave time] [lrange $columns 4 7] $from $to]
}

# vtune step across the first pump pulse, as the change of oscillator phase it makes over one reference period
proc first_correction {result error kvco} {
    global vdd t_ref f_target
    set wave [dict get $result wave]
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set rise [lindex [measure::crossings $times [lindex $columns 3] [expr {$vdd / 2.0}] rise] 0]
    set fall [lindex [measure::crossings $times [lindex $columns 3] [expr {$vdd / 2.0}] fall] 0]
    if {$rise eq "" || $fall eq "" || $fall <= $rise} { fail "no whole first pump pulse" }
    set before [lockcheck::value_at $times [lindex $columns 2] [expr {$rise - 20e-12}]]
    set after [lockcheck::value_at $times [lindex $columns 2] [expr {$fall + 100e-12}]]
    puts "first_pulse_dvtune_mv = [format %.4f [expr {($after - $before) * 1e3}]]"
    set next [lockcheck::predicted_error $error [expr {$after - $before}] $kvco $t_ref $f_target]
    return [measure::first_correction [list $error $next]]
}

# reference delay that puts the first sample at the given error from the locking crossing
proc aligned_delay {probe wanted} {
    global first_edge t_osc
    set first [lindex [dict get [errors $probe] phase] 0]
    return [lockcheck::aligned_delay $first $first_edge $wanted $t_osc]
}

# lock judged on the last judge_cycles samples against their own mean
proc judge {name} {
    global judge_cycles settle_tolerance t_osc
    set result [errors $name]
    set verdict [lockcheck::verdict [dict get $result phase] [dict get $result samples] \
        [dict get $result oscillator] $judge_cycles $settle_tolerance $t_osc]
    return [dict merge $result $verdict]
}

# preset search from measured frequencies
set cpu_total 0.0
set trim 4
set coarse 8
set mid 32
set band_step 110e6
set measured [frequency $coarse $mid 0.6]
for {set round 0} {$round < 3} {incr round} {
    set move [expr {round(($measured - $f_target) / $band_step)}]
    if {$move == 0} break
    set coarse [expr {min(15, max(0, $coarse + $move))}]
    set previous $measured
    set measured [frequency $coarse $mid 0.6]
    if {abs($measured - $previous) > 0} {
        set band_step [expr {abs($measured - $previous) / abs($move)}]
    }
}
set probe_mid 40
set f_mid [frequency $coarse $probe_mid 0.6]
set mid_step [expr {($measured - $f_mid) / ($probe_mid - $mid)}]
if {$mid_step <= 0} { fail "mid bank moves the wrong way: [expr {$mid_step / 1e6}] MHz a unit" }
set mid [expr {min(63, max(1, $mid + round(($measured - $f_target) / $mid_step)))}]
set f_centre [frequency $coarse $mid 0.6]
set f_upper [frequency $coarse $mid 0.7]
set kvco [expr {($f_upper - $f_centre) / 0.1}]
if {$kvco <= 0} { fail "varactor tunes the wrong way: [expr {$kvco / 1e6}] MHz/V" }
set vtune [expr {min(0.85, max(0.35, 0.6 + ($f_target - $f_centre) / $kvco))}]

# pump trim from the measured Kvco, as FINE sets it: code 4 is seven units for 200 MHz/V, one unit a code
set trim [expr {min(7, max(0, round(7 * 200e6 / $kvco) - 3))}]
puts "trim = $trim"
puts "preset: coarse $coarse, mid $mid, vtune [format %.4f $vtune]"
puts "band_step_mhz = [format %.2f [expr {$band_step / 1e6}]]"
puts "mid_step_mhz = [format %.3f [expr {$mid_step / 1e6}]]"
puts "kvco_mhz_per_v = [format %.2f [expr {$kvco / 1e6}]]"
puts "preset_frequency_ghz = [format %.6f [expr {$f_centre / 1e9}]]"

# probe: the whole transistor deck up to its first sample, for run size and alignment. The open-loop
# frequency before the first sample moves the preset, since the whole deck loads the divider more
# than the preset search does; a second probe at the moved preset gives the phase for alignment.
set probe_cycles 1.2
lassign [closed_loop probe_search $coarse $mid $vtune $first_edge $probe_cycles] probe_iterations probe_seconds
set probe_stop [expr {$first_edge + $probe_cycles * $t_ref}]
set scale [expr {($first_edge + $settle_cycles * $t_ref) / $probe_stop}]
set projected [expr {round($probe_iterations * $scale)}]
puts "probe: $probe_iterations iterations in [format %.1f $probe_seconds] s, settling run projected at $projected iterations"
set early [dict get [errors probe_search] oscillator]
set f_whole [measure::frequency $early 1.5e-9 [expr {$first_edge - 0.1e-9}]]
set f_centre [expr {$f_centre + $f_whole - ($f_centre + $kvco * ($vtune - 0.6))}]
set vtune [expr {min(0.85, max(0.35, 0.6 + ($f_target - $f_centre) / $kvco))}]
puts "whole_deck_offset_mhz = [format %.3f [expr {($f_whole - $f_target) / 1e6}]]"
puts "preset vtune moved to [format %.4f $vtune]"
closed_loop probe $coarse $mid $vtune $first_edge $probe_cycles
set form [expr {$projected > $full_run_limit ? "two_run" : "full"}]
puts "form: $form"

if {$form eq "full"} {
    closed_loop settle $coarse $mid $vtune [aligned_delay probe $start_error] $settle_cycles
    set result [judge settle]
    set error [expr {[lindex [dict get $result phase] 0] - [dict get $result final]}]
    set correction [first_correction $result $error $kvco]
    set count_error [dict get $result count_error]
    set samples [dict get $result samples]
    set power [power_mw [dict get $result wave] [lindex $samples end-4] [lindex $samples end]]
    set locked [expr {[dict get $result settled] && $count_error == 0 && $correction == 1}]
    puts "start_error_ps = [format %.3f [expr {$error * 1e12}]]"
    puts "static_error_ps = [format %.3f [expr {[dict get $result final] * 1e12}]]"
} else {
    # settling run on the fitted oscillator, twice: the first finds the lock point, the second starts
    # start_error from it, so that the slow tail of the filter zero has only that error to settle
    set fit [osc_fit_lines $f_centre $kvco]
    closed_loop fit_probe $coarse $mid $vtune $first_edge $probe_cycles $fit
    closed_loop find_fit $coarse $mid $vtune [aligned_delay fit_probe $start_error] $settle_cycles $fit
    set found [judge find_fit]
    set lock_point [dict get $found final]
    closed_loop settle_fit $coarse $mid $vtune [aligned_delay fit_probe [expr {$lock_point + $start_error}]] $settle_cycles $fit
    set result [judge settle_fit]
    set final [dict get $result final]
    set samples [dict get $result samples]
    set wave [dict get $result wave]
    set settled_vtune [lockcheck::mean_over [dict get $wave time] [lindex [dict get $wave values] 2] [lindex $samples end-4] [lindex $samples end]]
    set fit_locked [expr {[dict get $result settled] && [dict get $result count_error] == 0}]
    puts "fit_locked = $fit_locked"
    puts "fit_start_error_ps = [format %.3f [expr {([lindex [dict get $result phase] 0] - $final) * 1e12}]]"
    puts "fit_static_error_ps = [format %.3f [expr {$final * 1e12}]]"
    puts "fit_settled_vtune_v = [format %.4f $settled_vtune]"

    # ten reference cycles on transistors, started in lock with the starting error
    closed_loop transistor $coarse $mid $settled_vtune [aligned_delay probe [expr {$final + $start_error}]] $transistor_cycles
    set result [errors transistor]
    set samples [dict get $result samples]
    if {[llength $samples] != 11} { fail "transistor run: [llength $samples] samples, not 11" }
    set phase [dict get $result phase]
    set error [expr {[lindex $phase 0] - $final}]
    set correction [first_correction $result $error $kvco]
    set count_error [expr {[measure::count_between [dict get $result oscillator] [lindex $samples 0] [lindex $samples end]] - 320}]
    set power [power_mw [dict get $result wave] [lindex $samples end-4] [lindex $samples end]]
    set locked [expr {$fit_locked && $count_error == 0 && $correction == 1}]
    puts "start_error_ps = [format %.3f [expr {$error * 1e12}]]"
    puts "end_error_ps = [format %.3f [expr {([lindex $phase end] - $final) * 1e12}]]"
}

puts "two_run = [expr {$form eq {two_run}}]"
puts "cpu_s = [format %.0f $cpu_total]"
puts "locked = $locked"
puts "count_error = $count_error"
puts "correction_sign = $correction"
puts "power_mw = [format %.2f $power]"
