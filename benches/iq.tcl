set root [pwd]
source [file join $root benches lib iqcheck.tcl]

set dir $env(SIGNOFF_DIR)
set vcc $env(SIGNOFF_VCC)
set vdd $env(SIGNOFF_VDD)

# timing
set f_osc 12.8e9
set t_out [expr {2.0 / $f_osc}]
set step [expr {1.0 / ($f_osc * 50.0)}]

# the oscillator settles about 4 ns after its kick, and the divider follows within a nanosecond
set settle 5.0e-9
set window_cycles 10
set stop [expr {$settle + $window_cycles * $t_out}]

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

# helper release after the operating point
set release 200e-12
set edge 50e-12

proc power_down {helper} {
    global vdd release edge
    if {$helper eq "off"} {
        return "vpd pd 0 $vdd"
    }
    return [format "vpd pd 0 pwl(0 %s %g %s %g 0)" $vdd $release $vdd [expr {$release + $edge}]]
}

proc deck {name helper} {
    global env root vcc vdd step stop dir
    set centre [expr {0.793 * $vcc}]
    return [join [list \
        "iq divider on the oscillator, helper $helper" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/osc.spice" \
        ".option method=trap klu" \
        "" \
        "vvcc vcc 0 $vcc" \
        "vvdd vdd 0 $vdd" \
        "vvtune vtune 0 0.6" \
        "* a running Johnson counter has no clean DC state with its clock at mid-rail, so the helper" \
        "* starts powered down and is released once the operating point is found" \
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
        "" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "rusage all" \
        "wrdata [file join $dir $name.txt] v(far_i_p,far_i_n) v(far_q_p,far_q_n) i(vvcc)" \
        ".endc" \
        ".end"] \n]
}

proc simulate {name helper} {
    global dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [deck $name $helper]
    close $handle
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed on $name: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector} $line]} {
            fail "$name: $line"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text - seconds]} {
        fail "$name: no analysis time in the log"
    }
    set ::cpu_total [expr {$::cpu_total + $seconds}]
}

proc measure_case {name} {
    global dir window_cycles t_out
    set wave [measure::read_wrdata [file join $dir $name.txt]]
    set times [dict get $wave time]
    lassign [dict get $wave values] i_wave q_wave supply
    set stop [lindex $times end]
    set from [expr {$stop - $window_cycles * $t_out}]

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

set cpu_total 0.0
set cases {}
foreach {name helper} {helper_on on helper_off off} {
    simulate $name $helper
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
puts "cpu_s = [format %.0f $cpu_total]"
