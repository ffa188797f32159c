# Run by make: magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl
source [file join [file dirname [info script]] bitcell_probe.tcl]

set outdir [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]
set status 0
if {[catch {
    bitcell_probe_draw [dict create outdir [file join $outdir mag]]
    foreach cell {bitcell_probe} {
        bensup::write_gds $cell [file join $outdir gds]
    }
} message]} {
    puts stderr $message
    set status 1
}
exit $status
