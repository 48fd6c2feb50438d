# Synthetic whole-macro waveforms for the read figure tests
#
# Every signal is piecewise linear; the file's time axis is the union of all breakpoints, so
# each value written is exact and a crossing has a known answer.

namespace eval readcase {}

proc readcase::value {points time} {
    set previous_time [lindex $points 0]
    set previous [lindex $points 1]
    foreach {t v} $points {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous + ($v - $previous) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous $v
    }
    return $previous
}

# reads: list of dicts with keys sense (s), bits (list of 8 expected bits), flip (invert DOUT),
# kick (V, a triangle on VREF at the RFS opening); the option droop (V) lowers VREF by that
# much at the start of every read after the first
proc readcase::write {path reads args} {
    set options [dict merge {period 2.5e-9 vdd 1.2 delay 0.5e-9 dout_delay 1.0e-9 vref 0.1 first 10e-9 glitch 0 droop 0} $args]
    dict with options {}
    set edge 50e-12
    set count [llength $reads]
    set stop [expr {$first + 4 * $period * $count + 2e-9}]

    set clk [list 0 0]
    for {set t 0.0} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend clk [expr {$t - $edge/2}] 0 [expr {$t + $edge/2}] $vdd \
            [expr {$t + $period/2 - $edge/2}] $vdd [expr {$t + $period/2 + $edge/2}] 0
    }
    set clk [lrange $clk 2 end]
    set sae {0 0}
    set vfar [list 0 $vref]
    for {set i 0} {$i < 8} {incr i} {
        set sl($i) {}
        set out($i) [list 0 $vdd]
        set outb($i) [list 0 $vdd]
        set dout($i) [list 0 0]
    }
    set index 0
    foreach read $reads {
        set start [expr {$first + 4 * $period * $index}]
        set rise [expr {$start + 2.5 * $period + $delay}]
        set fall [expr {$start + 4 * $period + 0.3e-9}]
        lappend sae [expr {$rise - $edge/2}] 0 [expr {$rise + $edge/2}] $vdd \
            [expr {$fall - $edge/2}] $vdd [expr {$fall + $edge/2}] 0
        set opening [expr {$start + 2.5 * $period}]
        set kick [dict get $read kick]
        set base [expr {$vref - $droop * $index}]
        if {$index > 0} {
            lappend vfar $start [lindex $vfar end] [expr {$start + 50e-12}] $base
        }
        lappend vfar [expr {$opening - 0.2e-9}] $base $opening [expr {$base + $kick}] [expr {$opening + 0.2e-9}] $base
        set sense [dict get $read sense]
        set flip [dict get $read flip]
        foreach i {0 1 2 3 4 5 6 7} bit [dict get $read bits] {
            set level [expr {$vref + ($bit ? 0.06 : -0.06)}]
            if {[llength $sl($i)]} {
                lappend sl($i) [expr {$start - 1.01e-9}] [lindex $sl($i) end]
            }
            lappend sl($i) [expr {$start - 1e-9}] $level
            # the losing output falls linearly from VDD to 0 over 2 sense, so it is at 10% after 1.8 sense
            set slope_end [expr {$rise + $sense / 0.9}]
            set falling [expr {$bit ? "out" : "outb"}]
            lappend ${falling}($i) $rise $vdd $slope_end 0 [expr {$fall + 0.1e-9}] 0 [expr {$fall + 0.2e-9}] $vdd
            set level [expr {($bit ^ $flip) ? $vdd : 0}]
            set when [expr {$rise + $dout_delay}]
            set old [lindex $dout($i) end]
            lappend dout($i) $when $old [expr {$when + 100e-12}] $level
        }
        incr index
    }
    if {$glitch} {
        set t [expr {$first + 1e-9}]
        set old [lindex $dout(0) end]
        set dout(0) [concat [lrange $dout(0) 0 1] [list $t 0 [expr {$t + 50e-12}] $vdd [expr {$t + 100e-12}] 0] [lrange $dout(0) 2 end]]
    }

    set signals [list clk $clk sae $sae vfar $vfar refn [list 0 $vref] vddn [list 0 $vdd]]
    for {set i 0} {$i < 8} {incr i} { lappend signals sl$i $sl($i) }
    for {set i 0} {$i < 8} {incr i} { lappend signals out$i $out($i) }
    for {set i 0} {$i < 8} {incr i} { lappend signals outb$i $outb($i) }
    for {set i 0} {$i < 8} {incr i} { lappend signals dout$i $dout($i) }

    set axis {}
    foreach {name points} $signals {
        foreach {t v} $points { lappend axis $t }
    }
    lappend axis $stop
    set axis [lsort -real -unique $axis]
    set stream [open $path w]
    puts $stream [concat time [dict keys $signals]]
    foreach t $axis {
        set row [list $t]
        foreach {name points} $signals {
            lappend row [format %.9g [value $points $t]]
        }
        puts $stream $row
    }
    close $stream
}
