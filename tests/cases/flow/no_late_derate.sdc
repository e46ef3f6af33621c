current_design astgate_seq
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
