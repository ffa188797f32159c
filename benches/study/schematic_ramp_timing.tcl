#!/usr/bin/env tclsh
# Types out a deck of 256 schematic bitcells with mismatch, runs two supply
# ramps in one ngspice run through run_study.sh and reports the wall time of
# each step.
#
#   tclsh benches/study/schematic_ramp_timing.tcl RUN_FOLDER [PRINT_STEP]

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh benches/study/schematic_ramp_timing.tcl RUN_FOLDER \[PRINT_STEP\]"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file normalize [lindex $argv 0]]
set step [expr {[llength $argv] == 2 ? [lindex $argv 1] : "10n"}]
file mkdir $folder

proc write_deck {path body} {
    set handle [open $path w]
    puts $handle $body
    close $handle
}

set cells ""
for {set i 0} {$i < 256} {incr i} {
    append cells "X$i bl bl wl q$i qb$i vdd 0 bitcell\n"
}
set common "256 schematic bitcells, two ramps
.include study_tt_mm.spice
.include [file join $root cells bitcell.spice]
.option seed=7
.temp 27
.param vfinal=1.8
VDD vdd 0 PWL(0 0 1u {vfinal})
VWL wl 0 0
VBL bl 0 0
$cells"

# LOAD ONLY
write_deck [file join $folder load.sp] "$common.tran $step 2u\n.control\nquit\n.endc\n.end"

# ENROLLMENT RAMP, THEN A SECOND RAMP AT 1.62 V, 125 C
write_deck [file join $folder ramps.sp] "$common.tran $step 2u
.control
run
alterparam vfinal=1.62
reset
option temp=125
run
.endc
.end"

foreach deck {load ramps} {
    set start [clock milliseconds]
    set command [list sh [file join $root benches study run_study.sh] [file join $folder $deck.sp]]
    if {[catch {exec {*}$command > [file join $folder $deck.log] 2>@1} message]} {
        puts stderr "schematic_ramp_timing: ngspice failed on $deck.sp: $message"
        exit 1
    }
    puts [format "%s_s = %.1f" $deck [expr {([clock milliseconds] - $start) / 1000.0}]]
}
