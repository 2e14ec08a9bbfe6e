* anktune drain current noise of one ring-stage device at the middle of an edge
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice

* OPERATING POINT
* One stage with its output held at mid-rail and its input at the rail that turns the edge's devices fully
* on: vdd for a falling output, 0 for a rising one. vstn is held at the bias cell's level, and the coarse
* code's legs are on, their footers at vstn as the ring's bias switches pass it.
.param vstn_level = 0.45
.param input_high = 1
.param coarse = 7
.param bit0 = {coarse - 2*floor(coarse/2)}
.param bit1 = {floor(coarse/2) - 2*floor(coarse/4)}
.param bit2 = {floor(coarse/4) - 2*floor(coarse/8)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STAGE
Vstn vstn 0 {vstn_level}
Vin in 0 {input_high*vdd}
Vout out 0 {vdd/2}
Vcoarse0 coarse0_b 0 {(1 - bit0)*vdd}
Vcoarse1 coarse1_b 0 {(1 - bit1)*vdd}
Vcoarse2 coarse2_b 0 {(1 - bit2)*vdd}
Vleg0 leg0_bias 0 {bit0*vstn_level}
Vleg1 leg1_bias 0 {bit1*vstn_level}
Vleg2 leg2_bias 0 {bit2*vstn_level}
Xstage vdd vss vstn in out coarse0_b coarse1_b coarse2_b leg0_bias leg1_bias leg2_bias ring_stage

* PROBE
Nprobe probe_drain probe_gate probe_source probe_body nmos_rvt l=20n nfin=88
* END PROBE

* PROBE TERMINALS
* The copy of the device stands alone, each terminal held at the level that its original has in the stage,
* so that .noise reads its own drain current noise, across a noiseless sense resistor of 1 mOhm
Rsense probe_drain drain_hold 1m noisy=0
Vprobe_drain drain_hold 0 0
Vprobe_gate probe_gate 0 0 ac 1
Vprobe_source probe_source 0 0
Vprobe_body probe_body 0 0

.control
op
* LEVELS
let drain_level = v(xstage.foot)
let gate_level = v(vstn)
let source_level = v(vss)
let body_level = v(vss)
let stage_gm = @n.xstage.nfoot[gm]
let stage_ids = @n.xstage.nfoot[ids]
* END LEVELS
print drain_level gate_level source_level body_level stage_gm stage_ids
alter vprobe_drain dc = drain_level
alter vprobe_gate dc = gate_level
alter vprobe_source dc = source_level
alter vprobe_body dc = body_level

op
let probe_gm = @nprobe[gm]
let probe_gds = @nprobe[gds]
let probe_ids = @nprobe[ids]
print probe_gm probe_gds probe_ids

* the spectrum is the plot before the integrated noise
noise v(probe_drain) vprobe_gate dec 10 1e4 1e9 1
setplot previous
set filetype = ascii
set raw_file = device_noise.raw
write $raw_file
echo anktune_deck_complete
.endc
.end
