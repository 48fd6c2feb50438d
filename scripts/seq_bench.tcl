#!/usr/bin/env tclsh
# Runs the sequencer's self-checking testbench around the real-number model in Icarus

set work ""
set temporary 0

proc finish {status} {
    if {$::temporary} {
        file delete -force $::work
    }
    exit $status
}

proc fail {message} {
    puts stderr "seq_bench: $message"
    finish 1
}

# Sources and cell models, from the project's root
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set sources [list tests/seq_bench.sv model/sa_macro_model.sv rtl/sa_seq.sv \
    [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
set params model/default.params
foreach file [concat $sources [list $params]] {
    if {![file isfile $file]} {
        fail "missing $file"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] seq_bench.[pid]]
    set temporary 1
}
file mkdir $work
set image [file join $work seq_bench.vvp]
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
if {[catch {exec vvp -n $image +params=$params 2>@1} output]} {
    puts $output
    fail "the bench did not finish"
}
puts $output

set failures [regexp -all -line -inline {^failures = (\d+)$} $output]
set checks [regexp -all -line -inline {^checks = (\d+)$} $output]
if {[llength $failures] != 2 || [llength $checks] != 2} {
    fail "no single failures and checks line in the bench output"
}
if {[lindex $checks 1] == 0} {
    fail "the bench made no check"
}
finish 0
