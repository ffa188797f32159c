source [file join [file dirname [info script]] common.tcl]

# Rows of separate transistors on either side of a routing channel: PMOS above
# it, NMOS below it. Each device stands with its gate across a vertical strip
# of diffusion, so a long gate makes the row taller, not the block wider. Every
# terminal reaches its net's metal 2 track in the channel on a metal 1 column
# of its own, and a terminal on the row's rail goes up to the rail instead.
# No two devices share an x, so the columns of the two rows never meet.

namespace eval rows {
    # distances in um from the rules in common.tcl, named by what they space
    variable dims [dict create \
        column_to_diff 0.30 \
        diff_to_gate_column 0.32 \
        track_pitch 0.45 \
        row_gap 0.20 \
        cut_pitch 0.34 \
        mcon_pitch 0.36 \
        track_edge 0.33 \
        tap_gap 0.30 \
        tap_height 0.41 \
        rail_height 0.48 \
        rail_via_pitch 0.80 \
        tap_column_w 0.41 \
        tap_lead 0.20 \
        tall_device 10.0 \
        tap_every 10.0 \
        block_margin 0.30]
}

proc rows::u {key} {
    variable dims
    return [bensup::grid_units [dict get $dims $key] $key]
}

# DEVICES

# Checks one device of the list: inst type d g s b w l, type n or p.
proc rows::check_device {device} {
    foreach key {inst type d g s b w l} {
        if {![dict exists $device $key]} {
            error "rows: device '[dict get [dict merge {inst ?} $device] inst]' has no $key"
        }
    }
    if {[dict get $device type] ni {n p}} {
        error "rows: device [dict get $device inst] is of type '[dict get $device type]', not n or p"
    }
    bensup::check_device [dict get $device w] [dict get $device l] [dict get $device inst]
}

# Height of a standing device's diffusion above its bottom edge.
proc rows::device_height {length} {
    set cut [bensup::rule contact]
    set end [bensup::rule diff_enclose_end]
    set gap [bensup::rule contact_to_gate]
    return [expr {2 * ($end + $cut + $gap) + $length}]
}

# Width of a device's footprint from its left column to beyond its gate column.
proc rows::device_span {width} {
    set half [expr {[bensup::track_width] / 2}]
    return [expr {$half + [rows::u column_to_diff] + $width + [rows::u diff_to_gate_column] + $half + [bensup::rule m1_spacing]}]
}

# A row of contacts across a diffusion from x1 to x2 with its bottom at y.
# Returns the x of the first cut's left edge and of the last cut's right edge.
proc rows::cut_row {layer x1 x2 y} {
    set cut [bensup::rule contact]
    set span [expr {$x2 - $x1 - 2 * [bensup::rule diff_enclose]}]
    set pitch [rows::u cut_pitch]
    if {$span < $cut} {
        error "rows: no room for a $layer contact between $x1 and $x2"
    }
    set count [expr {1 + ($span - $cut) / $pitch}]
    set used [expr {$cut + ($count - 1) * $pitch}]
    set first [expr {$x1 + [bensup::rule diff_enclose] + ($span - $used) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$first + $i * $pitch}]
        bensup::paint_box $layer $left $y [expr {$left + $cut}] [expr {$y + $cut}]
    }
    return [list $first [expr {$first + $used}]]
}

# Metal 1 over a contact row: mcon cuts inside the contacts' own extent, so the
# strip stays clear of the columns beside the device. Returns the strip.
proc rows::strip {c1 c2 y} {
    set cut [bensup::rule mcon]
    set pitch [rows::u mcon_pitch]
    set count [expr {1 + ($c2 - $c1 - $cut) / $pitch}]
    set used [expr {$cut + ($count - 1) * $pitch}]
    set first [expr {$c1 + ($c2 - $c1 - $used) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$first + $i * $pitch}]
        bensup::paint_box mcon $left $y [expr {$left + $cut}] [expr {$y + $cut}]
    }
    set side [bensup::rule m1_enclose_mcon]
    set end [bensup::rule m1_enclose_mcon_end]
    set strip [list [expr {$first - $end}] [expr {$y - $side}] [expr {$first + $used + $end}] [expr {$y + $cut + $side}]]
    bensup::paint_box metal1 {*}$strip
    return $strip
}

# A box given by distances a and b from the channel edge at base, upward for
# dir 1 and downward for dir -1.
proc rows::box {layer x1 a x2 b base dir} {
    set y1 [expr {$base + $dir * $a}]
    set y2 [expr {$base + $dir * $b}]
    bensup::paint_box $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Draws one standing device with its left column at x0 + half a track. The
# terminal on the rail, if any, is put at the far end. Returns the columns as
# a list of {net x from to}: to is a distance from base, the stub's far end,
# and the caller runs each stub to its track, or to the rail when to is "rail".
proc rows::draw_device {device x0 base dir rail} {
    set type [dict get $device type]
    set w [bensup::grid_units [dict get $device w] w]
    set l [bensup::grid_units [dict get $device l] l]
    set near [dict get $device d]
    set far [dict get $device s]
    if {$near eq $rail && $far ne $rail} {
        lassign [list $far $near] near far
    }
    set gate [dict get $device g]
    set half [expr {[bensup::track_width] / 2}]
    set cut [bensup::rule contact]
    set end [bensup::rule diff_enclose_end]

    set x_left [expr {$x0 + $half}]
    set d1 [expr {$x_left + [rows::u column_to_diff]}]
    set d2 [expr {$d1 + $w}]
    set x_mid [expr {$d1 + $w / 2}]
    set x_gate [expr {$d2 + [rows::u diff_to_gate_column]}]

    set bottom [rows::u row_gap]
    set height [device_height $l]
    set g1 [expr {$bottom + $end + $cut + [bensup::rule contact_to_gate]}]
    set g2 [expr {$g1 + $l}]
    set top_cut [expr {$g2 + [bensup::rule contact_to_gate]}]

    if {$type eq "p"} {
        set diffusion pdiff
        set contact pdiffc
    } else {
        set diffusion ndiff
        set contact ndiffc
    }
    box $diffusion $d1 $bottom $d2 [expr {$bottom + $height}] $base $dir
    box poly [expr {$d1 - [bensup::rule poly_endcap]}] $g1 $x_gate $g2 $base $dir

    # CONTACT ROWS, DRAWN UPRIGHT AND MAPPED
    set columns {}
    foreach {net at} [list $near [expr {$bottom + $end}] $far [expr {$top_cut}]] {
        set y [expr {$dir > 0 ? $base + $at : $base - $at - $cut}]
        lassign [cut_row $contact $d1 $d2 $y] c1 c2
        set li_end [bensup::rule li_enclose_end]
        bensup::paint_box locali [expr {$c1 - $li_end}] $y [expr {$c2 + $li_end}] [expr {$y + $cut}]
        lassign [strip $c1 $c2 $y] s1 sy1 s2 sy2
        set strip_near [expr {$dir > 0 ? $sy1 - $base : $base - $sy2}]
        set strip_far [expr {$dir > 0 ? $sy2 - $base : $base - $sy1}]
        if {$net eq $rail} {
            # rail: the far row straight up, the near row up the left column
            if {$at == $top_cut} {
                lappend columns [list $net $x_mid $strip_near rail]
            } else {
                bensup::paint_box metal1 [expr {$x_left - $half}] [expr {min($sy1, $sy2)}] $s2 [expr {max($sy1, $sy2)}]
                lappend columns [list $net $x_left $strip_near rail]
            }
        } elseif {$at == $top_cut} {
            bensup::paint_box metal1 [expr {$x_left - $half}] $sy1 $s2 $sy2
            lappend columns [list $net $x_left $strip_far down]
        } else {
            lappend columns [list $net $x_mid $strip_far down]
        }
    }

    # GATE CONTACT RIGHT OF THE DIFFUSION, LOW ON A LONG GATE
    set pad_half [expr {$cut / 2 + [bensup::rule poly_enclose_end]}]
    set pad [expr {$l < 2 * $pad_half ? ($g1 + $g2) / 2 : $g1 + $pad_half}]
    set pad_y [expr {$base + $dir * $pad}]
    bensup::poly_contact $x_gate $pad_y
    bensup::mcon_cut $x_gate $pad_y
    set reach [expr {[bensup::rule mcon] / 2 + [bensup::rule m1_enclose_mcon_end]}]
    set pad_side [expr {[bensup::rule mcon] / 2 + [bensup::rule m1_enclose_mcon]}]
    bensup::paint_box metal1 [expr {$x_gate - $pad_side}] [expr {$pad_y - $reach}] [expr {$x_gate + $pad_side}] [expr {$pad_y + $reach}]
    lappend columns [list $gate $x_gate [expr {$pad + $reach}] [expr {$gate eq $rail ? "rail" : "down"}]]
    # a rail-bound gate goes up from the pad's lower edge, a tracked one down from its upper
    if {$gate eq $rail} {
        lset columns end 2 [expr {$pad - $reach}]
    }
    return [list $columns [expr {$bottom + $height}]]
}

# A column of tap beside tall devices, from the row's foot up into the rail's
# tap strip, under a metal 1 strip that runs into the rail.
proc rows::tap_column {x0 base dir at top type} {
    set half [expr {[rows::u tap_column_w] / 2}]
    set x [expr {$x0 + $half}]
    set tap [expr {$type eq "p" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    set a [rows::u row_gap]
    box $tap [expr {$x - $half}] $a [expr {$x + $half}] $top $base $dir
    set cut [bensup::rule contact]
    set pitch [rows::u cut_pitch]
    set margin [bensup::rule tap_enclose_end]
    set mcon_pitch [rows::u mcon_pitch]
    set count [expr {1 + ($at - $a - 2 * $margin - $cut) / $mcon_pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$a + $margin + $i * $mcon_pitch}]
        box $cont [expr {$x - $cut / 2}] $y [expr {$x + $cut / 2}] [expr {$y + $cut}] $base $dir
        box mcon [expr {$x - $cut / 2}] $y [expr {$x + $cut / 2}] [expr {$y + $cut}] $base $dir
    }
    box locali [expr {$x - $cut / 2}] [expr {$a + $margin - [bensup::rule li_enclose_end]}] [expr {$x + $cut / 2}] $top $base $dir
    set side [expr {$cut / 2 + [bensup::rule m1_enclose_mcon]}]
    box metal1 [expr {$x - $side}] [expr {$a + $margin - [bensup::rule m1_enclose_mcon_end]}] [expr {$x + $side}] $top $base $dir
    return [expr {2 * $half + [bensup::rule diff_spacing]}]
}

# The rail of a row: a strip of tap with contacts, metal 1 over it and metal 2
# over that, joined by vias. at is the tap's near edge from base. Returns the
# rail's metal extent as distances from base.
proc rows::rail {x1 x2 at base dir type} {
    set tap [expr {$type eq "p" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    set height [rows::u tap_height]
    set margin [rows::u block_margin]
    box $tap [expr {$x1 + $margin}] $at [expr {$x2 - $margin}] [expr {$at + $height}] $base $dir
    set mid [expr {$at + $height / 2}]
    set cut [bensup::rule contact]
    set pitch [rows::u cut_pitch]
    set count [expr {1 + ($x2 - $x1 - 2 * $margin - 2 * [bensup::rule tap_enclose_end] - $cut) / $pitch}]
    set first [expr {$x1 + $margin + [bensup::rule tap_enclose_end]}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$first + $i * $pitch}]
        box $cont $left [expr {$mid - $cut / 2}] [expr {$left + $cut}] [expr {$mid + $cut / 2}] $base $dir
    }
    set mcon_pitch [rows::u mcon_pitch]
    set mcons [expr {1 + ($x2 - $x1 - 2 * $margin - 2 * [bensup::rule tap_enclose_end] - $cut) / $mcon_pitch}]
    for {set i 0} {$i < $mcons} {incr i} {
        set left [expr {$first + $i * $mcon_pitch}]
        box mcon $left [expr {$mid - $cut / 2}] [expr {$left + $cut}] [expr {$mid + $cut / 2}] $base $dir
    }
    set li_end [bensup::rule li_enclose_end]
    set last [expr {max($first + ($count - 1) * $pitch, $first + ($mcons - 1) * $mcon_pitch) + $cut}]
    box locali [expr {$first - $li_end}] [expr {$mid - $cut / 2}] [expr {$last + $li_end}] [expr {$mid + $cut / 2}] $base $dir

    set rail_half [expr {[rows::u rail_height] / 2}]
    box metal1 $x1 [expr {$mid - $rail_half}] $x2 [expr {$mid + $rail_half}] $base $dir
    box metal2 $x1 [expr {$mid - $rail_half}] $x2 [expr {$mid + $rail_half}] $base $dir
    set via [bensup::rule via1]
    set via_pitch [rows::u rail_via_pitch]
    set count [expr {1 + ($x2 - $x1 - 2 * $margin - $via) / $via_pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x1 + $margin + $i * $via_pitch}]
        box via1 $left [expr {$mid - $via / 2}] [expr {$left + $via}] [expr {$mid + $via / 2}] $base $dir
    }
    return [list [expr {$mid - $rail_half}] [expr {$mid + $rail_half}]]
}

# Draws the devices of the places list, the PMOS row on y 0 and the NMOS row
# hanging from -channel. Returns each device's columns with its type first.
proc rows::draw_places {places channel p_rail n_rail} {
    set stubs {}
    foreach place $places {
        lassign $place kind x0 item
        if {$kind ne "device"} {
            continue
        }
        set type [dict get $item type]
        set dir [expr {$type eq "p" ? 1 : -1}]
        set base [expr {$type eq "p" ? 0 : -$channel}]
        set rail [expr {$type eq "p" ? $p_rail : $n_rail}]
        lappend stubs [list $type {*}[lindex [draw_device $item $x0 $base $dir $rail] 0]]
    }
    return $stubs
}

# TRACKS

# Assigns tracks: ports first, each on a track of its own across the block,
# then the other nets by the left-edge rule. spans is a dict of net to
# {x1 x2}, the metal 2 extent each needs. A guarded port gets an empty track on
# each side. Returns a dict of net to track index.
proc rows::assign_tracks {spans ports width {guarded {}}} {
    set tracks [dict create]
    set index 0
    set free 1
    foreach net $ports {
        set guard [expr {$net in $guarded}]
        if {$guard && !$free} {
            incr index
        }
        dict set tracks $net $index
        incr index
        set free 0
        if {$guard} {
            incr index
            set free 1
        }
    }
    set others {}
    dict for {net span} $spans {
        if {$net ni $ports} {
            lappend others [list $net {*}$span]
        }
    }
    set ends {}
    set spacing [bensup::rule m2_spacing]
    foreach item [lsort -integer -index 1 $others] {
        lassign $item net x1 x2
        set placed 0
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {$x1 >= [lindex $ends $k] + $spacing} {
                dict set tracks $net [expr {$index + $k}]
                lset ends $k $x2
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set tracks $net [expr {$index + [llength $ends]}]
            lappend ends $x2
        }
    }
    return $tracks
}

# BLOCK

# Draws a block of devices as the cell name. params: devices (dicts as in
# check_device, in order from left to right, each at least at its optional
# at, internal units), ports (nets given a track across the block and a
# label), guarded (optional ports with an empty track on each side), min_width,
# reach (optional dict of net to the x where the level above takes
# it: the track runs there and is labelled), p_rail and n_rail (nets of the
# PMOS and NMOS rails and wells), outdir. Returns a dict with width, the channel's top at
# y 0, the track centre of every net, and the rails' extents.
proc rows_block {name params} {
    set devices [dict get $params devices]
    set ports [dict get $params ports]
    set p_rail [dict get $params p_rail]
    set n_rail [dict get $params n_rail]
    set has {n 0 p 0}
    foreach device $devices {
        rows::check_device $device
        set type [dict get $device type]
        dict incr has $type
        set rail [expr {$type eq "p" ? $p_rail : $n_rail}]
        if {[dict get $device b] ne $rail} {
            error "rows: $name: body of [dict get $device inst] is [dict get $device b], not the row's rail $rail"
        }
    }

    set half [expr {[bensup::track_width] / 2}]
    set pitch [rows::u track_pitch]

    # HEIGHT OF EACH ROW AND PLACES ALONG THE ROW
    # In a row taller than a device may stand from its rail's taps, a tap
    # column goes beside every tall device, and before any device whose far
    # end would be more than tap_every from the last tap column.
    set tall [rows::u tall_device]
    set every [rows::u tap_every]
    set row_top {n 0 p 0}
    foreach device $devices {
        set type [dict get $device type]
        set height [expr {[rows::u row_gap] + [rows::device_height [bensup::grid_units [dict get $device l] l]]}]
        dict set row_top $type [expr {max([dict get $row_top $type], $height)}]
    }
    set places {}
    set last_tap [dict create n "" p ""]
    set x [rows::u block_margin]
    foreach device $devices {
        set type [dict get $device type]
        set height [expr {[rows::u row_gap] + [rows::device_height [bensup::grid_units [dict get $device l] l]]}]
        if {[dict exists $device at]} {
            set x [expr {max($x, [dict get $device at])}]
        }
        set last [dict get $last_tap $type]
        set span [rows::device_span [bensup::grid_units [dict get $device w] w]]
        if {$height > $tall || ([dict get $row_top $type] > $tall && ($last eq "" || $x + $span - $last > $every))} {
            lappend places [list tap [expr {$x + [rows::u tap_lead]}] $type]
            dict set last_tap $type $x
            set x [expr {$x + [rows::u tap_lead] + [rows::u tap_column_w] + [bensup::rule diff_spacing]}]
        }
        lappend places [list device $x $device]
        set x [expr {$x + $span}]
    }

    # nets of the other rail that a row needs get a column at the block's end
    set crossing {}
    foreach device $devices {
        set type [dict get $device type]
        set own [expr {$type eq "p" ? $p_rail : $n_rail}]
        set other [expr {$type eq "p" ? $n_rail : $p_rail}]
        if {$own eq $other} {
            continue
        }
        foreach key {d g s} {
            if {[dict get $device $key] eq $other && [dict get $has [expr {$type eq "p" ? "n" : "p"}]] == 0} {
                error "rows: $name: [dict get $device inst] needs $other, which no row of this block carries"
            }
            if {[dict get $device $key] eq $other && $other ni $crossing} {
                lappend crossing $other
            }
        }
    }
    set cross_x {}
    foreach net $crossing {
        dict set cross_x $net [expr {$x + $half}]
        set x [expr {$x + [bensup::track_width] + [bensup::rule m1_spacing]}]
    }
    set width [expr {$x + [rows::u block_margin]}]
    if {[dict exists $params min_width]} {
        set width [expr {max($width, [dict get $params min_width])}]
    }

    # DEVICES, DRAWN ONCE IN A SCRATCH CELL TO LEARN THEIR COLUMNS
    # The NMOS row hangs from the channel's bottom, whose depth depends on the
    # track count, so the devices are drawn again once the tracks are known.
    bensup::start_cell rows_scratch
    set stubs [rows::draw_places $places 0 $p_rail $n_rail]
    bensup::start_cell $name
    # stubs: {type {net x from to} ...}; tracks from every stub bound down
    set spans [dict create]
    foreach net $ports {
        dict set spans $net [list 0 $width]
    }
    set reach [bensup::via_reach]
    set seen [dict create]
    # nets that the level above reaches at given x: labelled, and their tracks run there
    set reaches [expr {[dict exists $params reach] ? [dict get $params reach] : {}}]
    dict for {net xs} $reaches {
        dict set seen $net 2
        foreach cx $xs {
            if {$cx - $reach < 0 || $cx + $reach > $width} {
                error "rows: $name: $net is reached at $cx, outside the block's width $width"
            }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $cx - $reach)}] [expr {max($b, $cx + $reach)}]]
            } else {
                dict set spans $net [list [expr {$cx - $reach}] [expr {$cx + $reach}]]
            }
        }
    }
    foreach entry $stubs {
        foreach column [lrange $entry 1 end] {
            lassign $column net cx from to
            if {$to ne "down"} {
                continue
            }
            dict incr seen $net
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $cx - $reach)}] [expr {max($b, $cx + $reach)}]]
            } else {
                dict set spans $net [list [expr {$cx - $reach}] [expr {$cx + $reach}]]
            }
        }
    }
    dict for {net cx} $cross_x {
        dict incr seen $net
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $cx - $reach)}] [expr {max($b, $cx + $reach)}]]
    }
    dict for {net count} $seen {
        if {$count < 2 && $net ni $ports} {
            error "rows: $name: net $net has one terminal in the block and is not a port"
        }
    }
    set guarded [expr {[dict exists $params guarded] ? [dict get $params guarded] : {}}]
    set tracks [rows::assign_tracks $spans $ports $width $guarded]
    set count 0
    dict for {net index} $tracks {
        set count [expr {max($count, $index + 1)}]
    }
    set edge [rows::u track_edge]
    set channel [expr {2 * $edge + max(0, $count - 1) * $pitch}]
    set track_y [dict create]
    dict for {net index} $tracks {
        dict set track_y $net [expr {-$edge - $index * $pitch}]
    }
    set stubs [rows::draw_places $places $channel $p_rail $n_rail]

    # TAP COLUMNS AND RAILS
    set rails [dict create]
    foreach type {p n} {
        if {![dict get $has $type]} {
            continue
        }
        set dir [expr {$type eq "p" ? 1 : -1}]
        set base [expr {$type eq "p" ? 0 : -$channel}]
        set at [expr {[dict get $row_top $type] + [rows::u tap_gap]}]
        foreach place $places {
            lassign $place kind x0 item
            if {$kind eq "tap" && $item eq $type} {
                rows::tap_column $x0 $base $dir $at [expr {$at + [rows::u tap_height]}] $type
            }
        }
        lassign [rows::rail 0 $width $at $base $dir $type] r1 r2
        set y1 [expr {$base + $dir * $r1}]
        set y2 [expr {$base + $dir * $r2}]
        dict set rails $type [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        dict set rails ${type}_at $at
    }
    if {[dict get $has p]} {
        set well_top [expr {[dict get $rails p_at] + [rows::u tap_height] + [bensup::rule nwell_enclose_ntap]}]
        bensup::paint_box nwell 0 [expr {[rows::u row_gap] - [bensup::rule nwell_enclose_pdiff]}] $width $well_top
    }

    # STUBS: DOWN OR UP TO THE TRACK, UP TO THE RAIL
    foreach entry $stubs {
        set type [lindex $entry 0]
        set dir [expr {$type eq "p" ? 1 : -1}]
        set base [expr {$type eq "p" ? 0 : -$channel}]
        foreach column [lrange $entry 1 end] {
            lassign $column net cx from to
            set from_y [expr {$base + $dir * $from}]
            if {$to eq "rail"} {
                lassign [dict get $rails $type] r1 r2
                set to_y [expr {$dir > 0 ? $r1 + $half : $r2 - $half}]
                bensup::vwire metal1 $cx $from_y $to_y
            } else {
                set ty [dict get $track_y $net]
                bensup::vwire metal1 $cx $from_y [expr {$ty - $dir * $reach}]
                bensup::via1_cut $cx $ty
            }
        }
    }
    dict for {net cx} $cross_x {
        set type [expr {$net eq $p_rail ? "p" : "n"}]
        lassign [dict get $rails $type] r1 r2
        set ty [dict get $track_y $net]
        bensup::vwire metal1 $cx [expr {$type eq "p" ? $ty - $reach : $ty + $reach}] \
            [expr {$type eq "p" ? $r1 + $half : $r2 - $half}]
        bensup::via1_cut $cx $ty
    }

    # TRACKS AND LABELS
    dict for {net span} $spans {
        lassign $span a b
        set ty [dict get $track_y $net]
        bensup::paint_box metal2 $a [expr {$ty - $half}] $b [expr {$ty + $half}]
        if {$net in $ports || [dict exists $reaches $net]} {
            # Magic takes no "/" in a label; an inner net of the schematic is named with "_"
            bensup::label_on metal2 $a [expr {$ty - $half}] $b [expr {$ty + $half}] [string map {/ _} $net]
        }
    }
    foreach type {p n} {
        if {[dict exists $rails $type]} {
            set net [expr {$type eq "p" ? $p_rail : $n_rail}]
            bensup::label_on metal2 0 [lindex [dict get $rails $type] 0] $width [lindex [dict get $rails $type] 1] [string map {/ _} $net]
        }
    }
    bensup::save_cell $name [dict get $params outdir]
    return [dict create width $width tracks $track_y rails $rails channel $channel rail_nets [dict create p $p_rail n $n_rail]]
}
