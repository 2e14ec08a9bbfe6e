.subckt charge_pump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop

* TRIM DAC
* 10 uA from the bias cell sets 2.5 uA a fin
Nref ibias ibias vss vss nmos_rvt l=40n nfin=4
* base of six units, then binary bits; six rather than seven leaves room for the compression
* at the top code and still spans 3:1
Nbase pbias ibias vss vss nmos_rvt l=40n nfin=6
Nbit0 bit0 ibias vss vss nmos_rvt l=40n nfin=1
Nbit1 bit1 ibias vss vss nmos_rvt l=40n nfin=2
Nbit2 bit2 ibias vss vss nmos_rvt l=40n nfin=4
Nbit3 bit3 ibias vss vss nmos_rvt l=40n nfin=8
* switches sized with their bits, so each drops the same few millivolts
Nsw0 pbias icp0 bit0 vss nmos_lvt l=20n nfin=1
Nsw1 pbias icp1 bit1 vss nmos_lvt l=20n nfin=2
Nsw2 pbias icp2 bit2 vss nmos_lvt l=20n nfin=4
Nsw3 pbias icp3 bit3 vss nmos_lvt l=20n nfin=8
* LVT keeps pbias high, so the DAC drains sit near the diode's own level;
* 21 fins against the source's 48 put code 7 near 70 uA
Npbias pbias pbias vdd vdd pmos_lvt l=40n nfin=21
Cpbias pbias vdd {100f*cap_scale}

* SOURCES
* 48 fins keep the up source's saturation voltage low at vprop 0.55 V and the top code
Nup_src psource pbias vdd vdd pmos_lvt l=40n nfin=48
* the amplifier sets nbias so that down matches up at the vprop level
* RVT puts nbias where both amplifier halves have headroom at the ends of vprop;
* 48 fins keep it near saturation at vprop 0.15 V
Ndn_src nsource nbias vss vss nmos_rvt l=40n nfin=48
Cnbias nbias vss {1p*cap_scale}

* STEERING SWITCHES
* both sources run all the time; an idle source is steered into dump, held at vprop.
* SLVT with 16 fins (12 for the stronger nmos) keeps the drop small at the top trim code
Nup_out vprop upb psource vdd pmos_slvt l=20n nfin=16
Nup_dump dump up psource vdd pmos_slvt l=20n nfin=16
Ndn_out vprop dn nsource vss nmos_slvt l=20n nfin=12
Ndn_dump dump dnb nsource vss nmos_slvt l=20n nfin=12
* small on purpose: a larger dump capacitance brings its pole down onto the loop's crossover
Cdump dump vss {50f*cap_scale}

* DUMP AMPLIFIER
* complementary RVT pairs cover vprop from 0.15 to 0.55 V, with SLVT loads for drain headroom;
* both outputs sum on nbias. Eight-fin pairs and four-fin loads keep the offset small, because
* any offset of dump from vprop turns into switching charge on vprop
* four fins, 10 uA: enough current in each pair to keep its output in saturation
Nota_tail ntail ibias vss vss nmos_rvt l=40n nfin=4
Nota_nd nload dump ntail vss nmos_rvt l=60n nfin=8
Nota_np nbias vprop ntail vss nmos_rvt l=60n nfin=8
Nota_pd nload nload vdd vdd pmos_slvt l=60n nfin=4
Nota_po nbias nload vdd vdd pmos_slvt l=60n nfin=4
* eight fins: the pmos pair alone holds the loop at vprop 0.15 V and needs the gain
Nota_ptail ptail pbias vdd vdd pmos_lvt l=40n nfin=8
Nota_pdump pload dump ptail vdd pmos_rvt l=60n nfin=8
Nota_pprop nbias vprop ptail vdd pmos_rvt l=60n nfin=8
Nota_nld pload pload vss vss nmos_slvt l=60n nfin=4
Nota_nlo nbias pload vss vss nmos_slvt l=60n nfin=4

* ENABLE
Noff_p pump_off pump_en vdd vdd pmos_rvt l=20n nfin=1
Noff_n pump_off pump_en vss vss nmos_rvt l=20n nfin=1
Noff_ref ibias pump_off vss vss nmos_rvt l=20n nfin=1
Noff_pbias pbias pump_en vdd vdd pmos_rvt l=20n nfin=2
Noff_nbias nbias pump_off vss vss nmos_rvt l=20n nfin=1

* CALIBRATION CURRENT
* one fin of the DAC, mirrored 1:1: about 85 mV on vprop through R at every corner, six to seven
* integral codes, which gain trim can read to a few percent
Ncal_src calsrc ibias vss vss nmos_rvt l=40n nfin=1
Ncal_sw calgate pump_cal calsrc vss nmos_lvt l=20n nfin=1
Ncal_diode calgate calgate vdd vdd pmos_rvt l=40n nfin=4
* four fins as the diode; at vprop 0.45 V it still has 0.2 V across it at the slow corner
Ncal_out vprop calgate vdd vdd pmos_rvt l=40n nfin=4
* holds the output device off, so no leakage reaches vprop
Ncal_off calgate pump_cal vdd vdd pmos_rvt l=20n nfin=1

* LOOP FILTER
Rprop vprop vcm {34k*res_scale}
C2 vprop vss {100f*cap_scale}

* WIRE LOAD
Cw_nref ibias vss {wire_ff*cap_scale*1f}
Cw_pbias pbias vss {wire_ff*cap_scale*1f}
Cw_bit0 bit0 vss {wire_ff*cap_scale*1f}
Cw_bit1 bit1 vss {wire_ff*cap_scale*1f}
Cw_bit2 bit2 vss {wire_ff*cap_scale*1f}
Cw_bit3 bit3 vss {wire_ff*cap_scale*1f}
Cw_psource psource vss {wire_ff*cap_scale*1f}
Cw_nsource nsource vss {wire_ff*cap_scale*1f}
Cw_nbias nbias vss {wire_ff*cap_scale*1f}
Cw_dump dump vss {wire_ff*cap_scale*1f}
Cw_ntail ntail vss {wire_ff*cap_scale*1f}
Cw_nload nload vss {wire_ff*cap_scale*1f}
Cw_ptail ptail vss {wire_ff*cap_scale*1f}
Cw_pload pload vss {wire_ff*cap_scale*1f}
Cw_pump_off pump_off vss {wire_ff*cap_scale*1f}
Cw_calsrc calsrc vss {wire_ff*cap_scale*1f}
Cw_calgate calgate vss {wire_ff*cap_scale*1f}
.ends charge_pump
