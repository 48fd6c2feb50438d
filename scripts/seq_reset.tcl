#!/usr/bin/env tclsh
# Reset test of the synthesised sequencer in Icarus: tclsh scripts/seq_reset.tcl ?NETLIST?

source [file join [file dirname [info script]] icarus_run.tcl]
set icarus::name seq_reset

set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/sa_seq.v"}]
set sources [icarus::sources [list tests/seq_reset.sv $netlist]]
icarus::folder
set output [icarus::run [icarus::compile $sources] {} "the test"]

set counts [regexp -all -line -inline {^unknown_outputs = (\d+)$} $output]
set cases [regexp -all -line -inline {^cases = (\d+)$} $output]
if {[llength $counts] != 2 || [llength $cases] != 2 || [lindex $cases 1] == 0} {
    icarus::fail "no single unknown_outputs and cases line in the test output"
}
icarus::finish 0
