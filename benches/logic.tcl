# usage: tclsh benches/logic.tcl ?PARAMS.spice?

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Every name must appear exactly once as "name = integer" in the log.
    proc figures {log names} {
        set result [dict create]
        foreach name $names {
            set matches [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $log]
            if {[llength $matches] == 0} {
                error "no '$name' line in the simulation log"
            }
            if {[llength $matches] > 2} {
                error "'$name' printed more than once"
            }
            set value [lindex $matches 1]
            if {![string is entier -strict $value]} {
                error "'$name' is not an integer: '$value'"
            }
            dict set result $name $value
        }
        return $result
    }

    proc run {command log_path} {
        set status [catch {exec {*}$command >& $log_path} message]
        set channel [open $log_path r]
        set log [read $channel]
        close $channel
        if {$status} {
            error "[lindex $command 0] failed: $message"
        }
        return $log
    }

    proc main {params_path} {
        variable root
        set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
        file mkdir $work

        if {![file exists $params_path]} {
            error "parameter file $params_path is missing"
        }
        run [list [info nameofexecutable] [file join $root tb params.tcl] $params_path [file join $work params.svh]] \
            [file join $work params.log]

        set rtl [lsort [glob -directory [file join $root rtl] *.sv]]

        # Icarus looks for includes in the working folder before -I, so compile there.
        cd $work

        # self-checking bench around the stand-in
        run [list iverilog -g2012 -I $work -o [file join $work bench.vvp] {*}$rtl \
                 [file join $root tb standin.sv] [file join $root tb pll_ctrl_tb.sv]] [file join $work bench_compile.log]
        set log [run [list vvp -n [file join $work bench.vvp]] [file join $work bench.log]]
        if {![regexp -line {\$finish called} $log]} {
            error "bench simulation stopped before its end"
        }
        set bench [figures $log {failures cal_fail_flagged}]

        # reset test
        run [list iverilog -g2012 -o [file join $work reset.vvp] {*}$rtl [file join $root tb reset_tb.sv]] \
            [file join $work reset_compile.log]
        set log [run [list vvp -n [file join $work reset.vvp]] [file join $work reset.log]]
        if {![regexp -line {\$finish called} $log]} {
            error "reset simulation stopped before its end"
        }
        set reset [figures $log {reset_x_outputs}]

        return [dict merge $bench $reset]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set params [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]]
                      : [file join $logic::root model params typical.spice]}]
    if {[catch {logic::main $params} result]} {
        puts stderr "logic bench: $result"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
