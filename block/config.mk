BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VIEWS := $(abspath $(BLOCK_DIR)/../build)

export DESIGN_NAME = cdc_demo
export PLATFORM = ihp-sg13g2

# a cell with no Liberty yet comes in as a black box that make block writes from its CDL
export VERILOG_FILES = $(BLOCK_DIR)/cdc_demo.v $(VIEWS)/block/blackbox.v
export SDC_FILE = $(BLOCK_DIR)/cdc_demo.sdc

# row cells, instantiated and never chosen by synthesis
ENTRYSYNC_CELLS ?= entrysync_tap entrysync_inv_x1 entrysync_dffr_x1
export ADDITIONAL_LEFS = $(ENTRYSYNC_CELLS:%=$(VIEWS)/lef/%.lef)
export ADDITIONAL_GDS = $(ENTRYSYNC_CELLS:%=$(VIEWS)/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(VIEWS)/lib/entrysync_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(VIEWS)/lib/entrysync_slow_1p08V_125C.lib
export DONT_USE_CELLS += $(ENTRYSYNC_CELLS)

# floorplan, the core wide enough for the platform's TopMetal1 straps
export DIE_AREA = 0 0 93.12 94.50
export CORE_AREA = 17.76 18.90 75.36 75.60
# pins on the top and bottom edges, away from the rails' via stacks under the side rings
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl
# two synchronisers fixed in adjacent rows before global placement
export POST_TAPCELL_TCL = $(BLOCK_DIR)/place.tcl
export PLACE_DENSITY = 0.70

# dont_touch marks, cleared where a step must reconnect the cells
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/mark.tcl
export PRE_PDN_TCL = $(BLOCK_DIR)/unmark.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/mark.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/cts.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/mark.tcl
# clock buffers strong enough to keep the entrysync CLK pins within their max_transition of 0.174 ns
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16

export POST_FINAL_REPORT_TCL = $(BLOCK_DIR)/netlist.tcl

# fill cells alone, because the decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
