#!/usr/bin/env tclsh
# Writes the model lines of one section of the kit's combined library with whole
# paths, the same form that signoff puts in its decks: a .lib statement costs
# 3 to 4 s a run, the include list 0.2 s.
#
#   tclsh tools/kit_header.tcl SECTION [res_corner cap_corner] > header.spice

proc section_lines {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            break
        }
        set first [lindex $words 0]
        if {$first eq ".lib"} {
            set nested [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
            lappend lines {*}[section_lines $nested [lindex $words 2]]
        } elseif {$first eq ".include"} {
            lappend lines ".include [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]"
        } elseif {[string index $first 0] eq "."} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "no section $name in $path"
    }
    return $lines
}

if {[llength $argv] ni {1 3}} {
    puts stderr "usage: tclsh tools/kit_header.tcl SECTION \[res_corner cap_corner\]"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "kit_header: PDK_ROOT is not set"
    exit 2
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    puts stderr "kit_header: cannot read $library"
    exit 2
}
if {[catch {section_lines $library [lindex $argv 0]} lines]} {
    puts stderr "kit_header: $lines"
    exit 2
}
set text [join $lines "\n"]
# The kit pairs its passive corners with typical transistors only, so they are swapped in here.
if {[llength $argv] == 3} {
    lassign $argv section res cap
    set text [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical res_${res}__cap_$cap] $text]
}
puts $text
