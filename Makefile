# Kuplet -- DCVS standard cells for sky130A.       `make help` lists the targets.
#   make          build the library: every cell from source, signed off (DRC, LVS), and its views
#   make test     rebuild and sign off everything, the routed block, planted faults (what CI runs)
# Every target below is a file, made from the files it is read from; the check steps leave a
# stamp build/CELL/STEP.ok (with the report STEP.rpt beside it). So a no-op make does nothing,
# an edited sizing table rebuilds that cell's netlist, layout, extraction, LEF and Liberty (and
# re-checks DRC and LVS on the new layout), and make -jN works from a fresh clone.
# Needs PDK_ROOT (sky130A) for every step; PYTHON_EXE (a Python with klayout) for xor and
# picture; FLOW_HOME (OpenROAD-flow-scripts) for block.

# every cell of the library; CELLS=... restricts the step targets (the library views hold them all)
ALLCELLS := $(sort $(patsubst cells/%/sizing.tsv,%,$(wildcard cells/*/sizing.tsv)))
CELLS    ?= $(ALLCELLS)
ifneq ($(filter-out $(ALLCELLS),$(CELLS)),)
$(error no cell named $(filter-out $(ALLCELLS),$(CELLS)) (cells are: $(ALLCELLS)))
endif
BUILD   := build
VIEWS   := views
# The corners are spec.tcl's, read from it (a corner added there is characterized, installed and
# checked with no edit here): CORNERS, LIB_<corner> its Liberty view (kuplet__<libname>.lib),
# TYPICAL the corner the Verilog model's delays come from. tests/spec.tcl checks what make makes of it.
SPEC_CORNERS := $(shell tclsh tcl/kuplet.tcl corners 2>&1)
ifeq ($(filter typical:%,$(SPEC_CORNERS)),)
$(error spec.tcl: no corners ($(SPEC_CORNERS)))
endif
field    = $(word $(2),$(subst :, ,$(1)))
TYPICAL := $(call field,$(filter typical:%,$(SPEC_CORNERS)),2)
LIBPAIRS := $(filter-out typical:% block:%,$(SPEC_CORNERS))
CORNERS := $(foreach p,$(LIBPAIRS),$(call field,$(p),1))
$(foreach p,$(LIBPAIRS),$(eval LIB_$(call field,$(p),1) := $(VIEWS)/lib/$(call field,$(p),2).lib))
LIBS    := $(foreach k,$(CORNERS),$(LIB_$(k)))
# the Liberty the block is timed with (spec.tcl block lib_corners)
BLOCK_LIBS := $(foreach p,$(filter block:%,$(SPEC_CORNERS)),$(LIB_$(call field,$(p),2)))
VERILOG := $(VIEWS)/verilog/kuplet.v
# each staged in build/ under the same name; install copies them into views/
$(foreach k,$(CORNERS),$(eval STAGED_LIB_$(k) := $(BUILD)/lib/$(notdir $(LIB_$(k)))))
STAGED_VERILOG := $(BUILD)/verilog/kuplet.v
FLOW    := tclsh tcl/flow.tcl
CHARZ   := tclsh tcl/charz.tcl
CORE    := tcl/kuplet.tcl tcl/flow.tcl
# corners, block constraints and limits: what simulates, characterizes or routes reads it
SPEC    := spec.tcl
JOBS    ?= 2

# the steps read only the repository's own folders: no override from the environment
unexport KUPLET_BUILD KUPLET_VIEWS KUPLET_REPORTS KUPLET_SIZING KUPLET_SCHEMATIC
.DELETE_ON_ERROR:
.SUFFIXES:
MAKEFLAGS += --no-builtin-rules

.DEFAULT_GOAL := all

# nokit (or a missing tool) is one line, before anything is built
ifneq ($(filter-out help clean,$(or $(MAKECMDGOALS),all)),)
KIT_PROBLEM := $(shell tclsh tcl/kuplet.tcl kitcheck 2>&1)
ifneq ($(KIT_PROBLEM),)
$(error $(KIT_PROBLEM))
endif
endif

# file names of one cell: $(call b,CELL,suffix)
b = $(BUILD)/$(1)/kuplet__$(1)$(2)

# ---- per cell ------------------------------------------------------------------------------
# Sign-off comes first: nothing is made from a layout (extraction, LEF, characterization) before
# its DRC and LVS have passed on it (order-only: a re-run check does not redo what followed it),
# and views/ is written by one step, 'install', from signed-off cells only.
define cell_rules
$(call b,$(1),.spice): cells/$(1)/kuplet__$(1).sch cells/$(1)/sizing.tsv cells/$(1)/cell.tcl $(CORE)
	$(FLOW) netlist $(1)

# the layout step writes build/CELL/kuplet__CELL.{gds,anchors.tcl} and installs the .mag last
$(call b,$(1),.mag): cells/$(1)/sizing.tsv cells/$(1)/layout.tcl cells/$(1)/cell.tcl cells/$(1)/kuplet__$(1).sch tcl/paint.tcl tcl/steps/layout.tcl $(CORE)
	$(FLOW) layout $(1)

# the abutment array places every other cell of the library beside this one: their layouts too
$(BUILD)/$(1)/drc.ok: $(call b,$(1),.mag) $(foreach o,$(filter-out $(1),$(ALLCELLS)),$(call b,$(o),.mag)) tcl/steps/drc.tcl $(CORE)
	$(FLOW) drc $(1)

$(BUILD)/$(1)/lvs.ok: $(call b,$(1),.mag) $(call b,$(1),.spice) tcl/steps/ext.tcl tcl/steps/netgen_fingers.tcl $(CORE)
	$(FLOW) lvs $(1)

$(call b,$(1),_rc.spice): $(call b,$(1),.mag) tcl/steps/pex.tcl $(CORE) | $(BUILD)/$(1)/drc.ok $(BUILD)/$(1)/lvs.ok
	$(FLOW) pex $(1)

$(call b,$(1),.lef): $(call b,$(1),.mag) tcl/steps/lef.tcl tcl/lefcheck.tcl $(CORE) | $(BUILD)/$(1)/drc.ok $(BUILD)/$(1)/lvs.ok
	$(FLOW) lef $(1)

$(foreach k,$(CORNERS),$(BUILD)/lib/$(k)/$(1).char): $(BUILD)/lib/%/$(1).char: \
		$(call b,$(1),_rc.spice) $(call b,$(1),.mag) cells/$(1)/cell.tcl tcl/charz.tcl tcl/spice.tcl $(SPEC) $(CORE)
	$(CHARZ) char $$* $(1) $$@

$(BUILD)/$(1)/sim.ok: $(call b,$(1),_rc.spice) $(VERILOG) $(wildcard cells/$(1)/bench.tcl) cells/$(1)/cell.tcl \
		tcl/sim.tcl tcl/spice.tcl tcl/shortfall.tcl $(SPEC) $(CORE)
	tclsh tcl/sim.tcl $(1)

$(BUILD)/$(1)/compare.ok: $(call b,$(1),_rc.spice) $(VIEWS)/lef/kuplet__$(1).lef $(wildcard cells/$(1)/bench.tcl) \
		cells/$(1)/cell.tcl SHORTFALLS.md tcl/compare.tcl tcl/sim.tcl tcl/steps/kit_pex.tcl tcl/steps/pex.tcl tcl/spice.tcl $(SPEC) $(CORE)
	tclsh tcl/compare.tcl $(1)

$(BUILD)/$(1)/xor.ok: $(VIEWS)/gds/kuplet__$(1).gds scripts/xor_vs_kit.py $(CORE)
	$(FLOW) xor $(1)

reports/$(1).png: $(VIEWS)/gds/kuplet__$(1).gds scripts/render.py $(CORE)
	$(FLOW) picture $(1)
endef
$(foreach c,$(ALLCELLS),$(eval $(call cell_rules,$(c))))

# $(call each,CELLS,pattern with %): one file per cell
each     = $(foreach c,$(1),$(subst %,$(c),$(2)))
NETLISTS := $(call each,$(ALLCELLS),$(BUILD)/%/kuplet__%.spice)
LAYOUTS  := $(call each,$(ALLCELLS),$(BUILD)/%/kuplet__%.mag)
PEXS     := $(call each,$(ALLCELLS),$(BUILD)/%/kuplet__%_rc.spice)
STAGEDLEFS := $(call each,$(ALLCELLS),$(BUILD)/%/kuplet__%.lef)
CHECKS   := $(call each,$(ALLCELLS),$(BUILD)/%/drc.ok $(BUILD)/%/lvs.ok)
GDSVIEWS := $(call each,$(ALLCELLS),$(VIEWS)/gds/kuplet__%.gds $(VIEWS)/gds/kuplet__%.layout)
LEFS     := $(call each,$(ALLCELLS),$(VIEWS)/lef/kuplet__%.lef)

# ---- the library, staged in build/ ------------------------------------------------------------
# one Liberty per corner, assembled from the cells' fragments
define lib_rules
$(STAGED_LIB_$(1)): $(foreach c,$(ALLCELLS),$(BUILD)/lib/$(1)/$(c).char) tcl/charz.tcl tcl/spice.tcl $(SPEC)
	$(CHARZ) assemble $(1) $$@ $$(filter %.char,$$^)
endef
$(foreach k,$(CORNERS),$(eval $(call lib_rules,$(k))))
STAGEDLIBS := $(foreach k,$(CORNERS),$(STAGED_LIB_$(k)))
$(STAGED_VERILOG): $(STAGED_LIB_$(TYPICAL)) $(foreach c,$(ALLCELLS),cells/$(c)/cell.tcl) tcl/charz.tcl
	$(CHARZ) verilog $@ $(STAGED_LIB_$(TYPICAL))

# ---- the views: installed together, from signed-off cells only --------------------------------
# Every cell's DRC and LVS first (listed first, so a serial make stops at the first failing check
# before characterizing anything), then what install copies; install itself checks that every
# staged file records the signed-off layout's id, and copies nothing otherwise.
VIEWFILES := $(GDSVIEWS) $(LEFS) $(LIBS) $(VERILOG)
$(VIEWFILES) &: $(CHECKS) $(LAYOUTS) $(STAGEDLEFS) $(STAGEDLIBS) $(STAGED_VERILOG) tcl/flow.tcl
	$(FLOW) install

# ---- the routed block ----------------------------------------------------------------------
$(BUILD)/block/run.ok: $(LEFS) $(GDSVIEWS) $(BLOCK_LIBS) block/kuplet_block.v block/config.mk block/constraint.sdc tcl/block.tcl $(SPEC) $(CORE)
	tclsh tcl/block.tcl run
$(BUILD)/block/signoff.ok: $(BUILD)/block/run.ok $(NETLISTS) block/pin16to20.py $(wildcard tcl/steps/block_*.tcl)
	tclsh tcl/block.tcl signoff

# ---- the library: what `make` builds, then says what it built and where -----------------------
$(BUILD)/library.ok: $(NETLISTS) $(CHECKS) $(VIEWFILES) $(PEXS)
	@echo "==== rebuilt: $(sort $(filter $(VIEWFILES),$?) $(patsubst %.ok,%.rpt,$(filter %.ok,$?)))"
	@mkdir -p $(@D) && touch $@

.PHONY: all library netlist layout drc lvs pex lef lib verilog sim compare xor picture block readme size test help clean
# make's last lines say which cell failed which step (flow.tcl failures reads the reports this
# run wrote); views/ is then as the last signed-off build left it
all library:
	@t=$$(date +%s); $(MAKE) --no-print-directory $(BUILD)/library.ok || { tclsh tcl/flow.tcl failures $$t; exit 2; }
	@echo "==== library up to date ($(words $(ALLCELLS)) cell(s): $(ALLCELLS))"
	@echo "  views: $(VIEWS)/gds, $(VIEWS)/lef (LEF), $(VIEWS)/lib (Liberty $(CORNERS)), $(VERILOG)"
	@echo "  reports: $(BUILD)/CELL/{netlist,layout,drc,lvs,pex,lef}.rpt, $(BUILD)/install/install.rpt; characterization in $(BUILD)/lib/CORNER/CELL.char"

netlist: $(call each,$(CELLS),$(BUILD)/%/kuplet__%.spice)
layout:  $(call each,$(CELLS),$(BUILD)/%/kuplet__%.mag)
drc:     $(call each,$(CELLS),$(BUILD)/%/drc.ok)
lvs:     $(call each,$(CELLS),$(BUILD)/%/lvs.ok)
pex:     $(call each,$(CELLS),$(BUILD)/%/kuplet__%_rc.spice)
lef:     $(call each,$(CELLS),$(BUILD)/%/kuplet__%.lef)
lib:     $(STAGEDLIBS)
verilog: $(STAGED_VERILOG)
sim:     $(call each,$(CELLS),$(BUILD)/%/sim.ok)
compare: $(call each,$(CELLS),$(BUILD)/%/compare.ok)
xor:     $(call each,$(CELLS),$(BUILD)/%/xor.ok)
picture: $(call each,$(CELLS),reports/%.png)
block:   $(BUILD)/block/signoff.ok

# the README's figures, from the reports they come from: every cell's kit comparison (which writes
# reports/CELL.md), LEF and XOR steps, and the committed reports/CELL.sizing.md (make size); and
# the figures block of every cell's notes, from reports/CELL.md and reports/CELL.sizing.md
readme: $(call each,$(ALLCELLS),$(BUILD)/%/compare.ok $(BUILD)/%/xor.ok $(BUILD)/%/kuplet__%.lef) tcl/readme.tcl tcl/reportdiff.tcl
	tclsh tcl/readme.tcl write
	tclsh tcl/readme.tcl write-notes

# the sizing loop: rewrites cells/CELL/sizing.tsv from cells/CELL/sizing.start.tsv (not part of all;
# commit the table it writes, then make rebuilds the cell from it)
size:
	$(foreach c,$(CELLS),tclsh tcl/size.tcl $(c) &&) true

test:
	@tclsh tests/run.tcl --jobs $(JOBS)

help:
	@echo "Kuplet make targets (each builds what it needs first; PDK_ROOT needed for all but help/clean):"
	@echo "  all       (default) the library: every cell signed off (netlist layout drc lvs), then pex lef lib"
	@echo "            verilog in build/, then installed into views/ together; its last lines name what was"
	@echo "            rebuilt, or which cell failed which step (views/ is then left as it was)"
	@echo "  netlist   xschem netlist of every cell             -> build/CELL/kuplet__CELL.spice"
	@echo "  layout    Magic layout painted from sizing.tsv      -> build/CELL/kuplet__CELL.mag, .gds"
	@echo "  drc       Magic drc(full) + kit KLayout deck, between taps and in the abutment array; the cell alone must show the tap rules -> build/CELL/drc.rpt"
	@echo "  lvs       Magic extraction + netgen against the netlist (W, L, nf compared) -> build/CELL/lvs.rpt"
	@echo "  pex       Magic R+C extraction (after drc and lvs)  -> build/CELL/kuplet__CELL_rc.spice"
	@echo "  lef       abstract view, its met1 track blockage and pin access (report) -> build/CELL/kuplet__CELL.lef, lef.rpt"
	@echo "  lib       characterization at every corner of spec.tcl ($(CORNERS); one ngspice session per cell and corner) -> build/lib/"
	@echo "  verilog   Verilog models, delays from the $(TYPICAL) Liberty -> build/verilog/kuplet.v"
	@echo "            (all installs GDS, LEF, Liberty and Verilog into views/ once every cell is signed off)"
	@echo "  sim       ngspice on the R+C extraction vs the Verilog model, every corner -> build/CELL/sim.rpt"
	@echo "  compare   side by side with the kit cells on one bench -> reports/CELL.md (make test compares, never writes)"
	@echo "  xor       no cell equals a kit cell (needs PYTHON_EXE) -> build/CELL/xor.rpt"
	@echo "  picture   PNG of each cell (needs PYTHON_EXE)       -> reports/CELL.png"
	@echo "  block     the routed ORFS block and its sign-off (needs FLOW_HOME) -> build/block/"
	@echo "  readme    the figures of README.md and of each cell's notes from the reports (compare, xor, lef, reports/CELL.sizing.md) -> README.md, cells/CELL/NOTES.md"
	@echo "  size      sizing loop from cells/CELL/sizing.start.tsv (not part of all) -> cells/CELL/sizing.tsv, reports/CELL.sizing.md"
	@echo "  test      everything from source, signed off, planted faults, bad-input cases, the unmet"
	@echo "            list and the job-seconds per cell (what CI runs)"
	@echo "  clean     remove build/ and views/gds/"
	@echo "Variables: CELLS=name[ name...] restricts a step target to some cells (make drc CELLS=$(firstword $(ALLCELLS)));"
	@echo "  JOBS=N for make test (default 2). Use make -jN for parallel builds."

clean:
	rm -rf $(BUILD) $(VIEWS)/gds

# a target make has no rule for: one line that points to the list (a missing source file, a name
# with a '/', is said as such); an existing file with no rule (a source, under make -B) is as it is
.DEFAULT:
	@test -e "$@" || { case "$@" in */*) echo "make: no file $@ and no rule to make it" ;; \
	  *) echo "make: no target '$@' (make help lists the targets)" ;; esac >&2; exit 2; }
