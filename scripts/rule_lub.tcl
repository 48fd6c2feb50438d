#!/usr/bin/env tclsh
# LU.b: every part of an N+ area outside N-well within 20 um of a substrate tie
#
#   tclsh scripts/rule_lub.tcl build/layout/sa_array_flat.mag

source [file join [file dirname [file normalize [info script]]] mag_rects.tcl]

namespace eval lub {
    variable limit_um 20.0

    # N+ active, gates included
    variable nplus {
        ndiff ndiffc nsubdiff nsubdiffcont ntapdiff ntapdiffcont
        hvndiff hvndiffc hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont
        nmos hvnmos hvnmosesd ndiode ndiodecont hvndiffres varactor varcontact
    }

    # P+ substrate taps, and the contacts that tie them
    variable taps {
        psubdiff psubdiffcont ptapdiff ptapdiffcont
        hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont
    }
    variable tap_contacts {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}

    variable nwell {nwell obswell}

    # Isolated wells, bipolar devices and Schottky diodes are refused rather than guessed at
    variable refused {
        dnwell digisub pblock pbase nbase pbasec nemitter nemitterc gemitterc
        hvnemitter hvnemitterc schottky schottkycont isodiffres hvisodiffres
    }

    # Search resolution for the farthest point, in ticks (1 nm)
    variable resolution 2
}

proc lub::distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

proc lub::nearest {x y taps} {
    set best Inf
    foreach tap $taps {
        set d [distance $x $y $tap]
        if {$d < $best} {
            set best $d
        }
    }
    return $best
}

# Taps that can still be nearest to some point of the piece
proc lub::candidates {piece taps} {
    lassign $piece x1 y1 x2 y2
    set bound Inf
    foreach tap $taps {
        set far 0.0
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set far [expr {max($far, [distance $x $y $tap])}]
        }
        set bound [expr {min($bound, $far)}]
    }
    set result {}
    foreach tap $taps {
        lassign $tap t1 u1 t2 u2
        set dx [expr {max($t1 - $x2, 0, $x1 - $t2)}]
        set dy [expr {max($u1 - $y2, 0, $y1 - $u2)}]
        if {hypot($dx, $dy) <= $bound} {
            lappend result $tap
        }
    }
    return [list $result $bound]
}

# Farthest point of an N+ area from the taps, found by splitting the area into pieces. A
# piece is dropped once its upper bound cannot beat the best point found, or exceeds neither
# the limit nor the worst of earlier areas (floor). The upper figure returned bounds the
# true distance and decides the verdict, so an undecided piece counts against the area.
proc lub::farthest {rects taps limit floor} {
    variable resolution

    set best -1.0
    set bestX 0
    set bestY 0
    set upper 0.0
    set pieces {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set d [nearest $x $y $taps]
            if {$d > $best} {
                lassign [list $d $x $y] best bestX bestY
            }
        }
        lappend pieces [list $rect $taps]
    }

    while {[llength $pieces]} {
        lassign [lindex $pieces end] piece near
        set pieces [lrange $pieces 0 end-1]
        lassign [candidates $piece $near] near bound
        lassign $piece x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set d [nearest $x $y $near]
        if {$d > $best} {
            lassign [list $d $x $y] best bestX bestY
        }
        set half [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set bound [expr {min($bound, $d + $half)}]
        if {$bound <= $best || ($bound <= $limit && $bound <= $floor)} continue

        # Gains below the resolution can change neither the verdict nor the printed figure
        if {$bound <= $best + $resolution && ($bound <= $limit || $best > $limit)} continue
        if {$half <= $resolution} {
            set upper [expr {max($upper, $bound)}]
            continue
        }
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend pieces [list [list $x1 $y1 $x $y2] $near] [list [list $x $y1 $x2 $y2] $near]
        } else {
            lappend pieces [list [list $x1 $y1 $x2 $y] $near] [list [list $x1 $y $x2 $y2] $near]
        }
    }
    return [list $best $bestX $bestY [expr {max($upper, $best)}]]
}

# Connected areas of the rectangles once N-well is taken away
proc lub::outside {rects wells} {
    set result {}
    foreach group [region::groups $rects [magfile::ticks 20.0]] {
        set area [region::from_rects $group]
        set nearby [region::near $wells [region::rects_bbox $group]]
        if {[llength $nearby]} {
            set area [region::combine $area [region::from_rects $nearby] not]
        }
        lappend result {*}[region::components $area]
    }
    return $result
}

# Returns {worst violations}; each violation is {x y distance} in micrometres
proc lub::check {path} {
    variable limit_um
    variable nplus
    variable taps
    variable tap_contacts
    variable nwell
    variable refused

    set layers [magfile::read $path]
    foreach name $refused {
        if {[dict exists $layers $name]} {
            error "$path: layer $name is present, and LU.b is not measured around it here"
        }
    }

    set wellRects [magfile::gather $layers $nwell]
    set wells [region::index $wellRects [magfile::ticks 20.0]]
    set areas [outside [magfile::gather $layers $nplus] $wells]
    if {![llength $areas]} {
        error "$path: no N+ diffusion outside N-well"
    }

    # Tied taps outside N-well
    set contacts [region::from_rects [magfile::gather $layers $tap_contacts]]
    set ties {}
    foreach part [outside [magfile::gather $layers $taps] $wells] {
        if {[llength [region::combine [region::from_rects $part] $contacts and]]} {
            lappend ties {*}$part
        }
    }

    set limit [expr {$limit_um * $::magfile::ticks_per_um}]
    set worst 0.0
    set violations {}
    foreach area $areas {
        if {![llength $ties]} {
            lassign [lindex $area 0] x y
            lappend violations [list [magfile::um $x] [magfile::um $y] none]
            set worst none
            continue
        }
        lassign [candidates [region::rects_bbox $area] $ties] near
        lassign [farthest $area $near $limit $worst] distance x y upper
        set worst [expr {max($worst, $distance)}]
        if {$upper > $limit} {
            lappend violations [list [magfile::um $x] [magfile::um $y] [magfile::um $distance]]
        }
    }
    if {$worst ne "none"} {
        set worst [magfile::um $worst]
    }
    return [list $worst $violations]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh rule_lub.tcl CELL.mag"
        exit 2
    }
    if {[catch {lub::check [lindex $::argv 0]} result]} {
        puts stderr "rule_lub: $result"
        exit 2
    }
    lassign $result worst violations
    foreach violation $violations {
        lassign $violation x y distance
        if {$distance eq "none"} {
            puts "LU.b: N+ at ($x, $y) um, and the cell has no tied substrate tap"
        } else {
            puts "LU.b: N+ at ($x, $y) um is $distance um from the nearest substrate tie"
        }
    }
    puts "lub_worst_um = $worst"
    puts "lub_violations = [llength $violations]"
    exit [expr {[llength $violations] > 0}]
}
