# Reads the subcircuits of a SPICE file and the files it includes, so that a
# layout generator can take its devices from the schematic.

namespace eval netlist {}

# Joins continuation lines and drops comments. Returns the logical lines.
proc netlist::lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Every subcircuit of the file and its includes: a dict of name to
# {ports {...} items {...}}, each item a list of the card's words.
proc netlist::load {path {subckts {}}} {
    set folder [file dirname $path]
    set current ""
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".include"} {
            set subckts [load [file join $folder [string trim [lindex $words 1] {"'}]] $subckts]
        } elseif {$card eq ".subckt"} {
            if {$current ne ""} {
                error "netlist: $path: .subckt [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            dict set subckts $current [dict create ports [lrange $words 2 end] items {}]
        } elseif {$card eq ".ends"} {
            if {$current eq ""} {
                error "netlist: $path: .ends outside a subcircuit"
            }
            set current ""
        } elseif {$current ne ""} {
            dict with subckts $current {
                lappend items $words
            }
        }
    }
    if {$current ne ""} {
        error "netlist: $path: $current has no .ends"
    }
    return $subckts
}

# The devices of subcircuit name with every instance of a subcircuit opened,
# except those in keep, which are returned apart. Net and instance names of
# opened instances take the path of instances above them, joined by "/".
# Returns {devices kept}: devices as dicts inst type d g s b w l, kept as
# {inst cell nets}.
proc netlist::flatten {subckts name {keep {}} {prefix ""} {map {}}} {
    if {![dict exists $subckts $name]} {
        error "netlist: no subcircuit $name"
    }
    set devices {}
    set kept {}
    foreach words [dict get $subckts $name items] {
        set inst [lindex $words 0]
        if {[string toupper [string index $inst 0]] ne "X"} {
            error "netlist: $name: $inst is not a subcircuit instance"
        }
        set params {}
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set cell [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set global {}
        foreach net $nets {
            lappend global [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        set path "$prefix$inst"
        if {$cell in {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
            if {[llength $global] != 4 || ![dict exists $params w] || ![dict exists $params l]} {
                error "netlist: $name: $inst needs four nets, W and L"
            }
            if {[dict exists $params m] || [dict exists $params nf]} {
                error "netlist: $name: $inst has m or nf; the generator draws one device per instance"
            }
            lassign $global d g s b
            lappend devices [dict create inst $path type [expr {$cell eq "sky130_fd_pr__nfet_01v8" ? "n" : "p"}] \
                d $d g $g s $s b $b w [dict get $params w] l [dict get $params l]]
        } elseif {$cell in $keep} {
            lappend kept [list $path $cell $global]
        } elseif {[dict exists $subckts $cell]} {
            set ports [dict get $subckts $cell ports]
            if {[llength $ports] != [llength $global]} {
                error "netlist: $name: $inst gives [llength $global] nets to $cell, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $global {
                dict set inner $port $net
            }
            lassign [flatten $subckts $cell $keep "$path/" $inner] more more_kept
            lappend devices {*}$more
            lappend kept {*}$more_kept
        } else {
            error "netlist: $name: $inst is of $cell, which is neither a kit device nor a subcircuit read"
        }
    }
    return [list $devices $kept]
}
