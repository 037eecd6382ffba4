# Resize step without buffers

# Replace buffer insertion by a check of the library's limits
# The platform has no buffer, and repair_design stops with RSZ-0022 when it
# finds none. A net over a limit can't be mended here, so it stops the flow.
proc repair_design_helper { } {
  set slew [sta::max_slew_violation_count]
  set capacitance [sta::max_capacitance_violation_count]
  puts "resize: no buffer in the library; $slew slew and $capacitance capacitance violations"
  if { $slew + $capacitance > 0 } {
    report_check_types -max_slew -max_capacitance -violators
    error "resize: a net is over a Liberty limit and no buffer can mend it"
  }
}
