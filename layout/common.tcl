namespace eval bensup {
    variable grid 0.005        ;# manufacturing grid, um
    variable unit 0.005        ;# Magic internal unit under sky130A.magicrc, um
    variable rules [dict create]

    # SKY130 LOGIC RULES (um)
    dict set rules poly_width        0.15
    dict set rules poly_spacing      0.21
    dict set rules poly_endcap       0.13   ;# poly past diffusion
    dict set rules diff_overhang     0.25   ;# diffusion past gate
    dict set rules poly_diff_spacing 0.075
    dict set rules diff_spacing      0.27
    dict set rules mos_min_w         0.42   ;# narrowest transistor Magic accepts outside the SRAM core
    dict set rules mos_min_l         0.15
    dict set rules contact           0.17
    dict set rules contact_spacing   0.17
    dict set rules diff_enclose      0.04
    dict set rules diff_enclose_end  0.06
    dict set rules contact_to_gate   0.055
    dict set rules poly_enclose      0.05
    dict set rules poly_enclose_end  0.08
    dict set rules polycont_to_diff  0.19
    dict set rules polycont_to_pdiff 0.235  ;# licon.9 with the implant edge
    dict set rules li_width          0.17
    dict set rules li_spacing        0.17
    dict set rules li_enclose_end    0.08
    dict set rules li_min_area       0.0561
    dict set rules mcon              0.17
    dict set rules mcon_spacing      0.19
    dict set rules m1_width          0.14
    dict set rules m1_spacing        0.14
    dict set rules m1_enclose_mcon   0.03
    dict set rules m1_enclose_mcon_end 0.06
    dict set rules m1_min_area       0.083
    dict set rules via1              0.26   ;# Magic draws a via with its 0.055 um enclosure
    dict set rules via1_edge         0.03   ;# via1 cut spacing less both enclosures, halved
    dict set rules m1_enclose_via1   0
    dict set rules m1_enclose_via1_end 0.03
    dict set rules m2_width          0.14
    dict set rules m2_spacing        0.14
    dict set rules m2_enclose_via1   0
    dict set rules m2_enclose_via1_end 0.03
    dict set rules m2_min_area       0.0676
    dict set rules nwell_width       0.84
    dict set rules nwell_enclose_pdiff 0.18
    dict set rules nwell_to_ndiff    0.34
    dict set rules nwell_enclose_ntap 0.18
    dict set rules nwell_to_ptap     0.13
    dict set rules tap_to_diff       0.13
    dict set rules tap_reach         15.0  ;# LU.2 and LU.3
    dict set rules tap_enclose_end   0.12  ;# licon.7
}

# CONVERSION AND CHECKS

# Returns a length in internal units, or stops when it is off the grid.
proc bensup::grid_units {value what} {
    variable grid
    variable unit
    if {![string is double -strict $value]} {
        error "bensup: $what is not a number: '$value'"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "bensup: $what = $value um is off the [format %g $grid] um manufacturing grid"
    }
    return [expr {int(round($value / $unit))}]
}

proc bensup::rule {name} {
    variable rules
    return [grid_units [dict get $rules $name] "rule $name"]
}

proc bensup::require_min {value minimum what} {
    if {$value < $minimum - 1e-9} {
        error "bensup: $what = $value um is under the kit minimum of [format %g $minimum] um"
    }
}

# Device sizes are checked once, before anything is drawn.
proc bensup::check_device {width length what} {
    variable rules
    grid_units $width "$what width"
    grid_units $length "$what length"
    require_min $width [dict get $rules mos_min_w] "$what width"
    require_min $length [dict get $rules mos_min_l] "$what length"
}

# DRAWING

proc bensup::paint_box {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "bensup: empty $layer box $x1 $y1 $x2 $y2"
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A contact of one cut, centred on (x, y), in internal units.
proc bensup::cut {layer x y} {
    set half [expr {[rule contact] / 2}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc bensup::via1_cut {x y} {
    set half [expr {[rule via1] / 2}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# DEVICE PIECES

# Clearance from a gate to the contact column beside it. A gate shorter than
# the pad's spacing allows gets more, so its contact pad can sit beside the column.
proc bensup::gate_clearance {length} {
    set cut [rule contact]
    return [expr {max([rule contact_to_gate], [rule li_spacing] + ($cut - $length + 1) / 2)}]
}

# Diffusion contacts in a column centred on x, as many as fit between the
# diffusion edges y1 and y2, under one strip of local interconnect. Returns the
# strip's y1 y2.
proc bensup::contact_column {type x y1 y2} {
    set cut [rule contact]
    set half [expr {$cut / 2}]
    set pitch [expr {$cut + [rule contact_spacing]}]
    set span [expr {$y2 - $y1 - 2 * [rule diff_enclose]}]
    if {$span < $cut} {
        error "bensup: no room for a $type contact between $y1 and $y2"
    }
    set count [expr {1 + ($span - $cut) / $pitch}]
    set used [expr {$cut + ($count - 1) * $pitch}]
    set first [expr {$y1 + [rule diff_enclose] + ($span - $used) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set bottom [expr {$first + $i * $pitch}]
        paint_box $type [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + $cut}]
    }
    set li_y1 [expr {$first - [rule li_enclose_end]}]
    set li_y2 [expr {$first + $used + [rule li_enclose_end]}]
    paint_box locali [expr {$x - $half}] $li_y1 [expr {$x + $half}] $li_y2
    return [list $li_y1 $li_y2]
}

# A poly contact centred on (x, y), with its poly and local interconnect pads.
proc bensup::poly_contact {x y} {
    set half [expr {[rule contact] / 2}]
    set side [expr {$half + [rule poly_enclose]}]
    set end [expr {$half + [rule poly_enclose_end]}]
    set li_end [expr {$half + [rule li_enclose_end]}]
    paint_box poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    paint_box polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box locali [expr {$x - $half}] [expr {$y - $li_end}] [expr {$x + $half}] [expr {$y + $li_end}]
}

proc bensup::mcon_cut {x y} {
    set half [expr {[rule mcon] / 2}]
    paint_box mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wires one via wide, so a via can land anywhere on them.
proc bensup::track_width {} {
    return [rule via1]
}

proc bensup::track_pitch {} {
    return [expr {[track_width] + max([rule m1_spacing], [rule m2_spacing])}]
}

proc bensup::hwire {layer x1 x2 y} {
    set half [expr {[track_width] / 2}]
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc bensup::vwire {layer x y1 y2} {
    set half [expr {[track_width] / 2}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# How far a wire runs past the centre of the last contact on it.
proc bensup::mcon_reach {} {
    return [expr {[rule mcon] / 2 + [rule m1_enclose_mcon_end]}]
}

proc bensup::via_reach {} {
    return [expr {[rule via1] / 2 + max([rule m1_enclose_via1_end], [rule m2_enclose_via1_end])}]
}

# Local interconnect up to metal 2 at (x, y): mcon, a metal 1 pad and via 1.
proc bensup::li_to_m2 {x y} {
    set half [expr {[rule via1] / 2}]
    set reach [via_reach]
    mcon_cut $x $y
    paint_box metal1 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    via1_cut $x $y
}

# Gate contact distance below a row of diffusion starting at y1, so that its
# pad clears both the diffusion and the local interconnect of the contacts in
# the row. Returns the contact's centre.
proc bensup::pad_below {y1 width pad_gap} {
    set cut [rule contact]
    set span [expr {$width - 2 * [rule diff_enclose]}]
    set pitch [expr {$cut + [rule contact_spacing]}]
    set used [expr {$cut + (($span - $cut) / $pitch) * $pitch}]
    set li_y1 [expr {$y1 + [rule diff_enclose] + ($span - $used) / 2 - [rule li_enclose_end]}]
    set top [expr {min($y1 - $pad_gap, $li_y1 - [rule li_spacing] - [rule li_enclose_end])}]
    return [expr {$top - $cut / 2}]
}

proc bensup::label_on {layer x1 y1 x2 y2 name} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc bensup::start_cell {name} {
    # box values are read in the units set here, so fix them before drawing
    units internal
    snap internal
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    edit
    load $name
    select top cell
    erase *
}

proc bensup::place {cell name x y {transform ""}} {
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    if {$transform ne ""} {
        foreach step $transform {
            switch -- $step {
                flip_x { sideways }
                flip_y { upsidedown }
                default { error "bensup: unknown transform $step" }
            }
        }
    }
    # Put the lower left corner of the bounding box back on (x, y).
    set bbox [box values]
    move to $x $y
    select clear
}

proc bensup::save_cell {name outdir} {
    file mkdir $outdir
    if {[cellname list self] ne $name} {
        error "bensup: $name is not the cell being edited"
    }
    # save with a path renames the cell to that path, so write from the folder
    set here [pwd]
    cd $outdir
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        error "bensup: could not save $name: $message"
    }
}

proc bensup::write_gds {name outdir} {
    file mkdir $outdir
    if {[cellname list self] ne $name} {
        error "bensup: $name is not the cell being edited"
    }
    gds write [file join [file normalize $outdir] $name.gds]
}

# BITCELL FRAME

# Every coordinate of the 6T cell, in internal units, from the device sizes.
# The cell is point-symmetric about its centre: turning it by 180 degrees maps
# Q onto QB, BL onto BLB and every rail onto itself, so both storage nodes see
# the same wiring. The left half is given here; the right half is its turn.
# Inverter 1 (input QB, output Q) sits in the lower half, inverter 2 in the
# upper half. Contacts on the top and bottom edges stay half the contact
# spacing clear of them, so that mirrored rows abut without sharing a cut.
proc bensup::bitcell_frame {params} {
    foreach {key what} {access_w "access device" pd_w "pull-down" pu_w "pull-up"} {
        check_device [dict get $params $key] [dict get $params l] $what
    }
    if {[dict get $params pd_w] < [dict get $params access_w]} {
        error "bensup: pull-down width [dict get $params pd_w] um is under the access width [dict get $params access_w] um"
    }
    set access [grid_units [dict get $params access_w] access_w]
    set pulldown [grid_units [dict get $params pd_w] pd_w]
    set pullup [grid_units [dict get $params pu_w] pu_w]
    set gate [grid_units [dict get $params l] l]

    set cut [rule contact]
    set half [expr {$cut / 2}]
    set cut_gate [rule contact_to_gate]
    set pad_side [rule poly_enclose]
    set f [dict create gate $gate]

    # Y: GATE TRACKS AND CONTACT ROWS
    set edge [expr {max([rule contact_spacing], [rule mcon_spacing]) / 2 + $half}]
    set low_y1 [expr {$edge + $half + $cut_gate}]
    set low_y2 [expr {$low_y1 + $gate}]
    set track [expr {($low_y1 + $low_y2) / 2}]
    set height [expr {2 * ($low_y2 + $cut_gate + $half)}]
    # inverter contact pads stacked on the centre line
    set height [expr {max($height, 2 * ($track + $half + $pad_side) + [rule poly_spacing])}]
    # the pull-down keeps its full width for diff_overhang past its gate
    set height [expr {max($height, 2 * $low_y2 + [rule diff_overhang] + [rule poly_diff_spacing])}]
    set height [expr {$height + $height % 2}]
    dict set f edge $edge
    dict set f low_y1 $low_y1
    dict set f low_y2 $low_y2
    dict set f track $track
    dict set f high_y1 [expr {$height - $low_y2}]
    dict set f high_y2 [expr {$height - $low_y1}]
    dict set f height $height
    dict set f mid [expr {$height / 2}]
    dict set f jog_y [expr {$height - $low_y2 - [rule poly_diff_spacing]}]

    # X: LEFT NMOS COLUMN, N-WELL EDGE, PULL-UP COLUMN, CENTRE
    set wl_x $edge
    set nd_x1 [expr {$wl_x + $half + [rule polycont_to_diff]}]
    dict set f wl_x $wl_x
    dict set f nd_x1 $nd_x1
    dict set f pd_x2 [expr {$nd_x1 + $pulldown}]
    dict set f pg_x2 [expr {$nd_x1 + $access}]
    dict set f n_x [expr {$nd_x1 + $access / 2}]
    dict set f nwell_x1 [expr {[dict get $f pd_x2] + [rule nwell_to_ndiff]}]
    set pu_x1 [expr {[dict get $f nwell_x1] + [rule nwell_enclose_pdiff]}]
    dict set f pu_x1 $pu_x1
    dict set f pu_x2 [expr {$pu_x1 + $pullup}]
    dict set f p_x [expr {$pu_x1 + $pullup / 2}]
    set centre [expr {[dict get $f pu_x2] + [rule polycont_to_pdiff] + $half}]
    dict set f centre $centre
    dict set f width [expr {2 * $centre}]
    dict set f pu_y2 [expr {$height / 2 + $half + [rule diff_enclose_end]}]

    # CHECKS OF WHAT THE SUMS ABOVE DO NOT COVER
    set li_end [rule li_enclose_end]
    set pad_end [rule poly_enclose_end]
    if {(2 * $centre - [dict get $f pu_x2]) - ($centre + $half + $pad_end) < [rule poly_diff_spacing]} {
        error "bensup: the inverter contact pad is too close to the far pull-up"
    }
    if {($centre - $half - $li_end) - ([dict get $f p_x] + $half + $li_end) < [rule li_spacing]} {
        error "bensup: the storage node strap is too close to the inverter contact"
    }
    if {([dict get $f n_x] - $half - $li_end) - ($wl_x + $half) < [rule li_spacing]} {
        error "bensup: the storage node strap is too close to the wordline strap"
    }
    return $f
}

# Mirror of an x coordinate about the cell's centre line.
proc bensup::mirror_x {frame x} {
    return [expr {[dict get $frame width] - $x}]
}

# A box turned by 180 degrees about the cell's centre.
proc bensup::turn {frame x1 y1 x2 y2} {
    set width [dict get $frame width]
    set height [dict get $frame height]
    return [list [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] [expr {$height - $y1}]]
}

# Paints a box and its turn, so that the two halves of the cell match.
proc bensup::paint_pair {frame layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer {*}[turn $frame $x1 $y1 $x2 $y2]
}
