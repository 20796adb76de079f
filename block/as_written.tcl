proc repair_design_helper { } {
  puts "egret: repair_design skipped; the netlist is placed as generated"
}

proc repair_timing_helper { args } {
  puts "egret: repair_timing skipped; the netlist is placed as generated"
}
