source [file join [file dirname [info script]] .. layout bitcell.tcl]
source [file join [file dirname [info script]] .. layout edge_dummy.tcl]
source [file join [file dirname [info script]] .. layout tap_ring.tcl]

# rows and columns count the live cells; border cleared or edge_dummy adds a
# dummy on every side, border none leaves the live cells next to the ring (the
# probe). With cleared, the dummy rows are bitcells on wordlines of their own,
# WLDB at the bottom and WLDT at the top, which the periphery raises to clear
# them with the live cells; with edge_dummy their access gates are on VSS.
proc tile_defaults {} {
    return [dict merge [bitcell_defaults] [dict create \
        name array_core \
        rows 16 \
        columns 16 \
        border cleared \
        ring_gap 0.7 \
        reach_limit 15 \
        node_ports {}]]
}

# SIZE AND REACH

proc tile_size_check {key value {largest 16}} {
    if {![string is integer -strict $value] || $value < 1 || $value > $largest} {
        error "bensup: tile $key must be a whole number from 1 to $largest, not '$value'"
    }
}

# Arrays with dummies stop at 16x16. The probe, with no border, may be larger
# for studies (the 17x17 start-up study) and stops at 64.
proc tile_largest {border} {
    return [expr {$border ne "none" ? 16 : 64}]
}

# Distance in um from the ring's N+ tap to the middle of a well strip of the
# given number of cells at the given pitch along the strip, with gap g between
# the array and the ring: 9p + g for 16 rows and two dummies.
proc tile_reach {cells pitch gap} {
    return [expr {$cells / 2.0 * $pitch + $gap}]
}

# Rows (counted in grid rows from the bottom) below which a strap row goes, so
# that no diffusion is farther than the limit from a tap along its strip. Empty
# when the ring reaches the whole array.
proc tile_strap_rows {cells pitch gap limit} {
    if {[tile_reach $cells $pitch $gap] <= $limit} {
        return {}
    }
    # the strap halves the strip, and each half is tapped at both ends
    if {[tile_reach [expr {($cells + 1) / 2}] $pitch $gap] > $limit} {
        error "bensup: one strap row does not bring $cells cells of [format %.3f $pitch] um within $limit um of a tap"
    }
    return [list [expr {$cells / 2}]]
}

# GRID

# The n-well runs up the middle of each column, so every column is one strip.
proc tile_strips {frame columns} {
    set width [dict get $frame width]
    set well [dict get $frame nwell_x1]
    set strips {}
    for {set column 0} {$column < $columns} {incr column} {
        set base [expr {$column * $width}]
        lappend strips [list [expr {$base + $well}] [expr {$base + $width - $well}]]
    }
    return $strips
}

# A point of the cell at grid row and column, in the array's internal units.
# Rows alternate upright and flipped, and so do columns, so that neighbours
# share their edge rails.
proc tile_point {frame row column x y} {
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

# Live row (key rows) or column (key columns) of a grid index, or -1 in the border.
proc tile_live {p key index} {
    set live [expr {$index - ([dict get $p border] ne "none")}]
    return [expr {$live >= 0 && $live < [dict get $p $key] ? $live : -1}]
}

# EVERY CHECK BEFORE ANYTHING IS WRITTEN
proc tile_check {params} {
    set p [dict merge [tile_defaults] $params]
    if {[dict get $p border] ni {cleared edge_dummy none}} {
        error "bensup: tile border must be cleared, edge_dummy or none, not '[dict get $p border]'"
    }
    foreach key {rows columns} {
        tile_size_check $key [dict get $p $key] [tile_largest [dict get $p border]]
    }
    foreach cell [dict get $p node_ports] {
        lassign $cell row column
        if {[llength $cell] != 2 || ![string is integer -strict $row] || ![string is integer -strict $column]
            || $row < 0 || $row >= [dict get $p rows] || $column < 0 || $column >= [dict get $p columns]} {
            error "bensup: tile node port cell '$cell' is not a live cell"
        }
    }
    set f [bensup::bitcell_frame $p]
    set border [expr {[dict get $p border] ne "none"}]
    set grid_rows [expr {[dict get $p rows] + 2 * $border}]
    set unit $bensup::unit
    set pitch [expr {[dict get $f height] * $unit}]
    set straps [tile_strap_rows $grid_rows $pitch [dict get $p ring_gap] [dict get $p reach_limit]]
    return [list $p $f $straps]
}

# Bottom of a grid row, with the strap bands below it, in internal units.
proc tile_row_y {frame row straps band} {
    set below 0
    foreach strap $straps {
        if {$row >= $strap} {
            incr below
        }
    }
    return [expr {$row * [dict get $frame height] + $below * $band}]
}

# A strap band across the array below grid row strap: the ring's bottom side
# drawn in the middle of the array, P+ between the well strips and N+ in each
# strip, with the cells' metal 2 columns carried across. VDD reaches the N+ by
# a via from its column and VSS the P+ from each VSS column, so the pieces
# carry no metal 2 of their own.
proc tile_strap {p frame strips y gap ring band array_w grid_columns} {
    set via_half [expr {[bensup::rule via1] / 2}]
    set width [dict get $frame width]
    set tap_y1 [expr {$y + $gap}]
    set tap_y2 [expr {$tap_y1 + $ring}]
    set tap_mid [expr {($tap_y1 + $tap_y2) / 2}]
    tap_ring_broken_side 1 0 $array_w $tap_y1 $tap_y2 $y [expr {$y + $band}] $strips [tap_ring_defaults] 0
    set vss_x1 [bensup::rule via1_edge]
    set lines [list \
        [expr {[dict get $frame n_x] - $via_half}] [expr {[dict get $frame n_x] + $via_half}] none \
        [expr {[dict get $frame centre] - $via_half}] [expr {[dict get $frame centre] + $via_half}] via \
        0 [expr {$vss_x1 + 2 * $via_half}] vss]
    for {set column 0} {$column < $grid_columns} {incr column} {
        foreach {x1 x2 kind} $lines {
            foreach {a b} [list $x1 $x2 [bensup::mirror_x $frame $x2] [bensup::mirror_x $frame $x1]] {
                lassign [tile_point $frame 0 $column $a 0] left
                lassign [tile_point $frame 0 $column $b 0] right
                set left_x [expr {min($left, $right)}]
                set right_x [expr {max($left, $right)}]
                bensup::paint_box metal2 $left_x $y $right_x [expr {$y + $band}]
                if {$kind eq "via" && $a == $x1} {
                    set centre_x [expr {($left_x + $right_x) / 2}]
                    bensup::via1_cut $centre_x $tap_mid
                }
            }
            if {$kind eq "vss"} {
                lassign [tile_point $frame 0 $column [expr {$vss_x1 + $via_half}] 0] centre_x
                bensup::via1_cut $centre_x $tap_mid
                lassign [tile_point $frame 0 $column [bensup::mirror_x $frame [expr {$vss_x1 + $via_half}]] 0] centre_x
                bensup::via1_cut $centre_x $tap_mid
            }
        }
    }
}

# The array in its tap ring, saved as the cell named by name. Ports: WL of each
# live row on metal 1 at the left edge, BL and BLB of each live column on
# metal 2 at the bottom edge, VDD on the ring's bus, VSS on the ring, and Q and
# QB of each cell in node_ports (named Q and QB for one cell, Q_r_c and QB_r_c
# for more). The dummy rows are bitcells on WLDB and WLDT, ports on metal 1 at
# the left edge (border cleared), or edge dummies, whose access gates are on
# VSS, with their wordline taken to the ring (border edge_dummy). The dummy
# columns of the live rows are bitcells on the live wordline, with their
# bitlines tied to the ring, so every dummy bitline is VSS.
proc tile_draw {{params {}}} {
    lassign [tile_check $params] p f straps
    set name [dict get $p name]
    set rows [dict get $p rows]
    set columns [dict get $p columns]
    set border [expr {[dict get $p border] ne "none"}]
    set cleared [expr {[dict get $p border] eq "cleared"}]
    set grid_rows [expr {$rows + 2 * $border}]
    set grid_columns [expr {$columns + 2 * $border}]
    set width [dict get $f width]
    set height [dict get $f height]
    set unit $bensup::unit
    set gap [bensup::grid_units [dict get $p ring_gap] ring_gap]
    set ring [bensup::grid_units [dict get [tap_ring_defaults] ring_w] ring_w]
    set band [expr {2 * $gap + $ring}]
    set array_w [expr {$grid_columns * $width}]
    set array_h [tile_row_y $f $grid_rows $straps $band]

    set strips_um {}
    foreach strip [tile_strips $f $grid_columns] {
        lappend strips_um [list [expr {[lindex $strip 0] * $unit}] [expr {[lindex $strip 1] * $unit}]]
    }
    set ring_name ${name}_ring
    set ring_params [dict create name $ring_name \
        inner [list [expr {-$gap * $unit}] [expr {-$gap * $unit}] \
            [expr {($array_w + $gap) * $unit}] [expr {($array_h + $gap) * $unit}]] \
        contents [list 0 0 [expr {$array_w * $unit}] [expr {$array_h * $unit}]] \
        strips $strips_um strip_sides bottom_top]
    tap_ring_check $ring_params

    bitcell_draw $p
    if {$border && !$cleared} {
        edge_dummy_draw $p
    }
    tap_ring_draw $ring_params
    bensup::save_cell $ring_name [dict get $p outdir]

    bensup::start_cell $name

    # ARRAY
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set column 0} {$column < $grid_columns} {incr column} {
            set live_row [tile_live $p rows $row]
            set live_column [tile_live $p columns $column]
            if {$live_row >= 0 && $live_column >= 0} {
                set cell bitcell
                set instance cell_${live_row}_${live_column}
            } elseif {$live_row >= 0} {
                # the access gates' poly runs across the cell edge into the
                # live neighbour's wordline, so a dummy column is of bitcells
                set cell bitcell
                set instance dummy_${row}_${column}
            } else {
                set cell [expr {$cleared ? "bitcell" : "edge_dummy"}]
                set instance dummy_${row}_${column}
            }
            set x [expr {$column * $width}]
            set y [tile_row_y $f $row $straps $band]
            set flip_y [expr {$row % 2}]
            set flip_x [expr {$column % 2}]
            if {$flip_x && $flip_y} {
                getcell $cell 180 child 0 0 parent [expr {$x + $width}] [expr {$y + $height}]
            } elseif {$flip_y} {
                getcell $cell v child 0 0 parent $x [expr {$y + $height}]
            } elseif {$flip_x} {
                getcell $cell h child 0 0 parent [expr {$x + $width}] $y
            } else {
                getcell $cell child 0 0 parent $x $y
            }
            identify $instance
            select clear
        }
    }

    # RING
    box values 0 0 0 0
    getcell $ring_name child 0 0 parent 0 0
    identify ring
    select clear

    # STRAP ROWS
    foreach strap $straps {
        set y [expr {[tile_row_y $f $strap $straps $band] - $band}]
        tile_strap $p $f [tile_strips $f $grid_columns] $y $gap $ring $band $array_w $grid_columns
    }

    # VDD STRAPS OF THE EDGE ROWS OUT TO THE N+ TAPS, VSS COLUMNS OUT TO THE RING
    set via_half [expr {[bensup::rule via1] / 2}]
    set strap_x1 [expr {[dict get $f p_x] - [bensup::rule contact] / 2 - [bensup::rule m1_enclose_mcon_end]}]
    set strap_x2 [expr {[dict get $f centre] + $via_half + [bensup::rule m1_enclose_via1_end]}]
    set last_row [expr {$grid_rows - 1}]
    foreach {row y1 y2} [list 0 [expr {-$gap - 10}] 0 $last_row $array_h [expr {$array_h + $gap + 10}]] {
        set edge_y [expr {$row == 0 ? 0 : $height}]
        for {set column 0} {$column < $grid_columns} {incr column} {
            lassign [tile_point $f 0 $column $strap_x1 $edge_y] a
            lassign [tile_point $f 0 $column $strap_x2 $edge_y] b
            # the top row's edge strap is the turned one when the row is upright
            if {$row == $last_row && $row % 2 == 0} {
                lassign [list [expr {2 * $column * $width + $width - $a}] [expr {2 * $column * $width + $width - $b}]] a b
            }
            bensup::paint_box metal1 [expr {min($a, $b)}] [expr {min($y1, $y2)}] [expr {max($a, $b)}] [expr {max($y1, $y2)}]
        }
        for {set column 0} {$column <= $grid_columns} {incr column} {
            set x [expr {$column * $width}]
            set reach [expr {[bensup::rule via1_edge] + 2 * $via_half}]
            bensup::paint_box metal2 [expr {max(0, $x - $reach)}] [expr {min($y1, $y2)}] \
                [expr {min($array_w, $x + $reach)}] [expr {max($y1, $y2)}]
        }
    }

    # DUMMY COLUMNS: BITLINES DOWN AND UP TO THE RING
    set bl_x [dict get $f n_x]
    if {$border} {
        foreach column [list 0 [expr {$grid_columns - 1}]] {
            foreach x [list $bl_x [bensup::mirror_x $f $bl_x]] {
                lassign [tile_point $f 0 $column $x 0] line_x
                bensup::paint_box metal2 [expr {$line_x - $via_half}] [expr {-$gap - 10}] \
                    [expr {$line_x + $via_half}] [expr {$array_h + $gap + 10}]
            }
        }
    }

    # DUMMY ROWS: WORDLINES LEFT TO THE RING, OR PORTS OF THEIR OWN
    set wl_half [expr {[bensup::rule contact] / 2 + [bensup::rule m1_enclose_mcon]}]
    if {$border} {
        foreach row [list 0 [expr {$grid_rows - 1}]] net {WLDB WLDT} {
            set y [expr {[tile_row_y $f $row $straps $band] + [dict get $f mid]}]
            if {$cleared} {
                bensup::paint_box metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}]
                bensup::label_on metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}] $net
            } else {
                bensup::paint_box metal1 [expr {-$gap - 10}] [expr {$y - $wl_half}] 0 [expr {$y + $wl_half}]
            }
        }
    }

    # PORTS
    for {set column 0} {$column < $columns} {incr column} {
        set grid_column [expr {$column + $border}]
        lassign [tile_point $f 0 $grid_column $bl_x 0] left
        lassign [tile_point $f 0 $grid_column [bensup::mirror_x $f $bl_x] 0] right
        bensup::paint_box metal2 [expr {$left - 10}] 0 [expr {$left + 10}] 20
        bensup::label_on metal2 [expr {$left - 10}] 0 [expr {$left + 10}] 20 BL$column
        bensup::paint_box metal2 [expr {$right - 10}] 0 [expr {$right + 10}] 20
        bensup::label_on metal2 [expr {$right - 10}] 0 [expr {$right + 10}] 20 BLB$column
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {[tile_row_y $f [expr {$row + $border}] $straps $band] + [dict get $f mid]}]
        bensup::paint_box metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}]
        bensup::label_on metal1 0 [expr {$y - 10}] 20 [expr {$y + 10}] WL$row
    }
    set node_x [dict get $f n_x]
    set many [expr {[llength [dict get $p node_ports]] > 1}]
    foreach cell [dict get $p node_ports] {
        lassign $cell row column
        set suffix [expr {$many ? "_${row}_${column}" : ""}]
        set grid_row [expr {$row + $border}]
        set grid_column [expr {$column + $border}]
        set q [tile_point $f $grid_row $grid_column $node_x [dict get $f mid]]
        set qb [tile_point $f $grid_row $grid_column [bensup::mirror_x $f $node_x] [dict get $f mid]]
        set shift [expr {[tile_row_y $f $grid_row $straps $band] - $grid_row * $height}]
        foreach {node point} [list Q$suffix $q QB$suffix $qb] {
            lassign $point x y
            set y [expr {$y + $shift}]
            bensup::label_on locali [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}] $node
        }
    }
    set bus_y [expr {-$gap - $ring - [bensup::rule m1_spacing] - 10}]
    set bus_x [lindex [tile_strips $f 1] 0 1]
    bensup::paint_box metal1 [expr {$bus_x - 20}] [expr {$bus_y - 10}] $bus_x $bus_y
    bensup::label_on metal1 [expr {$bus_x - 20}] [expr {$bus_y - 10}] $bus_x $bus_y VDD
    set ring_x [expr {-$gap - 20}]
    bensup::paint_box metal2 [expr {$ring_x - 10}] 0 $ring_x 20
    bensup::label_on metal2 [expr {$ring_x - 10}] 0 $ring_x 20 VSS

    bensup::save_cell $name [dict get $p outdir]
    return $f
}
