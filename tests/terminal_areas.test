# Tests of scripts/terminal_areas.tcl
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root scripts terminal_areas.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

# Exit status and output of the script on one netlist
proc run {name} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script [case $name] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# bound
test bound-1.1 {one finger of 1.5 um} -body {
    lmap value [terminals::bound 1.5 1] {format %.4f $value}
} -result {0.6270 4.1360}

test bound-1.2 {two fingers hold two end diffusions on one terminal} -body {
    lmap value [terminals::bound 1.5 2] {format %.4f $value}
} -result {0.6270 4.9720}

test bound-1.3 {three fingers} -body {
    lmap value [terminals::bound 1.5 3] {format %.4f $value}
} -result {0.4180 3.8720}

# values
test number-1.1 {scale letters} -body {
    lmap text {6.058p 49.72u 0.12458n 1.06688m 2meg 1e-12 3} {
        format %.6g [terminals::number $text]
    }
} -result {6.058e-12 4.972e-05 1.2458e-10 0.00106688 2e+06 1e-12 3}

test number-1.2 {unknown letter} -body {
    terminals::number 0.5q
} -returnCodes error -result {not a number: 0.5q}

# netlists
test check-1.1 {drawn junctions pass, the shorted dummy is left out} -body {
    terminals::check [case junction_good.sp]
} -result {4 1 {}}

test check-1.2 {boost device with the node's Metal1 as its source fails on area and perimeter} -body {
    terminals::check [case junction_boost.sp]
} -result {2 0 {{4 X1 {source a_24636_7500#} as 6.058 0.627} {4 X1 {source a_24636_7500#} ps 49.72 4.136}}}

test check-1.3 {drawn area with ten times the perimeter fails} -body {
    terminals::check [case junction_perimeter.sp]
} -result {1 0 {{3 X1 {drain a_1_1#} pd 36.8 4.136}}}

test check-1.4 {just inside passes, twice the bound fails, fingers and continuations} -body {
    terminals::check [case junction_limits.sp]
} -result {4 0 {{4 X2 {drain a} ad 1.25 0.627} {5 X3 {source c} ps 7.2 4.972} {7 X4 {drain a} pd 8.3 4.136}}}

test check-1.5 {garbled MOS line} -body {
    terminals::check [case junction_garbled.sp]
} -returnCodes error -result {line 4: X1 has no w}

test check-1.6 {no MOS device} -body {
    terminals::check [case junction_no_mos.sp]
} -returnCodes error -match glob -result {no MOS device in *junction_no_mos.sp}

test check-1.7 {missing file} -body {
    terminals::check [case junction_missing.sp]
} -returnCodes error -match glob -result {cannot read *junction_missing.sp}

test check-1.8 {thick-oxide device has no bound} -body {
    terminals::check [case junction_hv.sp]
} -returnCodes error -result {line 3: X1: no diffusion bound for sg13_hv_nmos}

test check-1.9 {value that is no number} -body {
    terminals::check [case junction_bad_value.sp]
} -returnCodes error -result {line 3: X1: not a number: 0.5q}

# command line
test run-1.1 {good netlist exits 0} -body {
    run junction_good.sp
} -result {0 {terminal_areas: 4 devices judged, 1 shorted ones left out, 0 violations}}

test run-1.2 {boost junction exits 1 and names device and terminal} -body {
    run junction_boost.sp
} -match glob -result {1 {terminal_areas: line 4: X1 source a_24636_7500# as 6.058 um2, drawn at most 0.627 um2*}}

test run-1.3 {perimeter alone exits 1} -body {
    run junction_perimeter.sp
} -match glob -result {1 {terminal_areas: line 3: X1 drain a_1_1# pd 36.8 um, drawn at most 4.136 um*}}

test run-1.4 {garbled line exits 2} -body {
    run junction_garbled.sp
} -result {2 {terminal_areas: line 4: X1 has no w}}

test run-1.5 {missing file exits 2} -body {
    lindex [run junction_missing.sp] 0
} -result 2

test run-1.6 {no MOS device exits 2} -body {
    lindex [run junction_no_mos.sp] 0
} -result 2

cleanupTests
