#!/usr/bin/env tclsh
# Counts the cell pins on the raw CLK port of a synthesised Verilog netlist.
#
#   tclsh scripts/clk_loads.tcl build/sa_seq.v ?PORT?
#
# prints `clk_loads = N` and exits non-zero when the netlist is missing or cannot be read.

namespace eval clk_loads {}

# Identifiers in a net expression, escaped ones included
proc clk_loads::names {expression} {
    set result {}
    regsub -all {[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $expression { } expression
    foreach {match escaped plain} [regexp -all -inline \
            {\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*(?:\s*\[[0-9:]+\])?)} $expression] {
        if {$escaped ne ""} {
            lappend result $escaped
        } else {
            lappend result [regsub -all {\s} $plain {}]
        }
    }
    return $result
}

# Statements of the one module in the file, without comments
proc clk_loads::statements {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    regsub -all {\(\*.*?\*\)} $text { } text
    if {![regexp {^\s*module\s+(\S+)\s*\(([^;]*)\)\s*;(.*)\mendmodule\s*$} $text -> module ports body]} {
        error "$path: no single complete module"
    }
    set body [string trim $body]
    if {$body ne "" && [string index $body end] ne ";"} {
        error "$path: text after the last statement"
    }
    set result {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement ne ""} {
            lappend result $statement
        }
    }
    return $result
}

proc clk_loads::count {path {port CLK}} {
    set alias [dict create $port $port]
    set connections {}
    set declared 0
    foreach statement [statements $path] {
        if {[regexp {^(input|output|inout|wire)\M(.*)$} $statement -> kind rest]} {
            if {$kind eq "input" && $port in [names [regsub {\[[0-9:]+\]} $rest {}]]} {
                set declared 1
            }
        } elseif {[regexp {^assign (.+?) = (.+)$} $statement -> target source]} {
            lappend connections [list assign [names $target] [names $source]]
        } elseif {[regexp {^(\\?\S+) (\\?\S+) ?\((.*)\)$} $statement -> cell instance pins]} {
            set pins [string trim $pins]
            if {$pins ne "" && [string index $pins 0] ne "."} {
                error "$path: instance $instance connects by position"
            }
            foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $pins] {
                lappend connections [list pin [names $net] "$instance.$pin"]
            }
        } else {
            error "$path: cannot parse `[string range $statement 0 60]`"
        }
    }
    if {!$declared} {
        error "$path: no input port $port"
    }

    # Follow assign chains until no new alias of the port appears
    set nets [list $port]
    set grown 1
    while {$grown} {
        set grown 0
        foreach connection $connections {
            lassign $connection kind left right
            if {$kind ne "assign"} continue
            set joined [concat $left $right]
            set touches 0
            foreach net $joined {
                if {$net in $nets} {
                    set touches 1
                }
            }
            if {!$touches} continue
            if {[llength $left] != 1 || [llength $right] != 1} {
                error "$path: $port passes through a multi-bit or logic assign"
            }
            foreach net $joined {
                if {$net ni $nets} {
                    lappend nets $net
                    set grown 1
                }
            }
        }
    }

    set loads 0
    foreach connection $connections {
        lassign $connection kind left right
        if {$kind ne "pin"} continue
        foreach net $left {
            if {$net in $nets} {
                incr loads
            }
        }
    }
    return $loads
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh clk_loads.tcl NETLIST ?PORT?"
        exit 2
    }
    if {[catch {clk_loads::count {*}$::argv} loads]} {
        puts stderr "clk_loads: $loads"
        exit 1
    }
    puts "clk_loads = $loads"
}
