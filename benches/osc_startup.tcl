set root [pwd]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib startup.tcl]

proc fail {message} {
    puts stderr "osc_startup: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VCC} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vcc $env(SIGNOFF_VCC)
set vdd $env(SIGNOFF_VDD)

# largest tank: every coarse and mid unit in, vtune at the low end of the window
set vtune 0.30

set handle [open [file join $root spice osc.spice]]
set osc_text [read $handle]
close $handle

set map [dict create vss 0]
if {[catch {startup::flatten $osc_text $map} oscillator]} {
    fail $oscillator
}

set lines [list "oscillator small-signal start-up" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" "" \
    "vvcc vcc 0 $vcc" "vvdd vdd 0 $vdd" "vtune vtune 0 $vtune" \
    "xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias"]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend lines "vcoarse$bit coarse\[$bit\] 0 $vdd"
}
for {set unit 0} {$unit < 64} {incr unit} {
    lappend lines "vmid$unit mid_n\[$unit\] 0 0"
}
lappend lines "" $oscillator ""

# Emitter loads. The sampler's switch and its antiphase dummy are both on, the
# larger of its loads, because a hold node behind an open switch has no DC path
# and stops the operating point at the slow corner.
lappend lines "vtrk trk 0 $vdd" "vtrkb trkb 0 $vdd" \
    "xsampler ep en trk trkb hp hn v_half vdd 0 sampler" \
    "xdivider ep en ip in qp qn vb_tail vcc 0 iq_divider"

# differential test current across the coil ends, and the same coil alone
lappend lines "ibp 0 bp dc 0 ac 0.5" "ibn 0 bn dc 0 ac 0.5 180" \
    "xcoil_alone cbp cbn cct 0 osc_coil" "vcct cct 0 0" \
    "icbp 0 cbp dc 0 ac 0.5" "icbn 0 cbn dc 0 ac 0.5 180"

# At slow, -40 C the first Newton step of the operating point meets a singular
# matrix before gmin stepping solves it, so go to gmin stepping at once.
lappend lines ".option noopiter"

set wave [file join $dir startup.txt]
lappend lines ".control" "set num_threads=1" "op" \
    "echo \"tail_base_v = \$&v(xcore.tb)\"" \
    "ac lin 1401 6e9 20e9" \
    "let ytotal = 1/(v(bp)-v(bn))" "let ycoil = 1/(v(cbp)-v(cbn))" \
    "let total_re = real(ytotal)" "let total_im = imag(ytotal)" "let coil_re = real(ycoil)" \
    "wrdata $wave total_re total_im coil_re" ".endc" ".end"

set deck [file join $dir startup.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

file delete -force $wave
set log_path [file join $dir startup.log]
if {[catch {exec ngspice -b $deck > $log_path 2>@1} message]} {
    fail "ngspice failed: $message"
}
set handle [open $log_path]
set log [read $handle]
close $handle
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|singular|no such vector} $line]} {
        fail "ngspice: $line"
    }
}
if {![regexp -line {^tail_base_v = (\S+)} $log -> tail_base]} {
    fail "no operating point in the log"
}

if {[catch {
    set data [measure::read_wrdata $wave 3]
    lassign [dict get $data values] total_re total_im coil_re
    lassign [startup::loop_gain [dict get $data time] $total_re $total_im $coil_re] frequency gain
} message]} {
    fail $message
}

puts [format "tail_base_v = %.4f" $tail_base]
puts [format "start_frequency_ghz = %.4f" [expr {$frequency / 1e9}]]
puts [format "loop_gain = %.4f" $gain]
