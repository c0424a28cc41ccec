source $::env(PLATFORM_DIR)/template.tcl

# GLOBAL CONNECTIONS
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# GRID
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width $::orcanary(rail_width) -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch [expr {28 * $::orcanary(met4_pitch)}] \
  -offset [expr {14 * $::orcanary(met4_pitch)}]
add_pdn_connect -grid grid -layers {met1 met4}
