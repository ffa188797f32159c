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
        block_gap 1.0 \
        tops_well_top -1.20 \
        bundle_x -2.00 \
        line_pitch 0.70 \
        driver_x -13.0 \
        wl_via_x 1.20 \
        wl_stack_x 1.75 \
        bl_via_y 0.50 \
        supply_lines 3]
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

# Picks the first x from start, stepping right, at least a pitch from every
# x in used and inside every range of ranges. Returns it and adds it to used.
proc barray::slot {usedvar start ranges} {
    upvar $usedvar used
    set pitch [um [dict get [bensup_array_defaults] line_pitch]]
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
    set height [dict get $frame height]
    set bl_x [dict get $frame n_x]
    set bitlines [dict create]
    for {set column 0} {$column < 16} {incr column} {
        lassign [tile_point $frame 0 [expr {$column + 1}] $bl_x 0] left
        lassign [tile_point $frame 0 [expr {$column + 1}] [bensup::mirror_x $frame $bl_x] 0] right
        dict set bitlines BL$column $left
        dict set bitlines BLB$column $right
    }
    set wordlines [dict create]
    for {set row 0} {$row < 16} {incr row} {
        dict set wordlines WL$row [expr {[tile_row_y $frame [expr {$row + 1}] $straps 0] + [dict get $frame mid]}]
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
    for {set row 0} {$row < 16} {incr row} {
        dict set bundle WL$row [expr {[barray::um [dict get $p bundle_x]] - $row * $pitch_m3}]
    }
    set blocks {}
    lappend blocks [list tops_p 0 [dict create devices $tops_p ports {PRE_N} reach $bl_reach p_rail VDDA n_rail VSS]]
    lappend blocks [list tops_n 0 [dict create devices $tops_n ports {CLAMP} reach $bl_reach p_rail VDD n_rail VSS]]
    foreach {name first} {drivers_a 0 drivers_b 8} {
        set list {}
        set block_ports {WLE WL_EN WL_FOOT}
        set reach [dict create]
        for {set row $first} {$row < $first + 8} {incr row} {
            lappend list {*}[barray::devices_of $devices XW$row/*]
            lappend block_ports SEL$row
            dict set reach WL$row [list [expr {[dict get $bundle WL$row] - $driver_x}]]
        }
        lappend blocks [list $name $driver_x [dict create devices $list ports $block_ports reach $reach \
            p_rail VDD n_rail VSS]]
    }
    lappend blocks [list sequencer $driver_x [dict create \
        devices [concat [barray::devices_of $devices XSEQ/*] [barray::devices_of $devices XWF]] \
        ports {PWR_EN WL_EN WL_FOOT CLAMP HEN} p_rail VDD n_rail VSS]]
    lappend blocks [list switch $driver_x [dict create devices [barray::devices_of $devices XSW/*] \
        ports {HEN CLAMP VDDA} p_rail VDD n_rail VSS names {XSW/G XSW_G}]]

    set count 0
    foreach block $blocks {
        incr count [llength [dict get [lindex $block 2] devices]]
    }
    if {$count != [llength $devices]} {
        error "bensup_array: the blocks hold $count devices of the schematic's [llength $devices]"
    }

    # DRAW EACH BLOCK AND STACK THEM
    set well_enclose [bensup::rule nwell_enclose_ntap]
    set gap [barray::um [dict get $p block_gap]]
    set placed [dict create]
    set y_next ""
    foreach block $blocks {
        lassign $block name x0 block_params
        set info [rows_block $name [dict merge $block_params [dict create outdir $outdir]]]
        set rails [dict get $info rails]
        set top [expr {[dict exists $rails p] ? [dict get $rails p_at] + [rows::u tap_height] + $well_enclose : 0}]
        set bottom [expr {[dict exists $rails n] ? [lindex [dict get $rails n] 0] : -[dict get $info channel]}]
        if {$y_next eq ""} {
            set y0 [expr {[barray::um [dict get $p tops_well_top]] - $top}]
        } else {
            set y0 [expr {$y_next - $gap - $top}]
        }
        set y_next [expr {$y0 + $bottom}]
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
        set block [expr {[string range $net 2 end] < 8 ? "drivers_a" : "drivers_b"}]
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

    # CONTROL BETWEEN BLOCKS
    set start [expr {[lindex [barray::range $placed drivers_a] 0] + [barray::um 1.0]}]
    set links {
        WL_EN {sequencer drivers_b drivers_a}
        WL_FOOT {sequencer drivers_b drivers_a}
        CLAMP {switch sequencer tops_n}
        HEN {switch sequencer}
        WLE {drivers_b drivers_a}
    }
    foreach {net chain} $links {
        set ranges {}
        foreach block $chain {
            lappend ranges [barray::range $placed $block]
        }
        set x [barray::slot used [expr {$net eq "CLAMP" ? [barray::um 2.0] : $start}] $ranges]
        set ys {}
        foreach block $chain {
            set y [barray::track_y $placed $block $net]
            barray::via2 $x $y
            lappend ys $y
        }
        barray::line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        set y [lindex $ys end]
        set half [barray::um 0.17]
        if {$net in $ports} {
            bensup::label_on metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
        } else {
            box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            label $net c metal3
        }
    }

    # INPUTS ON A PAD OF METAL 3 OVER THEIR TRACK
    set inputs {PWR_EN sequencer PRE_N tops_p}
    for {set row 0} {$row < 16} {incr row} {
        lappend inputs SEL$row [expr {$row < 8 ? "drivers_a" : "drivers_b"}]
    }
    foreach {net block} $inputs {
        set x [barray::slot used [expr {$net eq "PRE_N" ? [barray::um 2.0] : $start}] [list [barray::range $placed $block]]]
        set y [barray::track_y $placed $block $net]
        barray::via2 $x $y
        # long enough for metal 3's least area
        set half [barray::um 0.17]
        set long [barray::um 0.375]
        bensup::paint_box metal3 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
        bensup::label_on metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
    }

    # SUPPLIES: VDDA FROM THE SWITCH'S TRACK TO THE COLUMN TOPS' RAIL, VDD
    # ACROSS THE PMOS RAILS, VSS ACROSS THE NMOS RAILS AND UP TO THE RING
    set lines [dict get $p supply_lines]
    set ring_y [expr {[barray::um -1.04] + [barray::um 0.17]}]
    foreach {net stops} {
        VDDA {{switch track VDDA} {tops_p p}}
        VDD {{switch p} {sequencer p} {drivers_b p} {drivers_a p}}
        VSS {{switch n} {sequencer n} {drivers_b n} {drivers_a n} {tops_n n} ring}
    } {
        set ranges {}
        foreach stop $stops {
            if {$stop ne "ring"} {
                lappend ranges [barray::range $placed [lindex $stop 0]]
            }
        }
        # spread the columns over the switch, where the supply current is
        lassign [barray::range $placed switch] s1 s2
        for {set k 0} {$k < $lines} {incr k} {
            set from [expr {max([barray::um 2.0], $s1 + ($s2 - $s1) * ($k + 1) / ($lines + 2))}]
            set x [barray::slot used $from $ranges]
            set ys {}
            foreach stop $stops {
                if {$stop eq "ring"} {
                    set y $ring_y
                } elseif {[lindex $stop 1] eq "track"} {
                    set y [barray::track_y $placed [lindex $stop 0] [lindex $stop 2]]
                } else {
                    set y [barray::rail_y $placed {*}$stop]
                }
                barray::via2 $x $y
                lappend ys $y
            }
            barray::line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            if {$k == 0} {
                set half [barray::um 0.17]
                set y [lindex $ys 0]
                box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                if {$net in $ports} {
                    label $net c metal3
                    port make
                } else {
                    label $net c metal3
                }
            }
        }
    }

    bensup::save_cell [dict get $p name] $outdir
    return $placed
}
