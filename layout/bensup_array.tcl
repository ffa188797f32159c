source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] .. tools tile.tcl]

namespace eval barray {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The array core with its periphery below it, block by block from the top:
# column tops (precharge from VDDA, then the bitline clamps), the wordline
# drivers in two blocks of eight, the release sequencer with the drivers'
# shared foot, and the supply switch.
# The devices come from the schematic. Blocks meet on metal 3 columns, and the
# wordlines climb the array's left side on metal 3 in a staircase, so that no
# two cross.
proc bensup_array_defaults {} {
    return [dict create \
        name bensup_array \
        schematic [file join $::barray::root cells bensup_array.spice] \
        well_gap 1.5 \
        wells_x 82.0 \
        switch_width 120.0 \
        tops_well_top -1.20 \
        bundle_x -2.00 \
        line_pitch 0.70 \
        driver_x -14.5 \
        wl_via_x 1.20 \
        wl_stack_x 1.75 \
        bl_via_y 0.50 \
        supply_lines 3 \
        guarded {XSW/A XSW/B XSW/T}]
}


proc barray::um {value} {
    return [bensup::grid_units $value "bensup_array dimension"]
}

# Metal 3 between two points of one x, 0.34 um wide.
proc barray::line {x y1 y2} {
    set half [um 0.17]
    bensup::paint_box metal3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc barray::hline {y x1 x2} {
    set half [um 0.17]
    bensup::paint_box metal3 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Via 2 from a metal 2 track or rail to metal 3, with the metal 2 pad it needs.
proc barray::via2 {x y} {
    set half [um 0.14]
    set along [um 0.185]
    bensup::paint_box metal2 [expr {$x - $along}] [expr {$y - $half}] [expr {$x + $along}] [expr {$y + $half}]
    bensup::paint_box via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set pad [um 0.17]
    bensup::paint_box metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

# Picks the first x from start, stepping right, at least pitch from every
# x in used and inside every range of ranges. Returns it and adds it to used.
proc barray::slot {usedvar start ranges pitch} {
    upvar $usedvar used
    set x $start
    while 1 {
        set inside 1
        foreach range $ranges {
            lassign $range a b
            if {$x < $a + $pitch || $x > $b - $pitch} {
                set inside 0
            }
        }
        set clear 1
        foreach other $used {
            if {abs($x - $other) < $pitch} {
                set clear 0
                break
            }
        }
        if {$clear && $inside} {
            lappend used $x
            return $x
        }
        incr x [um 0.05]
        foreach range $ranges {
            if {$x > [lindex $range 1]} {
                error "bensup_array: no free metal 3 column from $start in $ranges"
            }
        }
    }
}

proc barray::devices_of {devices pattern {type ""}} {
    set picked {}
    foreach device $devices {
        if {[string match $pattern [dict get $device inst]] && ($type eq "" || [dict get $device type] eq $type)} {
            lappend picked $device
        }
    }
    return $picked
}

# Where a net's track, or a rail's middle, is in the top cell.
proc barray::track_y {placed block net} {
    set info [dict get $placed $block]
    return [expr {[dict get $info y0] + [dict get $info tracks $net]}]
}

proc barray::rail_y {placed block type} {
    set info [dict get $placed $block]
    lassign [dict get $info rails $type] a b
    return [expr {[dict get $info y0] + ($a + $b) / 2}]
}

# Every net of a block's devices.
proc barray::block_nets {params} {
    set nets {}
    foreach device [dict get $params devices] {
        foreach key {d g s} {
            set net [dict get $device $key]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Splits the blocks that hold a net, top first, into groups that one metal 3
# column can join: a block that shares no x with the group so far starts a
# new group with the nearest block above it that it overlaps.
proc barray::groups {placed chain} {
    set ordered [lsort -command [list barray::higher $placed] $chain]
    set groups {}
    set group [list [lindex $ordered 0]]
    set done [list [lindex $ordered 0]]
    foreach block [lrange $ordered 1 end] {
        set ranges [lmap name [concat $group $block] {range $placed $name}]
        if {![catch {overlap $ranges}]} {
            lappend group $block
        } else {
            lappend groups $group
            set partner ""
            foreach name [lreverse $done] {
                if {![catch {overlap [list [range $placed $name] [range $placed $block]]}]} {
                    set partner $name
                    break
                }
            }
            if {$partner eq ""} {
                error "bensup_array: block $block shares no x range with any block above it"
            }
            set group [list $partner $block]
        }
        lappend done $block
    }
    lappend groups $group
    return $groups
}

proc barray::higher {placed a b} {
    set ya [dict get $placed $a y0]
    set yb [dict get $placed $b y0]
    return [expr {$ya > $yb ? -1 : ($ya < $yb ? 1 : [string compare $a $b])}]
}

# A metal 3 column at x through the net's track or rail in every block of
# group, and through the y of extra, with a via at each. Returns the y of the vias.
proc barray::column {placed group net x {extra {}}} {
    set ys {}
    foreach block $group {
        lappend ys [net_y $placed $block $net]
    }
    lappend ys {*}$extra
    foreach y $ys {
        via2 $x $y
    }
    line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    return $ys
}

# The x range common to every range given.
proc barray::overlap {ranges} {
    set lo [tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 0}]]
    set hi [tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 1}]]
    if {$hi <= $lo} {
        error "bensup_array: blocks $ranges share no x range for a metal 3 column"
    }
    return [list $lo $hi]
}

# Where a net is in a block: its rail's middle if it is the block's rail,
# else its track.
proc barray::net_y {placed block net} {
    set info [dict get $placed $block]
    foreach type {p n} {
        if {[dict get $info rail_nets $type] eq $net && [dict exists $info rails $type]} {
            return [rail_y $placed $block $type]
        }
    }
    return [track_y $placed $block $net]
}

proc barray::range {placed block} {
    set info [dict get $placed $block]
    return [list [dict get $info x0] [expr {[dict get $info x0] + [dict get $info width]}]]
}

proc bensup_array_draw {{params {}}} {
    set p [dict merge [bensup_array_defaults] $params]
    set outdir [dict get $p outdir]
    set pitch_m3 [barray::um [dict get $p line_pitch]]

    # DEVICES FROM THE SCHEMATIC
    set subckts [netlist::load [dict get $p schematic]]
    lassign [netlist::flatten $subckts bensup_array array_core] devices kept
    if {[llength $kept] != 1} {
        error "bensup_array: the schematic holds [llength $kept] array cores, not one"
    }
    set ports [dict get $subckts bensup_array ports]

    # ARRAY GEOMETRY, AS THE TILER DREW IT
    lassign [tile_check [dict create name array_core]] tp frame straps
    set width [dict get $frame width]
    set bl_x [dict get $frame n_x]
    set bitlines [dict create]
    for {set column 0} {$column < 16} {incr column} {
        lassign [tile_point $frame 0 [expr {$column + 1}] $bl_x 0] left
        lassign [tile_point $frame 0 [expr {$column + 1}] [bensup::mirror_x $frame $bl_x] 0] right
        dict set bitlines BL$column $left
        dict set bitlines BLB$column $right
    }
    # the live wordlines and the dummy rows' WLDB and WLDT, by grid row
    set grid_rows WLDB
    for {set row 0} {$row < 16} {incr row} {
        lappend grid_rows WL$row
    }
    lappend grid_rows WLDT
    set wordlines [dict create]
    foreach net $grid_rows {
        set grid_row [lsearch $grid_rows $net]
        dict set wordlines $net [expr {[tile_row_y $frame $grid_row $straps 0] + [dict get $frame mid]}]
    }

    # BLOCKS
    set tops_p {}
    set tops_n {}
    for {set column 0} {$column < 16} {incr column} {
        set left [expr {[dict get $bitlines BL$column] < [dict get $bitlines BLB$column]}]
        set order [expr {$left ? {XP1 XE XP2} : {XP2 XE XP1}}]
        set at [expr {($column + 1) * $width}]
        foreach inst $order {
            set device [lindex [barray::devices_of $devices XT$column/$inst] 0]
            lappend tops_p [dict merge $device [dict create at $at]]
            set at 0
        }
        foreach {inst net} {XC1 BL XC2 BLB} {
            set device [lindex [barray::devices_of $devices XT$column/$inst] 0]
            set at [expr {[dict get $bitlines $net$column] - [barray::um 0.6]}]
            lappend tops_n [dict merge $device [dict create at $at]]
        }
    }
    set bl_reach [dict create]
    dict for {net x} $bitlines {
        dict set bl_reach $net [list $x]
    }
    set driver_x [barray::um [dict get $p driver_x]]
    set bundle [dict create]
    foreach net $grid_rows {
        dict set bundle $net [expr {[barray::um [dict get $p bundle_x]] - [lsearch $grid_rows $net] * $pitch_m3}]
    }
    set driver_block [dict create WLDB drivers_a WLDT drivers_b]
    for {set row 0} {$row < 16} {incr row} {
        dict set driver_block WL$row [expr {$row < 8 ? "drivers_a" : "drivers_b"}]
    }
    set blocks {}
    lappend blocks [list tops_p 0 [dict create devices $tops_p reach $bl_reach p_rail VDDA n_rail VSS] 0]
    lappend blocks [list tops_n 0 [dict create devices $tops_n reach $bl_reach p_rail VDD n_rail VSS] 0]
    foreach {name first dummy} {drivers_a 0 DB drivers_b 8 DT} {
        set list [barray::devices_of $devices XW$dummy/*]
        set reach [dict create WL$dummy [list [expr {[dict get $bundle WL$dummy] - $driver_x}]]]
        for {set row $first} {$row < $first + 8} {incr row} {
            lappend list {*}[barray::devices_of $devices XW$row/*]
            dict set reach WL$row [list [expr {[dict get $bundle WL$row] - $driver_x}]]
        }
        lappend blocks [list $name $driver_x [dict create devices $list reach $reach p_rail VDD n_rail VSS] 0]
    }
    lappend blocks [list sequencer $driver_x [dict create \
        devices [concat [barray::devices_of $devices XSEQ/*] [barray::devices_of $devices XWF] [barray::devices_of $devices XWP]] \
        p_rail VDD n_rail VSS] 0]
    # The switch in two blocks of one width, wide enough for the blocks below
    # them to meet them on metal 3. Its capacitors in n-wells
    # on their own nets go in blocks of their own, beside each other below it
    # and right of the bitlines. metal 3 columns.
    set wells {}
    set main {}
    foreach device [barray::devices_of $devices XSW/*] {
        set body [dict get $device b]
        if {[dict get $device type] eq "p" && $body ne "VDD"} {
            dict lappend wells $body $device
        } else {
            lappend main $device
        }
    }
    set total 0
    foreach device $main {
        incr total [rows::device_span [bensup::grid_units [dict get $device w] w]]
    }
    set sum 0
    set halves {{} {}}
    foreach device $main {
        set half [expr {2 * $sum < $total ? 0 : 1}]
        lset halves $half [concat [lindex $halves $half] [list $device]]
        incr sum [rows::device_span [bensup::grid_units [dict get $device w] w]]
    }
    foreach name {switch_a switch_b} half $halves {
        lappend blocks [list $name $driver_x [dict create devices $half p_rail VDD n_rail VSS \
            min_width [barray::um [dict get $p switch_width]]] 0]
    }
    set beside 0
    foreach body [lsort [dict keys $wells]] {
        set name switch_well_[string tolower [string map {/ _} $body]]
        lappend blocks [list $name [barray::um [dict get $p wells_x]] \
            [dict create devices [dict get $wells $body] p_rail $body n_rail VSS] $beside]
        set beside 1
    }

    # PORTS: A NET IN MORE THAN ONE BLOCK, OR AN INPUT, IS A PORT OF EACH
    # BLOCK THAT HOLDS IT, UNLESS IT IS THAT BLOCK'S RAIL OR REACHED
    set holders [dict create]
    foreach block $blocks {
        lassign $block name x0 block_params
        foreach net [barray::block_nets $block_params] {
            dict lappend holders $net $name
        }
    }
    set blocks [lmap block $blocks {
        lassign $block name x0 block_params beside
        set own {}
        foreach net [barray::block_nets $block_params] {
            if {$net in {VDD VSS} || $net in [list [dict get $block_params p_rail] [dict get $block_params n_rail]]
                || ([dict exists $block_params reach] && [dict exists [dict get $block_params reach] $net])} {
                continue
            }
            if {[llength [dict get $holders $net]] > 1 || $net in $ports} {
                lappend own $net
            }
        }
        # The reference's bias nets and READY's timing node go first, each
        # between empty tracks. Beside VDDA (29 fF) and CI (28 fF), A and B took
        # kicks of up to 150 mV at a power-down, which the reference was still
        # settling from at the next power-up, and VDDA's own rise pulled A up.
        set guarded [lmap net [dict get $p guarded] {expr {$net in $own ? $net : [continue]}}]
        set own [concat $guarded [lsort [lmap net $own {expr {$net in $guarded ? [continue] : $net}}]]]
        list $name $x0 [dict merge $block_params [dict create ports $own guarded $guarded]] $beside
    }]

    set count 0
    foreach block $blocks {
        incr count [llength [dict get [lindex $block 2] devices]]
    }
    if {$count != [llength $devices]} {
        error "bensup_array: the blocks hold $count devices of the schematic's [llength $devices]"
    }

    # DRAW EACH BLOCK AND STACK THEM
    # A block placed beside the one before it shares its tier, its top level
    # with the tier's top, a well gap to the right of it.
    set well_enclose [bensup::rule nwell_enclose_ntap]
    set well_gap [barray::um [dict get $p well_gap]]
    set placed [dict create]
    set tier_top ""
    set tier_bottom ""
    set right 0
    foreach block $blocks {
        lassign $block name x0 block_params beside
        set info [rows_block $name [dict merge $block_params [dict create outdir $outdir]]]
        set rails [dict get $info rails]
        set top [expr {[dict exists $rails p] ? [dict get $rails p_at] + [rows::u tap_height] + $well_enclose : 0}]
        set bottom [expr {[dict exists $rails n] ? [lindex [dict get $rails n] 0] : -[dict get $info channel]}]
        if {$beside eq "1"} {
            set x0 [expr {$right + $well_gap}]
            set y0 [expr {$tier_top - $top}]
            set tier_bottom [expr {min($tier_bottom, $y0 + $bottom)}]
        } else {
            if {$tier_top eq ""} {
                set tier_top [barray::um [dict get $p tops_well_top]]
            } else {
                set tier_top [expr {$tier_bottom - $well_gap}]
            }
            set y0 [expr {$tier_top - $top}]
            set tier_bottom [expr {$y0 + $bottom}]
        }
        set right [expr {$x0 + [dict get $info width]}]
        dict set placed $name [dict merge $info [dict create x0 $x0 y0 $y0]]
    }

    # TOP CELL
    bensup::start_cell [dict get $p name]
    box values 0 0 0 0
    getcell array_core child 0 0 parent 0 0
    identify xa
    select clear
    dict for {name info} $placed {
        box values 0 0 0 0
        getcell $name child 0 0 parent [dict get $info x0] [dict get $info y0]
        identify $name
        select clear
    }

    set used {}

    # BITLINES: VIA IN THE BOTTOM DUMMY ROW, DOWN TO BOTH TOP BLOCKS
    set bl_y [barray::um [dict get $p bl_via_y]]
    dict for {net x} $bitlines {
        lappend used $x
        set low [barray::track_y $placed tops_n $net]
        barray::via2 $x $bl_y
        barray::via2 $x [barray::track_y $placed tops_p $net]
        barray::via2 $x $low
        barray::line $x $bl_y $low
        set half [barray::um 0.17]
        bensup::label_on metal3 [expr {$x - $half}] [expr {$bl_y - $half}] [expr {$x + $half}] [expr {$bl_y + $half}] $net
    }

    # WORDLINES: VIA 1 ON THE WORDLINE IN THE LEFT DUMMY COLUMN, METAL 2 TO A
    # VIA 2, METAL 3 LEFT TO ITS STAIR AND DOWN TO ITS DRIVER
    set via_x [barray::um [dict get $p wl_via_x]]
    set stack_x [barray::um [dict get $p wl_stack_x]]
    set via_half [expr {[bensup::rule via1] / 2}]
    set end [bensup::rule m1_enclose_via1_end]
    dict for {net y} $wordlines {
        set x [dict get $bundle $net]
        lappend used $x
        set block [dict get $driver_block $net]
        bensup::paint_box metal1 [expr {$via_x - $via_half - $end}] [expr {$y - $via_half}] \
            [expr {$via_x + $via_half + $end}] [expr {$y + $via_half}]
        bensup::via1_cut $via_x $y
        bensup::paint_box metal2 [expr {$via_x - $via_half - $end}] [expr {$y - [barray::um 0.14]}] $stack_x [expr {$y + [barray::um 0.14]}]
        barray::via2 $stack_x $y
        barray::hline $y $x $stack_x
        set low [barray::track_y $placed $block $net]
        barray::via2 $x $low
        barray::line $x $low $y
        set half [barray::um 0.17]
        box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        label $net c metal3
    }

    # NETS BETWEEN BLOCKS, ONE METAL 3 COLUMN THROUGH EVERY BLOCK THAT HOLDS
    # THEM, VDDA ON SEVERAL; INPUTS HELD BY ONE BLOCK ON A PAD
    set start [expr {[lindex [barray::range $placed drivers_a] 0] + [barray::um 1.0]}]
    set lines [dict get $p supply_lines]
    dict for {net chain} $holders {
        if {$net in {VDD VSS} || [dict exists $bitlines $net] || [dict exists $wordlines $net]} {
            continue
        }
        set half [barray::um 0.17]
        if {[llength $chain] == 1} {
            if {$net ni $ports} {
                continue
            }
            set block [lindex $chain 0]
            set x [barray::slot used $start [list [barray::range $placed $block]] $pitch_m3]
            set y [barray::net_y $placed $block $net]
            barray::via2 $x $y
            # long enough for metal 3's least area
            set long [barray::um 0.375]
            bensup::paint_box metal3 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
            bensup::label_on metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
            continue
        }
        set count [expr {$net eq "VDDA" ? $lines : 1}]
        set first 1
        foreach group [barray::groups $placed $chain] {
            set ranges [lmap block $group {barray::range $placed $block}]
            lassign [barray::overlap $ranges] lo hi
            for {set k 0} {$k < $count} {incr k} {
                set from [expr {max($start, $lo + ($hi - $lo) * $k / ($count + 1))}]
                set x [barray::slot used $from $ranges $pitch_m3]
                set ys [barray::column $placed $group $net $x]
                if {!$first} {
                    continue
                }
                set first 0
                set y [lindex $ys end]
                box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                label [string map {/ _} $net] c metal3
                if {$net in $ports} {
                    port make
                }
            }
        }
    }

    # SUPPLIES: VDD ACROSS THE RAILS ON VDD, VSS ACROSS THE RAILS ON VSS AND
    # UP TO THE RING, SPREAD OVER THE SWITCH, WHERE THE SUPPLY CURRENT IS
    set ring_y [expr {[barray::um -1.04] + [barray::um 0.17]}]
    foreach net {VDD VSS} {
        set chain {}
        dict for {name info} $placed {
            foreach type {p n} {
                if {[dict get $info rail_nets $type] eq $net && [dict exists $info rails $type] && $name ni $chain} {
                    lappend chain $name
                }
            }
        }
        set first 1
        foreach group [barray::groups $placed $chain] {
            set ranges [lmap block $group {barray::range $placed $block}]
            lassign [barray::overlap $ranges] lo hi
            set count [expr {$first ? $lines : 1}]
            for {set k 0} {$k < $count} {incr k} {
                set from [expr {max([barray::um 2.0], $lo + ($hi - $lo) * ($k + 1) / ($count + 2))}]
                set x [barray::slot used $from $ranges $pitch_m3]
                set ys [barray::column $placed $group $net $x [expr {$net eq "VSS" && $first ? $ring_y : ""}]]
                if {$first && $k == 0} {
                    set half [barray::um 0.17]
                    set y [lindex $ys 0]
                    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                    label $net c metal3
                    port make
                }
            }
            set first 0
        }
    }

    bensup::save_cell [dict get $p name] $outdir
    return $placed
}
