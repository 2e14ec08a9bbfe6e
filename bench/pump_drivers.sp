* CLOCK DRIVERS
* A stand-in for the kit's INVx2 (two fingers of three fins a type). The netlist holds only the kit cells that
* the bench's own cells use, so the drivers are written out here. With 2 kOhm ahead of it, the 10 fF on the
* input gives a 20 ps time constant; with less, trap lost the time step at edges at the fast corner.
.subckt pump_driver vdd vss in out
Cin in vss 10f
Nn out in vss vss nmos_rvt l=20n nfin=6
Np out in vdd vdd pmos_rvt l=20n nfin=6
.ends pump_driver

* The divider's drive of fdiv: the counter's last output stage (one-fin pull-up, two fins twice stacked
* down), its three-fin fdiv inverter, and the feedback gate's two devices on fdiv, made an inverter of their
* own. With drain and source on one rail those two left the fast corner's operating point singular.
.subckt fdiv_driver vdd vss in out
Nstate_p state in vdd vdd pmos_lvt l=20n nfin=1
Nstate_na state in foot vss nmos_lvt l=20n nfin=2
Nstate_nb foot in vss vss nmos_lvt l=20n nfin=2
Nout_p out state vdd vdd pmos_lvt l=20n nfin=3
Nout_n out state vss vss nmos_lvt l=20n nfin=3
Nfeedback_n feedback out vss vss nmos_lvt l=20n nfin=1
Nfeedback_p feedback out vdd vdd pmos_lvt l=20n nfin=2
Cw_state state vss {wire_ff*cap_scale*1f}
Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_feedback feedback vss {wire_ff*cap_scale*1f}
.ends fdiv_driver
