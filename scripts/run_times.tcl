#!/usr/bin/env tclsh
# Wall time of each bench run in a signoff output folder, from its deck and log times

namespace eval runtimes {}

# One run folder holds run.sp, written as the run starts, and run.log, closed as it ends; a
# command bench's folder holds command.log.cmd and command.log instead
proc runtimes::collect {spec} {
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }
    set totals [dict create]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        foreach run [glob -nocomplain -type d -directory $bench *] {
            set deck [file join $run run.sp]
            set log [file join $run run.log]
            if {![file exists $deck] || ![file exists $log]} {
                set deck [file join $run command.log.cmd]
                set log [file join $run command.log]
            }
            if {![file exists $deck] || ![file exists $log]} {
                continue
            }
            set seconds [expr {[file mtime $log] - [file mtime $deck]}]
            if {$seconds < 0} {
                error "$run: log older than its deck"
            }
            dict update totals [file tail $bench] entry {
                if {![info exists entry]} {
                    set entry {0 0 0}
                }
                lassign $entry runs sum longest
                set entry [list [incr runs] [expr {$sum + $seconds}] [expr {max($longest, $seconds)}]]
            }
        }
    }
    if {[dict size $totals] == 0} {
        error "no bench runs under $spec"
    }
    return $totals
}

# Totals of several folders; a bench found in two of them is added up
proc runtimes::merge {folders} {
    set merged [dict create]
    foreach folder $folders {
        dict for {bench entry} [collect $folder] {
            lassign $entry runs sum longest
            if {[dict exists $merged $bench]} {
                lassign [dict get $merged $bench] old_runs old_sum old_longest
                set entry [list [expr {$runs + $old_runs}] [expr {$sum + $old_sum}] [expr {max($longest, $old_longest)}]]
            }
            dict set merged $bench $entry
        }
    }
    return $merged
}

proc runtimes::report {totals} {
    set lines [list [format "%-14s %5s %9s %9s" bench runs total_s longest_s]]
    set all_runs 0
    set all_sum 0
    set all_longest 0
    dict for {bench entry} $totals {
        lassign $entry runs sum longest
        lappend lines [format "%-14s %5d %9d %9d" $bench $runs $sum $longest]
        incr all_runs $runs
        incr all_sum $sum
        set all_longest [expr {max($all_longest, $longest)}]
    }
    lappend lines [format "%-14s %5d %9d %9d" total $all_runs $all_sum $all_longest]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [catch {puts [runtimes::report [runtimes::merge $argv]]} message]} {
        puts stderr "run_times: [expr {[info exists message] ? $message : {usage: run_times.tcl SPEC_FOLDER ...}}]"
        exit 1
    }
}
