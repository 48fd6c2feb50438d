#!/usr/bin/env tclsh
# Source and drain junctions of every MOS device in an extracted netlist, against its drawn diffusion
#
#   tclsh scripts/terminal_areas.tcl build/extracted/sa_array.spice

namespace eval terminals {
    # A terminal holds at most ng/2+1 diffusions, each w/ng wide and 0.38 um long (0.34 um at the ends), plus 10%
    variable longest_um 0.38
    variable margin 1.10

    # models with a bound, and the kit's other devices, which carry no junction terms
    variable bounded {sg13_lv_nmos sg13_lv_pmos}
    variable other {
        cap_cmim cap_rfcmim rsil rppd rhigh ptap1 ntap1 dantenna dpantenna
        npn13G2 npn13G2l npn13G2v pnpMPA schottky sg13_hv_svaricap
    }

    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
}

proc terminals::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} \
            $text -> value unit]} {
        error "not a number: $text"
    }
    set unit [string tolower $unit]
    if {$unit eq "meg"} {
        return [expr {$value * 1e6}]
    }
    if {$unit eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale $unit]}]
}

# Lines of a SPICE file with continuations joined, each with its first line number
proc terminals::statements {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $statements] > 0} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Limits of one terminal, area in um2 and perimeter in um
proc terminals::bound {w ng} {
    variable longest_um
    variable margin
    set width [expr {$w / $ng}]
    set regions [expr {$ng / 2 + 1}]
    return [list [expr {$margin * $regions * $width * $longest_um}] \
        [expr {$margin * $regions * 2.0 * ($width + $longest_um)}]]
}

# Returns the count of devices judged, the count of shorted ones left out, and the violations,
# each as {line device terminal quantity value limit}
proc terminals::check {path} {
    variable bounded
    variable other
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set judged 0
    set shorted 0
    set violations {}
    foreach statement [statements $path] {
        lassign $statement number line
        set line [string trim $line]
        if {$line eq "" || [regexp {^[*.]} $line] || [regexp -nocase {^[cr]} $line]} {
            continue
        }
        if {![regexp -nocase {^x} $line]} {
            error "line $number: cannot read '$line'"
        }

        # instance, nodes and model ahead of the parameters
        set words [regexp -all -inline {\S+} $line]
        set positional {}
        set parameters {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
                    error "line $number: cannot read parameter '$word'"
                }
                dict set parameters [string tolower $name] $value
            } elseif {[dict size $parameters] > 0} {
                error "line $number: '$word' after the parameters"
            } else {
                lappend positional $word
            }
        }
        set device [lindex $positional 0]
        set model [lindex $positional end]
        set nodes [lrange $positional 1 end-1]
        if {$model in $other} {
            continue
        }
        if {$model ni $bounded} {
            if {[regexp -nocase {mos} $model]} {
                error "line $number: $device: no diffusion bound for $model"
            }
            error "line $number: $device: unknown model '$model'"
        }
        if {[llength $nodes] != 4} {
            error "line $number: $device has [llength $nodes] nodes, not 4"
        }
        foreach name {w l as ad ps pd} {
            if {![dict exists $parameters $name]} {
                error "line $number: $device has no $name"
            }
        }
        if {[catch {
            foreach name {w as ad ps pd} {
                set size($name) [number [dict get $parameters $name]]
            }
            set ng [expr {[dict exists $parameters ng] ? [number [dict get $parameters ng]] : 1}]
        } problem]} {
            error "line $number: $device: $problem"
        }
        if {$size(w) <= 0 || $ng < 1 || $ng != round($ng)} {
            error "line $number: $device: w=[dict get $parameters w] ng=$ng"
        }
        set ng [expr {int(round($ng))}]

        # Shorted dummies are left out. Their junctions lie between a net and itself, and Magic
        # gives the first of them on a net that net's whole Metal1 as its source.
        if {[llength [lsort -unique $nodes]] == 1} {
            incr shorted
            continue
        }

        incr judged
        lassign [bound [expr {$size(w) * 1e6}] $ng] area_limit perimeter_limit
        foreach {terminal node area perimeter} [list source [lindex $nodes 2] as ps \
                drain [lindex $nodes 0] ad pd] {
            set area_um2 [expr {$size($area) * 1e12}]
            set perimeter_um [expr {$size($perimeter) * 1e6}]
            if {$area_um2 > $area_limit} {
                lappend violations [list $number $device "$terminal $node" $area \
                    [format %.4g $area_um2] [format %.4g $area_limit]]
            }
            if {$perimeter_um > $perimeter_limit} {
                lappend violations [list $number $device "$terminal $node" $perimeter \
                    [format %.4g $perimeter_um] [format %.4g $perimeter_limit]]
            }
        }
    }
    if {$judged + $shorted == 0} {
        error "no MOS device in $path"
    }
    return [list $judged $shorted $violations]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh terminal_areas.tcl NETLIST.spice"
        exit 2
    }
    if {[catch {terminals::check [lindex $::argv 0]} result]} {
        puts stderr "terminal_areas: $result"
        exit 2
    }
    lassign $result judged shorted violations
    foreach violation $violations {
        lassign $violation number device terminal quantity value limit
        set unit [expr {[string match a* $quantity] ? "um2" : "um"}]
        puts "terminal_areas: line $number: $device $terminal $quantity $value $unit, drawn at most $limit $unit"
    }
    puts "terminal_areas: $judged devices judged, $shorted shorted ones left out, [llength $violations] violations"
    exit [expr {[llength $violations] > 0}]
}
