* anktune BBPD balance search
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice
.include pump_drivers.sp

* SETTINGS
.param f_ref = 250e6
.param edge = 20e-12
.param edge_at = 0.1e-9
.param read_after = 0.45e-9
.param period = {1/f_ref}
.csparam stop_time = {edge_at + read_after}

* One lane holds the reference as the top buffers it, fdiv as the divider drives it, delayed by delay after
* the reference, and the PFD's inputs on both clocks as in the top. The BBPD under test and its 1 fF load sit
* outside the lane, on late.
.subckt search_lane vdd vss pfd_rst ref div late params: delay=0
Vref ref_pulse 0 pulse(0 {vdd} {edge_at} {edge} {edge} {period/2 - edge} {period})
Rref_source ref_pulse ref_source 2k
Xref_first vdd vss ref_source ref_mid pump_driver
Xref_second vdd vss ref_mid ref pump_driver
Vdiv div_pulse 0 pulse({vdd} 0 {edge_at + delay} {edge} {edge} {period/2 - edge} {period})
Rdiv_source div_pulse div_source 2k
Xdiv_first vdd vss div_source div_mid pump_driver
Xdiv_second vdd vss div_mid div fdiv_driver
Clate late vss 1f
Xpfd vdd vss ref div up upb dn dnb pfd_rst pfd
Cw_ref_source ref_source vss {wire_ff*cap_scale*1f}
Cw_ref_mid ref_mid vss {wire_ff*cap_scale*1f}
Cw_ref ref vss {wire_ff*cap_scale*1f}
Cw_div_source div_source vss {wire_ff*cap_scale*1f}
Cw_div_mid div_mid vss {wire_ff*cap_scale*1f}
Cw_div div vss {wire_ff*cap_scale*1f}
Cw_late late vss {wire_ff*cap_scale*1f}
Cw_up up vss {wire_ff*cap_scale*1f}
Cw_upb upb vss {wire_ff*cap_scale*1f}
Cw_dn dn vss {wire_ff*cap_scale*1f}
Cw_dnb dnb vss {wire_ff*cap_scale*1f}
.ends search_lane

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PFD RESET
* let go well before the edges
Vpfd_rst pfd_rst_source 0 pwl(0 {vdd} 10p {vdd} {10p + edge} 0)
Rpfd_rst pfd_rst_source pfd_rst 2k
Cw_pfd_rst pfd_rst vss {wire_ff*cap_scale*1f}
Cw_pfd_rst_source pfd_rst_source vss {wire_ff*cap_scale*1f}

* Lane k is probed as v(latek), v(refk) and v(divk), and the lanes setting below names the lanes in use.
* The bench puts one lane here for each BBPD still under search, with the seeds' own copies of the cell
* (bbpd_seed1 and on), since each seed is a generated list of device shifts.
* LANES
Xlane0 vdd vss pfd_rst ref0 div0 late0 search_lane delay=0
Xbbpd0 vdd vss ref0 div0 late0 bbpd
* END LANES

.options method=trap xmu=0.45 rshunt=1e10
.control
set wave = pump_search.txt
set lanes = ( 0 )
tran 1p $&stop_time 0 1p
set probes = ( )
foreach lane $lanes
  set probes = ( $probes v(late$lane) v(ref$lane) v(div$lane) )
end
set wr_singlescale
set wr_vecnames
wrdata $wave $probes
echo anktune_deck_complete
.endc

.end
