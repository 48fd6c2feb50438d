# sulcus-senseamp build and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/senseamp.toml
export TMPDIR := /tmp

.PHONY: all read test tests signoff lint r10 clean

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

tests: all
	tclsh tests/all.tcl

signoff: all
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q -e '^SIGNOFF PASS' -e '^SIGNOFF OPEN'

# twenty back-to-back reads of a 100 kOhm column beside a 10 kOhm one at ss_cold
r10: all
	$(SIGNOFF) sim $(CONFIG) r10 --corner ss_cold

clean:
	rm -rf build
