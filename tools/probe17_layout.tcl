# Run from the top of the tree:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/probe17_layout.tcl
source [file join [file dirname [info script]] .. layout bitcell_probe.tcl]

set size 17
set name bitcell_probe$size
set outdir [file join [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}] probe$size]

# The generator saves its top cell as bitcell_probe, which is the 3x3 probe's
# name in build/. The 17x17 copy is renamed before its GDS is written.
set status 0
if {[catch {
    bitcell_probe_draw [dict create rows $size columns $size outdir [file join $outdir mag]]
    cellname rename bitcell_probe $name
    bensup::save_cell $name [file join $outdir mag]
    file delete [file join $outdir mag bitcell_probe.mag]
    bensup::write_gds $name [file join $outdir gds]
} message]} {
    puts stderr "probe17_layout: $message"
    set status 1
}
exit $status
