# Kuplet -- DCVS standard cells for sky130A.
#   make          build the library: every cell from source, then its views (LEF, Liberty, Verilog)
#   make test     rebuild and sign off everything, the routed block, planted faults (what CI runs)
# Steps, as a library designer knows them (CELLS=... to restrict):
#   netlist layout drc lvs pex sim lef lib verilog compare xor block
CELLS ?= $(shell ls cells)
FLOW  := tclsh tcl/flow.tcl
CHARZ := tclsh tcl/charz.tcl
LIBTT := views/lib/kuplet__tt_025C_1v80.lib
LIBSS := views/lib/kuplet__ss_100C_1v60.lib
JOBS  ?= 2

.PHONY: all library netlist layout drc lvs pex sim lef lib verilog compare xor block test clean

all: library
library: netlist layout drc lvs pex lef lib verilog

netlist layout drc lvs pex lef:
	@for c in $(CELLS); do $(FLOW) $@ $$c || exit 1; done

sim compare:
	@for c in $(CELLS); do tclsh tcl/$@.tcl $$c || exit 1; done

xor:
	@for c in $(CELLS); do $(PYTHON_EXE) scripts/xor_vs_kit.py views/gds/kuplet__$$c.gds kuplet__$$c || exit 1; done

# characterization: one ngspice session per cell and corner, the two corners side by side
lib: pex
	@$(CHARZ) lib tt $(LIBTT) $(CELLS) & pid=$$!; \
	 $(CHARZ) lib ss $(LIBSS) $(CELLS) || st=1; wait $$pid || st=1; exit $${st:-0}

verilog:
	@$(CHARZ) verilog views/verilog/kuplet.v $(LIBTT)

block:
	@tclsh tcl/block.tcl run && tclsh tcl/block.tcl signoff

test:
	@tclsh tests/run.tcl --jobs $(JOBS)

clean:
	rm -rf build views/gds
