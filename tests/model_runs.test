# Known answers and bad inputs of the real-number model and its two runs
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file normalize [info script]]]
while {![file exists [file join $root rtl sa_seq.sv]]} {
    if {[file dirname $root] eq $root} {
        error "no project root above [info script]"
    }
    set root [file dirname $root]
}
cd $root
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_runs.[pid]]
file mkdir $scratch
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

proc compile {top source} {
    set image [file join $::scratch $top.vvp]
    exec iverilog -g2012 -o $image $source model/sa_macro_model.sv rtl/sa_seq.sv \
        [file join $::cells sg13g2_stdcell.v] [file join $::cells sg13g2_udp.v] \
        2> [file join $::scratch $top.log]
    return $image
}

# Exit status and every "name = value" line of one run
proc run {image args} {
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    set result [dict create status $status]
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

proc params {name} {
    return +params=[file join $::cases $name.params]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set wake [compile wake_run model/wake_run.sv]
set yield [compile yield_run model/yield_run.sv]
set read [compile model_read [file join $cases model_read.sv]]

# Wake
# 0.5 V tap: 20 ns of boost with tau 8 ns leaves 41.04 mV, the -2 mV step makes it 43.04 mV,
# and the main ladder takes 15 ns x ln(43.04/2) = 46.04 ns to 2 mV after BOOST falls 24.75 ns
# after PD. READY comes 32 periods after the code load, when 0.79 mV is left.
test wake-known {edges, READY and the wake time at the 0.5 V tap} -body {
    set result [run $wake [params model_known]]
    list [dict get $result status] [dict get $result t_en_ns] [dict get $result t_boost_rise_ns] \
        [dict get $result t_boost_fall_ns] [dict get $result t_ready_ns] \
        [near [dict get $result t_wake_ns] 70.786 0.01] \
        [near [dict get $result vref_err_at_ready_mv] 0.7884 0.001]
} -result {0 12.2500 14.7500 34.7500 84.7500 1 1}

test wake-tap0 {+refsel=0: 10.21 mV after the step, 24.45 ns more} -body {
    set result [run $wake [params model_known] +refsel=0]
    list [dict get $result status] [near [dict get $result t_wake_ns] 49.201 0.01]
} -result {0 1}

# Swapping the sign of the offset gives 70.64 ns and that of the step 69.48 ns
test wake-boost-signs {boost offset +5 mV and a +3 mV step leave 33.45 mV} -body {
    set result [run $wake [params model_boost]]
    list [dict get $result status] [near [dict get $result t_wake_ns] 67.005 0.01] \
        [near [dict get $result vref_err_at_ready_mv] 0.6127 0.001]
} -result {0 1 1}

test wake-bad-refsel {a tap code outside 0 to 3 fails} -body {
    list [dict get [run $wake [params model_known] +refsel=4] status] \
        [dict get [run $wake [params model_known] +refsel=x] status]
} -result {1 1}

# Parameter files
foreach name {model_unknown_name model_missing_name model_garbled model_no_value model_twice
              model_negative_tau} {
    test params-$name "[string range $name 6 end] fails" -body {
        dict get [run $wake [params $name]] status
    } -result 1
}

test params-missing-file {a file that is not there fails} -body {
    dict get [run $wake +params=[file join $cases model_none.params]] status
} -result 1

test params-no-plusarg {no +params fails} -body {
    dict get [run $wake] status
} -result 1

# Yield
# A column is good when |offset| < 38 mV, or less where the latch is too slow for SAE.
test yield-default {4.5 mV sigma loses no column} -body {
    set result [run $yield [params model_known]]
    list [dict get $result status] [dict get $result sae_window_ns] [dict get $result signal_mv] \
        [dict get $result yield_10k_pct]
} -result {0 3.7500 38.0 100.00}

test yield-wide {20 mV sigma keeps 2 Phi(1.9) - 1 = 94.26%} -body {
    near [dict get [run $yield [params model_yield_wide]] yield_10k_pct] 94.26 1.0
} -result 1

test yield-slow {t0 of 3.2 ns needs 12.26 mV, so 2 Phi(1.287) - 1 = 80.18%} -body {
    near [dict get [run $yield [params model_yield_slow]] yield_10k_pct] 80.18 1.5
} -result 1

test yield-mean-both-signs {a +30 or -30 mV mean keeps Phi(8/4.5) = 96.23% either way} -body {
    list [near [dict get [run $yield [params model_yield_high]] yield_10k_pct] 96.23 0.8] \
        [near [dict get [run $yield [params model_yield_low]] yield_10k_pct] 96.23 0.8]
} -result {1 1}

# Reads
# Column 0 sits 80 mV high and reads 0 at +60 mV (dV -20 mV), column 1 sits 80 mV low and
# reads 1 at -60 mV. The latch takes 0.5 + 0.12 ln(1.2/|dV|) ns.
test read-offsets {offset signs and sense times} -body {
    set result [run $read [params model_offsets]]
    list [dict get $result status] [dict get $result dout1] [dict get $result dout2] \
        [near [dict get $result t_sense_c0_ns] 0.9913 0.01] \
        [near [dict get $result t_sense_c3_ns] 0.8595 0.01]
} -result {0 11111111 01010110 1 1}

test read-unresolved {with t0 at 3.3 ns only 28.2 mV and more resolve within SAE} -body {
    set result [run $read [params model_offsets_slow]]
    list [dict get $result status] [dict get $result dout1] [dict get $result dout2]
} -result {0 11111111 010101xx}

file delete -force $scratch
cleanupTests
