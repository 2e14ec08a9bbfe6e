* anktune PFD, pump and BBPD held at one phase
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice
.include pump_drivers.sp

* SETTINGS
.param delay = 0
.param code = 8
.param f_ref = 250e6
.param cycles = 5
.param start = 1e-9
.param edge = 20e-12
.param period = {1/f_ref}
.csparam stop_time = {start + cycles*period}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* the reference as the top buffers it, through two INVx2-sized stages in place of the kit's INVx2 and INVx4
Vref ref_pulse 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
Rref_source ref_pulse ref_source 2k
Xref_first vdd vss ref_source ref_mid pump_driver
Xref_second vdd vss ref_mid ref pump_driver
* fdiv as the divider drives it, delay after the reference at the sources
Vdiv div_pulse 0 pulse({vdd} 0 {start + delay} {edge} {edge} {period/2 - edge} {period})
Rdiv_source div_pulse div_source 2k
Xdiv_first vdd vss div_source div_mid pump_driver
Xdiv_second vdd vss div_mid div fdiv_driver

* CODES
* pins at the rails through 2 kOhm, as the logic's bridges drive them
.param icp0_bit = {code - 2*floor(code/2)}
.param icp1_bit = {floor(code/2) - 2*floor(code/4)}
.param icp2_bit = {floor(code/4) - 2*floor(code/8)}
.param icp3_bit = {floor(code/8) - 2*floor(code/16)}
Vicp0 icp0_source 0 {icp0_bit ? vdd : 0}
Rcode_icp0 icp0_source icp0 2k
Vicp1 icp1_source 0 {icp1_bit ? vdd : 0}
Rcode_icp1 icp1_source icp1 2k
Vicp2 icp2_source 0 {icp2_bit ? vdd : 0}
Rcode_icp2 icp2_source icp2 2k
Vicp3 icp3_source 0 {icp3_bit ? vdd : 0}
Rcode_icp3 icp3_source icp3 2k
Rcode_pump_en pump_en vdd 2k
Rcode_pump_cal pump_cal vss 2k

* BLOCKS
Xbias vdd vss vcm ibias vstn bias
Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4
Vstarve_load vstn_load 0 0.35
Xpfd vdd vss ref div up upb dn dnb pfd_rst pfd
* the logic lets the PFD go in the low half of the reference before the first edge
Vpfd_rst pfd_rst_source 0 pwl(0 {vdd} {start/2} {vdd} {start/2 + edge} 0)
Rpfd_rst pfd_rst_source pfd_rst 2k
Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump
Xbbpd vdd vss ref div late bbpd
Clate late vss 1f

* RING LOAD
* The divider and split varactors of ring_vco, whose ring side the bench drives with the shapes of p1 to p3
* from a ring run at the corner. Held at mid-rail, as by hand, the varactors show far less than their
* capacitance averaged over the swing.
Rtop vprop vtune {10Meg*res_scale}
Ctop vprop vtune {160f*cap_scale}
Rbottom vtune vss {10Meg*res_scale}
Cbottom vtune vss {141f*cap_scale}
Xsplit_p1 p1 vtune varactor_split
Xsplit_p2 p2 vtune varactor_split
Xsplit_p3 p3 vtune varactor_split
Cw_vtune vtune vss {wire_ff*cap_scale*1f}
Vring_p1 p1 vss {vdd/2}
Vring_p2 p2 vss {vdd/2}
Vring_p3 p3 vss {vdd/2}
* END RING LOAD

* WIRE LOADS
Cw_ref_source ref_source vss {wire_ff*cap_scale*1f}
Cw_ref_mid ref_mid vss {wire_ff*cap_scale*1f}
Cw_ref ref vss {wire_ff*cap_scale*1f}
Cw_div_source div_source vss {wire_ff*cap_scale*1f}
Cw_div_mid div_mid vss {wire_ff*cap_scale*1f}
Cw_div div vss {wire_ff*cap_scale*1f}
Cw_up up vss {wire_ff*cap_scale*1f}
Cw_upb upb vss {wire_ff*cap_scale*1f}
Cw_dn dn vss {wire_ff*cap_scale*1f}
Cw_dnb dnb vss {wire_ff*cap_scale*1f}
Cw_vcm vcm vss {wire_ff*cap_scale*1f}
Cw_ibias ibias vss {wire_ff*cap_scale*1f}
Cw_vstn vstn vss {wire_ff*cap_scale*1f}
Cw_vprop vprop vss {wire_ff*cap_scale*1f}
Cw_late late vss {wire_ff*cap_scale*1f}
Cw_icp0 icp0 vss {wire_ff*cap_scale*1f}
Cw_icp1 icp1 vss {wire_ff*cap_scale*1f}
Cw_icp2 icp2 vss {wire_ff*cap_scale*1f}
Cw_icp3 icp3 vss {wire_ff*cap_scale*1f}
Cw_pump_en pump_en vss {wire_ff*cap_scale*1f}
Cw_pump_cal pump_cal vss {wire_ff*cap_scale*1f}
Cw_pfd_rst pfd_rst vss {wire_ff*cap_scale*1f}
Cw_pfd_rst_source pfd_rst_source vss {wire_ff*cap_scale*1f}

* BIAS START
* END BIAS START

* Ceilings of 5 and 3 ps lost the time step at a clock edge, and 1 ps runs clean. xmu=0.45 adds a little
* damping to trap, without which a search run at the fast corner stopped at an edge. A 10 GOhm shunt on every
* node lets the operating point solve with the latches of the PFD and BBPD.
.options method=trap xmu=0.45 rshunt=1e10
.control
set wave = pump_lock.txt
tran 1p $&stop_time 0 1p
set wr_singlescale
set wr_vecnames
wrdata $wave v(vprop) v(vcm) v(up) v(dn) v(ref) v(div) v(vtune)
echo anktune_deck_complete
.endc

.end
