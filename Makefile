# sulcus-senseamp build and sign-off
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIG := signoff/senseamp.toml
ARRAY_PEX := build/layout/sa_array_pex.spice
export TMPDIR := /tmp

.PHONY: all read test tests rules signoff plots terminal-areas offset-stats offset-budget r10 clean

all: build/sa_seq.sp build/sa_seq_routed.sp build/sa_seq_awake.ic cells/sa_array.sp

build/sa_seq.sp build/sa_seq.v: rtl/sa_seq.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -c rtl/synth.tcl

# sa_seq through the stock flow; the benches simulate the routed netlist with its wire loads
SEQ_FLOW := build/seq_flow/results/ihp-sg13g2/sa_seq/base

$(SEQ_FLOW)/6_final.spef: rtl/sa_seq.sv rtl/sa_seq.sdc rtl/sa_seq_flow.mk scripts/seq_flow.sh \
		scripts/seq_flow_figures.tcl
	mkdir -p build
	scripts/seq_flow.sh build/seq_flow > build/seq_flow.txt

$(SEQ_FLOW)/6_final.v: $(SEQ_FLOW)/6_final.spef

build/sa_seq_routed.sp: $(SEQ_FLOW)/6_final.v $(SEQ_FLOW)/6_final.spef scripts/routed_spice.tcl
	tclsh scripts/routed_spice.tcl $(SEQ_FLOW)/6_final.v $(SEQ_FLOW)/6_final.spef $@

# the sequencer's idle state after a wake, for the benches that start awake
build/sa_seq_awake.ic: build/sa_seq_routed.sp scripts/gen_awake_ic.tcl
	tclsh scripts/gen_awake_ic.tcl build/sa_seq_routed.sp $@

cells/sa_array.sp: scripts/gen_sa_array.tcl
	tclsh scripts/gen_sa_array.tcl $@

# main job: the read bench at typical, on the extracted array
read: all $(ARRAY_PEX)
	$(SIGNOFF) sim $(CONFIG) read --corner tt

# script and logic tests, the own layout rules and junction check, the whole sign-off as CI runs
# it, and the # datasheet's plots from that run
test: tests rules terminal-areas signoff plots

STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v

tests: all
	tclsh tests/all.tcl
	iverilog -g2012 -o build/sa_seq_tb.vvp tests/sa_seq_tb.sv rtl/sa_seq.sv $(CELL_MODELS)
	vvp -n build/sa_seq_tb.vvp
	iverilog -g2012 -o build/sa_seq_gate_tb.vvp tests/sa_seq_tb.sv build/sa_seq.v $(CELL_MODELS)
	vvp -n build/sa_seq_gate_tb.vvp

# every configuration in signoff/, each judged by its last line
signoff: all layout $(ARRAY_PEX)
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	$(SIGNOFF) run signoff/sa_array.toml | tee build/sa_array_signoff.log
	@tail -n 1 build/signoff.log | grep -q -e '^SIGNOFF PASS' -e '^SIGNOFF OPEN'
	@tail -n 1 build/sa_array_signoff.log | grep -q -e '^SIGNOFF PASS' -e '^SIGNOFF OPEN'

# datasheet plots from the last sign-off run, into build/plots (doc/ holds those of a named run)
plots:
	tclsh scripts/plot_data.tcl build/signoff/senseamp/spec build/plots
	gnuplot -e "data='build/plots'; out='build/plots'" doc/plots.gp

# mean, within-macro and macro-common offset sigma of each corner and tap, from the last sign-off run
offset-stats:
	tclsh scripts/offset_stats.tcl build/signoff/senseamp/spec/offset

# Offset budget at tt and sf_hot, tap 3, outside CI: mismatch in one device group at a time
# (0 all, 1 input pair, 2 latch NMOS, 3 latch PMOS, 4 other array switches, 5 output latch,
# 6 C_SA, 7 phase drivers, 8 ladders) on the extracted and the schematic array, and the read
# after three back-to-back reads. 228 runs, about 80 CPU-minutes here. Groups 9 to 13 split the
# switches (input precharge, diode switches, boost, bitline and reference switches, the rest of
# the column): make offset-budget BUDGET_GROUPS=9,10,11,12,13
BUDGET_SAMPLES ?= 6
BUDGET_GROUPS ?= 0,1,2,3,4,5,6,7,8
BUDGET := build/offset_budget

offset-budget: all layout $(ARRAY_PEX)
	for corner in tt sf_hot; do \
		$(SIGNOFF) sim --out $(BUDGET)/extracted_$$corner $(CONFIG) offset_budget --corner $$corner \
			--at refsel=3 --at group=$(BUDGET_GROUPS) --at warm=0 --samples $(BUDGET_SAMPLES) -j 3 || exit 1; \
	done
	for corner in tt sf_hot; do \
		$(SIGNOFF) sim --out $(BUDGET)/schematic_$$corner --schematic $(CONFIG) offset_budget --corner $$corner \
			--at refsel=3 --at group=$(BUDGET_GROUPS) --at warm=0 --samples $(BUDGET_SAMPLES) -j 3 || exit 1; \
	done
	for corner in tt sf_hot; do \
		$(SIGNOFF) sim --out $(BUDGET)/warm_$$corner $(CONFIG) offset_budget --corner $$corner \
			--at refsel=3 --at group=0 --at warm=3 --samples $(BUDGET_SAMPLES) -j 3 || exit 1; \
	done
	for folder in $(BUDGET)/extracted_tt $(BUDGET)/extracted_sf_hot $(BUDGET)/schematic_tt \
			$(BUDGET)/schematic_sf_hot $(BUDGET)/warm_tt $(BUDGET)/warm_sf_hot; do \
		tclsh scripts/offset_stats.tcl $$folder/spec/offset_budget || exit 1; \
	done | tee $(BUDGET)/stats.txt

# the project's own LU.b and wide-metal spacing checks on the flattened array
rules: build/layout/sa_array_flat.mag
	status=0; \
	tclsh scripts/rule_lub.tcl $< || status=1; \
	tclsh scripts/rule_wide_space.tcl $< || status=1; \
	exit $$status

build/layout/sa_array_flat.mag: build/layout/sa_array.mag layout/flatten.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/flatten.tcl sa_array < /dev/null

# junction areas and perimeters of the extracted array against its drawn diffusions
terminal-areas: $(ARRAY_PEX)
	tclsh scripts/terminal_areas.tcl $(ARRAY_PEX)

# twenty back-to-back reads of a 100 kOhm column beside a 10 kOhm one at ss_cold
r10: all $(ARRAY_PEX)
	$(SIGNOFF) sim $(CONFIG) r10 --corner ss_cold

clean:
	rm -rf build

include layout/Makefile.inc
include corners/Makefile.inc
