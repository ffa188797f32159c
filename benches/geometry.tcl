# Run inside Magic by benches/geometry.sh, or sourced by tests/test_geometry.tcl
namespace eval geometry {
    # 9 cells of the probe, each 4 nfets (2 pull-down, 2 access) and 2 pfets
    variable expected [dict create sky130_fd_pr__nfet_01v8 36 sky130_fd_pr__pfet_01v8 18]
}

# Device count by model in one subcircuit of a netlist.
proc geometry::count_devices {path cell} {
    if {![file isfile $path]} {
        error "geometry: no netlist at '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set counts [dict create]
    set inside 0
    set found 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            if {$inside} {
                incr found
            }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            foreach word [lrange $words 1 end] {
                if {[string match sky130_fd_pr__* $word]} {
                    dict incr counts $word
                    break
                }
            }
        }
    }
    if {$found != 1} {
        error "geometry: the netlist holds $found subcircuits named $cell, not one"
    }
    return $counts
}

proc geometry::check_devices {path cell} {
    variable expected
    set counts [count_devices $path $cell]
    dict for {model count} $expected {
        set got [expr {[dict exists $counts $model] ? [dict get $counts $model] : 0}]
        if {$got != $count} {
            error "geometry: $cell in '$path' holds $got $model, not $count"
        }
    }
    dict for {model count} $counts {
        if {![dict exists $expected $model]} {
            error "geometry: $cell in '$path' holds $count $model, which the probe does not use"
        }
    }
    return $counts
}

# Distinct sorted values of one coordinate, and their single step.
proc geometry::step {values size what} {
    set values [lsort -integer -unique $values]
    if {[llength $values] < 2} {
        error "geometry: fewer than two ${what}s of bitcells"
    }
    set steps {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend steps [expr {$b - $a}]
    }
    set steps [lsort -integer -unique $steps]
    if {[llength $steps] != 1} {
        error "geometry: the $what pitch is not uniform: [join $steps {, }] internal units"
    }
    if {$steps != $size} {
        error "geometry: the $what pitch is $steps internal units but a bitcell is $size wide; cells do not abut"
    }
    return [list [llength $values] $steps]
}

# Column and row pitch in um of the bitcells placed in a cell of a GDS file.
proc geometry::pitch {gds top {child bitcell}} {
    if {![file isfile $gds]} {
        error "geometry: no layout at '$gds'"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "geometry: '$gds' has no cell $top"
    }
    load $top
    select top cell
    set xs {}
    set ys {}
    set sizes {}
    set cells 0
    foreach instance [instance list children] {
        if {[instance list celldef $instance] ne $child} continue
        # The abutment box, not the drawn extent: implants of the edge diffusion reach past the cell
        lassign [instance list abutment $instance] x1 y1 x2 y2
        lappend xs $x1
        lappend ys $y1
        lappend sizes [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        incr cells
    }
    if {$cells == 0} {
        error "geometry: $top holds no $child"
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        error "geometry: the $child instances differ in size: $sizes"
    }
    lassign [lindex $sizes 0] width height
    lassign [step $xs $width column] columns column_pitch
    lassign [step $ys $height row] rows row_pitch
    if {$columns * $rows != $cells} {
        error "geometry: $cells $child instances do not fill $columns columns by $rows rows"
    }
    set unit [cif scale out]
    return [list [expr {round($column_pitch * $unit * 1e4) / 1e4}] [expr {round($row_pitch * $unit * 1e4) / 1e4}]]
}

proc geometry::main {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "geometry: $name is not set"
        }
    }
    # The tests point GEOMETRY_GDS at layouts of their own
    set gds [expr {[info exists ::env(GEOMETRY_GDS)] ? $::env(GEOMETRY_GDS) : "build/gds/bitcell_probe.gds"}]
    geometry::check_devices $::env(SIGNOFF_NETLIST) bitcell_probe
    lassign [geometry::pitch $gds bitcell_probe] column row
    set handle [open [file join $::env(SIGNOFF_DIR) geometry.txt] w]
    puts $handle "column_pitch_um = $column"
    puts $handle "row_pitch_um = $row"
    puts $handle [format "bitcell_area_um2 = %.4f" [expr {$column * $row}]]
    close $handle
}

if {![info exists ::geometry_sourced]} {
    set status 0
    if {[catch geometry::main message]} {
        puts stderr $message
        set status 1
    }
    exit $status
}
