set results $::env(FLOW_RESULTS)

define_corners slow fast typ
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typ $::env(TYP_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast typ} {
  read_spef -corner $corner $results/6_final.spef
}

# TIMING
foreach corner {slow fast} {
  set setup [sta::worst_slack -max -scene $corner]
  set hold [sta::worst_slack -min -scene $corner]
  puts [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
  report_checks -path_delay max -scene $corner -format full_clock_expanded > $::env(FLOW_REPORTS)/setup_$corner.rpt
  report_checks -path_delay min -scene $corner -format full_clock_expanded > $::env(FLOW_REPORTS)/hold_$corner.rpt
}

# CELL AREA
# Fill cells are left out, every other instance counts.
set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + [$master getWidth] * [$master getHeight] / ($units * $units)}]
}
puts [format "area_um2 %.2f" $area]

# POWER
# Typical Liberty, where the active current is specified. With the code steady
# the clock gate stays shut, so only the AND and the gate's clock pin toggle.
# The open gate (start-up and re-settle) is reported beside it.
set typical [sta::find_scene typ]
puts [format "power_w open %.6e" [lindex [sta::design_power $typical] 3]]
report_power -scene typ > $::env(FLOW_REPORTS)/power_open.rpt
set_power_activity -input -activity 0
set_power_activity -pins [get_pins u_gate/GCLK] -activity 0
puts [format "power_w active %.6e" [lindex [sta::design_power $typical] 3]]
report_power -scene typ > $::env(FLOW_REPORTS)/power_active.rpt

# HAND-PLACED CELLS
foreach name {u_clk_and u_gate} {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    puts "cell $name missing"
  } else {
    puts "cell $name [[$inst getMaster] getName]"
  }
}
