source [file join [file dirname [info script]] common.tcl]

proc cross_coupled_pair_defaults {} {
    return [dict create access_w 0.42 pd_w 0.64 pu_w 0.42 l 0.15]
}

# The two inverters of the bitcell, drawn in the bitcell's own coordinates so
# that the bitcell places this cell at its origin.
proc cross_coupled_pair_draw {{params {}}} {
    set p [dict merge [cross_coupled_pair_defaults] $params]
    set f [bensup::bitcell_frame $p]
    dict with f {}
    set cut [bensup::rule contact]
    set half [expr {$cut / 2}]
    set pad_side [bensup::rule poly_enclose]
    set pad_end [bensup::rule poly_enclose_end]
    set li_end [bensup::rule li_enclose_end]

    bensup::start_cell cross_coupled_pair

    # PULL-DOWN DIFFUSION
    set pdiff_x2 [bensup::mirror_x $f $pdiff_x1]
    bensup::paint_box ndiff $pdiff_x1 $band_y1 $pdiff_x2 $access_y2
    if {$pd_y2 > $access_y2} {
        bensup::paint_box ndiff $jog_x $access_y2 [bensup::mirror_x $f $jog_x] $pd_y2
    }

    # PULL-UP DIFFUSION
    bensup::paint_box pdiff $pdiff_x1 $pdiff_y1 $pdiff_x2 $pdiff_y2

    # GATES AND THEIR CONTACT PADS
    set gate1_x2 [expr {$gate1_x1 + $gate}]
    set gate2_x1 [bensup::mirror_x $f $gate1_x2]
    bensup::paint_box poly $gate1_x1 $gate_y1 $gate1_x2 $gate_y2
    bensup::paint_box poly $gate2_x1 $gate_y1 [expr {$gate2_x1 + $gate}] $gate_y2
    set pad2_cut_x2 [bensup::mirror_x $f $pad1_cut_x1]
    set pad2_cut_x1 [expr {$pad2_cut_x2 - $cut}]
    bensup::paint_box poly [expr {$pad1_cut_x1 - $pad_side}] [expr {$pad1_cut_y1 - $pad_end}] \
        [expr {$pad1_cut_x1 + $cut + $pad_side}] [expr {$pad1_cut_y1 + $cut + $pad_end}]
    bensup::paint_box poly [expr {$pad2_cut_x1 - $pad_side}] [expr {$pad2_cut_y1 - $pad_end}] \
        [expr {$pad2_cut_x2 + $pad_side}] [expr {$pad2_cut_y1 + $cut + $pad_end}]
    bensup::paint_box polycont $pad1_cut_x1 $pad1_cut_y1 [expr {$pad1_cut_x1 + $cut}] [expr {$pad1_cut_y1 + $cut}]
    bensup::paint_box polycont $pad2_cut_x1 $pad2_cut_y1 $pad2_cut_x2 [expr {$pad2_cut_y1 + $cut}]

    # STORAGE NODE CONTACTS
    set q_x2 [expr {$q_cut_x1 + $cut}]
    set qb_x1 [bensup::mirror_x $f $q_x2]
    set qb_x2 [bensup::mirror_x $f $q_cut_x1]
    foreach x1 [list $q_cut_x1 $qb_x1] {
        set x2 [expr {$x1 + $cut}]
        bensup::paint_box ndiffc $x1 $q_cut_y1 $x2 [expr {$q_cut_y1 + $cut}]
        bensup::paint_box pdiffc $x1 $qp_cut_y1 $x2 [expr {$qp_cut_y1 + $cut}]
        bensup::paint_box locali $x1 [expr {$q_cut_y1 - $li_end}] $x2 [expr {$qp_cut_y1 + $cut + $li_end}]
    }

    # CROSS-COUPLING: QB TO GATE 1 LOW, Q TO GATE 2 HIGH
    bensup::paint_box locali $pad1_cut_x1 $pad1_cut_y1 $qb_x2 [expr {$pad1_cut_y1 + $cut}]
    bensup::paint_box locali $q_cut_x1 $pad2_cut_y1 $pad2_cut_x2 [expr {$pad2_cut_y1 + $cut}]
    bensup::paint_box locali $pad1_cut_x1 [expr {$pad1_cut_y1 - $li_end}] [expr {$pad1_cut_x1 + $cut}] \
        [expr {$pad1_cut_y1 + $cut + $li_end}]
    bensup::paint_box locali $pad2_cut_x1 [expr {$pad2_cut_y1 - $li_end}] $pad2_cut_x2 \
        [expr {$pad2_cut_y1 + $cut + $li_end}]

    # SUPPLY CONTACTS
    set supply_x1 [expr {$centre - $half}]
    set supply_x2 [expr {$centre + $half}]
    bensup::paint_box ndiffc $supply_x1 $vss_cut_y1 $supply_x2 [expr {$vss_cut_y1 + $cut}]
    bensup::paint_box locali $supply_x1 [expr {$vss_cut_y1 - $li_end}] $supply_x2 [expr {$vss_cut_y1 + $cut + $li_end}]
    bensup::paint_box pdiffc $supply_x1 $qp_cut_y1 $supply_x2 [expr {$qp_cut_y1 + $cut}]
    bensup::paint_box locali [expr {$supply_x1 - $li_end}] $qp_cut_y1 [expr {$supply_x2 + $li_end}] [expr {$qp_cut_y1 + $cut}]

    # LABELS
    bensup::label_on locali $q_cut_x1 $q_cut_y1 $q_x2 [expr {$q_cut_y1 + $cut}] Q
    bensup::label_on locali $qb_x1 $q_cut_y1 $qb_x2 [expr {$q_cut_y1 + $cut}] QB
    bensup::label_on locali $supply_x1 $vss_cut_y1 $supply_x2 [expr {$vss_cut_y1 + $cut}] VSS
    bensup::label_on locali $supply_x1 $qp_cut_y1 $supply_x2 [expr {$qp_cut_y1 + $cut}] VDD
    return $f
}
