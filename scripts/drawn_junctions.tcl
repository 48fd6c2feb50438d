#!/usr/bin/env tclsh
# The array netlist that the benches simulate: Magic's extraction with drawn junctions on MOS
# devices whose source and drain are one net
#
#   tclsh scripts/drawn_junctions.tcl MAGIC_NETLIST OUTPUT
#
# Magic merges both sides of such a device into one terminal that carries one diffusion's area,
# and ext2spice then fills the empty second terminal with the whole net's Metal1 area and
# perimeter (as=6.058p ps=49.72u on the 1.5 um boost devices, drawn 0.51p and 3.68u). Each side
# of these devices is one drawn diffusion, so both terminals take the smaller non-zero extracted
# value, and a terminal that ext2spice left at zero takes the other's. Other lines are copied.

namespace eval junctions {}

proc junctions::join_lines {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    return $statements
}

proc junctions::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum])?$} $text -> value unit]} {
        error "not a number: $text"
    }
    if {$unit eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale [string tolower $unit]]}]
}

# One MOS line with drain and source on one net, mended; returns the line unchanged otherwise
proc junctions::mend {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![regexp -nocase {^x} [lindex $words 0]] \
            || ![regexp -nocase {^sg13_(lv|hv)_[np]mos$} [lindex $words 5]]} {
        return [list $line 0]
    }
    lassign $words name drain gate source bulk model
    if {$drain ne $source} {
        return [list $line 0]
    }
    set values {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "$name: cannot read '$word'"
        }
        dict set values [string tolower $key] $value
    }
    foreach key {ad as pd ps} {
        if {![dict exists $values $key]} {
            error "$name: no $key on a device with source and drain on one net"
        }
    }
    set drain_area [number [dict get $values ad]]
    set source_area [number [dict get $values as]]
    if {$drain_area <= 0 && $source_area <= 0} {
        return [list $line 0]
    }
    if {$source_area <= 0 || ($drain_area > 0 && $drain_area <= $source_area)} {
        set area ad
    } else {
        set area as
    }
    set perimeter [expr {$area eq "ad" ? "pd" : "ps"}]
    set kept_area [dict get $values $area]
    set kept_perimeter [dict get $values $perimeter]
    dict set values ad $kept_area
    dict set values as $kept_area
    dict set values pd $kept_perimeter
    dict set values ps $kept_perimeter
    set out [list $name $drain $gate $source $bulk $model]
    dict for {key value} $values {
        lappend out "$key=$value"
    }
    return [list [join $out " "] 1]
}

proc junctions::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: drawn_junctions.tcl MAGIC_NETLIST OUTPUT"
    }
    lassign $arguments source target
    if {![file readable $source]} {
        error "cannot read $source"
    }
    set stream [open $source]
    set text [read $stream]
    close $stream
    if {![regexp -line -nocase {^\.subckt sa_array } $text]} {
        error "$source: no .subckt sa_array"
    }
    set lines {}
    set mended 0
    foreach line [join_lines $text] {
        lassign [mend $line] line changed
        incr mended $changed
        lappend lines $line
    }
    if {$mended == 0} {
        error "$source: no device with source and drain on one net"
    }
    if {![string match {\**} [lindex $lines 0]]} {
        error "$source: no title line"
    }
    set lines [lreplace $lines 0 0 "* sa_array, extracted by Magic, with drawn junctions on $mended devices whose source and drain share a net"]
    set stream [open $target w]
    puts $stream [join $lines \n]
    close $stream
    puts "drawn_junctions: $mended devices mended, written to $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {junctions::main $argv} message]} {
        puts stderr "drawn_junctions: $message"
        exit 1
    }
}
