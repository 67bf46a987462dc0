# xschem comments out the top cell's .subckt and .ends lines and joins bus pins with commas.
# Both are undone here, so that plain decks can include the cell.
set in [open [lindex $argv 0]]
set out [open [lindex $argv 1] w]
set header 0
while {[gets $in line] >= 0} {
    if {[string match {\*\*.subckt *} $line]} {
        set header 1
        puts $out [string map {, " "} [string range $line 2 end]]
    } elseif {$header && [string match {\*+*} $line]} {
        puts $out [string map {, " "} [string range $line 1 end]]
    } elseif {[string match {\*\*.ends*} $line]} {
        set header 0
        puts $out [string range $line 2 end]
    } elseif {$line ne ".end"} {
        set header 0
        puts $out $line
    }
}
close $in
close $out
