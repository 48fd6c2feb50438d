package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts read_figures.tcl]
source [file join $here cases read_case.tcl]
set scratch [makeDirectory read_figures]

proc case {name reads args} {
    set path [file join $::scratch $name.dat]
    readcase::write $path $reads {*}$args
    return $path
}
proc figures {path count} {
    return [readfig::figures [readfig::load $path] $count]
}
proc near {value expected {share 0.02}} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

set alternate {1 0 1 0 1 0 1 0}
set complement {0 1 0 1 0 1 0 1}
set read1 [dict create sense 0.8e-9 bits $alternate flip 0 kick 0]
set read2 [dict create sense 1.2e-9 bits $complement flip 0 kick 0]

test clean-errors {a correct pattern has no errors} -body {
    dict get [figures [case clean [list $read1 $read2]] 2] errors
} -result 0

test flipped-errors {an inverted DOUT is counted on every column} -body {
    set bad [dict replace $read2 flip 1]
    dict get [figures [case flipped [list $read1 $bad]] 2] errors
} -result 8

test sense-known {sense time is SAE to 10% of VDD on the falling output} -body {
    set result [figures [case clean [list $read1 $read2]] 2]
    list [near [dict get $result t_sense1_ns] 1.2] [near [dict get $result t_sense0_ns] 1.2] \
        [near [dict get $result t_sense_ns] 1.2]
} -result {1 1 1}

test sense-worst-either-order {the worst sense time is picked in both orders} -body {
    set first [dict get [figures [case order1 [list $read1 $read2]] 2] t_sense_ns]
    set second [dict get [figures [case order2 [list [dict replace $read2 bits $alternate] [dict replace $read1 bits $complement]]] 2] t_sense_ns]
    list [near $first 1.2] [near $second 1.2]
} -result {1 1}

test sense-by-value {0-reads and 1-reads are kept apart} -body {
    set slow0 [dict create sense 1.4e-9 bits {0 0 0 0 0 0 0 0} flip 0 kick 0]
    set fast1 [dict create sense 0.6e-9 bits {1 1 1 1 1 1 1 1} flip 0 kick 0]
    set result [figures [case split [list $fast1 $slow0]] 2]
    list [near [dict get $result t_sense1_ns] 0.6] [near [dict get $result t_sense0_ns] 1.4]
} -result {1 1}

test cycle-known {cycle time runs from the read's clock edge to DOUT past 90%} -body {
    # 6.25 ns to SAE, 0.5 ns delay, 1.0 ns to DOUT, 90 ps to 90% of the edge
    near [dict get [figures [case clean [list $read1 $read2]] 2] t_cycle_ns] 7.84 0.005
} -result 1

test clock-to-sae {the delay from the falling edge to SAE is printed} -body {
    near [dict get [figures [case late [list $read1 $read2] delay 0.9e-9] 2] clk_to_sae_ns] 0.9
} -result 1

test kick-sign {kickback is the peak deviation from the idle level, and the opening error keeps its sign} -body {
    set up [dict replace $read1 kick 0.008]
    set down [dict replace $read2 kick -0.004]
    set result [figures [case kick [list $up $down]] 2]
    list [expr {[dict get $result kick_mv] > 7.5 && [dict get $result kick_mv] < 8.1}] \
        [expr {[dict get $result vref_open_err_mv] > 7.5}]
} -result {1 1}

test kick-droop {a droop from read to read counts in kickback and is printed} -body {
    set result [figures [case droop [list $read1 $read2 $read1] droop 0.005] 3]
    list [near [dict get $result kick_mv] 10.0] [near [dict get $result vref_droop_mv] 10.0] \
        [near [dict get $result vref_open_err_mv] -10.0]
} -result {1 1 1}

test kick-worst-either-order {the larger deviation is picked whichever read has it} -body {
    set small [dict replace $read1 kick 0.003]
    set large [dict replace $read2 kick -0.006]
    set first [dict get [figures [case kickorder1 [list $small $large]] 2] kick_mv]
    set second [dict get [figures [case kickorder2 [list [dict replace $large bits $alternate] [dict replace $small bits $complement]]] 2] kick_mv]
    list [near $first 6.0] [near $second 6.0]
} -result {1 1}

test kick-no-idle {a file that starts with the first read has no idle level and fails} -body {
    figures [case noidle [list $read1 $read2] first 1e-9] 2
} -returnCodes error -match glob -result {*before the first read*}

test glitch-counted {a DOUT move outside SAE is counted} -body {
    dict get [figures [case glitch [list $read1 $read2] glitch 1] 2] dout_glitches
} -result 2

test no-glitch {DOUT moving inside SAE is not a glitch} -body {
    dict get [figures [case clean [list $read1 $read2]] 2] dout_glitches
} -result 0

test read-count {a missing read fails} -body {
    figures [case clean [list $read1 $read2]] 3
} -returnCodes error -match glob -result {found 2 complete reads*}

test missing-file {a missing file fails} -body {
    readfig::load [file join $scratch nothing.dat]
} -returnCodes error -match glob -result {cannot read*}

test garbled-value {a value that is not a number fails} -body {
    set path [file join $scratch garbled.dat]
    set stream [open $path w]
    puts $stream "time clk"
    puts $stream "0 0"
    puts $stream "1e-9 1.2x"
    close $stream
    readfig::load $path
} -returnCodes error -match glob -result {*is not a number}

test short-row {a row with a value missing fails} -body {
    set path [file join $scratch short.dat]
    set stream [open $path w]
    puts $stream "time clk sae"
    puts $stream "0 0 0"
    puts $stream "1e-9 1.2"
    close $stream
    readfig::load $path
} -returnCodes error -match glob -result {*2 values, 3 names}

test missing-vector {a vector that is not in the file fails} -body {
    set path [file join $scratch nosae.dat]
    set stream [open $path w]
    puts $stream "time clk vddn"
    for {set i 0} {$i < 10} {incr i} { puts $stream "[expr {$i * 1e-9}] [expr {($i % 2) * 1.2}] 1.2" }
    close $stream
    figures $path 1
} -returnCodes error -match glob -result {no vector sae*}

test first-read-origin {the first read's DOUT valid time is taken from the given origin} -body {
    set path [case clean [list $read1 $read2]]
    set output [exec tclsh [file join $here .. scripts read_figures.tcl] -reads 2 -origin 4e-9 $path]
    regexp {t_first_read_ns = (\S+)} $output -> value
    near $value [expr {10.0 + 7.84 - 4.0}] 0.005
} -result 1

test first-read-is-first {the first read, not the slowest, gives the valid time} -body {
    set slow [dict replace $read2 sense 1.2e-9]
    set result [figures [case firstfast [list [dict replace $read1 sense 0.4e-9] $slow] dout_delay 1.0e-9] 2]
    near [dict get $result t_valid1_ns] [expr {10.0 + 7.84}] 0.005
} -result 1

test bad-option {an unknown option fails} -body {
    exec tclsh [file join $here .. scripts read_figures.tcl] -bogus 1 x.dat
} -returnCodes error -match glob -result {*unknown option*}

cleanupTests
