# loads of the known answer in tests/test_synthesis_power.py
current_design tiny
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name div_clk -period 8.0 [get_ports div_clk]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_load 0.010 [get_ports y]
set_load 0.020 [get_ports w]
set_load 0.010 [get_ports x]
