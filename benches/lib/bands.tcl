# band arithmetic for the oscillator benches

namespace eval bands {
    namespace export number value_of range overlap_steps largest unit_step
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

# Least overlap of adjacent bands, in band steps. The bands are sorted by
# frequency, and the step between two bands is the mean shift of their ends.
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

# oscillator runs

namespace eval bands {
    variable settings [dict create \
        dir . header {} netlist {} osc {} vcc 2.5 vdd 1.2 \
        cycles 11 skip 3 kick 0.01 bias standin]
    variable last {}
}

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

# The run starts from a coil current set by a small differential .ic on the
# bases (the coil is a short at DC), which puts the tank near its final swing
# at once. The first cycles are skipped and the next ones are counted.
proc bands::deck {coarse mid vtune} {
    variable settings
    code_check $coarse $mid $vtune
    set vcc [dict get $settings vcc]
    set vdd [dict get $settings vdd]
    set cycles [dict get $settings cycles]
    set skip [dict get $settings skip]
    set kick [dict get $settings kick]
    set count [expr {$cycles - $skip - 2}]
    if {$count < 4} {
        error "too few counted cycles: $cycles run, $skip skipped"
    }
    set period [expr {1.0 / 12.8e9}]
    set step [expr {$period / 50.0}]
    set stop [expr {$cycles * $period}]

    set lines [list "oscillator band point coarse $coarse mid $mid vtune $vtune"]
    foreach key {header netlist osc} {
        if {[dict get $settings $key] ne {}} {
            lappend lines ".include [dict get $settings $key]"
        }
    }
    lappend lines "vcc vcc 0 $vcc" "vdd vdd 0 $vdd" "vtune vtune 0 $vtune"
    if {[dict get $settings bias] eq "cell"} {
        lappend lines "xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias"
    } else {
        lappend lines \
            "xqb vb_tail vb_tail eb 0 npn13G2 Nx=1" \
            "xrb eb 0 0 rppd w=0.5e-6 l=0.96e-6 m=1 b=0" \
            "xrf vcc vb_tail 0 rppd w=1e-6 l=29.5e-6 m=1 b=0" \
            "xra1 vdd v_amp 0 rppd w=1e-6 l=53.6e-6 m=1 b=0" \
            "xra2 v_amp 0 0 rppd w=1e-6 l=38.2e-6 m=1 b=0" \
            "xrh1 vdd v_half 0 rppd w=1e-6 l=38.2e-6 m=1 b=0" \
            "xrh2 v_half 0 0 rppd w=1e-6 l=38.2e-6 m=1 b=0"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vc$bit coarse\[$bit\] 0 [expr {($coarse >> $bit) & 1 ? $vdd : 0}]"
    }
    set pins {}
    for {set i 63} {$i >= 0} {incr i -1} {
        lappend lines "vm$i mid_n\[$i\] 0 [expr {$i < $mid ? 0 : $vdd}]"
        lappend pins "mid_n\[$i\]"
    }
    lappend lines "xosc vcc vdd 0 ep en vtune coarse\[3\] coarse\[2\] coarse\[1\] coarse\[0\] [join $pins] v_amp v_half vb_tail osc"
    lappend lines "xls1 ep 0 cap_cmim w=4.83e-6 l=4.83e-6 m=1" "xls2 en 0 cap_cmim w=4.83e-6 l=4.83e-6 m=1"
    set centre [expr {0.793 * $vcc}]
    lappend lines [format ".ic v(xosc.bp)=%.4f v(xosc.bn)=%.4f" [expr {$centre + $kick}] [expr {$centre - $kick}]]
    lappend lines ".option method=trap"
    lappend lines [format ".tran %.6g %.6g 0 %.6g" $step $stop $step]
    set from [format %.6g [expr {$skip * $period}]]
    lappend lines \
        ".meas tran t_first when v(ep)=v(en) rise=$skip" \
        ".meas tran t_last when v(ep)=v(en) rise=[expr {$skip + $count}]" \
        ".meas tran freq_ghz param='$count/(t_last-t_first)*1e-9'" \
        ".meas tran ep_max max v(ep) from=$from" \
        ".meas tran ep_min min v(ep) from=$from" \
        ".meas tran swing_v param='(ep_max-ep_min)/2'" \
        ".meas tran peak_vce_v avg par('$vcc-v(ep)') from=$from" \
        ".meas tran peak_bc_fwd_v max par('max(v(xosc.bp),v(xosc.bn))-$vcc') from=$from" \
        ".meas tran lv_coarse max par('max(max(abs(v(xosc.xcoarse.sb0p)-v(coarse\[0\])),abs(v(xosc.xcoarse.sb0p)-v(xosc.xcoarse.sb0n))),max(abs(v(xosc.xcoarse.se0p)-v(coarse\[0\])),abs(v(xosc.xcoarse.se0p)-v(xosc.xcoarse.se0n))))') from=$from" \
        ".meas tran lv_var max par('max(abs(v(xosc.xvar.gp0)-v(vtune)),abs(v(xosc.xvar.gp3)-v(vtune)))') from=$from" \
        ".meas tran lv_mid max par('max(abs(v(xosc.xmid.gp\[0\])-v(mid_n\[0\])),abs(v(xosc.xmid.gp\[63\])-v(mid_n\[63\])))') from=$from" \
        ".meas tran peak_lv_v param='max(lv_coarse,max(lv_var,lv_mid))'" \
        ".control" "set num_threads=1" ".endc" ".end"
    return [join $lines \n]\n
}

# Runs one band point and returns its frequency in GHz. The other figures of
# the run stay in bands::last.
proc bands::frequency {coarse mid vtune} {
    variable settings
    variable last
    set last {}
    set text [deck $coarse $mid $vtune]
    set dir [dict get $settings dir]
    set name [format "band_c%02d_m%02d_v%s" $coarse $mid [string map {. p} $vtune]]
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set in [open [file join $dir $name.log]]
    set log [read $in]
    close $in
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    if {[regexp -line {^.*(Timestep too small|simulation\(s\) aborted|Error).*$} $log line]} {
        error "ngspice reported a problem on $name: $line"
    }
    set result [dict create]
    foreach figure {freq_ghz swing_v peak_vce_v peak_bc_fwd_v peak_lv_v} {
        dict set result $figure [value_of $log $figure]
    }
    set last $result
    return [dict get $result freq_ghz]
}
