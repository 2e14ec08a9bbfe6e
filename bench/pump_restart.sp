* anktune pump restart after pump_en
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice

* SETTINGS
* pump_en rises at enable_at, and the run goes on until both sources have long settled
.param code = 8
.param enable_at = 2e-9
.param run_after = 150e-9
.param edge = 20e-12
.csparam stop_time = {enable_at + run_after}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* IDLE SWITCH DRIVE
Rup up vss 2k
Rupb upb vdd 2k
Rdn dn vss 2k
Rdnb dnb vdd 2k

* CODES
* pins at the rails through 2 kOhm, as the logic's bridges drive them
.param icp0_bit = {code - 2*floor(code/2)}
.param icp1_bit = {floor(code/2) - 2*floor(code/4)}
.param icp2_bit = {floor(code/4) - 2*floor(code/8)}
.param icp3_bit = {floor(code/8) - 2*floor(code/16)}
Vicp0 icp0_source 0 {icp0_bit ? vdd : 0}
Rcode_icp0 icp0_source icp0 2k
Vicp1 icp1_source 0 {icp1_bit ? vdd : 0}
Rcode_icp1 icp1_source icp1 2k
Vicp2 icp2_source 0 {icp2_bit ? vdd : 0}
Rcode_icp2 icp2_source icp2 2k
Vicp3 icp3_source 0 {icp3_bit ? vdd : 0}
Rcode_icp3 icp3_source icp3 2k
Rcode_pump_cal pump_cal vss 2k
Vpump_en pump_en_source 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd})
Rcode_pump_en pump_en_source pump_en 2k

* BLOCKS
Xbias vdd vss vcm ibias vstn bias
Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4
Vstarve_load vstn_load 0 0.35
Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump
Vprop vprop 0 0.35

* WIRE LOADS
Cw_up up vss {wire_ff*cap_scale*1f}
Cw_upb upb vss {wire_ff*cap_scale*1f}
Cw_dn dn vss {wire_ff*cap_scale*1f}
Cw_dnb dnb vss {wire_ff*cap_scale*1f}
Cw_vcm vcm vss {wire_ff*cap_scale*1f}
Cw_ibias ibias vss {wire_ff*cap_scale*1f}
Cw_vstn vstn vss {wire_ff*cap_scale*1f}
Cw_icp0 icp0 vss {wire_ff*cap_scale*1f}
Cw_icp1 icp1 vss {wire_ff*cap_scale*1f}
Cw_icp2 icp2 vss {wire_ff*cap_scale*1f}
Cw_icp3 icp3 vss {wire_ff*cap_scale*1f}
Cw_pump_en pump_en vss {wire_ff*cap_scale*1f}
Cw_pump_en_source pump_en_source vss {wire_ff*cap_scale*1f}
Cw_pump_cal pump_cal vss {wire_ff*cap_scale*1f}

* BIAS START
* END BIAS START

.options method=trap xmu=0.45 rshunt=1e10
.control
set wave = pump_restart.txt
save v(pump_en) @n.xpump.nup_src[ids] @n.xpump.ndn_src[ids]
tran 5p $&stop_time 0 5p
let iup = abs(@n.xpump.nup_src[ids])
let idn = abs(@n.xpump.ndn_src[ids])
set wr_singlescale
set wr_vecnames
wrdata $wave v(pump_en) iup idn
echo anktune_deck_complete
.endc

.end
