source [file join [file dirname [info script]] tap_ring.tcl]

proc latch_pair_defaults {} {
    return [dict create \
        nmos_a_w 2 \
        nmos_b_w 2 \
        nmos_dummy_w 2 \
        nmos_l 0.5 \
        pmos_w 0.84 \
        pmos_dummy_w 0.84 \
        pmos_l 0.3 \
        ring_w 0.34 \
        ring_gap 0.27]
}

proc latch_pair_check {params} {
    foreach {key what} {nmos_a_w "NMOS A" nmos_b_w "NMOS B" nmos_dummy_w "NMOS dummy"} {
        bensup::check_device [dict get $params $key] [dict get $params nmos_l] $what
    }
    foreach {key what} {pmos_w "PMOS" pmos_dummy_w "PMOS dummy"} {
        bensup::check_device [dict get $params $key] [dict get $params pmos_l] $what
    }
    bensup::grid_units [dict get $params ring_w] ring_w
    bensup::grid_units [dict get $params ring_gap] ring_gap
    bensup::require_min [dict get $params ring_w] \
        [expr {[dict get $bensup::rules contact] + 2 * [dict get $bensup::rules diff_enclose_end]}] "guard ring width"
    bensup::require_min [dict get $params ring_gap] [dict get $bensup::rules diff_spacing] "guard ring gap"
}

# Columns of one quad, centred on xc: five contact columns and four gates a
# pitch apart, the shared source in the middle. The gap between two gates
# leaves room for a step in the diffusion where the fingers differ in width.
proc latch_pair_columns {xc length} {
    set cut [bensup::rule contact]
    set step [expr {([bensup::rule diff_overhang] + [bensup::rule poly_diff_spacing] - $cut + 1) / 2}]
    set clearance [expr {max([bensup::gate_clearance $length], $step)}]
    set pitch [expr {$length + 2 * $clearance + $cut}]
    set columns {}
    foreach k {-2 -1 0 1 2} {
        lappend columns [expr {$xc + $k * $pitch}]
    }
    set gates {}
    foreach k {0 1} {
        set left [expr {[lindex $columns $k] + $cut / 2 + $clearance}]
        lappend gates [list $left [expr {$left + $length}] [expr {$left + $length / 2}]]
    }
    foreach k {1 0} {
        lassign [lindex $gates $k] left right centre
        lappend gates [list [expr {2 * $xc - $right}] [expr {2 * $xc - $left}] [expr {2 * $xc - $centre}]]
    }
    set reach [expr {$cut / 2 + [bensup::rule diff_enclose_end]}]
    return [dict create columns $columns gates $gates pitch $pitch \
        diff_x1 [expr {[lindex $columns 0] - $reach}] diff_x2 [expr {[lindex $columns 4] + $reach}]]
}

# One cross-quad between guard ring edges at y0, drawn upward. The rows are
# dummy A B dummy over dummy B A dummy. Gate contacts and two metal 1 tracks
# sit in the band outside each row: the near track takes the left gate and the
# right drain, the far one the left drain and the right gate. So the stubs of
# the top band mirror those of the bottom one with X and Y exchanged. Every
# track runs from its spine to the far drain column, even where its last
# contact is a gate, so that the tracks of X turned half round are those of Y.
proc latch_pair_quad {kind y0 frame widths length} {
    set cut [bensup::rule contact]
    set half [expr {$cut / 2}]
    set track [bensup::track_width]
    set pitch [bensup::track_pitch]
    set endcap [bensup::rule poly_endcap]
    if {$kind eq "n"} {
        set diffusion ndiff
        set contact ndiffc
        set pc_gap [bensup::rule polycont_to_diff]
    } else {
        set diffusion pdiff
        set contact pdiffc
        set pc_gap [bensup::rule polycont_to_pdiff]
    }
    set c [latch_pair_columns [dict get $frame xc] $length]
    set columns [dict get $c columns]
    set gates [dict get $c gates]
    lassign $widths dummy_w a_w b_w
    set row_w [expr {max($dummy_w, $a_w, $b_w)}]

    # HEIGHTS
    set far_b [expr {$y0 + [bensup::rule m1_spacing] + $track / 2}]
    set near_b [expr {$far_b + $pitch}]
    set row2_y1 [expr {$near_b + $half + $pc_gap}]
    set mid [expr {$row2_y1 + $row_w + $pc_gap + $half}]
    set row1_y1 [expr {$mid + $half + $pc_gap}]
    set near_t [expr {$row1_y1 + $row_w + $pc_gap + $half}]
    set far_t [expr {$near_t + $pitch}]
    set y1_inner_top [expr {$far_t + $track / 2 + [bensup::rule m1_spacing]}]

    # DIFFUSION AND CONTACTS, ROW 1 ON TOP
    set contact_li {}
    foreach row_y1 [list $row1_y1 $row2_y1] row_widths [list \
            [list $dummy_w $a_w $b_w $dummy_w] [list $dummy_w $b_w $a_w $dummy_w]] {
        # A step sits a full overhang past the wider finger's gate.
        set steps [list [dict get $c diff_x1]]
        for {set k 1} {$k < 4} {incr k} {
            set left_w [lindex $row_widths [expr {$k - 1}]]
            set right_w [lindex $row_widths $k]
            if {$left_w > $right_w} {
                lappend steps [expr {[lindex $gates [expr {$k - 1}] 1] + [bensup::rule diff_overhang]}]
            } elseif {$left_w < $right_w} {
                lappend steps [expr {[lindex $gates $k 0] - [bensup::rule diff_overhang]}]
            } else {
                lappend steps [lindex $columns $k]
            }
        }
        lappend steps [dict get $c diff_x2]
        set spans {}
        for {set i 0} {$i < 4} {incr i} {
            set w [lindex $row_widths $i]
            set y1 [expr {$row_y1 + ($row_w - $w) / 2}]
            bensup::paint_box $diffusion [lindex $steps $i] $y1 [lindex $steps [expr {$i + 1}]] [expr {$y1 + $w}]
            lappend spans [list $y1 [expr {$y1 + $w}]]
        }
        set row_li {}
        for {set k 0} {$k < 5} {incr k} {
            set left [lindex $spans [expr {max($k - 1, 0)}]]
            set right [lindex $spans [expr {min($k, 3)}]]
            lappend row_li [bensup::contact_column $contact [lindex $columns $k] \
                [expr {max([lindex $left 0], [lindex $right 0])}] [expr {min([lindex $left 1], [lindex $right 1])}]]
        }
        lappend contact_li $row_li
        for {set i 0} {$i < 4} {incr i} {
            set w [lindex $row_widths $i]
            set y1 [expr {$row_y1 + ($row_w - $w) / 2}]
            lassign [lindex $gates $i] gx1 gx2
            bensup::paint_box poly $gx1 [expr {$y1 - $endcap}] $gx2 [expr {$y1 + $w + $endcap}]
        }
    }

    # DUMMY GATES JOINED THROUGH THE MIDDLE BAND AND TIED TO THE OUTER COLUMNS
    foreach i {0 3} k {0 4} {
        lassign [lindex $gates $i] gx1 gx2 gx
        bensup::paint_box poly $gx1 $row2_y1 $gx2 [expr {$row1_y1 + $row_w}]
        bensup::poly_contact $gx $mid
        set column [lindex $columns $k]
        bensup::paint_box locali [expr {min($gx, $column)}] [expr {$mid - $half}] [expr {max($gx, $column)}] [expr {$mid + $half}]
    }

    # ACTIVE GATES OUT TO THEIR CONTACTS
    foreach i {1 2} {
        lassign [lindex $gates $i] gx1 gx2 gx
        bensup::paint_box poly $gx1 $row1_y1 $gx2 $near_t
        bensup::poly_contact $gx $near_t
        bensup::paint_box poly $gx1 $near_b $gx2 [expr {$row2_y1 + $row_w}]
        bensup::poly_contact $gx $near_b
    }

    # DRAIN AND GATE STUBS TO THE TRACKS
    set col1 [lindex $columns 1]
    set col3 [lindex $columns 3]
    set gate1 [lindex $gates 1 2]
    set gate2 [lindex $gates 2 2]
    lassign [lindex $contact_li 0 1] top_col1_y1
    lassign [lindex $contact_li 0 3] top_col3_y1
    lassign [lindex $contact_li 1 1] - bottom_col1_y2
    lassign [lindex $contact_li 1 3] - bottom_col3_y2
    bensup::paint_box locali [expr {$col1 - $half}] $top_col1_y1 [expr {$col1 + $half}] [expr {$far_t + $half}]
    bensup::paint_box locali [expr {$col3 - $half}] $top_col3_y1 [expr {$col3 + $half}] [expr {$near_t + $half}]
    bensup::paint_box locali [expr {$gate2 - $half}] $near_t [expr {$gate2 + $half}] [expr {$far_t + $half}]
    bensup::paint_box locali [expr {$col1 - $half}] [expr {$far_b - $half}] [expr {$col1 + $half}] $bottom_col1_y2
    bensup::paint_box locali [expr {$col3 - $half}] [expr {$near_b - $half}] [expr {$col3 + $half}] $bottom_col3_y2
    bensup::paint_box locali [expr {$gate2 - $half}] [expr {$far_b - $half}] [expr {$gate2 + $half}] $near_b
    foreach y [list $near_t $near_b] {
        bensup::mcon_cut $gate1 $y
        bensup::mcon_cut $col3 $y
    }
    foreach y [list $far_t $far_b] {
        bensup::mcon_cut $col1 $y
        bensup::mcon_cut $gate2 $y
    }

    # TRACKS: X ON THE LEFT SPINE, Y ON THE RIGHT
    set spine_x [dict get $frame spine_x]
    set spine_y [dict get $frame spine_y]
    set mcon_reach [bensup::mcon_reach]
    set via_reach [bensup::via_reach]
    bensup::hwire metal1 [expr {$spine_x - $via_reach}] [expr {$col3 + $mcon_reach}] $far_t
    bensup::hwire metal1 [expr {$col1 - $mcon_reach}] [expr {$spine_y + $via_reach}] $near_t
    bensup::hwire metal1 [expr {$spine_x - $via_reach}] [expr {$col3 + $mcon_reach}] $near_b
    bensup::hwire metal1 [expr {$col1 - $mcon_reach}] [expr {$spine_y + $via_reach}] $far_b
    bensup::via1_cut $spine_x $far_t
    bensup::via1_cut $spine_y $near_t
    bensup::via1_cut $spine_x $near_b
    bensup::via1_cut $spine_y $far_b

    return [dict create top $y1_inner_top mid $mid columns $columns contact_li $contact_li \
        x_ends [list $near_b $far_t] y_ends [list $far_b $near_t]]
}

# NMOS quad in a P+ ring on VSS, PMOS quad above it in an N+ ring on VDD, both
# in the same columns. X runs up a metal 2 spine on the left and Y on the
# right; T leaves the NMOS middle band on metal 2 through the bottom edge.
proc latch_pair_draw {{params {}}} {
    set p [dict merge [latch_pair_defaults] $params]
    latch_pair_check $p
    foreach key {nmos_dummy_w nmos_a_w nmos_b_w pmos_dummy_w pmos_w nmos_l pmos_l ring_w ring_gap} {
        set $key [bensup::grid_units [dict get $p $key] $key]
    }
    set cut [bensup::rule contact]
    set half [expr {$cut / 2}]
    set well [bensup::rule nwell_enclose_ntap]

    # FRAME: THE WIDER QUAD SETS THE RING AND THE SPINES
    set n_cols [latch_pair_columns 0 $nmos_l]
    set p_cols [latch_pair_columns 0 $pmos_l]
    set half_span [expr {max([dict get $n_cols diff_x2], [dict get $p_cols diff_x2])}]
    set spine_offset [expr {2 * max([dict get $n_cols pitch], [dict get $p_cols pitch])}]
    set inner_x1 [expr {$well + $ring_w}]
    set xc [expr {$inner_x1 + $ring_gap + $half_span}]
    set inner_x2 [expr {2 * $xc - $inner_x1}]
    set width [expr {2 * $xc}]
    set frame [dict create xc $xc spine_x [expr {$xc - $spine_offset}] spine_y [expr {$xc + $spine_offset}]]

    bensup::start_cell latch_pair

    # NMOS QUAD AND P+ RING
    set n_y0 $ring_w
    set n [latch_pair_quad n $n_y0 $frame [list $nmos_dummy_w $nmos_a_w $nmos_b_w] $nmos_l]
    set ring_params [dict create ring_w [dict get $p ring_w] end_margin 0.15]
    lassign [tap_ring_box p $inner_x1 $n_y0 $inner_x2 [dict get $n top] $ring_params] - - - n_outer_top
    set n_columns [dict get $n columns]
    foreach k {0 4} {
        set x [lindex $n_columns $k]
        bensup::paint_box locali [expr {$x - $half}] $n_y0 [expr {$x + $half}] [dict get $n top]
    }
    set t_li [dict get $n contact_li]
    bensup::paint_box locali [expr {$xc - $half}] [lindex $t_li 1 2 1] [expr {$xc + $half}] [lindex $t_li 0 2 0]

    # PMOS QUAD, N+ RING AND N-WELL
    set p_y0 [expr {$n_outer_top + [bensup::rule nwell_to_ptap] + $well + $ring_w}]
    set pq [latch_pair_quad p $p_y0 $frame [list $pmos_dummy_w $pmos_w $pmos_w] $pmos_l]
    lassign [tap_ring_box n $inner_x1 $p_y0 $inner_x2 [dict get $pq top] $ring_params] - p_outer_bottom - p_outer_top
    foreach k {0 2 4} {
        set x [lindex [dict get $pq columns] $k]
        bensup::paint_box locali [expr {$x - $half}] $p_y0 [expr {$x + $half}] [dict get $pq top]
    }
    set height [expr {$p_outer_top + $well}]
    bensup::paint_box nwell 0 [expr {$p_outer_bottom - $well}] $width $height

    # SPINES
    set x_ends [concat [dict get $n x_ends] [dict get $pq x_ends]]
    set y_ends [concat [dict get $n y_ends] [dict get $pq y_ends]]
    set via_reach [bensup::via_reach]
    set spine_x [dict get $frame spine_x]
    set spine_y [dict get $frame spine_y]
    bensup::vwire metal2 $spine_x [expr {[lindex $x_ends 0] - $via_reach}] [expr {[lindex $x_ends end] + $via_reach}]
    bensup::vwire metal2 $spine_y [expr {[lindex $y_ends 0] - $via_reach}] [expr {[lindex $y_ends end] + $via_reach}]

    # T THROUGH THE BOTTOM EDGE
    set mid [dict get $n mid]
    set pad [expr {[bensup::rule via1] / 2}]
    bensup::mcon_cut $xc $mid
    bensup::paint_box metal1 [expr {$xc - $pad}] [expr {$mid - $via_reach}] [expr {$xc + $pad}] [expr {$mid + $via_reach}]
    bensup::via1_cut $xc $mid
    bensup::vwire metal2 $xc 0 [expr {$mid + $via_reach}]

    # PORTS
    set gap_y [expr {($n_outer_top + $p_outer_bottom) / 2}]
    bensup::label_on metal2 [expr {$spine_x - $pad}] [expr {$gap_y - $pad}] [expr {$spine_x + $pad}] [expr {$gap_y + $pad}] X
    bensup::label_on metal2 [expr {$spine_y - $pad}] [expr {$gap_y - $pad}] [expr {$spine_y + $pad}] [expr {$gap_y + $pad}] Y
    bensup::label_on metal2 [expr {$xc - $pad}] 0 [expr {$xc + $pad}] [expr {2 * $pad}] T
    bensup::label_on metal1 $inner_x1 0 $inner_x2 $ring_w VSS
    bensup::label_on metal1 $inner_x1 [expr {$p_outer_top - $ring_w}] $inner_x2 $p_outer_top VDD
    property FIXED_BBOX "0 0 $width $height"

    return [dict create width $width height $height xc $xc spine_x $spine_x spine_y $spine_y \
        n_ring [list [expr {$inner_x1 - $ring_w}] 0 [expr {$inner_x2 + $ring_w}] $n_outer_top] \
        p_ring [list [expr {$inner_x1 - $ring_w}] $p_outer_bottom [expr {$inner_x2 + $ring_w}] $p_outer_top] \
        x_ends $x_ends y_ends $y_ends]
}
