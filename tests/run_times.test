package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts run_times.tcl]

proc fake {root bench run seconds} {
    set folder [file join $root $bench $run]
    file mkdir $folder
    close [open [file join $folder run.sp] w]
    close [open [file join $folder run.log] w]
    file mtime [file join $folder run.sp] 1000000
    file mtime [file join $folder run.log] [expr {1000000 + $seconds}]
}

test sum-and-longest {runs of a bench are counted, summed, and the longest kept, in either order} -body {
    set root [makeDirectory times_a]
    fake $root read tt_1 600
    fake $root read tt_2 300
    fake $root offset s1 50
    set first [runtimes::collect $root]
    set root [makeDirectory times_b]
    fake $root read tt_1 300
    fake $root read tt_2 600
    fake $root offset s1 50
    list [dict get $first read] [dict get [runtimes::collect $root] read] [dict get $first offset]
} -result {{2 900 600} {2 900 600} {1 50 50}}

test report-lines {the report has a header and a line per bench} -body {
    llength [split [runtimes::report {read {2 900 600} offset {1 50 50}}] \n]
} -result 3

test missing-folder {a missing folder fails} -body {
    runtimes::collect [file join [temporaryDirectory] none]
} -returnCodes error -match glob -result {no folder*}

test empty-folder {a folder with no runs fails} -body {
    runtimes::collect [makeDirectory times_empty]
} -returnCodes error -match glob -result {no bench runs*}

test log-before-deck {a log older than its deck fails} -body {
    set root [makeDirectory times_c]
    fake $root read tt_1 -5
    runtimes::collect $root
} -returnCodes error -match glob -result {*older than its deck}

cleanupTests
