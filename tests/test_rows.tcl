# Run inside Magic: magic -dnull -noconsole -rcfile $MAGICRC tests/test_rows.tcl
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout bensup_array.tcl]
set cases [file join $root tests cases]

set scratch [file join [file normalize [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]] test_rows]
file delete -force $scratch
file mkdir $scratch

proc um {value} {
    return [bensup::grid_units $value test]
}

proc device {inst type d g s b w l} {
    return [dict create inst $inst type $type d $d g $g s $s b $b w $w l $l]
}

# Magic's full DRC of a drawn cell, flattened as signoff checks it: the error kinds
proc drc_kinds {cell} {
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
    set kinds {}
    foreach {why boxes} [drc listall why] {
        lappend kinds $why
    }
    return [lsort -unique $kinds]
}

# The devices of an extracted cell as sorted lines "type d g s b w l", with
# drain and source in name order, since a MOS is symmetric.
proc extracted_devices {cell} {
    load $cell
    set here [pwd]
    cd $::scratch
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    cd $here
    set handle [open [file join $::scratch $cell.spice]]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w)fet_01v8 .*w=(\S+) l=(\S+)} $line -> d g s b type w l]} {
            continue
        }
        lassign [lsort [list $d $s]] d s
        lappend found "$type $d $g $s $b $w $l"
    }
    return [lsort $found]
}

proc block_fails {name params} {
    set failed [catch {rows_block $name [dict merge [dict create ports {} p_rail VDD n_rail VSS outdir $::scratch] $params]} message]
    return [list $failed $message]
}

# NETLIST READER

test reader_include_and_continuation {an include is read and a continuation line joins its card} -body {
    set subckts [netlist::load [file join $::cases rows_top.spice]]
    list [lsort [dict keys $subckts]] [dict get $subckts rows_buffer ports]
} -result {{rows_buffer rows_inverter} {IN OUT VDD VSS}}

test reader_flatten_paths {opened instances give their path to inner nets and devices, ports take the caller's nets} -body {
    set subckts [netlist::load [file join $::cases rows_top.spice]]
    lassign [netlist::flatten $subckts rows_buffer] devices kept
    lmap device $devices {list [dict get $device inst] [dict get $device d] [dict get $device g] [dict get $device type]}
} -result {{X1/XP MID IN p} {X1/XN MID IN n} {X2/XP OUT MID p} {X2/XN OUT MID n}}

test reader_keep {a kept cell is returned apart with its nets} -body {
    set subckts [netlist::load [file join $::cases rows_top.spice]]
    lassign [netlist::flatten $subckts rows_buffer rows_inverter] devices kept
    list [llength $devices] $kept
} -result {0 {{X1 rows_inverter {IN MID VDD VSS}} {X2 rows_inverter {MID OUT VDD VSS}}}}

foreach {case cell pattern} {
    resistor rows_resistor {*R1 is not a subcircuit instance*}
    multiplied rows_multiplied {*has m or nf*}
    no_width rows_no_width {*needs four nets, W and L*}
    short_call rows_short_call {*gives 2 nets to rows_multiplied, which has 3 ports*}
    missing rows_absent {*no subcircuit rows_absent*}
} {
    test reader_refuses_$case "the reader stops on $cell" -body {
        set subckts [netlist::load [file join $::cases rows_garbled.spice]]
        catch {netlist::flatten $subckts $cell} message
        set message
    } -match glob -result $pattern
}

test reader_open_subckt {a subcircuit without .ends stops the reader} -body {
    catch {netlist::load [file join $::cases rows_open.spice]} message
    set message
} -match glob -result {*rows_open has no .ends*}

test reader_missing_file {a missing file stops the reader} -body {
    catch {netlist::load [file join $::cases rows_none.spice]} message
    set message
} -match glob -result {*couldn't open*}

# TRACKS
# Metal 2 spacing is 0.14 um (28 units): spans 28 units apart share a track,
# 27 apart do not, whichever is given first.

foreach {case first second} {
    apart_in_order {A {0 100}} {B {128 200}}
    apart_reversed {B {128 200}} {A {0 100}}
} {
    test tracks_share_$case {spans at the metal 2 spacing share a track} -body {
        set tracks [rows::assign_tracks [dict create {*}$first {*}$second] {} 1000]
        list [dict get $tracks A] [dict get $tracks B]
    } -result {0 0}
}

foreach {case first second} {
    close_in_order {A {0 100}} {B {127 200}}
    close_reversed {B {127 200}} {A {0 100}}
} {
    test tracks_split_$case {spans a unit closer than the spacing take two tracks} -body {
        set tracks [rows::assign_tracks [dict create {*}$first {*}$second] {} 1000]
        lsort [list [dict get $tracks A] [dict get $tracks B]]
    } -result {0 1}
}

test tracks_ports_first {ports take the first tracks, one each, across the block} -body {
    set tracks [rows::assign_tracks [dict create A {0 10} P {0 1000} Q {0 1000}] {P Q} 1000]
    list [dict get $tracks P] [dict get $tracks Q] [dict get $tracks A]
} -result {0 1 2}

test tracks_guarded_first {a guarded port first has an empty track after it} -body {
    set tracks [rows::assign_tracks [dict create P {0 1000} Q {0 1000} R {0 1000}] {P Q R} 1000 {P}]
    list [dict get $tracks P] [dict get $tracks Q] [dict get $tracks R]
} -result {0 2 3}

test tracks_guarded_between {a guarded port after an unguarded one has an empty track on each side} -body {
    set tracks [rows::assign_tracks [dict create P {0 1000} Q {0 1000} R {0 1000}] {P Q R} 1000 {Q}]
    list [dict get $tracks P] [dict get $tracks Q] [dict get $tracks R]
} -result {0 2 4}

test tracks_guarded_pair {two guarded ports in a row share the empty track between them} -body {
    set tracks [rows::assign_tracks [dict create P {0 1000} Q {0 1000} A {0 10}] {P Q} 1000 {P Q}]
    list [dict get $tracks P] [dict get $tracks Q] [dict get $tracks A]
} -result {0 2 4}

# BLOCKS

set inverter [list [device XP p Y A VDD VDD 0.84 0.15] [device XN n Y A VSS VSS 0.42 0.15] \
    [device XL n Y2 Y VSS VSS 0.5 12] [device XQ p Y2 Y VDD VDD 0.42 0.15]]

test block_clean {an inverter and a long device draw without a Magic DRC error, latch-up included} -body {
    rows_block rows_clean [dict create devices $inverter ports {A Y Y2} p_rail VDD n_rail VSS outdir $scratch]
    drc_kinds rows_clean
} -result {}

test block_matches {the drawn block holds the given devices on the given nets} -body {
    extracted_devices rows_clean
} -result [lsort {{p VDD A Y VDD 0.84 0.15} {n VSS A Y VSS 0.42 0.15} {n VSS Y Y2 VSS 0.5 12} {p VDD Y Y2 VDD 0.42 0.15}}]

test block_other_rail {a gate on the other row's rail reaches it through the block's end column} -body {
    set devices [list [device XP p Y VSS VDD VDD 0.42 0.15] [device XN n Y VDD VSS VSS 0.42 0.15]]
    rows_block rows_rails [dict create devices $devices ports {Y} p_rail VDD n_rail VSS outdir $scratch]
    list [drc_kinds rows_rails] [extracted_devices rows_rails]
} -result [list {} [lsort {{p VDD VSS Y VDD 0.42 0.15} {n VSS VDD Y VSS 0.42 0.15}}]]

test block_tall_gets_tap {a device taller than the limit gets a tap column beside it} -body {
    set tall [list [device XN n Y A VSS VSS 0.5 12]]
    set short [list [device XN n Y A VSS VSS 0.5 1]]
    set wide [dict get [rows_block rows_tall [dict create devices $tall ports {A Y} p_rail VDD n_rail VSS outdir $scratch]] width]
    set narrow [dict get [rows_block rows_short [dict create devices $short ports {A Y} p_rail VDD n_rail VSS outdir $scratch]] width]
    expr {$wide - $narrow}
} -result [expr {[um 0.20] + [um 0.41] + [um 0.27]}]

test block_body_off_rail {a body off its row's rail stops the block} -body {
    lindex [block_fails rows_body [dict create devices [list [device XN n Y A VSS VDD 0.42 0.15]]]] 1
} -match glob -result {*body of XN is VDD, not the row's rail VSS*}

test block_lone_net {a net with one terminal that is not a port stops the block} -body {
    lindex [block_fails rows_lone [dict create devices [list [device XN n Y A VSS VSS 0.42 0.15]] ports {A}]] 1
} -match glob -result {*net Y has one terminal in the block and is not a port*}

test block_missing_rail {a device on the other rail where that row is empty stops the block} -body {
    lindex [block_fails rows_norail [dict create devices [list [device XN n Y VDD VSS VSS 0.42 0.15]] ports {Y}]] 1
} -match glob -result {*needs VDD, which no row of this block carries*}

test block_reach_outside {a reach beyond the block stops it} -body {
    lindex [block_fails rows_reach [dict create devices [list [device XN n Y A VSS VSS 0.42 0.15]] ports {A Y} \
        reach [dict create Y [list 100000]]]] 1
} -match glob -result {*Y is reached at 100000, outside the block's width*}

test block_small_device {a device under the kit minimum stops the block} -body {
    lindex [block_fails rows_small [dict create devices [list [device XN n Y A VSS VSS 0.3 0.15]] ports {A Y}]] 1
} -match glob -result {*under the kit minimum*}

test block_bad_type {a device of no known type stops the block} -body {
    lindex [block_fails rows_type [dict create devices [list [device XN q Y A VSS VSS 0.42 0.15]] ports {A Y}]] 1
} -match glob -result {*is of type 'q', not n or p*}

# METAL 3 COLUMNS OF THE ARRAY'S PERIPHERY
# The pitch is 0.70 um, 140 units.

foreach {case used} {in_order {1000 1140} reversed {1140 1000}} {
    test slot_skips_$case {the first free column is a pitch clear of every used one} -body {
        set taken $used
        list [barray::slot taken 1000 {{0 5000}} 140] [lsort -integer $taken]
    } -result {1280 {1000 1140 1280}}
}

test slot_inside_ranges {a column stays a pitch inside every block it joins} -body {
    set taken {}
    barray::slot taken 0 {{0 5000} {500 2000}} 140
} -result 640

test slot_none {no free column stops the drawing} -body {
    set taken {140 280}
    catch {barray::slot taken 140 {{0 420}} 140} message
    set message
} -match glob -result {*no free metal 3 column*}

# Blocks as placed: x0, width and y0 in units.
set placed [dict create \
    a [dict create x0 0 width 100 y0 100] \
    b [dict create x0 0 width 100 y0 50] \
    d [dict create x0 50 width 10 y0 0] \
    e [dict create x0 70 width 10 y0 -10] \
    far [dict create x0 150 width 10 y0 -20]]

test overlap_common {the range common to overlapping blocks} -body {
    barray::overlap {{0 100} {50 60}}
} -result {50 60}

test overlap_none {blocks that share no x stop the drawing} -body {
    catch {barray::overlap {{0 100} {150 160}}} message
    set message
} -match glob -result {*share no x range*}

foreach {case chain} {top_first {a b d e} bottom_first {e d b a}} {
    test groups_$case {a block clear of the group starts a new one with the nearest block above it that it meets} -body {
        barray::groups $placed $chain
    } -result {{a b d} {b e}}
}

test groups_unreachable {a block that meets no block above it stops the drawing} -body {
    catch {barray::groups $placed {a b far}} message
    set message
} -match glob -result {*block far shares no x range with any block above it*}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_rows: $total cases, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
