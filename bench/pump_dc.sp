* anktune pump currents with vprop forced
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice
.include pump_drivers.sp

* SCHEDULE
* At each vprop level the pump idles with both sources steered into dump, then both are switched to vprop
* (the net current is up minus down), then up alone (the up current). The sixth level is the bias cell's own
* vcm, where vprop rests in lock. The trim scan then holds up on at
* vcm and steps the code every code_step. The last part idles at the loop code with pump_cal low and then
* high, 5 ns each.
.param edge = 20e-12
.param settle = 20e-9
.param both = 1e-9
.param alone = 3e-9
.param code_step = 3e-9
.param loop_code = 8
.param level1 = 0.15
.param level2 = 0.25
.param level3 = 0.35
.param level4 = 0.45
.param level5 = 0.55
.param level6 = 0.35
.param scan_level = 0.35

.param cycle = {settle + both + alone + edge}
.param trim = {6*cycle + 1n}
.param calibrate = {trim + 16*code_step}
.param stop_time = {calibrate + 10n}
.csparam trim_start = {trim}
.csparam calibrate_start = {calibrate}
.csparam stop_time = {stop_time}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* SWITCH DRIVE
* up and down go on together at each level and down drops out after both; up is on again through the scan
Vup_levels up_levels 0 pulse(0 {vdd} {settle} {edge} {edge} {both + alone - edge} {cycle} 6)
Vup_scan up_pulse up_levels pulse(0 {vdd} {trim} {edge} {edge} {16*code_step - edge} {stop_time} 1)
Rup_source up_pulse up_source 2k
Vdn dn_pulse 0 pulse(0 {vdd} {settle} {edge} {edge} {both - edge} {cycle} 6)
Rdn_source dn_pulse dn_source 2k
Xup_first vdd vss up_source up_mid pump_driver
Xup_second vdd vss up_mid up pump_driver
Xupb vdd vss up upb pump_driver
Xdn_first vdd vss dn_source dn_mid pump_driver
Xdn_second vdd vss dn_mid dn pump_driver
Xdnb vdd vss dn dnb pump_driver

* CODES
* Each code pin is the loop code's bit, dropped to zero for the scan, in series with the scan's binary count
.param hold0 = {loop_code - 2*floor(loop_code/2)}
.param hold1 = {floor(loop_code/2) - 2*floor(loop_code/4)}
.param hold2 = {floor(loop_code/4) - 2*floor(loop_code/8)}
.param hold3 = {floor(loop_code/8) - 2*floor(loop_code/16)}
Vicp0_hold icp0_hold 0 pulse({hold0*vdd} 0 {trim} {edge} {edge} {16*code_step - edge} {stop_time} 1)
Vicp0_scan icp0_source icp0_hold pulse(0 {vdd} {trim + code_step} {edge} {edge} {code_step - edge} {2*code_step} 8)
Rcode_icp0 icp0_source icp0 2k
Vicp1_hold icp1_hold 0 pulse({hold1*vdd} 0 {trim} {edge} {edge} {16*code_step - edge} {stop_time} 1)
Vicp1_scan icp1_source icp1_hold pulse(0 {vdd} {trim + 2*code_step} {edge} {edge} {2*code_step - edge} {4*code_step} 4)
Rcode_icp1 icp1_source icp1 2k
Vicp2_hold icp2_hold 0 pulse({hold2*vdd} 0 {trim} {edge} {edge} {16*code_step - edge} {stop_time} 1)
Vicp2_scan icp2_source icp2_hold pulse(0 {vdd} {trim + 4*code_step} {edge} {edge} {4*code_step - edge} {8*code_step} 2)
Rcode_icp2 icp2_source icp2 2k
Vicp3_hold icp3_hold 0 pulse({hold3*vdd} 0 {trim} {edge} {edge} {16*code_step - edge} {stop_time} 1)
Vicp3_scan icp3_source icp3_hold pulse(0 {vdd} {trim + 8*code_step} {edge} {edge} {8*code_step - edge} {16*code_step} 1)
Rcode_icp3 icp3_source icp3 2k
Rcode_pump_en pump_en vdd 2k
Vpump_cal pump_cal_source 0 pwl(0 0 {calibrate + 5n} 0 {calibrate + 5n + edge} {vdd})
Rcode_pump_cal pump_cal_source pump_cal 2k

* BLOCKS
Xbias vdd vss vcm ibias vstn bias
Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4
Vstarve_load vstn_load 0 0.35
Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump
* each level is reached 1 ns into its idle span, and the scan level half a nanosecond before the scan
Vprop vprop 0 pwl(0 {level1} 1n {level1}
+ {cycle} {level1} {cycle + 1n} {level2}
+ {2*cycle} {level2} {2*cycle + 1n} {level3}
+ {3*cycle} {level3} {3*cycle + 1n} {level4}
+ {4*cycle} {level4} {4*cycle + 1n} {level5}
+ {5*cycle} {level5} {5*cycle + 1n} {level6}
+ {6*cycle} {level6} {trim - 0.5n} {scan_level})

* WIRE LOADS
Cw_up_source up_source vss {wire_ff*cap_scale*1f}
Cw_up_mid up_mid vss {wire_ff*cap_scale*1f}
Cw_up up vss {wire_ff*cap_scale*1f}
Cw_upb upb vss {wire_ff*cap_scale*1f}
Cw_dn_source dn_source vss {wire_ff*cap_scale*1f}
Cw_dn_mid dn_mid vss {wire_ff*cap_scale*1f}
Cw_dn dn vss {wire_ff*cap_scale*1f}
Cw_dnb dnb vss {wire_ff*cap_scale*1f}
Cw_vcm vcm vss {wire_ff*cap_scale*1f}
Cw_ibias ibias vss {wire_ff*cap_scale*1f}
Cw_vstn vstn vss {wire_ff*cap_scale*1f}
Cw_icp0 icp0 vss {wire_ff*cap_scale*1f}
Cw_icp1 icp1 vss {wire_ff*cap_scale*1f}
Cw_icp2 icp2 vss {wire_ff*cap_scale*1f}
Cw_icp3 icp3 vss {wire_ff*cap_scale*1f}
Cw_icp0_source icp0_source vss {wire_ff*cap_scale*1f}
Cw_icp1_source icp1_source vss {wire_ff*cap_scale*1f}
Cw_icp2_source icp2_source vss {wire_ff*cap_scale*1f}
Cw_icp3_source icp3_source vss {wire_ff*cap_scale*1f}
Cw_pump_en pump_en vss {wire_ff*cap_scale*1f}
Cw_pump_cal pump_cal vss {wire_ff*cap_scale*1f}
Cw_pump_cal_source pump_cal_source vss {wire_ff*cap_scale*1f}

* BIAS START
* END BIAS START

.options method=trap xmu=0.45 rshunt=1e10
.control
set wave = pump_dc.txt
tran 1p $&stop_time 0 5p
let iprop = i(vprop)
echo trim_start = $&trim_start
echo calibrate_start = $&calibrate_start
set wr_singlescale
set wr_vecnames
wrdata $wave iprop v(vcm)
echo anktune_deck_complete
.endc

.end
