# Run with tclsh: tclsh tests/test_kit_header.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set script [file normalize [file join [file dirname [info script]] .. tools kit_header.tcl]]

proc header {args} {
    set failed [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $failed $output]
}

test typical_section {tt gives the typical fet parameters with whole paths} -body {
    lassign [header tt] failed output
    list $failed [regexp {\.include /\S+/parameters_fet_tt\.spice} $output] [regexp {\.lib } $output]
} -result {0 1 0}

test every_include_exists {every file that tt_mm includes exists} -body {
    lassign [header tt_mm] failed output
    set missing {}
    foreach {line path} [regexp -all -inline -line {^\.include (\S+)$} $output] {
        if {![file readable $path]} {lappend missing $path}
    }
    list $failed $missing [regexp {MC_MM_SWITCH=1} $output]
} -result {0 {} 1}

test passive_corner {ss with high passives swaps the resistor and capacitor files} -body {
    lassign [header ss high high] failed output
    list $failed [regexp {parameters_res_high} $output] [regexp {res_nom} $output]
} -result {0 1 0}

test unknown_section {a section the kit lacks fails} -body {
    lassign [header nokit] failed output
    list $failed [string match "*no section nokit*" $output]
} -result {1 1}

test no_arguments {no section fails with the usage line} -body {
    lassign [header] failed output
    list $failed [string match "*usage*" $output]
} -result {1 1}

test missing_kit {an empty PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent
    lassign [header tt] failed output
    set ::env(PDK_ROOT) $saved
    list $failed [string match "*cannot read*" $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_kit_header: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
