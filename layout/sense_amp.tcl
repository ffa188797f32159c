source [file join [file dirname [info script]] latch_pair.tcl]

proc sense_amp_defaults {} {
    return [dict merge [latch_pair_defaults] [dict create \
        iso_w 1 \
        iso_l 0.15 \
        tail_w 1 \
        tail_l 0.15 \
        logic_nmos_w 0.84 \
        logic_pmos_w 0.84 \
        logic_l 0.15]]
}

proc sense_amp_check {params} {
    latch_pair_check $params
    bensup::check_device [dict get $params iso_w] [dict get $params iso_l] "isolation device"
    bensup::check_device [dict get $params tail_w] [dict get $params tail_l] "tail"
    bensup::check_device [dict get $params logic_nmos_w] [dict get $params logic_l] "logic NMOS"
    bensup::check_device [dict get $params logic_pmos_w] [dict get $params logic_l] "logic PMOS"
}

# A strip of diffusion with vertical gates between contact columns a pitch
# apart, from the column at x1 rightward. Returns the gate centres.
proc sense_amp_strip {diffusion contact x1 y1 width length columns} {
    set half [expr {[bensup::rule contact] / 2}]
    set clearance [bensup::rule contact_to_gate]
    set pitch [expr {$length + 2 * $clearance + 2 * $half}]
    set reach [expr {$half + [bensup::rule diff_enclose_end]}]
    set x2 [expr {$x1 + ($columns - 1) * $pitch}]
    bensup::paint_box $diffusion [expr {$x1 - $reach}] $y1 [expr {$x2 + $reach}] [expr {$y1 + $width}]
    set gates {}
    for {set k 0} {$k < $columns} {incr k} {
        bensup::contact_column $contact [expr {$x1 + $k * $pitch}] $y1 [expr {$y1 + $width}]
        if {$k > 0} {
            set left [expr {$x1 + ($k - 1) * $pitch + $half + $clearance}]
            bensup::paint_box poly $left [expr {$y1 - [bensup::rule poly_endcap]}] \
                [expr {$left + $length}] [expr {$y1 + $width + [bensup::rule poly_endcap]}]
            lappend gates [expr {$left + $length / 2}]
        }
    }
    return $gates
}

# Gate from its pad at pad_y up into the strip above.
proc sense_amp_gate_down {x length pad_y y1} {
    bensup::paint_box poly [expr {$x - $length / 2}] $pad_y [expr {$x - $length / 2 + $length}] $y1
    bensup::poly_contact $x $pad_y
}

# Buffers, gating NANDs and the set-reset latch: PMOS on the pair's VDD ring,
# NMOS above under the VSS rail. Gates from the left are X SAE XB RSTN DOUT,
# then the mirror DOUTB SETN YB SAE Y. The NMOS diffusion breaks after XB and
# before YB, where a NAND output meets the next stack.
proc sense_amp_logic {x0 p_y1 p wires} {
    set cut [bensup::rule contact]
    set half [expr {$cut / 2}]
    set end [bensup::rule diff_enclose_end]
    set length [bensup::grid_units [dict get $p logic_l] logic_l]
    set n_w [bensup::grid_units [dict get $p logic_nmos_w] logic_nmos_w]
    set p_w [bensup::grid_units [dict get $p logic_pmos_w] logic_pmos_w]
    set clearance [bensup::gate_clearance $length]
    set track [bensup::track_width]
    set pitch [bensup::track_pitch]
    set endcap [bensup::rule poly_endcap]

    # COLUMNS
    set x [expr {$x0 + $end + $half}]
    set p_cols [list $x]
    set n_cols [list $x]
    set gates {}
    for {set i 0} {$i < 10} {incr i} {
        set left [expr {$x + $half + $clearance}]
        set right [expr {$left + $length}]
        lappend gates [expr {$left + $length / 2}]
        set column [expr {$right + $clearance + $half}]
        if {$i == 2 || $i == 6} {
            set other [expr {$column + $cut + 2 * $end + [bensup::rule diff_spacing]}]
            lappend p_cols [expr {($column + $other) / 2}]
            lappend n_cols [list $column $other]
            set x $other
        } else {
            lappend p_cols $column
            lappend n_cols $column
            set x $column
        }
    }
    set x_end [expr {$x + $half + $end}]

    # HEIGHTS
    set p_y2 [expr {$p_y1 + $p_w}]
    set pad_y [expr {$p_y2 + [bensup::rule polycont_to_pdiff] + $half}]
    set tracks [dict create sae $pad_y input [expr {$pad_y + $pitch}] t1 [expr {$pad_y + 2 * $pitch}] \
        t2 [expr {$pad_y + 3 * $pitch}] t3 [expr {$pad_y + 4 * $pitch}]]
    set n_y1 [expr {[dict get $tracks t3] + $track / 2}]
    set n_y2 [expr {$n_y1 + $n_w}]

    # DIFFUSION AND CONTACTS
    bensup::paint_box pdiff $x0 $p_y1 $x_end $p_y2
    set p_li {}
    foreach column $p_cols {
        lappend p_li [bensup::contact_column pdiffc $column $p_y1 $p_y2]
    }
    set piece_x1 $x0
    foreach k {3 7} {
        lassign [lindex $n_cols $k] a b
        bensup::paint_box ndiff $piece_x1 $n_y1 [expr {$a + $half + $end}] $n_y2
        set piece_x1 [expr {$b - $half - $end}]
    }
    bensup::paint_box ndiff $piece_x1 $n_y1 $x_end $n_y2
    set n_li [dict create]
    foreach {name k part} {xb 0 0 vss1 1 0 rstn 3 0 doutb 3 1 vss5 5 0 dout 7 0 setn 7 1 vss9 9 0 yb 10 0} {
        set column [lindex $n_cols $k $part]
        dict set n_li $name [list $column {*}[bensup::contact_column ndiffc $column $n_y1 $n_y2]]
    }

    # GATES
    foreach gx $gates {
        set gx1 [expr {$gx - $length / 2}]
        bensup::paint_box poly $gx1 [expr {$p_y1 - $endcap}] [expr {$gx1 + $length}] [expr {$n_y2 + $endcap}]
        bensup::poly_contact $gx $pad_y
    }

    # STUBS: P COLUMNS UP, N COLUMNS DOWN, GATE PADS UP
    set li_pad [expr {$half + [bensup::rule li_enclose_end]}]
    foreach {k track_name} {2 t2 4 t1 6 t3 8 t2} {
        set column [lindex $p_cols $k]
        set y [dict get $tracks $track_name]
        bensup::paint_box locali [expr {$column - $half}] [lindex $p_li $k 0] [expr {$column + $half}] [expr {$y + $half}]
        bensup::mcon_cut $column $y
    }
    foreach {name track_name} {rstn t2 doutb t1 dout t3 setn t2} {
        lassign [dict get $n_li $name] column li_y1 li_y2
        set y [dict get $tracks $track_name]
        bensup::paint_box locali [expr {$column - $half}] [expr {$y - $half}] [expr {$column + $half}] $li_y2
        bensup::mcon_cut $column $y
    }
    foreach {i track_name} {0 input 2 t1 3 t2 4 t3 5 t1 6 t2 7 t1 9 input} {
        set gx [lindex $gates $i]
        set y [dict get $tracks $track_name]
        bensup::paint_box locali [expr {$gx - $half}] [expr {$pad_y - $li_pad}] [expr {$gx + $half}] [expr {$y + $half}]
        bensup::mcon_cut $gx $y
    }
    foreach i {1 8} {
        bensup::mcon_cut [lindex $gates $i] $pad_y
    }

    # XB AND YB JOIN THE TWO ROWS AT THE OUTER COLUMNS
    foreach k {0 10} name {xb yb} {
        set column [lindex $p_cols $k]
        bensup::paint_box locali [expr {$column - $half}] [lindex $p_li $k 0] [expr {$column + $half}] [lindex [dict get $n_li $name] 2]
        bensup::mcon_cut $column [dict get $tracks t1]
    }

    # TRACKS
    set mcon_reach [bensup::mcon_reach]
    set via_reach [bensup::via_reach]
    set t1 [dict get $tracks t1]
    set t2 [dict get $tracks t2]
    bensup::hwire metal1 [expr {[lindex $p_cols 0] - $mcon_reach}] [expr {[lindex $gates 2] + $mcon_reach}] $t1
    bensup::hwire metal1 [expr {[lindex $n_cols 3 1] - $mcon_reach}] [expr {[lindex $gates 5] + $mcon_reach}] $t1
    bensup::hwire metal1 [expr {[lindex $gates 7] - $mcon_reach}] [expr {[lindex $p_cols 10] + $mcon_reach}] $t1
    bensup::hwire metal1 [expr {[lindex $p_cols 2] - $mcon_reach}] [expr {[lindex $gates 3] + $mcon_reach}] $t2
    bensup::hwire metal1 [expr {[lindex $gates 6] - $mcon_reach}] [expr {[lindex $p_cols 8] + $mcon_reach}] $t2
    bensup::hwire metal1 [expr {[lindex $gates 4] - $mcon_reach}] [expr {[lindex $n_cols 7 0] + $mcon_reach}] [dict get $tracks t3]
    set input_y [dict get $tracks input]
    lassign [dict get $wires x] spine_x
    lassign [dict get $wires y] spine_y
    bensup::hwire metal1 [expr {[lindex $gates 0] - $mcon_reach}] [expr {$spine_x + $via_reach}] $input_y
    bensup::hwire metal1 [expr {$spine_y - $via_reach}] [expr {[lindex $gates 9] + $mcon_reach}] $input_y
    bensup::via1_cut $spine_x $input_y
    bensup::via1_cut $spine_y $input_y
    lassign [dict get $wires sae] sae_1 sae_2
    bensup::hwire metal1 [expr {min([lindex $gates 1] - $mcon_reach, $sae_1 - $via_reach)}] \
        [expr {max([lindex $gates 8] + $mcon_reach, $sae_2 + $via_reach)}] $pad_y
    bensup::via1_cut $sae_1 $pad_y
    bensup::via1_cut $sae_2 $pad_y

    return [dict create x_end $x_end p_y2 $p_y2 n_y1 $n_y1 n_y2 $n_y2 tracks $tracks \
        p_cols $p_cols p_li $p_li n_li $n_li]
}

# Isolation devices under the X and Y spines, the tail between them under T,
# the latch pair, then the logic. IN and INB leave through the bottom edge on
# metal 2 and DOUT through the top. VDD runs along the bottom edge and across
# the top of the pair, VSS along the top edge, and SAE across the cell above
# the bottom rail. Metal 2 lines beside the pair join the rails and carry SAE
# up to the logic, the same on both sides.
proc sense_amp_draw {{params {}}} {
    set p [dict merge [sense_amp_defaults] $params]
    sense_amp_check $p
    set cut [bensup::rule contact]
    set half [expr {$cut / 2}]
    set track [bensup::track_width]
    set pitch [bensup::track_pitch]
    set well [bensup::rule nwell_enclose_ntap]
    set ring_w [bensup::grid_units [dict get $p ring_w] ring_w]
    set via_reach [bensup::via_reach]
    foreach key {iso_w iso_l tail_w tail_l logic_l} {
        set $key [bensup::grid_units [dict get $p $key] $key]
    }

    set pair [latch_pair_draw $p]
    bensup::save_cell latch_pair [dict get $p outdir]
    set pair_w [dict get $pair width]
    set pair_h [dict get $pair height]

    # WIDTH FROM THE LOGIC ROW, THE PAIR CENTRED
    set margin [expr {max([bensup::rule diff_spacing] / 2, [bensup::rule nwell_enclose_pdiff])}]
    set logic_length [expr {2 * ([bensup::rule diff_enclose_end] + $cut + [bensup::gate_clearance $logic_l]) \
        + 10 * $logic_l + 9 * ($cut + 2 * [bensup::gate_clearance $logic_l]) \
        + 2 * ($cut + 2 * [bensup::rule diff_enclose_end] + [bensup::rule diff_spacing])}]
    set iso_pitch [expr {$iso_l + 2 * [bensup::rule contact_to_gate] + $cut}]
    set tail_pitch [expr {$tail_l + 2 * [bensup::rule contact_to_gate] + $cut}]
    set side [expr {$iso_pitch + 2 * $pitch + $track / 2 + $margin - [dict get $pair spine_x]}]
    set width [expr {max($logic_length + 2 * $margin, $pair_w + 2 * max($side, 0))}]
    incr width [expr {$width % 2}]
    set lx [expr {($width - $pair_w) / 2}]
    set xc [expr {$width / 2}]
    set sx [expr {$lx + [dict get $pair spine_x]}]
    set x_in [expr {$sx - $iso_pitch}]
    set x_sae [expr {$x_in - $pitch}]
    set x_vdd [expr {$x_sae - $pitch}]
    set x_vss $x_in

    # HEIGHTS OF THE FRONT END
    set rail_y1 $well
    set rail_y2 [expr {$rail_y1 + $ring_w}]
    set band_top [expr {max($rail_y2 + $well, [bensup::rule nwell_width])}]
    set sae_y [expr {$rail_y2 + max([bensup::rule m1_spacing] + $track / 2, \
        [bensup::rule li_spacing] + $half + [bensup::rule li_enclose_end])}]
    set iso_y1 [expr {$sae_y + $sae_y - [bensup::pad_below $sae_y $iso_w [bensup::rule polycont_to_pdiff]]}]
    set tail_y1 [expr {max($sae_y + $sae_y - [bensup::pad_below $sae_y $tail_w [bensup::rule polycont_to_diff]], \
        $band_top + [bensup::rule nwell_to_ndiff])}]
    set iso_y2 [expr {$iso_y1 + $iso_w}]
    set tail_y2 [expr {$tail_y1 + $tail_w}]
    set ly [expr {max($tail_y2 + [bensup::rule diff_spacing], $iso_y2 + $well + [bensup::rule nwell_to_ptap])}]
    set tail_x2 [expr {$xc + $tail_pitch + $half + [bensup::rule diff_enclose_end]}]
    if {2 * $xc - $tail_x2 - ($sx + $half + [bensup::rule diff_enclose_end] + [bensup::rule nwell_enclose_pdiff]) < [bensup::rule nwell_to_ndiff]} {
        error "bensup: the tail does not fit between the isolation wells"
    }

    bensup::start_cell sense_amp

    # LATCH PAIR
    box values 0 0 0 0
    getcell latch_pair child 0 0 parent $lx $ly
    identify pair
    select clear

    # VDD RAIL AND N-WELL ALONG THE BOTTOM EDGE
    set flat [dict create cut_pitch 0.38 end_margin 0.15]
    tap_ring_piece n 1 $well [expr {$width - $well}] $rail_y1 $rail_y2 $flat 0 0 0
    bensup::paint_box metal1 0 $rail_y1 $width $rail_y2
    bensup::paint_box nwell 0 0 $width $band_top

    # ISOLATION DEVICES, IN OUTSIDE AND X OR Y INSIDE
    set iso_mid [expr {($iso_y1 + $iso_y2) / 2}]
    foreach side_x [list $sx [expr {$width - $sx}]] in_x [list $x_in [expr {$width - $x_in}]] ends {x_ends y_ends} {
        set x1 [expr {min($side_x, $in_x)}]
        set gate [lindex [sense_amp_strip pdiff pdiffc $x1 $iso_y1 $iso_w $iso_l 2] 0]
        sense_amp_gate_down $gate $iso_l $sae_y $iso_y1
        bensup::mcon_cut $gate $sae_y
        set reach [expr {$half + [bensup::rule diff_enclose_end] + [bensup::rule nwell_enclose_pdiff]}]
        bensup::paint_box nwell [expr {$x1 - $reach}] 0 [expr {max($side_x, $in_x) + $reach}] [expr {$iso_y2 + $well}]
        bensup::li_to_m2 $in_x $iso_mid
        bensup::li_to_m2 $side_x $iso_mid
        bensup::vwire metal2 $in_x 0 [expr {$iso_mid + $via_reach}]
        bensup::vwire metal2 $side_x [expr {$iso_mid - $via_reach}] [expr {$ly + [lindex [dict get $pair $ends] 0]}]
    }

    # TAIL UNDER T, SOURCES UP TO THE P+ RING
    set tail_gates [sense_amp_strip ndiff ndiffc [expr {$xc - $tail_pitch}] $tail_y1 $tail_w $tail_l 3]
    foreach gx $tail_gates {
        sense_amp_gate_down $gx $tail_l $sae_y $tail_y1
        bensup::mcon_cut $gx $sae_y
    }
    set pad_side [expr {$half + [bensup::rule poly_enclose]}]
    set pad_end [expr {$half + [bensup::rule poly_enclose_end]}]
    bensup::paint_box poly [expr {[lindex $tail_gates 0] - $pad_side}] [expr {$sae_y - $pad_end}] \
        [expr {[lindex $tail_gates 1] + $pad_side}] [expr {$sae_y + $pad_end}]
    set ring_mid [expr {$ly + $ring_w / 2}]
    foreach x [list [expr {$xc - $tail_pitch}] [expr {$xc + $tail_pitch}]] {
        bensup::paint_box locali [expr {$x - $half}] [expr {$tail_y2 - $half}] [expr {$x + $half}] $ring_mid
    }
    set tail_mid [expr {($tail_y1 + $tail_y2) / 2}]
    bensup::li_to_m2 $xc $tail_mid
    bensup::vwire metal2 $xc [expr {$tail_mid - $via_reach}] [expr {$ly + $track}]

    # SAE ACROSS THE CELL
    bensup::hwire metal1 0 $width $sae_y

    # VDD ACROSS THE TOP OF THE PAIR
    set top_rail_y2 [expr {$ly + $pair_h - $well}]
    set top_rail_y1 [expr {$top_rail_y2 - $ring_w}]
    set pair_x1 [expr {$lx + $well}]
    tap_ring_piece n 1 $well $pair_x1 $top_rail_y1 $top_rail_y2 $flat 0 0 0
    tap_ring_piece n 1 [expr {$width - $pair_x1}] [expr {$width - $well}] $top_rail_y1 $top_rail_y2 $flat 0 0 0
    bensup::paint_box metal1 0 $top_rail_y1 $width $top_rail_y2

    # LOGIC
    set logic_x0 [expr {($width - $logic_length) / 2}]
    set logic_y1 [expr {$top_rail_y2 + [bensup::rule diff_spacing]}]
    set wires [dict create x $sx y [expr {$width - $sx}] sae [list $x_sae [expr {$width - $x_sae}]]]
    set logic [sense_amp_logic $logic_x0 $logic_y1 $p $wires]
    set rail_mid [expr {($top_rail_y1 + $top_rail_y2) / 2}]
    set p_cols [dict get $logic p_cols]
    set p_li [dict get $logic p_li]
    foreach k {1 3 5 7 9} {
        set x [lindex $p_cols $k]
        bensup::paint_box locali [expr {$x - $half}] $rail_mid [expr {$x + $half}] [lindex $p_li $k 1]
    }
    set n_y2 [dict get $logic n_y2]
    set vss_y1 [expr {$n_y2 + [bensup::rule diff_spacing]}]
    set vss_y2 [expr {$vss_y1 + $ring_w}]
    set vss_mid [expr {($vss_y1 + $vss_y2) / 2}]
    tap_ring_piece p 1 0 $width $vss_y1 $vss_y2 $flat 0 0 0
    foreach name {vss1 vss5 vss9} {
        lassign [dict get [dict get $logic n_li] $name] x li_y1
        bensup::paint_box locali [expr {$x - $half}] $li_y1 [expr {$x + $half}] $vss_mid
    }
    set well_top [expr {([dict get $logic p_y2] + [bensup::rule nwell_enclose_pdiff] \
        + [dict get $logic n_y1] - [bensup::rule nwell_to_ndiff]) / 2}]
    bensup::paint_box nwell 0 [expr {$top_rail_y1 - $well}] $width $well_top

    # X AND Y SPINES UP TO THE LOGIC
    set input_y [dict get $logic tracks input]
    foreach x [list $sx [expr {$width - $sx}]] ends {x_ends y_ends} {
        bensup::vwire metal2 $x [expr {$ly + [lindex [dict get $pair $ends] end]}] [expr {$input_y + $via_reach}]
    }

    # SIDE LINES: VDD, SAE AND VSS ON EACH SIDE
    set sae_top [dict get $logic tracks sae]
    foreach mirrored {0 1} {
        set at [lmap x [list $x_vdd $x_sae $x_vss] {expr {$mirrored ? $width - $x : $x}}]
        lassign $at vdd_x sae_x vss_x
        bensup::vwire metal2 $vdd_x [expr {($rail_y1 + $rail_y2) / 2 - $via_reach}] [expr {$rail_mid + $via_reach}]
        bensup::via1_cut $vdd_x [expr {($rail_y1 + $rail_y2) / 2}]
        bensup::via1_cut $vdd_x $rail_mid
        bensup::vwire metal2 $sae_x [expr {$sae_y - $via_reach}] [expr {$sae_top + $via_reach}]
        bensup::via1_cut $sae_x $sae_y
        bensup::vwire metal2 $vss_x [expr {$ring_mid - $via_reach}] [expr {$vss_mid + $via_reach}]
        bensup::via1_cut $vss_x $ring_mid
        bensup::via1_cut $vss_x $vss_mid
    }

    # DOUT THROUGH THE TOP EDGE
    set t3 [dict get $logic tracks t3]
    bensup::via1_cut $xc $t3
    bensup::vwire metal2 $xc [expr {$t3 - $via_reach}] $vss_y2

    # PORTS
    set pin [expr {$track / 2}]
    set height $vss_y2
    bensup::label_on metal2 [expr {$x_in - $pin}] 0 [expr {$x_in + $pin}] $track IN
    bensup::label_on metal2 [expr {$width - $x_in - $pin}] 0 [expr {$width - $x_in + $pin}] $track INB
    bensup::label_on metal1 0 [expr {$sae_y - $pin}] $track [expr {$sae_y + $pin}] SAE
    bensup::label_on metal2 [expr {$xc - $pin}] [expr {$height - $track}] [expr {$xc + $pin}] $height DOUT
    bensup::label_on metal1 0 $rail_y1 $width $rail_y2 VDD
    bensup::label_on metal1 0 $vss_y1 $width $vss_y2 VSS
    property FIXED_BBOX "0 0 $width $height"
    bensup::save_cell sense_amp [dict get $p outdir]
    return [dict create width $width height $height pair_x $lx pair_y $ly]
}
