package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# VREF rising to 0.5 V with tau 3 ns from 10 ns, sampled every 0.1 ns
proc rising {tau} {
    set times {}
    set values {}
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 0.1e-9}]
        lappend times $time
        if {$time < 10e-9} {
            lappend values 0.0
        } else {
            lappend values [expr {0.5 - 0.5 * exp(-($time - 10e-9) / $tau)}]
        }
    }
    return [list $times $values]
}

test line-known {a known line} -body {
    lassign [modelfit::line {1 2 3 4} {3 5 7 9}] intercept slope
    list [near $intercept 1 1e-9] [near $slope 2 1e-9]
} -result {1 1}

test line-short {one point fails} -body {
    modelfit::line {1} {2}
} -returnCodes error -match glob -result {*fewer than two*}

test exponential-rise {time constant and start of a rise} -body {
    lassign [rising 3e-9] times values
    lassign [modelfit::exponential $times $values 0.5 10e-9 10e-9 0.01 0.4] tau error0
    list [near $tau 3e-9 0.01] [near $error0 -0.5 0.01]
} -result {1 1}

test exponential-fall {a step down recovering upwards is fitted with its sign} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$step * 0.1e-9}]
        lappend values [expr {0.5 - 0.008 * exp(-$step * 0.1e-9 / 0.7e-9)}]
    }
    lassign [modelfit::exponential $times $values 0.5 0 0 1e-4 0.008] tau error0
    list [near $tau 0.7e-9 0.01] [near $error0 -0.008 0.01]
} -result {1 1}

test exponential-twice {a time constant twice as long is not taken for the first} -body {
    lassign [rising 6e-9] times values
    lassign [modelfit::exponential $times $values 0.5 10e-9 10e-9 0.01 0.4] tau
    near $tau 3e-9 0.5
} -result 0

test exponential-overshoot {points after an overshoot through the final value are left out} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$step * 0.1e-9}]
        lappend values [expr {$step <= 40 ? 0.5 - 0.008 * exp(-$step * 0.1e-9 / 0.7e-9) : 0.5015}]
    }
    lassign [modelfit::exponential $times $values 0.5 0 0 1e-4 0.008] tau
    near $tau 0.7e-9 0.01
} -result 1

test exponential-few {too few points in the band fails} -body {
    modelfit::exponential {0 1 2} {0.1 0.3 0.4} 0.5 0 0 0.01 0.45
} -returnCodes error -match glob -result {*points between*}

test exponential-growing {a growing error fails} -body {
    modelfit::exponential {0 1 2 3 4 5} {0.49 0.48 0.46 0.42 0.34 0.2} 0.5 0 0 0.001 0.4
} -returnCodes error -match glob -result {*does not decay*}

test settle-rise {2 mV band of the known rise: 3 ns times ln(250)} -body {
    lassign [rising 3e-9] times values
    set settled [modelfit::settle $times $values 0.5 2e-3 10e-9 5e-9]
    near [expr {$settled - 10e-9}] [expr {3e-9 * log(250)}] 0.01
} -result 1

test settle-late {a late excursion counts, early or late in the list} -body {
    set early [modelfit::settle {0 1 2 3 4 5 6 7 8 9 10} {0 0.3 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5} 0.5 0.002 0 2]
    set late [modelfit::settle {0 1 2 3 4 5 6 7 8 9 10} {0.5 0.5 0.5 0.5 0.5 0.49 0.5 0.5 0.5 0.5 0.5} 0.5 0.002 0 2]
    list $early $late
} -result {1 5}

test settle-never {still outside at the end fails} -body {
    modelfit::settle {0 1 2 3} {0 0.1 0.2 0.3} 0.5 0.002 0 1
} -returnCodes error -match glob -result {*still outside*}

test sense-known {t0 and tau from four differences} -body {
    set differences {0.01 -0.02 0.04 -0.08}
    set times {}
    foreach difference $differences {
        lappend times [expr {0.2e-9 + 0.15e-9 * log(1.2 / abs($difference))}]
    }
    lassign [modelfit::sense 1.2 $differences $times] t0 tau
    list [near $t0 0.2e-9 1e-6] [near $tau 0.15e-9 1e-6]
} -result {1 1}

test sense-swapped {sense times that shrink with the difference fail} -body {
    modelfit::sense 1.2 {0.01 0.02 0.04} {0.3e-9 0.5e-9 0.7e-9}
} -returnCodes error -match glob -result {*does not grow*}

test offsets-pooled {spread about the nominal means} -body {
    lassign [modelfit::offsets {1 -1} {{4 -1} {-2 -1} {1 -5} {1 3}}] means sigma
    list $means [near $sigma [expr {sqrt(50.0 / 8)}] 1e-9]
} -result {{1 -1} 1}

test offsets-columns {a sample with a missing column fails} -body {
    modelfit::offsets {1 2 3} {{1 2}}
} -returnCodes error -match glob -result {*2 columns*}

set header {* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=trap klu
.temp 27}

test header-mismatch {every corner library but the diodes gets its mismatch section} -body {
    set text [modelfit::mismatch_header $header 102]
    list [regexp -all {_mismatch} $text] [regexp {dio_tt$} [lindex [split $text \n] 6]] \
        [regexp {seed=102 method=trap} $text]
} -result {5 1 1}

test header-missing {a header without the MOS libraries fails} -body {
    modelfit::mismatch_header "* nokit\n.lib /kit/cornerRES.lib res_typ\n.temp 27" 101
} -returnCodes error -match glob -result {*found 1 of the five*}

test printed-lines {figures printed by ngspice, others left out} -body {
    set found [modelfit::printed "v_tap0_v = 1.0005e-01\nDoing analysis\nname = nan\nt_wake_ns = 26.5"]
    list [dict get $found v_tap0_v] [dict get $found t_wake_ns] [dict exists $found name]
} -result {1.0005e-01 26.5 0}

test need-missing {a figure that was not printed fails} -body {
    modelfit::need [dict create a 1] {a b} "the run"
} -returnCodes error -match glob -result {the run printed no b}

cleanupTests
