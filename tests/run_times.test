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

test command-bench {a command bench's run is timed from its command file to its log} -body {
    set root [makeDirectory times_command]
    set folder [file join $root model tt]
    file mkdir $folder
    close [open [file join $folder command.log.cmd] w]
    close [open [file join $folder command.log] w]
    file mtime [file join $folder command.log.cmd] 1000000
    file mtime [file join $folder command.log] 1000140
    fake $root read tt_1 300
    list [dict get [runtimes::collect $root] model] [dict get [runtimes::collect $root] read]
} -result {{1 140 140} {1 300 300}}

test report-lines {the report has a header, a line per bench and a total} -body {
    set lines [split [runtimes::report {read {2 900 600} offset {1 50 50}}] \n]
    list [llength $lines] [lindex $lines end]
} -result [list 4 [format "%-14s %5d %9d %9d" total 3 950 600]]

test merge-folders {folders are added up, a bench in both summed, the longest kept in either order} -body {
    set one [makeDirectory times_m1]
    fake $one read tt_1 600
    fake $one offset s1 50
    set two [makeDirectory times_m2]
    fake $two read ss_1 700
    fake $two array_read tt 70
    set first [runtimes::merge [list $one $two]]
    set second [runtimes::merge [list $two $one]]
    list [dict get $first read] [dict get $second read] [dict get $first array_read] [dict size $first]
} -result {{2 1300 700} {2 1300 700} {1 70 70} 3}

test merge-missing {a missing second folder fails} -body {
    set one [makeDirectory times_m3]
    fake $one read tt_1 600
    runtimes::merge [list $one [file join [temporaryDirectory] none]]
} -returnCodes error -match glob -result {no folder*}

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
