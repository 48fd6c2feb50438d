#!/usr/bin/env tclsh
# Data files for the datasheet's plots, from a sign-off run's spec folder: plot_data.tcl SPEC OUT

package require csv
source [file join [file dirname [file normalize [info script]]] read_figures.tcl]

namespace eval plotdata {
    variable corners {tt ss_cold ff_hot sf_hot fs_cold}
}

proc plotdata::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc plotdata::spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Offset sigma in mV for each corner and tap, from the offset_sigma rows of values.csv
proc plotdata::offset_sigma {values} {
    variable corners
    set table [dict create]
    set lines [split [string trim $values] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv: unexpected header '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "values.csv: '$line' has [llength $fields] fields"
        }
        lassign $fields row where value unit
        if {$row ne "offset_sigma"} {
            continue
        }
        if {![regexp {^(\S+) refsel=(\d)} $where -> corner tap] || ![string is double -strict $value]} {
            error "values.csv: cannot read '$line'"
        }
        if {$unit ne "mV^2"} {
            error "values.csv: offset_sigma in $unit, not mV^2"
        }
        dict set table $corner $tap [expr {sqrt($value)}]
    }
    set text "# tap  offset sigma (mV) at [join $corners {, }]; from values.csv, row offset_sigma\n"
    for {set tap 0} {$tap < 4} {incr tap} {
        set line $tap
        foreach corner $corners {
            if {![dict exists $table $corner $tap]} {
                error "values.csv: no offset_sigma at $corner refsel=$tap"
            }
            append line [format " %.4g" [dict get $table $corner $tap]]
        }
        append text $line\n
    }
    return $text
}

# Named columns of a wrdata file, with time in ns from origin (seconds)
proc plotdata::columns {path names origin} {
    set data [readfig::load $path]
    set vectors {}
    foreach name [concat time $names] {
        if {![dict exists $data $name]} {
            error "$path: no column $name"
        }
        lappend vectors [dict get $data $name]
    }
    set text "# time (ns)  [join $names]; from [file tail $path]\n"
    set count [llength [lindex $vectors 0]]
    for {set index 0} {$index < $count} {incr index} {
        set values [lmap vector $vectors {lindex $vector $index}]
        set values [lreplace $values 0 0 [expr {([lindex $values 0] - $origin) * 1e9}]]
        append text [join $values] \n
    }
    return $text
}

# Fitted sense parameters of each corner's model run
proc plotdata::sense_fits {spec} {
    variable corners
    set text "# corner index, VDD (V), t0 (ns), tau_L (ns); from each corner's fitted.params\n"
    set index 0
    foreach corner $corners {
        set params [dict create]
        foreach line [split [slurp [file join $spec model $corner fitted.params]] \n] {
            if {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} {
                dict set params $name $value
            }
        }
        foreach name {vdd_v t0_ns tau_latch_ns} {
            if {![dict exists $params $name]} {
                error "$corner fitted.params has no $name"
            }
        }
        append text "$index [dict get $params vdd_v] [dict get $params t0_ns] [dict get $params tau_latch_ns]\n"
        incr index
    }
    return $text
}

proc plotdata::main {spec out} {
    variable corners
    file mkdir $out
    spit [file join $out offset_sigma.dat] [offset_sigma [slurp [file join $spec values.csv]]]
    foreach corner $corners {
        set run [file join $spec model $corner]
        spit [file join $out wake_$corner.dat] [columns [file join $run wake.dat] vref 10e-9]
        file copy -force [file join $run wake_model.dat] [file join $out wake_model_$corner.dat]
        file copy -force [file join $run sense_points.dat] [file join $out sense_$corner.dat]
    }
    spit [file join $out sense_fits.dat] [sense_fits $spec]
    spit [file join $out read_tt.dat] [columns [file join $spec read tt_refsel_3 read.dat] \
        {clk sae vfar out0 outb0 dout0 out1 outb1 dout1} 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: plot_data.tcl SPEC_FOLDER OUT_FOLDER"
        exit 1
    }
    if {[catch {plotdata::main {*}$argv} message]} {
        puts stderr "plot_data: $message"
        exit 1
    }
}
