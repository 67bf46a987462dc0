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
# signoff already runs the corners, temperatures and samples side by side, so one point runs at a time
set jobs 1
if {[info exists env(OSC_BANDS_JOBS)]} {
    set jobs $env(OSC_BANDS_JOBS)
}
set osc_path [file join $root spice osc.spice]
bands::configure dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
    osc $osc_path vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD) jobs $jobs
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

# settling runs at the top and the bottom of the tuning range
set anchors {top {0 0 0.9} bottom {15 64 0.3}}
dict for {anchor code} $anchors {
    set handle [open [file join $env(SIGNOFF_DIR) settle_$anchor.sp] w]
    puts -nonewline $handle [bands::settle_deck $subckts $nodes $coil {*}$code settle_$anchor]
    close $handle
}
set runs [bands::run_all {settle_top settle_bottom}]
foreach anchor {top bottom} {
    lassign [dict get $runs settle_$anchor] status log
    if {$status ne "ok"} {
        fail "settling run $anchor: $status"
    }
    if {[catch {bands::start_state [file join $env(SIGNOFF_DIR) settle_$anchor.txt] $log $nodes} state]} {
        fail "settling run $anchor: $state"
    }
    set start($anchor) $state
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

lassign [bands::timing] period step skip window
set names {}
set plans [dict create]
foreach point $points {
    lassign $point coarse mid vtune
    set name [format "band_c%02d_m%02d_v%s" $coarse $mid [string map {. p} $vtune]]
    set constants [dict create vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD) vtune $vtune]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set constants "coarse\[$bit\]" [expr {($coarse >> $bit) & 1 ? $env(SIGNOFF_VDD) : 0}]
    }
    for {set unit 0} {$unit < 64} {incr unit} {
        dict set constants "mid_n\[$unit\]" [expr {$unit < $mid ? 0 : $env(SIGNOFF_VDD)}]
    }
    if {[catch {
        set moving [bands::peak_nodes $devices $constants]
        set state [bands::blend $start(top) $start(bottom) [bands::tuning_fraction $coarse $mid $vtune]]
        set text [bands::point_deck $subckts $state $coarse $mid $vtune $moving $name]
    } message]} {
        fail $message
    }
    dict set plans $name [list $constants $moving]
    set handle [open [file join $env(SIGNOFF_DIR) $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    lappend names $name
}

# figures of every point, taken as each run ends
set failures 0
set frequency [dict create]
set peaks {vce {} bcf {} lv {}}
set amplitudes {}
set lines [dict create]

proc point_figures {name status log} {
    global env plans points_of failures frequency peaks amplitudes lines devices skip window
    set point [dict get $points_of $name]
    lassign $point coarse mid vtune
    if {$status ne "ok"} {
        puts stderr "osc_bands: $status"
        incr failures
        return failed
    }
    if {[catch {
        lassign [dict get $plans $name] constants moving
        set wave [measure::read_wrdata [file join $env(SIGNOFF_DIR) $name.txt] [expr {[llength $moving] + 1}]]
        set times [dict get $wave time]
        set columns [dict get $wave values]
        set result [bands::settled $times [lindex $columns 0] \
            $skip $window [dict get $bands::settings window_cycles] [dict get $bands::settings tolerance]]
        set point_peaks [bands::peaks $devices $constants $moving $times [lrange $columns 1 end] $skip]
    } message]} {
        puts stderr "osc_bands: $name: $message"
        incr failures
        return failed
    }
    foreach kind {vce bcf lv} {
        dict lappend peaks $kind [dict get $point_peaks $kind]
    }
    dict set frequency $point [dict get $result freq_ghz]
    lappend amplitudes [dict get $result amplitude_v]
    dict set lines $name [format "coarse %2d mid %2d vtune %.2f: %.4f GHz, differential amplitude %.4f V (moved %.2f%%), lv %.3f V on %s" \
        $coarse $mid $vtune [dict get $result freq_ghz] [dict get $result amplitude_v] [expr {100 * [dict get $result change]}] \
        [dict get $point_peaks lv] [join [dict get $point_peaks lv_pair] " to "]]
    return ok
}

set points_of [dict create]
foreach point $points name $names {
    dict set points_of $name $point
}
bands::run_all $names point_figures
foreach name $names {
    if {[dict exists $lines $name]} {
        puts [dict get $lines $name]
    }
}
if {$failures} {
    fail "$failures of [llength $points] points failed, and [expr {[llength $points] - [dict size $lines] - $failures}] were not run after that"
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

puts [format "%d points, %d at once, %.0f s of wall time" [llength $points] $jobs \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
foreach {figure value} $results {
    puts [format "%s = %.4f" $figure $value]
}
