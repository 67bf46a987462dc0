# Every coarse code is run at its two ends: mid code 0 with vtune 0.90 V
# (band top) and mid code 64 with vtune 0.30 V (band bottom). The mid unit
# step is taken at both ends of the mid range at coarse 0, where the tank is
# smallest and the step largest. Each run is a short transient started near
# its final swing by a coil current (.ic across the coil), with the frequency
# counted over the cycles after the first few. See bands::deck.

set root [pwd]
source [file join $root benches lib bands.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VCC} {
    if {![info exists env($name)]} {
        puts stderr "osc_bands: $name is not set"
        exit 1
    }
}

bands::configure dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
    osc [file join $root spice osc.spice] vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD) bias cell

set peaks {peak_vce_v {} peak_bc_fwd_v {} peak_lv_v {}}

proc point {coarse mid vtune} {
    global peaks
    if {[catch {bands::frequency $coarse $mid $vtune} result]} {
        puts stderr "osc_bands: $result"
        exit 1
    }
    foreach figure [dict keys $peaks] {
        dict lappend peaks $figure [dict get $bands::last $figure]
    }
    puts [format "coarse %2d mid %2d vtune %.2f: %.4f GHz, swing %.3f V" \
        $coarse $mid $vtune $result [dict get $bands::last swing_v]]
    return $result
}

# band ends
set bandlist {}
for {set code 0} {$code < 16} {incr code} {
    set high [point $code 0 0.90]
    set low [point $code 64 0.30]
    lappend bandlist [list $code $low $high]
}

# mid unit steps
set steps {}
foreach {code first second} {0 0 1 0 63 64} {
    set f_first [point $code $first 0.60]
    set f_second [point $code $second 0.60]
    lappend steps [bands::unit_step $f_first $f_second 1]
}

if {[catch {
    lassign [bands::range $bandlist] fmin fmax
    set results [list fmin_ghz $fmin fmax_ghz $fmax \
        overlap_steps [bands::overlap_steps $bandlist] mid_step_mhz [bands::largest $steps]]
    foreach figure {peak_lv_v peak_bc_fwd_v peak_vce_v} {
        lappend results $figure [bands::largest [dict get $peaks $figure]]
    }
} message]} {
    puts stderr "osc_bands: $message"
    exit 1
}

foreach {figure value} $results {
    puts [format "%s = %.4f" $figure $value]
}
