# Tests of scripts/seq_flow_figures.tcl on flow and corner logs in tests/cases.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root scripts seq_flow_figures.tcl]
source $script

proc case {name} {
    seq_flow::read_text [file join $::cases $name]
}

proc figures {route slow fast} {
    set text [exec [info nameofexecutable] $::script [file join $::cases $route] \
        [file join $::cases $slow] [file join $::cases $fast]]
    set found {}
    foreach line [split $text \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set found $name $value
    }
    return $found
}

proc pick {figures args} {
    lmap name $args {dict get $figures $name}
}

test flow-1.1 {routing DRC is the last iteration's count} -body {
    list [seq_flow::route_violations [case flow_route.log]] \
        [seq_flow::route_violations [case flow_route_drc.log]]
} -result {0 2}

test flow-1.2 {clean flow: no violation, worst slacks of the two corners} -body {
    pick [figures flow_route.log flow_slow.log flow_fast.log] violations setup_slack_ns hold_slack_ns
} -result {0 0.0716 0.0513}

test flow-1.3 {worst slack is picked with the corners either way round} -body {
    pick [figures flow_route.log flow_fast.log flow_slow.log] setup_slack_ns hold_slack_ns
} -result {0.0716 0.0513}

test flow-1.4 {a negative slack at either corner is the worst} -body {
    pick [figures flow_route.log flow_slow_violating.log flow_fast_violating.log] \
        setup_slack_ns hold_slack_ns setup_slack_fast_ns hold_slack_slow_ns
} -result {-0.0312 -0.0207 0.0721 0.0582}

test flow-1.5 {violations add DRC, antennas and every corner's counts} -body {
    # 2 DRC, 1 antenna net, slow 1 setup 2 slew 1 fanout, fast 3 hold 1 cap
    pick [figures flow_route_drc.log flow_slow_violating.log flow_fast_violating.log] violations
} -result 11

test flow-1.6 {CLK-to-phase is the latest arrival, skew the latest less the earliest} -body {
    pick [figures flow_route.log flow_slow.log flow_fast.log] \
        clk_to_phase_slow_ns phase_skew_slow_ns clk_to_phase_fast_ns phase_skew_fast_ns
} -result {1.4173 0.5091 0.5979 0.2166}

test flow-1.7 {per-corner figures come from the log given for that corner} -body {
    pick [figures flow_route.log flow_fast.log flow_slow.log] clk_to_phase_slow_ns clk_to_phase_fast_ns
} -result {0.5979 1.4173}

test flow-2.1 {missing routing count fails} -body {
    seq_flow::route_violations [case flow_route_none.log]
} -returnCodes error -match glob -result {*no violation count*}

test flow-2.2 {missing figure fails} -body {
    seq_flow::corner [case flow_no_hold.log]
} -returnCodes error -match glob -result {*no figure hold_slack_ns*}

test flow-2.3 {garbled slack fails} -body {
    seq_flow::corner [case flow_garbled.log]
} -returnCodes error -match glob -result {*figure setup_slack_ns is '0.07.16'*}

test flow-2.4 {a count that is not whole fails} -body {
    seq_flow::corner [case flow_fraction.log]
} -returnCodes error -match glob -result {*max_cap_violations is not a count*}

test flow-2.5 {no earliest phase arrival fails} -body {
    seq_flow::corner [case flow_no_min.log]
} -returnCodes error -match glob -result {*no min phase arrival*}

test flow-2.6 {no antenna count fails} -body {
    seq_flow::corner [case flow_no_antenna.log]
} -returnCodes error -match glob -result {*no antenna count*}

test flow-2.7 {an error in the corner run fails} -body {
    seq_flow::corner [case flow_error.log]
} -returnCodes error -match glob -result {*STA-0102*}

test flow-2.8 {garbled arrival fails} -body {
    seq_flow::corner [case flow_bad_arrival.log]
} -returnCodes error -match glob -result {*arrival at SAE_EN*}

test flow-2.9 {an unbounded slack fails} -body {
    seq_flow::corner [string map {{setup_slack_ns 0.0716} {setup_slack_ns INF}} [case flow_slow.log]]
} -returnCodes error -match glob -result {*figure setup_slack_ns is 'INF'*}

test flow-2.10 {missing corner log fails, with a non-zero exit} -body {
    figures flow_route.log flow_slow.log no_such.log
} -returnCodes error -match glob -result {*cannot read*}

test flow-2.11 {no arguments fails} -body {
    exec [info nameofexecutable] $script
} -returnCodes error -match glob -result {*usage*}

cleanupTests
