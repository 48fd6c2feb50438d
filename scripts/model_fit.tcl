#!/usr/bin/env tclsh
# Fits of the real-number model's parameters to block runs

namespace eval modelfit {}

# Least-squares line y = intercept + slope * x
proc modelfit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "line fit: [llength $xs] x values, [llength $ys] y values"
    }
    if {$count < 2} {
        error "line fit: fewer than two points"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "line fit: every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Exponential approach to final from time origin on: value - final = error0 * exp(-(t - origin) / tau).
# Fitted on the log of the error over the points after from whose error lies between floor and
# ceiling (magnitudes, in volts), up to the first overshoot through final. Returns tau and error0,
# both in the units given.
proc modelfit::exponential {times values final origin from floor ceiling} {
    set xs {}
    set ys {}
    set sign 0
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        set error [expr {$value - $final}]
        set size [expr {abs($error)}]
        if {$size < $floor || $size > $ceiling} {
            continue
        }
        set side [expr {$error > 0 ? 1 : -1}]
        if {$sign == 0} {
            set sign $side
        } elseif {$side != $sign} {
            break
        }
        lappend xs [expr {$time - $origin}]
        lappend ys [expr {log($size)}]
    }
    if {[llength $xs] < 5} {
        error "exponential fit: [llength $xs] points between [format %.3g $floor] and [format %.3g $ceiling]"
    }
    lassign [line $xs $ys] intercept slope
    if {$slope >= 0} {
        error "exponential fit: the error does not decay"
    }
    return [list [expr {-1.0 / $slope}] [expr {$sign * exp($intercept)}]]
}

# Time after from at which value enters final +- band for good; an error if it is still out at
# the end or comes back out within margin of the end
proc modelfit::settle {times values final band from margin} {
    set last {}
    set previous {}
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {abs($value - $final) > $band} {
            set last $time
        }
        set previous $time
    }
    if {$previous eq {}} {
        error "settle: no data after [format %.4g $from] s"
    }
    if {$last eq {}} {
        return $from
    }
    if {$last > $previous - $margin} {
        error "settle: still outside +-[format %.3g $band] V at [format %.4g $last] s, end [format %.4g $previous] s"
    }
    return $last
}

# Sense time against bitline difference: t = t0 + tau ln(vdd / |dv|); returns t0 and tau
proc modelfit::sense {vdd differences times} {
    set xs {}
    foreach difference $differences {
        if {$difference == 0} {
            error "sense fit: a zero difference"
        }
        lappend xs [expr {log($vdd / abs($difference))}]
    }
    lassign [line $xs $times] t0 tau
    if {$tau <= 0} {
        error "sense fit: the sense time does not grow as the difference shrinks"
    }
    return [list $t0 $tau]
}

# Column means from the nominal run and one spread pooled over the columns' mismatch draws
proc modelfit::offsets {nominal samples} {
    set columns [llength $nominal]
    if {$columns == 0} {
        error "offsets: no nominal offsets"
    }
    set sum 0.0
    set count 0
    foreach sample $samples {
        if {[llength $sample] != $columns} {
            error "offsets: a sample has [llength $sample] columns, not $columns"
        }
        foreach value $sample mean $nominal {
            set sum [expr {$sum + ($value - $mean) ** 2}]
            incr count
        }
    }
    if {$count < 2} {
        error "offsets: fewer than two mismatch draws"
    }
    return [list $nominal [expr {sqrt($sum / $count)}]]
}

# The corner's model library sections with mismatch, and a seed
proc modelfit::mismatch_header {text seed} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+(\S+corner(MOSlv|MOShv|RES|CAP|HBT)\.lib)\s+(\S+)\s*$} $line -> path kind section]} {
            if {![string match *_mismatch $section]} {
                set line ".lib $path ${section}_mismatch"
            }
            incr changed
        } elseif {[regexp {^\.option\s} $line]} {
            if {![regsub {seed=\d+} $line "seed=$seed" line]} {
                set line "$line seed=$seed"
            }
        }
        lappend lines $line
    }
    if {$changed != 5} {
        error "mismatch header: found $changed of the five corner libraries"
    }
    return [join $lines \n]
}

# Figures printed by ngspice or by the model as "name = number"
proc modelfit::printed {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            # nan and inf read as doubles in Tcl, and are no figure
            if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
                dict set found $name $value
            }
        }
    }
    return $found
}

proc modelfit::need {figures names where} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where printed no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}
