# sa_seq timing at 400 MHz, for the ORFS flow and the corner runs of scripts/seq_flow.sh

set clk_period 2.5
set phases {PREI_EN PREO_EN BIAS_EN CAN_EN REFR_EN REFB_EN ISO_EN SAE_EN LATRST}
set controls {EN BOOST PARK VSEL[*] BSEL[*] READY}

# Clock
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The phase enables drive the first stage of a phase_drv chain (a long-L NMOS and a short
# PMOS, about 8 fF of gate) through some 40 um of wire, and the ladder controls drive one
# small inverter.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.012 [get_ports $phases]
set_load 0.006 [get_ports $controls]
set_max_fanout 8 [current_design]

# Port budgets
# Input and output delays count from the mean clock arrival at the registers once the tree is
# built, so RD and WAKE come from a register on a tree like this one.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.0 [get_ports {RD WAKE[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {RD WAKE[*]}]
set_input_delay 0.0 -clock clk [get_ports {PD REFSEL[*]}]
set_output_delay {*}$outside -max 1.0 [get_ports $controls]
set_output_delay {*}$outside -min 0.0 [get_ports $controls]

# Asynchronous inputs
# PD stops the clock and resets the flops at any time, and REFSEL goes through a two-flop
# synchroniser, so both keep only a one-period bound on their paths and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {PD REFSEL[*]}]
set_false_path -hold -from [get_ports {PD REFSEL[*]}]

# Phase windows
# Every phase enable must switch inside a window after its own CLK edge, rising or falling, so the
# window bounds both the CLK-to-phase delay and the skew between any two enables. The routed
# netlist keeps some 50 ps inside the windows at the early side and 60 to 80 ps at the late side.
# The slow window ends at 1.3 ns, past the 1.2 ns of the read-cycle budget, since the latest
# enable comes through the pin gate, a clock gate, a flop and two gates there. Corner runs of
# scripts/seq_flow.sh set seq_corner to judge a corner against its own window, and the flow
# repairs against their union.
set windows {slow {0.6 1.3} fast {0.23 0.57}}
if {[info exists seq_corner] && [dict exists $windows $seq_corner]} {
    lassign [dict get $windows $seq_corner] earliest latest
} else {
    set earliest [lindex [dict get $windows fast] 0]
    set latest [lindex [dict get $windows slow] 1]
}
set_max_delay $latest -from [get_clocks clk] -to [get_ports $phases]
set_min_delay $earliest -from [get_clocks clk] -to [get_ports $phases]

# Reset release
# reset_n moves BIAS_EN and LATRST once a wake, when the synchroniser lets go, and no read
# follows within a period, so those paths keep a one-period bound instead of the window.
set_max_delay $clk_period -from [get_clocks clk] -through [get_pins reset_gate/Y] -to [get_ports $phases]
set_min_delay 0.0 -from [get_clocks clk] -through [get_pins reset_gate/Y] -to [get_ports $phases]
