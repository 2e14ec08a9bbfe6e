.subckt ring_stage vdd vss vstn in out coarse0_b coarse1_b coarse2_b leg0_bias leg1_bias leg2_bias

* BASE INVERTER
* l=40n for lower flicker noise, and 11 fins put coarse code 0 near 3.5 GHz at tt so that the fast corner
* still reaches 4.7 GHz
Nbase_n out in foot vss nmos_rvt l=40n nfin=11
* 14 fins match the weaker PMOS for a 50% node duty cycle
Nbase_p out in vdd vdd pmos_rvt l=40n nfin=14

* COARSE LEGS
* a unit leg of 3 fins against the 11-fin base gives a first coarse step near 22% and a span near 2.5:1
* switches at the rails with twice the fins, so an off leg leaves only its drains on the ring node
* The nmos switch is also the leg's footer. An asserted bit puts its gate at the filtered vstn, and twice
* the leg's fins give it the footer-to-inverter ratio of the base, so every leg is starved alike and the
* coarse steps keep their size.
Nleg0_ps leg0_p coarse0_b vdd vdd pmos_rvt l=20n nfin=6
Nleg0_p out in leg0_p vdd pmos_rvt l=40n nfin=3
Nleg0_n out in leg0_n vss nmos_rvt l=40n nfin=3
Nleg0_ns leg0_n leg0_bias vss vss nmos_rvt l=20n nfin=6

* weight 2
Nleg1_ps leg1_p coarse1_b vdd vdd pmos_rvt l=20n nfin=12
Nleg1_p out in leg1_p vdd pmos_rvt l=40n nfin=6
Nleg1_n out in leg1_n vss nmos_rvt l=40n nfin=6
Nleg1_ns leg1_n leg1_bias vss vss nmos_rvt l=20n nfin=12

* weight 4
Nleg2_ps leg2_p coarse2_b vdd vdd pmos_rvt l=20n nfin=24
Nleg2_p out in leg2_p vdd pmos_rvt l=40n nfin=12
Nleg2_n out in leg2_n vss nmos_rvt l=40n nfin=12
Nleg2_ns leg2_n leg2_bias vss vss nmos_rvt l=20n nfin=24

* STARVING FOOTER
* 22 fins mirror the bias cell's 4-fin diode at 5.5 times its current, about 150 uA at tt, which limits the
* pull-down. The bias current rises with temperature and so offsets the ring's weaker devices when hot.
Nfoot foot vstn vss vss nmos_rvt l=20n nfin=22

* WIRE LOADS
Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_leg0_p leg0_p vss {wire_ff*cap_scale*1f}
Cw_leg0_n leg0_n vss {wire_ff*cap_scale*1f}
Cw_leg1_p leg1_p vss {wire_ff*cap_scale*1f}
Cw_leg1_n leg1_n vss {wire_ff*cap_scale*1f}
Cw_leg2_p leg2_p vss {wire_ff*cap_scale*1f}
Cw_leg2_n leg2_n vss {wire_ff*cap_scale*1f}
.ends ring_stage
