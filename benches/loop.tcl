set root [pwd]
source [file join $root benches lib measure.tcl]

set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

# loop constants
set f_ref 400e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {32 * $f_ref}]
set t_osc [expr {1.0 / $f_target}]
set step [expr {$t_osc / 50.0}]
set start_error 5e-12
set settle_cycles 240
set judge_cycles 20
set settle_tolerance 1e-12
set probe_steps 2000
set full_run_limit 150000
set first_edge 2.0e-9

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
    set oscillator ".include $root/spice/osc.spice"
    if {$standins ne ""} { set oscillator "" }
    return [join [list \
        $title \
        ".include $env(SIGNOFF_HEADER)" \
        $standins \
        ".include $env(SIGNOFF_NETLIST)" \
        $oscillator \
        ".include $root/spice/ilmsubsampler.spice" \
        ".option method=trap" \
        ""] \n]
}

proc supplies {} {
    global env
    return [join [list \
        "vvcc vcc 0 $env(SIGNOFF_VCC)" \
        "vvdd vdd 0 $env(SIGNOFF_VDD)" \
        ""] \n]
}

proc controls {coarse mid} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($coarse >> $bit) & 1 ? $vdd : 0}]
        lappend lines "vcoarse$bit coarse\[$bit\] 0 $level"
    }
    for {set unit 0} {$unit < 64} {incr unit} {
        set level [expr {$unit < $mid ? 0 : $vdd}]
        lappend lines "vmid$unit mid_n\[$unit\] 0 $level"
    }
    lappend lines "vtrim2 trim\[2\] 0 $vdd" "vtrim1 trim\[1\] 0 0" "vtrim0 trim\[0\] 0 0"
    lappend lines "vpd pd_helper 0 $vdd"
    return "[join $lines \n]\n"
}

# 50 ohm source with 80 ps 10-90% edges; a linear ramp of 100 ps has 80 ps from 10 to 90%
proc reference {delay} {
    global vdd t_ref
    set high [expr {$t_ref / 2.0 - 100e-12}]
    return "vrefsource refsource 0 pulse(0 $vdd $delay 100p 100p $high $t_ref)\nrrefsource refsource ref 50\n"
}

proc top {} {
    set pins {ref outi_p outi_n outq_p outq_n vcc vdd 0}
    for {set bit 3} {$bit >= 0} {incr bit -1} { lappend pins "coarse\[$bit\]" }
    for {set unit 63} {$unit >= 0} {incr unit -1} { lappend pins "mid_n\[$unit\]" }
    lappend pins {trim[2]} {trim[1]} {trim[0]} preset_en pd_helper
    lappend pins clk_logic ref_ok beat_hi beat_lo out_lo in_lo in_hi out_hi
    lappend pins {johnson[3]} {johnson[2]} {johnson[1]} {johnson[0]} vtune
    set lines [list "xdut [join $pins] ilmsubsampler"]

    # spine load on every output pin
    foreach pin {outi_p outi_n outq_p outq_n} {
        lappend lines "cnear_$pin $pin 0 100f" "rspine_$pin $pin far_$pin 50" "cfar_$pin far_$pin 0 200f"
    }
    lappend lines "vpreset preset_en 0 0"
    return "[join $lines \n]\n"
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
    if {![regexp {Transient iterations = (\d+)} $log - iterations] || ![regexp {Total analysis time \(seconds\) = (\S+)} $log - seconds]} {
        fail "$name: no iteration count or analysis time in the log"
    }
    set ::cpu_total [expr {$::cpu_total + $seconds}]
    return [list $iterations $seconds]
}

# open-loop frequency at fixed codes and vtune, the whole macro loading the oscillator
proc frequency {coarse mid vtune} {
    global step t_osc first_edge
    set name "freq_${coarse}_${mid}_[format %.3f $vtune]"
    set stop [expr {$first_edge + 80 * $t_osc}]
    set text [deck_head "open-loop frequency"]
    append text [supplies] [controls $coarse $mid] [reference $first_edge] [top]
    append text "vforce vtune_force 0 $vtune\nrforce vtune_force vtune 1\n"
    append text ".ic v(xdut.ep)=1.1 v(xdut.en)=0.9\n"
    append text ".tran $step $stop 0 $step\n"
    append text [control $name "v(xdut.ep,xdut.en) v(xdut.ep)"]
    run_deck $name $text
    set wave [measure::read_wrdata [file join $::dir $name.txt]]
    set times [dict get $wave time]
    lassign [dict get $wave values] values emitter
    set rising [measure::crossings $times $values 0 rise]

    # swing and level over the last ten cycles, for the fitted oscillator
    set from [expr {$stop - 10 * $t_osc}]
    set peak 0.0
    set sum 0.0
    set count 0
    foreach time $times value $values level $emitter {
        if {$time < $from} continue
        set peak [expr {max($peak, abs($value))}]
        set sum [expr {$sum + $level}]
        incr count
    }
    set ::osc_amplitude [expr {$peak / 2.0}]
    set ::osc_level [expr {$sum / $count}]
    return [measure::frequency $rising $first_edge $stop]
}

# closed-loop deck from preset codes and vtune; returns the cpu seconds
proc closed_loop {name coarse mid vtune delay cycles {oscillator transistor}} {
    global step t_ref first_edge
    set stop [expr {$delay + $cycles * $t_ref}]
    set standins ""
    if {$oscillator ne "transistor"} { set standins $oscillator }
    set text [deck_head "closed loop from presets" $standins]
    append text [supplies] [controls $coarse $mid] [reference $delay] [top]
    append text ".ic v(xdut.vtune)=$vtune v(xdut.xfilter.zero)=$vtune v(xdut.ep)=1.1 v(xdut.en)=0.9\n"
    append text ".tran $step $stop 0 $step\n"
    set save "v(xdut.ep,xdut.en) v(xdut.trk) v(xdut.vtune) v(vcc) i(vvcc) v(vdd) i(vvdd)"
    append text [control $name $save]
    return [run_deck $name $text]
}

# sampling instants and the phase error at each of them
proc errors {name} {
    global t_osc lock_edge
    set wave [measure::read_wrdata [file join $::dir $name.txt]]
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set oscillator [measure::crossings $times [lindex $columns 0] 0 $lock_edge]
    set samples [measure::crossings $times [lindex $columns 1] [expr {$::vdd / 2.0}] fall]
    return [list $oscillator $samples [measure::phase_errors $oscillator $samples $t_osc] $wave]
}

proc power_mw {wave from to} {
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set total 0.0
    foreach {volts amps} {3 4 5 6} {
        set total [expr {$total + [measure::average_power $times [lindex $columns $volts] [lindex $columns $amps] $from $to]}]
    }
    return [expr {$total * 1e3}]
}

# reference delay that puts the first sample start_error after the locking crossing
proc aligned_delay {probe_name offset} {
    global first_edge t_osc
    lassign [errors $probe_name] oscillator samples phase
    set first [lindex $phase 0]
    set delay [expr {$first_edge - $first + $offset}]
    while {$delay < $first_edge - $t_osc / 2.0} { set delay [expr {$delay + $t_osc}] }
    while {$delay > $first_edge + $t_osc / 2.0} { set delay [expr {$delay - $t_osc}] }
    return $delay
}

# preset search from measured frequencies
set cpu_total 0.0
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
    if {$move != 0 && abs($measured - $previous) > 0} {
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
puts "preset: coarse $coarse mid $mid vtune [format %.4f $vtune], band step [format %.1f [expr {$band_step / 1e6}]] MHz, mid step [format %.2f [expr {$mid_step / 1e6}]] MHz, kvco [format %.1f [expr {$kvco / 1e6}]] MHz/V"
puts "preset search: [format %.0f $cpu_total] s of ngspice analysis"

# probe: the first steps of the closed loop, timed
set probe_cycles [expr {$probe_steps * $step / $t_ref}]
lassign [closed_loop probe $coarse $mid $vtune $first_edge $probe_cycles] probe_iterations probe_seconds
set probe_stop [expr {$first_edge + $probe_cycles * $t_ref}]
set scale [expr {($first_edge + $settle_cycles * $t_ref) / $probe_stop}]
set projected [expr {round($probe_iterations * $scale)}]
puts "probe: $probe_iterations iterations in [format %.1f $probe_seconds] s; settling run projected at $projected iterations, about [format %.0f [expr {$probe_seconds * $scale}]] s"

# fitted oscillator and load-only dividers with the pins of the cells they stand for
proc osc_fit_lines {f_centre kvco} {
    global root f_target
    set pins {vcc vdd vss ep en vtune}
    for {set bit 3} {$bit >= 0} {incr bit -1} { lappend pins "coarse\[$bit\]" }
    for {set unit 63} {$unit >= 0} {incr unit -1} { lappend pins "mid_n\[$unit\]" }
    lappend pins v_amp v_half vb_tail
    set amplitude [format %.4f $::osc_amplitude]
    set level [format %.4f $::osc_level]
    return [join [list \
        ".include $root/benches/standins.spice" \
        ".subckt osc [join $pins]" \
        "xfit ep en vtune vss osc_fit f0=$f_centre kvco=$kvco vt0=0.6 amp=$amplitude vdc=$level rout=20 fnom=$f_target" \
        ".ends osc" \
        ".subckt iq_divider ep en ip in qp qn vb_tail vcc vss" \
        "cloadp ep vss 20f" \
        "cloadn en vss 20f" \
        "rip ip vcc 1k" "rin in vcc 1k" "rqp qp vcc 1k" "rqn qn vcc 1k" \
        ".ends iq_divider" \
        ".subckt out_buffer inp inn outp outn vb_tail vcc vss" \
        "routp outp vcc 1k" "routn outn vcc 1k" \
        ".ends out_buffer" \
        ".subckt freq_helper ip in qp qn pd johnson\[3\] johnson\[2\] johnson\[1\] johnson\[0\] vb_tail vcc vdd vss" \
        "rj3 johnson\[3\] vss 1meg" "rj2 johnson\[2\] vss 1meg" "rj1 johnson\[1\] vss 1meg" "rj0 johnson\[0\] vss 1meg" \
        ".ends freq_helper" \
        ""] \n]
}

# lock judged on the last judge_cycles samples, against the settled error
proc judge {name} {
    global judge_cycles settle_tolerance t_osc t_ref
    lassign [errors $name] oscillator samples phase wave
    if {[llength $phase] < $judge_cycles + 2} { fail "$name: only [llength $phase] samples" }
    set tail [lrange $phase end-[expr {$judge_cycles - 1}] end]
    set settled [measure::settled $phase $settle_tolerance $judge_cycles]
    set final 0.0
    foreach value $tail { set final [expr {$final + $value / $judge_cycles}] }
    set last [lindex $samples end]
    set first [lindex $samples end-10]
    set count [measure::count_between $oscillator $first $last]
    set near [expr {abs($final) < $t_osc / 4.0}]
    return [dict create settled $settled near $near final $final count $count phase $phase wave $wave samples $samples]
}

set delay [aligned_delay probe $start_error]
set form full
if {$projected > $full_run_limit} { set form two_run }
puts "form: $form"

if {$form eq "full"} {
    closed_loop settle $coarse $mid $vtune $delay $settle_cycles
    set result [judge settle]
    set phase [dict get $result phase]
    set final [dict get $result final]
    set relative {}
    foreach value $phase { lappend relative [expr {$value - $final}] }
    set correction [measure::first_correction [list [lindex $relative 0] [lindex $relative 8]]]
    set count_error [expr {[dict get $result count] - 320}]
    set samples [dict get $result samples]
    set power [power_mw [dict get $result wave] [lindex $samples end-4] [lindex $samples end]]
    set locked [expr {[dict get $result settled] && [dict get $result near] && $count_error == 0 && $correction == 1}]
    puts "start_error_ps = [format %.3f [expr {[lindex $relative 0] * 1e12}]]"
    puts "static_error_ps = [format %.3f [expr {$final * 1e12}]]"
} else {
    # settling run on the fitted oscillator, then ten reference cycles on transistors from either side of lock
    set fit [osc_fit_lines $f_centre $kvco]
    closed_loop settle_fit $coarse $mid $vtune $delay $settle_cycles $fit
    set result [judge settle_fit]
    set final [dict get $result final]
    set settle_ok [expr {[dict get $result settled] && [dict get $result near]}]
    puts "fit_settled = $settle_ok"
    puts "fit_static_error_ps = [format %.3f [expr {$final * 1e12}]]"

    closed_loop ten_early $coarse $mid $vtune [aligned_delay probe $start_error] 10.2
    closed_loop ten_late $coarse $mid $vtune [aligned_delay probe [expr {-$start_error}]] 10.2
    lassign [errors ten_early] oscillator samples phase_early wave
    lassign [errors ten_late] - - phase_late -
    set spread {}
    foreach a $phase_early b $phase_late { lappend spread [expr {($a - $b) / 2.0}] }
    set correction [measure::first_correction [list [lindex $spread 0] [lindex $spread end]]]
    if {[llength $samples] != 11} { fail "ten_early: [llength $samples] samples, not 11" }
    set count_error [expr {[measure::count_between $oscillator [lindex $samples 0] [lindex $samples end]] - 320}]
    set power [power_mw $wave [lindex $samples end-4] [lindex $samples end]]
    set locked [expr {$settle_ok && $count_error == 0 && $correction == 1}]
    puts "start_error_ps = [format %.3f [expr {[lindex $spread 0] * 1e12}]]"
    puts "ten_cycle_error_ps = [format %.3f [expr {[lindex $spread end] * 1e12}]]"
}

puts "two_run = [expr {$form eq {two_run}}]"
puts "cpu_s = [format %.0f $cpu_total]"
puts "locked = $locked"
puts "count_error = $count_error"
puts "correction_sign = $correction"
puts "power_mw = [format %.2f $power]"
