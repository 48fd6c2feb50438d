# Figures of the sa_seq flow from its detailed-routing log and the two corner logs of scripts/seq_flow.sh.
# Usage: tclsh scripts/seq_flow_figures.tcl ROUTE_LOG SLOW_LOG FAST_LOG

namespace eval seq_flow {
    variable counts {setup_violations hold_violations max_slew_violations max_cap_violations
        max_fanout_violations}
    variable slacks {setup_slack_ns hold_slack_ns}
}

# A plain decimal number, so that OpenSTA's INF or NaN never passes for a figure
proc seq_flow::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# DRC count of the last detailed-routing iteration
proc seq_flow::route_violations {text} {
    set found [regexp -all -inline -line {Number of violations = (\S+?)\.?$} $text]
    if {![llength $found]} {
        error "no violation count in the routing log"
    }
    set count [lindex $found end]
    if {![string is digit -strict $count]} {
        error "violation count '$count' in the routing log is not a number"
    }
    return $count
}

# {figures {NAME VALUE ...} max {NS ...} min {NS ...} antennas N} from one corner log
proc seq_flow::corner {text} {
    variable counts
    variable slacks
    set figures {}
    set arrivals {max {} min {}}
    set antennas {}
    foreach line [split $text \n] {
        if {[string match {\[ERROR*} $line]} {
            error "error in corner log: $line"
        }
        if {[regexp {^figure (\S+) (.*)$} $line -> name value]} {
            if {![number $value] || abs($value) > 1e3} {
                error "figure $name is '$value'"
            }
            dict set figures $name $value
        } elseif {[regexp {^phase (\S+) (max|min) (.*)$} $line -> port side value]} {
            if {![number $value]} {
                error "arrival at $port is '$value'"
            }
            dict lappend arrivals $side $value
        } elseif {[regexp {ANT-0002\] Found (\S+) net violations} $line -> count]} {
            set antennas $count
        }
    }
    foreach name [concat $counts $slacks] {
        if {![dict exists $figures $name]} {
            error "no figure $name in corner log"
        }
    }
    foreach name $counts {
        if {![string is digit -strict [dict get $figures $name]]} {
            error "figure $name is not a count"
        }
    }
    foreach side {max min} {
        if {![llength [dict get $arrivals $side]]} {
            error "no $side phase arrival in corner log"
        }
    }
    if {![string is digit -strict $antennas]} {
        error "no antenna count in corner log"
    }
    return [dict create figures $figures max [dict get $arrivals max] \
        min [dict get $arrivals min] antennas $antennas]
}

# Output figures from the routing count and a dict of corner name to parsed log
proc seq_flow::combine {drc corners} {
    variable counts
    # routing DRC, antenna nets (one layout, so the larger count of the two runs), and at every
    # corner setup, hold, slew, cap and fanout violations
    set violations $drc
    set antennas 0
    set out {}
    set setup {}
    set hold {}
    dict for {name corner} $corners {
        set figures [dict get $corner figures]
        set antennas [expr {max($antennas, [dict get $corner antennas])}]
        foreach count $counts {
            incr violations [dict get $figures $count]
        }
        lappend setup [dict get $figures setup_slack_ns]
        lappend hold [dict get $figures hold_slack_ns]
        set latest [tcl::mathfunc::max {*}[dict get $corner max]]
        set earliest [tcl::mathfunc::min {*}[dict get $corner min]]
        dict set out setup_slack_${name}_ns [dict get $figures setup_slack_ns]
        dict set out hold_slack_${name}_ns [dict get $figures hold_slack_ns]
        dict set out clk_to_phase_${name}_ns $latest
        dict set out phase_skew_${name}_ns [expr {$latest - $earliest}]
    }
    incr violations $antennas
    return [dict merge [dict create violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold]] $out]
}

proc seq_flow::read_text {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc seq_flow::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: seq_flow_figures.tcl ROUTE_LOG SLOW_LOG FAST_LOG"
    }
    lassign $argv route slow fast
    set drc [route_violations [read_text $route]]
    set corners [dict create slow [corner [read_text $slow]] fast [corner [read_text $fast]]]
    dict for {name value} [combine $drc $corners] {
        if {[string is digit $value]} {
            puts "$name = $value"
        } else {
            puts "$name = [format %.4f $value]"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {seq_flow::main $argv} message]} {
        puts stderr "seq_flow: $message"
        exit 1
    }
}
