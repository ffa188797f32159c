source [file join [file dirname [info script]] cross_coupled_pair.tcl]

proc bitcell_defaults {} {
    return [cross_coupled_pair_defaults]
}

proc bitcell_draw {{params {}}} {
    set p [dict merge [bitcell_defaults] $params]
    return [bitcell_cell_draw bitcell wordline $p]
}

# Point-symmetric 6T cell: bitlines, VDD and VSS run up the cell on metal 2, the
# wordline across its middle on metal 1, and the n-well up its centre. Every
# shape stays inside the cell's box, so that mirrored neighbours abut. The
# access gates go to the wordline, or with gates set to vss to the VSS strip
# along the cell edge (the edge dummy).
proc bitcell_cell_draw {name gates p} {
    if {$gates ni {wordline vss}} {
        error "bensup: access gates must go to wordline or vss, not '$gates'"
    }
    set f [cross_coupled_pair_draw $p]
    bensup::save_cell cross_coupled_pair [dict get $p outdir]
    dict with f {}
    set cut [bensup::rule contact]
    set half [expr {$cut / 2}]
    set li_end [bensup::rule li_enclose_end]
    set via_half [expr {[bensup::rule via1] / 2}]
    set mcon_side [bensup::rule m1_enclose_mcon]
    set mcon_end [bensup::rule m1_enclose_mcon_end]
    set via_end [bensup::rule m1_enclose_via1_end]
    set upper [expr {$height - $track}]

    bensup::start_cell $name
    box values 0 0 0 0
    getcell cross_coupled_pair child 0 0 parent 0 0
    identify pair
    select clear

    # ACCESS DIFFUSION
    bensup::paint_pair $f ndiff $nd_x1 $jog_y $pg_x2 $height

    # ACCESS GATE, CONTACT NEXT TO THE CELL EDGE, STRAP DOWN TO METAL 1
    # A tied-off gate's strap runs on down to the supply contact row and lands
    # on the VSS strip there, so the wordline crosses the cell unconnected.
    set strap_y [expr {$gates eq "wordline" ? $mid : $edge}]
    bensup::paint_pair $f poly 0 $high_y1 [expr {$pg_x2 + [bensup::rule poly_endcap]}] $high_y2
    bensup::paint_pair $f poly 0 [expr {$upper - $half - [bensup::rule poly_enclose_end]}] \
        [expr {$wl_x + $half + [bensup::rule poly_enclose]}] [expr {$upper + $half + [bensup::rule poly_enclose_end]}]
    bensup::paint_pair $f polycont [expr {$wl_x - $half}] [expr {$upper - $half}] [expr {$wl_x + $half}] [expr {$upper + $half}]
    bensup::paint_pair $f locali [expr {$wl_x - $half}] [expr {$strap_y - $half}] \
        [expr {$wl_x + $half}] [expr {$upper + $half + $li_end}]
    bensup::paint_pair $f mcon [expr {$wl_x - $half}] [expr {$strap_y - $half}] [expr {$wl_x + $half}] [expr {$strap_y + $half}]

    # WORDLINE
    set wl_y1 [expr {$mid - $half - $mcon_side}]
    set wl_y2 [expr {$mid + $half + $mcon_side}]
    bensup::paint_box metal1 0 $wl_y1 $width $wl_y2

    # BITLINE CONTACT AND COLUMN
    set bl_y [expr {$height - $edge}]
    bensup::paint_pair $f ndiffc [expr {$n_x - $half}] [expr {$bl_y - $half}] [expr {$n_x + $half}] [expr {$bl_y + $half}]
    bensup::paint_pair $f locali [expr {$n_x - $half - $li_end}] [expr {$bl_y - $half}] \
        [expr {$n_x + $half + $li_end}] [expr {$bl_y + $half}]
    bensup::paint_pair $f mcon [expr {$n_x - $half}] [expr {$bl_y - $half}] [expr {$n_x + $half}] [expr {$bl_y + $half}]
    bensup::paint_pair $f metal1 [expr {$n_x - $half - $mcon_end}] [expr {$bl_y - $via_half - $via_end}] \
        [expr {$n_x + $half + $mcon_end}] $height
    bensup::paint_pair $f via1 [expr {$n_x - $via_half}] [expr {$bl_y - $via_half}] [expr {$n_x + $via_half}] [expr {$bl_y + $via_half}]
    bensup::paint_pair $f metal2 [expr {$n_x - $via_half}] 0 [expr {$n_x + $via_half}] $height

    # VSS: PULL-DOWN SOURCE OVER TO A COLUMN ON THE CELL EDGE
    # Contacts may not abut across subcells, so the via keeps half the cut
    # spacing from the edge and the neighbour's via.
    set vss_x1 [bensup::rule via1_edge]
    set vss_x2 [expr {$vss_x1 + 2 * $via_half}]
    bensup::paint_pair $f mcon [expr {$n_x - $half}] [expr {$edge - $half}] [expr {$n_x + $half}] [expr {$edge + $half}]
    bensup::paint_pair $f metal1 0 0 [expr {$n_x + $half + $mcon_end}] [expr {$edge + $via_half + $via_end}]
    bensup::paint_pair $f via1 $vss_x1 [expr {$edge - $via_half}] $vss_x2 [expr {$edge + $via_half}]
    bensup::paint_pair $f metal2 0 0 $vss_x2 $height

    # VDD: PULL-UP SOURCE OVER TO A COLUMN ON THE CENTRE LINE
    set vdd_m1_x2 [expr {$centre + $via_half + $via_end}]
    bensup::paint_pair $f mcon [expr {$p_x - $half}] [expr {$edge - $half}] [expr {$p_x + $half}] [expr {$edge + $half}]
    bensup::paint_pair $f metal1 [expr {$p_x - $half - $mcon_end}] 0 $vdd_m1_x2 [expr {$edge + $via_half + $via_end}]
    bensup::paint_pair $f via1 [expr {$centre - $via_half}] [expr {$edge - $via_half}] \
        [expr {$centre + $via_half}] [expr {$edge + $via_half}]
    bensup::paint_box metal2 [expr {$centre - $via_half}] 0 [expr {$centre + $via_half}] $height

    # LABELS
    set bl [list [expr {$n_x - 10}] 0 [expr {$n_x + 10}] $height]
    bensup::label_on metal2 {*}$bl BL
    bensup::label_on metal2 {*}[bensup::turn $f {*}$bl] BLB
    bensup::label_on metal1 0 $wl_y1 $width $wl_y2 WL
    bensup::label_on metal2 [expr {$centre - 10}] 0 [expr {$centre + 10}] $height VDD
    bensup::label_on metal2 0 0 $vss_x2 $height VSS
    property FIXED_BBOX "0 0 $width $height"
    bensup::save_cell $name [dict get $p outdir]
    return $f
}
