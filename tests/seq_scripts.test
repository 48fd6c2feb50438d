# The sequencer's bench and reset scripts on the project and on broken copies
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file normalize [info script]]]
while {![file exists [file join $root rtl sa_seq.sv]]} {
    if {[file dirname $root] eq $root} {
        error "no project root above [info script]"
    }
    set root [file dirname $root]
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] seq_scripts.[pid]]
file mkdir $scratch

# A copy of what the two scripts read, in a folder of its own
proc copy {name} {
    set copy [file join $::scratch $name]
    foreach path {rtl/sa_seq.sv model/sa_macro_model.sv model/default.params tests/seq_bench.sv
                  tests/seq_reset.sv scripts/seq_bench.tcl scripts/seq_reset.tcl scripts/icarus_run.tcl
                  build/sa_seq.v tests/cases/fault_ready_refsel.patch} {
        file mkdir [file dirname [file join $copy $path]]
        file copy [file join $::root $path] [file join $copy $path]
    }
    return $copy
}

proc edit {path from to} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {[string first $from $text] < 0} {
        error "$from not found in $path"
    }
    set stream [open $path w]
    puts -nonewline $stream [string map [list $from $to] $text]
    close $stream
}

# Exit status and every "name = number" line of one script run in a folder
proc script {folder name args} {
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh scripts/$name.tcl {*}$args 2>@1} output]
    cd $here
    set result [dict create status $status]
    foreach {-> key value} [regexp -all -line -inline {^(\w+) = (\d+)$} $output] {
        dict set result $key $value
    }
    return $result
}

# Bench
test bench-clean {the clean design passes every check} -body {
    set result [script [copy clean] seq_bench]
    list [dict get $result status] [dict get $result failures] \
        [expr {[dict get $result checks] > 1000}]
} -result {0 0 1}

test bench-fault {the planted READY fault fails checks} -body {
    set copy [copy fault]
    exec git -C $copy apply tests/cases/fault_ready_refsel.patch
    set result [script $copy seq_bench]
    list [dict get $result status] [expr {[dict get $result failures] > 0}]
} -result {0 1}

test bench-missing-model {a missing model fails} -body {
    set copy [copy missing]
    file delete [file join $copy model sa_macro_model.sv]
    dict get [script $copy seq_bench] status
} -result 1

test bench-garbled {a bench that does not compile fails} -body {
    set copy [copy garbled]
    edit [file join $copy tests seq_bench.sv] "endmodule" ""
    dict get [script $copy seq_bench] status
} -result 1

test bench-no-count {a bench that prints no failures line fails} -body {
    set copy [copy silent]
    edit [file join $copy tests seq_bench.sv] {$display("failures = %0d", failures);} ""
    dict get [script $copy seq_bench] status
} -result 1

test bench-bad-params {a parameter file without a required name fails} -body {
    set copy [copy params]
    edit [file join $copy model default.params] "tau_main_ns" "# tau_main_ns"
    dict get [script $copy seq_bench] status
} -result 1

# Reset test
test reset-clean {the netlist has no unknown output} -body {
    set result [script [copy reset] seq_reset]
    list [dict get $result status] [dict get $result cases] [dict get $result unknown_outputs]
} -result {0 6 0}

# READY's flop loses its reset, so READY stays unknown in power-down in every case
test reset-broken {a flop without reset is counted} -body {
    set copy [copy unreset]
    set path [file join $copy build sa_seq.v]
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regsub {(\.Q\(READY\),\s*\.RESET_B\()[^)]*\)} $text {\11'b1)} text]} {
        error "no flop drives READY in $path"
    }
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    set result [script $copy seq_reset]
    list [dict get $result status] [dict get $result unknown_outputs]
} -result {0 6}

test reset-missing {a missing netlist fails} -body {
    dict get [script [copy absent] seq_reset build/none.v] status
} -result 1

test reset-garbled {a truncated netlist fails} -body {
    set copy [copy truncated]
    edit [file join $copy build sa_seq.v] "endmodule" ""
    dict get [script $copy seq_reset] status
} -result 1

file delete -force $scratch
cleanupTests
