###############################################################################
# Created by write_sdc
###############################################################################
current_design anktune_ctrl
create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_input_delay 1000.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {bb_late}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late 1.2000 [get_cells {integ_reg}]
