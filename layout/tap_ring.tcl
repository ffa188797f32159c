source [file join [file dirname [info script]] common.tcl]

proc tap_ring_defaults {} {
    return [dict create \
        name tap_ring \
        inner {} \
        contents {} \
        ring_w 0.34 \
        bus_w 0.34 \
        min_gap 0.27 \
        strips {} \
        strip_sides left_right \
        cut_pitch 0.38 \
        end_margin 0.1]
}

# Lays cuts of one kind along a segment of the ring, centred across it.
proc tap_ring_cuts {layer horizontal from to across pitch margin} {
    set cut [bensup::rule contact]
    set length [expr {$to - $from - 2 * $margin}]
    if {$length < $cut} {
        return
    }
    set count [expr {1 + ($length - $cut) / $pitch}]
    set used [expr {$cut + ($count - 1) * $pitch}]
    set start [expr {$from + $margin + ($length - $used) / 2 + $cut / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set along [expr {$start + $i * $pitch}]
        if {$horizontal} {
            bensup::cut $layer $along $across
        } else {
            bensup::cut $layer $across $along
        }
    }
}

# One straight piece of tap: diffusion, contacts, local interconnect and metal 1
# (and vias up to the metal 2 ring on substrate pieces). Internal units.
proc tap_ring_piece {kind horizontal from to across_1 across_2 params {trim_from 1} {trim_to 1} {vias 1}} {
    if {$to <= $from} {
        return
    }
    set mid [expr {($across_1 + $across_2) / 2}]
    set pitch [bensup::grid_units [dict get $params cut_pitch] cut_pitch]
    set margin [bensup::grid_units [dict get $params end_margin] end_margin]
    set cut [bensup::rule contact]
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    foreach {layer shrink} [list $diffusion 0 locali $margin metal1 $margin] {
        set a [expr {$from + $shrink * $trim_from}]
        set b [expr {$to - $shrink * $trim_to}]
        if {$b <= $a} {
            continue
        }
        if {$horizontal} {
            bensup::paint_box $layer $a $across_1 $b $across_2
        } else {
            bensup::paint_box $layer $across_1 $a $across_2 $b
        }
    }
    # A trimmed end of metal 1 still encloses the last contact.
    set enclose [bensup::rule m1_enclose_mcon]
    set cuts_from [expr {$from + $enclose * $trim_from}]
    set cuts_to [expr {$to - $enclose * $trim_to}]
    tap_ring_cuts $contact $horizontal $cuts_from $cuts_to $mid $pitch $margin
    tap_ring_cuts mcon $horizontal $cuts_from $cuts_to $mid $pitch $margin
    if {$kind eq "p" && $vias} {
        set via [bensup::rule via1]
        set a $from
        set b $to
        set length [expr {$b - $a - 2 * $margin - 2 * [bensup::rule m1_enclose_via1_end]}]
        if {$length >= $via} {
            set count [expr {1 + ($length - $via) / $pitch}]
            set used [expr {$via + ($count - 1) * $pitch}]
            set start [expr {$a + $margin + [bensup::rule m1_enclose_via1_end] + ($length - $used) / 2 + $via / 2}]
            for {set i 0} {$i < $count} {incr i} {
                set along [expr {$start + $i * $pitch}]
                if {$horizontal} {
                    bensup::via1_cut $along $mid
                } else {
                    bensup::via1_cut $mid $along
                }
            }
        }
    }
}

# Checks a ring's parameters and returns them in internal units. Nothing is drawn.
proc tap_ring_check {{params {}}} {
    set p [dict merge [tap_ring_defaults] $params]
    if {[llength [dict get $p inner]] != 4 || [llength [dict get $p contents]] != 4} {
        error "bensup: tap_ring needs inner and contents as {x1 y1 x2 y2} in um"
    }
    foreach {key} {ring_w bus_w min_gap cut_pitch end_margin} {
        bensup::grid_units [dict get $p $key] $key
    }
    set minimum_ring [expr {[dict get $bensup::rules contact] + 2 * [dict get $bensup::rules diff_enclose_end]}]
    bensup::require_min [dict get $p ring_w] $minimum_ring "tap ring width"
    bensup::require_min [dict get $p bus_w] [dict get $bensup::rules m1_width] "VDD bus width"
    set inner {}
    set contents {}
    foreach value [dict get $p inner] {lappend inner [bensup::grid_units $value "ring inner edge"]}
    foreach value [dict get $p contents] {lappend contents [bensup::grid_units $value "ring contents edge"]}
    lassign $inner x1 y1 x2 y2
    lassign $contents c1 d1 c2 d2
    set gap [bensup::grid_units [dict get $p min_gap] min_gap]
    if {$c1 - $x1 < $gap || $d1 - $y1 < $gap || $x2 - $c2 < $gap || $y2 - $d2 < $gap} {
        error "bensup: the tap ring ([dict get $p inner]) is smaller than what it surrounds ([dict get $p contents]) with [dict get $p min_gap] um clearance"
    }
    switch -- [dict get $p strip_sides] {
        left_right { lassign [list $y1 $y2] low high }
        bottom_top { lassign [list $x1 $x2] low high }
        default { error "bensup: tap_ring strip_sides must be left_right or bottom_top, not '[dict get $p strip_sides]'" }
    }
    set strips {}
    foreach strip [dict get $p strips] {
        if {[llength $strip] != 2} {
            error "bensup: n-well strip '$strip' is not a pair of edges"
        }
        lassign $strip s1 s2
        set s1 [bensup::grid_units $s1 "n-well strip edge"]
        set s2 [bensup::grid_units $s2 "n-well strip edge"]
        if {$s1 < $low || $s2 > $high || $s2 - $s1 < [bensup::rule nwell_width]} {
            error "bensup: n-well strip $strip lies outside the ring or is narrower than the n-well rule"
        }
        lappend strips [list $s1 $s2]
    }
    set strips [lsort -integer -index 0 $strips]
    set previous ""
    foreach strip $strips {
        if {$previous ne "" && [lindex $strip 0] - [lindex $previous 1] < [tap_ring_strip_gap]} {
            error "bensup: n-well strips $previous and $strip are too close to fit P+ tap between them"
        }
        set previous $strip
    }
    return [dict create inner $inner contents $contents strips $strips \
        ring [bensup::grid_units [dict get $p ring_w] ring_w] sides [dict get $p strip_sides]]
}

proc tap_ring_strip_gap {} {
    return [expr {2 * [bensup::rule nwell_to_ptap] + [bensup::rule contact] + 2 * [bensup::rule diff_enclose_end]}]
}

# One side of the ring broken at each n-well strip: P+ between the strips, N+
# in an n-well across each strip. across_1 and across_2 are the side's edges,
# well_1 and well_2 how far the n-well reaches across, from the outside to
# the contents.
proc tap_ring_broken_side {horizontal from to across_1 across_2 well_1 well_2 strips params {vias 1}} {
    set well_enclose [bensup::rule nwell_enclose_ntap]
    set well_gap [bensup::rule nwell_to_ptap]
    set trim 0
    foreach strip $strips {
        lassign $strip s1 s2
        tap_ring_piece p $horizontal $from [expr {$s1 - $well_gap}] $across_1 $across_2 $params $trim 1 $vias
        set trim 1
        tap_ring_piece n $horizontal [expr {$s1 + $well_enclose}] [expr {$s2 - $well_enclose}] $across_1 $across_2 $params 0 0
        if {$horizontal} {
            bensup::paint_box nwell $s1 $well_1 $s2 $well_2
        } else {
            bensup::paint_box nwell $well_1 $s1 $well_2 $s2
        }
        set from [expr {$s2 + $well_gap}]
    }
    tap_ring_piece p $horizontal $from $to $across_1 $across_2 $params $trim 0 $vias
}

# A substrate ring of P+ tap, with N+ tap in an n-well wherever an n-well strip
# of the array meets the ring: strips along the rows meet the left and right
# sides, strips along the columns the bottom and top. Metal 2 runs all the way
# round and carries VSS over the N+ pieces, which take VDD on metal 1 from the array.
proc tap_ring_draw {{params {}}} {
    set p [dict merge [tap_ring_defaults] $params]
    set checked [tap_ring_check $p]
    lassign [dict get $checked inner] x1 y1 x2 y2
    lassign [dict get $checked contents] c1 d1 c2 d2
    set strips [dict get $checked strips]
    set ring [dict get $checked ring]
    set columns [expr {[dict get $checked sides] eq "bottom_top"}]

    bensup::start_cell [dict get $p name]
    set outer_x1 [expr {$x1 - $ring}]
    set outer_x2 [expr {$x2 + $ring}]
    set outer_y1 [expr {$y1 - $ring}]
    set outer_y2 [expr {$y2 + $ring}]
    set well_enclose [bensup::rule nwell_enclose_ntap]

    # SIDES WITHOUT STRIPS, WHOLE; SIDES WITH STRIPS, BROKEN AT EACH
    if {$columns} {
        tap_ring_piece p 0 $outer_y1 $outer_y2 $outer_x1 $x1 $p 0 0
        tap_ring_piece p 0 $outer_y1 $outer_y2 $x2 $outer_x2 $p 0 0
        tap_ring_broken_side 1 $x1 $x2 $outer_y1 $y1 [expr {$outer_y1 - $well_enclose}] $d1 $strips $p
        tap_ring_broken_side 1 $x1 $x2 $y2 $outer_y2 $d2 [expr {$outer_y2 + $well_enclose}] $strips $p
    } else {
        tap_ring_piece p 1 $outer_x1 $outer_x2 $outer_y1 $y1 $p 0 0
        tap_ring_piece p 1 $outer_x1 $outer_x2 $y2 $outer_y2 $p 0 0
        tap_ring_broken_side 0 $y1 $y2 $outer_x1 $x1 [expr {$outer_x1 - $well_enclose}] $c1 $strips $p
        tap_ring_broken_side 0 $y1 $y2 $x2 $outer_x2 $c2 [expr {$outer_x2 + $well_enclose}] $strips $p
    }

    # VDD BUSES OUTSIDE THE RING, JOINING THE N+ PIECES OF EACH SIDE
    if {[llength $strips] > 0} {
        set bus [bensup::grid_units [dict get $p bus_w] bus_w]
        set spacing [bensup::rule m1_spacing]
        set first [expr {[lindex $strips 0 0] + $well_enclose}]
        set last [expr {[lindex $strips end 1] - $well_enclose}]
        if {$columns} {
            set low_y2 [expr {$outer_y1 - $spacing}]
            set high_y1 [expr {$outer_y2 + $spacing}]
            bensup::paint_box metal1 $first [expr {$low_y2 - $bus}] $last $low_y2
            bensup::paint_box metal1 $first $high_y1 $last [expr {$high_y1 + $bus}]
            foreach strip $strips {
                lassign $strip s1 s2
                set a [expr {$s1 + $well_enclose}]
                set b [expr {$s2 - $well_enclose}]
                bensup::paint_box metal1 $a $low_y2 $b $outer_y1
                bensup::paint_box metal1 $a $outer_y2 $b $high_y1
            }
            bensup::label_on metal1 $first [expr {$low_y2 - $bus}] $last $low_y2 VDD
        } else {
            set left_x2 [expr {$outer_x1 - $spacing}]
            set right_x1 [expr {$outer_x2 + $spacing}]
            bensup::paint_box metal1 [expr {$left_x2 - $bus}] $first $left_x2 $last
            bensup::paint_box metal1 $right_x1 $first [expr {$right_x1 + $bus}] $last
            foreach strip $strips {
                lassign $strip s1 s2
                set a [expr {$s1 + $well_enclose}]
                set b [expr {$s2 - $well_enclose}]
                bensup::paint_box metal1 $left_x2 $a $outer_x1 $b
                bensup::paint_box metal1 $outer_x2 $a $right_x1 $b
            }
            bensup::label_on metal1 [expr {$left_x2 - $bus}] $first $left_x2 $last VDD
        }
    }

    # METAL 2 ALL ROUND
    bensup::paint_box metal2 $outer_x1 $outer_y1 $outer_x2 $y1
    bensup::paint_box metal2 $outer_x1 $y2 $outer_x2 $outer_y2
    bensup::paint_box metal2 $outer_x1 $y1 $x1 $y2
    bensup::paint_box metal2 $x2 $y1 $outer_x2 $y2
    bensup::label_on metal2 $outer_x1 $outer_y1 $outer_x2 $y1 VSS
    return [list $outer_x1 $outer_y1 $outer_x2 $outer_y2]
}

# A closed guard ring of one kind of tap round the box x1 y1 x2 y2 (its inner
# edges, internal units), with local interconnect and metal 1 all round and no
# metal 2. Returns the outer edges.
proc tap_ring_box {kind x1 y1 x2 y2 {params {}}} {
    set p [dict merge [tap_ring_defaults] $params]
    set ring [bensup::grid_units [dict get $p ring_w] ring_w]
    set margin [bensup::grid_units [dict get $p end_margin] end_margin]
    if {$margin < [bensup::rule tap_enclose_end]} {
        error "bensup: guard ring end margin [dict get $p end_margin] um leaves the corner contacts short of tap"
    }
    set outer_x1 [expr {$x1 - $ring}]
    set outer_y1 [expr {$y1 - $ring}]
    set outer_x2 [expr {$x2 + $ring}]
    set outer_y2 [expr {$y2 + $ring}]
    tap_ring_piece $kind 1 $outer_x1 $outer_x2 $outer_y1 $y1 $p 0 0 0
    tap_ring_piece $kind 1 $outer_x1 $outer_x2 $y2 $outer_y2 $p 0 0 0
    tap_ring_piece $kind 0 $y1 $y2 $outer_x1 $x1 $p 0 0 0
    tap_ring_piece $kind 0 $y1 $y2 $x2 $outer_x2 $p 0 0 0
    return [list $outer_x1 $outer_y1 $outer_x2 $outer_y2]
}
