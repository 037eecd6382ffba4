# Timing of the inverter chain

# Time the chain against a virtual clock at 100 MHz
create_clock -name clk -period 10.0
set_input_delay 1.0 -clock clk [get_ports A]
set_output_delay 1.0 -clock clk [get_ports Y]
set_input_transition 0.5 [get_ports A]
set_load 0.01 [get_ports Y]
