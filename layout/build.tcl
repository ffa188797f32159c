# Run by make: magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl
source [file join [file dirname [info script]] bitcell_probe.tcl]
source [file join [file dirname [info script]] sense_amp.tcl]
source [file join [file dirname [info script]] bensup_array.tcl]

set outdir [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]
set status 0
if {[catch {
    bitcell_probe_draw [dict create outdir [file join $outdir mag]]
    bensup::write_gds bitcell_probe [file join $outdir gds]
    tile_draw [dict create name array_core outdir [file join $outdir mag]]
    bensup::write_gds array_core [file join $outdir gds]
    bensup_array_draw [dict create outdir [file join $outdir mag]]
    bensup::write_gds bensup_array [file join $outdir gds]
    sense_amp_draw [dict create outdir [file join $outdir mag]]
    bensup::write_gds sense_amp [file join $outdir gds]
    load latch_pair
    bensup::write_gds latch_pair [file join $outdir gds]
} message]} {
    puts stderr $message
    set status 1
}
exit $status
