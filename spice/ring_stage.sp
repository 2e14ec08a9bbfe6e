.subckt ring_stage vdd vss vstn in out coarse0 coarse1 coarse2

* CODE INVERTERS
* minimum devices, they only hold the leg switch gates
Ninv0_p coarse0_b coarse0 vdd vdd pmos_rvt l=20n nfin=1
Ninv0_n coarse0_b coarse0 vss vss nmos_rvt l=20n nfin=1
Ninv1_p coarse1_b coarse1 vdd vdd pmos_rvt l=20n nfin=1
Ninv1_n coarse1_b coarse1 vss vss nmos_rvt l=20n nfin=1
Ninv2_p coarse2_b coarse2 vdd vdd pmos_rvt l=20n nfin=1
Ninv2_n coarse2_b coarse2 vss vss nmos_rvt l=20n nfin=1

* BASE INVERTER
* l=40n for lower flicker noise, and 11 fins put coarse code 0 near 3.5 GHz at tt so that the fast corner
* still reaches 4.7 GHz
Nbase_n out in foot vss nmos_rvt l=40n nfin=11
* 14 fins match the weaker PMOS for a 50% node duty cycle
Nbase_p out in vdd vdd pmos_rvt l=40n nfin=14

* COARSE LEGS
* a unit leg of 3 fins against the 11-fin base gives a first coarse step near 17% and a span near 2:1
* switches at the rails with twice the fins, so an off leg leaves only its drains on the ring node
Nleg0_ps leg0_p coarse0_b vdd vdd pmos_rvt l=20n nfin=6
Nleg0_p out in leg0_p vdd pmos_rvt l=40n nfin=3
Nleg0_n out in leg0_n vss nmos_rvt l=40n nfin=3
Nleg0_ns leg0_n coarse0 foot vss nmos_rvt l=20n nfin=6

* weight 2
Nleg1_ps leg1_p coarse1_b vdd vdd pmos_rvt l=20n nfin=12
Nleg1_p out in leg1_p vdd pmos_rvt l=40n nfin=6
Nleg1_n out in leg1_n vss nmos_rvt l=40n nfin=6
Nleg1_ns leg1_n coarse1 foot vss nmos_rvt l=20n nfin=12

* weight 4
Nleg2_ps leg2_p coarse2_b vdd vdd pmos_rvt l=20n nfin=24
Nleg2_p out in leg2_p vdd pmos_rvt l=40n nfin=12
Nleg2_n out in leg2_n vss nmos_rvt l=40n nfin=12
Nleg2_ns leg2_n coarse2 foot vss nmos_rvt l=20n nfin=24

* STARVING FOOTER
* 96 fins at vstn carry about 1 mA in saturation, so the footer stays in triode and starves the ring
* only lightly
Nfoot foot vstn vss vss nmos_rvt l=20n nfin=96

* WIRE LOADS
Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_leg0_p leg0_p vss {wire_ff*cap_scale*1f}
Cw_leg0_n leg0_n vss {wire_ff*cap_scale*1f}
Cw_leg1_p leg1_p vss {wire_ff*cap_scale*1f}
Cw_leg1_n leg1_n vss {wire_ff*cap_scale*1f}
Cw_leg2_p leg2_p vss {wire_ff*cap_scale*1f}
Cw_leg2_n leg2_n vss {wire_ff*cap_scale*1f}
Cw_coarse0_b coarse0_b vss {wire_ff*cap_scale*1f}
Cw_coarse1_b coarse1_b vss {wire_ff*cap_scale*1f}
Cw_coarse2_b coarse2_b vss {wire_ff*cap_scale*1f}
.ends ring_stage
