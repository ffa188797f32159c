source [file join [file dirname [info script]] bitcell.tcl]
source [file join [file dirname [info script]] tap_ring.tcl]

proc bitcell_probe_defaults {} {
    return [dict merge [bitcell_defaults] [dict create rows 3 columns 3 ring_gap 0.7]]
}

# Rows alternate upright and flipped, and so do columns, so that neighbours
# share their edge rails. The n-well runs up the middle of each column, so every
# column is one strip that meets the ring at the bottom and the top.
proc bitcell_probe_strips {frame columns} {
    set width [dict get $frame width]
    set well [dict get $frame nwell_x1]
    set strips {}
    for {set column 0} {$column < $columns} {incr column} {
        set base [expr {$column * $width}]
        lappend strips [list [expr {$base + $well}] [expr {$base + $width - $well}]]
    }
    return $strips
}

# A point of the cell in the probe, for the cell at row and column.
proc bitcell_probe_point {frame row column x y} {
    set width [dict get $frame width]
    set height [dict get $frame height]
    if {$column % 2} {
        set x [expr {$width - $x}]
    }
    if {$row % 2} {
        set y [expr {$height - $y}]
    }
    return [list [expr {$column * $width + $x}] [expr {$row * $height + $y}]]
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
    foreach strip [bitcell_probe_strips $f $columns] {
        lappend strips_um [list [expr {[lindex $strip 0] * $unit}] [expr {[lindex $strip 1] * $unit}]]
    }
    set ring_name bitcell_probe_ring
    set ring_params [dict create name $ring_name \
        inner [list [expr {-$gap * $unit}] [expr {-$gap * $unit}] \
            [expr {($array_w + $gap) * $unit}] [expr {($array_h + $gap) * $unit}]] \
        contents [list 0 0 [expr {$array_w * $unit}] [expr {$array_h * $unit}]] \
        strips $strips_um strip_sides bottom_top]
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

    # VDD STRAPS OF THE EDGE ROWS OUT TO THE N+ TAPS, VSS COLUMNS OUT TO THE RING
    set via_half [expr {[bensup::rule via1] / 2}]
    set strap_x1 [expr {[dict get $f p_x] - [bensup::rule contact] / 2 - [bensup::rule m1_enclose_mcon_end]}]
    set strap_x2 [expr {[dict get $f centre] + $via_half + [bensup::rule m1_enclose_via1_end]}]
    foreach {row y1 y2} [list 0 [expr {-$gap - 10}] 0 [expr {$rows - 1}] $array_h [expr {$array_h + $gap + 10}]] {
        set edge_y [expr {$row == 0 ? 0 : $height}]
        for {set column 0} {$column < $columns} {incr column} {
            lassign [bitcell_probe_point $f $row $column $strap_x1 $edge_y] a
            lassign [bitcell_probe_point $f $row $column $strap_x2 $edge_y] b
            # the top row's edge strap is the turned one when the row is upright
            if {$row == $rows - 1 && $row % 2 == 0} {
                lassign [list [expr {2 * $column * $width + $width - $a}] [expr {2 * $column * $width + $width - $b}]] a b
            }
            bensup::paint_box metal1 [expr {min($a, $b)}] [expr {min($y1, $y2)}] [expr {max($a, $b)}] [expr {max($y1, $y2)}]
        }
        for {set column 0} {$column <= $columns} {incr column} {
            set x [expr {$column * $width}]
            set reach [expr {[bensup::rule via1_edge] + 2 * $via_half}]
            bensup::paint_box metal2 [expr {max(0, $x - $reach)}] [expr {min($y1, $y2)}] \
                [expr {min($array_w, $x + $reach)}] [expr {max($y1, $y2)}]
        }
    }

    # PORTS
    set bl_x [dict get $f n_x]
    for {set column 0} {$column < $columns} {incr column} {
        lassign [bitcell_probe_point $f 0 $column $bl_x 0] left
        lassign [bitcell_probe_point $f 0 $column [bensup::mirror_x $f $bl_x] 0] right
        bensup::paint_box metal2 [expr {$left - 10}] 0 [expr {$left + 10}] 20
        bensup::label_on metal2 [expr {$left - 10}] 0 [expr {$left + 10}] 20 BL$column
        bensup::paint_box metal2 [expr {$right - 10}] 0 [expr {$right + 10}] 20
        bensup::label_on metal2 [expr {$right - 10}] 0 [expr {$right + 10}] 20 BLB$column
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $height + [dict get $f mid]}]
        bensup::paint_box metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}]
        bensup::label_on metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}] WL$row
    }
    set centre_row [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]
    set node_x [dict get $f n_x]
    set q [bitcell_probe_point $f $centre_row $centre_column $node_x [dict get $f mid]]
    set qb [bitcell_probe_point $f $centre_row $centre_column [bensup::mirror_x $f $node_x] [dict get $f mid]]
    foreach {name point} [list Q $q QB $qb] {
        lassign $point x y
        bensup::label_on locali [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}] $name
    }
    set ring [bensup::grid_units [dict get [tap_ring_defaults] ring_w] ring_w]
    set bus_y [expr {-$gap - $ring - [bensup::rule m1_spacing] - 10}]
    set bus_x [lindex [bitcell_probe_strips $f 1] 0 1]
    bensup::paint_box metal1 [expr {$bus_x - 20}] [expr {$bus_y - 10}] $bus_x $bus_y
    bensup::label_on metal1 [expr {$bus_x - 20}] [expr {$bus_y - 10}] $bus_x $bus_y VDD
    set ring_x [expr {-$gap - 20}]
    bensup::paint_box metal2 [expr {$ring_x - 10}] 0 $ring_x 20
    bensup::label_on metal2 [expr {$ring_x - 10}] 0 $ring_x 20 VSS

    bensup::save_cell bitcell_probe [dict get $p outdir]
    return $f
}
