set root [pwd]
source [file join $root benches lib iqcheck.tcl]

set dir $env(SIGNOFF_DIR)
set vcc $env(SIGNOFF_VCC)
set vdd $env(SIGNOFF_VDD)

# timing
set f_osc 12.8e9
set t_ref 2.5e-9
set t_out [expr {2.0 / $f_osc}]
set step [expr {1.0 / ($f_osc * 50.0)}]
set window_cycles 10
set window [expr {$window_cycles * $t_out}]

# The root run settles the oscillator from its operating point with the helper powered down, and
# saves its state at settle. Both cases go on from that state side by side: the helper stays down
# in one, and is released at settle in the other, which waits helper_wait for its bias first. A run
# loaded from a snapshot writes no point before it, so each window starts after settle.
set settle 40e-9
set helper_wait 5e-9
set edge 50e-12
set stop [expr {$settle + $helper_wait + $window + 0.2e-9}]

# oscillator codes
set coarse 8
set mid 32

proc fail {message} {
    puts stderr "iq: $message"
    exit 1
}

proc bus {name width} {
    set pins {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins "$name\[$bit\]"
    }
    return [join $pins]
}

proc controls {} {
    global vdd coarse mid
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vcoarse$bit coarse\[$bit\] 0 [expr {($coarse >> $bit) & 1 ? $vdd : 0}]"
    }
    for {set unit 0} {$unit < 64} {incr unit} {
        lappend lines "vmid$unit mid_n\[$unit\] 0 [expr {$unit < $mid ? 0 : $vdd}]"
    }
    return [join $lines \n]
}

# spine load on every output pin
proc spine {} {
    set lines {}
    foreach {pin far} {outi_p far_i_p outi_n far_i_n outq_p far_q_p outq_n far_q_n} {
        lappend lines "cnear_$pin $pin 0 100f" "rspine_$pin $pin $far 50" "cfar_$pin $far 0 200f"
    }
    return [join $lines \n]
}

# A running Johnson counter has no clean DC state with its clock at mid-rail, so the helper
# is powered down at the operating point and in the root run.
proc power_down {helper} {
    global vdd settle edge
    if {$helper eq "on"} {
        return [format "vpd pd 0 pwl(0 %s %g %s %g 0)" $vdd $settle $vdd [expr {$settle + $edge}]]
    }
    return "vpd pd 0 $vdd"
}

# every run has the same circuit but for the helper's power-down, and the same time step and stop,
# since a run loaded from a snapshot keeps those of the run that saved it
proc circuit {helper} {
    global env root vcc vdd step stop
    set centre [expr {0.793 * $vcc}]
    return [join [list \
        "iq divider on the oscillator, helper $helper" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/osc.spice" \
        "* no KLU: a snapshot saved with it crashes ngspice 45 when loaded" \
        ".option method=trap" \
        "" \
        "vvcc vcc 0 $vcc" \
        "vvdd vdd 0 $vdd" \
        "vvtune vtune 0 0.6" \
        [power_down $helper] \
        [controls] \
        "" \
        "xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias" \
        "xosc vcc vdd 0 ep en vtune [bus coarse 4] [bus mid_n 64] v_amp v_half vb_tail osc" \
        "" \
        "* the sampler is held in track, which is enough for the load that the emitters see here" \
        "vtrk trk 0 $vdd" \
        "vtrkb trkb 0 0" \
        "xsampler ep en trk trkb hp hn v_half vdd 0 sampler" \
        "" \
        "xdiv ep en ip in qp qn vb_tail vcc 0 iq_divider" \
        "xbufi ip in outi_p outi_n vb_tail vcc 0 out_buffer" \
        "xbufq qp qn outq_p outq_n vb_tail vcc 0 out_buffer" \
        "xhelp ip in qp qn pd [bus johnson 4] vb_tail vcc vdd 0 freq_helper" \
        [spine] \
        "" \
        "* the coil is a short at DC, so only a small kick around the centre-tap level starts the tank" \
        [format ".ic v(xosc.bp)=%.4f v(xosc.bn)=%.4f" [expr {$centre + 0.01}] [expr {$centre - 0.01}]] \
        ".tran $step $stop 0 $step" \
        ".end"] \n]
}

proc commands {name end vectors {snapshot ""}} {
    set lines [list "set num_threads=1"]
    if {$snapshot eq ""} {
        lappend lines "source $name.cir"
    } else {
        lappend lines "snload $name.cir $snapshot"
    }
    lappend lines [format "stop when time > %.6g" $end] [expr {$snapshot eq "" ? "run" : "resume"}] \
        "set numdgt=7" "wrdata $name.txt $vectors"
    if {$snapshot eq ""} {
        lappend lines "snsave $name.snap"
    }
    lappend lines quit
    return [join $lines \n]\n
}

proc write_file {name text} {
    global dir
    set handle [open [file join $dir $name] w]
    puts -nonewline $handle $text
    close $handle
}

# runs at once, one thread each; the shell's times builtin gives each run's CPU seconds
proc simulate {names} {
    global dir
    set channels {}
    foreach name $names {
        lappend channels $name [open [list |bash -c "cd $dir && ngspice -p < $name.cmd; status=\$?; times; exit \$status" 2>@1] r]
    }
    foreach {name channel} $channels {
        set log [read $channel]
        set failed [catch {close $channel} message]
        write_file $name.log $log
        if {$failed} {
            fail "ngspice failed on $name: $message"
        }
        foreach line [split $log \n] {
            if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector|unable to} $line]} {
                fail "$name: [string trim $line]"
            }
        }
        set last [string trim [lindex [split [string trim $log] \n] end]]
        if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} $last -> um us sm ss]} {
            fail "$name: no CPU time at the end of the log"
        }
        set ::cpu_total [expr {$::cpu_total + 60 * $um + $us + 60 * $sm + $ss}]
    }
}

# the root must hold its swing within 1% over its last two reference periods
proc check_settled {} {
    global dir settle t_ref
    set wave [measure::read_wrdata [file join $dir root.txt]]
    set times [dict get $wave time]
    set values [lindex [dict get $wave values] 0]
    set first [iqcheck::swing $times $values [expr {$settle - 2 * $t_ref}] [expr {$settle - $t_ref}]]
    set last [iqcheck::swing $times $values [expr {$settle - $t_ref}] $settle]
    set change [expr {$last / $first - 1}]
    if {abs($change) > 0.01} {
        fail [format "root run not settled at %.1f ns: swing moved %.2f%% over its last reference period" \
            [expr {$settle * 1e9}] [expr {100 * $change}]]
    }
    return $change
}

proc measure_case {name} {
    global dir window_cycles window t_out
    set wave [measure::read_wrdata [file join $dir $name.txt]]
    set times [dict get $wave time]
    lassign [dict get $wave values] i_wave q_wave supply
    set stop [lindex $times end]
    set from [expr {$stop - $window}]

    set i_rise [iqcheck::inside [measure::crossings $times $i_wave 0 rise] $from $stop]
    set i_fall [iqcheck::inside [measure::crossings $times $i_wave 0 fall] $from $stop]
    set q_rise [measure::crossings $times $q_wave 0 rise]
    set q_fall [measure::crossings $times $q_wave 0 fall]
    if {[llength $i_rise] < 8 || [llength $i_fall] < 8} {
        fail "$name: [llength $i_rise] rising and [llength $i_fall] falling I crossings in the window, needs 8 of each"
    }
    set period [expr {1.0 / [measure::frequency $i_rise $from $stop]}]

    set swing [expr {min([iqcheck::swing $times $i_wave $from $stop], [iqcheck::swing $times $q_wave $from $stop])}]
    return [dict create \
        swing $swing \
        error [iqcheck::spacing_error $i_rise $q_rise $i_fall $q_fall $period] \
        frequency [expr {1.0 / $period}] \
        current [expr {-[iqcheck::average $times $supply $from $stop]}]]
}

# root, then both cases from its snapshot
set cpu_total 0.0
set outputs "v(far_i_p,far_i_n) v(far_q_p,far_q_n) i(vvcc)"
write_file root.cir [circuit off]
write_file root.cmd [commands root $settle "v(ep,en)"]
simulate root
if {[catch {check_settled} root_change]} {
    fail $root_change
}

foreach {name helper end} [list helper_off off [expr {$settle + 0.5e-9 + $window}] \
        helper_on on [expr {$settle + $helper_wait + $window}]] {
    write_file $name.cir [circuit $helper]
    write_file $name.cmd [commands $name $end $outputs root.snap]
}
simulate {helper_on helper_off}

set cases {}
foreach name {helper_on helper_off} {
    if {[catch {measure_case $name} result]} {
        fail "$name: $result"
    }
    dict set cases $name $result
}

set worst [iqcheck::worst $cases]
set on [dict get $cases helper_on]
set off [dict get $cases helper_off]
puts "swing_mvppd = [format %.2f [expr {[dict get $worst swing] * 1e3}]]"
puts "iq_error_deg = [format %.4f [dict get $worst error]]"
puts "iq_error_on_deg = [format %.4f [dict get $on error]]"
puts "iq_error_off_deg = [format %.4f [dict get $off error]]"
puts "fout_ghz = [format %.5f [expr {[dict get $on frequency] / 1e9}]]"
puts "i_vcc_ma = [format %.3f [expr {[dict get $on current] * 1e3}]]"
puts "i_vcc_helper_off_ma = [format %.3f [expr {[dict get $off current] * 1e3}]]"
puts "root_swing_change_pct = [format %.3f [expr {100 * $root_change}]]"
puts "cpu_s = [format %.0f $cpu_total]"
