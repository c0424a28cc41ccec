source $::env(PLATFORM_DIR)/template.tcl

tapcell -distance $::orcanary(tap_distance) -tapcell_master $::orcanary(tap_cell)
