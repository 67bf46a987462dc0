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
if {[catch {
    lassign [startup::subcircuit $osc_text] osc_pins osc_lines
    set osc_lines [startup::inline $osc_pins $osc_lines $map]
} message]} {
    fail $message
}

set handle [open $env(SIGNOFF_NETLIST)]
set netlist_text [read $handle]
close $handle

# Each block's nodes on the tank nets go through a 0 V source of their own,
# so that the power that each block takes can be read. The detector
# couplings of the core are a block apart from the core.
set tank_nets {bp bn ep en ct}
set detector {xc11 xc12 xc19 xc20}
set instance_blocks {xcoil coil xcoarse coarse xmid mid xvar varactor}
set tapped {}
set taps {}

proc add_taps {block moved} {
    global taps
    foreach net $moved {
        if {[list $block $net] ni $taps} {
            lappend taps [list $block $net]
        }
    }
}

if {[catch {
    set core_seen 0
    foreach line $osc_lines {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {$name eq "xcore"} {
            incr core_seen
            lassign [startup::subcircuit $netlist_text [lindex $words end]] core_pins core_lines
            set core_map [dict create]
            foreach pin $core_pins net [lrange $words 1 end-1] {
                if {$pin eq {} || $net eq {}} {
                    error "xcore has [expr {[llength $words] - 2}] nodes, osc_core has [llength $core_pins] pins"
                }
                dict set core_map $pin $net
            }
            set found {}
            foreach core_line $core_lines inlined [startup::inline $core_pins $core_lines $core_map core] {
                set device [string tolower [lindex [regexp -all -inline {\S+} $core_line] 0]]
                set block core
                if {$device in $detector} {
                    set block detector
                    lappend found $device
                }
                lassign [startup::tap $inlined $block $tank_nets] moved_line moved
                lappend tapped $moved_line
                add_taps $block $moved
            }
            if {[llength $found] != [llength $detector]} {
                error "osc_core has [llength $found] of the detector couplings $detector"
            }
        } elseif {[dict exists $instance_blocks $name]} {
            set block [dict get $instance_blocks $name]
            lassign [startup::tap $line $block $tank_nets] moved_line moved
            lappend tapped $moved_line
            add_taps $block $moved
        } else {
            lassign [startup::tap $line other $tank_nets] moved_line moved
            if {[llength $moved] > 0} {
                error "$name of osc is on the tank nets and belongs to no block"
            }
            lappend tapped $line
        }
    }
    if {$core_seen != 1} {
        error "osc holds $core_seen instances of the core"
    }

    # Emitter loads. The sampler's switch and its antiphase dummy are both
    # on, the larger of its loads, because a hold node behind an open switch
    # has no DC path and stops the operating point at the slow corner.
    foreach {block line} {
        sampler "xsampler ep en trk trkb hp hn v_half vdd 0 sampler"
        divider "xdivider ep en ip in qp qn vb_tail vcc 0 iq_divider"
    } {
        lassign [startup::tap $line $block $tank_nets] moved_line moved
        lappend tapped $moved_line
        add_taps $block $moved
    }
} message]} {
    fail $message
}

set lines [list "oscillator small-signal start-up" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" "" \
    "vvcc vcc 0 $vcc" "vvdd vdd 0 $vdd" "vtune vtune 0 $vtune" \
    "xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias" \
    "vtrk trk 0 $vdd" "vtrkb trkb 0 $vdd"]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend lines "vcoarse$bit coarse\[$bit\] 0 $vdd"
}
for {set unit 0} {$unit < 64} {incr unit} {
    lappend lines "vmid$unit mid_n\[$unit\] 0 0"
}
lappend lines "" {*}$tapped ""
foreach tap $taps {
    lassign $tap block net
    lappend lines "vtap_${block}_$net $net ${net}__$block 0"
}

# differential test current across the coil ends
lappend lines "" "ibp 0 bp dc 0 ac 0.5" "ibn 0 bn dc 0 ac 0.5 180"

# At slow, -40 C the first Newton step of the operating point meets a singular
# matrix before gmin stepping solves it, so go to gmin stepping at once.
lappend lines ".option noopiter"

# Conductance of a block across the coil ends: twice the power that it takes
# over the squared differential voltage, so that the blocks add up to Re(1/vd).
set blocks {}
foreach tap $taps {
    set block [lindex $tap 0]
    if {$block ni $blocks} {
        lappend blocks $block
    }
}
set control [list "let vd = v(bp)-v(bn)" "let total_re = real(1/vd)" "let total_im = imag(1/vd)" \
    "let vd_squared = real(vd)^2+imag(vd)^2"]
foreach block $blocks {
    set terms {}
    foreach tap $taps {
        lassign $tap tap_block net
        if {$tap_block eq $block} {
            set current "i(vtap_${block}_$net)"
            lappend terms "real(v($net))*real($current)+imag(v($net))*imag($current)"
        }
    }
    lappend control "let g_$block = 2*([join $terms +])/vd_squared"
}

set wave [file join $dir startup.txt]
set vectors [list total_re total_im]
foreach block $blocks {
    lappend vectors g_$block
}
lappend lines ".control" "set num_threads=1" "op" \
    "echo \"tail_base_v = \$&v(core_tb)\"" \
    "ac lin 1401 6e9 20e9" {*}$control \
    "wrdata $wave $vectors" ".endc" ".end"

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
    set data [measure::read_wrdata $wave [llength $vectors]]
    set values [dict get $data values]
    set conductances {}
    foreach block $blocks list [lrange $values 2 end] {
        dict set conductances $block $list
    }
    set result [startup::loop_gain [dict get $data time] [lindex $values 0] [lindex $values 1] $conductances]
} message]} {
    fail $message
}

puts [format "tail_base_v = %.4f" $tail_base]
puts [format "start_frequency_ghz = %.4f" [expr {[dict get $result frequency] / 1e9}]]
foreach block $blocks {
    puts [format "share_%s = %.4f" $block [dict get $result share $block]]
}
puts [format "gneg_over_coil = %.4f" [expr {[dict get $result gneg] / [dict get $result gcoil]}]]
puts [format "gother_over_coil = %.4f" [expr {[dict get $result gother] / [dict get $result gcoil]}]]
puts [format "split_residual = %.5f" [dict get $result residual]]
puts [format "loop_gain = %.4f" [dict get $result loop_gain]]
