# Flat Magic cells of ihp-sg13g2 as rectangles, and Manhattan region arithmetic

namespace eval magfile {
    # Tile types as Magic writes them in ihp-sg13g2 (first name of each type in the tech file)
    variable types {
        dnwell digisub nwell pwell pblock obswell pbase nbase
        nmos pmos hvnmos hvpmos hvnmosesd hvpmosesd varactor varcontact pvaractor sealcont
        difffill ndiff pdiff pbasec nemitter nemitterc gemitterc hvnemitter hvnemitterc
        hvndiff hvpdiff ndiffc pdiffc hvndiffc hvpdiffc
        psubdiff nsubdiff ptapdiff ntapdiff hvpsubdiff hvnsubdiff hvptapdiff hvntapdiff
        psubdiffcont nsubdiffcont ptapdiffcont ntapdiffcont
        hvpsubdiffcont hvnsubdiffcont hvptapdiffcont hvntapdiffcont obsactive
        poly polycont obspoly polyfill npolyres ppolyres xpolyres
        hvndiffres isodiffres hvisodiffres
        pdiode ndiode pdiodecont ndiodecont schottky schottkycont
        metal1 rmetal1 via1 obsm1 m1fill iprobe diffprobe sealvia1
        metal2 rmetal2 via2 obsm2 m2fill sealvia2
        metal3 rmetal3 obsm3 via3 m3fill sealvia3
        metal4 rmetal4 obsm4 via4 m4fill sealvia4
        metal5 rm5 obsm5 via5 m5fill sealvia5 mimcap mimcapcontact
        metal6 rm6 obsm6 via6 m6fill sealvia6
        metal7 rm7 obsm7 m7fill
        pillar solder seal glass fillblock thruvia inductor comment
    }

    # Sections that hold no layout
    variable special {checkpaint error_p error_s error_ps magnet fence rotate labels properties}

    # One lambda is 10 nm (the kit's cifoutput scalefactor), and a file unit is N/D lambda
    # under `magscale N D`. Everything is counted in ticks of 0.5 nm, so that half of every
    # rule width is a whole number.
    variable nm_per_lambda 10
    variable ticks_per_nm 2
    variable ticks_per_um [expr {1000 * $ticks_per_nm}]
}

proc magfile::um {ticks} {
    variable ticks_per_um
    return [format %.3f [expr {double($ticks) / $ticks_per_um}]]
}

proc magfile::ticks {micrometres} {
    variable ticks_per_um
    return [expr {round($micrometres * $ticks_per_um)}]
}

# Rectangles of every tile type, in ticks
proc magfile::read {path} {
    variable types
    variable special
    variable nm_per_lambda
    variable ticks_per_nm

    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set layers [dict create]
    set numerator 1
    set denominator 1
    set section ""
    set tech ""
    set ended 0
    set painted 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set where "$path:$number"

        if {$number == 1} {
            if {$line ne "magic"} {
                error "$where: not a Magic layout (first line `[string range $line 0 40]`)"
            }
            continue
        }
        if {$ended} {
            error "$where: text after << end >>"
        }

        if {[regexp {^<<\s*(\S+)\s*>>$} $line -> name]} {
            if {$name eq "end"} {
                set ended 1
            } elseif {$name in $types || $name in $special} {
                set section $name
            } else {
                error "$where: unknown layer `$name`"
            }
            continue
        }

        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $keyword {
            tech {
                set tech [lindex $words 1]
                if {$tech ne "ihp-sg13g2"} {
                    error "$where: technology $tech, not ihp-sg13g2"
                }
            }
            magscale {
                if {$painted || [llength $words] != 3
                        || ![string is integer -strict [lindex $words 1]]
                        || ![string is integer -strict [lindex $words 2]]
                        || [lindex $words 1] <= 0 || [lindex $words 2] <= 0} {
                    error "$where: bad magscale line"
                }
                lassign [lrange $words 1 2] numerator denominator
            }
            timestamp {}
            rect {
                if {$tech eq ""} {
                    error "$where: rect before the tech line"
                }
                if {$section eq "" || $section in {labels properties}} {
                    error "$where: rect outside a layer section"
                }
                set corners [lrange $words 1 end]
                if {[llength $corners] != 4} {
                    error "$where: rect needs four coordinates"
                }
                set box {}
                foreach value $corners {
                    if {![string is integer -strict $value]} {
                        error "$where: coordinate `$value` is not an integer"
                    }
                    set scaled [expr {$value * $nm_per_lambda * $ticks_per_nm * $numerator}]
                    if {$scaled % $denominator != 0} {
                        error "$where: coordinate $value is off the 0.5 nm grid"
                    }
                    lappend box [expr {$scaled / $denominator}]
                }
                lassign $box x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$where: empty or inverted rect"
                }
                if {$section ni $special} {
                    dict lappend layers $section $box
                    set painted 1
                }
            }
            tri {
                error "$where: non-Manhattan tile, which these rules do not measure"
            }
            use {
                error "$where: subcell `[lindex $words 1]`, so the cell is not flat"
            }
            rlabel - flabel - label - port {
                if {$section ne "labels"} {
                    error "$where: label outside << labels >>"
                }
            }
            string {
                if {$section ne "properties"} {
                    error "$where: property outside << properties >>"
                }
            }
            default {
                error "$where: cannot parse `[string range $line 0 60]`"
            }
        }
    }
    if {$tech eq ""} {
        error "$path: no tech line"
    }
    if {!$ended} {
        error "$path: no << end >>, so the file is cut short"
    }
    if {!$painted} {
        error "$path: no layers found"
    }
    return $layers
}

# Rectangles of the named types
proc magfile::gather {layers names} {
    set result {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend result {*}[dict get $layers $name]
        }
    }
    return $result
}

# A region is a list of slabs {y1 y2 {x1 x2 x3 x4 ...}}, sorted in y, with disjoint spans
# that neither overlap nor touch. Slabs with equal spans that touch in y are merged.
namespace eval region {}

# Appends the span x1 x2 to a flat list of spans sorted by their left ends, joining it to the
# last one where they overlap or touch
proc region::append_span {name x1 x2} {
    upvar 1 $name spans
    if {[llength $spans] && $x1 <= [lindex $spans end]} {
        if {$x2 > [lindex $spans end]} {
            lset spans end $x2
        }
    } else {
        lappend spans $x1 $x2
    }
}

proc region::merge_spans {spans} {
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x1 x2
        append_span result $x1 $x2
    }
    return $result
}

proc region::canonical {slabs} {
    set result {}
    foreach slab $slabs {
        lassign $slab y1 y2 spans
        if {![llength $spans]} continue
        if {[llength $result]} {
            lassign [lindex $result end] last1 last2 lastspans
            if {$last2 == $y1 && $lastspans eq $spans} {
                lset result end 1 $y2
                continue
            }
        }
        lappend result $slab
    }
    return $result
}

proc region::from_rects {rects} {
    if {![llength $rects]} {
        return {}
    }
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set sorted [lsort -integer -index 1 $rects]
    set count [llength $sorted]
    set next 0
    set active {}
    set slabs {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set kept {}
        foreach rect $active {
            if {[lindex $rect 3] > $low} {
                lappend kept $rect
            }
        }
        set active $kept
        while {$next < $count && [lindex $sorted $next 1] <= $low} {
            lappend active [lindex $sorted $next]
            incr next
        }
        set spans {}
        foreach rect $active {
            lappend spans [list [lindex $rect 0] [lindex $rect 2]]
        }
        lappend slabs [list $low $high [merge_spans $spans]]
    }
    return [canonical $slabs]
}

# Rectangles covering the region, each span carried up through the slabs that repeat it
proc region::rects {region} {
    set result {}
    set open [dict create]
    set top ""
    foreach slab $region {
        lassign $slab y1 y2 spans
        set next [dict create]
        foreach {x1 x2} $spans {
            set key "$x1 $x2"
            if {$y1 == $top && [dict exists $open $key]} {
                dict set next $key [dict get $open $key]
                dict unset open $key
            } else {
                dict set next $key $y1
            }
        }
        dict for {key bottom} $open {
            lappend result [list [lindex $key 0] $bottom [lindex $key 1] $top]
        }
        set open $next
        set top $y2
    }
    dict for {key bottom} $open {
        lappend result [list [lindex $key 0] $bottom [lindex $key 1] $top]
    }
    return $result
}

proc region::combine_spans {first second operation} {
    switch -- $operation {
        or {
            if {![llength $first]} {return $second}
            if {![llength $second]} {return $first}
            set merged {}
            set i 0
            set j 0
            set countA [llength $first]
            set countB [llength $second]
            while {$i < $countA || $j < $countB} {
                if {$j >= $countB || ($i < $countA && [lindex $first $i] <= [lindex $second $j])} {
                    set x1 [lindex $first $i]
                    set x2 [lindex $first $i+1]
                    incr i 2
                } else {
                    set x1 [lindex $second $j]
                    set x2 [lindex $second $j+1]
                    incr j 2
                }
                append_span merged $x1 $x2
            }
            return $merged
        }
        and {
            set result {}
            set i 0
            set j 0
            set countA [llength $first]
            set countB [llength $second]
            while {$i < $countA && $j < $countB} {
                set a2 [lindex $first $i+1]
                set b2 [lindex $second $j+1]
                set low [expr {max([lindex $first $i], [lindex $second $j])}]
                set high [expr {min($a2, $b2)}]
                if {$low < $high} {
                    lappend result $low $high
                }
                if {$a2 < $b2} {incr i 2} else {incr j 2}
            }
            return $result
        }
        not {
            set result {}
            set j 0
            set countB [llength $second]
            foreach {a1 a2} $first {
                set start $a1
                while {$j < $countB && [lindex $second $j+1] <= $start} {
                    incr j 2
                }
                set k $j
                while {$k < $countB && [lindex $second $k] < $a2} {
                    set b1 [lindex $second $k]
                    set b2 [lindex $second $k+1]
                    if {$b1 > $start} {
                        lappend result $start $b1
                    }
                    if {$b2 > $start} {
                        set start $b2
                    }
                    if {$b2 >= $a2} break
                    incr k 2
                }
                if {$start < $a2} {
                    lappend result $start $a2
                }
            }
            return $result
        }
    }
    error "unknown operation $operation"
}

# Walks the common slabs of two regions and calls body with y1 y2 spansA spansB bound
proc region::walk {first second variables body} {
    lassign $variables lowName highName spansAName spansBName
    upvar 1 $lowName low $highName high $spansAName spansA $spansBName spansB
    set ys {}
    foreach slab [concat $first $second] {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]
    set i 0
    set j 0
    set countA [llength $first]
    set countB [llength $second]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {$i < $countA && [lindex $first $i 1] <= $low} {incr i}
        while {$j < $countB && [lindex $second $j 1] <= $low} {incr j}
        set spansA {}
        set spansB {}
        if {$i < $countA && [lindex $first $i 0] <= $low} {
            set spansA [lindex $first $i 2]
        }
        if {$j < $countB && [lindex $second $j 0] <= $low} {
            set spansB [lindex $second $j 2]
        }
        uplevel 1 $body
    }
}

proc region::combine {first second operation} {
    switch -- $operation {
        or {
            if {![llength $first]} {return $second}
            if {![llength $second]} {return $first}
        }
        and {
            if {![llength $first] || ![llength $second]} {return {}}
        }
        not {
            if {![llength $first] || ![llength $second]} {return $first}
        }
    }
    set slabs {}
    walk $first $second {low high spansA spansB} {
        lappend slabs [list $low $high [combine_spans $spansA $spansB $operation]]
    }
    return [canonical $slabs]
}

proc region::bbox {region} {
    if {![llength $region]} {
        return {}
    }
    set left {}
    set right {}
    foreach slab $region {
        set spans [lindex $slab 2]
        if {$left eq "" || [lindex $spans 0] < $left} {set left [lindex $spans 0]}
        if {$right eq "" || [lindex $spans end] > $right} {set right [lindex $spans end]}
    }
    return [list $left [lindex $region 0 0] $right [lindex $region end 1]]
}

# Minkowski sum with a square of half side h
proc region::grow {region h} {
    set grown {}
    foreach rect [rects $region] {
        lassign $rect x1 y1 x2 y2
        lappend grown [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]
    }
    return [from_rects $grown]
}

# Points whose square of half side h lies inside the region; a line exactly 2h wide vanishes
proc region::shrink {region h} {
    if {![llength $region]} {
        return {}
    }
    lassign [bbox $region] x1 y1 x2 y2
    set margin [expr {2 * $h + 1}]
    set frame [from_rects [list [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]]
    set outside [combine $frame $region not]
    return [combine $region [grow $outside $h] not]
}

# Parts of the region wider than 2h in every direction
proc region::open {region h} {
    return [grow [shrink $region $h] $h]
}

# Connected parts, each as a list of rectangles; a shared corner does not connect
proc region::components {region} {
    array set parent {}
    set boxes {}
    set ids {}
    set id 0
    foreach slab $region {
        lassign $slab y1 y2 spans
        set row {}
        foreach {x1 x2} $spans {
            lappend boxes [list $x1 $y1 $x2 $y2]
            set parent($id) $id
            lappend row $id
            incr id
        }
        lappend ids $row
    }

    set count [llength $region]
    for {set k 1} {$k < $count} {incr k} {
        set below [lindex $region $k-1]
        set above [lindex $region $k]
        if {[lindex $below 1] != [lindex $above 0]} continue
        set lower [lindex $below 2]
        set upper [lindex $above 2]
        set rowLower [lindex $ids $k-1]
        set rowUpper [lindex $ids $k]
        set i 0
        set j 0
        while {$i < [llength $rowLower] && $j < [llength $rowUpper]} {
            set a1 [lindex $lower [expr {2 * $i}]]
            set a2 [lindex $lower [expr {2 * $i + 1}]]
            set b1 [lindex $upper [expr {2 * $j}]]
            set b2 [lindex $upper [expr {2 * $j + 1}]]
            if {max($a1, $b1) < min($a2, $b2)} {
                union parent [lindex $rowLower $i] [lindex $rowUpper $j]
            }
            if {$a2 < $b2} {incr i} else {incr j}
        }
    }

    set groups [dict create]
    for {set k 0} {$k < $id} {incr k} {
        dict lappend groups [find parent $k] [lindex $boxes $k]
    }
    return [dict values $groups]
}

proc region::find {parentName k} {
    upvar 1 $parentName parent
    set root $k
    while {$parent($root) != $root} {
        set root $parent($root)
    }
    while {$parent($k) != $root} {
        set next $parent($k)
        set parent($k) $root
        set k $next
    }
    return $root
}

proc region::union {parentName a b} {
    upvar 1 $parentName parent
    set rootA [find parent $a]
    set rootB [find parent $b]
    if {$rootA != $rootB} {
        set parent([expr {max($rootA, $rootB)}]) [expr {min($rootA, $rootB)}]
    }
}

# Coarse grid of rectangles, to find those near a box without scanning them all
proc region::index {rects size} {
    set cells [dict create]
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
                dict lappend cells "$i $j" $number
            }
        }
        incr number
    }
    return [list $size $rects $cells]
}

# Rectangles of the index that overlap the box or touch it
proc region::near {index box} {
    lassign $index size rects cells
    lassign $box x1 y1 x2 y2
    set numbers {}
    for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
        for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
            if {[dict exists $cells "$i $j"]} {
                lappend numbers {*}[dict get $cells "$i $j"]
            }
        }
    }
    set result {}
    foreach number [lsort -integer -unique $numbers] {
        lassign [lindex $rects $number] a1 b1 a2 b2
        if {$a1 <= $x2 && $a2 >= $x1 && $b1 <= $y2 && $b2 >= $y1} {
            lappend result [lindex $rects $number]
        }
    }
    return $result
}

proc region::clip {rects box} {
    lassign $box x1 y1 x2 y2
    set result {}
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        set a1 [expr {max($a1, $x1)}]
        set b1 [expr {max($b1, $y1)}]
        set a2 [expr {min($a2, $x2)}]
        set b2 [expr {min($b2, $y2)}]
        if {$a1 < $a2 && $b1 < $b2} {
            lappend result [list $a1 $b1 $a2 $b2]
        }
    }
    return $result
}

proc region::rects_bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]
        set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]
        set y2 [expr {max($y2, $b2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Connected sets of rectangles that overlap or share an edge; a shared corner does not connect
proc region::groups {rects size} {
    set index [index $rects $size]
    set cells [lindex $index 2]
    array set parent {}
    set count [llength $rects]
    for {set k 0} {$k < $count} {incr k} {
        set parent($k) $k
    }
    dict for {cell numbers} $cells {
        set total [llength $numbers]
        for {set i 0} {$i < $total} {incr i} {
            set k [lindex $numbers $i]
            lassign [lindex $rects $k] a1 b1 a2 b2
            for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
                set m [lindex $numbers $j]
                lassign [lindex $rects $m] c1 d1 c2 d2
                if {($a1 < $c2 && $c1 < $a2 && $b1 <= $d2 && $d1 <= $b2)
                        || ($b1 < $d2 && $d1 < $b2 && $a1 <= $c2 && $c1 <= $a2)} {
                    union parent $k $m
                }
            }
        }
    }
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend result [find parent $k] [lindex $rects $k]
    }
    return [dict values $result]
}
