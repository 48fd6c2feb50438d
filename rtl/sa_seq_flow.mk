# ORFS design configuration of sa_seq on ihp-sg13g2, used by scripts/seq_flow.sh
# SEQ_ROOT (the project) and SEQ_WORK (the work folder) come from the make command line.

export DESIGN_NAME = sa_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SEQ_ROOT)/rtl/sa_seq.sv
export SDC_FILE = $(SEQ_ROOT)/rtl/sa_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# PD gates the clock ahead of the registers, where report_checks -from in the metrics never ends.
export SKIP_REPORT_METRICS = 1

# Floorplan and placement
# The stock power grid needs a core some 55 um wide for its TopMetal2 straps (PDN-0185 at 80%).
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.8
export NUM_CORES = 2

# No port buffers. On an output one would add a stage to the CLK-to-phase delay, and every
# input already comes from a strong driver, while each buffer's leakage counts in power-down.
export DONT_BUFFER_PORTS = 1
export MAKE_TRACKS = $(SEQ_WORK)/tracks.tcl
export FASTROUTE_TCL = $(SEQ_WORK)/fastroute.tcl

# Clock tree
# Only clock_gated gets a tree. The gates of clock and clock_fall drive their six and four flops
# directly, since a tree there put two buffers into every CLK-to-phase path, and with 37 MHz
# ripple at ss_cold DOUT then came after the cycle's end.
# Liberty's fanout limit of 8 holds on the clock nets too, so the leaf clusters stay at 8.
# The tree builder stops at the inverter ahead of the clock gates, so the net behind the gate
# is named as the root. Dummy loads are left out because the final report's clock view stops
# on their open outputs. Every tree buffer is a buf_1, since a larger one only costs more power
# at 400 MHz.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -buf_list {$(CTS_BUF_LIST)} -clk_nets {clock_gated} -dont_use_dummy_load
export PRE_CTS_TCL = $(SEQ_WORK)/pre_cts.tcl

# Timing repair after the tree
# The port budgets follow the built tree, so the SDC is read again before repair. ORFS unsets
# SDC_FILE by then, hence its own name here.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_WORK)/post_cts.tcl
export SEQ_SDC = $(SDC_FILE)

# Fill without decaps, which are not clean before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
