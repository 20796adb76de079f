# Sourced before floorplan, resize and CTS. The resizer's repairs would add, remove or swap cells,
# and with no buffer in the library they stop the flow (RSZ-0022), so they log a line instead.
proc repair_design_helper { } {
  puts "egret: repair_design skipped; the netlist is placed as generated"
}

proc repair_timing_helper { args } {
  puts "egret: repair_timing skipped; the netlist is placed as generated"
}
