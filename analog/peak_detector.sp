* Peak detector
.subckt peak_detector in_p in_n peak_p peak_n mean peak_ref vdd vss bias size=1

* sizes by tap, tap 1 for matching
* Keep taps 2 to 4 small. At the 40 uA tail a larger follower runs in weak inversion and a larger
* steering pair lifts its source above the held peak, and either one lifts a held node at a small swing.
.param follower_fins={size < 1.5 ? 1280 : (size < 2.5 ? 64 : 128)}
.param steer_fins={size < 1.5 ? 256 : (size < 2.5 ? 16 : 32)}

* peak followers and steering pair
Nfollow_p vdd in_p high_p vss nmos_lvt l=20n nfin={follower_fins}
Nfollow_n vdd in_n high_n vss nmos_lvt l=20n nfin={follower_fins}
Nsteer_p high_p in_p steer vss nmos_lvt l=20n nfin={steer_fins}
Nsteer_n high_n in_n steer vss nmos_lvt l=20n nfin={steer_fins}
Ntail steer bias vss vss nmos_lvt l=20n nfin=4

* PMOS tail bias, 10 uA
Nmirror_n pbias bias vss vss nmos_lvt l=20n nfin=1
Nmirror_p pbias pbias vdd vdd pmos_lvt l=20n nfin=1

* valley followers, slvt for headroom
Nvalley_p vss in_p low_p vdd pmos_slvt l=20n nfin={follower_fins}
Nvalley_n vss in_n low_n vdd pmos_slvt l=20n nfin={follower_fins}
Nvsteer_p low_p in_p vsteer vdd pmos_slvt l=20n nfin={steer_fins}
Nvsteer_n low_n in_n vsteer vdd pmos_slvt l=20n nfin={steer_fins}
Nvtail vsteer pbias vdd vdd pmos_lvt l=20n nfin=4

* hold capacitors, sized for low sag
* Give tap 1 750 fF, because at its small swing a nearly fixed leakage current moves the held side.
.param hold_cap={size < 1.5 ? 750f : 300f}
Chigh_p high_p vss {hold_cap*cap_scale}
Chigh_n high_n vss {hold_cap*cap_scale}
Clow_p low_p vss {hold_cap*cap_scale}
Clow_n low_n vss {hold_cap*cap_scale}

* outputs, (peak + valley)/2 a side
Rout_hp high_p peak_p {500k*res_scale}
Rout_lp low_p peak_p {500k*res_scale}
Rout_hn high_n peak_n {500k*res_scale}
Rout_ln low_n peak_n {500k*res_scale}

* saturation mean, peaks weighted 3 to 1
* Keep these in megohms to limit the drift of the hold capacitors.
Rmean_hp high_p mean {8meg/3*res_scale}
Rmean_hn high_n mean {8meg/3*res_scale}
Rmean_lp low_p mean {8meg*res_scale}
Rmean_ln low_n mean {8meg*res_scale}

* saturation threshold replicas at the followers' current density, mixed 3 to 1 like the mean
* The NMOS gate sits 60 mV and the PMOS gate 300 mV below vdd, a fully switched stage's high and low.
Rthreshold vdd ref_gate {24k*res_scale}
Nreplica ref_gate ref_gate ref_high vss nmos_lvt l=20n nfin={follower_fins/16}
Nreplica_tail1 ref_high bias rt1 vss nmos_lvt l=20n nfin=1
Nreplica_tail2 rt1 bias rt2 vss nmos_lvt l=20n nfin=1
Nreplica_tail3 rt2 bias rt3 vss nmos_lvt l=20n nfin=1
Nreplica_tail4 rt3 bias vss vss nmos_lvt l=20n nfin=1
Rvthreshold vdd vref_gate {120k*res_scale}
Nvgate_sink1 vref_gate bias vs1 vss nmos_lvt l=20n nfin=1
Nvgate_sink2 vs1 bias vs2 vss nmos_lvt l=20n nfin=1
Nvgate_sink3 vs2 bias vs3 vss nmos_lvt l=20n nfin=1
Nvgate_sink4 vs3 bias vss vss nmos_lvt l=20n nfin=1
Nvreplica vss vref_gate ref_low vdd pmos_slvt l=20n nfin={follower_fins/16}
Nvreplica_source ref_low pbias vp1 vdd pmos_lvt l=20n nfin=1
Nvreplica_source2 vp1 pbias vp2 vdd pmos_lvt l=20n nfin=1
Nvreplica_source3 vp2 pbias vp3 vdd pmos_lvt l=20n nfin=1
Nvreplica_source4 vp3 pbias vdd vdd pmos_lvt l=20n nfin=1
Rref_high ref_high peak_ref {1meg*res_scale}
Rref_low ref_low peak_ref {3meg*res_scale}

* wire loads
Cw_steer steer vss {0.15f*wire_scale*cap_scale}
Cw_vsteer vsteer vss {0.15f*wire_scale*cap_scale}
Cw_pbias pbias vss {0.15f*wire_scale*cap_scale}
Cw_ref_gate ref_gate vss {0.15f*wire_scale*cap_scale}
Cw_vref_gate vref_gate vss {0.15f*wire_scale*cap_scale}
Cw_ref_high ref_high vss {0.15f*wire_scale*cap_scale}
Cw_ref_low ref_low vss {0.15f*wire_scale*cap_scale}
Cw_rt1 rt1 vss {0.15f*wire_scale*cap_scale}
Cw_rt2 rt2 vss {0.15f*wire_scale*cap_scale}
Cw_rt3 rt3 vss {0.15f*wire_scale*cap_scale}
Cw_vs1 vs1 vss {0.15f*wire_scale*cap_scale}
Cw_vs2 vs2 vss {0.15f*wire_scale*cap_scale}
Cw_vs3 vs3 vss {0.15f*wire_scale*cap_scale}
Cw_vp1 vp1 vss {0.15f*wire_scale*cap_scale}
Cw_vp2 vp2 vss {0.15f*wire_scale*cap_scale}
Cw_vp3 vp3 vss {0.15f*wire_scale*cap_scale}
.ends peak_detector
