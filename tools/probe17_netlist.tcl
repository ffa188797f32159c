#!/usr/bin/env tclsh
# tclsh tools/probe17_netlist.tcl FOLDER
# Writes FOLDER/bitcell_probe17.spice, the schematic of the 17x17 probe, and
# FOLDER/bitcell_probe17_cc.spice, the same array with capacitors added in
# each cell from Q and QB to each rail, set by its parameters cq_vdd, cqb_vdd,
# cq_vss and cqb_vss in F.

set size 17

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/probe17_netlist.tcl FOLDER"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize [lindex $argv 0]]
set centre [expr {$size / 2}]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# PORTS, AS IN cells/bitcell_probe.spice
set ports {}
for {set column 0} {$column < $size} {incr column} {
    lappend ports BL$column BLB$column
}
for {set row 0} {$row < $size} {incr row} {
    lappend ports WL$row
}
lappend ports Q QB VDD VSS

# CELLS
# Inner cells keep their storage nodes as Q_row_column and QB_row_column, so
# that a deck reaches them as v(xprobe.q_3_12). The centre cell's are the ports.
proc array_lines {size centre cell} {
    set lines {}
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {$row == $centre && $column == $centre} {
                set nodes {Q QB}
            } else {
                set nodes [list Q_${row}_$column QB_${row}_$column]
            }
            lappend lines "XC_${row}_$column BL$column BLB$column WL$row $nodes VDD VSS $cell"
        }
    }
    return $lines
}

set name bitcell_probe$size
set plain [list \
    ".include [file join $root cells bitcell.spice]" \
    "" \
    "* ${size}x$size cells in a tap ring; only the centre cell's storage nodes are ports" \
    ".subckt $name $ports" \
    {*}[array_lines $size $centre bitcell] \
    ".ends"]

set coupling "cq_vdd=0 cqb_vdd=0 cq_vss=0 cqb_vss=0"
set passed "cq_vdd={cq_vdd} cqb_vdd={cqb_vdd} cq_vss={cq_vss} cqb_vss={cqb_vss}"
set coupled [list \
    ".include [file join $root cells bitcell.spice]" \
    "" \
    "* BITCELL WITH ADDED COUPLING TO THE RAILS, IN F" \
    ".subckt bitcell_cc BL BLB WL Q QB VDD VSS params: $coupling" \
    "XCELL BL BLB WL Q QB VDD VSS bitcell" \
    "CQVDD Q VDD {cq_vdd}" \
    "CQBVDD QB VDD {cqb_vdd}" \
    "CQVSS Q VSS {cq_vss}" \
    "CQBVSS QB VSS {cqb_vss}" \
    ".ends" \
    "" \
    "* THE SAME ARRAY OF THE COUPLED CELL" \
    ".subckt ${name}_cc $ports params: $coupling" \
    {*}[lmap line [array_lines $size $centre bitcell_cc] {string cat $line " " $passed}] \
    ".ends"]

file mkdir $folder
write_file [file join $folder $name.spice] "[join $plain \n]\n"
write_file [file join $folder ${name}_cc.spice] "[join $coupled \n]\n"
