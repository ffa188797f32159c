source [file join [file dirname [info script]] .. tools tile.tcl]

proc bitcell_probe_defaults {} {
    return [dict merge [bitcell_defaults] [dict create rows 3 columns 3 ring_gap 0.7]]
}

proc bitcell_probe_strips {frame columns} {
    return [tile_strips $frame $columns]
}

proc bitcell_probe_point {frame row column x y} {
    return [tile_point $frame $row $column $x $y]
}

# Live bitcells up to the ring on every side, no dummies, so that the centre
# cell sees live neighbours as inside an array; its Q and QB are ports.
proc bitcell_probe_draw {{params {}}} {
    set p [dict merge [bitcell_probe_defaults] $params]
    foreach key {rows columns} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 3 || $value % 2 == 0} {
            error "bensup: bitcell_probe $key must be an odd whole number of 3 or more, not '$value'"
        }
    }
    set centre [list [expr {[dict get $p rows] / 2}] [expr {[dict get $p columns] / 2}]]
    return [tile_draw [dict merge $p [dict create name bitcell_probe border none node_ports [list $centre]]]]
}
