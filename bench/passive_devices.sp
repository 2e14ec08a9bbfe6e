* anktune kit devices that could stand in for the passives
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice

* SETTINGS
* cap_level is the gate bias of the MOS capacitors. Every device has 100 fins, so that the figures are read
* a fin at a time above the simulator's floor, and the kit's devices take nfin only as a number.
.param cap_level = 0.35
.csparam device_fins = 100
.csparam probe = 1e6

* MOS CAPACITORS
* gate on its own source, channel, source, drain and body at ground
Vcap_rvt gate_rvt 0 dc {cap_level} ac 1
Ncap_rvt 0 gate_rvt 0 0 nmos_rvt l=40n nfin=100
Vcap_rvt_high gate_rvt_high 0 dc {vdd} ac 1
Ncap_rvt_high 0 gate_rvt_high 0 0 nmos_rvt l=40n nfin=100

* TRIODE RESISTOR
* gate at vdd, 10 mV across
Vtriode_drain triode_drain 0 10m
Ntriode triode_drain vdd 0 0 nmos_rvt l=40n nfin=100
Vdd vdd 0 {vdd}

* OFF SWITCH
* gate at its source, half the supply across
Voff_drain off_drain 0 {vdd/2}
Noff off_drain 0 0 0 nmos_lvt l=20n nfin=100

.control
op
let cap_leak_na = -i(vcap_rvt) / device_fins * 1e9
let cap_high_leak_na = -i(vcap_rvt_high) / device_fins * 1e9
let triode_kohm = 10m / (-i(vtriode_drain)) * device_fins / 1e3
let off_leak_na = -i(voff_drain) / device_fins * 1e9
print cap_leak_na cap_high_leak_na triode_kohm off_leak_na
ac lin 1 $&probe $&probe
let cap_ff = imag(-i(vcap_rvt)) / (2 * pi * probe) / device_fins * 1e15
let cap_high_ff = imag(-i(vcap_rvt_high)) / (2 * pi * probe) / device_fins * 1e15
print cap_ff cap_high_ff
echo anktune_deck_complete
.endc

.end
