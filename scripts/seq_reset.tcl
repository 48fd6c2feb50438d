#!/usr/bin/env tclsh
# Reset test of the synthesised sequencer in Icarus: tclsh scripts/seq_reset.tcl ?NETLIST?

set work ""
set temporary 0

proc finish {status} {
    if {$::temporary} {
        file delete -force $::work
    }
    exit $status
}

proc fail {message} {
    puts stderr "seq_reset: $message"
    finish 1
}

set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/sa_seq.v"}]
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set sources [list tests/seq_reset.sv $netlist \
    [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
foreach file $sources {
    if {![file isfile $file]} {
        fail "missing $file"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] seq_reset.[pid]]
    set temporary 1
}
file mkdir $work
set image [file join $work seq_reset.vvp]
set log [file join $work iverilog.log]

# Compile
# The cell models draw one 'sorry' note each for their edge-sensitive paths, so the log is
# written to a file and only its other lines are shown on a failure.
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2> $log} message]} {
    set stream [open $log]
    foreach line [split [read $stream] \n] {
        if {$line ne "" && ![string match "*sorry: ifnone*" $line]} {
            puts stderr $line
        }
    }
    close $stream
    fail "compilation failed"
}

# Run
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    fail "the test did not finish"
}
puts $output

set counts [regexp -all -line -inline {^unknown_outputs = (\d+)$} $output]
set cases [regexp -all -line -inline {^cases = (\d+)$} $output]
if {[llength $counts] != 2 || [llength $cases] != 2 || [lindex $cases 1] == 0} {
    fail "no single unknown_outputs and cases line in the test output"
}
finish 0
