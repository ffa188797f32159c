source [file join [file dirname [info script]] bitcell.tcl]
source [file join [file dirname [info script]] tap_ring.tcl]

proc bitcell_probe_defaults {} {
    return [dict merge [bitcell_defaults] [dict create rows 3 columns 3 ring_gap 0.3]]
}

# Rows alternate upright and flipped, so that pairs of rows share an n-well or
# a wordline edge. Columns alternate too, keeping bitlines of neighbours apart.
proc bitcell_probe_strips {frame rows} {
    set height [dict get $frame height]
    set well [dict get $frame nwell_y1]
    set strips {}
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $height}]
        if {$row % 2 == 0} {
            set strip [list [expr {$base + $well}] [expr {$base + $height}]]
        } else {
            set strip [list $base [expr {$base + $height - $well}]]
        }
        if {[llength $strips] > 0 && [lindex $strips end 1] == [lindex $strip 0]} {
            lset strips end 1 [lindex $strip 1]
        } else {
            lappend strips $strip
        }
    }
    return $strips
}

proc bitcell_probe_draw {{params {}}} {
    set p [dict merge [bitcell_probe_defaults] $params]
    set rows [dict get $p rows]
    set columns [dict get $p columns]
    foreach {key value} [list rows $rows columns $columns] {
        if {![string is integer -strict $value] || $value < 3 || $value % 2 == 0} {
            error "bensup: bitcell_probe $key must be an odd whole number of 3 or more, not '$value'"
        }
    }
    set f [bensup::bitcell_frame $p]
    set width [dict get $f width]
    set height [dict get $f height]
    set centre [dict get $f centre]
    set array_w [expr {$columns * $width}]
    set array_h [expr {$rows * $height}]
    set unit $bensup::unit
    set gap [bensup::grid_units [dict get $p ring_gap] ring_gap]

    # EVERY CHECK BEFORE ANYTHING IS WRITTEN
    set strips_um {}
    foreach strip [bitcell_probe_strips $f $rows] {
        lappend strips_um [list [expr {[lindex $strip 0] * $unit}] [expr {[lindex $strip 1] * $unit}]]
    }
    set ring_name bitcell_probe_ring
    set ring_params [dict create name $ring_name \
        inner [list [expr {-$gap * $unit}] [expr {-$gap * $unit}] \
            [expr {($array_w + $gap) * $unit}] [expr {($array_h + $gap) * $unit}]] \
        contents [list 0 0 [expr {$array_w * $unit}] [expr {$array_h * $unit}]] \
        strips $strips_um]
    tap_ring_check $ring_params

    set f [bitcell_draw $p]
    tap_ring_draw $ring_params
    bensup::save_cell $ring_name [dict get $p outdir]

    bensup::start_cell bitcell_probe

    # ARRAY
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $width}]
            set y [expr {$row * $height}]
            set flip_y [expr {$row % 2}]
            set flip_x [expr {$column % 2}]
            if {$flip_x && $flip_y} {
                getcell bitcell 180 child 0 0 parent [expr {$x + $width}] [expr {$y + $height}]
            } elseif {$flip_y} {
                getcell bitcell v child 0 0 parent $x [expr {$y + $height}]
            } elseif {$flip_x} {
                getcell bitcell h child 0 0 parent [expr {$x + $width}] $y
            } else {
                getcell bitcell child 0 0 parent $x $y
            }
            identify cell_${row}_${column}
            select clear
        }
    }

    # RING
    box values 0 0 0 0
    getcell $ring_name child 0 0 parent 0 0
    identify ring
    select clear

    # VDD RAILS OUT TO THE N+ TAPS
    set ring [bensup::grid_units [dict get [tap_ring_defaults] ring_w] ring_w]
    set rail_h [expr {$height - [dict get $f rail_y1]}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            set rail_y1 [expr {($row + 1) * $height - $rail_h}]
        } else {
            set rail_y1 [expr {$row * $height}]
        }
        set rail_y2 [expr {$rail_y1 + $rail_h}]
        bensup::paint_box metal1 [expr {-$gap - $ring}] $rail_y1 0 $rail_y2
        bensup::paint_box metal1 $array_w $rail_y1 [expr {$array_w + $gap + $ring}] $rail_y2
    }

    # VSS COLUMNS OUT TO THE RING
    set m2_half [expr {[bensup::rule via1] / 2 + [bensup::rule m2_enclose_via1]}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width + $centre}]
        bensup::paint_box metal2 [expr {$x - $m2_half}] [expr {-$gap - 10}] [expr {$x + $m2_half}] 0
        bensup::paint_box metal2 [expr {$x - $m2_half}] $array_h [expr {$x + $m2_half}] [expr {$array_h + $gap + 10}]
    }

    # PORTS
    set bl_x [expr {[dict get $f bl_cut_x1] + [bensup::rule contact] / 2}]
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$column * $width + $bl_x}]
        set right [expr {($column + 1) * $width - $bl_x}]
        if {$column % 2} {
            lassign [list $right $left] left right
        }
        bensup::paint_box metal2 [expr {$left - 10}] 0 [expr {$left + 10}] 20
        bensup::label_on metal2 [expr {$left - 10}] 0 [expr {$left + 10}] 20 BL$column
        bensup::paint_box metal2 [expr {$right - 10}] 0 [expr {$right + 10}] 20
        bensup::label_on metal2 [expr {$right - 10}] 0 [expr {$right + 10}] 20 BLB$column
    }
    set wl_mid [expr {([dict get $f wl_y1] + [dict get $f wl_y2]) / 2}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            set y [expr {$row * $height + $wl_mid}]
        } else {
            set y [expr {($row + 1) * $height - $wl_mid}]
        }
        bensup::paint_box metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}]
        bensup::label_on metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}] WL$row
    }
    set centre_row [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]
    set node_y [expr {[dict get $f pad1_cut_y1] + [bensup::rule contact] / 2}]
    set q_x [expr {[dict get $f q_cut_x1] + [bensup::rule contact] / 2}]
    set qb_x [expr {$width - $q_x}]
    if {$centre_column % 2} {
        lassign [list $qb_x $q_x] q_x qb_x
    }
    if {$centre_row % 2} {
        set node_y [expr {$height - $node_y}]
    }
    set base_x [expr {$centre_column * $width}]
    set base_y [expr {$centre_row * $height + $node_y}]
    foreach {name x} [list Q $q_x QB $qb_x] {
        set x [expr {$base_x + $x}]
        bensup::paint_box metal1 [expr {$x - 10}] [expr {$base_y - 10}] [expr {$x + 10}] [expr {$base_y + 10}]
        bensup::label_on metal1 [expr {$x - 10}] [expr {$base_y - 10}] [expr {$x + 10}] [expr {$base_y + 10}] $name
    }
    set bus_x [expr {-$gap - $ring - [bensup::rule m1_spacing] - 10}]
    bensup::paint_box metal1 [expr {$bus_x - 10}] [expr {$height - 10}] $bus_x [expr {$height + 10}]
    bensup::label_on metal1 [expr {$bus_x - 10}] [expr {$height - 10}] $bus_x [expr {$height + 10}] VDD
    set ring_y [expr {-$gap - 20}]
    bensup::paint_box metal2 0 [expr {$ring_y - 10}] 20 $ring_y
    bensup::label_on metal2 0 [expr {$ring_y - 10}] 20 $ring_y VSS

    bensup::save_cell bitcell_probe [dict get $p outdir]
    return $f
}
