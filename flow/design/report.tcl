# Area, wire length and timing of the routed row, as "name = value" lines.
set results $::env(BLOCK_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(PLATFORM_DIR)/orcanary__tt.lib
read_sdc $results/6_final.sdc

# PARASITICS
# The flow's own sky130 extraction rules are for the same metal stack as the kit's technology LEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(BLOCK)/6_final.spef
read_spef $::env(BLOCK)/6_final.spef

# AREA AND WIRE
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set cell_area 0.0
set counts [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if { [$master getType] ne "CORE_SPACER" } {
    set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  }
}
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
set lengths [file join $::env(BLOCK) wire_length.txt]
report_wire_length -net * -detailed_route -file $lengths
set wire 0.0
set taps {}
set source [open $lengths]
gets $source
while { [gets $source line] >= 0 } {
  lassign $line tool net length
  set wire [expr { $wire + $length }]
  if { [string match tap_* $net] } {
    lappend taps $length
  }
}
close $source
puts "die_um = [expr { double([$die dx]) / $dbu }] x [expr { double([$die dy]) / $dbu }]"
puts "core_area_um2 = [format %.2f $core_area]"
puts "cell_area_um2 = [format %.2f $cell_area]"
puts "utilisation_pct = [format %.1f [expr { 100.0 * $cell_area / $core_area }]]"
puts "signal_wire_um = [format %.1f $wire]"
set taps [lsort -real $taps]
puts "tap_wire_um = [format %.2f [lindex $taps 0]] to [format %.2f [lindex $taps end]]"
dict for {name count} $counts {
  puts "instances_$name = $count"
}

# TIMING
set_propagated_clock [all_clocks]
foreach {kind delay} {setup max hold min} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 1000]
  puts "${kind}_paths = [llength $paths]"
  if { [llength $paths] } {
    puts "${kind}_worst_slack_ns = [format %.4f [sta::worst_slack -$delay]]"
  }
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min
