# Run with tclsh: tclsh tests/test_noise_instances.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches noise_instances.tcl]
set array [file join $root cells array_core.spice]
set committed [file join $root benches noise array_core_noise.spice]
set work [makeDirectory noise_instances_cases]

proc generate {args} {
    set failed [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $failed $output]
}

proc write_case {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Storage nets of the live cells, read from the netlist apart from the script.
proc live_storage_nets {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set nets {}
    foreach {line q qb} [regexp -all -inline -line {^XC_\d+_\d+ BL\d+ BLB\d+ WL\d+ (Q_\d+_\d+) (QB_\d+_\d+) VDD VSS bitcell$} $text] {
        lappend nets [string tolower $q] [string tolower $qb]
    }
    return $nets
}

# How many times each net stands on the instance lines of one subcircuit.
proc net_counts {text subckt} {
    set counts {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words end] ne $subckt} {
            continue
        }
        foreach net [lrange $words 1 2] {
            dict incr counts $net
        }
    }
    return $counts
}

test every_storage_node_once {every storage node of the 256 live cells has exactly one noise and one kT/C instance} -body {
    lassign [generate $array array_core xdut vdda ktc_gate] failed output
    set nets [live_storage_nets $array]
    set wrong {}
    foreach subckt {storage_noise ktc_charge} {
        set counts [net_counts $output $subckt]
        foreach net $nets {
            set count [expr {[dict exists $counts xdut.$net] ? [dict get $counts xdut.$net] : 0}]
            if {$count != 1} {
                lappend wrong "$subckt $net $count"
            }
        }
        if {[dict size $counts] != [llength $nets]} {
            lappend wrong "$subckt: [dict size $counts] nets against [llength $nets]"
        }
    }
    list $failed [llength $nets] $wrong
} -result {0 512 {}}

test dummies_get_none {the dummy cells of the live rows and of the dummy rows get no instance} -body {
    lassign [generate $array array_core xdut vdda ktc_gate] failed output
    list $failed [regexp -nocase {xdut\.dq} $output]
} -result {0 0}

test supply_and_gate {each noise instance reads the supply net and each kT/C instance the gate net} -body {
    lassign [generate $array array_core xdut vdda ktc_gate] failed output
    list $failed [regexp -all -line {^XN\S+ \S+ \S+ vdda 0 storage_noise$} $output] \
        [regexp -all -line {^XK\S+ \S+ \S+ 0 ktc_gate ktc_charge$} $output]
} -result {0 256 256}

test committed_file_is_current {the committed instance file is what the script writes now} -body {
    lassign [generate cells/array_core.spice array_core xdut vdda ktc_gate] failed output
    set handle [open $committed]
    set text [read $handle]
    close $handle
    list $failed [expr {[string trimright $text] eq [string trimright $output]}]
} -cleanup {
} -setup {
    cd $root
} -result {0 1}

test one_instance_case {a subcircuit of one live cell gives one instance of each} -body {
    set path [write_case one.spice ".subckt one BL BLB WL VDD VSS\nXC_0_0 BL BLB WL Q_0_0 QB_0_0 VDD VSS bitcell\n.ends"]
    lassign [generate $path one xdut vdda g] failed output
    list $failed [regexp -all -line {^XNc_0_0 xdut\.q_0_0 xdut\.qb_0_0 vdda 0 storage_noise$} $output] \
        [regexp -all -line {^XKc_0_0 xdut\.q_0_0 xdut\.qb_0_0 0 g ktc_charge$} $output]
} -result {0 1 1}

test doubled_storage_net {two cells on one storage net fail} -body {
    set path [write_case doubled.spice ".subckt two BL BLB WL VDD VSS\nXC_0_0 BL BLB WL Q_0_0 QB_0_0 VDD VSS bitcell\nXC_0_1 BL BLB WL Q_0_1 Q_0_0 VDD VSS bitcell\n.ends"]
    lassign [generate $path two xdut vdda g] failed output
    list $failed [string match "*Q_0_0*also a storage net*" $output]
} -result {1 1}

test garbled_instance {a bitcell line with a port missing fails} -body {
    set path [write_case garbled.spice ".subckt bad BL BLB WL VDD VSS\nXC_0_0 BL BLB WL Q_0_0 VDD VSS bitcell\n.ends"]
    lassign [generate $path bad xdut vdda g] failed output
    list $failed [string match "*6 ports, not 7*" $output]
} -result {1 1}

test no_live_cell {a subcircuit of dummies alone fails} -body {
    set path [write_case dummies.spice ".subckt dummies WL VDD VSS\nXD_1_0 VSS VSS WL DQ_1_0 DQB_1_0 VDD VSS bitcell\n.ends"]
    lassign [generate $path dummies xdut vdda g] failed output
    list $failed [string match "*no live bitcell*" $output]
} -result {1 1}

test missing_subcircuit {a subcircuit that the netlist lacks fails} -body {
    lassign [generate $array nokit_array xdut vdda g] failed output
    list $failed [string match "*no subcircuit nokit_array*" $output]
} -result {1 1}

test missing_netlist {a netlist that is not there fails} -body {
    lassign [generate [file join $work absent.spice] array_core xdut vdda g] failed output
    list $failed [string match "*no netlist*" $output]
} -result {1 1}

test wrong_argument_count {four arguments fail with the usage line} -body {
    lassign [generate $array array_core xdut vdda] failed output
    list $failed [string match "*usage*" $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_noise_instances: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
