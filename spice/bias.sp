.subckt bias vdd vss vcm ibias vstn

* THRESHOLD DIFFERENCE CORE
* RVT and SLVT differ in work function alone, so at equal current their gate voltages
* differ by 0.13 V at every corner and temperature. The core current is that difference over Rref.
* sixteen fins keep both near weak inversion, where the gate difference stays at the threshold
* split as Rref moves with the passives
Ncore_rvt ngate ngate vss vss nmos_rvt l=20n nfin=16
Ncore_slvt pgate ngate source vss nmos_slvt l=20n nfin=16
Rref source vss {6.4k*res_scale}
* SLVT mirror keeps pgate high, so the SLVT device stays saturated at 0.665 V
Ncore_pd pgate pgate vdd vdd pmos_slvt l=40n nfin=4
Ncore_pm ngate pgate vdd vdd pmos_slvt l=40n nfin=4
* bias rail filters keep supply steps and the pump's switching off the core
Cngate ngate vss {50f*cap_scale}
Cpgate pgate vdd {50f*cap_scale}

* START-UP
* long weak pull-up, so kick drops once ngate has risen
Nstart_p kick ngate vdd vdd pmos_rvt l=40n nfin=1
* strong enough to pull kick low against the larger core's lower ngate. With 4 fins kick stayed at 0.36 V
* with fast devices and slow passives at 125 C, and the start-up device lifted vcm to 0.43 V.
Nstart_n kick ngate vss vss nmos_rvt l=20n nfin=8
* minimal device, off in operation
Nstart_kick pgate kick vss vss nmos_rvt l=40n nfin=1

* MIRROR OUTPUTS
* same size as the core: 20 uA into the vcm reference resistor
Nref_p vref pgate vdd vdd pmos_slvt l=40n nfin=4
Rcm vref vss {17.9k*res_scale}
Cref vref vss {200f*cap_scale}
* the ring's starving devices mirror this one, scaled with the ring
Nstarve_n vstn vstn vss vss nmos_rvt l=20n nfin=16
* half the core: 10 uA pump reference
Nibias_p ibias pgate vdd vdd pmos_slvt l=40n nfin=2
* twice the core: 40 uA standing current of the vcm shunt
Nsupply_p vcm pgate vdd vdd pmos_slvt l=40n nfin=8

* PTAT CORE
* The ring's footers take a current that rises with temperature, to offset the weaker ring devices
* when hot. Both nmos devices run in weak inversion at 8:1 current density, so the core sets
* n kT/q ln 8 across its degeneration, and the current is about 1.7 times as much at 125 C as at -40 C.
Nptat_a nptat nptat vss vss nmos_rvt l=40n nfin=2
Nptat_b pptat nptat sptat vss nmos_rvt l=40n nfin=16
* The degeneration is half resistor and half an LVT device in triode with its gate at vref. A resistor
* alone made the starving current follow the resistor spread against the ring's devices, and the drift at
* fixed codes reached 17 to 27% at the passives crossings. The device conducts more with fast devices and
* less with slow ones, as the ring needs, and vref falls where the resistor is low, so the two halves
* cancel each other's spread.
Rptat sptat sdeg {7k*res_scale}
Nptat_deg sdeg vref vss vss nmos_lvt l=40n nfin=2
Nptat_pa nptat pptat vdd vdd pmos_slvt l=40n nfin=4
Nptat_pd pptat pptat vdd vdd pmos_slvt l=40n nfin=4
* 0.1 uA trickle starts the core from zero current and adds only a small flat term
Rptat_start vdd nptat {2Meg*res_scale}
* rail filters as in the threshold difference core
Cnptat nptat vss {50f*cap_scale}
Cpptat pptat vdd {50f*cap_scale}
* 24 times the core, 118 uA at tt and 25 C into the starving diode, sets how far the footers starve the ring
Nstarve_p vstn pptat vdd vdd pmos_slvt l=40n nfin=96

* VCM SHUNT REGULATOR
* the amplifier output sits on the vref side, so a rising vcm opens the shunt
Ntail tail ngate vss vss nmos_rvt l=20n nfin=4
* SLVT pair keeps the tail in saturation with inputs at 0.35 V
Nin_ref drive vref tail vss nmos_slvt l=20n nfin=4
Nin_cm sense vcm tail vss nmos_slvt l=20n nfin=4
* LVT load and shunt put the balanced output level close to the shunt's gate voltage
Nload_d sense sense vdd vdd pmos_lvt l=20n nfin=2
Nload_o drive sense vdd vdd pmos_lvt l=20n nfin=2
Nshunt vcm drive vss vss nmos_lvt l=20n nfin=4
* dominant pole of the regulator, and the charge reservoir for the loop resistor's far end
Cvcm vcm vss {1p*cap_scale}

* WIRE LOAD
Cw_ngate ngate vss {wire_ff*cap_scale*1f}
Cw_pgate pgate vss {wire_ff*cap_scale*1f}
Cw_source source vss {wire_ff*cap_scale*1f}
Cw_kick kick vss {wire_ff*cap_scale*1f}
Cw_vref vref vss {wire_ff*cap_scale*1f}
Cw_tail tail vss {wire_ff*cap_scale*1f}
Cw_drive drive vss {wire_ff*cap_scale*1f}
Cw_sense sense vss {wire_ff*cap_scale*1f}
Cw_nptat nptat vss {wire_ff*cap_scale*1f}
Cw_pptat pptat vss {wire_ff*cap_scale*1f}
Cw_sptat sptat vss {wire_ff*cap_scale*1f}
Cw_sdeg sdeg vss {wire_ff*cap_scale*1f}
.ends bias
