# Netlist of every placed cell

# Write the final netlist with taps and fillers kept, for the row-cell check
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
puts "write_cells: [llength [[ord::get_db_block] getInsts]] instances into 6_final_cells.v"
