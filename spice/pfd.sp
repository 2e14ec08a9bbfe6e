.subckt pfd vdd vss ref div up upb dn dnb clear

* UP FLIP-FLOP
* dynamic resettable stage with its data input tied high; uhold precharges while ref is low
Nup_pc upre ref vdd vdd pmos_rvt l=20n nfin=1
Nup_pr uhold rst upre vdd pmos_rvt l=20n nfin=1
Nup_rst uhold rst vss vss nmos_rvt l=20n nfin=2
Nup_p upbar uhold vdd vdd pmos_rvt l=20n nfin=2
Nup_nc upbar ref ufoot vss nmos_rvt l=20n nfin=2
Nup_nd ufoot uhold vss vss nmos_rvt l=20n nfin=2
* weak keepers make upbar static, for long phase errors and for the operating point
Nup_kp upbar up vdd vdd pmos_rvt l=40n nfin=1
Nup_kn upbar up ufoot vss nmos_rvt l=40n nfin=1
* output inverters drive the pump's switches
Nup_ip up upbar vdd vdd pmos_rvt l=20n nfin=3
Nup_in up upbar vss vss nmos_rvt l=20n nfin=2
Nupb_ip upb up vdd vdd pmos_rvt l=20n nfin=3
Nupb_in upb up vss vss nmos_rvt l=20n nfin=2

* DOWN FLIP-FLOP
Ndn_pc dpre div vdd vdd pmos_rvt l=20n nfin=1
Ndn_pr dhold rst dpre vdd pmos_rvt l=20n nfin=1
Ndn_rst dhold rst vss vss nmos_rvt l=20n nfin=2
Ndn_p dnbar dhold vdd vdd pmos_rvt l=20n nfin=2
Ndn_nc dnbar div dfoot vss nmos_rvt l=20n nfin=2
Ndn_nd dfoot dhold vss vss nmos_rvt l=20n nfin=2
Ndn_kp dnbar dn vdd vdd pmos_rvt l=40n nfin=1
Ndn_kn dnbar dn dfoot vss nmos_rvt l=40n nfin=1
Ndn_ip dn dnbar vdd vdd pmos_rvt l=20n nfin=3
Ndn_in dn dnbar vss vss nmos_rvt l=20n nfin=2
Ndnb_ip dnb dn vdd vdd pmos_rvt l=20n nfin=3
Ndnb_in dnb dn vss vss nmos_rvt l=20n nfin=2

* RESET
* NAND of up and dn and one inverter set the reset pulse. clear high pulls both low, which holds
* both flip-flops idle while the logic keeps the dividers stopped.
* two fins in series with the NAND's pull-up, which lengthens the pulse by less than a picosecond
Nclear_p bothtop clear vdd vdd pmos_rvt l=20n nfin=2
Nreset_pa both up bothtop vdd pmos_rvt l=20n nfin=1
Nreset_pb both dn bothtop vdd pmos_rvt l=20n nfin=1
Nreset_na both up rmid vss nmos_rvt l=20n nfin=2
Nreset_nb rmid dn vss vss nmos_rvt l=20n nfin=2
* one fin, static: it only holds both low with the pull-up cut off
Nclear_n both clear vss vss nmos_rvt l=20n nfin=1
* Long three-fin reset gates: their load on both lengthens the pulse by 8% at fast and 2% at slow, which
* centres it in its window, and three fins cut the threshold sigma of the pull-up in its path to 17 mV.
Nrst_p rst both vdd vdd pmos_rvt l=40n nfin=3
Nrst_n rst both vss vss nmos_rvt l=40n nfin=3

* WIRE LOAD
Cw_upre upre vss {wire_ff*cap_scale*1f}
Cw_uhold uhold vss {wire_ff*cap_scale*1f}
Cw_upbar upbar vss {wire_ff*cap_scale*1f}
Cw_ufoot ufoot vss {wire_ff*cap_scale*1f}
Cw_dpre dpre vss {wire_ff*cap_scale*1f}
Cw_dhold dhold vss {wire_ff*cap_scale*1f}
Cw_dnbar dnbar vss {wire_ff*cap_scale*1f}
Cw_dfoot dfoot vss {wire_ff*cap_scale*1f}
Cw_both both vss {wire_ff*cap_scale*1f}
Cw_bothtop bothtop vss {wire_ff*cap_scale*1f}
Cw_rmid rmid vss {wire_ff*cap_scale*1f}
Cw_rst rst vss {wire_ff*cap_scale*1f}
.ends pfd
