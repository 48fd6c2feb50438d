# Tests of scripts/drawn_junctions.tcl
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root scripts drawn_junctions.tcl]
source $script

# Exit status, message and written lines of the script on one case
proc run {name} {
    close [file tempfile target mended.spice]
    file delete $target
    set status 0
    if {[catch {exec [info nameofexecutable] $::script [file join $::cases $name] $target 2>@1} output]} {
        set status 1
    }
    set lines {}
    if {[file exists $target]} {
        set stream [open $target]
        set lines [split [string trim [read $stream]] \n]
        close $stream
    }
    file delete $target
    return [list $status $output $lines]
}

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# mend
test mend-1.1 {the boost device takes its drawn drain diffusion on both sides} -body {
    lindex [junctions::mend "X1 in SAE in VSS sg13_lv_nmos ad=0.51p pd=3.68u as=6.058p ps=49.72u w=1.5u l=0.5u"] 0
} -result {X1 in SAE in VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u}

test mend-1.2 {the smaller side wins in the other order too} -body {
    lindex [junctions::mend "X1 in SAE in VSS sg13_lv_nmos ad=7.1p pd=52u as=0.51p ps=3.68u w=1.5u l=0.5u"] 0
} -result {X1 in SAE in VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u}

test mend-1.3 {a side left at zero takes the other's} -body {
    lindex [junctions::mend "X6 VDD VDD VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0 ps=0 w=0.4u l=0.13u"] 0
} -result {X6 VDD VDD VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u}

test mend-1.4 {a device with drain and source apart is left alone} -body {
    junctions::mend "X4 x outb out VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.6p ps=4u w=0.5u l=0.2u"
} -result {{X4 x outb out VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.6p ps=4u w=0.5u l=0.2u} 0}

test mend-1.5 {a capacitor is left alone} -body {
    junctions::mend "X2 in in cap_cmim l=5.1u w=5.1u"
} -result {{X2 in in cap_cmim l=5.1u w=5.1u} 0}

test mend-1.6 {an unreadable value fails} -body {
    junctions::mend "X1 in SAE in VSS sg13_lv_nmos ad=0.51p pd=3.68u as=6.058q ps=49.72u w=1.5u l=0.5u"
} -returnCodes error -result {not a number: 6.058q}

# whole netlists
test file-1.1 {array: every device with one net on both sides mended, the rest copied} -body {
    lassign [run mend_array.sp] status output lines
    list $status $output [llength $lines] \
        [lrange [device $lines X1] 6 9] [lrange [device $lines X5] 6 9] \
        [lrange [device $lines X6] 6 9] [lrange [device $lines X7] 6 9] \
        [device $lines X4] [device $lines Cw0] [string match {* 4 devices *} [lindex $lines 0]]
} -match glob -result {0 {drawn_junctions: 4 devices mended*} 11 {ad=0.51p pd=3.68u as=0.51p ps=3.68u} {ad=0.17p pd=1.68u as=0.17p ps=1.68u} {ad=0.136p pd=1.48u as=0.136p ps=1.48u} {ad=0.51p pd=3.68u as=0.51p ps=3.68u} {X4 xsa2_x outb2 out2 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.2u pre_layout=0} {Cw0 out2 outb2 1.25e-15} 1}

test file-1.2 {a netlist with nothing to mend fails} -body {
    lrange [run mend_none.sp] 0 1
} -match glob -result {1 {*no device with source and drain on one net*}}

test file-1.3 {a garbled value fails and writes nothing} -body {
    lassign [run mend_garbled.sp] status output lines
    list $status $output $lines
} -match glob -result {1 {*not a number: 6.058q*} {}}

test file-1.4 {a device with no source area fails} -body {
    lrange [run mend_no_area.sp] 0 1
} -match glob -result {1 {*no as on a device*}}

test file-1.5 {another cell fails} -body {
    lrange [run mend_other_cell.sp] 0 1
} -match glob -result {1 {*no .subckt sa_array*}}

test file-1.6 {a missing file fails} -body {
    lrange [run no_such_netlist.sp] 0 1
} -match glob -result {1 {*cannot read*}}

cleanupTests
