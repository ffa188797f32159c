# Run inside Magic: magic -dnull -noconsole -rcfile $MAGICRC tests/test_edge_dummy.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [file normalize [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]] test_edge_dummy]

# After a script error Magic reads on from its input and may exit 0, so a
# failed start exits here.
if {[catch {
    source [file join $root layout edge_dummy.tcl]
    file delete -force $scratch
    set frame [bensup::bitcell_frame [bitcell_defaults]]
    set cell_box [list 0 0 [dict get $frame width] [dict get $frame height]]
} message]} {
    puts stderr "test_edge_dummy: $message"
    exit 1
}

proc fresh {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    return $folder
}

proc draw_both {folder} {
    bitcell_draw [dict create outdir $folder]
    edge_dummy_draw [dict create outdir $folder]
}

# SAVED CELLS

# Rectangles of each layer and the subcells of a saved cell. The DRC check
# area and error tiles are left out: Magic keeps a subcell's DRC errors through
# a redraw, saves them, and counts them in the cell's bounding box.
proc mag_read {folder cell} {
    set handle [open [file join $folder $cell.mag]]
    set text [read $handle]
    close $handle
    set rects [dict create]
    set uses {}
    set other {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (.*) >>$} $line -> layer]} {
            continue
        }
        switch -- [lindex $line 0] {
            rect {
                if {$layer ne "checkpaint" && ![string match error* $layer]} {
                    dict lappend rects $layer [lrange $line 1 4]
                }
            }
            use {
                lappend uses [lindex $line 1]
                lappend other $line
            }
            transform {
                lappend uses [lrange $line 1 6]
                lappend other $line
            }
            rlabel - port - string {
                lappend other $line
            }
        }
    }
    return [list $rects $uses $other]
}

# Bounding box of the paint of a saved cell and its subcells.
proc mag_bbox {folder cell} {
    lassign [mag_read $folder $cell] rects uses
    set boxes [concat {*}[dict values $rects]]
    foreach {child transform} $uses {
        lassign $transform a b c d e f
        lassign [mag_bbox $folder $child] x1 y1 x2 y2
        set xs {}
        set ys {}
        foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
            lappend xs [expr {$a * $x + $b * $y + $c}]
            lappend ys [expr {$d * $x + $e * $y + $f}]
        }
        lappend boxes [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc mag_fixed_bbox {folder cell} {
    foreach line [lindex [mag_read $folder $cell] 2] {
        if {[lindex $line 0] eq "string" && [lindex $line 1] eq "FIXED_BBOX"} {
            return [lrange $line 2 end]
        }
    }
    return ""
}

# Area and a CRC of the sorted rectangles of each layer, then the labels,
# ports, subcells and properties, as written to the cell's file. An area alone
# would miss a point-symmetric move, which keeps every layer's area and centroid.
proc mag_summary {folder cell} {
    lassign [mag_read $folder $cell] rects uses other
    set layers {}
    foreach layer [lsort [dict keys $rects]] {
        set area 0
        foreach rect [dict get $rects $layer] {
            lassign $rect x1 y1 x2 y2
            incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
        lappend layers $layer $area [zlib crc32 [lsort [dict get $rects $layer]]]
    }
    return [list $layers $other]
}

# DRC AND EXTRACTION

# Reasons of every DRC error in a cell and its subcells, in the kit's full
# style, which has the well tap and latch-up rules.
proc drc_reasons {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set reasons {}
    foreach {reason boxes} [drc listall why] {
        lappend reasons $reason
    }
    select clear
    return [lsort -unique $reasons]
}

proc missing_from {list reference} {
    set missing {}
    foreach item $list {
        if {$item ni $reference} {
            lappend missing $item
        }
    }
    return $missing
}

# 3x3 block with rows and columns alternately mirrored, placed as
# bitcell_probe places its cells.
proc block_draw {name folder centre around} {
    set width [dict get $::frame width]
    set height [dict get $::frame height]
    bensup::start_cell $name
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set cell [expr {$row == 1 && $column == 1 ? $centre : $around}]
            set x [expr {$column * $width}]
            set y [expr {$row * $height}]
            if {$row % 2 && $column % 2} {
                getcell $cell 180 child 0 0 parent [expr {$x + $width}] [expr {$y + $height}]
            } elseif {$row % 2} {
                getcell $cell v child 0 0 parent $x [expr {$y + $height}]
            } elseif {$column % 2} {
                getcell $cell h child 0 0 parent [expr {$x + $width}] $y
            } else {
                getcell $cell child 0 0 parent $x $y
            }
            identify cell_${row}_${column}
            select clear
        }
    }
    bensup::save_cell $name $folder
}

# A lone dummy has no taps, and its turned VSS column meets VSS only through
# the array's ring, so the extraction names the three nets that the array
# joins: the turned VSS column, the n-well (VDD) and the substrate (VSS).
# Magic joins nodes that carry the same label name.
proc lone_dummy_extract {folder} {
    set width [dict get $::frame width]
    set height [dict get $::frame height]
    set well_x1 [dict get $::frame nwell_x1]
    set vss_x2 [expr {[bensup::rule via1_edge] + [bensup::rule via1]}]
    edge_dummy_draw [dict create outdir $folder]
    load edge_dummy
    flatten edge_dummy_lone
    load edge_dummy_lone
    box values {*}[bensup::turn $::frame 0 0 $vss_x2 $height]
    label VSS c metal2
    box values $well_x1 0 [expr {$width - $well_x1}] $height
    label VDD c nwell
    set ::SUB VSS
    set here [pwd]
    cd $folder
    set failed [catch {
        extract all
        ext2spice lvs
        ext2spice -o edge_dummy_lone.spice
    } message]
    cd $here
    unset ::SUB
    if {$failed} {
        error "extraction failed: $message"
    }
    return [file join $folder edge_dummy_lone.spice]
}

# CELL BOX

test dummy_box {the dummy's bounding box and abutment box are the bitcell's} -body {
    set folder [fresh dummy_box]
    draw_both $folder
    set boxes {}
    foreach cell {bitcell edge_dummy} {
        lappend boxes [mag_bbox $folder $cell] [mag_fixed_bbox $folder $cell]
    }
    set boxes
} -result [list $cell_box $cell_box $cell_box $cell_box]

# DRC

test lone_drc {the lone dummy breaks the same rules as the lone bitcell} -body {
    set folder [fresh lone_drc]
    draw_both $folder
    set bitcell [drc_reasons bitcell]
    set dummy [drc_reasons edge_dummy]
    puts "lone bitcell: [join $bitcell {; }]"
    puts "lone edge_dummy: [join $dummy {; }]"
    # a bare cell has no tap, so no error at all means no check was made
    if {![llength $bitcell]} {
        error "DRC found nothing in the lone bitcell"
    }
    list [missing_from $dummy $bitcell] [missing_from $bitcell $dummy]
} -result {{} {}}

test block_drc {dummies round a bitcell break no rule that nine bitcells do not} -body {
    set folder [fresh block_drc]
    draw_both $folder
    block_draw block_bitcells $folder bitcell bitcell
    block_draw block_dummies $folder bitcell edge_dummy
    set bitcells [drc_reasons block_bitcells]
    set dummies [drc_reasons block_dummies]
    puts "block of bitcells: [join $bitcells {; }]"
    puts "block of dummies: [join $dummies {; }]"
    if {![llength $bitcells]} {
        error "DRC found nothing in the block of bitcells"
    }
    missing_from $dummies $bitcells
} -result {}

# LVS

test lone_lvs {the extracted dummy matches cells/edge_dummy.spice} -body {
    set folder [fresh lone_lvs]
    set extracted [lone_dummy_extract $folder]
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file join $folder lvs.out]
    exec netgen -batch lvs [list $extracted edge_dummy_lone] \
        [list [file join $root cells edge_dummy.spice] edge_dummy] \
        $setup $report > [file join $folder netgen.log] 2>@1
    set handle [open $report]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Final result: (.*)$} $text -> result]} {
        error "netgen wrote no final result to $report"
    }
    if {[regexp -nocase {property errors} $text]} {
        append result " with property errors"
    }
    set result
} -result {Circuits match uniquely.}

# BITCELL UNCHANGED

# Written by bitcell_draw with its defaults before the edge dummy shared its code.
set bitcell_before {
    bitcell {
        {locali 4216 513112429 metal1 72804 735954748 metal2 52864 3186734262
            ndiff 10960 3812200842 ndiffc 2312 2728715197 nmos 5040 1374168712
            poly 9244 3536745675 polycont 2312 4150155331 via1 16224 394560880
            viali 9248 3901328501}
        {{use cross_coupled_pair  pair} {transform 1 0 0 0 1 0}
            {rlabel metal2 123 0 143 254 0 BL} {port 1 nsew}
            {rlabel metal2 799 0 819 254 0 BLB} {port 2 nsew}
            {rlabel metal1 0 104 942 150 0 WL} {port 3 nsew}
            {rlabel metal2 461 0 481 254 0 VDD} {port 4 nsew}
            {rlabel metal2 0 0 58 254 0 VSS} {port 5 nsew}
            {string FIXED_BBOX 0 0 942 254}}
    }
    cross_coupled_pair {
        {locali 32656 4022573058 ndiff 24816 2307516896 ndiffc 4624 2135907182
            nmos 7680 3037400889 nwell 93472 3573879067 pdiff 16544 1379473810
            pdiffc 4624 1302889083 pmos 5040 1012872429 poly 14476 2565237198
            polycont 2312 3823151764}
        {{rlabel locali 116 110 150 144 0 Q} {port 1 nsew}
            {rlabel locali 792 110 826 144 0 QB} {port 2 nsew}
            {rlabel locali 116 19 150 53 0 VSS} {port 3 nsew}
            {rlabel locali 348 19 382 53 0 VDD} {port 4 nsew}}
    }
}

test bitcell_unchanged {bitcell_draw writes the same cells as before} -body {
    set folder [fresh bitcell_unchanged]
    bitcell_draw [dict create outdir $folder]
    set changed {}
    dict for {cell before} $bitcell_before {
        lassign $before layers other
        set now [mag_summary $folder $cell]
        if {[lindex $now 0] ne [list {*}$layers]} {
            lappend changed "$cell layers: [lindex $now 0]"
        }
        if {[lindex $now 1] ne [list {*}$other]} {
            lappend changed "$cell labels: [lindex $now 1]"
        }
    }
    set changed
} -result {}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_edge_dummy: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
