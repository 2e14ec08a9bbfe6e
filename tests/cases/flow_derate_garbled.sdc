current_design anktune_ctrl
create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_timing_derate -early
set_timing_derate -late 1.0500
