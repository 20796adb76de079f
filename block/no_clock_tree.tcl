source [file join [file dirname [info script]] as_written.tcl]

foreach clock [all_clocks] {
  if { [llength [get_property $clock sources]] > 0 } {
    error "egret: clock [get_name $clock] has a source; the block needs a clock buffer"
  }
}

# The block's only clock is virtual, so there is no tree to build, and CTS would stop the flow for
# want of a clock buffer (RSZ-0110).
proc clock_tree_synthesis { args } {
  puts "egret: clock_tree_synthesis skipped; every clock is virtual"
}

proc repair_clock_inverters { args } {
  puts "egret: repair_clock_inverters skipped; every clock is virtual"
}
