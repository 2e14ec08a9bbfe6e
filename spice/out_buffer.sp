.subckt out_buffer vdd vss in out

* small, to keep the load on the ring node near 0.25 fF
* The starved ring node falls slower than it rises, so three PMOS fins against two NMOS raise the threshold
* and bring the duty cycle at clk_out back near 50%.
Nfirst_p first in vdd vdd pmos_rvt l=20n nfin=3
Nfirst_n first in vss vss nmos_rvt l=20n nfin=2

* taper of about three a stage
Nsecond_p second first vdd vdd pmos_rvt l=20n nfin=7
Nsecond_n second first vss vss nmos_rvt l=20n nfin=6
Nthird_p third second vdd vdd pmos_rvt l=20n nfin=24
Nthird_n third second vss vss nmos_rvt l=20n nfin=20

* 72 and 56 fins give 20/80 edges under 25 ps into 50 fF at the slow corner, with rise and fall matched
Nlast_p out third vdd vdd pmos_rvt l=20n nfin=72
Nlast_n out third vss vss nmos_rvt l=20n nfin=56

* WIRE LOADS
Cw_first first vss {wire_ff*cap_scale*1f}
Cw_second second vss {wire_ff*cap_scale*1f}
Cw_third third vss {wire_ff*cap_scale*1f}
.ends out_buffer
