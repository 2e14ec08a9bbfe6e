* anktune vtune divider with the ring's varactors swinging
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice

* SETTINGS
* vprop steps by step volts at step_at, and vtune follows at once through the capacitors alone
.param level = 0.35
.param step = 0.01
.param step_at = 5e-9
.param run_after = 3e-9
.csparam stop_time = {step_at + run_after}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PROPORTIONAL NODE
Vprop vprop 0 pwl(0 {level} {step_at} {level} {step_at + 1p} {level + step})

* RING LOAD
* as in the pump's lock deck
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

.options method=trap rshunt=1e10
.control
set wave = pump_divider.txt
tran 1p $&stop_time 0 1p
set wr_singlescale
set wr_vecnames
wrdata $wave v(vprop) v(vtune)
echo anktune_deck_complete
.endc

.end
