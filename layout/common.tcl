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

# Every coordinate of the mirrored 6T cell, in internal units, from the device
# sizes. The cross-coupled pair, the bitcell and the edge dummy all draw from it.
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
    set cut_gate [rule contact_to_gate]
    set poly_space [rule poly_spacing]
    set endcap [rule poly_endcap]
    set pad_side [rule poly_enclose]
    set pad_end [rule poly_enclose_end]

    # X, LEFT HALF; THE RIGHT HALF IS ITS MIRROR
    set f [dict create]
    dict set f diff_x1 [expr {[rule diff_spacing] / 2}]
    dict set f bl_cut_x1 [expr {[dict get $f diff_x1] + [rule diff_enclose_end]}]
    dict set f wl_gate_x1 [expr {[dict get $f bl_cut_x1] + $cut + $cut_gate}]
    dict set f q_cut_x1 [expr {[dict get $f wl_gate_x1] + $gate + $cut_gate}]
    dict set f jog_x [expr {[dict get $f wl_gate_x1] + $gate + [rule poly_diff_spacing]}]
    set gate1 [expr {max([dict get $f q_cut_x1] + $cut + $cut_gate, [dict get $f jog_x] + [rule diff_overhang])}]
    dict set f gate1_x1 $gate1
    dict set f pad1_cut_x1 [expr {[dict get $f q_cut_x1] + $cut + [rule li_spacing]}]
    set pad_x2 [expr {[dict get $f pad1_cut_x1] + $cut + $pad_side}]
    if {[dict get $f pad1_cut_x1] - $pad_side > $gate1 + $gate} {
        error "bensup: the gate contact pad does not reach its gate"
    }
    set centre [expr {max($pad_x2 + $poly_space / 2, $gate1 + $gate + $cut_gate + $cut / 2)}]
    dict set f centre $centre
    dict set f width [expr {2 * $centre}]
    dict set f pdiff_x1 [expr {[dict get $f q_cut_x1] - [rule diff_enclose]}]
    if {$gate1 - [dict get $f pdiff_x1] < [rule diff_overhang]} {
        error "bensup: pull-up diffusion overhang under the rule"
    }

    # Y, FROM THE WORDLINE EDGE
    dict set f wl_y1 [expr {$poly_space / 2}]
    dict set f wl_y2 [expr {[dict get $f wl_y1] + $cut + 2 * $pad_side}]
    set band [expr {[dict get $f wl_y2] + $poly_space + $endcap}]
    dict set f band_y1 $band
    dict set f access_y2 [expr {$band + $access}]
    dict set f pd_y2 [expr {$band + $pulldown}]
    dict set f q_cut_y1 [expr {$band + ($access - $cut) / 2}]
    dict set f vss_cut_y1 [expr {$band + ($pulldown - $cut) / 2}]
    dict set f pad1_cut_y1 [expr {[dict get $f pd_y2] + [rule polycont_to_diff]}]
    dict set f pad2_cut_y1 [expr {[dict get $f pad1_cut_y1] + $cut + [rule li_enclose_end] + [rule li_spacing]}]
    dict set f pdiff_y1 [expr {[dict get $f pad2_cut_y1] + $cut + [rule polycont_to_pdiff]}]
    dict set f pdiff_y2 [expr {[dict get $f pdiff_y1] + $pullup}]
    dict set f qp_cut_y1 [expr {[dict get $f pdiff_y1] + ($pullup - $cut) / 2}]
    dict set f gate_y1 [expr {$band - $endcap}]
    dict set f gate_y2 [expr {[dict get $f pdiff_y2] + $endcap}]
    dict set f height [expr {[dict get $f gate_y2] + $poly_space / 2}]
    set low [expr {[dict get $f pd_y2] + [rule nwell_to_ndiff]}]
    set high [expr {[dict get $f pdiff_y1] - [rule nwell_enclose_pdiff]}]
    if {$low > $high} {
        error "bensup: no room for the n-well edge between the pull-down and the pull-up"
    }
    dict set f nwell_y1 [expr {($low + $high) / 2}]
    dict set f gate $gate
    return $f
}

# Mirror of an x coordinate about the cell's centre line.
proc bensup::mirror_x {frame x} {
    return [expr {[dict get $frame width] - $x}]
}
