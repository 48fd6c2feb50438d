# Tests of scripts/gen_awake_ic.tcl on cut-down sequencer netlists in tests/cases.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root scripts gen_awake_ic.tcl]
set output [file join [temporaryDirectory] awake_[pid].ic]

proc generate {netlist args} {
    exec [info nameofexecutable] $::script [file join $::cases $netlist] $::output {*}$args
    set stream [open $::output]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    file delete $::output
    return $lines
}

proc line_of {lines instance} {
    lsearch -inline -glob $lines "*.$instance.*"
}

test awake-1.1 {READY, on the rising clock, is held high in the slave} -body {
    line_of [generate awake_seq.sp] x32
} -result {.ic v(xmac.xseq.x32.net5)={vdd} v(xmac.xseq.x32.net2)={0}}

test awake-1.2 {a falling-edge phase flop is held low in the master} -body {
    line_of [generate awake_seq.sp] x38
} -result {.ic v(xmac.xseq.x38.net4)={0} v(xmac.xseq.x38.net6)={vdd}}

test awake-1.3 {a select line follows refsel} -body {
    line_of [generate awake_seq.sp] x21
} -result {.ic v(xmac.xseq.x21.net5)={vdd*(refsel==2)} v(xmac.xseq.x21.net2)={vdd-vdd*(refsel==2)}}

test awake-1.4 {only the clock gate on the inverted clock is held, open} -body {
    set lines [generate awake_seq.sp]
    list [llength [lsearch -all -glob $lines *int_gate*]] [line_of $lines x6]
} -result {1 {.ic v(xmac.xseq.x6.int_gate)={vdd} v(xmac.xseq.x6.net1)=0}}

test awake-1.5 {one line a flop and one for the gate, after the title} -body {
    llength [generate awake_seq.sp]
} -result 32

test awake-1.6 {another instance path} -body {
    line_of [generate awake_seq.sp xtop.xs] x32
} -result {.ic v(xtop.xs.x32.net5)={vdd} v(xtop.xs.x32.net2)={0}}

test awake-1.7 {routed: a falling-edge flop behind two tree buffers is held in the master} -body {
    line_of [generate awake_routed.sp] xcan_en__dff_pn0_
} -result {.ic v(xmac.xseq.xcan_en__dff_pn0_.net4)={0} v(xmac.xseq.xcan_en__dff_pn0_.net6)={vdd}}

test awake-1.8 {routed: the upsized flop on the rising clock is held in the slave} -body {
    line_of [generate awake_routed.sp] xlate__dff_pn0_
} -result {.ic v(xmac.xseq.xlate__dff_pn0_.net5)={0} v(xmac.xseq.xlate__dff_pn0_.net2)={vdd}}

test awake-1.9 {routed: one line a flop and one for the gate on clock_n} -body {
    set lines [generate awake_routed.sp]
    list [llength $lines] [line_of $lines xfall_gate]
} -result {32 {.ic v(xmac.xseq.xfall_gate.int_gate)={vdd} v(xmac.xseq.xfall_gate.net1)=0}}

test awake-2.1 {missing file fails} -body {
    generate no_such_netlist.sp
} -returnCodes error -match glob -result {*cannot read*}

test awake-2.2 {flop line cut short fails} -body {
    generate awake_garbled.sp
} -returnCodes error -match glob -result {*flop line with 7 fields*}

test awake-2.3 {flop with no idle state fails} -body {
    generate awake_unknown_flop.sp
} -returnCodes error -match glob -result {*flop spare has no idle state*}

test awake-2.4 {missing flop fails} -body {
    generate awake_no_ready.sp
} -returnCodes error -match glob -result {*no flop for READY*}

test awake-2.5 {flop on an unknown clock fails} -body {
    generate awake_unknown_clock.sp
} -returnCodes error -match glob -result {*unknown clock clock_root*}

test awake-2.6 {routed: a tree from an unknown net fails} -body {
    generate awake_routed_stray.sp
} -returnCodes error -match glob -result {*unknown clock clock_root*}

test awake-2.7 {no arguments fails} -body {
    exec [info nameofexecutable] $script
} -returnCodes error -match glob -result {*usage*}

cleanupTests
