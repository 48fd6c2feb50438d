#!/bin/sh
# Takes rtl/sa_seq.sv through the stock ORFS flow on ihp-sg13g2 and prints its figures.
# Usage: scripts/seq_flow.sh [WORK]   (default build/seq_flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/seq_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/sa_seq/base
logs=$work/logs/ihp-sg13g2/sa_seq/base

# Flow hooks
# The platform's tracks miss the cells' grid, and routing on 0.48 by 0.42 um with a lighter
# layer adjustment took a third of the time.
cat > "$work/tracks.tcl" <<'TCL'
# routing tracks on the cells' grid, written by scripts/seq_flow.sh
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$work/fastroute.tcl" <<'TCL'
# global routing layers, written by scripts/seq_flow.sh
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
TCL
cat > "$work/pre_cts.tcl" <<'TCL'
# clock inverter kept whole, written by scripts/seq_flow.sh
# The stock step clones clock_buffer for each clock gate it drives. The tree roots are the
# gates' outputs, so a clone only adds a toggling inverter, and this stands in for the step.
proc repair_clock_inverters {} {}
TCL
cat > "$work/post_cts.tcl" <<'TCL'
# tree trim and timing repair against the built tree, written by scripts/seq_flow.sh
# Names are checked first, since remove_buffers given no instance removes every buffer.
proc single {kind name} {
    set found [get_$kind -quiet $name]
    if {[llength $found] != 1} {
        error "post_cts: no single $kind $name in the built tree"
    }
    return $found
}

# Root of clock_gated
# The gate drives the four leaves itself, so the root buffer is removed. The tree is idle
# during reads.
remove_buffers [single cells clkbuf_0_clock_gated]

# Repair
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# Corner run
# Each corner is judged alone on the routed layout with the flow's SPEF, as the flow's own
# multi-corner session mixes corners in the port budgets.
cat > "$work/corner.tcl" <<'TCL'
# one corner of the routed sa_seq, written by scripts/seq_flow.sh
read_db $::env(SEQ_RESULTS)/6_final.odb
read_liberty $::env(SEQ_LIB)
read_spef $::env(SEQ_RESULTS)/6_final.spef
set seq_corner $::env(SEQ_CORNER)
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure setup_violations [sta::endpoint_violation_count max]"
puts "figure hold_violations [sta::endpoint_violation_count min]"
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_cap_violations [sta::max_capacitance_violation_count]"

# sta::max_fanout_violation_count crashes on this layout, so the report's violators are counted
with_output_to_variable fanouts { report_check_types -max_fanout -violators }
puts "figure max_fanout_violations [regexp -all {VIOLATED} $fanouts]"

# Phase arrivals from their own CLK edge, apart from the reset release
foreach port $phases {
    foreach side {max min} {
        set ends [find_timing_paths -to [get_ports $port] -path_delay $side \
            -group_path_count 50 -endpoint_path_count 50 -unique_paths_to_endpoint]
        foreach end $ends {
            set pins [lmap pin [[$end path] pins] {get_full_name $pin}]
            if {"reset_gate/Y" in $pins} continue
            puts "phase $port $side [expr {[$end data_arrival_time] * 1e9}]"
        }
    }
}
check_antennas
report_checks -path_delay min_max -group_path_count 5 -digits 3
TCL

# Flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/sa_seq_flow.mk" WORK_HOME="$work" \
    SEQ_ROOT="$root" SEQ_WORK="$work" > "$work/flow.log" 2>&1 || {
    tail -n 20 "$work/flow.log" >&2
    echo "seq_flow: the flow failed, see $work/flow.log" >&2
    exit 1
}

# Corners
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    SEQ_RESULTS=$results SEQ_LIB=$lib SEQ_CORNER=$corner SEQ_SDC=$root/rtl/sa_seq.sdc \
        openroad -threads 1 -no_init -no_splash -exit "$work/corner.tcl" \
        > "$work/corner_$corner.log" 2>&1 || {
        echo "seq_flow: the $corner corner run failed, see $work/corner_$corner.log" >&2
        exit 1
    }
done

tclsh "$root/scripts/seq_flow_figures.tcl" "$logs/5_2_route.log" \
    "$work/corner_slow.log" "$work/corner_fast.log"
