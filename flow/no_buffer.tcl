# ----------------------------------------------------------------------------
# no_buffer.tcl    Flow steps that need a buffer cell, left out
# ----------------------------------------------------------------------------

# The central cells hold no buffer, so repair_design and clock tree synthesis
# have nothing to insert and stop (RSZ-0022, RSZ-0110). The clock reaches the
# twelve flip-flops as one routed net, which the timing report includes.
proc repair_design_helper { } {
  puts "apsel: the library has no buffer yet, so repair_design is not run"
}

if { [info commands clock_tree_synthesis] != "" && [info commands apsel_clock_tree_synthesis] == "" } {
  rename clock_tree_synthesis apsel_clock_tree_synthesis
  proc clock_tree_synthesis { args } {
    puts "apsel: the library has no buffer yet, so no clock tree is built"
  }
}
