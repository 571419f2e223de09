# ORFS design config of kuplet_block (issue item 10). Run it through tcl/block.tcl, which
# sets the variables below from the repository and the run directory:
#   KUPLET_ROOT      repository root
#   KUPLET_VIEWS_DIR the library's views folder (LEF, GDS)
#   KUPLET_PLATFORM  build/block/platform  (cp -rL of $FLOW_HOME/platforms/sky130hd)
#   KUPLET_LIBS      the Liberty view of the library corner spec.tcl pairs with the platform's
#                    RC corner (block lib_corners, rc_corner); tests/spec.tcl checks the pairing
ifeq ($(KUPLET_ROOT),)
$(error KUPLET_ROOT is not set: run the block with 'tclsh tcl/block.tcl run')
endif
ifeq ($(KUPLET_LIBS),)
$(error KUPLET_LIBS is not set: run the block with 'tclsh tcl/block.tcl run')
endif

export DESIGN_NAME     = kuplet_block
export DESIGN_NICKNAME = kuplet_block
export PLATFORM        = sky130hd
export PLATFORM_DIR    = $(KUPLET_PLATFORM)

export VERILOG_FILES = $(KUPLET_ROOT)/block/kuplet_block.v
export SDC_FILE      = $(KUPLET_ROOT)/block/constraint.sdc

# Every row cell of the library, one line each. A new cell: add a line here and an
# instance block in kuplet_block.v; tcl/block.tcl fails if a cell in cells/ is missing.
KUPLET_CELLS  =
KUPLET_CELLS += dcvs_and2_1
KUPLET_CELLS += dcvs_mux2_1
KUPLET_CELLS += dcvs_xor2_1

export ADDITIONAL_LEFS = $(foreach c,$(KUPLET_CELLS),$(KUPLET_VIEWS_DIR)/lef/kuplet__$(c).lef)
export ADDITIONAL_GDS  = $(foreach c,$(KUPLET_CELLS),$(KUPLET_VIEWS_DIR)/gds/kuplet__$(c).gds)
export ADDITIONAL_LIBS = $(KUPLET_LIBS)
# Only the explicit instances: yosys/ABC and the resizer must never map logic onto a
# Kuplet cell (TOOLNOTES trap 6).
export DONT_USE_CELLS += kuplet__*

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
