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
set osc_path [file join $root spice osc.spice]
bands::configure dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
    osc $osc_path vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD)
set started [clock milliseconds]

proc constants_of {point} {
    global env
    return [dict merge [dict create vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD)] [bands::code_levels {*}$point]]
}

# devices and nodes of the oscillator, from the netlists
if {[catch {
    set text {}
    foreach path [list $env(SIGNOFF_NETLIST) $osc_path] {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    set subckts [bands::read_subckts $text]
    set osc_nets [list vcc vdd 0 ep en vtune {*}[bands::bus coarse 4] {*}[bands::bus mid_n 64] v_amp v_half vb_tail]
    set devices [bands::flatten $subckts osc xosc $osc_nets]
    set bias_devices [bands::flatten $subckts bias xbias [lrange [bands::load_line $subckts bias xbias] 1 end-1]]
    set state_nodes [bands::slow_nodes [concat $devices $bias_devices] {xosc.xcoarse. xosc.xmid. xosc.xvar.}]
    set peak_nodes [bands::peak_nodes $devices [constants_of {0 0 0.9}]]
} message]} {
    fail $message
}

# band ends, and the mid unit steps at coarse 0, where the step is largest, at the fast corner that holds them
set mid_steps [expr {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "fast"}]
set points {}
if {$mid_steps} {
    set points {{0 0 0.60} {0 1 0.60} {0 63 0.60} {0 64 0.60}}
}
for {set code 0} {$code < 16} {incr code} {
    lappend points [list $code 0 0.90] [list $code 64 0.30]
}

# one root run settles the oscillator and saves its state, and the chains continue from it
if {[catch {
    lassign [bands::plan $points] root_point chains
    set timings [bands::timing $root_point $chains]
} message]} {
    fail $message
}
set period [expr {1.0 / [dict get $bands::settings f_nominal]}]
set stop [expr {[tcl::mathfunc::max {*}[lmap timing $timings {lindex $timing end 2}]] + 2 * $period}]
set runs [dict create root [list [list $root_point] [lindex $timings 0]]]
set index 0
foreach chain $chains timing [lrange $timings 1 end] {
    dict set runs chain[incr index] [list $chain $timing]
}

# every chain at once unless OSC_BANDS_JOBS limits the ngspice runs
bands::configure jobs [expr {[info exists env(OSC_BANDS_JOBS)] ? $env(OSC_BANDS_JOBS) : [llength $chains]}]

proc point_name {point} {
    lassign $point coarse mid vtune
    return [format "coarse %2d mid %2d vtune %.2f" $coarse $mid $vtune]
}

# figures of every point of a finished run, and the failures of its points
proc run_result {name file points schedule} {
    global env state_nodes peak_nodes devices
    set count [expr {1 + [llength $state_nodes] + [llength $peak_nodes]}]
    set spans [lmap timing $schedule {lrange $timing 1 2}]
    set waves [bands::read_spans [file join $env(SIGNOFF_DIR) $file.txt] $count $spans]
    set results {}
    set failures {}
    foreach point $points timing $schedule wave $waves {
        lassign $timing step start end
        if {[catch {bands::point_result $devices [constants_of $point] $state_nodes $peak_nodes $wave $start $end} result]} {
            lappend failures [format "%s, windows from %.2f ns in %s: %s" [point_name $point] [expr {$start * 1e9}] $file $result]
        } else {
            dict set results $point $result
        }
    }
    return [list $results $failures]
}

proc print_point {point result} {
    set point_peaks [dict get $result peaks]
    puts [format "%s: %.4f GHz (windows %+.1f MHz apart), differential amplitude %.4f V (moved %.2f%%, %s %.1f mV), lv %.3f V on %s" \
        [point_name $point] [dict get $result freq_ghz] [dict get $result shift_mhz] [dict get $result amplitude_v] [expr {100 * [dict get $result change]}] \
        [dict get $result drift_node] [expr {1000 * [dict get $result drift_v]}] \
        [dict get $point_peaks lv] [join [dict get $point_peaks lv_pair] " to "]]
}

# points and failures are printed as each run ends, so that a run stopped by its time limit still shows them
proc run_done {file status log} {
    global runs results failures seconds retry factor
    set name [lindex [split $file _] 0]
    if {$status ne "ok"} {
        if {$factor == 1 && [bands::step_failure $log]} {
            dict set retry $name 1
            return ok
        }
        lappend failures "$file: $status"
        puts stderr "osc_bands: $file: $status"
        return $status
    }
    lassign [dict get $runs $name] points schedule
    if {[catch {
        set seconds [expr {$seconds + [bands::run_seconds $log]}]
        lassign [run_result $name $file $points $schedule] run_results run_failures
    } message]} {
        lappend failures "$file: $message"
        puts stderr "osc_bands: $file: $message"
        return $message
    }
    set results [dict merge $results $run_results]
    lappend failures {*}$run_failures
    puts [format "%s: %d points, %.0f s in ngspice" $file [llength $points] [bands::run_seconds $log]]
    dict for {point result} $run_results {
        print_point $point $result
    }
    foreach failure $run_failures {
        puts stderr "osc_bands: $failure"
    }
    flush stdout
    return [expr {[llength $run_failures] ? "unsettled" : "ok"}]
}

proc write_file {name text} {
    global env
    set handle [open [file join $env(SIGNOFF_DIR) $name] w]
    puts -nonewline $handle $text
    close $handle
}

# A run stopped for its time step runs once more at twice the steps a cycle,
# from a root run at the same step, since a snapshot keeps its time step.
set results [dict create]
set failures {}
set seconds 0.0
set retry [dict create]
set count 0
set pending [lrange [dict keys $runs] 1 end]
set steps [dict get $bands::settings steps_per_cycle]
foreach factor {1 2} {
    bands::configure steps_per_cycle [expr {$steps * $factor}]
    set suffix [expr {$factor == 1 ? "" : "_fine"}]
    if {[catch {
        lassign [dict get $runs root] root_points root_schedule
        write_file root$suffix.cir [bands::circuit_file $subckts $root_points $root_schedule $state_nodes $peak_nodes $stop]
        write_file root$suffix.cmd [bands::root_commands root$suffix [lindex $root_schedule end 2] $state_nodes $peak_nodes]
        foreach name $pending {
            lassign [dict get $runs $name] chain_points chain_schedule
            write_file $name$suffix.cir [bands::circuit_file $subckts [list $root_point {*}$chain_points] \
                [list [lindex $root_schedule 0] {*}$chain_schedule] $state_nodes $peak_nodes $stop]
            write_file $name$suffix.cmd [bands::chain_commands $name$suffix root$suffix [lindex $chain_schedule end 2] \
                $state_nodes $peak_nodes]
        }
        bands::run_all [list root$suffix] run_done
        incr count
        if {[llength $failures] == 0 && ![dict exists $retry root]} {
            bands::run_all [lmap name $pending {string cat $name $suffix}] run_done
            incr count [llength $pending]
        }
    } message]} {
        fail $message
    }
    if {[llength $failures] || [dict size $retry] == 0} break
    if {[dict exists $retry root]} {
        set note "root: time step too small"
    } else {
        set pending [dict keys $retry]
        set note "[join $pending {, }]: time step too small"
    }
    puts stderr "osc_bands: $note, run again from a root run at [expr {2 * $steps}] steps a cycle"
    set retry [dict create]
}
if {[dict size $retry]} {
    lappend failures "[join [dict keys $retry] {, }]: time step too small at [expr {2 * $steps}] steps a cycle"
}
bands::configure steps_per_cycle $steps

if {[llength $failures]} {
    fail "[llength $failures] failures, [dict size $results] of [llength $points] points measured, no figures"
}
if {[dict size $results] != [llength $points]} {
    fail "[dict size $results] of [llength $points] points have results"
}

if {[catch {
    set bandlist {}
    for {set code 0} {$code < 16} {incr code} {
        lappend bandlist [list $code [dict get $results [list $code 64 0.30] freq_ghz] [dict get $results [list $code 0 0.90] freq_ghz]]
    }
    lassign [bands::range $bandlist] fmin fmax
    set figures [list fmin_ghz $fmin fmax_ghz $fmax overlap_steps [bands::overlap_steps $bandlist]]
    if {$mid_steps} {
        set unit_steps [list \
            [bands::unit_step [dict get $results {0 0 0.60} freq_ghz] [dict get $results {0 1 0.60} freq_ghz] 1] \
            [bands::unit_step [dict get $results {0 63 0.60} freq_ghz] [dict get $results {0 64 0.60} freq_ghz] 1]]
        lappend figures mid_step_mhz [bands::largest $unit_steps]
    }
    set peaks {vce {} bcf {} lv {}}
    set amplitudes {}
    dict for {point result} $results {
        foreach kind {vce bcf lv} {
            dict lappend peaks $kind [dict get $result peaks $kind]
        }
        lappend amplitudes [dict get $result amplitude_v]
    }
    lappend figures \
        peak_vce_v [bands::largest [dict get $peaks vce]] \
        peak_bc_fwd_v [bands::largest [dict get $peaks bcf]] \
        peak_lv_v [bands::largest [dict get $peaks lv]] \
        amplitude_min_v [tcl::mathfunc::min {*}$amplitudes] \
        amplitude_max_v [bands::largest $amplitudes]
} message]} {
    fail $message
}

puts [format "%d points in a root run and %d chains, %d ngspice runs, %.0f s of wall time, %.0f s in ngspice" [llength $points] \
    [llength $chains] $count [expr {([clock milliseconds] - $started) / 1000.0}] $seconds]
foreach {figure value} $figures {
    puts [format "%s = %.4f" $figure $value]
}
