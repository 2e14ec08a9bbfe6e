* pfd
.subckt pfd vdd vss ref div up upb dn dnb
Nup_a up ref vss vss nmos_rvt l=20n nfin=2
Nup_b up ref vdd vdd pmos_rvt l=20n nfin=3
Cw_up up vss {wire_ff*cap_scale*1f}
.ends pfd
* charge_pump
.subckt charge_pump vdd vss bias out
Nsource out bias vss vss nmos_rvt l=40n nfin=8
R1 out vss {34k*res_scale}
.ends charge_pump
* other
.subckt other vdd vss a y
Nkeep y a vss vss nmos_rvt l=20n nfin=2
.ends other
* bbpd
.subckt bbpd vdd vss ref div late
Ntail tail ref vss vss nmos_lvt l=20n nfin=8
.ends bbpd
