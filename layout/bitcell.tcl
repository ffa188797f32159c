source [file join [file dirname [info script]] cross_coupled_pair.tcl]

proc bitcell_defaults {} {
    return [cross_coupled_pair_defaults]
}

# Mirrored 6T cell: wordline along the bottom edge, the shared n-well along the
# top edge, bitlines and VSS on metal 2, wordline and VDD on metal 1. Every
# shape stays inside the cell's box, so that mirrored neighbours abut.
proc bitcell_draw {{params {}}} {
    set p [dict merge [bitcell_defaults] $params]
    set f [cross_coupled_pair_draw $p]
    bensup::save_cell cross_coupled_pair [dict get $p outdir]
    dict with f {}
    set cut [bensup::rule contact]
    set half [expr {$cut / 2}]
    set li_end [bensup::rule li_enclose_end]
    set via_half [expr {[bensup::rule via1] / 2}]
    set m2_side [bensup::rule m2_enclose_via1]
    set m1_side [bensup::rule m1_enclose_via1]
    set m1_end [bensup::rule m1_enclose_via1_end]

    bensup::start_cell bitcell
    box values 0 0 0 0
    getcell cross_coupled_pair child 0 0 parent 0 0
    identify pair
    select clear

    # ACCESS DIFFUSION, BOTH SIDES
    set pair_x1 [expr {$q_cut_x1 - [bensup::rule diff_enclose]}]
    bensup::paint_box ndiff $diff_x1 $band_y1 $pair_x1 $access_y2
    bensup::paint_box ndiff [bensup::mirror_x $f $pair_x1] $band_y1 [bensup::mirror_x $f $diff_x1] $access_y2

    # WORDLINE: POLY LINE, ACCESS GATES, STRAP TO METAL 1
    bensup::paint_box poly 0 $wl_y1 $width $wl_y2
    set gate_top [expr {$access_y2 + [bensup::rule poly_endcap]}]
    bensup::paint_box poly $wl_gate_x1 $wl_y1 [expr {$wl_gate_x1 + $gate}] $gate_top
    bensup::paint_box poly [bensup::mirror_x $f [expr {$wl_gate_x1 + $gate}]] $wl_y1 \
        [bensup::mirror_x $f $wl_gate_x1] $gate_top
    set wl_cut_y1 [expr {($wl_y1 + $wl_y2 - $cut) / 2}]
    set wl_cut_y2 [expr {$wl_cut_y1 + $cut}]
    bensup::paint_box polycont [expr {$centre - $half}] $wl_cut_y1 [expr {$centre + $half}] $wl_cut_y2
    bensup::paint_box locali [expr {$centre - $half - $li_end}] $wl_cut_y1 [expr {$centre + $half + $li_end}] $wl_cut_y2
    bensup::paint_box mcon [expr {$centre - $half}] $wl_cut_y1 [expr {$centre + $half}] $wl_cut_y2
    set wl_m1_y1 [expr {$wl_cut_y1 - [bensup::rule m1_enclose_mcon]}]
    set wl_m1_y2 [expr {$wl_cut_y2 + [bensup::rule m1_enclose_mcon]}]
    bensup::paint_box metal1 0 $wl_m1_y1 $width $wl_m1_y2

    # BITLINE CONTACTS AND METAL 2 COLUMNS (BL, VSS, BLB)
    set cut_y1 $q_cut_y1
    set cut_y2 [expr {$q_cut_y1 + $cut}]
    set cut_mid [expr {$q_cut_y1 + $half}]
    foreach x1 [list $bl_cut_x1 [bensup::mirror_x $f [expr {$bl_cut_x1 + $cut}]]] {
        set x2 [expr {$x1 + $cut}]
        set mid [expr {$x1 + $half}]
        bensup::paint_box ndiffc $x1 $cut_y1 $x2 $cut_y2
        bensup::paint_box locali $x1 [expr {$cut_y1 - $li_end}] $x2 [expr {$cut_y2 + $li_end}]
        bensup::paint_box mcon $x1 $cut_y1 $x2 $cut_y2
        bensup::paint_box metal1 [expr {$mid - $via_half - $m1_side}] [expr {$cut_mid - $via_half - $m1_end}] \
            [expr {$mid + $via_half + $m1_side}] [expr {$cut_mid + $via_half + $m1_end}]
        bensup::via1_cut $mid $cut_mid
        bensup::paint_box metal2 [expr {$mid - $via_half - $m2_side}] 0 [expr {$mid + $via_half + $m2_side}] $height
    }
    set vss_mid [expr {$vss_cut_y1 + $half}]
    bensup::paint_box mcon [expr {$centre - $half}] $vss_cut_y1 [expr {$centre + $half}] [expr {$vss_cut_y1 + $cut}]
    bensup::paint_box metal1 [expr {$centre - $via_half - $m1_side}] [expr {$vss_mid - $via_half - $m1_end}] \
        [expr {$centre + $via_half + $m1_side}] [expr {$vss_mid + $via_half + $m1_end}]
    bensup::via1_cut $centre $vss_mid
    bensup::paint_box metal2 [expr {$centre - $via_half - $m2_side}] 0 [expr {$centre + $via_half + $m2_side}] $height

    # VDD: LOCAL INTERCONNECT UP TO A RAIL ON THE TOP EDGE
    # The mirrored row above puts its contact next to this one, so each stays
    # half the contact spacing clear of the shared edge.
    set mcon_y1 [expr {$height - [bensup::rule mcon_spacing] / 2 - $cut}]
    set rail_y1 [expr {$mcon_y1 - [bensup::rule m1_enclose_mcon]}]
    bensup::paint_box locali [expr {$centre - $half}] $qp_cut_y1 [expr {$centre + $half}] $height
    bensup::paint_box mcon [expr {$centre - $half}] $mcon_y1 [expr {$centre + $half}] [expr {$mcon_y1 + $cut}]
    bensup::paint_box metal1 0 $rail_y1 $width $height

    # STORAGE NODE PADS ON METAL 1, FOR PROBING
    set pad_width [expr {$cut + 2 * [bensup::rule m1_enclose_mcon]}]
    set min_area [expr {[dict get $bensup::rules m1_min_area] / $bensup::unit / $bensup::unit}]
    set pad_half_y [expr {int(ceil($min_area / $pad_width / 2.0))}]
    set node_mid [expr {$pad1_cut_y1 + $half}]
    foreach x1 [list $q_cut_x1 [bensup::mirror_x $f [expr {$q_cut_x1 + $cut}]]] {
        set x2 [expr {$x1 + $cut}]
        bensup::paint_box mcon $x1 [expr {$node_mid - $half}] $x2 [expr {$node_mid + $half}]
        bensup::paint_box metal1 [expr {$x1 - [bensup::rule m1_enclose_mcon]}] [expr {$node_mid - $pad_half_y}] \
            [expr {$x2 + [bensup::rule m1_enclose_mcon]}] [expr {$node_mid + $pad_half_y}]
    }
    bensup::label_on metal1 $q_cut_x1 [expr {$node_mid - $half}] [expr {$q_cut_x1 + $cut}] [expr {$node_mid + $half}] Q
    set qb_x1 [bensup::mirror_x $f [expr {$q_cut_x1 + $cut}]]
    bensup::label_on metal1 $qb_x1 [expr {$node_mid - $half}] [expr {$qb_x1 + $cut}] [expr {$node_mid + $half}] QB

    # N-WELL ALONG THE TOP EDGE
    bensup::paint_box nwell 0 $nwell_y1 $width $height

    # LABELS
    set bl_mid [expr {$bl_cut_x1 + $half}]
    set blb_mid [bensup::mirror_x $f $bl_mid]
    bensup::label_on metal2 [expr {$bl_mid - 10}] 0 [expr {$bl_mid + 10}] $height BL
    bensup::label_on metal2 [expr {$blb_mid - 10}] 0 [expr {$blb_mid + 10}] $height BLB
    bensup::label_on metal1 0 $wl_m1_y1 $width $wl_m1_y2 WL
    bensup::label_on metal1 0 $rail_y1 $width $height VDD
    bensup::label_on metal2 [expr {$centre - 10}] 0 [expr {$centre + 10}] $height VSS
    property FIXED_BBOX "0 0 $width $height"
    bensup::save_cell bitcell [dict get $p outdir]
    dict set f rail_y1 $rail_y1
    return $f
}
