* charge_pump
.subckt charge_pump vdd vss up dn vcm vprop
Rprop vprop vcm {34k*res_scale
C2 vprop vss {100f*cap_scale*width}
.ends charge_pump
