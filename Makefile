# sulcus-senseamp build and sign-off
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/senseamp.toml
export TMPDIR := /tmp

.PHONY: all read test tests signoff r10 clean

all: build/sa_seq.sp cells/sa_array.sp

build/sa_seq.sp build/sa_seq.v: rtl/sa_seq.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -c rtl/synth.tcl

cells/sa_array.sp: scripts/gen_sa_array.tcl
	tclsh scripts/gen_sa_array.tcl $@

# main job: the read bench at typical
read: all
	$(SIGNOFF) sim $(CONFIG) read --corner tt

# script and logic tests, then the whole sign-off as CI runs it
test: tests signoff

STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v

tests: all
	tclsh tests/all.tcl
	iverilog -g2012 -o build/sa_seq_tb.vvp tests/sa_seq_tb.sv rtl/sa_seq.sv $(CELL_MODELS)
	vvp -n build/sa_seq_tb.vvp
	iverilog -g2012 -o build/sa_seq_gate_tb.vvp tests/sa_seq_tb.sv build/sa_seq.v $(CELL_MODELS)
	vvp -n build/sa_seq_gate_tb.vvp

signoff: all
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q -e '^SIGNOFF PASS' -e '^SIGNOFF OPEN'

# twenty back-to-back reads of a 100 kOhm column beside a 10 kOhm one at ss_cold
r10: all
	$(SIGNOFF) sim $(CONFIG) r10 --corner ss_cold

clean:
	rm -rf build
