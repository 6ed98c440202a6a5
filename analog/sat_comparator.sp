* Saturation comparator
.subckt sat_comparator mean peak_ref sat vdd vss bias

* tail, stacked for 2.5 uA
Ntail1 tail bias t1 vss nmos_lvt l=20n nfin=1
Ntail2 t1 bias t2 vss nmos_lvt l=20n nfin=1
Ntail3 t2 bias t3 vss nmos_lvt l=20n nfin=1
Ntail4 t3 bias vss vss nmos_lvt l=20n nfin=1

* input pair
Nin_mean left mean tail vss nmos_lvt l=20n nfin=8
Nin_ref right peak_ref tail vss nmos_lvt l=20n nfin=8

* diode loads, equal cross pair
* Keep the cross devices equal to the diodes, for the highest gain with one DC solution. A larger
* cross device adds hysteresis but makes the operating point bistable, and .op then fails at ff.
Ndiode_left left left vdd vdd pmos_lvt l=20n nfin=5
Ndiode_right right right vdd vdd pmos_lvt l=20n nfin=5
Ncross_left left right vdd vdd pmos_lvt l=20n nfin=5
Ncross_right right left vdd vdd pmos_lvt l=20n nfin=5

* output stage, 2 to 1 mirror
Nout_p stage left vdd vdd pmos_lvt l=20n nfin=10
Nsink1 stage bias s1 vss nmos_lvt l=20n nfin=1
Nsink2 s1 bias s2 vss nmos_lvt l=20n nfin=1
Nsink3 s2 bias s3 vss nmos_lvt l=20n nfin=1
Nsink4 s3 bias vss vss nmos_lvt l=20n nfin=1

* output buffer
Ninv1_p stage_b stage vdd vdd pmos_lvt l=20n nfin=1
Ninv1_n stage_b stage vss vss nmos_lvt l=20n nfin=1
Ninv2_p sat stage_b vdd vdd pmos_lvt l=20n nfin=2
Ninv2_n sat stage_b vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_left left vss {0.15f*wire_scale*cap_scale}
Cw_right right vss {0.15f*wire_scale*cap_scale}
Cw_stage stage vss {0.15f*wire_scale*cap_scale}
Cw_stage_b stage_b vss {0.15f*wire_scale*cap_scale}
Cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
Cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
Cw_t3 t3 vss {0.15f*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
Cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
.ends sat_comparator
