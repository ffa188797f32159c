# Run inside Magic: magic -dnull -noconsole -rcfile $MAGICRC tests/test_generators.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout bitcell_probe.tcl]
source [file join $root layout sense_amp.tcl]

set scratch [file join [file normalize [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]] test_generators]
file delete -force $scratch

# Each case draws into a folder of its own, so a stopped script can be seen
# to have written nothing.
proc fresh {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    return $folder
}

proc written {folder} {
    return [llength [glob -nocomplain -directory $folder *.mag *.gds]]
}

proc draw_fails {name procedure params} {
    set folder [fresh $name]
    set failed [catch {$procedure [dict merge $params [dict create outdir $folder]]} message]
    return [list $failed [written $folder] $message]
}

# DEVICE WIDTH AGAINST THE KIT MINIMUM

test width_at_minimum {0.42 um access device is drawn} -body {
    lrange [draw_fails width_at_minimum bitcell_draw {access_w 0.42}] 0 1
} -result {0 2}

test width_under_minimum {0.415 um access device stops the script} -body {
    draw_fails width_under_minimum bitcell_draw {access_w 0.415}
} -match glob -result {1 0 {*access device width = 0.415 um is under the kit minimum of 0.42 um*}}

test pullup_under_minimum {0.36 um pull-up stops the probe} -body {
    draw_fails pullup_under_minimum bitcell_probe_draw {pu_w 0.36}
} -match glob -result {1 0 {*pull-up width = 0.36 um is under the kit minimum*}}

test length_under_minimum {0.145 um gate length stops the script} -body {
    draw_fails length_under_minimum bitcell_draw {l 0.145}
} -match glob -result {1 0 {*length = 0.145 um is under the kit minimum of 0.15 um*}}

test pulldown_under_access {pull-down narrower than the access device stops the script} -body {
    draw_fails pulldown_under_access bitcell_draw {pd_w 0.42 access_w 0.5}
} -match glob -result {1 0 {*pull-down width 0.42 um is under the access width 0.5 um*}}

test pulldown_equal_access {pull-down as wide as the access device is drawn} -body {
    lrange [draw_fails pulldown_equal_access bitcell_draw {pd_w 0.42 access_w 0.42}] 0 1
} -result {0 2}

# MANUFACTURING GRID

test size_on_grid {0.645 um pull-down is on the grid and drawn} -body {
    lrange [draw_fails size_on_grid bitcell_draw {pd_w 0.645}] 0 1
} -result {0 2}

test size_off_grid {0.643 um pull-down is off the grid} -body {
    draw_fails size_off_grid bitcell_draw {pd_w 0.643}
} -match glob -result {1 0 {*pull-down width = 0.643 um is off the 0.005 um manufacturing grid*}}

test ring_gap_off_grid {a ring gap off the grid stops the probe} -body {
    draw_fails ring_gap_off_grid bitcell_probe_draw {ring_gap 0.302}
} -match glob -result {1 0 {*ring_gap = 0.302 um is off the 0.005 um manufacturing grid*}}

# GARBLED AND MISSING INPUT

test width_not_a_number {a width that is not a number stops the script} -body {
    draw_fails width_not_a_number bitcell_draw {pu_w 0.42u}
} -match glob -result {1 0 {*pull-up width is not a number: '0.42u'*}}

test width_empty {an empty width stops the script} -body {
    draw_fails width_empty bitcell_draw {pd_w {}}
} -match glob -result {1 0 {*is not a number*}}

test ring_without_contents {a ring told nothing of what it surrounds stops} -body {
    draw_fails ring_without_contents tap_ring_draw {inner {0 0 10 10}}
} -match glob -result {1 0 {*needs inner and contents*}}

test probe_even_rows {an even row count stops the probe, which needs a centre cell} -body {
    draw_fails probe_even_rows bitcell_probe_draw {rows 4}
} -match glob -result {1 0 {*rows must be an odd whole number of 3 or more, not '4'*}}

test probe_rows_garbled {a row count that is not a whole number stops the probe} -body {
    draw_fails probe_rows_garbled bitcell_probe_draw {rows 3.5}
} -match glob -result {1 0 {*rows must be an odd whole number*}}

# RING AGAINST WHAT IT SURROUNDS

test ring_at_clearance {a ring exactly 0.27 um clear of its contents is drawn} -body {
    lrange [draw_fails ring_at_clearance tap_ring_draw {inner {-0.27 -0.27 5.27 5.27} contents {0 0 5 5}}] 0 1
} -result {0 0}

test ring_short_of_clearance {a ring 0.265 um clear on one side stops the script} -body {
    draw_fails ring_short_of_clearance tap_ring_draw {inner {-0.27 -0.27 5.265 5.27} contents {0 0 5 5}}
} -match glob -result {1 0 {*is smaller than what it surrounds*}}

test ring_inside_contents {a ring smaller than the array stops the probe} -body {
    draw_fails ring_inside_contents bitcell_probe_draw {ring_gap 0.2}
} -match glob -result {1 0 {*is smaller than what it surrounds*}}

test ring_too_narrow {a ring narrower than one tap contact stops the script} -body {
    draw_fails ring_too_narrow tap_ring_draw {inner {-1 -1 6 6} contents {0 0 5 5} ring_w 0.28}
} -match glob -result {1 0 {*tap ring width = 0.28 um is under the kit minimum of 0.29 um*}}

test strip_outside_ring {an n-well strip past the ring stops the script} -body {
    draw_fails strip_outside_ring tap_ring_draw {inner {-1 -1 6 6} contents {0 0 5 5} strips {{4 7}}}
} -match glob -result {1 0 {*lies outside the ring*}}

test strip_too_thin {an n-well strip under the n-well width stops the script} -body {
    draw_fails strip_too_thin tap_ring_draw {inner {-1 -1 6 6} contents {0 0 5 5} strips {{1 1.8}}}
} -match glob -result {1 0 {*narrower than the n-well rule*}}

# PROBE GEOMETRY

test probe_strips_columns {every column is one n-well strip, placed alike whatever the flip} -body {
    set frame [bensup::bitcell_frame [bitcell_defaults]]
    set width [dict get $frame width]
    set well [dict get $frame nwell_x1]
    expr {[bitcell_probe_strips $frame 3] eq [list [list $well [expr {$width - $well}]] \
        [list [expr {$width + $well}] [expr {2 * $width - $well}]] \
        [list [expr {2 * $width + $well}] [expr {3 * $width - $well}]]]}
} -result 1

test frame_turn {a box turned twice comes back} -body {
    set frame [bensup::bitcell_frame [bitcell_defaults]]
    bensup::turn $frame {*}[bensup::turn $frame 10 20 30 40]
} -result {10 20 30 40}

test frame_default_size {the default cell is 4.71 by 1.27 um} -body {
    set frame [bensup::bitcell_frame [bitcell_defaults]]
    list [expr {[dict get $frame width] * $bensup::unit}] [expr {[dict get $frame height] * $bensup::unit}]
} -match glob -result {4.71* 1.27*}

test strip_sides_garbled {a ring with an unknown strip side stops the script} -body {
    draw_fails strip_sides_garbled tap_ring_draw {inner {-1 -1 6 6} contents {0 0 5 5} strip_sides top}
} -match glob -result {1 0 {*strip_sides must be left_right or bottom_top, not 'top'*}}

test strip_beside_columns {a column strip past the ring's side stops the script} -body {
    draw_fails strip_beside_columns tap_ring_draw {inner {-1 -1 6 6} contents {0 0 5 5} strips {{4 7}} strip_sides bottom_top}
} -match glob -result {1 0 {*lies outside the ring*}}

test strips_of_columns_drawn {a ring with column strips is drawn} -body {
    lrange [draw_fails strips_of_columns_drawn tap_ring_draw {inner {-1 -1 6 6} contents {0 0 5 5} strips {{1 2}} strip_sides bottom_top}] 0 1
} -result {0 0}

test probe_drawn {the default probe writes every cell} -body {
    set folder [fresh probe_drawn]
    bitcell_probe_draw [dict create outdir $folder]
    lsort [glob -tails -directory $folder *.mag]
} -result {bitcell.mag bitcell_probe.mag bitcell_probe_ring.mag cross_coupled_pair.mag}

# LATCH PAIR

# The pair is saved by the cell that places it, so a drawn pair writes nothing.
test latch_width_at_minimum {0.42 um NMOS A fingers are drawn} -body {
    lrange [draw_fails latch_width_at_minimum latch_pair_draw {nmos_a_w 0.42}] 0 1
} -result {0 0}

test latch_width_under_minimum {0.415 um NMOS B fingers stop the script} -body {
    draw_fails latch_width_under_minimum latch_pair_draw {nmos_b_w 0.415}
} -match glob -result {1 0 {*NMOS B width = 0.415 um is under the kit minimum of 0.42 um*}}

test latch_length_under_minimum {a 0.145 um PMOS length stops the script} -body {
    draw_fails latch_length_under_minimum latch_pair_draw {pmos_l 0.145}
} -match glob -result {1 0 {*PMOS length = 0.145 um is under the kit minimum of 0.15 um*}}

test latch_width_off_grid {2.002 um NMOS A fingers are off the grid} -body {
    draw_fails latch_width_off_grid latch_pair_draw {nmos_a_w 2.002}
} -match glob -result {1 0 {*NMOS A width = 2.002 um is off the 0.005 um manufacturing grid*}}

test latch_width_not_a_number {a PMOS width that is not a number stops the script} -body {
    draw_fails latch_width_not_a_number latch_pair_draw {pmos_w 0.84u}
} -match glob -result {1 0 {*PMOS width is not a number: '0.84u'*}}

test latch_ring_gap_short {a guard ring gap under the diffusion spacing stops the script} -body {
    draw_fails latch_ring_gap_short latch_pair_draw {ring_gap 0.265}
} -match glob -result {1 0 {*guard ring gap = 0.265 um is under the kit minimum of 0.27 um*}}

test latch_drawn {the default pair has its spines placed as mirror images} -body {
    set pair [latch_pair_draw]
    list [expr {[dict get $pair spine_x] + [dict get $pair spine_y] == [dict get $pair width]}] \
        [expr {[lindex [dict get $pair x_ends] end] - [lindex [dict get $pair x_ends] 0] \
            == [lindex [dict get $pair y_ends] end] - [lindex [dict get $pair y_ends] 0]}]
} -result {1 1}

# SENSE AMPLIFIER

test sense_tail_at_minimum {0.42 um tail fingers are drawn} -body {
    lrange [draw_fails sense_tail_at_minimum sense_amp_draw {tail_w 0.42}] 0 1
} -result {0 2}

test sense_iso_under_minimum {0.415 um isolation devices stop the script} -body {
    draw_fails sense_iso_under_minimum sense_amp_draw {iso_w 0.415}
} -match glob -result {1 0 {*isolation device width = 0.415 um is under the kit minimum of 0.42 um*}}

test sense_pair_under_minimum {a pair size under the minimum stops the sense amplifier too} -body {
    draw_fails sense_pair_under_minimum sense_amp_draw {nmos_a_w 0.415}
} -match glob -result {1 0 {*NMOS A width = 0.415 um is under the kit minimum*}}

test sense_length_off_grid {a 0.152 um logic length is off the grid} -body {
    draw_fails sense_length_off_grid sense_amp_draw {logic_l 0.152}
} -match glob -result {1 0 {*logic NMOS length = 0.152 um is off the 0.005 um manufacturing grid*}}

test sense_width_not_a_number {a tail width that is not a number stops the script} -body {
    draw_fails sense_width_not_a_number sense_amp_draw {tail_w one}
} -match glob -result {1 0 {*tail width is not a number: 'one'*}}

test sense_drawn {the default sense amplifier writes itself and its pair} -body {
    set folder [fresh sense_drawn]
    sense_amp_draw [dict create outdir $folder]
    lsort [glob -tails -directory $folder *.mag]
} -result {latch_pair.mag sense_amp.mag}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_generators: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
