# Run by make unit: tclsh tests/test_geometry.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set ::geometry_sourced 1
source [file join $root benches geometry.tcl]

set scratch [file join [file normalize [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]] test_geometry]
file delete -force $scratch
file mkdir $scratch
set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# LAYOUTS: THE PROBE AS BUILT AND THREE THAT MUST BE REFUSED
set ::env(BUILD_DIR) [file join $scratch probe]
exec {*}$magic [file join $root layout build.tcl] > [file join $scratch probe.log] 2>@1
set ::env(GEOMETRY_SCRATCH) $scratch
exec {*}$magic [file join $root tests cases geometry_layouts.tcl] > [file join $scratch layouts.log] 2>@1

# A probe netlist with the given device lines.
proc netlist {name nfets pfets {extra {}} {subckts 1}} {
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    for {set s 0} {$s < $subckts} {incr s} {
        puts $handle ".subckt bitcell_probe BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS"
        for {set i 0} {$i < $nfets} {incr i} {
            puts $handle "X$i a$i b$i c$i VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"
        }
        for {set i 0} {$i < $pfets} {incr i} {
            puts $handle "XP$i a$i b$i c$i VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"
        }
        foreach line $extra {
            puts $handle $line
        }
        puts $handle "C0 a0 VSS 1.2e-16"
        puts $handle ".ends"
    }
    close $handle
    return $path
}

# The whole bench as signoff runs it; returns exit status and figures or error.
proc bench {case gds netlist} {
    set folder [file join $::scratch run_$case]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(GEOMETRY_GDS) $gds
    set here [pwd]
    cd $::root
    set failed [catch {exec sh benches/geometry.sh 2>@1} output]
    cd $here
    return [list $failed [string trim $output]]
}

# NETLIST

test netlist_complete {36 nfets and 18 pfets are the probe} -body {
    geometry::check_devices [netlist complete 36 18] bitcell_probe
} -result {sky130_fd_pr__nfet_01v8 36 sky130_fd_pr__pfet_01v8 18}

test netlist_one_nfet_short {35 nfets stop the bench} -body {
    geometry::check_devices [netlist short 35 18] bitcell_probe
} -returnCodes error -match glob -result {*holds 35 sky130_fd_pr__nfet_01v8, not 36*}

test netlist_one_pfet_over {19 pfets stop the bench} -body {
    geometry::check_devices [netlist over 36 19] bitcell_probe
} -returnCodes error -match glob -result {*holds 19 sky130_fd_pr__pfet_01v8, not 18*}

test netlist_other_model {a device of another model stops the bench} -body {
    geometry::check_devices [netlist other 36 18 {"XR a b sky130_fd_pr__res_generic_po w=0.33 l=1"}] bitcell_probe
} -returnCodes error -match glob -result {*holds 1 sky130_fd_pr__res_generic_po, which the probe does not use*}

test netlist_no_subckt {a netlist without the probe stops the bench} -body {
    geometry::check_devices [netlist none 36 18 {} 0] bitcell_probe
} -returnCodes error -match glob -result {*holds 0 subcircuits named bitcell_probe, not one*}

test netlist_two_subckts {a netlist with the probe twice stops the bench} -body {
    geometry::check_devices [netlist twice 36 18 {} 2] bitcell_probe
} -returnCodes error -match glob -result {*holds 2 subcircuits named bitcell_probe, not one*}

test netlist_missing {a missing netlist stops the bench} -body {
    geometry::check_devices [file join $scratch absent.spice] bitcell_probe
} -returnCodes error -match glob -result {*no netlist at*}

# LAYOUT, THROUGH THE WHOLE BENCH
# By hand from bitcell_frame at the default sizes. Width 2 x 2.355 = 4.71 um:
# the wordline contact 0.18 um in from the edge, 0.085 + 0.19 um to the
# pull-down's diffusion, 0.64 um of pull-down, 0.34 + 0.18 um across the n-well
# edge, 0.42 um of pull-up, then 0.235 + 0.085 um to the inverter contact on
# the centre line. Height 1.27 um, set by the two inverter contact pads on the
# centre line: 2 x (0.395 + 0.135) + 0.21, where 0.395 um is the lower gate's
# centre (0.18 + 0.085 + 0.055 + 0.075). Area 5.9817 um2.

test layout_probe {the built probe gives the hand-calculated pitch} -body {
    bench probe [file join $scratch probe gds bitcell_probe.gds] [netlist complete 36 18]
} -result {0 {column_pitch_um = 4.71
row_pitch_um = 1.27
bitcell_area_um2 = 5.9817}}

test layout_uneven {an uneven column pitch stops the bench} -body {
    bench uneven [file join $scratch uneven bitcell_probe.gds] [netlist complete 36 18]
} -match glob -result {1 *column pitch is not uniform*}

test layout_incomplete {an array with a cell missing stops the bench} -body {
    bench incomplete [file join $scratch incomplete bitcell_probe.gds] [netlist complete 36 18]
} -match glob -result {1 *3 bitcell instances do not fill 2 columns by 2 rows*}

test layout_apart {columns that do not abut stop the bench} -body {
    bench apart [file join $scratch apart bitcell_probe.gds] [netlist complete 36 18]
} -match glob -result {1 *cells do not abut*}

test layout_missing {a missing layout stops the bench} -body {
    bench missing [file join $scratch absent.gds] [netlist complete 36 18]
} -match glob -result {1 *no layout at*}

test layout_netlist_short {the bench checks the netlist before it prints} -body {
    bench short [file join $scratch probe gds bitcell_probe.gds] [netlist short 35 18]
} -match glob -result {1 *not 36*}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_geometry: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
