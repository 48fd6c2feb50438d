#!/usr/bin/env tclsh
# Offset statistics over the samples of each corner and setting: offset_stats.tcl RUN_FOLDER

namespace eval offsetstats {
    variable columns 8
    variable corners {tt ss_cold ff_hot sf_hot fs_cold}
    variable sets {os os_rfs}
}

# Column offsets in mV from one run's log, as a dict of set name to list of eight values
proc offsetstats::read_run {path} {
    variable columns
    variable sets
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(os(?:_rfs)?_c(\d+)_mv)\s*=\s*(.*?)\s*$} $line -> name column value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: $name is '$value', not a number"
        }
        if {[dict exists $found $name]} {
            error "$path: $name printed twice"
        }
        dict set found $name $value
    }

    set result [dict create]
    foreach set $sets {
        set values {}
        for {set column 0} {$column < $columns} {incr column} {
            set name ${set}_c${column}_mv
            if {![dict exists $found $name]} {
                error "$path: no $name"
            }
            lappend values [dict get $found $name]
        }
        dict set result $set $values
    }
    return $result
}

proc offsetstats::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Mean, within-macro sigma and macro-common sigma of a list of samples, each a list of columns.
# Within is the rms of every column about its own sample's mean, pooled over the samples with
# columns - 1 degrees of freedom each. Common is what the spread of the sample means holds beyond
# independent columns: sqrt(max(0, var(sample means) - within^2/columns)).
proc offsetstats::spread {samples} {
    variable columns
    set count [llength $samples]
    if {$count < 2} {
        error "$count sample, at least 2 are needed"
    }
    set means {}
    set squares 0.0
    foreach sample $samples {
        if {[llength $sample] != $columns} {
            error "a sample with [llength $sample] columns, not $columns"
        }
        set sample_mean [mean $sample]
        lappend means $sample_mean
        foreach value $sample {
            set squares [expr {$squares + ($value - $sample_mean) ** 2}]
        }
    }
    set within_variance [expr {$squares / ($count * ($columns - 1))}]

    set grand [mean $means]
    set between 0.0
    foreach sample_mean $means {
        set between [expr {$between + ($sample_mean - $grand) ** 2}]
    }
    set between [expr {$between / ($count - 1)}]
    set common_variance [expr {max(0.0, $between - $within_variance / $columns)}]
    return [list $grand [expr {sqrt($within_variance)}] [expr {sqrt($common_variance)}]]
}

# The log of one run: run.log of a deck, command.log of a command bench
proc offsetstats::log_of {run} {
    foreach name {run.log command.log} {
        set path [file join $run $name]
        if {[file exists $path]} {
            return $path
        }
    }
    return [file join $run run.log]
}

# Every run folder CORNER_NAME_VALUE..._sample_N under folder, grouped by corner and parameters
proc offsetstats::collect {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set groups [dict create]
    foreach run [lsort -dictionary [glob -nocomplain -types d -directory $folder *]] {
        set name [file tail $run]
        if {![regexp {^(.+?)((?:_[a-z]+_-?\d+(?:\.\d+)?)+)_sample_(\d+)$} $name -> corner params sample]} {
            error "$name is not a run folder of the offset bench"
        }
        set at {}
        foreach {-> parameter value} [regexp -all -inline {_([a-z]+)_(-?[\d.]+)} $params] {
            lappend at $parameter=[expr {$value == int($value) ? int($value) : $value}]
        }
        dict lappend groups [list $corner [join $at ,]] [read_run [log_of $run]]
    }
    if {[dict size $groups] == 0} {
        error "no runs in $folder"
    }
    return $groups
}

proc offsetstats::order {groups} {
    variable corners
    set keys [lsort -dictionary -index 1 [dict keys $groups]]
    set ordered {}
    foreach corner [concat $corners [lsort [lmap key $keys {lindex $key 0}]]] {
        foreach key [lsearch -all -inline -index 0 -exact $keys $corner] {
            if {$key ni $ordered} {
                lappend ordered $key
            }
        }
    }
    return $ordered
}

proc offsetstats::table {folder} {
    variable sets
    set groups [collect $folder]
    set text "# offsets in mV over the samples of each corner and setting, from $folder;\n"
    append text "# os against VREF's idle level, os_rfs against VREF at the RFS opening;\n"
    append text "# common = sqrt(max(0, var(sample means) - within^2/8))\n"
    append text [format "%-8s %-24s %7s" corner at samples]
    foreach set $sets {
        append text [format " %13s %13s %13s" ${set}_mean ${set}_within ${set}_common]
    }
    append text \n
    foreach key [order $groups] {
        lassign $key corner at
        set runs [dict get $groups $key]
        append text [format "%-8s %-24s %7d" $corner $at [llength $runs]]
        foreach set $sets {
            set samples [lmap run $runs {dict get $run $set}]
            if {[catch {spread $samples} figures]} {
                error "$corner $at: $figures"
            }
            append text [format " %13.3f %13.3f %13.3f" {*}$figures]
        }
        append text \n
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: offset_stats.tcl OFFSET_FOLDER"
        exit 1
    }
    if {[catch {puts -nonewline [offsetstats::table [lindex $argv 0]]} message]} {
        puts stderr "offset_stats: $message"
        exit 1
    }
}
