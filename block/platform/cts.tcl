# Clock step without buffers

# Refuse a clock that would need a tree
# The library has no clock buffer, and clock_tree_synthesis stops with RSZ-0110
# before it looks at any net. Only virtual clocks can pass this step.
foreach clock [all_clocks] {
  if { [llength [get_property $clock sources]] > 0 } {
    error "cts: clock [get_name $clock] has a source, and the library has no clock buffer"
  }
}

# Replace tree synthesis by a note
proc clock_tree_synthesis { args } {
  puts "cts: [llength [all_clocks]] virtual clocks and no tree to build"
}
