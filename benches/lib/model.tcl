package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable settings [dict create dir . header {} netlist {} vcc 2.5 vdd 1.2 temp 27 corner typical jobs 3]
    variable cpu_total 0.0
    variable cpu_runs {}

    variable f_ref 400e6
    variable f_target 12.8e9
    variable period [expr {1.0 / 12.8e9}]
    variable temp_ends {-40 125}

    # coarse codes run at every corner; the others are placed by the measured step between them
    variable table_codes {0 15}
    variable probe_mid 40
    variable vtune_step 0.05

    # Oscillator runs in periods of 12.8 GHz, read every reference period and
    # judged from settle_cold periods after the operating point, or settle_warm
    # from a saved state. A run that has not settled by settle_limit fails. The
    # frequency alternates by up to 0.6 MHz from one reference period to the
    # next (coarse 8 at typical), so each count spans two and slides by one.
    variable window_periods 32
    variable count_periods 64
    variable step_periods 8
    variable settle_cold 128
    variable settle_warm 32
    variable settle_limit 640
    variable step_limit 160
    variable chain_limit 480
    variable steps_per_cycle 50
    # a snapshot keeps the stop time of the run that saved it, so every run is
    # laid out long enough for a root, a chain from it and a chain from that
    variable run_periods 2000
    # The table ends need only a few MHz, and their last MHz takes tens of
    # nanoseconds from the operating point.
    variable swing_tolerance 0.005
    variable frequency_tolerance 0.5e6
    variable frequency_tolerance_ends 2e6

    variable tasks {}
    variable sessions {}
    variable osc_points {}
    variable osc_states {}
    variable osc_snapshots {}
    variable busy 0
    variable queue {}
    variable granted {}
    variable batch_done {}
    variable batches {}
    variable ticket 0

    # Kd walk from the oscillator. Five samples on each side of the stable zero
    # within the fit window need a step under 6 degrees, and the oscillator's
    # own step grew from 5.6 to 6.1 degrees over a walk set to 5.5 at fast.
    variable walk_step_deg 4.5
    variable walk_start_deg -40
    variable walk_skip 1
    variable walk_samples 19
    variable walk_window_deg 30
    variable walk_least 5

    # hp and hn of the pump gain deck, either side of this level
    variable pump_level 0.3
    variable pump_split 0.005

    # Largest step of the behavioural runs. The pulse and sample edges set most
    # steps, and a cold start and a ramp at 200 ps gave the same figures.
    variable model_step 1n
}

proc model::fail {caller message} {
    return -code error -level 2 "model::$caller: $message"
}

proc model::number {caller name value} {
    if {![measure::is_number $value]} {
        fail $caller "$name is not a finite number: \"$value\""
    }
    return $value
}

# tuning table

# the bank is binary weighted, so 1/f^2 is taken as linear in the code between
# and beyond the measured codes
proc model::band_table {measured} {
    if {[catch {dict size $measured} size] || $size < 2} {
        fail band_table "needs at least two measured codes"
    }
    dict for {code frequency} $measured {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            fail band_table "coarse code must be 0 to 15: \"$code\""
        }
        number band_table "frequency of code $code" $frequency
        if {$frequency <= 0} {
            fail band_table "frequency of code $code is not positive"
        }
    }
    set codes [lsort -integer [dict keys $measured]]
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        set below [lindex $codes 0]
        set above [lindex $codes 1]
        foreach known $codes {
            if {$known <= $code} { set below $known }
        }
        set index [lsearch -exact $codes $below]
        if {$index == [llength $codes] - 1} { incr index -1 }
        set below [lindex $codes $index]
        set above [lindex $codes $index+1]
        set f_below [dict get $measured $below]
        set f_above [dict get $measured $above]
        set inverse [expr {$f_below ** -2 + ($f_above ** -2 - $f_below ** -2) * ($code - $below) / double($above - $below)}]
        if {$inverse <= 0} {
            fail band_table "code $code extrapolates to no frequency"
        }
        lappend table [expr {1.0 / sqrt($inverse)}]
    }
    for {set code 1} {$code < 16} {incr code} {
        if {[lindex $table $code] >= [lindex $table $code-1]} {
            fail band_table "frequency does not fall from code [expr {$code - 1}] to $code"
        }
    }
    return $table
}

proc model::landing_code {table target} {
    number landing_code target $target
    if {[llength $table] != 16} {
        fail landing_code "table has [llength $table] codes, not 16"
    }
    set best 0
    set code 0
    foreach frequency $table {
        number landing_code "frequency of code $code" $frequency
        if {abs($frequency - $target) < abs([lindex $table $best] - $target)} {
            set best $code
        }
        incr code
    }
    return $best
}

# oscillator runs

# frequency over a window, and the swing per side over the whole window and in its two halves
proc model::osc_window {wave from to} {
    set times [dict get $wave time]
    lassign [dict get $wave values] differential emitter
    set rising [measure::crossings $times $differential 0 rise]
    set frequency [measure::frequency $rising $from $to]
    set middle [expr {($from + $to) / 2.0}]
    set first {}
    set second {}
    set level 0.0
    set count 0
    foreach time $times value $differential high $emitter {
        if {$time < $from || $time > $to} continue
        if {$time < $middle} { lappend first $value } else { lappend second $value }
        set level [expr {$level + $high}]
        incr count
    }
    if {[llength $first] < 10 || [llength $second] < 10} {
        fail osc_window "too few points in the counted window"
    }
    set swing_first [expr {([tcl::mathfunc::max {*}$first] - [tcl::mathfunc::min {*}$first]) / 4.0}]
    set swing_second [expr {([tcl::mathfunc::max {*}$second] - [tcl::mathfunc::min {*}$second]) / 4.0}]
    set swing [expr {(max([tcl::mathfunc::max {*}$first], [tcl::mathfunc::max {*}$second]) - min([tcl::mathfunc::min {*}$first], [tcl::mathfunc::min {*}$second])) / 4.0}]
    return [dict create frequency $frequency amplitude $swing_second first_amplitude $swing_first swing $swing level [expr {$level / $count}]]
}

# the swing in the two halves of the window must agree before the frequency counts
proc model::osc_result {wave from to {tolerance 0.02}} {
    set window [osc_window $wave $from $to]
    set swing_first [dict get $window first_amplitude]
    set swing_second [dict get $window amplitude]
    if {$swing_second < 0.05} {
        fail osc_result "no oscillation: [format %.4f $swing_second] V peak per side"
    }
    if {abs($swing_second - $swing_first) > $tolerance * $swing_second} {
        fail osc_result "swing not settled: [format %.4f $swing_first] V then [format %.4f $swing_second] V"
    }
    return [dict remove $window first_amplitude swing]
}

# slope of frequency against a control, from two runs
proc model::slope {f_first f_second x_first x_second} {
    foreach name {f_first f_second x_first x_second} {
        number slope $name [set $name]
    }
    if {$x_first == $x_second} {
        fail slope "the two runs share one control value"
    }
    return [expr {($f_second - $f_first) / double($x_second - $x_first)}]
}

# phase detector gain

# The phases step evenly round the cycle, so the fundamental gives the zero
# crossings. The slope is fitted only near them, because the pump clips.
proc model::kd_fit {phases charges t_ref {near 0.5}} {
    measure::numbers kd_fit phases $phases 8
    measure::numbers kd_fit charges $charges 8
    number kd_fit t_ref $t_ref
    if {[llength $phases] != [llength $charges]} {
        fail kd_fit "[llength $phases] phases but [llength $charges] charges"
    }
    set n [llength $phases]
    set mean 0.0
    set c 0.0
    set s 0.0
    foreach phase $phases charge $charges {
        set mean [expr {$mean + $charge / $n}]
        set c [expr {$c + 2.0 * $charge * cos($phase) / $n}]
        set s [expr {$s + 2.0 * $charge * sin($phase) / $n}]
    }
    set magnitude [expr {hypot($c, $s)}]
    set largest [tcl::mathfunc::max {*}[lmap charge $charges {expr {abs($charge)}}]]
    if {$magnitude <= 1e-6 * $largest} {
        fail kd_fit "charge does not depend on phase"
    }
    set sum_qu 0.0
    set sum_uu 0.0
    set used 0
    foreach phase $phases charge $charges {
        set u [expr {($s * sin($phase) + $c * cos($phase)) / $magnitude}]
        if {abs($u) > $near} continue
        set sum_qu [expr {$sum_qu + ($charge - $mean) * $u}]
        set sum_uu [expr {$sum_uu + $u * $u}]
        incr used
    }
    if {$used < 2} {
        fail kd_fit "$used points near the zero crossings"
    }
    set slope [expr {$sum_qu / $sum_uu}]
    return [dict create kd [expr {abs($slope) / $t_ref}] offset [expr {$mean / $t_ref}] points $used]
}

# amplitude of a sampled sinusoid on evenly stepped phases
proc model::fundamental {phases values} {
    measure::numbers fundamental phases $phases 4
    measure::numbers fundamental values $values 4
    set n [llength $phases]
    set c 0.0
    set s 0.0
    foreach phase $phases value $values {
        set c [expr {$c + 2.0 * $value * cos($phase) / $n}]
        set s [expr {$s + 2.0 * $value * sin($phase) / $n}]
    }
    return [expr {hypot($c, $s)}]
}

# integral of a waveform between two times, trapezoidal
proc model::integral {times values from to} {
    set total 0.0
    set t0 {}
    foreach t1 $times v1 $values {
        if {$t0 ne {}} {
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            if {$b > $a} {
                set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
                set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
                set total [expr {$total + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $total
}

proc model::pulse_width {times values level} {
    set rises [measure::crossings $times $values $level rise]
    set falls [measure::crossings $times $values $level fall]
    set widths {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend widths [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        fail pulse_width "no whole pulse"
    }
    return [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]
}

# time after which a waveform stays within tolerance of its final value
proc model::settle_time {times values tolerance {start 0}} {
    measure::numbers settle_time times $times 2
    measure::numbers settle_time values $values 2
    set final [lindex $values end]
    set last $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $tolerance} {
            set last $time
        }
    }
    if {$last >= [lindex $times end-1]} {
        fail settle_time "never settles within [expr {$tolerance * 1e3}] mV"
    }
    return [expr {$last - $start}]
}

# filter values

# at f_low the admittance is that of C1 + C2; at f_high C1 is a short, leaving 1/R and C2
proc model::filter_values {f_low y_low f_high y_high} {
    foreach name {f_low f_high} { number filter_values $name [set $name] }
    lassign $y_low g_low b_low
    lassign $y_high g_high b_high
    foreach name {g_low b_low g_high b_high} { number filter_values $name [set $name] }
    if {$g_high <= 0 || $b_low <= 0 || $b_high <= 0} {
        fail filter_values "admittance is not that of a passive RC filter"
    }
    set c_total [expr {$b_low / (2 * acos(-1) * $f_low)}]
    set c2 [expr {$b_high / (2 * acos(-1) * $f_high)}]
    set r [expr {1.0 / $g_high}]
    if {$c2 >= $c_total} {
        fail filter_values "series capacitor not found: C2 [format %.3g $c2] F, total [format %.3g $c_total] F"
    }
    return [dict create r_filter $r c_filter [expr {$c_total - $c2}] c_filter2 $c2]
}

# loop figures

# -3 dB against the closed-loop gain at the lowest frequency
proc model::loop_figures {frequencies closed open} {
    measure::numbers loop_figures frequencies $frequencies 3
    if {[llength $closed] != [llength $frequencies] || [llength $open] != [llength $frequencies]} {
        fail loop_figures "responses and frequencies differ in length"
    }
    measure::ascending loop_figures frequencies $frequencies
    set reference [magnitude [lindex $closed 0]]
    set bandwidth {}
    set previous {}
    foreach f $frequencies h $closed {
        set level [expr {20 * log10([magnitude $h] / $reference)}]
        if {$previous ne {} && $level <= -3.0103 && [lindex $previous 1] > -3.0103} {
            lassign $previous f0 l0
            set bandwidth [expr {exp(log($f0) + (log($f) - log($f0)) * (-3.0103 - $l0) / ($level - $l0))}]
            break
        }
        set previous [list $f $level]
    }
    if {$bandwidth eq {}} {
        fail loop_figures "closed-loop gain never falls 3 dB"
    }
    set margin {}
    set previous {}
    foreach f $frequencies l $open {
        set level [expr {20 * log10([magnitude $l])}]
        set phase [phase_degrees $l]
        if {$previous ne {} && $level <= 0 && [lindex $previous 1] > 0} {
            lassign $previous f0 l0 p0
            set share [expr {(0 - $l0) / ($level - $l0)}]
            set margin [expr {180 + $p0 + ($phase - $p0) * $share}]
            set crossover [expr {exp(log($f0) + (log($f) - log($f0)) * $share)}]
            break
        }
        set previous [list $f $level $phase]
    }
    if {$margin eq {}} {
        fail loop_figures "open-loop gain never falls through one"
    }
    return [dict create bandwidth $bandwidth margin $margin crossover $crossover]
}

proc model::magnitude {pair} {
    if {[llength $pair] != 2} {
        fail magnitude "a response needs a real and an imaginary part: \"$pair\""
    }
    lassign $pair re im
    number magnitude real $re
    number magnitude imaginary $im
    return [expr {hypot($re, $im)}]
}

# phase in (-360, 0], where a loop with integrators and delay lives
proc model::phase_degrees {pair} {
    magnitude $pair
    lassign $pair re im
    set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
    if {$phase > 0} {
        set phase [expr {$phase - 360}]
    }
    return $phase
}

# decks and runs

proc model::configure {args} {
    variable settings
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $settings $key]} {
            fail configure "unknown setting \"$key\""
        }
        dict set settings $key $value
    }
    return $settings
}

proc model::setting {key} {
    variable settings
    return [dict get $settings $key]
}

proc model::bus {name width} {
    set pins {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins "$name\[$bit\]"
    }
    return $pins
}

# the corner's header, with the temperature moved when asked
proc model::header {temp} {
    set path [setting header]
    if {$temp == [setting temp]} {
        return ".include $path\n"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regsub -line -nocase {^\.temp\s+\S+\s*$} $text ".temp $temp" text] != 1} {
        fail header "no single .temp line in $path"
    }
    return $text
}

proc model::supplies {} {
    return "vvcc vcc 0 [setting vcc]\nvvdd vdd 0 [setting vdd]\nxbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias\n"
}

# mid holds one code a point of the run, stepped at the given times
proc model::codes {coarse mid trim {steps {}}} {
    set vdd [setting vdd]
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vcoarse$bit coarse\[$bit\] 0 [expr {($coarse >> $bit) & 1 ? $vdd : 0}]"
    }
    for {set unit 0} {$unit < 64} {incr unit} {
        set levels [lmap code $mid {expr {$unit < $code ? 0 : $vdd}}]
        lappend lines "vmid$unit mid_n\[$unit\] 0 [stepped $levels $steps]"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "vtrim$bit trim\[$bit\] 0 [expr {($trim >> $bit) & 1 ? $vdd : 0}]"
    }
    return "[join $lines \n]\n"
}

# a constant, or a PWL that moves to each next value over 100 ps from its step time
proc model::stepped {values steps {edge 100e-12}} {
    measure::numbers stepped values $values 1
    measure::numbers stepped steps $steps 0
    if {[llength $values] != [llength $steps] + 1} {
        fail stepped "[llength $values] values for [llength $steps] steps"
    }
    measure::ascending stepped steps $steps
    if {[llength [lsort -unique -real $values]] == 1} {
        return [lindex $values 0]
    }
    set points [list 0 [lindex $values 0]]
    foreach time $steps before [lrange $values 0 end-1] after [lrange $values 1 end] {
        if {$time <= [lindex $points end-1]} {
            fail stepped "steps closer than their edge at $time s"
        }
        lappend points [format %.6g $time] $before [format %.6g [expr {$time + $edge}]] $after
    }
    return "pwl([join $points])"
}

# 50 ohm source with 80 ps 10-90% edges, a linear ramp of 100 ps
proc model::reference {delay {t_ref {}}} {
    variable f_ref
    set vdd [setting vdd]
    if {$t_ref eq {}} {
        set t_ref [expr {1.0 / $f_ref}]
    }
    set high [format %.9g [expr {$t_ref / 2.0 - 100e-12}]]
    return "vrefsource refsource 0 pulse(0 $vdd $delay 100p 100p $high [format %.9g $t_ref])\nrrefsource refsource ref 50\n"
}

proc model::control {name stop step saves {start 0}} {
    return [join [list \
        ".option method=trap" \
        ".tran $step $stop $start $step" \
        ".control" "set num_threads=1" "run" "rusage all" \
        "wrdata $name.txt $saves" ".endc" ".end" ""] \n]
}

# Nets inside osc_core that hold a capacitor to its vss pin. These carry the
# amplitude loop and the centre tap, which settle over tens of nanoseconds.
proc model::core_nodes {text} {
    set text [string map [list "\n+" " "] $text]
    set pins {}
    set nodes {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "osc_core"} {
            set pins [lrange $fields 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $fields 0] eq ".ends"} break
        if {[string index [lindex $fields 0] 0] ne "x"} continue
        set model [lsearch -regexp $fields {^(cap_cmim|cparasitic)$}]
        if {$model != 3} continue
        lassign [lrange $fields 1 2] plus minus
        foreach {node other} [list $plus $minus $minus $plus] {
            if {$other eq "vss" && $node ni $pins && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {[llength $pins] == 0} {
        fail core_nodes "no osc_core subcircuit in the netlist"
    }
    if {"vss" ni $pins} {
        fail core_nodes "osc_core has no vss pin"
    }
    if {[llength $nodes] == 0} {
        fail core_nodes "osc_core has no capacitor to its vss pin"
    }
    return $nodes
}

# mean of each saved node over a window, as .ic values for a later run
proc model::node_means {wave names from to} {
    set times [dict get $wave time]
    if {[llength $names] != [llength [dict get $wave values]]} {
        fail node_means "[llength $names] names for [llength [dict get $wave values]] waveforms"
    }
    set means {}
    foreach name $names column [dict get $wave values] {
        set total [integral $times $column $from $to]
        dict set means $name [expr {$total / ($to - $from)}]
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        fail node_means "the waveform does not span the window"
    }
    return $means
}

# The swing and frequency of the last few blocks must agree before the last one
# counts: three from the start of a run, where a single pair can agree by chance
# while the start-up clamp lets go, and two after a small step. The swing is
# taken over the whole block, because the sampler's track and hold move it by
# about 1% within a reference period.
proc model::settled {blocks {frequency_tolerance {}} {count 3}} {
    variable swing_tolerance
    if {$frequency_tolerance eq {}} {
        set frequency_tolerance $model::frequency_tolerance
    }
    if {[llength $blocks] < $count} {
        return 0
    }
    set last [lrange $blocks end-[expr {$count - 1}] end]
    foreach block $last {
        foreach key {frequency swing} {
            if {![dict exists $block $key]} {
                fail settled "a block has no $key"
            }
            number settled $key [dict get $block $key]
        }
    }
    set swing [dict get [lindex $last end] swing]
    foreach a [lrange $last 0 end-1] b [lrange $last 1 end] {
        if {abs([dict get $b swing] - [dict get $a swing]) > $swing_tolerance * $swing} {
            return 0
        }
        if {abs([dict get $b frequency] - [dict get $a frequency]) > $frequency_tolerance} {
            return 0
        }
    }
    return 1
}

# The coil is a short at DC, so a small differential .ic on the bases puts the
# tank near its swing at once. A run from a saved state also starts the core's
# slow nodes there. The sampler, reference buffer and divider load the emitters
# as in the loop, and the pump (trim 4) and phase monitor load the hold nodes,
# with the pump's output on the held vtune through a probe. Every code line and
# vtune is a PWL in every run, so that a chain can load the root run's snapshot
# with its own sources, which step from the root's point to the chain's at the
# time given in from. A chain can also bring its own reference source.
proc model::osc_deck {name coarse temp point {state {}} {from {}} {source {}}} {
    variable period
    variable steps_per_cycle
    variable run_periods
    set vcc [setting vcc]
    set vdd [setting vdd]
    lassign $point vtune mid
    if {$from eq {}} {
        set from [list 0 $coarse $point]
    }
    lassign $from at coarse_from point_from
    lassign $point_from vtune_from mid_from
    set text "oscillator frequency, coarse $coarse, vtune $vtune, mid $mid at $temp C\n"
    append text [header $temp] ".include [setting netlist]\n" ".include [file join $model::root spice osc.spice]\n"
    append text [supplies]
    for {set bit 0} {$bit < 4} {incr bit} {
        set levels [lmap code [list $coarse_from $coarse] {expr {($code >> $bit) & 1 ? $vdd : 0}}]
        append text "vcoarse$bit coarse\[$bit\] 0 [level_pwl {*}$levels $at]\n"
    }
    for {set unit 0} {$unit < 64} {incr unit} {
        set levels [lmap code [list $mid_from $mid] {expr {$unit < $code ? 0 : $vdd}}]
        append text "vmid$unit mid_n\[$unit\] 0 [level_pwl {*}$levels $at]\n"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "vtrim$bit trim\[$bit\] 0 [expr {(4 >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append text [expr {$source eq {} ? [reference 0.2n] : $source}]
    append text "xosc vcc vdd 0 ep en vtune [join [bus coarse 4]] [join [bus mid_n 64]] v_amp v_half vb_tail osc\n"
    append text "xref ref trk trkb pulse strobe clk_logic ref_ok vdd 0 ref_buffer\n"
    append text "xsampler ep en trk trkb hp hn v_half vdd 0 sampler\n"
    append text "xdivider ep en ip in qp qn vb_tail vcc 0 iq_divider\n"
    append text "xpump hp hn pulse pump_out v_preset 0 [join [bus trim 3]] vb_pump vdd 0 pump\n"
    append text "vprobe pump_out vtune 0\n"
    append text "xmonitor hp hn strobe beat_hi beat_lo v_half vdd 0 phase_monitor\n"
    append text "vtune vtune 0 [level_pwl $vtune_from $vtune $at]\n"
    set centre [expr {0.793 * $vcc}]
    set ic [format "v(xosc.bp)=%.4f v(xosc.bn)=%.4f" [expr {$centre + 0.01}] [expr {$centre - 0.01}]]
    dict for {node value} $state {
        append ic [format " v(xosc.xcore.%s)=%.5f" $node $value]
    }
    append text ".ic $ic\n"
    set saves [lmap node [core_nodes [read_file [setting netlist]]] {string cat "v(xosc.xcore.$node)"}]
    append text ".save v(ep) v(en) [join $saves] v(trk) i(vprobe)\n"
    # no KLU and no rshunt: a snapshot saved with either crashes ngspice 45 when loaded
    append text ".option method=trap\n"
    set step [format %.4g [expr {$period / $steps_per_cycle}]]
    append text ".tran $step [format %.6g [expr {$run_periods * $period}]] 0 $step\n"
    append text ".end\n"
    return $text
}

# a level held, or moved to another over 100 ps from a time
proc model::level_pwl {before after at {edge 100e-12}} {
    foreach name {before after at} { number level_pwl $name [set $name] }
    if {$before == $after} {
        return "pwl(0 $before 1 $before)"
    }
    if {$at <= 0} {
        fail level_pwl "a step needs a time after zero: $at"
    }
    return "pwl(0 $before [format %.9g $at] $before [format %.9g [expr {$at + $edge}]] $after)"
}

proc model::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Trap turns an oscillator by 2 atan(w h / 2) a step, so a frequency counted at
# step h reads about (w h)^2 / 12 low. The exact inverse is taken here.
proc model::trap_corrected {frequency step} {
    number trap_corrected frequency $frequency
    number trap_corrected step $step
    set angle [expr {acos(-1) * $frequency * $step}]
    if {$frequency <= 0 || $step <= 0 || $angle >= acos(-1) / 4} {
        fail trap_corrected "no correction for [format %.6g $frequency] Hz at a step of [format %.4g $step] s"
    }
    return [expr {tan($angle) / (acos(-1) * $step)}]
}

# One session a run, from the operating point (with state, the core's slow
# nodes by .ic) or from the snapshot of the run named in -from, whose point
# the run's sources hold until they step one period after it. The point is
# counted once the last blocks of one reference period agree: three from the
# operating point or after a coarse step, where a single pair can agree by
# chance while the amplitude loop lets go, and two after a small step of vtune
# or the mid code. With -save the run leaves a snapshot of its end.
proc model::osc_run {name coarse temp point args} {
    variable period
    variable steps_per_cycle
    variable window_periods
    variable count_periods
    variable step_periods
    variable step_limit
    variable chain_limit
    variable settle_limit
    variable settle_cold
    variable settle_warm
    variable osc_points
    variable osc_states
    variable osc_snapshots
    set options [dict merge {-state {} -tolerance {} -from {} -save 0 -priority 0} $args]
    set state [dict get $options -state]
    set nodes [core_nodes [read_file [setting netlist]]]
    if {[set root [dict get $options -from]] ne {}} {
        if {![dict exists $osc_snapshots $root]} {
            fail osc_run "$name: no snapshot of $root"
        }
        set snapshot [dict get $osc_snapshots $root]
        set at [expr {[dict get $snapshot time] + $period}]
        set from [list $at [dict get $snapshot coarse] [dict get $snapshot point]]
        set coarse_step [expr {[dict get $snapshot coarse] != $coarse}]
        set first [expr {$at + $step_periods * $period}]
        set limit [expr {$first + ($coarse_step ? $chain_limit : $step_limit) * $period}]
        set count [expr {$coarse_step ? 3 : 2}]
        set before [dict get $snapshot cpu]
        set deck [osc_deck $name $coarse $temp $point $state $from]
        session_open $name $deck [dict get $snapshot path] [dict get $options -priority]
    } else {
        set at 0.0
        set before 0
        set first [expr {([dict size $state] ? $settle_warm : $settle_cold) * $period}]
        set limit [expr {$settle_limit * $period}]
        set count 3
        session_open $name [osc_deck $name $coarse $temp $point $state] {} [dict get $options -priority]
    }
    set vectors "v(ep,en) v(ep)"
    set block [expr {$window_periods * $period}]
    set span [expr {$count_periods * $period}]
    set end [expr {$first + $span - $block}]
    set blocks {}
    while 1 {
        set end [expr {$end + $block}]
        if {$end > ($limit + $span) * 1.000001} {
            set last [lrange $blocks end-2 end]
            fail osc_run "$name: not settled within [expr {round(($limit - $at) / $period)}] periods, swing [join [lmap b $last {format %.4f [dict get $b swing]}] { then }] V, frequency [join [lmap b $last {format %.3f [expr {[dict get $b frequency] / 1e6}]}] { then }] MHz"
        }
        set wave [session_segment $name $end $vectors]
        lappend blocks [osc_window $wave [expr {$end - $span}] $end]
        if {[settled $blocks [dict get $options -tolerance] $count]} break
    }
    set start [expr {$end - $span}]
    if {[catch {osc_result $wave $start $end} result]} {
        fail osc_run "$name: $result"
    }
    dict set result counted [dict get $result frequency]
    dict set result frequency [trap_corrected [dict get $result counted] [expr {$period / $steps_per_cycle}]]
    dict set result settled_periods [expr {round(($start - $at) / $period)}]
    set rising [measure::crossings [dict get $wave time] [lindex [dict get $wave values] 0] 0 rise]
    dict set result last_rise [lindex $rising end]
    dict set result end_period [expr {([lindex $rising end] - [lindex $rising end-32]) / 32.0}]
    session_do $name "wrdata ${name}_state.txt [join [lmap node $nodes {string cat "v(xosc.xcore.$node)"}]]"
    dict set osc_states $name [node_means [wave ${name}_state [llength $nodes]] $nodes $start $end]
    if {[dict get $options -save]} {
        session_do $name "snsave $name.snap"
    }
    set seconds [session_close $name $before]
    if {[dict get $options -save]} {
        dict set osc_snapshots $name [dict create time [lindex [dict get $wave time] end] coarse $coarse point $point \
            path $name.snap cpu [expr {$before + $seconds}]]
    }
    dict set osc_points $name $result
    return $result
}

# tasks

# Every run takes a slot, and the bench runs at most jobs of them at once. A
# task waits in a coroutine for its slot and for its runs, so that the next
# measurement can start as soon as the one it needs is done.
proc model::spawn {name command} {
    variable tasks
    dict set tasks $name [dict create state running result {}]
    coroutine task_$name model::task_body $name $command
}

proc model::task_body {name command} {
    variable tasks
    set status [catch {uplevel #0 $command} result]
    dict set tasks $name state [expr {$status ? "failed" : "done"}]
    dict set tasks $name result $result
    set model::event $name
}

# results of the named tasks once all are done; the first failure stops every run
proc model::await {names {ready {}}} {
    variable tasks
    while 1 {
        set pending 0
        foreach name $names {
            if {![dict exists $tasks $name]} {
                fail await "no task $name"
            }
            switch [dict get $tasks $name state] {
                failed {
                    stop_all
                    return -code error [dict get $tasks $name result]
                }
                running { incr pending }
            }
        }
        if {$pending == 0 || ($ready ne {} && [uplevel 1 $ready])} break
        vwait model::event
    }
    return [lmap name $names {dict get $tasks $name result}]
}

proc model::slot_take {priority} {
    variable busy
    variable queue
    variable granted
    if {$busy < [setting jobs] && [llength $queue] == 0} {
        incr busy
        return
    }
    set coroutine [info coroutine]
    lappend queue [list $priority [incr model::ticket] $coroutine]
    while {![dict exists $granted $coroutine]} {
        yield
    }
    dict unset granted $coroutine
}

proc model::slot_give {} {
    variable busy
    variable queue
    if {[llength $queue] == 0} {
        incr busy -1
        return
    }
    set queue [lsort -index 0 -integer [lsort -index 1 -integer $queue]]
    set queue [lassign $queue next]
    variable granted
    dict set granted [lindex $next 2] 1
    after 0 [list model::wake [lindex $next 2]]
}

# a wake that comes late finds its task ended or waiting for something else, which checks again
proc model::wake {coroutine} {
    if {[info commands $coroutine] ne {}} {
        $coroutine
    }
}

proc model::stop_all {} {
    variable sessions
    variable batches
    dict for {name shell} $batches {
        catch {exec pkill -P $shell}
        catch {exec kill $shell}
    }
    set batches {}
    dict for {name session} $sessions {
        if {[dict get $session open]} {
            foreach process [pid [dict get $session channel]] {
                catch {exec kill $process}
            }
            catch {close [dict get $session channel]}
            dict set sessions $name open 0
        }
    }
}

# interactive runs

# a run from a snapshot loads it with the circuit of its own deck and resumes from it
proc model::session_open {name deck {snapshot {}} {priority 0}} {
    global env
    variable sessions
    slot_take $priority
    set dir [setting dir]
    set channel [open [file join $dir $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
    spiceinit
    set here [pwd]
    cd $dir
    set channel [open [list |ngspice -p 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line -blocking 0
    set log [open [file join $dir $name.log] w]
    dict set sessions $name [dict create channel $channel log $log open 1 sent 0 seen 0 text {} \
        ended 0 coroutine [info coroutine] started [expr {$snapshot ne {}}]]
    fileevent $channel readable [list model::session_read $name]
    if {$snapshot eq {}} {
        session_do $name "set num_threads=1\nsource $name.sp"
    } else {
        session_do $name "set num_threads=1\nsnload $name.sp $snapshot"
    }
}

proc model::session_read {name} {
    variable sessions
    set channel [dict get $sessions $name channel]
    while {[gets $channel line] >= 0} {
        puts [dict get $sessions $name log] $line
        dict set sessions $name text "[dict get $sessions $name text]$line\n"
        if {[regexp {^@@done (\d+)@@\s*$} $line - count]} {
            dict set sessions $name seen $count
        }
    }
    if {[eof $channel]} {
        dict set sessions $name ended 1
        fileevent $channel readable {}
    }
    if {[dict get $sessions $name ended] || [dict get $sessions $name seen] == [dict get $sessions $name sent]} {
        after 0 [list model::wake [dict get $sessions $name coroutine]]
    }
}

# sends commands and waits for the run to answer them all
proc model::session_do {name commands} {
    variable sessions
    set count [expr {[dict get $sessions $name sent] + 1}]
    dict set sessions $name sent $count
    dict set sessions $name text {}
    puts [dict get $sessions $name channel] "$commands\necho @@done $count@@"
    flush [dict get $sessions $name channel]
    while {[dict get $sessions $name seen] < $count && ![dict get $sessions $name ended]} {
        yield
    }
    set text [dict get $sessions $name text]
    if {[set line [log_error $text]] ne {}} {
        fail session_do "$name: $line"
    }
    if {[dict get $sessions $name seen] < $count} {
        fail session_do "$name: ngspice ended before it answered"
    }
    return $text
}

# runs on to a time, then writes the run so far
proc model::session_segment {name until vectors {commands {}}} {
    variable sessions
    set go [expr {[dict get $sessions $name started] ? "resume" : "run"}]
    dict set sessions $name started 1
    lappend commands "delete all" "stop when time > [format %.6g $until]" $go "wrdata $name.txt $vectors"
    session_do $name [join $commands \n]
    set wave [wave $name [llength $vectors]]
    set last [lindex [dict get $wave time] end]
    if {$last < $until} {
        fail session_segment "$name stopped at $last s, before [format %.6g $until] s"
    }
    return $wave
}

# A run from a snapshot reports the analysis time of the run that saved it as
# well, which is given as before and taken off.
proc model::session_close {name {before 0}} {
    variable sessions
    variable cpu_total
    variable cpu_runs
    set text [session_do $name "rusage all"]
    set channel [dict get $sessions $name channel]
    puts $channel quit
    flush $channel
    fconfigure $channel -blocking 1
    while {[gets $channel line] >= 0} {
        puts [dict get $sessions $name log] $line
    }
    set failed [catch {close $channel} message]
    close [dict get $sessions $name log]
    dict set sessions $name open 0
    slot_give
    if {$failed} {
        fail session_close "ngspice failed on $name: $message"
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text - seconds]} {
        fail session_close "$name: ngspice gave no analysis time"
    }
    set seconds [expr {$seconds - $before}]
    set cpu_total [expr {$cpu_total + $seconds}]
    dict set cpu_runs $name $seconds
    return $seconds
}

# a deck run to its end in batch mode
proc model::batch {name deck {priority 1}} {
    global env
    slot_take $priority
    set dir [setting dir]
    set channel [open [file join $dir $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
    spiceinit
    set here [pwd]
    cd $dir
    set pipe [open |[list sh -c "ngspice -b $name.sp > $name.log 2>&1; exit \$?"] r]
    cd $here
    fconfigure $pipe -blocking 0
    variable batches
    variable batch_done
    dict set batches $name [pid $pipe]
    dict set batch_done $pipe 0
    fileevent $pipe readable [list model::batch_read $pipe [info coroutine]]
    while {![dict get $batch_done $pipe]} {
        yield
    }
    dict unset batch_done $pipe
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict unset batches $name
    slot_give
    if {$status} {
        fail batch "$name: ngspice failed: $message"
    }
    return [check_log $name]
}

proc model::batch_read {pipe coroutine} {
    read $pipe
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        dict set model::batch_done $pipe 1
        after 0 [list model::wake $coroutine]
    }
}

# The emitter sources run 1/steps of the reference above 32 times the
# reference, so the phase at the sample walks once round the cycle.
proc model::kd_deck {name amplitude level steps} {
    variable f_ref
    set t_ref [expr {1.0 / $f_ref}]
    set f_walk [expr {32 * $f_ref + $f_ref / $steps}]
    set stop [expr {0.2e-9 + ($steps + 2.6) * $t_ref}]
    set text "phase detector gain at [format %.4f $amplitude] V swing\n"
    append text [header [setting temp]] ".include [setting netlist]\n"
    append text [supplies] [codes 0 0 4] [reference 0.2n]
    append text "vep ep0 0 sin($level $amplitude $f_walk 0 0 0)\nven en0 0 sin($level -$amplitude $f_walk 0 0 0)\n"
    append text "rep ep0 ep 20\nren en0 en 20\n"
    append text "xref ref trk trkb pulse strobe clk_logic ref_ok vdd 0 ref_buffer\n"
    append text "xsampler ep en trk trkb hp hn v_half vdd 0 sampler\n"
    append text "xpump hp hn pulse pump_out v_preset 0 [join [bus trim 3]] vb_pump vdd 0 pump\n"
    append text "vprobe pump_out vtune 0\nxfilter vtune 0 loop_filter\n"
    append text "xmonitor hp hn strobe beat_hi beat_lo v_half vdd 0 phase_monitor\n"
    append text ".ic v(vtune)=0.6 v(xfilter.zero)=0.6\n"
    append text [control $name [format %.6g $stop] 4p "i(vprobe) v(trk) v(pulse) v(hp,hn)"]
    return [list $text $f_walk]
}

# preset from the outer window edge, with the window ladder alongside
proc model::preset_deck {name stop {code {}}} {
    set vdd [setting vdd]
    set text "vtune preset and window thresholds\n"
    append text [header [setting temp]] ".include [setting netlist]\n"
    append text [supplies] [codes 0 0 4]
    append text "vpen preset_en 0 $vdd\nvpulse pulse 0 0\n"
    if {$code ne {}} {
        for {set bit 0} {$bit < 6} {incr bit} {
            append text "vpreset$bit preset\[$bit\] 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append text "xdac [join [bus preset 6]] preset_en v_dac vdd 0 preset_dac\n"
        set level v_dac
    } else {
        set level v_preset
    }
    append text "xpump v_half v_half pulse vtune $level preset_en [join [bus trim 3]] vb_pump vdd 0 pump\n"
    append text "xfilter vtune 0 loop_filter\n"
    append text "xwindow vtune 0 out_lo in_lo in_hi out_hi vdd 0 tune_window\n"
    append text ".ic v(vtune)=0.3 v(xfilter.zero)=0.3\n"
    append text [control $name $stop 1n "v(vtune) v(xwindow.t30) v(xwindow.t45) v(xwindow.t75) v(xwindow.t90)"]
    return $text
}

# preset DAC level at one code, from the operating point with the preset switch closed
proc model::preset_level_deck {code} {
    set vdd [setting vdd]
    set text "preset level at code $code\n"
    append text [header [setting temp]] ".include [setting netlist]\n"
    append text [supplies] [codes 0 0 4]
    append text "vpen preset_en 0 $vdd\nvpulse pulse 0 0\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "vpreset$bit preset\[$bit\] 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append text "xdac [join [bus preset 6]] preset_en v_dac vdd 0 preset_dac\n"
    append text "xpump v_half v_half pulse vtune v_dac preset_en [join [bus trim 3]] vb_pump vdd 0 pump\n"
    append text "xfilter vtune 0 loop_filter\n"
    append text "xwindow vtune 0 out_lo in_lo in_hi out_hi vdd 0 tune_window\n"
    append text ".control\nset num_threads=1\nop\nlet level = v(vtune)\necho preset_level = \$&level\n.endc\n.end\n"
    return $text
}

# the preset DAC is measured once its cell is in the netlist, the bias cell's v_preset before that
proc model::has_preset_dac {} {
    set channel [open [setting netlist]]
    set text [read $channel]
    close $channel
    return [regexp -line -nocase {^\.subckt\s+preset_dac\s} $text]
}

proc model::filter_deck {name} {
    set text "loop filter admittance\n"
    append text [header [setting temp]] ".include [setting netlist]\n"
    append text "vin vtune 0 dc 0.6 ac 1\nxfilter vtune 0 loop_filter\n"
    append text ".control\nset num_threads=1\n"
    foreach {label frequency} {low 1e3 high 1e9} {
        append text "ac lin 1 $frequency $frequency\n"
        append text "let g = -real(i(vin))\nlet b = -imag(i(vin))\n"
        append text "echo filter_$label = \$&g \$&b\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc model::spiceinit {} {
    global env
    set path [file join [setting dir] .spiceinit]
    if {![file exists $path]} {
        file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $path
    }
    set env(PDK) ihp-sg13g2
}

# first line of a run's output that means it failed, or nothing
proc model::log_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|no such vector|singular matrix} $line]} {
            return $line
        }
    }
    return {}
}

proc model::check_log {name} {
    variable cpu_total
    set channel [open [file join [setting dir] $name.log]]
    set log [read $channel]
    close $channel
    if {[set line [log_error $log]] ne {}} {
        fail check_log "$name: $line"
    }
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $log - seconds]} {
        set cpu_total [expr {$cpu_total + $seconds}]
        variable cpu_runs
        dict set cpu_runs $name $seconds
    }
    return $log
}

# one failed run fails the whole batch
proc model::run_decks {decks} {
    set dir [setting dir]
    set queue {}
    foreach {name text} $decks {
        set channel [open [file join $dir $name.sp] w]
        puts -nonewline $channel $text
        close $channel
        lappend queue $name
    }
    spiceinit
    set here [pwd]
    cd $dir
    set running {}
    set failures {}
    variable finished
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < [setting jobs]} {
            set queue [lassign $queue name]
            # The shell stays between the pipe and ngspice, so the pipe closes when the
            # run ends. With exec it closed at once, and the blocking close in reap then
            # held every other slot until that run ended.
            set pipe [open |[list sh -c "ngspice -b $name.sp > $name.log 2>&1; exit \$?"] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list model::reap $pipe $name]
            dict set running $name $pipe
        }
        vwait model::finished
        lassign $finished name status message
        dict unset running $name
        if {$status} {
            lappend failures "$name: ngspice failed: $message"
        }
    }
    cd $here
    set logs {}
    foreach {name text} $decks {
        if {[catch {check_log $name} log]} {
            lappend failures [string map {"model::check_log: " ""} $log]
            continue
        }
        dict set logs $name $log
    }
    if {[llength $failures] > 0} {
        fail run_decks [join $failures "; "]
    }
    return $logs
}

proc model::reap {pipe name} {
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set model::finished [list $name $status $message]
}

proc model::wave {name {count {}}} {
    return [measure::read_wrdata [file join [setting dir] $name.txt] $count]
}

proc model::echoed {log label count} {
    if {![regexp -line "^$label = (.*)\$" $log - values]} {
        fail echoed "no $label line in the log"
    }
    set values [string trim $values]
    if {[llength $values] != $count} {
        fail echoed "$label has [llength $values] values, not $count"
    }
    foreach value $values { number echoed $label $value }
    return $values
}

# charge per reference period against the phase at its sample
proc model::kd_result {wave f_walk steps} {
    variable f_ref
    set t_ref [expr {1.0 / $f_ref}]
    set vdd [setting vdd]
    set times [dict get $wave time]
    lassign [dict get $wave values] current track pulse held
    set samples [measure::crossings $times $track [expr {$vdd / 2.0}] fall]
    if {[llength $samples] < $steps + 2} {
        fail kd_result "[llength $samples] samples, needs [expr {$steps + 2}]"
    }
    set phases {}
    set charges {}
    set holds {}
    set pi2 [expr {2 * acos(-1)}]
    foreach start [lrange $samples end-$steps end-1] end [lrange $samples end-[expr {$steps - 1}] end] {
        set cycles [expr {$f_walk * $start}]
        lappend phases [expr {$pi2 * ($cycles - floor($cycles))}]
        lappend charges [integral $times $current $start $end]
        lappend holds [value_at $times $held [expr {$start + 0.4 * $t_ref}]]
    }
    set fit [kd_fit $phases $charges $t_ref]
    dict set fit amplitude [expr {[fundamental $phases $holds] / 2.0}]
    dict set fit pulse [pulse_width $times $pulse [expr {$vdd / 2.0}]]
    dict set fit zero [cycle_zero $phases $charges]
    set delays [lmap sample [lrange $samples end-$steps end] {expr {fmod($sample - 0.2e-9, $t_ref)}}]
    dict set fit delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    return $fit
}

# stable zero of a walk once round the cycle, in [0, 2 pi)
proc model::cycle_zero {phases charges} {
    set pi2 [expr {2 * acos(-1)}]
    set pairs [lsort -real -index 0 [lmap phase $phases charge $charges {list $phase $charge}]]
    lappend pairs [list [expr {[lindex $pairs 0 0] + $pi2}] [lindex $pairs 0 1]]
    set zeros [falling_zeros [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]]
    if {[llength $zeros] != 1} {
        fail cycle_zero "[llength $zeros] falling zero crossings once round the cycle, not one"
    }
    return [expr {fmod([lindex $zeros 0], $pi2)}]
}

# crossings at which the charge falls as the phase rises, interpolated, on phases in rising order
proc model::falling_zeros {phases charges} {
    set zeros {}
    foreach p0 [lrange $phases 0 end-1] q0 [lrange $charges 0 end-1] p1 [lrange $phases 1 end] q1 [lrange $charges 1 end] {
        if {$q0 > 0 && $q1 <= 0} {
            lappend zeros [expr {$p0 + ($p1 - $p0) * $q0 / ($q0 - $q1)}]
        }
    }
    return $zeros
}

# least-squares cubic, coefficients from the constant up
proc model::cubic_fit {xs ys} {
    measure::numbers cubic_fit x $xs 4
    measure::numbers cubic_fit y $ys 4
    if {[llength $xs] != [llength $ys]} {
        fail cubic_fit "[llength $xs] abscissas but [llength $ys] values"
    }
    set rows {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            lappend row [tcl::mathop::+ {*}[lmap x $xs {expr {$x ** ($i + $j)}}]]
        }
        lappend row [tcl::mathop::+ {*}[lmap x $xs y $ys {expr {$y * $x ** $i}}]]
        lappend rows $row
    }
    for {set col 0} {$col < 4} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < 4} {incr row} {
            if {abs([lindex $rows $row $col]) > abs([lindex $rows $pivot $col])} { set pivot $row }
        }
        if {abs([lindex $rows $pivot $col]) < 1e-300} {
            fail cubic_fit "the abscissas do not determine a cubic"
        }
        set swap [lindex $rows $col]
        lset rows $col [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set row 0} {$row < 4} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $rows $row $col] / [lindex $rows $col $col]}]
            lset rows $row [lmap a [lindex $rows $row] b [lindex $rows $col] {expr {$a - $factor * $b}}]
        }
    }
    set coefficients [lmap row $rows index {0 1 2 3} {expr {[lindex $row 4] / [lindex $row $index]}}]
    foreach value $coefficients { number cubic_fit coefficient $value }
    return $coefficients
}

# Slope of the charge at the stable zero of a walk in rising phase, from a
# cubic within the window either side of it. The stable zero is the falling
# crossing nearest the middle of the walk.
proc model::kd_walk_fit {phases charges t_ref {window {}} {least {}}} {
    variable walk_window_deg
    variable walk_least
    if {$window eq {}} { set window [expr {$walk_window_deg * acos(-1) / 180}] }
    if {$least eq {}} { set least $walk_least }
    measure::numbers kd_walk_fit phases $phases 4
    measure::numbers kd_walk_fit charges $charges 4
    number kd_walk_fit t_ref $t_ref
    if {[llength $phases] != [llength $charges]} {
        fail kd_walk_fit "[llength $phases] phases but [llength $charges] charges"
    }
    measure::ascending kd_walk_fit phases $phases
    set zeros [falling_zeros $phases $charges]
    if {[llength $zeros] == 0} {
        fail kd_walk_fit "the walk does not cross the stable zero"
    }
    set middle [expr {([lindex $phases 0] + [lindex $phases end]) / 2.0}]
    set zero [lindex $zeros 0]
    foreach candidate $zeros {
        if {abs($candidate - $middle) < abs($zero - $middle)} { set zero $candidate }
    }

    set xs {}
    set ys {}
    set below 0
    set above 0
    set scale [tcl::mathfunc::max {*}[lmap charge $charges {expr {abs($charge)}}]]
    foreach phase $phases charge $charges {
        set x [expr {$phase - $zero}]
        if {abs($x) > $window} continue
        if {$x < 0} { incr below } else { incr above }
        lappend xs $x
        lappend ys [expr {$charge / $scale}]
    }
    if {$below < $least || $above < $least} {
        fail kd_walk_fit "$below samples below and $above above the stable zero within [format %.0f [expr {$window * 180 / acos(-1)}]] degrees, needs $least on each side"
    }
    lassign [cubic_fit $xs $ys] a0 a1 a2 a3

    # zero of the cubic itself, by Newton from the interpolated one
    set x 0.0
    for {set step 0} {$step < 20} {incr step} {
        set slope [expr {$a1 + 2 * $a2 * $x + 3 * $a3 * $x * $x}]
        if {$slope == 0} break
        set x [expr {$x - ($a0 + $a1 * $x + $a2 * $x * $x + $a3 * $x ** 3) / $slope}]
        if {abs($x) > $window} {
            fail kd_walk_fit "the fitted cubic has no zero within the window"
        }
    }
    set slope [expr {($a1 + 2 * $a2 * $x + 3 * $a3 * $x * $x) * $scale}]
    if {$slope >= 0} {
        fail kd_walk_fit "the fitted charge rises through the zero"
    }
    return [dict create kd [expr {-$slope / $t_ref}] zero [expr {$zero + $x}] points [llength $xs] below $below above $above]
}

# Reference period and first edge of the Kd walk from a snapshot. The period
# turns the oscillator, at the frequency that the simulator runs, by the walk
# step a sample. The first edge comes after the snapshot and puts the first
# counted sample the walk's start before the stable zero, from the last rising
# crossing and period of the run that saved it.
proc model::kd_walk_plan {t_snap last_rise osc_period f_counted zero delay} {
    variable walk_step_deg
    variable walk_start_deg
    variable walk_skip
    variable walk_samples
    foreach name {t_snap last_rise osc_period f_counted zero delay} { number kd_walk_plan $name [set $name] }
    if {$osc_period <= 0 || $f_counted <= 0} {
        fail kd_walk_plan "period and frequency must be positive"
    }
    set t_walk [expr {(32 + $walk_step_deg / 360.0) / $f_counted}]
    set target [expr {$zero / (2 * acos(-1)) + $walk_start_deg / 360.0}]
    set base [expr {$last_rise - $delay - $walk_skip * $t_walk + $target * $osc_period}]
    set cycles [expr {ceil(($t_snap + 0.2e-9 - $base) / $osc_period)}]
    set first [expr {$base + $cycles * $osc_period}]
    set stop [expr {$first + $delay + ($walk_skip + $walk_samples) * $t_walk + 0.2e-9}]
    return [dict create first $first period $t_walk stop $stop skip $walk_skip samples $walk_samples]
}

# oscillator phase at each trk fall of the walk, from the rising crossings of
# the emitters either side of it, and the charge to the next fall
proc model::kd_walk_result {wave plan t_ref} {
    set vdd [setting vdd]
    set times [dict get $wave time]
    lassign [dict get $wave values] differential track current
    set rising [measure::crossings $times $differential 0 rise]
    set falls [lmap fall [measure::crossings $times $track [expr {$vdd / 2.0}] fall] {
        if {$fall > [dict get $plan first]} { set fall } else continue
    }]
    set skip [dict get $plan skip]
    set count [dict get $plan samples]
    if {[llength $falls] < $skip + $count + 1} {
        fail kd_walk_result "[llength $falls] samples in the walk, needs [expr {$skip + $count + 1}]"
    }
    set pi2 [expr {2 * acos(-1)}]
    set phases {}
    set charges {}
    set turns 0.0
    foreach start [lrange $falls $skip [expr {$skip + $count - 1}]] end [lrange $falls $skip+1 [expr {$skip + $count}]] {
        set after [lsearch -sorted -real -bisect $rising $start]
        if {$after < 0 || $after + 1 >= [llength $rising]} {
            fail kd_walk_result "no emitter crossing either side of the sample at $start s"
        }
        set t0 [lindex $rising $after]
        set t1 [lindex $rising $after+1]
        set phase [expr {$pi2 * ($start - $t0) / ($t1 - $t0) + $turns}]
        if {[llength $phases] > 0 && $phase < [lindex $phases end] - acos(-1)} {
            set turns [expr {$turns + $pi2}]
            set phase [expr {$phase + $pi2}]
        }
        lappend phases $phase
        lappend charges [integral $times $current $start $end]
    }
    set fit [kd_walk_fit $phases $charges $t_ref]
    dict set fit phases $phases
    dict set fit charges $charges
    return $fit
}

# Kd with the transistor oscillator on the sampler and pump: a chain from the
# snapshot of the named run, whose reference steps by the walk's period. It
# waits for the sine run, which places the start.
proc model::kd_chain {name from sine temp {priority 0}} {
    variable f_ref
    variable osc_points
    variable osc_snapshots
    variable tasks
    while {[dict get $tasks $sine state] eq "running"} {
        after 500 [list model::wake [info coroutine]]
        yield
    }
    if {[dict get $tasks $sine state] eq "failed"} {
        fail kd_chain "$name: the sine run failed"
    }
    set kd [dict get $tasks $sine result]
    set snapshot [dict get $osc_snapshots $from]
    set point [dict get $osc_points $from]
    set plan [kd_walk_plan [dict get $snapshot time] [dict get $point last_rise] [dict get $point end_period] \
        [dict get $point counted] [dict get $kd zero] [dict get $kd delay]]
    set source [reference [format %.9g [dict get $plan first]] [dict get $plan period]]
    set deck [osc_deck $name [dict get $snapshot coarse] $temp [dict get $snapshot point] {} {} $source]
    session_open $name $deck [dict get $snapshot path] $priority
    set wave [session_segment $name [dict get $plan stop] "v(ep,en) v(trk) i(vprobe)"]
    session_close $name [dict get $snapshot cpu]
    set fit [kd_walk_result $wave $plan [expr {1.0 / $f_ref}]]
    dict set fit sine $kd
    return $fit
}

# pump gain per trim code

# an operating point per trim code and sign of hp - hn, each echoing the probe current
proc model::pump_gain_deck {} {
    variable pump_level
    variable pump_split
    set vdd [setting vdd]
    set high [expr {$pump_level + $pump_split}]
    set low [expr {$pump_level - $pump_split}]
    set text "pump gain per trim code\n"
    append text [header [setting temp]] ".include [setting netlist]\n"
    append text [supplies]
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "vtrim$bit trim\[$bit\] 0 0\n"
    }
    append text "vhp hp 0 $high\nvhn hn 0 $low\nvpulse pulse 0 $vdd\n"
    append text "xpump hp hn pulse pump_out v_preset 0 [join [bus trim 3]] vb_pump vdd 0 pump\n"
    append text "vprobe pump_out vtune 0\nvtune vtune 0 0.6\n"
    append text ".control\nset num_threads=1\n"
    for {set trim 0} {$trim < 8} {incr trim} {
        for {set bit 0} {$bit < 3} {incr bit} {
            append text "alter vtrim$bit dc = [expr {($trim >> $bit) & 1 ? $vdd : 0}]\n"
        }
        foreach {label hp hn} [list plus $high $low minus $low $high] {
            append text "alter vhp dc = $hp\nalter vhn dc = $hn\nop\nlet current = i(vprobe)\necho pump_${label}_$trim = \$&current\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# gm of each trim code against trim 4, from the deck's echoed currents
proc model::pump_gains {log} {
    variable pump_split
    set gm {}
    for {set trim 0} {$trim < 8} {incr trim} {
        set plus [echoed $log pump_plus_$trim 1]
        set minus [echoed $log pump_minus_$trim 1]
        lappend gm [expr {($plus - $minus) / (4 * $pump_split)}]
    }
    set reference [lindex $gm 4]
    if {$reference == 0} {
        fail pump_gains "the pump has no gain at trim 4"
    }
    set gains {}
    set trim 0
    foreach value $gm {
        set gain [expr {$value / $reference}]
        if {$gain <= 0} {
            fail pump_gains "gain at trim $trim has the other sign from trim 4"
        }
        lappend gains $gain
        incr trim
    }
    return [dict create gains $gains gm $reference]
}

# largest departure, in percent, of the gain at any code from (3 + trim)/7 of code 4, the law of FINE's trim
proc model::trim_law_error {gains} {
    measure::numbers trim_law_error gains $gains 8
    if {[llength $gains] != 8} {
        fail trim_law_error "[llength $gains] gains, not one for each of the 8 codes"
    }
    set worst 0.0
    set trim 0
    foreach gain $gains {
        set worst [expr {max($worst, abs($gain * 7.0 / ($trim + 3) - 1))}]
        incr trim
    }
    return [expr {100 * $worst}]
}

proc model::value_at {times values at} {
    set t0 {}
    foreach t1 $times v1 $values {
        if {$t1 >= $at} {
            if {$t0 eq {}} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    fail value_at "time $at is past the end of the run"
}

# block measurements

proc model::from_env {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VCC SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            fail from_env "$name is not set"
        }
    }
    configure dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        vcc $env(SIGNOFF_VCC) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP) corner $env(SIGNOFF_CORNER)
    if {[info exists env(MODEL_JOBS)]} {
        configure jobs $env(MODEL_JOBS)
    }
}

# Kept 40 K inside the range, toward its middle, because at slow the bias cell
# finds no operating point at -40 C.
proc model::other_end {temp} {
    variable temp_ends
    lassign $temp_ends cold hot
    number other_end temp $temp
    return [expr {$temp > ($cold + $hot) / 2.0 ? $temp - 40 : $temp + 40}]
}

# The root run is placed at the landing code of the corner's committed
# parameter file, which is most often where the loop lands again, so that the
# landing points can start from its snapshot beside the table ends.
proc model::root_code {} {
    variable root
    set path [file join $root model params [setting corner].spice]
    if {[catch {parse_params $path} params] || ![dict exists $params landing_coarse]} {
        return 8
    }
    set code [dict get $params landing_coarse]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        return 8
    }
    return $code
}

# the points of the landing code and the runs that count them, from the snapshot of the named run
proc model::landing_points {prefix from coarse temp {priority 0}} {
    variable probe_mid
    variable vtune_step
    set low_vtune [format %.4g [expr {0.6 - $vtune_step}]]
    set high_vtune [format %.4g [expr {0.6 + $vtune_step}]]
    set runs [dict create mid [list 0.6 $probe_mid] down [list $low_vtune 32] up [list $high_vtune 32]]
    dict for {label point} $runs {
        spawn $prefix$label [list model::osc_run $prefix$label $coarse $temp $point -from $from -priority $priority]
    }
    return [dict create low_vtune $low_vtune high_vtune $high_vtune names [lmap label [dict keys $runs] {string cat $prefix$label}]]
}

proc model::kd_run {name centre {priority 0}} {
    set steps 16
    lassign [kd_deck $name [dict get $centre amplitude] [dict get $centre level] $steps] text f_walk
    batch $name $text $priority
    return [kd_result [wave $name 4] $f_walk $steps]
}

proc model::measure_blocks {} {
    variable f_target
    variable table_codes
    variable probe_mid
    variable frequency_tolerance_ends
    variable osc_states
    set temp [setting temp]
    set other [other_end $temp]

    # one root run settles from power-up and saves a snapshot; the warm run settles beside it
    set guess [root_code]
    spawn root [list model::osc_run root $guess $temp {0.6 32} -save 1]
    spawn warm [list model::osc_run warm $guess $other {0.6 32}]
    spawn filter [list model::batch filter [filter_deck filter]]
    spawn pump [list model::batch pump [pump_gain_deck]]
    set dac [has_preset_dac]
    if {$dac} {
        spawn preset [list model::batch preset [preset_deck preset 5u 30]]
        spawn preset_low [list model::batch preset_low [preset_level_deck 0]]
        spawn preset_high [list model::batch preset_high [preset_level_deck 63]]
    } else {
        spawn preset [list model::batch preset [preset_deck preset 3u]]
    }
    lassign [await root] centre

    # Table ends from the snapshot, and the landing points and Kd at the root's
    # code before the ends are in. They are run again below should the loop land
    # elsewhere.
    set ends {}
    foreach code $table_codes {
        if {$code == $guess} continue
        spawn band_$code [list model::osc_run band_$code $code $temp {0.6 32} -from root -tolerance $frequency_tolerance_ends]
        lappend ends band_$code
    }
    set landing [landing_points root_ root $guess $temp]
    spawn kd [list model::kd_run kd $centre -1]
    set measured [dict create $guess [dict get $centre frequency]]
    foreach code $table_codes {
        if {$code != $guess} {
            dict set measured $code [dict get [lindex [await band_$code] 0] frequency]
        }
    }
    set coarse [landing_code [band_table $measured] $f_target]
    set runs [concat root $ends]
    if {$coarse == $guess} {
        spawn kd_walk [list model::kd_chain kd_walk root kd $temp -1]
        set kd_name kd_walk
        set warm_name warm
    } else {
        set discarded [concat [dict get $landing names] kd warm]
        # From power-up, ahead of the root code's runs that still wait for a slot.
        # A chain from the root snapshot across three coarse bits still crept by
        # 0.5 MHz a reference period 488 periods after its step.
        spawn landing [list model::osc_run landing $coarse $temp {0.6 32} -save 1 -priority -1]
        lassign [await landing] centre
        dict set measured $coarse [dict get $centre frequency]
        set landing [landing_points landing_ landing $coarse $temp -1]
        spawn kd_landing [list model::kd_run kd_landing $centre -2]
        spawn kd_walk [list model::kd_chain kd_walk landing kd_landing $temp -2]
        spawn warm_landing [list model::osc_run warm_landing $coarse $other {0.6 32} -state [dict get $osc_states landing] -priority -1]
        set kd_name kd_walk
        set warm_name warm_landing
        lappend runs landing
    }
    lassign [await [dict get $landing names]] mid down up
    lappend runs {*}[dict get $landing names] $warm_name
    if {$coarse != $guess} {
        await $discarded
    }
    set f_centre [dict get $centre frequency]
    set kvco [slope [dict get $down frequency] [dict get $up frequency] [dict get $landing low_vtune] [dict get $landing high_vtune]]
    if {$kvco <= 0} {
        fail measure_blocks "varactor tunes the wrong way: [format %.2f [expr {$kvco / 1e6}]] MHz/V"
    }
    set mid_unit [expr {-[slope $f_centre [dict get $mid frequency] 32 $probe_mid]}]
    if {$mid_unit <= 0} {
        fail measure_blocks "mid bank raises the frequency: [format %.3f [expr {$mid_unit / 1e6}]] MHz a unit"
    }
    set f_other [dict get [lindex [await $warm_name] 0] frequency]
    set kd [lindex [await $kd_name] 0]

    set log [lindex [await filter] 0]
    set filter [filter_values 1e3 [echoed $log filter_low 2] 1e9 [echoed $log filter_high 2]]
    await preset
    set wave [wave preset]
    set times [dict get $wave time]
    set values [dict get $wave values]
    set preset_level [lindex $values 0 end]
    set preset_settle [settle_time $times [lindex $values 0] 1e-3]
    lassign [lmap column [lrange $values 1 4] {lindex $column 0}] out_lo in_lo in_hi out_hi

    set table [band_table $measured]
    set params {}
    for {set code 0} {$code < 16} {incr code} {
        dict set params f_band_$code [lindex $table $code]
    }
    dict set params mid_unit_hz $mid_unit
    dict set params kvco_hz_v $kvco
    dict set params tc_hz_k [slope $f_centre $f_other $temp $other]
    dict set params temp_c $temp
    set sine [dict get $kd sine]
    dict set params kd_a_rad [dict get $kd kd]
    dict set params pulse_s [dict get $sine pulse]
    dict set params amp_v [dict get $sine amplitude]
    dict set params pump_offset_a [dict get $sine offset]
    set pump [pump_gains [lindex [await pump] 0]]
    foreach gain [dict get $pump gains] trim {0 1 2 3 4 5 6 7} {
        dict set params pump_gain_$trim $gain
    }
    if {$dac} {
        set low [lindex [echoed [lindex [await preset_low] 0] preset_level 1] 0]
        set high [lindex [echoed [lindex [await preset_high] 0] preset_level 1] 0]
        dict set params preset_step_v [expr {($high - $low) / 63.0}]
        dict set params preset_v0 $low
    } else {
        dict set params preset_step_v 0.01
        dict set params preset_v0 [expr {$preset_level - 30 * 0.01}]
    }
    dict set params preset_settle_s $preset_settle
    set params [dict merge $params $filter]
    dict set params window_out_lo $out_lo
    dict set params window_in_lo $in_lo
    dict set params window_in_hi $in_hi
    dict set params window_out_hi $out_hi
    dict set params landing_coarse $coarse
    dict set params emitter_swing_v [dict get $centre amplitude]
    variable osc_points
    set settling [lmap name $runs {list $name [dict get $osc_points $name settled_periods]}]
    return [dict create params $params measured [lsort -integer [dict keys $measured]] preset_level $preset_level dac $dac \
        settling $settling root $guess counted [dict get $centre counted] kd $kd pump_gm [dict get $pump gm]]
}

proc model::commit {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty --abbrev=12} commit]} {
        return unknown
    }
    return $commit
}

proc model::write_params {path params} {
    set lines [list "* generated by benches/lib/model.tcl (model bench, make model-params) from block simulations at the [setting corner] corner, commit [commit]; do not edit"]
    dict for {name value} $params {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail write_params "bad parameter name \"$name\""
        }
        number write_params $name $value
        lappend lines [format ".param %s = %.8g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# plain .param lines, as the parameter files hold them
proc model::read_params {path} {
    set params [parse_params $path]
    set names {f_band_0 f_band_15 mid_unit_hz kvco_hz_v tc_hz_k temp_c kd_a_rad pulse_s amp_v
               preset_v0 preset_step_v preset_settle_s r_filter c_filter c_filter2
               window_out_lo window_in_lo window_in_hi window_out_hi}
    for {set trim 0} {$trim < 8} {incr trim} {
        lappend names pump_gain_$trim
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            fail read_params "$path has no $name"
        }
    }
    return $params
}

proc model::parse_params {path} {
    if {![file readable $path]} {
        fail read_params "cannot read \"$path\""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set params {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {![regexp {^\.param\s+([a-z][a-z0-9_]*)\s*=\s*(\S+)$} $line - name value]} {
            fail read_params "$path line $number: not a .param line: \"$line\""
        }
        number read_params "$name on line $number" $value
        dict set params $name $value
    }
    return $params
}

# the model's own loop

proc model::osdi {} {
    variable root
    set path [file join [setting dir] ilm_osc.osdi]
    if {[catch {exec openvaf [file join $root model ilm_osc.va] -o $path} message] && ![file exists $path]} {
        fail osdi "openvaf failed: $message"
    }
    return $path
}

# pump trim as FINE sets it from the measured Kvco: code 4 (seven units) at 200 MHz/V
proc model::fine_trim {kvco} {
    number fine_trim kvco $kvco
    if {$kvco <= 0} {
        fail fine_trim "Kvco must be positive: $kvco"
    }
    return [expr {min(7, max(0, round(7 * 200e6 / $kvco) - 3))}]
}

# pump trim that the logic set, from the pump units (trim + 3) at the end of a run
proc model::logic_trim {units} {
    number logic_trim units $units
    set trim [expr {round($units) - 3}]
    if {$trim < 0 || $trim > 7 || abs($units - round($units)) > 0.05} {
        fail logic_trim "pump units [format %.3f $units] are no trim code"
    }
    return $trim
}

# pump gain at a trim code against trim 4, from the parameters
proc model::pump_gain {params trim} {
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 7} {
        fail pump_gain "trim must be 0 to 7: \"$trim\""
    }
    if {![dict exists $params pump_gain_$trim]} {
        fail pump_gain "no pump_gain_$trim in the parameters"
    }
    return [number pump_gain pump_gain_$trim [dict get $params pump_gain_$trim]]
}

# at the trim given, else at the one that FINE would set from the measured Kvco
proc model::loop_gain {params {trim {}}} {
    set kvco [dict get $params kvco_hz_v]
    if {$trim eq {}} {
        set trim [fine_trim $kvco]
    }
    return [expr {[dict get $params kd_a_rad] * [pump_gain $params $trim] * $kvco}]
}

proc model::osc_model_line {name params f_nominal} {
    set line ".model $name ilm_osc"
    for {set code 0} {$code < 16} {incr code} {
        append line " f_band_$code=[dict get $params f_band_$code]"
    }
    foreach key {mid_unit_hz kvco_hz_v tc_hz_k temp_c} {
        append line " $key=[dict get $params $key]"
    }
    append line " f_nominal=$f_nominal"
    return $line
}

# Linearised loop for AC: the pump as a transconductance on the phase error, the
# filter, the Verilog-A oscillator and half a reference period of delay for the
# sample and hold. A large inductor holds vtune at 0.6 V for the operating point
# only. The closed copy gives the response to reference phase, the open copy the
# loop gain.
proc model::ac_deck {name params osdi trim} {
    variable f_ref
    set coarse [dict get $params landing_coarse]
    set kd [expr {[dict get $params kd_a_rad] * [pump_gain $params $trim]}]
    set lines [list "linearised phase-domain loop" \
        [osc_model_line osc_model $params [dict get $params f_band_$coarse]] \
        "vphref phref 0 dc 0 ac 1" "vcoarse coarse 0 $coarse" "vmid mid 0 32" "vtemp temp 0 [dict get $params temp_c]" \
        "vhold hold 0 0.6"]
    foreach copy {closed open} {
        set error [expr {$copy eq "closed" ? "v(phref) - 2 * pi * 2 * v(fed_$copy)" : "v(phref)"}]
        lappend lines \
            "bpump_$copy 0 vtune_$copy i = $kd * ($error)" \
            "rfilter_$copy vtune_$copy zero_$copy [dict get $params r_filter]" \
            "cfilter_$copy zero_$copy 0 [dict get $params c_filter]" \
            "cfilter2_$copy vtune_$copy 0 [dict get $params c_filter2]" \
            "lhold_$copy vtune_$copy hold 1e6" \
            "nosc_$copy vtune_$copy coarse mid temp 0 phase_$copy osc_model" \
            "efeed_$copy feed_$copy 0 phase_$copy 0 1" \
            "rfeed_$copy feed_$copy line_$copy 50" \
            "tdelay_$copy line_$copy 0 fed_$copy 0 z0=50 td=[expr {0.5 / $f_ref}]" \
            "rfed_$copy fed_$copy 0 50"
    }
    lappend lines ".control" "pre_osdi $osdi" "set num_threads=1" "ac dec 40 1e4 1e9" \
        "let hr = real(2 * pi * v(phase_closed))" "let hi = imag(2 * pi * v(phase_closed))" \
        "let lr = real(2 * pi * 2 * v(fed_open))" "let li = imag(2 * pi * 2 * v(fed_open))" \
        "wrdata $name.txt hr hi lr li" ".endc" ".end" ""
    return [join $lines \n]
}

proc model::ac_figures {name} {
    set wave [wave $name 4]
    lassign [dict get $wave values] hr hi lr li
    set closed [lmap re $hr im $hi {list $re $im}]
    set open [lmap re $lr im $li {list $re $im}]
    return [loop_figures [dict get $wave time] $closed $open]
}

# whole model

proc model::logic {} {
    variable root
    set path [file join [setting dir] pll_ctrl_cosim]
    set sources [concat [list [file join $root model pll_ctrl_cosim.sv]] [lsort [glob -directory [file join $root rtl] *.sv]]]
    if {[catch {exec iverilog -g2012 -o $path {*}$sources} message]} {
        fail logic "iverilog failed: $message"
    }
    return $path
}

proc model::instance {name} {
    set pins [list ref outi_p outi_n outq_p outq_n lock rst_n psel penable pwrite \
        {*}[bus_plain paddr 8] {*}[bus_plain pwdata 16] {*}[bus_plain prdata 16] pready vcc vdd 0]
    return "$name [join $pins] ilmsubsampler_model"
}

proc model::bus_plain {name width} {
    set pins {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins $name$bit
    }
    return $pins
}

# cold start: rst_n released at 50 ns, register port idle
proc model::cold_deck {name params_path osdi stop} {
    variable root
    set vdd [setting vdd]
    set lines [list "model cold start" ".include $params_path" ".include [file join $root model ilmsubsampler_model.spice]" \
        "vvcc vcc 0 [setting vcc]" "vvdd vdd 0 $vdd" [string trimright [reference 0] \n] \
        "vrst rst_n 0 pwl(0 0 50n 0 51n $vdd)"]
    foreach pin [list psel penable pwrite {*}[bus_plain paddr 8] {*}[bus_plain pwdata 16]] {
        lappend lines "v$pin $pin 0 0"
    }
    lappend lines [instance xdut] ".ic v(xdut.phase)=0" ".tran 50p $stop 0 $model::model_step" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "run" "rusage all" \
        "wrdata $name.txt v(lock) v(xdut.cal_fail) v(xdut.vtune) v(xdut.pump_units)" ".endc" ".end" ""
    return [join $lines \n]
}

# Lock time is the last rise of lock, which must then stay high to the end of
# the run, less the release of rst_n. An empty result means no lock.
proc model::lock_time {times values release {level 0.6}} {
    measure::numbers lock_time times $times 2
    measure::numbers lock_time values $values 2
    if {[lindex $values end] < $level} {
        return {}
    }
    set rises [measure::crossings $times $values $level rise]
    if {[llength $rises] == 0} {
        return [expr {[lindex $times 0] - $release}]
    }
    return [expr {[lindex $rises end] - $release}]
}

# temperature ramps

# One count of the 64-cycle window is 25 MHz. The model has no counting error, so
# acquisition alone never leaves the code at its limit. The oscillator is shifted
# instead: during acquisition to half a band step less one count from the target,
# which COARSE still resolves to the landing band because it can read a count low,
# and after lock by the remaining two counts, which the drift tracking follows.
proc model::ramp_plan {params temp_start temp_end} {
    variable f_target
    set count 25e6
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {[dict get $params f_band_$code] + [dict get $params tc_hz_k] * ($temp_start - [dict get $params temp_c])}]
    }
    set coarse [landing_code $table $f_target]
    set unit [dict get $params mid_unit_hz]
    if {$unit <= 0} {
        fail ramp_plan "mid unit must be positive: $unit"
    }

    # the ramp moves the frequency at fixed codes by this sign; tracking answers with the mid code
    set falling [expr {[dict get $params tc_hz_k] * ($temp_end - $temp_start) < 0}]
    set neighbour [expr {$falling ? $coarse - 1 : $coarse + 1}]
    if {$neighbour < 0 || $neighbour > 15} {
        set neighbour [expr {$falling ? $coarse + 1 : $coarse - 1}]
    }
    set band_step [expr {abs([lindex $table $neighbour] - [lindex $table $coarse])}]
    set reach [expr {round(($band_step / 2.0 + $count) / $unit)}]
    set side [expr {$falling ? -1 : 1}]
    set mid_limit [expr {32 + $side * $reach}]

    # oscillator at mid 32 sits this far from the target once shifted in full
    set offset [expr {$f_target - [lindex $table $coarse]}]
    set last [expr {$offset + $side * $reach * $unit}]
    set first [expr {$offset + $side * ($band_step / 2.0 - $count)}]
    return [dict create coarse $coarse mid_limit $mid_limit reach $reach band_step $band_step \
        shift_first [expr {$first / 1e6}] shift_last [expr {$last / 1e6}]]
}

# cold start at one end, shift to the landing limit, then the ramp to the other end
proc model::ramp_deck {name params_path osdi plan temp_start temp_end timing} {
    variable root
    set vdd [setting vdd]
    dict with timing {}
    set lines [list "model temperature ramp $temp_start to $temp_end C" ".include $params_path" \
        ".include [file join $root model ilmsubsampler_model.spice]" \
        "vvcc vcc 0 [setting vcc]" "vvdd vdd 0 $vdd" [string trimright [reference 0] \n] \
        "vrst rst_n 0 pwl(0 0 50n 0 51n $vdd)"]
    foreach pin [list psel penable pwrite {*}[bus_plain paddr 8] {*}[bus_plain pwdata 16]] {
        lappend lines "v$pin $pin 0 0"
    }
    lappend lines "[instance xdut] temp_start=$temp_start temp_end=$temp_end ramp_start=$ramp_start ramp_time=$ramp_time" \
        "+ shift_first=[format %.6g [dict get $plan shift_first]] shift_last=[format %.6g [dict get $plan shift_last]]" \
        "+ shift_start=$shift_start shift_time=$shift_time" \
        ".ic v(xdut.phase)=0" ".option interp" ".tran 1n $stop 0 $model::model_step" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "run" "rusage all" \
        "wrdata $name.txt v(lock) v(xdut.phase) v(xdut.mid_code) v(xdut.vtune)" ".endc" ".end" ""
    return [join $lines \n]
}

# Drops are falls of lock after its first rise. The phase error is the excess
# phase from the nearest whole cycle, where the loop settles, in seconds.
proc model::ramp_result {times lock phase {level 0.6} {f_osc 12.8e9}} {
    measure::numbers ramp_result times $times 2
    measure::numbers ramp_result lock $lock 2
    measure::numbers ramp_result phase $phase 2
    if {[llength $times] != [llength $lock] || [llength $times] != [llength $phase]} {
        fail ramp_result "waveforms differ in length"
    }
    set rises [measure::crossings $times $lock $level rise]
    if {[lindex $lock 0] >= $level} {
        set first [lindex $times 0]
    } elseif {[llength $rises] > 0} {
        set first [lindex $rises 0]
    } else {
        fail ramp_result "lock never rises"
    }
    set drops [llength [lmap fall [measure::crossings $times $lock $level fall] {
        if {$fall > $first} { set fall } else continue
    }]]
    set peak 0.0
    foreach time $times cycles $phase {
        if {$time < $first} continue
        set error [expr {abs($cycles - round($cycles)) / $f_osc}]
        if {$error > $peak} { set peak $error }
    }
    return [dict create first $first drops $drops error $peak]
}

# worst of the ramps, figure by figure
proc model::ramp_worst {results} {
    if {[llength $results] == 0} {
        fail ramp_worst "no ramp results"
    }
    set drops 0
    set error 0.0
    foreach result $results {
        foreach key {drops error} {
            if {![dict exists $result $key]} {
                fail ramp_worst "a ramp result has no $key"
            }
            number ramp_worst $key [dict get $result $key]
        }
        set drops [expr {max($drops, [dict get $result drops])}]
        set error [expr {max($error, [dict get $result error])}]
    }
    return [dict create drops $drops error $error]
}

# Mid code when the ramp starts, against the limit less the tracking dead band.
# The plan puts the limit code at vtune 0.6 V, and vtune takes up the shift as far
# as the inner threshold on its side, which is not the half window when the
# ladder follows vdd.
proc model::ramp_start_check {plan code params} {
    number ramp_start_check code $code
    set limit [dict get $plan mid_limit]
    set room [expr {$limit < 32 ? [dict get $params window_in_hi] - 0.6 : 0.6 - [dict get $params window_in_lo]}]
    set dead [expr {int(ceil($room * [dict get $params kvco_hz_v] / [dict get $params mid_unit_hz]))}]
    set reached [expr {abs(round($code) - 32)}]
    if {$reached < [dict get $plan reach] - $dead || ($limit - 32) * (round($code) - 32) < 0} {
        fail ramp_start_check "mid code [format %.2f $code] at the start of the ramp is short of its limit $limit (dead band $dead)"
    }
    return [expr {round($code)}]
}

proc model::wave_at {wave column at} {
    return [value_at [dict get $wave time] [lindex [dict get $wave values] $column] $at]
}

# bench

proc model::figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

proc model::bench {} {
    variable root
    variable cpu_total
    set started [clock milliseconds]
    from_env
    set dir [setting dir]

    set blocks [measure_blocks]
    set params [dict get $blocks params]
    write_params [file join $dir params.spice] $params
    puts "note: coarse codes [join [dict get $blocks measured] {, }] simulated at mid 32 and vtune 0.6 V, each counted after the swing settled, the other codes placed on a line in 1/f^2 between them"
    puts "note: root run at coarse [dict get $blocks root] from power-up and saved, the table ends and the landing points from a snapshot; points counted from period [join [lmap pair [dict get $blocks settling] {join [lreverse $pair] { in }}] {, }], a snapshot's runs counting from their step"
    set counted [dict get $blocks counted]
    set step [expr {$model::period / $model::steps_per_cycle}]
    puts "note: every absolute frequency counted at $model::steps_per_cycle steps a cycle is raised by the trap error as f = tan(pi f_counted h) / (pi h), shown at the landing point; Kvco, the mid unit and tc_hz_k are differences of corrected figures"
    figure trap_correction_mhz [expr {([trap_corrected $counted $step] - $counted) / 1e6}] %.3f
    if {[dict get $blocks dac]} {
        puts "note: preset levels at codes 0 and 63 and settling at code 30 from the preset_dac cell through the pump's preset switch"
        figure preset_step_mv [expr {[dict get $params preset_step_v] * 1e3}] %.3f
        figure preset_v0_v [dict get $params preset_v0]
    } else {
        puts "note: preset_v0 and preset_settle_s come from the bias cell's v_preset through the pump's preset switch, with the 10 mV design step, because the preset_dac cell is not in the bench's netlist"
    }
    figure landing_coarse [dict get $params landing_coarse] %d
    figure f_landing_ghz [expr {[dict get $params f_band_[dict get $params landing_coarse]] / 1e9}] %.5f
    figure mid_unit_mhz [expr {[dict get $params mid_unit_hz] / 1e6}] %.3f
    figure kvco_mhz_v [expr {[dict get $params kvco_hz_v] / 1e6}] %.2f
    figure tc_mhz_k [expr {[dict get $params tc_hz_k] / 1e6}] %.4f
    set kd [dict get $blocks kd]
    set degrees [expr {180 / acos(-1)}]
    puts "note: kd_ua_rad is the slope at the stable zero of a cubic through [dict get $kd points] samples within $model::walk_window_deg degrees of it, from the oscillator's own walk of [llength [dict get $kd phases]] samples at $model::walk_step_deg degrees a sample (zero at [format %.1f [expr {fmod([dict get $kd zero], 2 * acos(-1)) * $degrees}]] degrees); kd_sine_ua_rad is the same sampler and pump driven by sine sources (zero at [format %.1f [expr {[dict get $kd sine zero] * $degrees}]] degrees)"
    figure kd_ua_rad [expr {[dict get $params kd_a_rad] * 1e6}] %.4f
    figure kd_sine_ua_rad [expr {[dict get $kd sine kd] * 1e6}] %.4f
    figure pump_gm_ua_v [expr {abs([dict get $blocks pump_gm]) * 1e6}] %.3f
    for {set trim 0} {$trim < 8} {incr trim} {
        figure pump_gain_$trim [dict get $params pump_gain_$trim]
    }
    figure pump_trim_law_error_pct [trim_law_error [lmap trim {0 1 2 3 4 5 6 7} {dict get $params pump_gain_$trim}]] %.2f
    figure pump_offset_na [expr {[dict get $params pump_offset_a] * 1e9}] %.2f
    figure pulse_ps [expr {[dict get $params pulse_s] * 1e12}] %.1f
    figure amp_v [dict get $params amp_v]
    figure emitter_swing_v [dict get $params emitter_swing_v]
    figure preset_level_v [dict get $blocks preset_level]
    figure preset_settle_ns [expr {[dict get $params preset_settle_s] * 1e9}] %.1f
    figure r_filter_kohm [expr {[dict get $params r_filter] / 1e3}] %.4f
    figure c_filter_pf [expr {[dict get $params c_filter] * 1e12}] %.3f
    figure c_filter2_pf [expr {[dict get $params c_filter2] * 1e12}] %.4f
    foreach name {window_out_lo window_in_lo window_in_hi window_out_hi} {
        figure ${name}_v [dict get $params $name]
    }

    # cold start and the two ramps, one run each, all at once
    set osdi [osdi]
    logic
    variable temp_ends
    lassign $temp_ends cold_end hot_end
    set stop 30e-6
    # The shift of two counts takes 30 us, slower than tracking can follow (one unit
    # every 2.2 us), so that the code reaches its limit before the ramp starts.
    set timing [dict create shift_start 21e-6 shift_time 30e-6 ramp_start 54e-6 ramp_time 100e-6 stop 156e-6]
    set params_path [file join $dir params.spice]
    set ramps [list rise $cold_end $hot_end fall $hot_end $cold_end]
    set plans {}
    set decks {}
    foreach {ramp from to} $ramps {
        set plan [ramp_plan $params $from $to]
        dict set plans $ramp $plan
        lappend decks ramp_$ramp [ramp_deck ramp_$ramp $params_path $osdi $plan $from $to $timing]
    }
    lappend decks cold [cold_deck cold $params_path $osdi $stop]
    run_decks $decks

    set wave [wave cold 4]
    lassign [dict get $wave values] flag failed - units
    set lock [lock_time [dict get $wave time] $flag 51e-9]
    if {$lock eq {}} {
        puts "note: the model did not lock within [expr {$stop * 1e6}] us of cold start, so lock_time_us is not printed"
    } else {
        figure lock_time_us [expr {$lock * 1e6}] %.2f
    }
    figure cal_fail [expr {[lindex $failed end] > 0.5}] %d

    # loop figures from the AC analysis of the linearised model, at the trim the logic set
    set trim [logic_trim [lindex $units end]]
    write_params $params_path [dict merge $params [dict create pump_trim $trim]]
    run_decks [list loop_ac [ac_deck loop_ac $params $osdi $trim]]
    set loop [ac_figures loop_ac]
    puts "note: trim is the pump trim that the logic set at the end of the cold start, against [fine_trim [dict get $params kvco_hz_v]] from the measured Kvco at the design's 200 MHz/V"
    figure trim $trim %d
    figure crossover_mhz [expr {[dict get $loop crossover] / 1e6}] %.3f
    figure bw_mhz [expr {[dict get $loop bandwidth] / 1e6}] %.3f
    figure pm_deg [dict get $loop margin] %.2f
    if {[catch {read_params [file join $root model params typical.spice]} typical]} {
        puts "note: kd_kvco_rel is not printed: $typical"
    } else {
        set typical_trim [expr {[dict exists $typical pump_trim] ? [dict get $typical pump_trim] : {}}]
        figure kd_kvco_rel [expr {[loop_gain $params $trim] / [loop_gain $typical $typical_trim]}] %.4f
    }

    set results {}
    foreach {ramp from to} $ramps {
        set plan [dict get $plans $ramp]
        set wave [wave ramp_$ramp 4]
        lassign [dict get $wave values] flag phase
        set result [ramp_result [dict get $wave time] $flag $phase]
        set code [ramp_start_check $plan [wave_at $wave 2 [dict get $timing ramp_start]] $params]
        puts "note: ramp $from to $to C: coarse [dict get $plan coarse], mid limit [dict get $plan mid_limit], mid [expr {round([wave_at $wave 2 [dict get $timing shift_start]])}] at lock and $code at the ramp start, [expr {round([wave_at $wave 2 [expr {[dict get $timing stop] - 10e-9}]])}] at the end, first lock at [format %.2f [expr {[dict get $result first] * 1e6}]] us, [dict get $result drops] drops, peak error [format %.2f [expr {[dict get $result error] * 1e12}]] ps"
        lappend results $result
    }
    set worst [ramp_worst $results]
    figure ramp_lock_drops [dict get $worst drops] %d
    figure ramp_error_ps [expr {[dict get $worst error] * 1e12}] %.2f

    variable cpu_runs
    puts "note: CPU seconds by run: [join [lmap {name seconds} $cpu_runs {format "%s %.0f" $name $seconds}] {, }]"
    figure cpu_s $cpu_total %.0f
    figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
}

proc model::main {} {
    if {[catch {bench} message]} {
        stop_all
        puts stderr "model: $message"
        return 1
    }
    return 0
}
