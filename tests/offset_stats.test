package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_stats.tcl]
set cases [file join $root tests cases]

proc rows {folder} {
    set rows {}
    foreach line [split [string trim [offsetstats::table [file join $::cases $folder]]] \n] {
        if {![string match #* $line]} {
            lappend rows $line
        }
    }
    return [lrange $rows 1 end]
}

# sample means -2, 0 and 5 about columns -3, -1, 1, 3 twice: within sqrt(40/7), common
# sqrt(13 - 40/56); the offsets against RFS lie 4 mV higher
test known-tt {mean, within and common sigma of three samples} -body {
    lindex [rows offset_known] 0
} -result {tt       refsel=3                       3         1.000         2.390         3.505         5.000         2.390         3.505}

test known-order {corners in the sign-off order, the tap read from 1.0 as signoff sim writes it} -body {
    lmap row [rows offset_known] {lrange $row 0 2}
} -result {{tt refsel=3 3} {ss_cold refsel=1 2} {sf_hot refsel=0 2}}

# sample means 2 and -2 about the same columns: common sqrt(8 - 40/56)
test known-command {command bench logs, settings in numeric order} -body {
    lmap row [rows offset_budget_known] {lrange $row 0 5}
} -result {{tt group=1,refsel=3,warm=0 2 0.000 2.390 2.699} {tt group=10,refsel=3,warm=0 2 0.000 2.390 0.000}}

test known-clipped {equal sample means give no common part; a swapped sign shows in the mean} -body {
    list [lrange [lindex [rows offset_known] 1] 3 5] [lrange [lindex [rows offset_known] 2] 3 8]
} -result {{0.000 2.390 1.134} {0.000 4.781 0.000 0.000 4.781 0.000}}

test spread-sign {a negative common offset keeps its sign, and within does not take the means' spread} -body {
    set figures [offsetstats::spread {{-6 -6 -6 -6 -6 -6 -6 -6} {-2 -2 -2 -2 -2 -2 -2 -2}}]
    lmap value $figures {format %.3f $value}
} -result {-4.000 0.000 2.828}

test missing-column {a run that lacks a column fails} -body {
    offsetstats::table [file join $cases offset_missing]
} -returnCodes error -match glob -result {*tt_refsel_3_sample_2/run.log: no os_c5_mv}

test garbled-value {a value that is not a number fails} -body {
    offsetstats::table [file join $cases offset_garbled]
} -returnCodes error -match glob -result {*os_rfs_c2_mv is '1.00000e+0x', not a number}

test lone-sample {one sample gives no spread and fails} -body {
    offsetstats::table [file join $cases offset_lone]
} -returnCodes error -match glob -result {tt refsel=3: 1 sample, at least 2 are needed}

test missing-folder {a folder that is not there fails} -body {
    offsetstats::table [file join $cases no_such_folder]
} -returnCodes error -match glob -result {no folder *}

test missing-log {a run folder without its log fails} -setup {
    set folder [makeDirectory offset_nolog]
    file mkdir [file join $folder tt_refsel_3_sample_1]
} -body {
    offsetstats::table $folder
} -cleanup {
    removeDirectory offset_nolog
} -returnCodes error -match glob -result {cannot read *run.log}

test empty-folder {a folder without runs fails} -setup {
    set folder [makeDirectory offset_empty]
} -body {
    offsetstats::table $folder
} -cleanup {
    removeDirectory offset_empty
} -returnCodes error -match glob -result {no runs in *}

test stray-folder {a folder that is not a run fails} -setup {
    set folder [makeDirectory offset_stray]
    file mkdir [file join $folder plots]
} -body {
    offsetstats::table $folder
} -cleanup {
    removeDirectory offset_stray
} -returnCodes error -match glob -result {plots is not a run folder*}

cleanupTests
