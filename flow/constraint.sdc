# Times in ps and loads in fF, as the ASAP7 libraries give them

# CLOCKS
set reference_period 4000
set divided_period 2000   ;# fdiv at the top of the band search, about 500 MHz
set dither_period 570     ;# the ring over 4 at 7.0 GHz, the top of the band plan's range

# The band search takes the ring to about 11 GHz at fast, a dither period near 360 ps, which this
# period does not cover. The search holds fine 8, code 32 and fraction 0. Once the residue's
# pending carries have drained, within six dither edges of the first load, the residue, the held
# codes and the banks stay still. Only the flag's three flops and the load select keep running,
# and the load then picks between equal codes. A draining step caught late would shift the
# dither's phase by a fraction of a unit, which the search does not resolve.

create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name fdiv -period $divided_period [get_ports fdiv]
create_clock -name dither_clk -period $dither_period [get_ports dither_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# GRAY COUNT CROSSING
# The fdiv count reaches the ref_clk domain in Gray code through two flops, and the two
# clocks have no fixed phase. The crossing is bounded by one fdiv period so that the Gray
# bits never skew by more than one count, and its hold check is dropped.
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_clk] $divided_period
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]

# SIGMA-DELTA CROSSING
# The fine code, the thermometer code of the integer part, the fraction and their flag leave the
# ref_clk domain on one falling edge. The flag passes two dither flops and the codes are taken on
# the next dither edge, two dither periods or more after they changed. The step of the incoming
# fraction is taken one edge earlier, one dither period or more after it changed, so every path
# is bounded by one dither period and their hold check is dropped. Of the dither domain only the
# bank outputs and the watchdog's flag leave it.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks dither_clk] $dither_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks dither_clk]
set_false_path -from [get_clocks dither_clk] -to [get_clocks ref_clk]

# RESET
# rst_n is released on a rising ref_clk edge. The dividers, and the dither clock behind them,
# are held by div_rst from reset until the sequencer releases them, so fdiv and dither_clk do
# not toggle when rst_n rises and their flops need no recovery check against ref_clk.
# div_rst also clears the watchdog's count and flag asynchronously. It is a ref_clk flop, and
# the dither clock restarts only after it falls, through the dividers, so its release cannot meet
# a dither edge. Its recovery check stays under the sigma-delta crossing's ref_clk to dither_clk bound.
set_false_path -from [get_ports rst_n] -to [get_clocks fdiv]
set_false_path -from [get_ports rst_n] -to [get_clocks dither_clk]

# WATCHDOG
# A ref_clk toggle flop reaches the dither domain through two flops, like the sigma-delta's code
# flag, under the same bound. The watchdog's flag returns through two ref_clk flops, and it also
# reaches the lock and lol ports through one gate each, because those must change while the
# reference is stopped. Neither path has a fixed phase to ref_clk, so both are cut. The watchdog
# also runs at the top of the band search, about 11 GHz (a dither period of 360 ps), which the
# dither clock above (7.0 GHz) does not check, so its own paths are bounded at that period.
set_false_path -from [get_clocks dither_clk] -to [get_clocks ref_clk]
set search_dither_period 360
set_max_delay $search_dither_period -from [get_cells {toggle_sync* toggle_seen* toggle_new* watchdog_count* reference_lost*}] \
  -to [get_cells {watchdog_count* reference_lost*}]

# INPUTS
# Every input changes after a rising edge and is taken on the falling edge. bb_late is valid
# within 1 ns of the compare edge. The register port and rst_n come from the host's flops on
# the rising edge beside the block, which are given 500 ps.
set detector_delay 1000
set host_delay 500
set host_inputs [get_ports {rst_n reg_addr* reg_wdata* reg_we}]
set_input_delay -clock ref_clk -max $detector_delay [get_ports bb_late]
set_input_delay -clock ref_clk -max $host_delay $host_inputs
set_input_delay -clock ref_clk -min 0 [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# OUTPUTS
# Codes change on the falling edge and must settle at the banks and the pump before the next
# rising edge, where the PFD and the BBPD compare. reg_rdata is read on the rising edge.
# The fine and integral banks follow the dither clock and must settle within half its period;
# their ref_clk constraint checks nothing, since only dither flops launch them and paths from the
# dither domain to ref_clk are cut.
set output_delay 1000
set_output_delay -clock ref_clk -max $output_delay [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]
set_output_delay -clock dither_clk -add_delay -max [expr $dither_period / 2] [get_ports {fine* integ*}]
set_output_delay -clock dither_clk -add_delay -min 0 [get_ports {fine* integ*}]
set_load 2 [all_outputs]
