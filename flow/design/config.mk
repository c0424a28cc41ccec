export DESIGN_NAME = monitor_row
export DESIGN_NICKNAME = monitor_row
export PLATFORM = orcanary

export SYNTH_NETLIST_FILES = $(ORCANARY_BLOCK)/monitor_row.v
export SDC_FILE = $(ORCANARY_ROOT)/flow/design/constraint.sdc

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# PLACED AS WRITTEN
# The resizer would "repair" taps that are late by design by swapping ruler stages for faster cells,
# and with no buffer in the library the clock-tree and repair steps stop, so every one of them is off.
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_RESIZE_TCL = $(ORCANARY_ROOT)/flow/design/skip_resize.tcl
export PRE_CTS_TCL = $(ORCANARY_ROOT)/flow/design/skip_cts.tcl
