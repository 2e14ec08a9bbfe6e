.subckt div2 vdd vss in rst out

* TAP BUFFER
* one fin a side keeps the load on the ring node light
Ntap_p tap in vdd vdd pmos_lvt l=20n nfin=1
Ntap_n tap in vss vss nmos_lvt l=20n nfin=1
* two fins for the four clock gates of the toggle stage
Nclock_p clock tap vdd vdd pmos_lvt l=20n nfin=2
Nclock_n clock tap vss vss nmos_lvt l=20n nfin=2

* TOGGLE STAGE
* input latch, transparent while clock is low, two fins in the series pull-up
Nlatch_pd pull state vdd vdd pmos_lvt l=20n nfin=2
Nlatch_pc latch clock pull vdd pmos_lvt l=20n nfin=2
* one fin, the latch node only has to fall while clock is high
Nlatch_n latch state vss vss nmos_lvt l=20n nfin=1
* precharged stage, two fins in the series pull-down
Ndynamic_p dynamic clock vdd vdd pmos_lvt l=20n nfin=1
Ndynamic_nd middle latch vss vss nmos_lvt l=20n nfin=2
Ndynamic_nc dynamic clock middle vss nmos_lvt l=20n nfin=2
* output stage, held by the stacked clock device while clock is low
Nstate_p state dynamic vdd vdd pmos_lvt l=20n nfin=1
Nstate_nc state clock foot vss nmos_lvt l=20n nfin=2
Nstate_nd foot dynamic vss vss nmos_lvt l=20n nfin=2

* RESET
* rst discharges the precharged node, so state and out are held high while the ring runs.
* Two fins win over the one-fin precharge device in the clock-low half.
Nreset dynamic rst vss vss nmos_lvt l=20n nfin=2

* OUTPUT DRIVER
* Two inverters keep the load of the counter's 49 clock fins off the state node.
* one fin a side on the state node
Ndrive_p drive state vdd vdd pmos_lvt l=20n nfin=1
Ndrive_n drive state vss vss nmos_lvt l=20n nfin=1
* four fins for the counter's clock
Nout_p out drive vdd vdd pmos_lvt l=20n nfin=4
Nout_n out drive vss vss nmos_lvt l=20n nfin=4

* WIRE LOADS
Cw_tap tap vss {wire_ff*cap_scale*1f}
Cw_clock clock vss {wire_ff*cap_scale*1f}
Cw_pull pull vss {wire_ff*cap_scale*1f}
Cw_latch latch vss {wire_ff*cap_scale*1f}
Cw_dynamic dynamic vss {wire_ff*cap_scale*1f}
Cw_middle middle vss {wire_ff*cap_scale*1f}
Cw_state state vss {wire_ff*cap_scale*1f}
Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_drive drive vss {wire_ff*cap_scale*1f}
.ends div2
