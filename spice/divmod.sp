.subckt divmod vdd vss clk rst ratio0 ratio1 fdiv

* SELECT AND RESET INVERTERS
* single fins, both outputs are static while counting
Nratio_p ratio1_n ratio1 vdd vdd pmos_lvt l=20n nfin=1
Nratio_n ratio1_n ratio1 vss vss nmos_lvt l=20n nfin=1
Nreset_p rst_n rst vdd vdd pmos_lvt l=20n nfin=1
Nreset_n rst_n rst vss vss nmos_lvt l=20n nfin=1

* FEEDBACK GATE
* The Johnson ring closes through an AOI that forms the input latch of flip-flop 1:
* latch1 = not(ratio1_n.state5 + (ratio0 + ratio1).fdiv + ratio0.ratio1.state7), with fdiv = not(state6).
* This gives M = 10, 11, 12 and 13 for ratio 0 to 3, with fdiv high for M/2 clocks rounded down.
* The BBPD samples the fdiv level at the reference edge, so fdiv must stay high for about half its
* period at every M. The div bench prints the worst duty error as duty_error_pct.
* one fin, pull-down branches are at most three high
N1_a5 latch1 state5 tail5 vss nmos_lvt l=20n nfin=1
N1_as tail5 ratio1_n vss vss nmos_lvt l=20n nfin=1
N1_b6 latch1 fdiv tail6 vss nmos_lvt l=20n nfin=1
N1_b0 tail6 ratio0 vss vss nmos_lvt l=20n nfin=1
N1_b1 tail6 ratio1 vss vss nmos_lvt l=20n nfin=1
N1_c7 latch1 state7 tail7 vss nmos_lvt l=20n nfin=1
N1_c0 tail7 ratio0 stack7 vss nmos_lvt l=20n nfin=1
N1_c1 stack7 ratio1 vss vss nmos_lvt l=20n nfin=1
* two fins, the pull-up has up to five devices in series
N1_pa5 up5 state5 vdd vdd pmos_lvt l=20n nfin=2
N1_pas up5 ratio1_n vdd vdd pmos_lvt l=20n nfin=2
N1_pb6 up6 fdiv up5 vdd pmos_lvt l=20n nfin=2
N1_pb0 series6 ratio0 up5 vdd pmos_lvt l=20n nfin=2
N1_pb1 up6 ratio1 series6 vdd pmos_lvt l=20n nfin=2
N1_pc7 up7 state7 up6 vdd pmos_lvt l=20n nfin=2
N1_pc0 up7 ratio0 up6 vdd pmos_lvt l=20n nfin=2
N1_pc1 up7 ratio1 up6 vdd pmos_lvt l=20n nfin=2
* clock device next to the output, two fins as the rest of the stack
N1_pclock latch1 clk up7 vdd pmos_lvt l=20n nfin=2

* FLIP-FLOP 1
* precharged stage, two fins in the series pull-down
N1_dp dynamic1 clk vdd vdd pmos_lvt l=20n nfin=1
N1_dn dynamic1 latch1 middle1 vss nmos_lvt l=20n nfin=2
N1_dc middle1 clk vss vss nmos_lvt l=20n nfin=2
* output stage, two fins in the series pull-down
N1_sp state1 dynamic1 vdd vdd pmos_lvt l=20n nfin=1
N1_sc state1 clk foot1 vss nmos_lvt l=20n nfin=2
N1_sn foot1 dynamic1 vss vss nmos_lvt l=20n nfin=2

* FLIP-FLOPS 2 TO 7
* Sizes as in flip-flop 1. Each stage inverts, so the ring state is
* state_k = not(Q_k) for odd k and Q_k for even k.
N2_lp pull2 state1 vdd vdd pmos_lvt l=20n nfin=2
N2_lc latch2 clk pull2 vdd pmos_lvt l=20n nfin=2
N2_ln latch2 state1 vss vss nmos_lvt l=20n nfin=1
N2_dp dynamic2 clk vdd vdd pmos_lvt l=20n nfin=1
N2_dn dynamic2 latch2 middle2 vss nmos_lvt l=20n nfin=2
N2_dc middle2 clk vss vss nmos_lvt l=20n nfin=2
N2_sp state2 dynamic2 vdd vdd pmos_lvt l=20n nfin=1
N2_sc state2 clk foot2 vss nmos_lvt l=20n nfin=2
N2_sn foot2 dynamic2 vss vss nmos_lvt l=20n nfin=2

N3_lp pull3 state2 vdd vdd pmos_lvt l=20n nfin=2
N3_lc latch3 clk pull3 vdd pmos_lvt l=20n nfin=2
N3_ln latch3 state2 vss vss nmos_lvt l=20n nfin=1
N3_dp dynamic3 clk vdd vdd pmos_lvt l=20n nfin=1
N3_dn dynamic3 latch3 middle3 vss nmos_lvt l=20n nfin=2
N3_dc middle3 clk vss vss nmos_lvt l=20n nfin=2
N3_sp state3 dynamic3 vdd vdd pmos_lvt l=20n nfin=1
N3_sc state3 clk foot3 vss nmos_lvt l=20n nfin=2
N3_sn foot3 dynamic3 vss vss nmos_lvt l=20n nfin=2

N4_lp pull4 state3 vdd vdd pmos_lvt l=20n nfin=2
N4_lc latch4 clk pull4 vdd pmos_lvt l=20n nfin=2
N4_ln latch4 state3 vss vss nmos_lvt l=20n nfin=1
N4_dp dynamic4 clk vdd vdd pmos_lvt l=20n nfin=1
N4_dn dynamic4 latch4 middle4 vss nmos_lvt l=20n nfin=2
N4_dc middle4 clk vss vss nmos_lvt l=20n nfin=2
N4_sp state4 dynamic4 vdd vdd pmos_lvt l=20n nfin=1
N4_sc state4 clk foot4 vss nmos_lvt l=20n nfin=2
N4_sn foot4 dynamic4 vss vss nmos_lvt l=20n nfin=2

N5_lp pull5 state4 vdd vdd pmos_lvt l=20n nfin=2
N5_lc latch5 clk pull5 vdd pmos_lvt l=20n nfin=2
N5_ln latch5 state4 vss vss nmos_lvt l=20n nfin=1
N5_dp dynamic5 clk vdd vdd pmos_lvt l=20n nfin=1
N5_dn dynamic5 latch5 middle5 vss nmos_lvt l=20n nfin=2
N5_dc middle5 clk vss vss nmos_lvt l=20n nfin=2
N5_sp state5 dynamic5 vdd vdd pmos_lvt l=20n nfin=1
N5_sc state5 clk foot5 vss nmos_lvt l=20n nfin=2
N5_sn foot5 dynamic5 vss vss nmos_lvt l=20n nfin=2

N6_lp pull6 state5 vdd vdd pmos_lvt l=20n nfin=2
N6_lc latch6 clk pull6 vdd pmos_lvt l=20n nfin=2
N6_ln latch6 state5 vss vss nmos_lvt l=20n nfin=1
N6_dp dynamic6 clk vdd vdd pmos_lvt l=20n nfin=1
N6_dn dynamic6 latch6 middle6 vss nmos_lvt l=20n nfin=2
N6_dc middle6 clk vss vss nmos_lvt l=20n nfin=2
N6_sp state6 dynamic6 vdd vdd pmos_lvt l=20n nfin=1
N6_sc state6 clk foot6 vss nmos_lvt l=20n nfin=2
N6_sn foot6 dynamic6 vss vss nmos_lvt l=20n nfin=2

N7_lp pull7 state6 vdd vdd pmos_lvt l=20n nfin=2
N7_lc latch7 clk pull7 vdd pmos_lvt l=20n nfin=2
N7_ln latch7 state6 vss vss nmos_lvt l=20n nfin=1
N7_dp dynamic7 clk vdd vdd pmos_lvt l=20n nfin=1
N7_dn dynamic7 latch7 middle7 vss nmos_lvt l=20n nfin=2
N7_dc middle7 clk vss vss nmos_lvt l=20n nfin=2
N7_sp state7 dynamic7 vdd vdd pmos_lvt l=20n nfin=1
N7_sc state7 clk foot7 vss nmos_lvt l=20n nfin=2
N7_sn foot7 dynamic7 vss vss nmos_lvt l=20n nfin=2

* RESET
* Reset acts while clk is high, which div2 holds under rst. Odd stages discharge their
* precharged node and even stages charge it, so the ring starts from Q = 0, a legal Johnson state.
* one fin, the opposing clock device is off while clk is high
N1_reset dynamic1 rst vss vss nmos_lvt l=20n nfin=1
N2_reset dynamic2 rst_n vdd vdd pmos_lvt l=20n nfin=1
N3_reset dynamic3 rst vss vss nmos_lvt l=20n nfin=1
N4_reset dynamic4 rst_n vdd vdd pmos_lvt l=20n nfin=1
N5_reset dynamic5 rst vss vss nmos_lvt l=20n nfin=1
N6_reset dynamic6 rst_n vdd vdd pmos_lvt l=20n nfin=1
N7_reset dynamic7 rst vss vss nmos_lvt l=20n nfin=1

* OUTPUT
* The fdiv driver is also the inverter that the feedback gate needs.
* three fins for a PFD and a BBPD input
Nout_p fdiv state6 vdd vdd pmos_lvt l=20n nfin=3
Nout_n fdiv state6 vss vss nmos_lvt l=20n nfin=3

* WIRE LOADS
Cw_ratio1_n ratio1_n vss {wire_ff*cap_scale*1f}
Cw_rst_n rst_n vss {wire_ff*cap_scale*1f}
Cw_tail5 tail5 vss {wire_ff*cap_scale*1f}
Cw_tail6 tail6 vss {wire_ff*cap_scale*1f}
Cw_tail7 tail7 vss {wire_ff*cap_scale*1f}
Cw_stack7 stack7 vss {wire_ff*cap_scale*1f}
Cw_up5 up5 vss {wire_ff*cap_scale*1f}
Cw_up6 up6 vss {wire_ff*cap_scale*1f}
Cw_up7 up7 vss {wire_ff*cap_scale*1f}
Cw_series6 series6 vss {wire_ff*cap_scale*1f}
Cw_latch1 latch1 vss {wire_ff*cap_scale*1f}
Cw_dynamic1 dynamic1 vss {wire_ff*cap_scale*1f}
Cw_middle1 middle1 vss {wire_ff*cap_scale*1f}
Cw_state1 state1 vss {wire_ff*cap_scale*1f}
Cw_foot1 foot1 vss {wire_ff*cap_scale*1f}
Cw_pull2 pull2 vss {wire_ff*cap_scale*1f}
Cw_latch2 latch2 vss {wire_ff*cap_scale*1f}
Cw_dynamic2 dynamic2 vss {wire_ff*cap_scale*1f}
Cw_middle2 middle2 vss {wire_ff*cap_scale*1f}
Cw_state2 state2 vss {wire_ff*cap_scale*1f}
Cw_foot2 foot2 vss {wire_ff*cap_scale*1f}
Cw_pull3 pull3 vss {wire_ff*cap_scale*1f}
Cw_latch3 latch3 vss {wire_ff*cap_scale*1f}
Cw_dynamic3 dynamic3 vss {wire_ff*cap_scale*1f}
Cw_middle3 middle3 vss {wire_ff*cap_scale*1f}
Cw_state3 state3 vss {wire_ff*cap_scale*1f}
Cw_foot3 foot3 vss {wire_ff*cap_scale*1f}
Cw_pull4 pull4 vss {wire_ff*cap_scale*1f}
Cw_latch4 latch4 vss {wire_ff*cap_scale*1f}
Cw_dynamic4 dynamic4 vss {wire_ff*cap_scale*1f}
Cw_middle4 middle4 vss {wire_ff*cap_scale*1f}
Cw_state4 state4 vss {wire_ff*cap_scale*1f}
Cw_foot4 foot4 vss {wire_ff*cap_scale*1f}
Cw_pull5 pull5 vss {wire_ff*cap_scale*1f}
Cw_latch5 latch5 vss {wire_ff*cap_scale*1f}
Cw_dynamic5 dynamic5 vss {wire_ff*cap_scale*1f}
Cw_middle5 middle5 vss {wire_ff*cap_scale*1f}
Cw_state5 state5 vss {wire_ff*cap_scale*1f}
Cw_foot5 foot5 vss {wire_ff*cap_scale*1f}
Cw_pull6 pull6 vss {wire_ff*cap_scale*1f}
Cw_latch6 latch6 vss {wire_ff*cap_scale*1f}
Cw_dynamic6 dynamic6 vss {wire_ff*cap_scale*1f}
Cw_middle6 middle6 vss {wire_ff*cap_scale*1f}
Cw_state6 state6 vss {wire_ff*cap_scale*1f}
Cw_foot6 foot6 vss {wire_ff*cap_scale*1f}
Cw_pull7 pull7 vss {wire_ff*cap_scale*1f}
Cw_latch7 latch7 vss {wire_ff*cap_scale*1f}
Cw_dynamic7 dynamic7 vss {wire_ff*cap_scale*1f}
Cw_middle7 middle7 vss {wire_ff*cap_scale*1f}
Cw_state7 state7 vss {wire_ff*cap_scale*1f}
Cw_foot7 foot7 vss {wire_ff*cap_scale*1f}
.ends divmod
