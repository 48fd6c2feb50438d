# Writes the routed sa_seq as a SPICE subcircuit of kit cells, with each net's wire capacitance.
# Usage: tclsh scripts/routed_spice.tcl NETLIST SPEF OUTPUT [KIT_SPICE]

namespace eval routed {
    variable ports {CLK RD PD WAKE0 WAKE1 WAKE2 WAKE3 WAKE4 WAKE5 REFSEL0 REFSEL1 PREI_EN PREO_EN
        BIAS_EN CAN_EN REFR_EN REFB_EN ISO_EN SAE_EN LATRST EN BOOST PARK VSEL0 VSEL1 VSEL2 VSEL3
        BSEL0 BSEL1 BSEL2 BSEL3 READY}
}

# Verilog or SPEF name to a SPICE node: escapes dropped, bus bits as WAKE0, other marks as _
proc routed::spice_name {name} {
    set name [string map {\\ {}} [string trim $name]]
    regsub -all {\[([0-9]+)\]} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# {cell {pins {...} empty 0|1}} from the kit's SPICE library
proc routed::kit_cells {text} {
    set cells {}
    set cell ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell [dict create pins [lrange $words 2 end] empty 1]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^[xm]} $first]} {
            dict set cells $cell empty 0
        }
    }
    if {![dict size $cells]} {
        error "no .subckt in the kit library"
    }
    return $cells
}

# {ports {...} instances {{name cell {pin net ...}} ...} assigns {{to from} ...}} from a flat netlist
proc routed::read_verilog {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set ports {}
    set instances {}
    set assigns {}
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^endmodule} $statement]} {
            set ended 1
            set statement [string trim [string range $statement 9 end]]
            if {$statement eq ""} continue
        }
        if {[regexp {^module } $statement] || [regexp {^wire } $statement]} continue
        if {[regexp {^(input|output|inout) (?:\[(\d+):(\d+)\] )?(.*)$} $statement -> - high low names]} {
            foreach name [split $names ,] {
                set name [spice_name $name]
                if {$high eq ""} {
                    lappend ports $name
                } else {
                    for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                        lappend ports $name$bit
                    }
                }
            }
        } elseif {[regexp {^assign (\S+) = (\S+)$} $statement -> to from]} {
            if {[regexp {'} $from]} {
                error "constant in assign: $statement"
            }
            lappend assigns [list [spice_name $to] [spice_name $from]]
        } elseif {[regexp {^(\w+) (\\\S+|\w+) \((.*)\)$} $statement -> cell name body]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
                if {[regexp {'} $net]} {
                    error "constant on $name pin $pin"
                }
                dict set pins $pin [expr {[string trim $net] eq "" ? "" : [spice_name $net]}]
            }
            lappend instances [list [spice_name $name] $cell $pins]
        } else {
            error "unreadable statement in netlist: [string range $statement 0 60]"
        }
    }
    if {!$ended} {
        error "netlist has no endmodule"
    }
    return [dict create ports $ports instances $instances assigns $assigns]
}

# {net farads} of total wire capacitance from a SPEF
proc routed::read_spef {text} {
    if {![regexp {\*SPEF} $text]} {
        error "not a SPEF file"
    }
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $text -> scale unit]} {
        error "SPEF has no C_UNIT"
    }
    set units {PF 1e-12 FF 1e-15 NF 1e-9 UF 1e-6}
    if {![dict exists $units [string toupper $unit]] || ![string is double -strict $scale]} {
        error "SPEF C_UNIT '$scale $unit' is unknown"
    }
    set factor [expr {$scale * [dict get $units [string toupper $unit]]}]
    set names {}
    set caps {}
    foreach line [split $text \n] {
        if {[regexp {^(\*[0-9]+)\s+(\S+)\s*$} $line -> key name]} {
            dict set names $key $name
        } elseif {[regexp {^\*D_NET\s} $line]} {
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $line -> key value] ||
                    ![string is double -strict $value]} {
                error "unreadable SPEF line: $line"
            }
            set name [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
            if {[string match {\**} $name]} {
                error "SPEF net $key is not in the name map"
            }
            dict set caps [spice_name $name] [expr {$value * $factor}]
        }
    }
    if {![dict size $caps]} {
        error "SPEF has no D_NET"
    }
    return $caps
}

# SPICE text of the subcircuit
proc routed::write {design caps kit netlist_name spef_name} {
    variable ports
    foreach port $ports {
        if {$port ni [dict get $design ports]} {
            error "netlist has no port $port"
        }
    }
    foreach port [dict get $design ports] {
        if {$port ni $ports} {
            error "netlist has an unexpected port $port"
        }
    }

    # Instances in the kit's pin order
    set lines {}
    set nets {}
    set used {}
    set dropped 0
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        if {![dict exists $kit $cell]} {
            error "cell $cell of $name is not in the kit library"
        }
        if {[dict get $kit $cell empty]} {
            incr dropped
            continue
        }
        set key [string tolower X$name]
        if {[dict exists $used $key]} {
            error "two instances map to X$name"
        }
        dict set used $key 1
        set nodes {}
        foreach pin [dict get $kit $cell pins] {
            if {$pin in {VDD VSS}} {
                lappend nodes $pin
            } elseif {![dict exists $pins $pin]} {
                error "$name ($cell) has no connection on $pin"
            } elseif {[dict get $pins $pin] eq ""} {
                lappend nodes ${name}_${pin}_open
            } else {
                lappend nodes [dict get $pins $pin]
                dict incr nets [dict get $pins $pin]
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $kit $cell pins]} {
                error "$name ($cell) has no pin $pin in the kit"
            }
        }
        lappend lines "X$name [join $nodes] $cell"
    }

    # Nets that differ only in case are one node to ngspice
    set lower {}
    foreach net [concat [dict keys $nets] $ports] {
        set key [string tolower $net]
        if {[dict exists $lower $key] && [dict get $lower $key] ne $net} {
            error "nets $net and [dict get $lower $key] are one node in SPICE"
        }
        dict set lower $key $net
    }

    set out {}
    lappend out "* sa_seq as routed by the ORFS flow, generated by scripts/routed_spice.tcl from $netlist_name and $spef_name"
    set cells [expr {$dropped == 1 ? "cell with no devices (fill) is" : "cells with no devices (fill) are"}]
    lappend out "* $dropped $cells left out. Each net's wire capacitance from the SPEF, coupling"
    lappend out "* included, is lumped into one capacitor to VSS."
    lappend out ".subckt sa_seq [join $ports] VDD VSS"
    lappend out {*}$lines

    # Ports that share a net
    foreach assign [dict get $design assigns] {
        lassign $assign to from
        if {$to ni $ports} {
            error "assign to $to, which is not a port"
        }
        lappend out "R$to $from $to 1m"
    }

    # Wire capacitance
    foreach net [lsort [dict keys $nets]] {
        if {[dict exists $caps $net]} {
            lappend out [format "C%s %s VSS %.4g" $net $net [dict get $caps $net]]
        } elseif {[dict get $nets $net] > 1 || $net in $ports} {
            error "net $net has no capacitance in the SPEF"
        }
    }
    lappend out ".ends sa_seq"
    return [join $out \n]\n
}

proc routed::read_file {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc routed::main {argv} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        error "usage: routed_spice.tcl NETLIST SPEF OUTPUT \[KIT_SPICE\]"
    }
    lassign $argv netlist spef output kit
    if {$kit eq ""} {
        set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    }
    set design [read_verilog [read_file $netlist]]
    set caps [read_spef [read_file $spef]]
    set cells [kit_cells [read_file $kit]]
    set text [write $design $caps $cells [file tail $netlist] [file tail $spef]]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {routed::main $argv} message]} {
        puts stderr "routed_spice: $message"
        exit 1
    }
}
