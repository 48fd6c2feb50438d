# Tests of scripts/clk_loads.tcl on known netlists in tests/cases.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root scripts clk_loads.tcl]
source $script

testConstraint netlist [file readable [file join $root build sa_seq.v]]

test clk_loads-1.1 {one load} -body {
    clk_loads::count [file join $cases clk_loads_one.v]
} -result 1

test clk_loads-1.2 {a second load on CLK is counted} -body {
    clk_loads::count [file join $cases clk_loads_two.v]
} -result 2

test clk_loads-1.3 {loads behind assign aliases are counted} -body {
    clk_loads::count [file join $cases clk_loads_alias.v]
} -result 2

test clk_loads-1.4 {another port is counted on request} -body {
    clk_loads::count [file join $cases clk_loads_two.v] PD
} -result 1

test clk_loads-2.1 {missing file fails} -body {
    clk_loads::count [file join $cases no_such_netlist.v]
} -returnCodes error -match glob -result {cannot read netlist*}

test clk_loads-2.2 {garbled file fails} -body {
    clk_loads::count [file join $cases clk_loads_garbled.v]
} -returnCodes error -match glob -result {*no single complete module}

test clk_loads-2.3 {a port that is not there fails} -body {
    clk_loads::count [file join $cases clk_loads_one.v] CLOCK
} -returnCodes error -match glob -result {*no input port CLOCK}

test clk_loads-3.1 {command prints the figure} -body {
    exec [info nameofexecutable] $script [file join $cases clk_loads_two.v]
} -result {clk_loads = 2}

test clk_loads-3.2 {command exits non-zero on a garbled file} -body {
    list [catch {exec [info nameofexecutable] $script [file join $cases clk_loads_garbled.v]}] \
        [lindex $::errorCode 0]
} -result {1 CHILDSTATUS}

test clk_loads-4.1 {synthesised sequencer has one load on CLK} -constraints netlist -body {
    clk_loads::count [file join $root build sa_seq.v]
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
