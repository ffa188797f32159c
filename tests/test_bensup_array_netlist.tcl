# Run with tclsh: tclsh tests/test_bensup_array_netlist.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root cells bensup_array_netlist.tcl]
set work [makeDirectory bensup_array_netlist]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

exec tclsh $script $work
set fresh [read_file [file join $work bensup_array.spice]]

test committed_is_current {the committed schematic is what the script writes now} -body {
    expr {[read_file [file join $root cells bensup_array.spice]] eq $fresh}
} -result 1

test ports {the ports are SEL, WLE, PWR_EN, PRE_N, the bitline pairs, VDD and VSS} -body {
    regexp -line {^\.subckt bensup_array (.*)$} $fresh - ports
    list [llength $ports] [lrange $ports 0 1] [lrange $ports 15 20] [lrange $ports end-1 end]
} -result {53 {SEL0 SEL1} {SEL15 WLE PWR_EN PRE_N BL0 BLB0} {VDD VSS}}

test one_driver_per_wordline {each of the 16 wordlines has one driver, from its own select, beside the two dummy rows' drivers} -body {
    set wrong {}
    for {set row 0} {$row < 16} {incr row} {
        set count [regexp -all -line "^XW\\d+ SEL$row WLE WL_EN WL$row WL_FOOT VDD VSS wl_driver\$" $fresh]
        if {$count != 1} {lappend wrong $row}
    }
    list $wrong [regexp -all -line {wl_driver$} $fresh]
} -result {{} 18}

test dummy_wordlines {the dummy rows' wordlines have drivers that are never selected} -body {
    list [regexp -all -line {^XWDB VSS WLE WL_EN WLDB WL_FOOT VDD VSS wl_driver$} $fresh] \
        [regexp -all -line {^XWDT VSS WLE WL_EN WLDT WL_FOOT VDD VSS wl_driver$} $fresh]
} -result {1 1}

test shared_foot {one long pull-down under WL_EN, with a pull-up while WL_EN is low, is the foot of every driver} -body {
    list [regexp -all -line {^XWF WL_FOOT WL_EN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20$} $fresh] \
        [regexp -all -line {^XWP WL_FOOT WL_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15$} $fresh] \
        [regexp -all -line {WL_FOOT VDD VSS wl_driver$} $fresh]
} -result {1 1 18}

test one_column_top_per_pair {each bitline pair has one column top on VDDA} -body {
    set wrong {}
    for {set column 0} {$column < 16} {incr column} {
        set count [regexp -all -line "^XT\\d+ BL$column BLB$column PRE_N CLAMP VDDA VSS column_top\$" $fresh]
        if {$count != 1} {lappend wrong $column}
    }
    list $wrong [regexp -all -line {column_top$} $fresh]
} -result {{} 16}

test array_on_vdda {the array core sits on VDDA, which the switch drives} -body {
    list [regexp -line {^XA .* WL15 WLDB WLDT VDDA VSS array_core$} $fresh] \
        [regexp -line {^XSW HEN CLAMP READY VDDA VDD VSS supply_switch$} $fresh] \
        [regexp -line {^XSEQ PWR_EN READY WL_EN CLAMP HEN VDD VSS release_sequencer$} $fresh]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_bensup_array_netlist: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
