* charge_pump
.subckt charge_pump vdd vss up dn vcm vprop
Nup_src vprop up vdd vdd pmos_lvt l=40n nfin=48
Rprop vprop vcm {34k*res_scale}
C2 vprop vss {100f*cap_scale}
Cdump dump vss 50f
.ends charge_pump
* other
.subckt other vdd vss a y
Rprop a y 1meg
.ends other
