current_design trim_search

set period 500.0
create_clock -name clk -period $period [get_ports clk]

# HOST AND MODULATOR PORTS
# dout leaves the comparator 20 ns after the rising edge at the latest, and is launched by the same edge,
# so its early arrival is taken as zero.
set_input_delay -max 20.0 -clock clk [get_ports dout]
set_input_delay -min 0.0 -clock clk [get_ports dout]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {start rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {trim[*] busy done}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
