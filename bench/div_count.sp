* anktune dividers counting from reset
* By hand: run ngspice -b on this deck in a signoff sim corner folder, whose header.spice and cells.spice it includes
.include header.spice
.include cells.spice

* SETTINGS
.param frequency = 6.5e9
.param ratio = 3
.param periods = 8
.param step = 2e-12
.param reset_cycles = 4
* fdiv first rises 21 to 28 input cycles after release (tt run), within start_cycles. A period that does
* not fit before the stop counts as wrong.
.param start_cycles = 32
.param end_cycles = 4

.param period = {1/frequency}
.param modulus = {2*(10 + ratio)}
.param release = {reset_cycles*period}
.param window = {release + start_cycles*period}
.param stop_time = {window + (modulus*periods + end_cycles)*period}
.param ratio0 = {ratio - 2*floor(ratio/2)}
.param ratio1 = {floor(ratio/2)}
.csparam step = {step}
.csparam release = {release}
.csparam window = {window}
.csparam stop_time = {stop_time}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdivmod vdd_divmod 0 {vdd}
Vss vss 0 0

* INPUT CLOCK
* In the loop div2 hangs on the ring's node p2. The bench writes here the shape of p2 from a ring run at the
* corner, repeated at the count frequency with its rising mid-rail crossing at time zero. That run carries
* div2 on p2, so its node voltage holds div2's own load and is driven without a further source resistance.
* By hand the deck runs on a sine.
* RING NODE
Vclock in 0 sin({vdd/2} {vdd/2} {frequency})
* END RING NODE

* RESET AND RATIO
Vreset reset_source 0 pwl(0 0 {release} 0 {release + 20p} {vdd})
Nreset_n rst reset_source vss vss nmos_rvt l=20n nfin=3
Nreset_p rst reset_source vdd vdd pmos_rvt l=20n nfin=3
Vratio0 ratio0_source 0 {ratio0 ? vdd : 0}
Rratio0 ratio0_source ratio0 2k
Vratio1 ratio1_source 0 {ratio1 ? vdd : 0}
Rratio1 ratio1_source ratio1 2k

* DIVIDERS
Xdiv2 vdd vss in rst half div2
Xdivmod vdd_divmod vss half rst ratio0 ratio1 fdiv divmod

* LOADS
* The PFD is held idle and the BBPD's clock low, so both load fdiv with their input devices alone.
Rref ref vss 2k
Rpfd_rst pfd_rst vdd 2k
Xpfd vdd vss ref fdiv up upb dn dnb pfd_rst pfd
Xbbpd vdd vss ref fdiv late bbpd

* WIRE LOADS
Cw_in in vss {wire_ff*cap_scale*1f}
Cw_half half vss {wire_ff*cap_scale*1f}
Cw_fdiv fdiv vss {wire_ff*cap_scale*1f}
Cw_rst rst vss {wire_ff*cap_scale*1f}
Cw_ratio0 ratio0 vss {wire_ff*cap_scale*1f}
Cw_ratio1 ratio1 vss {wire_ff*cap_scale*1f}
Cw_ref ref vss {wire_ff*cap_scale*1f}
Cw_pfd_rst pfd_rst vss {wire_ff*cap_scale*1f}
Cw_up up vss {wire_ff*cap_scale*1f}
Cw_upb upb vss {wire_ff*cap_scale*1f}
Cw_dn dn vss {wire_ff*cap_scale*1f}
Cw_dnb dnb vss {wire_ff*cap_scale*1f}
Cw_late late vss {wire_ff*cap_scale*1f}

* The operating point of the counter fails at -40 C (gmin and source stepping end in NaN), so the run
* starts from zero without one. The reset sets every stage in its first few cycles.
.options method=trap
.control
set wave = div_count.txt
tran $&step $&stop_time uic
let idivmod = -i(vdivmod)
meas tran divmod_current avg idivmod from=$&window to=$&stop_time
echo release = $&release
set wr_singlescale
set wr_vecnames
wrdata $wave v(in) v(half) v(fdiv)
echo anktune_deck_complete
.endc

.end
