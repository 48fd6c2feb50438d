#!/usr/bin/env tclsh
# Model bench: block runs at the corner, the model's fit, and its wake time against a transistor run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts read_figures.tcl]

namespace eval modelbench {
    variable refsel 3
    variable seeds {101 102 103}
    variable band 2e-3
}

proc modelbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc modelbench::slurp {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc modelbench::spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# A deck body from the project with its title dropped, its .end dropped and its includes made
# absolute, since the run folder is elsewhere
proc modelbench::body {path} {
    set folder [file dirname [file normalize $path]]
    set lines [lrange [split [slurp $path] \n] 1 end]
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            set line ".include [file normalize [file join $folder $name]]"
        } elseif {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# One ngspice run in the run folder; any error line voids it
proc modelbench::spice {name header body tail} {
    variable dir
    variable netlist
    variable cells
    set deck "* model bench: $name\n$header\n.include $netlist\n.include $cells\n$body\n$tail\n.end\n"
    spit [file join $dir $name.sp] $deck
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $name.sp >& $log} message]} {
        error "$name: ngspice stopped ($message); see $log"
    }
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b} $line] || [string match -nocase "*interrupted due to error*" $line]} {
            error "$name: $line; see $log"
        }
    }
    return $text
}

proc modelbench::icarus {name top arguments} {
    variable dir
    variable root
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    if {[catch {exec iverilog -g2012 -o $image -s $top [file join $root model $top.sv] \
            [file join $root model sa_macro_model.sv] [file join $root rtl sa_seq.sv] \
            $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v >& $log} message]} {
        error "$name: iverilog failed ($message); see $log"
    }
    if {[catch {exec vvp -n $image {*}$arguments >>& $log} message]} {
        error "$name: vvp failed ($message); see $log"
    }
    return [slurp $log]
}

# ngspice start-up in the run folder: the kit's compiled device models
proc modelbench::spiceinit {} {
    variable dir
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        append text "osdi $osdi/$name.osdi\n"
    }
    spit [file join $dir .spiceinit] $text
}

proc modelbench::write_params {path values} {
    set text "# fitted at corner $::env(SIGNOFF_CORNER) by scripts/model_bench.tcl\n"
    dict for {name value} $values {
        append text [format "%s %.6g\n" $name $value]
    }
    spit $path $text
}

proc modelbench::main {} {
    variable root $::root
    variable dir [file normalize [env SIGNOFF_DIR]]
    variable netlist [env SIGNOFF_NETLIST]
    variable cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    variable refsel
    variable seeds
    variable band
    set header [slurp [env SIGNOFF_HEADER]]
    set vdd [env SIGNOFF_VDD]
    cd $dir
    spiceinit

    # Sequencer timing of a wake at WAKE = 0, from the model's logic
    set figures [modelfit::printed [icarus timing wake_run \
        [list +params=[file join $root model default.params] +refsel=$refsel]]]
    lassign [modelfit::need $figures {t_pd_ns t_en_ns t_boost_rise_ns t_boost_fall_ns} "the model's wake run"] \
        t_pd t_en t_rise t_fall
    foreach name {t_pd t_en t_rise t_fall} {
        set $name [expr {[set $name] * 1e-9}]
    }

    # Wake path: taps settled, the boost ladder alone, the step at BOOST fall and the recovery,
    # then the sequencer's own timing from power-down, on which nothing is fitted
    set boost_end [expr {$t_rise + 40e-9}]
    set step_end 15e-9
    set wake_end [expr {$t_fall + 50e-9}]
    set control ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    for {set tap 0} {$tap < 4} {incr tap} {
        append control "alterparam refsel=$tap\nalterparam from=$tap\nalterparam en0=$vdd\nreset\nop\n"
        append control "let v_tap${tap}_v = v(vref)\nprint v_tap${tap}_v\n"
    }
    append control "alterparam refsel=$refsel\nalterparam from=-1\nalterparam en0=0\nalterparam boost1=$vdd\n"
    append control "alterparam t_en=$t_en\nalterparam t_boost_rise=$t_rise\nalterparam t_boost_fall=1\nreset\n"
    append control "tran 0.1n $boost_end\nlet vref = v(vref)\nwrdata boost.dat vref\n"
    append control "alterparam from=$refsel\nalterparam en0=$vdd\nalterparam boost0=$vdd\n"
    append control "alterparam t_boost_rise=0.5n\nalterparam t_boost_fall=1n\nreset\n"
    append control "tran 0.05n $step_end\nlet vref = v(vref)\nwrdata step.dat vref\n"
    append control "alterparam from=-1\nalterparam en0=0\nalterparam boost0=0\nalterparam t_boost_rise=$t_rise\n"
    append control "alterparam t_boost_fall=$t_fall\nreset\n"
    append control "tran 0.1n $wake_end\nlet vref = v(vref)\nwrdata wake.dat vref\n.endc"
    set log [spice wake_path [set header] [body [file join $root benches model wake_path.sp]] $control]
    set taps [modelfit::need [modelfit::printed $log] {v_tap0_v v_tap1_v v_tap2_v v_tap3_v} "the wake-path run"]
    set target [lindex $taps $refsel]

    # boost: its own final value and time constant
    set data [readfig::load boost.dat]
    set times [readfig::vector $data time]
    set vref [readfig::vector $data vref]
    set boosted [lindex $vref end]
    set drift [expr {abs($boosted - [readfig::at $times $vref [expr {[lindex $times end] - 5e-9}]])}]
    if {$drift > 0.2e-3} {
        error "the boost run has not settled: [format %.3g [expr {$drift * 1e3}]] mV in its last 5 ns"
    }
    set span [expr {abs($boosted - [readfig::at $times $vref $t_rise])}]
    lassign [modelfit::exponential $times $vref $boosted $t_rise $t_rise \
        [expr {0.02 * $span}] [expr {0.8 * $span}]] tau_boost

    # step at BOOST fall, and the main ladder's recovery from it
    set data [readfig::load step.dat]
    set times [readfig::vector $data time]
    set vref [readfig::vector $data vref]
    set before [readfig::at $times $vref 1e-9]
    set swing 0.0
    foreach time $times value $vref {
        if {$time > 1e-9 && abs($value - $before) > abs($swing)} {
            set swing [expr {$value - $before}]
            set peak_time $time
        }
    }
    set peak [expr {[readfig::at $times $vref $peak_time] - $target}]
    lassign [modelfit::exponential $times $vref $target 1.05e-9 $peak_time \
        [expr {max(0.05 * abs($peak), 20e-6)}] [expr {0.9 * abs($peak)}]] tau_main error0
    set step [expr {$target + $error0 - $before}]

    # transistor wake time: power-down falling to VREF within 2 mV for good
    set data [readfig::load wake.dat]
    set settled [modelfit::settle [readfig::vector $data time] [readfig::vector $data vref] \
        $target $band $t_pd 10e-9]
    set wake_ns [expr {($settled - $t_pd) * 1e9}]

    # Offsets: the corner's nominal trip points and mismatch draws with fixed seeds
    set offset_body "[body [file join $root benches offset.sp]]\n.param refsel=$refsel"
    set names {os_c0_mv os_c1_mv os_c2_mv os_c3_mv os_c4_mv os_c5_mv os_c6_mv os_c7_mv}
    set nominal [modelfit::need [modelfit::printed [spice offset_nominal $header $offset_body ""]] \
        $names "the nominal offset run"]
    set samples {}
    foreach seed $seeds {
        set text [spice offset_$seed [modelfit::mismatch_header $header $seed] $offset_body ""]
        lappend samples [modelfit::need [modelfit::printed $text] $names "the offset run of seed $seed"]
    }
    lassign [modelfit::offsets $nominal $samples] means sigma

    # Sense time at eight differences beyond each column's own offset
    set differences {0.010 -0.014 0.020 -0.030 0.045 -0.060 0.090 -0.135}
    set sense_body "[body [file join $root benches model sense.sp]]\n.param refsel=$refsel"
    set index 0
    foreach difference $differences mean $means {
        append sense_body "\n.param dv$index=[expr {$difference + $mean * 1e-3}]"
        incr index
    }
    spice sense $header $sense_body ""
    set data [readfig::load sense.dat]
    set times [readfig::vector $data time]
    set sae [readfig::crossings $times [readfig::vector $data sae] [expr {$vdd / 2}] rise]
    if {[llength $sae] != 1} {
        error "the sense run has [llength $sae] SAE edges, not one"
    }
    set senses {}
    for {set column 0} {$column < 8} {incr column} {
        set falls [concat \
            [readfig::crossings $times [readfig::vector $data out$column] [expr {0.1 * $vdd}] fall] \
            [readfig::crossings $times [readfig::vector $data outb$column] [expr {0.1 * $vdd}] fall]]
        set fall [readfig::first_after [lsort -real $falls] $sae]
        if {$fall eq {}} {
            error "column $column of the sense run did not resolve"
        }
        lappend senses [expr {$fall - $sae}]
    }
    lassign [modelfit::sense $vdd $differences $senses] t0 tau_latch
    set points "# bitline difference (mV) and sense time (ns), sense run\n"
    foreach difference $differences sense $senses {
        append points [format "%.6g %.6g\n" [expr {$difference * 1e3}] [expr {$sense * 1e9}]]
    }
    spit [file join $dir sense_points.dat] $points

    # Model at the fitted parameters
    set values [dict create vdd_v $vdd]
    for {set tap 0} {$tap < 4} {incr tap} {
        dict set values v_tap${tap}_v [lindex $taps $tap]
    }
    dict set values boost_offset_v [expr {$boosted - $target}]
    dict set values tau_boost_ns [expr {$tau_boost * 1e9}]
    dict set values boost_step_v $step
    dict set values tau_main_ns [expr {$tau_main * 1e9}]
    dict set values t0_ns [expr {$t0 * 1e9}]
    dict set values tau_latch_ns [expr {$tau_latch * 1e9}]
    for {set column 0} {$column < 8} {incr column} {
        dict set values mu${column}_mv [lindex $means $column]
    }
    for {set column 0} {$column < 8} {incr column} {
        dict set values sigma${column}_mv $sigma
    }
    dict set values seed 1
    set params [file join $dir fitted.params]
    write_params $params $values

    set figures [modelfit::printed [icarus wake wake_run \
        [list +params=$params +refsel=$refsel +trace=[file join $dir wake_model.dat]]]]
    lassign [modelfit::need $figures {t_wake_ns} "the model's wake run"] model_ns
    set figures [modelfit::printed [icarus yield yield_run [list +params=$params]]]
    lassign [modelfit::need $figures {yield_10k_pct} "the model's yield run"] yield

    dict for {name value} $values {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "t_wake_ns = %.6g" $wake_ns]
    puts [format "t_wake_model_ns = %.6g" $model_ns]
    puts [format "wake_err_pct = %.4g" [expr {abs($model_ns - $wake_ns) / $wake_ns * 100}]]
    puts [format "yield_10k_pct = %.6g" $yield]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelbench::main} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
