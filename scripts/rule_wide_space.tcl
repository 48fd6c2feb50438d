#!/usr/bin/env tclsh
# Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
#
#   tclsh scripts/rule_wide_space.tcl build/layout/sa_array_flat.mag

source [file join [file dirname [file normalize [info script]]] mag_rects.tcl]

namespace eval wide_space {
    # Tile types that make each metal, as the kit's GDS output draws it. Contacts and vias
    # carry the metal of both their planes, and the MiM plate is drawn on Metal5.
    variable layers {
        Metal1 {
            metal1 rmetal1 iprobe sealvia1 via1 polycont
            ndiffc pdiffc nsubdiffcont psubdiffcont ndiodecont pdiodecont schottkycont
            nemitterc ntapdiffcont ptapdiffcont varcontact hvndiffc hvpdiffc
            hvnsubdiffcont hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc
        }
        Metal2 {metal2 rmetal2 sealvia2 via1 via2}
        Metal3 {metal3 rmetal3 sealvia3 via2 via3}
        Metal4 {metal4 rmetal4 sealvia4 via3 via4}
        Metal5 {metal5 rm5 m5fill sealvia5 mimcap mimcapcontact via4 via5}
        TopMetal2 {metal7 rm7 m7fill via6}
    }

    # Layer, rule, line wider than, parallel run above, least space (um)
    variable rules {
        {Metal1 M1.e 0.3 1.0 0.22}
        {Metal1 M1.f 10.0 10.0 0.6}
        {Metal2 Mn.e 0.39 1.0 0.24}
        {Metal2 Mn.f 10.0 10.0 0.6}
        {Metal3 Mn.e 0.39 1.0 0.24}
        {Metal3 Mn.f 10.0 10.0 0.6}
        {Metal4 Mn.e 0.39 1.0 0.24}
        {Metal4 Mn.f 10.0 10.0 0.6}
        {Metal5 Mn.e 0.39 1.0 0.24}
        {Metal5 Mn.f 10.0 10.0 0.6}
        {TopMetal2 TM2.bR 5.0 50.0 5.0}
    }
}

# Rectangles seen looking along +x, -x, +y or -y, each turned to look along +x
proc wide_space::turn {rects direction} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        switch -- $direction {
            +x {lappend result $rect}
            -x {lappend result [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]}
            +y {lappend result [list $y1 $x1 $y2 $x2]}
            -y {lappend result [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
        }
    }
    return $result
}

proc wide_space::unturn {rect direction} {
    lassign $rect u1 v1 u2 v2
    switch -- $direction {
        +x {return $rect}
        -x {return [list [expr {-$u2}] $v1 [expr {-$u1}] $v2]}
        +y {return [list $v1 $u1 $v2 $u2]}
        -y {return [list $v1 [expr {-$u2}] $v2 [expr {-$u1}]]}
    }
}

# Gaps in +x from a wide edge to the next metal edge facing it, closer than space. Gaps in
# slabs that touch and overlap in x form one run, so a jog on either side does not break
# it. Returns {x1 y1 x2 y2 least} for each run longer than run.
proc wide_space::gaps {metal wide space run} {
    set found {}
    region::walk $metal $wide {low high metalSpans wideSpans} {
        set i 0
        set count [llength $metalSpans]
        foreach {w1 w2} $wideSpans {
            while {$i < $count && [lindex $metalSpans $i] <= $w2} {
                incr i 2
            }
            if {$i >= $count} break
            set gap [expr {[lindex $metalSpans $i] - $w2}]
            if {$gap < $space} {
                lappend found [list $low $high $w2 [lindex $metalSpans $i]]
            }
        }
    }

    # Chain gaps of neighbouring slabs
    set found [lsort -integer -index 0 $found]
    array set parent {}
    set total [llength $found]
    for {set k 0} {$k < $total} {incr k} {
        set parent($k) $k
    }
    for {set k 0} {$k < $total} {incr k} {
        lassign [lindex $found $k] low high a1 a2
        for {set m [expr {$k + 1}]} {$m < $total} {incr m} {
            lassign [lindex $found $m] nextLow nextHigh b1 b2
            if {$nextLow > $high} break
            if {$nextLow == $high && max($a1, $b1) < min($a2, $b2)} {
                region::union parent $k $m
            }
        }
    }

    set groups [dict create]
    for {set k 0} {$k < $total} {incr k} {
        dict lappend groups [region::find parent $k] [lindex $found $k]
    }
    set result {}
    foreach members [dict values $groups] {
        lassign [lindex $members 0] y1 y2 x1 x2
        set least [expr {$x2 - $x1}]
        foreach member $members {
            lassign $member low high a1 a2
            set y1 [expr {min($y1, $low)}]
            set y2 [expr {max($y2, $high)}]
            set x1 [expr {min($x1, $a1)}]
            set x2 [expr {max($x2, $a2)}]
            set least [expr {min($least, $a2 - $a1)}]
        }
        if {$y2 - $y1 > $run} {
            lappend result [list $x1 $y1 $x2 $y2 $least]
        }
    }
    return $result
}

# Parts of the metal wider than 2h. Each connected piece is opened on its own, which gives
# the same result as opening the whole layer and keeps the slabs short.
proc wide_space::wide_parts {rects h} {
    set result {}
    foreach piece [region::groups $rects [magfile::ticks 20.0]] {
        lassign [region::rects_bbox $piece] x1 y1 x2 y2
        if {$x2 - $x1 <= 2 * $h || $y2 - $y1 <= 2 * $h} continue
        set opened [region::open [region::from_rects $piece] $h]
        if {[llength $opened]} {
            lappend result [region::rects $opened]
        }
    }
    return $result
}

# Returns {layer rule width run required space parallel x1 y1 x2 y2} for each violation, in um
proc wide_space::check {path} {
    variable layers
    variable rules

    set cell [magfile::read $path]
    set metals [dict create]
    dict for {layer names} $layers {
        set rects [magfile::gather $cell $names]
        if {[llength $rects]} {
            dict set metals $layer $rects
        }
    }
    if {![dict size $metals]} {
        error "$path: no Metal1 to Metal5 or TopMetal2 found"
    }

    set violations {}
    foreach rule $rules {
        lassign $rule layer name width run space
        if {![dict exists $metals $layer]} continue
        set rects [dict get $metals $layer]
        set wide [wide_parts $rects [expr {[magfile::ticks $width] / 2}]]
        if {![llength $wide]} continue
        set index [region::index $rects [magfile::ticks 20.0]]
        set required [magfile::ticks $space]

        # A run never passes from one wide part to another, because the parts are wider
        # than the space, so each part is searched in its own window. Notches inside one
        # piece of metal are judged too, which can be stricter than the kit's deck.
        set seen {}
        foreach part $wide {
            lassign [region::rects_bbox $part] x1 y1 x2 y2
            set margin [expr {$required + 1}]
            set window [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
            set nearby [region::clip [region::near $index $window] $window]
            foreach direction {+x -x +y -y} {
                set metal [region::from_rects [turn $nearby $direction]]
                set wideTurned [region::from_rects [turn $part $direction]]
                foreach gap [gaps $metal $wideTurned $required [magfile::ticks $run]] {
                    lassign $gap u1 v1 u2 v2 least
                    set box [unturn [list $u1 $v1 $u2 $v2] $direction]

                    # A gap between two wide lines is found from both sides
                    if {$box in $seen} continue
                    lappend seen $box
                    lassign $box x1 y1 x2 y2
                    set parallel [expr {$direction in {+x -x} ? $y2 - $y1 : $x2 - $x1}]
                    lappend violations [list $layer $name $width $run $space \
                        [magfile::um $least] [magfile::um $parallel] \
                        [magfile::um $x1] [magfile::um $y1] [magfile::um $x2] [magfile::um $y2]]
                }
            }
        }
    }
    return $violations
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh rule_wide_space.tcl CELL.mag"
        exit 2
    }
    if {[catch {wide_space::check [lindex $::argv 0]} violations]} {
        puts stderr "rule_wide_space: $violations"
        exit 2
    }
    foreach violation $violations {
        lassign $violation layer name width run required space parallel x1 y1 x2 y2
        puts "$name: $layer space $space um over a run of $parallel um beside a line wider\
            than $width um needs $required um, at ($x1, $y1) to ($x2, $y2) um"
    }
    puts "wide_space_violations = [llength $violations]"
    exit [expr {[llength $violations] > 0}]
}
