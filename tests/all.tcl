#!/usr/bin/env tclsh
# Runs every tcltest file here in its own tclsh and sums the results.
# A case named in tests/known_misses fails without failing the run; it is still printed.

set here [file dirname [file normalize [info script]]]
set misses {}
set listed [file join $here known_misses]
if {[file exists $listed]} {
    set stream [open $listed]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $stream
}

set passed 0
set failed 0
set missed {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary"
        puts $output
        incr failed
        continue
    }
    incr passed $pass
    foreach {-> case} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$case in $misses} {
            lappend missed "$name $case"
        } else {
            puts "$name: $case FAILED"
            incr failed
        }
    }
    if {$skip > 0} {
        puts "$name: $skip skipped"
        incr failed $skip
    }
    puts "$name: $pass of $total passed"
}
foreach miss $missed {
    puts "listed miss: $miss"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
