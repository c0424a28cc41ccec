export PROCESS = 130

# TECHNOLOGY AND CELLS
include $(PLATFORM_DIR)/template.mk
export TECH_LEF = $(PLATFORM_DIR)/tech.lef
export SC_LEF = $(PLATFORM_DIR)/orcanary.lef
export LIB_FILES = $(PLATFORM_DIR)/orcanary__tt.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/orcanary.lyt
export FILL_CELLS = fill_1
export DONT_USE_CELLS ?=

# The library has no tie, buffer or diode cell, so the steps that insert them are off.
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# FLOORPLAN
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# PLACE AND ROUTE
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met4

# SUPPLIES
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
