# Array layout in Magic, its picture and its own sign-off; included from the Makefile
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-picture layout-signoff

layout: build/layout/sa_array.mag

# Magic is told to give up on an error, and the .mag must be there at the end
build/layout/sa_array.mag: layout/sa_array.tcl layout/sa_array_draw.tcl
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sa_array.tcl < /dev/null > build/layout.log 2>&1 \
		|| { tail -n 5 build/layout.log; exit 1; }
	test -s build/layout/sa_array.mag && test -s build/layout/sa_array.gds
	grep '^sa_array:' build/layout.log

# The netlist that every bench simulates: Magic's extraction, through the sign-off command, with
# drawn junctions on the devices whose source and drain share a net
$(ARRAY_PEX): build/layout/sa_array.mag cells/sa_array.sp signoff/sa_array.toml scripts/drawn_junctions.tcl
	$(SIGNOFF) extract signoff/sa_array.toml sa_array -D array_netlist= --to build/layout/magic
	tclsh scripts/drawn_junctions.tcl build/layout/magic/sa_array.spice $@

layout-picture: layout layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/sa_array.gds doc/sa_array_layout.png

layout-signoff: layout $(ARRAY_PEX)
	$(SIGNOFF) run signoff/sa_array.toml | tee build/sa_array_signoff.log
	@tail -n 1 build/sa_array_signoff.log | grep -q -e '^SIGNOFF PASS' -e '^SIGNOFF OPEN'
