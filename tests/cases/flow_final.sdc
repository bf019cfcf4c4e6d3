current_design trim_search
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {dout}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {dout}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
