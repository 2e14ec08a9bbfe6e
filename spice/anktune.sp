.subckt anktune vdd vss ref_in clk_out ref_clk fdiv dither_clk bb_late
+ coarse0 coarse1 coarse2 fine0 fine1 fine2 fine3
+ integ0 integ1 integ2 integ3 integ4 integ5 integ6 integ7 integ8 integ9 integ10 integ11 integ12 integ13 integ14 integ15
+ integ16 integ17 integ18 integ19 integ20 integ21 integ22 integ23 integ24 integ25 integ26 integ27 integ28 integ29 integ30 integ31
+ integ32 integ33 integ34 integ35 integ36 integ37 integ38 integ39 integ40 integ41 integ42 integ43 integ44 integ45 integ46 integ47
+ integ48 integ49 integ50 integ51 integ52 integ53 integ54 integ55 integ56 integ57 integ58 integ59 integ60 integ61 integ62 integ63
+ icp0 icp1 icp2 icp3 pump_en pump_cal ratio0 ratio1 div_rst pfd_rst stn_settle

* REFERENCE BUFFER
* two kit inverters keep the pad edge off the PFD and BBPD inputs
Xref_in vss vdd ref_in ref_b INVx2_ASAP7_75t_R
Xref_out vss vdd ref_b ref_clk INVx4_ASAP7_75t_R

* BIAS AND PROPORTIONAL PATH
Xbias vdd vss vcm ibias vstn bias
Xpfd vdd vss ref_clk fdiv up upb dn dnb pfd_rst pfd
Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump
Xbbpd vdd vss ref_clk fdiv bb_late bbpd

* OSCILLATOR
Xring vdd vss vprop vstn stn_settle coarse0 coarse1 coarse2 fine0 fine1 fine2 fine3
+ integ0 integ1 integ2 integ3 integ4 integ5 integ6 integ7 integ8 integ9 integ10 integ11 integ12 integ13 integ14 integ15
+ integ16 integ17 integ18 integ19 integ20 integ21 integ22 integ23 integ24 integ25 integ26 integ27 integ28 integ29 integ30 integ31
+ integ32 integ33 integ34 integ35 integ36 integ37 integ38 integ39 integ40 integ41 integ42 integ43 integ44 integ45 integ46 integ47
+ integ48 integ49 integ50 integ51 integ52 integ53 integ54 integ55 integ56 integ57 integ58 integ59 integ60 integ61 integ62 integ63
+ p1 p2 p3 ring_vco
Xout vdd vss p1 clk_out out_buffer

* DIVIDERS
Xdiv2 vdd vss p2 div_rst half div2
Xdivmod vdd vss half div_rst ratio0 ratio1 fdiv divmod
* The sigma-delta's clock, the ring over 4. The cell is held with the dividers, so it starts
* in a known phase to fdiv.
Xdither vdd vss half div_rst dither_clk div2

* WIRE LOAD
Cw_ref_in ref_in vss {wire_ff*cap_scale*1f}
Cw_ref_b ref_b vss {wire_ff*cap_scale*1f}
Cw_ref_clk ref_clk vss {wire_ff*cap_scale*1f}
Cw_fdiv fdiv vss {wire_ff*cap_scale*1f}
Cw_bb_late bb_late vss {wire_ff*cap_scale*1f}
Cw_vcm vcm vss {wire_ff*cap_scale*1f}
Cw_ibias ibias vss {wire_ff*cap_scale*1f}
Cw_vstn vstn vss {wire_ff*cap_scale*1f}
Cw_up up vss {wire_ff*cap_scale*1f}
Cw_upb upb vss {wire_ff*cap_scale*1f}
Cw_dn dn vss {wire_ff*cap_scale*1f}
Cw_dnb dnb vss {wire_ff*cap_scale*1f}
Cw_vprop vprop vss {wire_ff*cap_scale*1f}
Cw_clk_out clk_out vss {wire_ff*cap_scale*1f}
Cw_half half vss {wire_ff*cap_scale*1f}
Cw_dither_clk dither_clk vss {wire_ff*cap_scale*1f}
Cw_coarse0 coarse0 vss {wire_ff*cap_scale*1f}
Cw_coarse1 coarse1 vss {wire_ff*cap_scale*1f}
Cw_coarse2 coarse2 vss {wire_ff*cap_scale*1f}
Cw_fine0 fine0 vss {wire_ff*cap_scale*1f}
Cw_fine1 fine1 vss {wire_ff*cap_scale*1f}
Cw_fine2 fine2 vss {wire_ff*cap_scale*1f}
Cw_fine3 fine3 vss {wire_ff*cap_scale*1f}
Cw_integ0 integ0 vss {wire_ff*cap_scale*1f}
Cw_integ1 integ1 vss {wire_ff*cap_scale*1f}
Cw_integ2 integ2 vss {wire_ff*cap_scale*1f}
Cw_integ3 integ3 vss {wire_ff*cap_scale*1f}
Cw_integ4 integ4 vss {wire_ff*cap_scale*1f}
Cw_integ5 integ5 vss {wire_ff*cap_scale*1f}
Cw_integ6 integ6 vss {wire_ff*cap_scale*1f}
Cw_integ7 integ7 vss {wire_ff*cap_scale*1f}
Cw_integ8 integ8 vss {wire_ff*cap_scale*1f}
Cw_integ9 integ9 vss {wire_ff*cap_scale*1f}
Cw_integ10 integ10 vss {wire_ff*cap_scale*1f}
Cw_integ11 integ11 vss {wire_ff*cap_scale*1f}
Cw_integ12 integ12 vss {wire_ff*cap_scale*1f}
Cw_integ13 integ13 vss {wire_ff*cap_scale*1f}
Cw_integ14 integ14 vss {wire_ff*cap_scale*1f}
Cw_integ15 integ15 vss {wire_ff*cap_scale*1f}
Cw_integ16 integ16 vss {wire_ff*cap_scale*1f}
Cw_integ17 integ17 vss {wire_ff*cap_scale*1f}
Cw_integ18 integ18 vss {wire_ff*cap_scale*1f}
Cw_integ19 integ19 vss {wire_ff*cap_scale*1f}
Cw_integ20 integ20 vss {wire_ff*cap_scale*1f}
Cw_integ21 integ21 vss {wire_ff*cap_scale*1f}
Cw_integ22 integ22 vss {wire_ff*cap_scale*1f}
Cw_integ23 integ23 vss {wire_ff*cap_scale*1f}
Cw_integ24 integ24 vss {wire_ff*cap_scale*1f}
Cw_integ25 integ25 vss {wire_ff*cap_scale*1f}
Cw_integ26 integ26 vss {wire_ff*cap_scale*1f}
Cw_integ27 integ27 vss {wire_ff*cap_scale*1f}
Cw_integ28 integ28 vss {wire_ff*cap_scale*1f}
Cw_integ29 integ29 vss {wire_ff*cap_scale*1f}
Cw_integ30 integ30 vss {wire_ff*cap_scale*1f}
Cw_integ31 integ31 vss {wire_ff*cap_scale*1f}
Cw_integ32 integ32 vss {wire_ff*cap_scale*1f}
Cw_integ33 integ33 vss {wire_ff*cap_scale*1f}
Cw_integ34 integ34 vss {wire_ff*cap_scale*1f}
Cw_integ35 integ35 vss {wire_ff*cap_scale*1f}
Cw_integ36 integ36 vss {wire_ff*cap_scale*1f}
Cw_integ37 integ37 vss {wire_ff*cap_scale*1f}
Cw_integ38 integ38 vss {wire_ff*cap_scale*1f}
Cw_integ39 integ39 vss {wire_ff*cap_scale*1f}
Cw_integ40 integ40 vss {wire_ff*cap_scale*1f}
Cw_integ41 integ41 vss {wire_ff*cap_scale*1f}
Cw_integ42 integ42 vss {wire_ff*cap_scale*1f}
Cw_integ43 integ43 vss {wire_ff*cap_scale*1f}
Cw_integ44 integ44 vss {wire_ff*cap_scale*1f}
Cw_integ45 integ45 vss {wire_ff*cap_scale*1f}
Cw_integ46 integ46 vss {wire_ff*cap_scale*1f}
Cw_integ47 integ47 vss {wire_ff*cap_scale*1f}
Cw_integ48 integ48 vss {wire_ff*cap_scale*1f}
Cw_integ49 integ49 vss {wire_ff*cap_scale*1f}
Cw_integ50 integ50 vss {wire_ff*cap_scale*1f}
Cw_integ51 integ51 vss {wire_ff*cap_scale*1f}
Cw_integ52 integ52 vss {wire_ff*cap_scale*1f}
Cw_integ53 integ53 vss {wire_ff*cap_scale*1f}
Cw_integ54 integ54 vss {wire_ff*cap_scale*1f}
Cw_integ55 integ55 vss {wire_ff*cap_scale*1f}
Cw_integ56 integ56 vss {wire_ff*cap_scale*1f}
Cw_integ57 integ57 vss {wire_ff*cap_scale*1f}
Cw_integ58 integ58 vss {wire_ff*cap_scale*1f}
Cw_integ59 integ59 vss {wire_ff*cap_scale*1f}
Cw_integ60 integ60 vss {wire_ff*cap_scale*1f}
Cw_integ61 integ61 vss {wire_ff*cap_scale*1f}
Cw_integ62 integ62 vss {wire_ff*cap_scale*1f}
Cw_integ63 integ63 vss {wire_ff*cap_scale*1f}
Cw_icp0 icp0 vss {wire_ff*cap_scale*1f}
Cw_icp1 icp1 vss {wire_ff*cap_scale*1f}
Cw_icp2 icp2 vss {wire_ff*cap_scale*1f}
Cw_icp3 icp3 vss {wire_ff*cap_scale*1f}
Cw_pump_en pump_en vss {wire_ff*cap_scale*1f}
Cw_pump_cal pump_cal vss {wire_ff*cap_scale*1f}
Cw_ratio0 ratio0 vss {wire_ff*cap_scale*1f}
Cw_ratio1 ratio1 vss {wire_ff*cap_scale*1f}
Cw_div_rst div_rst vss {wire_ff*cap_scale*1f}
Cw_pfd_rst pfd_rst vss {wire_ff*cap_scale*1f}
Cw_stn_settle stn_settle vss {wire_ff*cap_scale*1f}
.ends anktune
