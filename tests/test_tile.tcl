# Run inside Magic: magic -dnull -noconsole -rcfile $MAGICRC tests/test_tile.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools tile.tcl]

set scratch [file join [file normalize [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]] test_tile]
file delete -force $scratch

proc fresh {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    return $folder
}

# Draws into a folder of its own; returns the failure flag, the files written and the message.
proc tile_fails {name params} {
    set folder [fresh $name]
    set failed [catch {tile_draw [dict merge $params [dict create name $name outdir $folder]]} message]
    set written [lsort [lmap path [glob -nocomplain -directory $folder *.mag] {file tail $path}]]
    return [list $failed $written $message]
}

# SIZES

foreach {case rows columns} {zero_rows 0 4 seventeen_columns 4 17 half_rows 2.5 4 word_columns 4 x negative_rows -3 4 empty_rows {} 4} {
    test size_$case "rows '$rows', columns '$columns' stop the tiler before it writes" -body {
        lassign [tile_fails size_$case [dict create rows $rows columns $columns]] failed written message
        list $failed $written [string match "*must be a whole number from 1 to 16*" $message]
    } -result {1 {} 1}
}

foreach {case rows columns} {one_by_one 1 1 sixteen_by_sixteen 16 16 one_by_sixteen 1 16} {
    test size_$case "rows $rows, columns $columns pass the checks" -body {
        lassign [tile_check [dict create rows $rows columns $columns]] p
        list [dict get $p rows] [dict get $p columns]
    } -result [list $rows $columns]
}

test probe_may_exceed_sixteen {the probe, with no border, may be 17x17 for studies} -body {
    lassign [tile_check [dict create rows 17 columns 17 border none]] p
    dict get $p rows
} -result 17

test border_garbled {an unknown border stops the tiler} -body {
    lindex [tile_fails border_garbled [dict create rows 2 columns 2 border dummies]] 2
} -match glob -result {*border must be cleared, edge_dummy or none*}

test node_port_outside {a node port outside the live cells stops the tiler} -body {
    lindex [tile_fails node_port_outside [dict create rows 2 columns 2 node_ports {{2 0}}]] 2
} -match glob -result {*node port cell '2 0' is not a live cell*}

# LATCH-UP REACH ALONG THE WELL STRIPS
# 16 rows and two dummies are 18 cells, so the middle is 9 pitches from the
# ring: (15 - 0.7) / 9 = 1.58889 um is the largest pitch that the ring covers.

test reach_hand {9p + g for 18 cells} -body {
    format %.4f [tile_reach 18 1.27 0.7]
} -result 12.1300

test reach_just_under {pitch 1.588 um: 14.992 um, no strap row} -body {
    tile_strap_rows 18 1.588 0.7 15
} -result {}

test reach_just_over {pitch 1.590 um: 15.010 um, a strap row above the ninth grid row} -body {
    tile_strap_rows 18 1.590 0.7 15
} -result 9

test reach_beyond_one_strap {a pitch that one strap cannot cover stops the tiler} -body {
    catch {tile_strap_rows 18 3.5 0.7 15} message
    set message
} -match glob -result {*one strap row does not bring 18 cells*}

test reach_drawn_pitch {the drawn cell (pitch 1.27 um) needs no strap at 16x16} -body {
    set frame [bensup::bitcell_frame [tile_defaults]]
    tile_strap_rows 18 [expr {[dict get $frame height] * $bensup::unit}] 0.7 15
} -result {}

# Magic's full DRC of a drawn cell, flattened as signoff checks it: the
# number of errors, and the error kinds
proc drc_errors {cell} {
    load $cell
    select top cell
    expand
    flatten -nolabels ${cell}_flat
    load ${cell}_flat
    select top cell
    box grow center 10um
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    set kinds {}
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        lappend kinds $why
    }
    return [list $count [lsort -unique $kinds]]
}

test strap_planned {4 rows and 2 dummies at a 4 um limit: 4.51 um of reach, a strap row above grid row 3} -body {
    tile_strap_rows 6 1.27 0.7 4
} -result 3

test strap_drawn {the array with its strap row is drawn} -body {
    lrange [tile_fails strapped [dict create rows 4 columns 2 reach_limit 4]] 0 1
} -result {0 {bitcell.mag cross_coupled_pair.mag strapped.mag strapped_ring.mag}}

test drc_sees_a_bare_cell {the count sees the well tap and latch-up errors of a bitcell without its ring} -body {
    lassign [drc_errors bitcell] count kinds
    list [expr {$count > 0}] [lsearch -all -inline -glob $kinds {*(LU.[23])*}]
} -result {1 {{N-diff distance to P-tap must be < 15.0um (LU.2)} {P-diff distance to N-tap must be < 15.0um (LU.3)}}}

test strap_drc {the array with its strap row is clean in Magic's full rules} -body {
    drc_errors strapped
} -result {0 {}}

# A 24-row column of live cells reaches 12 pitches + g = 15.94 um along its
# strips, past the 15 um of LU.2 and LU.3. Without the strap Magic must flag
# it, with the strap that the tiler plans it must be clean.
test long_strip_unstrapped {24 rows with no strap row fail latch-up reach} -body {
    tile_fails long_unstrapped [dict create rows 24 columns 2 border none reach_limit 100]
    lassign [drc_errors long_unstrapped] count kinds
    list [expr {$count > 0}] [lsearch -all -inline -glob $kinds {*(LU.[23])*}]
} -result {1 {{N-diff distance to P-tap must be < 15.0um (LU.2)} {P-diff distance to N-tap must be < 15.0um (LU.3)}}}

test long_strip_strapped {24 rows get a strap row above row 12 and are clean} -body {
    lassign [tile_check [dict create rows 24 columns 2 border none]] p frame straps
    tile_fails long_strapped [dict create rows 24 columns 2 border none]
    list $straps [drc_errors long_strapped]
} -result {12 {0 {}}}

test strap_reach {every cell is within reach with the strap row: no latch-up or well tap error without it either way} -body {
    tile_fails unstrapped [dict create rows 4 columns 2]
    drc_errors unstrapped
} -result {0 {}}

# DRAWN ARRAYS

proc instance_counts {cell} {
    load $cell
    set counts [dict create]
    foreach use [cellname list childinst $cell] {
        dict incr counts [lindex [split [instance list celldef $use] " "] 0]
    }
    return [lsort -stride 2 [dict get $counts]]
}

# The label names of a saved array cell, read from its .mag file.
proc port_labels {cell} {
    set names {}
    set handle [open [file join $::scratch $cell $cell.mag]]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lappend names [lindex $line end]
        }
    }
    return [lsort -unique $names]
}

test one_by_one_cells {a 1x1 array with cleared dummies writes the bitcell, the ring and the array} -body {
    lrange [tile_fails one_by_one [dict create rows 1 columns 1]] 0 1
} -result {0 {bitcell.mag cross_coupled_pair.mag one_by_one.mag one_by_one_ring.mag}}

test one_by_one_instances {a 1x1 array with cleared dummies holds nine bitcells} -body {
    instance_counts one_by_one
} -result {bitcell 9 one_by_one_ring 1}

test one_by_one_edge_dummy {a 1x1 array with edge dummies holds three bitcells and six edge dummies} -body {
    lrange [tile_fails one_by_one_edge [dict create rows 1 columns 1 border edge_dummy]] 0 0
    instance_counts one_by_one_edge
} -result {bitcell 3 edge_dummy 6 one_by_one_edge_ring 1}

test cleared_dummy_wordlines {the dummy rows' wordlines of a cleared array are ports, of an edge-dummy array not} -body {
    tile_fails wordline_ports [dict create rows 2 columns 2]
    tile_fails wordline_ring [dict create rows 2 columns 2 border edge_dummy]
    list [lsearch -all -inline [port_labels wordline_ports] WLD*] [lsearch -all -inline [port_labels wordline_ring] WLD*]
} -result {{WLDB WLDT} {}}

# NETLISTS TYPED BY THE SCRIPT BESIDE THEM

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test netlists_committed {the committed array netlists are what cells/array_netlist.tcl writes} -body {
    set folder [fresh netlists]
    exec tclsh [file join $root cells array_netlist.tcl] $folder
    lmap name {array_core bitcell_probe} {
        expr {[read_file [file join $folder $name.spice]] eq [read_file [file join $root cells $name.spice]]}
    }
} -result {1 1}

test netlist_dummy_ties {a dummy row takes WLDB or WLDT for its wordline, a dummy column VSS for its bitlines} -body {
    set lines [split [read_file [file join $root cells array_core.spice]] \n]
    list [lsearch -inline $lines "XD_0_5 *"] [lsearch -inline $lines "XD_17_0 *"] [lsearch -inline $lines "XD_5_17 *"] \
        [llength [lsearch -all $lines "XC_*"]] [llength [lsearch -all $lines "XD_*"]]
} -result {{XD_0_5 BL4 BLB4 WLDB DQ_0_5 DQB_0_5 VDD VSS bitcell} {XD_17_0 VSS VSS WLDT DQ_17_0 DQB_17_0 VDD VSS bitcell} {XD_5_17 VSS VSS WL4 DQ_5_17 DQB_5_17 VDD VSS bitcell} 256 68}

test netlist_edge_dummy_ties {with edge dummies, a dummy row takes VSS for its wordline} -body {
    set folder [fresh edge_netlist]
    set script [file join $folder lines.tcl]
    set handle [open $script w]
    puts $handle "set argv [list $folder]; set argc 1"
    puts $handle "source [file join $root cells array_netlist.tcl]"
    puts $handle {puts [lsearch -inline [array_lines 2 2 edge_dummy {}] "XD_0_1 *"]}
    close $handle
    exec tclsh $script
} -result {XD_0_1 BL0 BLB0 VSS VDD VSS edge_dummy}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_tile: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
