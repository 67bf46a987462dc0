set root [pwd]
source [file join $root benches lib bands.tcl]

proc fail {message} {
    puts stderr "osc_bands: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VCC} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set started [clock milliseconds]
set vcc $env(SIGNOFF_VCC)
set vdd $env(SIGNOFF_VDD)
set mismatch [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
set mid_steps [expr {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "fast"}]
bands::configure dir $env(SIGNOFF_DIR) vcc $vcc vdd $vdd
if {[info exists env(OSC_BANDS_JOBS)]} {
    bands::configure jobs $env(OSC_BANDS_JOBS)
}

# Power-up: the supplies and every code source rise from 0 in 1 ns, and the
# reference starts after the ramp. The sampler's hold nodes have no DC path
# while the supplies are at 0, and rshunt, which would give them one, makes a
# snapshot that ngspice 45 can not load, so each gets its own 1 Tohm.
set ramp 1e-9
proc start_lines {} {
    global vcc vdd
    return [list "vcc vcc 0 pwl(0 0 1n $vcc)" "vdd vdd 0 pwl(0 0 1n $vdd)" \
        "rshunt_hp xsampler.hp 0 1e12" "rshunt_hn xsampler.hn 0 1e12"]
}

# band ends, and the mid unit steps at coarse 0, where the step is largest, at the fast corner
set points {}
if {$mid_steps} {
    set points {{0 0 0.60} {0 1 0.60} {0 63 0.60} {0 64 0.60}}
}
for {set code 0} {$code < 16} {incr code} {
    lappend points [list $code 0 0.90] [list $code 64 0.30]
}

# circuit: mid units merged where they carry the same codes (never under
# mismatch), and the reference buffer cut to what clocks the sampler
if {[catch {
    lassign [bands::plan $points] root_point chains
    set timings [bands::timing $root_point $chains]
    set text {}
    foreach path [list $env(SIGNOFF_NETLIST) [file join $root spice osc.spice]] {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    set subckts [bands::read_subckts $text]
    if {!$mismatch} {
        set subckts [bands::merge_units $subckts mid_bank [bands::unit_groups $points]]
    }
    set subckts [bands::prune $subckts ref_buffer [dict get $subckts sampler ports]]
    set subckts [bands::rename [bands::rename $subckts mid_bank mid_bank_bench] ref_buffer ref_buffer_bench]
    set osc_nets [list vcc vdd 0 ep en vtune {*}[bands::bus coarse 4] {*}[bands::bus mid_n 64] v_amp v_half vb_tail]
    set pairs [bands::stress_pairs [bands::flatten $subckts osc xosc $osc_nets]]
} message]} {
    fail $message
}

proc load_line {cell instance} {
    global subckts
    return "$instance [join [lmap port [dict get $subckts $cell ports] {if {$port eq "vss"} {string cat 0} {set port}}]] $cell"
}

proc write_file {name text} {
    global env
    set handle [open [file join $env(SIGNOFF_DIR) $name] w]
    puts -nonewline $handle $text
    close $handle
}

proc circuit {name points schedule steps stop} {
    global env subckts pairs
    set step [format %.6g [expr {1.0 / [dict get $bands::settings f_nominal] / $steps}]]
    set period [expr {1.0 / [dict get $bands::settings f_ref]}]
    set lines [list "oscillator bands, $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach cell {mid_bank_bench ref_buffer_bench osc} {
        lappend lines [bands::subckt_text $subckts $cell]
    }
    lappend lines {*}[start_lines] {*}[bands::code_sources $points $schedule $::ramp]
    lappend lines [load_line bias xbias]
    lappend lines "xosc vcc vdd 0 ep en vtune [join [bands::bus coarse 4]] [join [bands::bus mid_n 64]] v_amp v_half vb_tail osc"
    lappend lines [format "vrefsource refsource 0 pulse(0 %s %.6g 100p 100p %.6g %.6g)" $env(SIGNOFF_VDD) $::ramp [expr {$period / 2 - 100e-12}] $period]
    lappend lines "rrefsource refsource ref 50" [load_line ref_buffer_bench xref] [load_line sampler xsampler] \
        [load_line iq_divider xdivider]
    set nodes [lmap node [concat ep en [bands::pair_nodes $pairs]] {format v(%s) $node}]
    for {set index 0} {$index < [llength $nodes]} {incr index 8} {
        lappend lines ".save [join [lrange $nodes $index [expr {$index + 7}]]]"
    }
    lappend lines [format ".tran %.6g %.6g 0 %.6g uic" $step $stop $step] .end
    write_file $name.cir [join $lines \n]\n
    return $step
}

proc point_name {point} {
    return [format "coarse %2d mid %2d vtune %.2f" {*}$point]
}

# Frequency and amplitude of every point of a finished run, from its
# settled windows, and its stress peaks over the whole run.
proc run_done {name status log} {
    global runs results peaks failures seconds
    if {$status ne "ok"} {
        catch {set seconds [expr {$seconds + [bands::cpu_seconds $log]}]}
        if {$name eq "root" && $::steps == [dict get $bands::settings steps_per_cycle] && [string match -nocase *timestep* $status]} {
            set ::steps [expr {2 * $::steps}]
            set where [expr {[regexp {time = (\S+),} $status -> time] ? [format " at %.3f ns" [expr {1e9 * $time}]] : ""}]
            puts "root: ngspice stopped on its time step$where, so the root and its chains run again at $::steps steps a cycle"
            write_runs $::steps
            return root
        }
        lappend failures "$name: $status"
        puts stderr "osc_bands: $name: $status"
        error $status
    }
    lassign [dict get $runs $name] run_points schedule step
    if {[catch {
        set seconds [expr {$seconds + [bands::cpu_seconds $log]}]
        if {$name eq "root"} {
            set fine [bands::refine_snapshot [file join $::env(SIGNOFF_DIR) windows.snap] [file join $::env(SIGNOFF_DIR) check.snap] \
                $::stop $step [expr {double([dict get $bands::settings check_steps]) / $::steps}]]
            dict set runs check [lreplace [dict get $runs check] 2 2 $fine]
        }
        set run_peaks [bands::read_peaks $log $::pairs]
        dict for {kind worst} $run_peaks {
            if {![dict exists $peaks $kind] || [lindex $worst 0] > [lindex [dict get $peaks $kind] 0]} {
                dict set peaks $kind $worst
            }
        }
        set wave [measure::read_wrdata [file join $::env(SIGNOFF_DIR) $name.txt] 1]
        set times [dict get $wave time]
        set values [lindex [dict get $wave values] 0]
    } message]} {
        lappend failures "$name: $message"
        puts stderr "osc_bands: $name: $message"
        error $message
    }
    puts [format "%s: %d points, %.0f s of CPU, peaks vce %.3f V, forward bc %.3f V, lv %.3f V" $name [llength $run_points] \
        [bands::cpu_seconds $log] {*}[lmap kind {vce bcf lv} {lindex [dict get $run_peaks $kind] 0}]]
    foreach point $run_points timing $schedule {
        lassign $timing -> start end
        set label "[point_name $point], $name"
        if {[catch {
            set largest [bands::largest_step $times $start $end]
            if {abs($largest / $step - 1) > 0.05} {
                error [format "ran at steps up to %.4g s where %.4g s was asked" $largest $step]
            }
            bands::settled $times $values $start [expr {($end - $start) / 2}] \
                [dict get $bands::settings window_cycles] [dict get $bands::settings tolerance]
        } result]} {
            lappend failures "$label: $result"
            puts stderr "osc_bands: $label: $result"
            continue
        }
        dict set result step $step
        dict set results $name $point $result
        puts [format "%s: %.5f GHz as read (windows %+.2f MHz apart), differential amplitude %.4f V (moved %.2f%%)" \
            $label [dict get $result freq_ghz] [dict get $result shift_mhz] [dict get $result amplitude_v] \
            [expr {100 * [dict get $result change]}]]
    }
    flush stdout
    if {$name eq "root"} {
        return [concat [lrange [dict keys $runs] 2 end] check]
    }
    return {}
}

# Runs: the root settles from power-up and saves a snapshot just before its
# windows and another at its end. The chains continue from the second, and
# the check runs the root's windows again from the first at the finer step,
# through a copy of the snapshot with that step written in, since a snapshot
# keeps the step of the run that saved it. A root that meets 'timestep too
# small' in the start-up overshoot, as at 125 C on earlier cores, runs again
# at twice the steps a cycle, and its chains with it.
set period [expr {1.0 / [dict get $bands::settings f_ref]}]
set root_end [lindex $timings 0 end 2]
# the check's snapshot is taken at the reference's last falling edge before
# the windows, where ngspice has a time point already, so that stopping
# there leaves the root's own steps as they were
set check_start [expr {$ramp + $period / 2 + floor(([lindex $timings 0 end 1] - $ramp - $period / 2) / $period - 1e-6) * $period}]
set stop [format %.6g [expr {[tcl::mathfunc::max {*}[lmap timing $timings {lindex $timing end 2}]] + $period}]]

proc write_runs {steps} {
    global runs timings root_point chains pairs period stop root_end check_start
    set step [circuit root [list $root_point] [lindex $timings 0] $steps $stop]
    dict set runs root [list [list $root_point] [lindex $timings 0] $step]
    write_file root.cmd [bands::commands root $root_end $pairs {} [list $check_start windows.snap]]
    circuit check [list $root_point] [lindex $timings 0] $steps $stop
    dict set runs check [list [list $root_point] [lindex $timings 0] {}]
    write_file check.cmd [bands::commands check $root_end $pairs check.snap]
    set index 0
    foreach chain $chains timing [lrange $timings 1 end] {
        set name chain[incr index]
        set step [circuit $name [list $root_point {*}$chain] [list [lindex $timings 0 0] {*}$timing] $steps $stop]
        dict set runs $name [list $chain $timing $step]
        write_file $name.cmd [bands::commands $name [lindex $timing end 2] $pairs root.snap]
    }
}

set runs [dict create]
set results [dict create]
set peaks [dict create]
set failures {}
set seconds 0.0
set steps [dict get $bands::settings steps_per_cycle]
if {[catch {write_runs $steps} message] || [catch {bands::run_all root run_done} message]} {
    fail $message
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "%d points at %d steps a cycle, check at %d, %d ngspice runs at once, %.0f s of CPU, %.0f s of wall time" \
    [llength $points] $steps [dict get $bands::settings check_steps] [dict get $bands::settings jobs] $seconds $wall]
if {[llength $failures]} {
    fail "[llength $failures] failures, no figures"
}

# figures: absolute frequencies with the integrator's known error removed,
# differences as read
if {[catch {
    set read [dict create]
    set corrected [dict create]
    dict for {name run_results} $results {
        if {$name eq "check"} continue
        dict for {point result} $run_results {
            dict set read $point [dict get $result freq_ghz]
            dict set corrected $point [expr {1e-9 * [bands::trap_corrected [expr {1e9 * [dict get $result freq_ghz]}] [dict get $result step]]}]
        }
    }
    set bands_read {}
    set bands_corrected {}
    for {set code 0} {$code < 16} {incr code} {
        lappend bands_read [list $code [dict get $read [list $code 64 0.30]] [dict get $read [list $code 0 0.90]]]
        lappend bands_corrected [list $code [dict get $corrected [list $code 64 0.30]] [dict get $corrected [list $code 0 0.90]]]
    }
    lassign [bands::range $bands_corrected] fmin fmax
    lassign [bands::range $bands_read] fmin_read fmax_read
    set figures [list fmin_ghz $fmin fmax_ghz $fmax \
        fmin_correction_mhz [expr {1000 * ($fmin - $fmin_read)}] fmax_correction_mhz [expr {1000 * ($fmax - $fmax_read)}] \
        overlap_steps [bands::overlap_steps $bands_read]]

    set check [dict get $results check $root_point]
    set check_ghz [expr {1e-9 * [bands::trap_corrected [expr {1e9 * [dict get $check freq_ghz]}] [dict get $check step]]}]
    set difference [expr {1000 * ([dict get $corrected $root_point] - $check_ghz)}]
    lappend figures check_ghz [dict get $corrected $root_point] check_fine_ghz $check_ghz check_difference_mhz $difference

    if {$mid_steps} {
        lappend figures mid_step_mhz [bands::largest [list \
            [bands::unit_step [dict get $read {0 0 0.60}] [dict get $read {0 1 0.60}] 1] \
            [bands::unit_step [dict get $read {0 63 0.60}] [dict get $read {0 64 0.60}] 1]]]
    }
    set amplitudes {}
    dict for {name run_results} $results {
        dict for {point result} $run_results {
            lappend amplitudes [dict get $result amplitude_v]
        }
    }
    lappend figures amplitude_min_v [tcl::mathfunc::min {*}$amplitudes] amplitude_max_v [bands::largest $amplitudes]
    foreach kind {vce bcf lv} figure {peak_vce_v peak_bc_fwd_v peak_lv_v} {
        lassign [dict get $peaks $kind] value a b
        puts [format "%s from %s to %s" $figure $a $b]
        lappend figures $figure $value
    }
} message]} {
    fail $message
}

# the correction holds only while the 50-step and 200-step figures agree
if {abs($difference) > 1.0} {
    fail [format "the corrected frequency at %s reads %.1f MHz apart at %d and %d steps a cycle, so the correction is untrue" \
        [point_name $root_point] $difference [dict get $bands::settings steps_per_cycle] [dict get $bands::settings check_steps]]
}
lappend figures cpu_seconds $seconds wall_seconds $wall
foreach {figure value} $figures {
    puts [format "%s = %.6g" $figure $value]
}
