.subckt var_unit node ctl fins=8
* PMOS with source, drain and its own n-well on ctl. With ctl at vdd the channel inverts over most of
* the node swing, so an asserted bit adds capacitance and slows the ring.
* eight fins make the integral unit, near 0.08% of the frequency, and the fine bank passes its own size
Nvar ctl node ctl ctl pmos_rvt l=20n nfin={fins}
.ends var_unit
