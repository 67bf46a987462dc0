# model/params/CORNER.spice from the model bench's own block measurements at each corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
# run folder
set base [file join build model_params]
if {[lindex $argv 0] eq "-out"} {
    set base [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set corners [expr {[llength $argv] > 0 ? $argv : {typical slow fast}}]
set failed 0

foreach corner $corners {
    if {$corner ni {typical slow fast}} {
        puts stderr "make_params: unknown corner $corner"
        exit 1
    }
    set out [file join $base $corner]
    file delete -force $out

    # signoff exits non-zero while a row of the bench fails, so the parameter file decides
    catch {exec signoff sim signoff/ilmsubsampler.toml model --corner $corner -j 1 --out $out >@ stdout 2>@ stderr}
    set made [file join $out spec model $corner params.spice]
    if {![file exists $made]} {
        puts stderr "make_params: the model bench wrote no parameter file at $corner, see $out"
        incr failed
        continue
    }
    file copy -force $made [file join model params $corner.spice]
    puts "model/params/$corner.spice written"
}
exit [expr {$failed > 0}]
