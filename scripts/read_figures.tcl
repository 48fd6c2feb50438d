#!/usr/bin/env tclsh
# Read figures from a whole-macro transient written by ngspice's wrdata

namespace eval readfig {
    variable columns 8
}

# wrdata file with one time column and a header of names
proc readfig::load {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stream [open $path r]
    set header [gets $stream]
    set names [string tolower $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $stream
        error "$path: no wrdata header with a time column"
    }
    set width [llength $names]
    foreach name $names {
        set table($name) {}
    }
    set line 1
    while {[gets $stream text] >= 0} {
        incr line
        if {[string trim $text] eq ""} {
            continue
        }
        if {[llength $text] != $width} {
            close $stream
            error "$path line $line: [llength $text] values, $width names"
        }
        foreach name $names value $text {
            if {![string is double -strict $value]} {
                close $stream
                error "$path line $line: '$value' is not a number"
            }
            lappend table($name) $value
        }
    }
    close $stream
    if {[llength $table(time)] < 2} {
        error "$path: fewer than two time points"
    }
    return [array get table]
}

proc readfig::vector {data name} {
    if {![dict exists $data $name]} {
        error "no vector $name in the data"
    }
    return [dict get $data $name]
}

# Crossing times of level, by linear interpolation; direction rise, fall or both
proc readfig::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set share [expr {($level - $previous) / ($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc readfig::at {times values when} {
    set count [llength $times]
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        error "time $when lies outside the data"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

# Time-weighted mean over a window
proc readfig::mean_over {times values from to} {
    set area 0.0
    set span 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$previous_time ne {}} {
            set step [expr {$time - $previous_time}]
            set area [expr {$area + 0.5 * ($value + $previous) * $step}]
            set span [expr {$span + $step}]
        }
        set previous_time $time
        set previous $value
    }
    if {$span <= 0} {
        error "window $from to $to holds no data"
    }
    return [expr {$area / $span}]
}

# Samples inside a window, with the window's ends interpolated
proc readfig::window_values {times values from to} {
    set inside [list [at $times $values $from] [at $times $values $to]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend inside $value
        }
    }
    return $inside
}

proc readfig::first_after {list time} {
    foreach item $list {
        if {$item > $time} {
            return $item
        }
    }
    return {}
}

proc readfig::last_before {list time} {
    set found {}
    foreach item $list {
        if {$item <= $time} {
            set found $item
        }
    }
    return $found
}

# Figures of every read found in the data
proc readfig::figures {data reads} {
    variable columns
    set times [vector $data time]
    set vdd [lindex [vector $data vddn] 0]
    set half [expr {$vdd / 2}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]

    set clock [crossings $times [vector $data clk] $half rise]
    if {[llength $clock] < 3} {
        error "fewer than three clock edges"
    }
    set period [expr {([lindex $clock end] - [lindex $clock 0]) / ([llength $clock] - 1)}]
    set sae [vector $data sae]
    set sae_rise [crossings $times $sae $half rise]
    set sae_fall [crossings $times $sae $half fall]
    set end [lindex $times end]

    # reads whose cycle ends inside the data
    set starts {}
    foreach rise $sae_rise {
        set edge [last_before $clock [expr {$rise - 2.5 * $period}]]
        if {$edge eq {}} {
            continue
        }
        if {$edge + 4 * $period <= $end} {
            lappend starts [list $edge $rise [first_after $sae_fall $rise]]
        }
    }
    if {[llength $starts] != $reads} {
        error "found [llength $starts] complete reads, expected $reads"
    }

    # VREF's idle level, its mean over the 2 ns before the first read starts
    set vref [vector $data vfar]
    set first_start [lindex $starts 0 0]
    if {$first_start - [lindex $times 0] < 2e-9} {
        error "less than 2 ns of VREF before the first read"
    }
    set idle [mean_over $times $vref [expr {$first_start - 2e-9}] $first_start]

    set errors 0
    set sense(1) 0.0
    set sense(0) 0.0
    set cycle 0.0
    set clock_to_sae 0.0
    set kick 0.0
    set open_error 0.0
    set first_valid {}
    foreach read $starts {
        set read_cycle 0.0
        lassign $read start rise fall
        set sample [expr {$start + 4 * $period}]
        set clock_to_sae [expr {max($clock_to_sae, $rise - $start - 2.5 * $period)}]

        # kickback and the error at the RFS opening, both against the idle level
        foreach value [window_values $times $vref $start $sample] {
            set kick [expr {max($kick, abs($value - $idle))}]
        }
        set opening [expr {[at $times $vref [expr {$start + 2.5 * $period}]] - $idle}]
        if {abs($opening) > abs($open_error)} {
            set open_error $opening
        }
        set before_c2 [expr {[at $times $vref [expr {$start + 1.5 * $period - 0.1e-9}]] - $idle}]

        for {set i 0} {$i < $columns} {incr i} {
            set expected [expr {[at $times [vector $data sl$i] $rise] > [at $times [vector $data refn] $rise]}]
            set dout [vector $data dout$i]
            set got [expr {[at $times $dout $sample] > $half}]
            if {$got != $expected} {
                incr errors
            }

            # sense time: SAE to the falling output at 10% of VDD
            set out [vector $data out$i]
            set outb [vector $data outb$i]
            set fall_out [first_after [crossings $times $out $low fall] $rise]
            set fall_outb [first_after [crossings $times $outb $low fall] $rise]
            set first [lsort -real [concat $fall_out $fall_outb]]
            if {$first eq {}} {
                set sense($expected) [expr {max($sense($expected), $sample - $rise)}]
            } else {
                set sense($expected) [expr {max($sense($expected), [lindex $first 0] - $rise)}]
            }

            # cycle: clock edge to DOUT inside its final band for good
            set level [at $times $dout $sample]
            if {$level >= $high} {
                set settle [last_before [crossings $times $dout $high rise] $sample]
            } elseif {$level <= $low} {
                set settle [last_before [crossings $times $dout $low fall] $sample]
            } else {
                set settle $end
            }
            if {$settle ne {} && $settle > $start} {
                set read_cycle [expr {max($read_cycle, $settle - $start)}]
            }
        }
        set cycle [expr {max($cycle, $read_cycle)}]
        if {$first_valid eq {}} {
            set first_valid [expr {$start + $read_cycle}]
        }
    }

    # DOUT moves outside SAE, allowing the output buffer 0.5 ns after SAE falls
    set glitches 0
    for {set i 0} {$i < $columns} {incr i} {
        foreach crossing [crossings $times [vector $data dout$i] $half both] {
            set inside 0
            foreach read $starts {
                lassign $read start rise fall
                if {$fall eq {}} {
                    set fall $end
                }
                if {$crossing >= $rise && $crossing <= $fall + 0.5e-9} {
                    set inside 1
                }
            }
            if {!$inside} {
                incr glitches
            }
        }
    }

    return [dict create \
        reads [llength $starts] \
        errors $errors \
        t_sense_ns [expr {max($sense(0), $sense(1)) * 1e9}] \
        t_sense1_ns [expr {$sense(1) * 1e9}] \
        t_sense0_ns [expr {$sense(0) * 1e9}] \
        t_cycle_ns [expr {$cycle * 1e9}] \
        clk_to_sae_ns [expr {$clock_to_sae * 1e9}] \
        kick_mv [expr {$kick * 1e3}] \
        vref_droop_mv [expr {-$before_c2 * 1e3}] \
        vref_open_err_mv [expr {$open_error * 1e3}] \
        dout_glitches $glitches \
        t_valid1_ns [expr {$first_valid * 1e9}]]
}

proc readfig::main {arguments} {
    set reads 4
    set prefix ""
    set origin {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -reads { set reads $value }
            -prefix { set prefix $value }
            -origin { set origin $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: read_figures.tcl ?-reads N? ?-prefix NAME? ?-origin SECONDS? FILE"
    }
    set result [figures [load [lindex $arguments 0]] $reads]
    if {$origin ne {}} {
        dict set result t_first_read_ns [expr {[dict get $result t_valid1_ns] - $origin * 1e9}]
    }
    dict for {name value} $result {
        puts [format "%s%s = %.6g" $prefix $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {readfig::main $argv} message]} {
        puts stderr "read_figures: $message"
        exit 1
    }
}
