.subckt bbpd vdd vss ref div late

* COMPLEMENT OF DIV
* the latch compares div with its own complement, which doubles the slope seen at the crossing
* eight fins a side: the inverter's own delay spread adds to the offset
Ninv_p divb div vdd vdd pmos_lvt l=20n nfin=8
Ninv_n divb div vss vss nmos_lvt l=20n nfin=8

* STRONGARM LATCH
* evaluates on the rising edge of ref; sidea falls first when div is already high
Ntail tail ref vss vss nmos_lvt l=20n nfin=16
* 16 fins hold the pair's offset near 11 mV (1 sigma), a fraction of a picosecond at the slope of div
* against its complement
Nin_a nodea div tail vss nmos_lvt l=20n nfin=16
Nin_b nodeb divb tail vss nmos_lvt l=20n nfin=16
Nlatch_na sidea sideb nodea vss nmos_lvt l=20n nfin=4
Nlatch_nb sideb sidea nodeb vss nmos_lvt l=20n nfin=4
Nlatch_pa sidea sideb vdd vdd pmos_lvt l=20n nfin=4
Nlatch_pb sideb sidea vdd vdd pmos_lvt l=20n nfin=4
* precharge of outputs and inner nodes while ref is low
Npre_a sidea ref vdd vdd pmos_lvt l=20n nfin=2
Npre_b sideb ref vdd vdd pmos_lvt l=20n nfin=2
Npre_na nodea ref vdd vdd pmos_lvt l=20n nfin=1
Npre_nb nodeb ref vdd vdd pmos_lvt l=20n nfin=1

* SR LATCH
* NAND pair holds the decision through the precharge; sideb low means div was low, so late
Nset_pa late sideb vdd vdd pmos_rvt l=20n nfin=2
Nset_pb late early vdd vdd pmos_rvt l=20n nfin=2
Nset_na late sideb setmid vss nmos_rvt l=20n nfin=2
Nset_nb setmid early vss vss nmos_rvt l=20n nfin=2
Nclr_pa early sidea vdd vdd pmos_rvt l=20n nfin=2
Nclr_pb early late vdd vdd pmos_rvt l=20n nfin=2
Nclr_na early sidea clrmid vss nmos_rvt l=20n nfin=2
Nclr_nb clrmid late vss vss nmos_rvt l=20n nfin=2

* WIRE LOAD
Cw_divb divb vss {wire_ff*cap_scale*1f}
Cw_tail tail vss {wire_ff*cap_scale*1f}
Cw_nodea nodea vss {wire_ff*cap_scale*1f}
Cw_nodeb nodeb vss {wire_ff*cap_scale*1f}
Cw_sidea sidea vss {wire_ff*cap_scale*1f}
Cw_sideb sideb vss {wire_ff*cap_scale*1f}
Cw_early early vss {wire_ff*cap_scale*1f}
Cw_setmid setmid vss {wire_ff*cap_scale*1f}
Cw_clrmid clrmid vss {wire_ff*cap_scale*1f}
.ends bbpd
