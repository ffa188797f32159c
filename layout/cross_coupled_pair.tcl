source [file join [file dirname [info script]] common.tcl]

proc cross_coupled_pair_defaults {} {
    return [dict create access_w 0.42 pd_w 0.64 pu_w 0.42 l 0.15]
}

# The two inverters of the bitcell, drawn in the bitcell's own coordinates so
# that the bitcell places this cell at its origin. Every shape is painted with
# its turn about the centre, so inverter 2 is inverter 1 turned.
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

    # DIFFUSION AND WELL
    bensup::paint_pair $f ndiff $nd_x1 0 $pd_x2 $jog_y
    bensup::paint_pair $f pdiff $pu_x1 0 $pu_x2 $pu_y2
    bensup::paint_box nwell $nwell_x1 0 [expr {$width - $nwell_x1}] $height

    # INVERTER GATES AND THEIR CONTACTS ON THE CENTRE LINE
    set pad_x1 [expr {$centre - $half - $pad_end}]
    bensup::paint_pair $f poly [expr {$nd_x1 - [bensup::rule poly_endcap]}] $low_y1 $pad_x1 $low_y2
    bensup::paint_pair $f poly $pad_x1 [expr {$track - $half - $pad_side}] \
        [expr {$centre + $half + $pad_end}] [expr {$track + $half + $pad_side}]
    bensup::paint_pair $f polycont [expr {$centre - $half}] [expr {$track - $half}] \
        [expr {$centre + $half}] [expr {$track + $half}]

    # SUPPLY AND STORAGE NODE CONTACTS
    foreach {type x y} [list ndiffc $n_x $edge ndiffc $n_x $mid pdiffc $p_x $edge pdiffc $p_x $mid] {
        bensup::paint_pair $f $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    foreach x [list $n_x $p_x] {
        bensup::paint_pair $f locali [expr {$x - $half - $li_end}] [expr {$edge - $half}] \
            [expr {$x + $half + $li_end}] [expr {$edge + $half}]
    }

    # CROSS-COUPLING: Q ALONG THE CENTRE ROW, UP TO THE GATE CONTACT OF INVERTER 2
    set upper [expr {$height - $track}]
    bensup::paint_pair $f locali [expr {$n_x - $half - $li_end}] [expr {$mid - $half}] \
        [expr {$p_x + $half + $li_end}] [expr {$mid + $half}]
    bensup::paint_pair $f locali [expr {$p_x - $half}] [expr {$mid + $half}] \
        [expr {$centre + $half + $li_end}] [expr {$upper + $half}]

    # LABELS
    set q [list [expr {$n_x - $half}] [expr {$mid - $half}] [expr {$n_x + $half}] [expr {$mid + $half}]]
    bensup::label_on locali {*}$q Q
    bensup::label_on locali {*}[bensup::turn $f {*}$q] QB
    bensup::label_on locali [expr {$n_x - $half}] [expr {$edge - $half}] [expr {$n_x + $half}] [expr {$edge + $half}] VSS
    bensup::label_on locali [expr {$p_x - $half}] [expr {$edge - $half}] [expr {$p_x + $half}] [expr {$edge + $half}] VDD
    return $f
}
