# usage: tclsh tb/params.tcl PARAMS.spice OUT.svh

namespace eval params {
    variable required {
        f_band_0 f_band_1 f_band_2 f_band_3 f_band_4 f_band_5 f_band_6 f_band_7
        f_band_8 f_band_9 f_band_10 f_band_11 f_band_12 f_band_13 f_band_14 f_band_15
        mid_unit_hz kvco_hz_v tc_hz_k temp_c kd_a_rad pulse_s amp_v
        preset_v0 preset_step_v preset_settle_s r_filter c_filter c_filter2
        window_out_lo window_in_lo window_in_hi window_out_hi
        pump_gain_0 pump_gain_1 pump_gain_2 pump_gain_3 pump_gain_4 pump_gain_5 pump_gain_6 pump_gain_7
    }

    # SPICE scale suffixes, longest first; letters after a suffix are units
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    proc number {text} {
        variable scales
        if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $text -> mantissa letters]} {
            error "not a number: '$text'"
        }
        set scale 1.0
        set lower [string tolower $letters]
        foreach {suffix factor} $scales {
            if {[string match "$suffix*" $lower]} {
                set scale $factor
                break
            }
        }
        return [expr {double($mantissa) * $scale}]
    }

    proc read_spice {path} {
        set channel [open $path r]
        set lines [split [read $channel] "\n"]
        close $channel

        set values [dict create]
        set line_number 0
        foreach line $lines {
            incr line_number
            regsub {\s+\$.*$} $line {} line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
                error "$path:$line_number: not a .param line: '$line'"
            }
            regsub -all {\s*=\s*} $assignments {=} assignments
            set found 0
            foreach pair [split $assignments " \t"] {
                if {$pair eq ""} continue
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $pair -> name text]} {
                    error "$path:$line_number: not name = value: '$pair'"
                }
                set name [string tolower $name]
                if {[dict exists $values $name]} {
                    error "$path:$line_number: $name given twice"
                }
                if {[catch {number $text} value]} {
                    error "$path:$line_number: $name: $value"
                }
                dict set values $name $value
                incr found
            }
            if {$found == 0} {
                error "$path:$line_number: .param with no value"
            }
        }

        variable required
        set missing {}
        foreach name $required {
            if {![dict exists $values $name]} {lappend missing $name}
        }
        if {[llength $missing] > 0} {
            error "$path: missing [join $missing {, }]"
        }
        return $values
    }

    proc write_sv {values path} {
        set channel [open $path w]
        dict for {name value} $values {
            puts $channel [format "localparam real %s = %.12e;" $name $value]
        }
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tb/params.tcl PARAMS.spice OUT.svh"
        exit 2
    }
    if {[catch {params::write_sv [params::read_spice [lindex $argv 0]] [lindex $argv 1]} message]} {
        puts stderr $message
        exit 1
    }
}
