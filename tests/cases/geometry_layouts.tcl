# Run inside Magic by tests/test_geometry.tcl: layouts that the geometry bench must refuse
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout bitcell.tcl]
set scratch $::env(GEOMETRY_SCRATCH)

set status 0
if {[catch {
    set f [bitcell_draw [dict create outdir [file join $scratch mag]]]
    set width [dict get $f width]
    set height [dict get $f height]

    # UNEVEN: THE THIRD COLUMN 0.1 UM FURTHER OUT
    bensup::start_cell bitcell_probe
    foreach {x y} [list 0 0 $width 0 [expr {2 * $width + 20}] 0 0 $height $width $height [expr {2 * $width + 20}] $height] {
        bensup::place bitcell c_${x}_${y} $x $y
    }
    bensup::write_gds bitcell_probe [file join $scratch uneven]

    # INCOMPLETE: THREE CELLS OF A TWO BY TWO ARRAY
    bensup::start_cell bitcell_probe
    foreach {x y} [list 0 0 $width 0 0 $height] {
        bensup::place bitcell c_${x}_${y} $x $y
    }
    bensup::write_gds bitcell_probe [file join $scratch incomplete]

    # APART: EVEN PITCH, BUT 0.1 UM BETWEEN COLUMNS
    bensup::start_cell bitcell_probe
    foreach {x y} [list 0 0 [expr {$width + 20}] 0 0 $height [expr {$width + 20}] $height] {
        bensup::place bitcell c_${x}_${y} $x $y
    }
    bensup::write_gds bitcell_probe [file join $scratch apart]
} message]} {
    puts stderr $message
    set status 1
}
exit $status
