#!/usr/bin/env tclsh
# Runs the sequencer's self-checking testbench around the real-number model in Icarus

source [file join [file dirname [info script]] icarus_run.tcl]
set icarus::name seq_bench

# Sources, from the project's root
set params model/default.params
if {![file isfile $params]} {
    icarus::fail "missing $params"
}
set sources [icarus::sources {tests/seq_bench.sv model/sa_macro_model.sv rtl/sa_seq.sv}]
icarus::folder
set output [icarus::run [icarus::compile $sources] [list +params=$params] "the bench"]

set failures [regexp -all -line -inline {^failures = (\d+)$} $output]
set checks [regexp -all -line -inline {^checks = (\d+)$} $output]
if {[llength $failures] != 2 || [llength $checks] != 2} {
    icarus::fail "no single failures and checks line in the bench output"
}
if {[lindex $checks 1] == 0} {
    icarus::fail "the bench made no check"
}
icarus::finish 0
