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
    osc $osc_path vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD) jobs 1
set started [clock milliseconds]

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
    set coil [bands::coil_inductor $devices xosc.bp]
    set nodes [bands::slow_nodes [concat $devices $bias_devices] {xosc.xcoarse. xosc.xmid. xosc.xvar.}]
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

# points run in a chain from the top of the range down, each from the end state of the one before
set ordered [lsort -real -index 0 [lmap point $points {list [bands::tuning_fraction {*}$point] $point}]]
set points [lmap entry $ordered {lindex $entry 1}]

proc point_name {point} {
    lassign $point coarse mid vtune
    return [format "band_c%02d_m%02d_v%s" $coarse $mid [string map {. p} $vtune]]
}

proc constants_of {point} {
    global env
    lassign $point coarse mid vtune
    set constants [dict create vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD) vtune $vtune]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set constants "coarse\[$bit\]" [expr {($coarse >> $bit) & 1 ? $env(SIGNOFF_VDD) : 0}]
    }
    for {set unit 0} {$unit < 64} {incr unit} {
        dict set constants "mid_n\[$unit\]" [expr {$unit < $mid ? 0 : $env(SIGNOFF_VDD)}]
    }
    return $constants
}

# one ngspice run; a run stopped for its time step runs once more at twice the steps a cycle
proc simulate {name generator} {
    global env runs
    set steps [dict get $bands::settings steps_per_cycle]
    foreach factor {1 2} {
        bands::configure steps_per_cycle [expr {$steps * $factor}]
        set code [catch {
            set text [{*}$generator]
            set handle [open [file join $env(SIGNOFF_DIR) $name.sp] w]
            puts -nonewline $handle $text
            close $handle
            lassign [dict get [bands::run_all [list $name]] $name] status log
        } message]
        bands::configure steps_per_cycle $steps
        if {$code} {
            fail "$name: $message"
        }
        incr runs
        if {$status eq "ok" || $factor > 1 || ![bands::step_failure $log]} {
            break
        }
        puts stderr "osc_bands: $name: $status, run again at [expr {2 * $steps}] steps a cycle"
    }
    return [list $status $log]
}

# figures of a finished point run, or an error when it has not settled
proc point_result {name point state_nodes moving window_cycles} {
    global env resistance skip
    set window [expr {$window_cycles / double([dict get $bands::settings f_low])}]
    set wave [measure::read_wrdata [file join $env(SIGNOFF_DIR) $name.txt] \
        [expr {4 + [llength $state_nodes] + [llength $moving]}]]
    set times [dict get $wave time]
    set columns [dict get $wave values]
    set count [llength $state_nodes]
    set reference [lindex $columns 0]
    set state_columns [lrange $columns 4 [expr {3 + $count}]]
    set end [bands::state_at_end $times [lrange $columns 1 [expr {3 + $count}]] $state_nodes $resistance]
    set result [bands::settled $times $reference $skip $window $window_cycles [dict get $bands::settings tolerance]]
    lassign [bands::drift $times $reference $state_columns $state_nodes $skip $window] move node
    dict set result drift_v $move
    dict set result drift_node $node
    dict set result end $end
    dict set result peaks [bands::peaks $::devices [constants_of $point] $moving $times \
        [lrange $columns [expr {4 + $count}] end] $skip]
    if {$move > [dict get $bands::settings drift_rate] * $window} {
        dict set result unsettled [format "%s moved %.1f mV between the windows" $node [expr {1000 * $move}]]
    }
    return $result
}

# a point that has not settled runs again from its own end state
proc run_point {point state tries window_cycles {label {}}} {
    global subckts coil nodes
    lassign $point coarse mid vtune
    set base [point_name $point]$label
    set moving [bands::peak_nodes $::devices [constants_of $point]]
    for {set try 1} {$try <= $tries} {incr try} {
        set name [expr {$try == 1 ? $base : "${base}_$try"}]
        lassign [simulate $name [list bands::point_deck $subckts $state $coarse $mid $vtune $coil $nodes $moving $name $window_cycles]] status log
        if {$status ne "ok"} {
            fail $status
        }
        if {[catch {point_result $name $point $nodes $moving $window_cycles} result]} {
            if {![string match "amplitude not settled*" $result]} {
                fail "$name: $result"
            }
            set unsettled $result
            set wave [measure::read_wrdata [file join $::env(SIGNOFF_DIR) $name.txt] \
                [expr {4 + [llength $nodes] + [llength $moving]}]]
            set columns [dict get $wave values]
            set state [bands::state_at_end [dict get $wave time] [lrange $columns 1 [expr {3 + [llength $nodes]}]] $nodes $::resistance]
        } elseif {[dict exists $result unsettled]} {
            set unsettled [dict get $result unsettled]
            set state [dict get $result end]
        } else {
            return $result
        }
        puts stderr "osc_bands: $name: $unsettled"
    }
    fail "$base: not settled after $tries runs: $unsettled"
}

# settling from the operating point at the first point's code, then in longer runs until the slow nodes rest
set runs 0
set first [lindex $points 0]
set generator [list bands::settle_deck $subckts $nodes $coil {*}$first settle]
lassign [simulate settle $generator] status log
if {$status ne "ok"} {
    fail "settling run: $status"
}
if {[catch {
    set resistance [bands::coil_resistance $log]
    set state [bands::start_state [file join $env(SIGNOFF_DIR) settle.txt] $log $nodes]
} message]} {
    fail "settling run: $message"
}
lassign [bands::timing] period step skip window
set result [run_point $first $state [dict get $bands::settings settle_runs] \
    [dict get $bands::settings settle_window_cycles] _settle]
set state [dict get $result end]

# figures of every point
set frequency [dict create]
set peaks {vce {} bcf {} lv {}}
set amplitudes {}
foreach point $points {
    lassign $point coarse mid vtune
    set result [run_point $point $state [dict get $bands::settings point_runs] [dict get $bands::settings window_cycles]]
    set state [dict get $result end]
    set point_peaks [dict get $result peaks]
    foreach kind {vce bcf lv} {
        dict lappend peaks $kind [dict get $point_peaks $kind]
    }
    dict set frequency $point [dict get $result freq_ghz]
    lappend amplitudes [dict get $result amplitude_v]
    puts [format "coarse %2d mid %2d vtune %.2f: %.4f GHz, differential amplitude %.4f V (moved %.2f%%, %s %.1f mV), lv %.3f V on %s" \
        $coarse $mid $vtune [dict get $result freq_ghz] [dict get $result amplitude_v] [expr {100 * [dict get $result change]}] \
        [dict get $result drift_node] [expr {1000 * [dict get $result drift_v]}] \
        [dict get $point_peaks lv] [join [dict get $point_peaks lv_pair] " to "]]
}

if {[catch {
    set bandlist {}
    for {set code 0} {$code < 16} {incr code} {
        lappend bandlist [list $code [dict get $frequency [list $code 64 0.30]] [dict get $frequency [list $code 0 0.90]]]
    }
    lassign [bands::range $bandlist] fmin fmax
    set results [list fmin_ghz $fmin fmax_ghz $fmax overlap_steps [bands::overlap_steps $bandlist]]
    if {$mid_steps} {
        set steps [list \
            [bands::unit_step [dict get $frequency {0 0 0.60}] [dict get $frequency {0 1 0.60}] 1] \
            [bands::unit_step [dict get $frequency {0 63 0.60}] [dict get $frequency {0 64 0.60}] 1]]
        lappend results mid_step_mhz [bands::largest $steps]
    }
    lappend results \
        peak_vce_v [bands::largest [dict get $peaks vce]] \
        peak_bc_fwd_v [bands::largest [dict get $peaks bcf]] \
        peak_lv_v [bands::largest [dict get $peaks lv]] \
        amplitude_min_v [tcl::mathfunc::min {*}$amplitudes] \
        amplitude_max_v [bands::largest $amplitudes]
} message]} {
    fail $message
}

puts [format "%d points, %d ngspice runs, %.0f s of wall time" [llength $points] $runs \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
foreach {figure value} $results {
    puts [format "%s = %.4f" $figure $value]
}
