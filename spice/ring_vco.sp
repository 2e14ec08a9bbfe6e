.subckt ring_vco vdd vss vprop vstn stn_settle coarse0 coarse1 coarse2 fine0 fine1 fine2 fine3
+ integ0 integ1 integ2 integ3 integ4 integ5 integ6 integ7 integ8 integ9 integ10 integ11 integ12 integ13 integ14 integ15
+ integ16 integ17 integ18 integ19 integ20 integ21 integ22 integ23 integ24 integ25 integ26 integ27 integ28 integ29 integ30 integ31
+ integ32 integ33 integ34 integ35 integ36 integ37 integ38 integ39 integ40 integ41 integ42 integ43 integ44 integ45 integ46 integ47
+ integ48 integ49 integ50 integ51 integ52 integ53 integ54 integ55 integ56 integ57 integ58 integ59 integ60 integ61 integ62 integ63
+ p1 p2 p3

* STARVING BIAS FILTER
* The footers set the frequency, 6 to 43 GHz/V of vstn at 6 GHz, so vstn is filtered to keep the noise of
* the bias cell and of this resistor out of the loop band. 1 MOhm and 100 pF put the corner at 1.6 kHz,
* below 10 kHz, and the resistor's own kT/C falls there too. Open, the filter settles in about 100 us.
Rstn vstn vstn_quiet {1Meg*res_scale}
Cstn vstn_quiet vss {100p*cap_scale}

* FILTER SETTLE SWITCH
* The logic closes it (stn_settle high) from reset through the band search and calibration, and for a few
* microseconds after any coarse change, so that a code is never counted on a ring that is still settling.
* 12 LVT fins give 0.5 to 1.2 kOhm at vstn's level, so the closed filter settles at least as fast as the
* 20 kOhm, 10 pF filter did. Open, the pair sees only the fraction of a millivolt across Rstn.
Nsettle_ip stn_settle_b stn_settle vdd vdd pmos_rvt l=20n nfin=2
Nsettle_in stn_settle_b stn_settle vss vss nmos_rvt l=20n nfin=2
Nsettle_n vstn stn_settle vstn_quiet vss nmos_lvt l=20n nfin=12
Nsettle_p vstn stn_settle_b vstn_quiet vdd pmos_lvt l=20n nfin=12

* STAGES
Xstage1 vdd vss vstn_quiet p1 p2 coarse0_b coarse1_b coarse2_b leg0_bias leg1_bias leg2_bias ring_stage
Xstage2 vdd vss vstn_quiet p2 p3 coarse0_b coarse1_b coarse2_b leg0_bias leg1_bias leg2_bias ring_stage
Xstage3 vdd vss vstn_quiet p3 p1 coarse0_b coarse1_b coarse2_b leg0_bias leg1_bias leg2_bias ring_stage

* LEG CODES
* shared by the three stages, whose leg switches they hold, and scaled with the ring
Ncode0_p coarse0_b coarse0 vdd vdd pmos_rvt l=20n nfin=8
Ncode0_n coarse0_b coarse0 vss vss nmos_rvt l=20n nfin=8
Ncode1_p coarse1_b coarse1 vdd vdd pmos_rvt l=20n nfin=8
Ncode1_n coarse1_b coarse1 vss vss nmos_rvt l=20n nfin=8
Ncode2_p coarse2_b coarse2 vdd vdd pmos_rvt l=20n nfin=8
Ncode2_n coarse2_b coarse2 vss vss nmos_rvt l=20n nfin=8

* LEG FOOTER BIAS
* An asserted bit passes vstn to the leg footers' gates, a clear one grounds them. The grounding devices only
* hold a static gate, so they are 2-fin SRAM devices of 40 nm. As 8-fin RVT devices they leaked 11 to 13 mV
* from vstn_quiet across Rstn at 125 C while their legs were on.
Nbias0_p leg0_bias coarse0_b vstn_quiet vdd pmos_rvt l=20n nfin=8
Nbias0_n leg0_bias coarse0_b vss vss nmos_sram l=40n nfin=2
Nbias1_p leg1_bias coarse1_b vstn_quiet vdd pmos_rvt l=20n nfin=8
Nbias1_n leg1_bias coarse1_b vss vss nmos_sram l=40n nfin=2
Nbias2_p leg2_bias coarse2_b vstn_quiet vdd pmos_rvt l=20n nfin=8
Nbias2_n leg2_bias coarse2_b vss vss nmos_sram l=40n nfin=2

* PROPORTIONAL VARACTORS
* The split varactors tune from half of vprop. Tied to vprop itself, the top of the rail-to-rail swing
* leaves them only 0.15 V of overdrive at vprop = 0.55 V, and Kvco fell by 30 times across 0.15 to 0.55 V.
* 10 MOhm keeps the static pump current near 20 nA, and the capacitors keep the divider flat up to the
* loop's C2 pole. They scale with the varactors. The bottom one is short of the top one by the 19 fF that
* the three varactors' gates and the wire add at vtune while the ring swings at 6 GHz (pump bench, tt), so
* that the capacitive ratio equals the resistive one.
Rtop vprop vtune {10Meg*res_scale}
Ctop vprop vtune {160f*cap_scale}
Rbottom vtune vss {10Meg*res_scale}
Cbottom vtune vss {141f*cap_scale}
Xsplit_p1 p1 vtune varactor_split
Xsplit_p2 p2 vtune varactor_split
Xsplit_p3 p3 vtune varactor_split

* FINE BANK DRIVERS
* Each bit line carries the gates of its varactors on all three nodes, and the ring's charge moves a line
* that is held only by the logic's output. The bounce grows with the bit's own weight, so through a common
* 2 kOhm the carry from fine 7 to 8 came out 3 to 9 integral codes short of the others. A local
* inverter pair per bit, whose output stage scales with the bit's weight, keeps every line equally stiff.
Nfine0_ip fine0_b fine0 vdd vdd pmos_rvt l=20n nfin=2
Nfine0_in fine0_b fine0 vss vss nmos_rvt l=20n nfin=2
* 4 fins, four per unit of weight
Nfine0_op fine0_bank fine0_b vdd vdd pmos_rvt l=20n nfin=4
Nfine0_on fine0_bank fine0_b vss vss nmos_rvt l=20n nfin=4
Nfine1_ip fine1_b fine1 vdd vdd pmos_rvt l=20n nfin=2
Nfine1_in fine1_b fine1 vss vss nmos_rvt l=20n nfin=2
* weight 2
Nfine1_op fine1_bank fine1_b vdd vdd pmos_rvt l=20n nfin=8
Nfine1_on fine1_bank fine1_b vss vss nmos_rvt l=20n nfin=8
Nfine2_ip fine2_b fine2 vdd vdd pmos_rvt l=20n nfin=2
Nfine2_in fine2_b fine2 vss vss nmos_rvt l=20n nfin=2
* weight 4
Nfine2_op fine2_bank fine2_b vdd vdd pmos_rvt l=20n nfin=16
Nfine2_on fine2_bank fine2_b vss vss nmos_rvt l=20n nfin=16
Nfine3_ip fine3_b fine3 vdd vdd pmos_rvt l=20n nfin=2
Nfine3_in fine3_b fine3 vss vss nmos_rvt l=20n nfin=2
* weight 8
Nfine3_op fine3_bank fine3_b vdd vdd pmos_rvt l=20n nfin=32
Nfine3_on fine3_bank fine3_b vss vss nmos_rvt l=20n nfin=32

* FINE BANK
* 64 fins for the least bit give a fine step near 2% at 6 GHz
Xfine0_p1 p1 fine0_bank var_unit fins=64
Xfine1_p1 p1 fine1_bank var_unit fins=128
Xfine2_p1 p1 fine2_bank var_unit fins=256
Xfine3_p1 p1 fine3_bank var_unit fins=512
Xfine0_p2 p2 fine0_bank var_unit fins=64
Xfine1_p2 p2 fine1_bank var_unit fins=128
Xfine2_p2 p2 fine2_bank var_unit fins=256
Xfine3_p2 p2 fine3_bank var_unit fins=512
Xfine0_p3 p3 fine0_bank var_unit fins=64
Xfine1_p3 p3 fine1_bank var_unit fins=128
Xfine2_p3 p3 fine2_bank var_unit fins=256
Xfine3_p3 p3 fine3_bank var_unit fins=512

* INTEGRAL BANK
* unit k sits on node k mod 3, so a growing thermometer code loads the three nodes in turn
Xinteg0 p1 integ0 var_unit
Xinteg1 p2 integ1 var_unit
Xinteg2 p3 integ2 var_unit
Xinteg3 p1 integ3 var_unit
Xinteg4 p2 integ4 var_unit
Xinteg5 p3 integ5 var_unit
Xinteg6 p1 integ6 var_unit
Xinteg7 p2 integ7 var_unit
Xinteg8 p3 integ8 var_unit
Xinteg9 p1 integ9 var_unit
Xinteg10 p2 integ10 var_unit
Xinteg11 p3 integ11 var_unit
Xinteg12 p1 integ12 var_unit
Xinteg13 p2 integ13 var_unit
Xinteg14 p3 integ14 var_unit
Xinteg15 p1 integ15 var_unit
Xinteg16 p2 integ16 var_unit
Xinteg17 p3 integ17 var_unit
Xinteg18 p1 integ18 var_unit
Xinteg19 p2 integ19 var_unit
Xinteg20 p3 integ20 var_unit
Xinteg21 p1 integ21 var_unit
Xinteg22 p2 integ22 var_unit
Xinteg23 p3 integ23 var_unit
Xinteg24 p1 integ24 var_unit
Xinteg25 p2 integ25 var_unit
Xinteg26 p3 integ26 var_unit
Xinteg27 p1 integ27 var_unit
Xinteg28 p2 integ28 var_unit
Xinteg29 p3 integ29 var_unit
Xinteg30 p1 integ30 var_unit
Xinteg31 p2 integ31 var_unit
Xinteg32 p3 integ32 var_unit
Xinteg33 p1 integ33 var_unit
Xinteg34 p2 integ34 var_unit
Xinteg35 p3 integ35 var_unit
Xinteg36 p1 integ36 var_unit
Xinteg37 p2 integ37 var_unit
Xinteg38 p3 integ38 var_unit
Xinteg39 p1 integ39 var_unit
Xinteg40 p2 integ40 var_unit
Xinteg41 p3 integ41 var_unit
Xinteg42 p1 integ42 var_unit
Xinteg43 p2 integ43 var_unit
Xinteg44 p3 integ44 var_unit
Xinteg45 p1 integ45 var_unit
Xinteg46 p2 integ46 var_unit
Xinteg47 p3 integ47 var_unit
Xinteg48 p1 integ48 var_unit
Xinteg49 p2 integ49 var_unit
Xinteg50 p3 integ50 var_unit
Xinteg51 p1 integ51 var_unit
Xinteg52 p2 integ52 var_unit
Xinteg53 p3 integ53 var_unit
Xinteg54 p1 integ54 var_unit
Xinteg55 p2 integ55 var_unit
Xinteg56 p3 integ56 var_unit
Xinteg57 p1 integ57 var_unit
Xinteg58 p2 integ58 var_unit
Xinteg59 p3 integ59 var_unit
Xinteg60 p1 integ60 var_unit
Xinteg61 p2 integ61 var_unit
Xinteg62 p3 integ62 var_unit
Xinteg63 p1 integ63 var_unit

* WIRE LOADS
Cw_p1 p1 vss {wire_ff*cap_scale*1f}
Cw_p2 p2 vss {wire_ff*cap_scale*1f}
Cw_p3 p3 vss {wire_ff*cap_scale*1f}
Cw_vtune vtune vss {wire_ff*cap_scale*1f}
Cw_vstn_quiet vstn_quiet vss {wire_ff*cap_scale*1f}
Cw_stn_settle_b stn_settle_b vss {wire_ff*cap_scale*1f}
Cw_coarse0_b coarse0_b vss {wire_ff*cap_scale*1f}
Cw_coarse1_b coarse1_b vss {wire_ff*cap_scale*1f}
Cw_coarse2_b coarse2_b vss {wire_ff*cap_scale*1f}
Cw_leg0_bias leg0_bias vss {wire_ff*cap_scale*1f}
Cw_leg1_bias leg1_bias vss {wire_ff*cap_scale*1f}
Cw_leg2_bias leg2_bias vss {wire_ff*cap_scale*1f}
Cw_fine0_b fine0_b vss {wire_ff*cap_scale*1f}
Cw_fine0_bank fine0_bank vss {wire_ff*cap_scale*1f}
Cw_fine1_b fine1_b vss {wire_ff*cap_scale*1f}
Cw_fine1_bank fine1_bank vss {wire_ff*cap_scale*1f}
Cw_fine2_b fine2_b vss {wire_ff*cap_scale*1f}
Cw_fine2_bank fine2_bank vss {wire_ff*cap_scale*1f}
Cw_fine3_b fine3_b vss {wire_ff*cap_scale*1f}
Cw_fine3_bank fine3_bank vss {wire_ff*cap_scale*1f}
.ends ring_vco
