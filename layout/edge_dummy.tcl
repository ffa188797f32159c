source [file join [file dirname [info script]] bitcell.tcl]

proc edge_dummy_defaults {} {
    return [bitcell_defaults]
}

# The bitcell for the array border, with both access gates tied to VSS. Its
# diffusion, rails and box are the bitcell's, so it abuts a bitcell in every
# flip, and the metal 1 wordline of a live row still runs across it.
proc edge_dummy_draw {{params {}}} {
    set p [dict merge [edge_dummy_defaults] $params]
    return [bitcell_cell_draw edge_dummy vss $p]
}
