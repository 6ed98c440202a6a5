* Transmit launch delay
.subckt tx_launch in out sel1 sel0 vdd vss

* input inverter, a light load for the data source
Npin t0 in vdd vdd pmos_lvt l=20n nfin=2
Nnin t0 in vss vss nmos_lvt l=20n nfin=2

* tap 1, four inverters of 2 fins
* The second inverter is rvt, which adds about 1 ps and trims the tap to 15.6 ps at tt.
Npa1 a1 t0 vdd vdd pmos_lvt l=20n nfin=2
Nna1 a1 t0 vss vss nmos_lvt l=20n nfin=2
Npa2 a2 a1 vdd vdd pmos_rvt l=20n nfin=2
Nna2 a2 a1 vss vss nmos_rvt l=20n nfin=2
Npa3 a3 a2 vdd vdd pmos_lvt l=20n nfin=2
Nna3 a3 a2 vss vss nmos_lvt l=20n nfin=2
Npa4 t1 a3 vdd vdd pmos_lvt l=20n nfin=2
Nna4 t1 a3 vss vss nmos_lvt l=20n nfin=2

* tap 2, all lvt
Npb1 b1 t1 vdd vdd pmos_lvt l=20n nfin=2
Nnb1 b1 t1 vss vss nmos_lvt l=20n nfin=2
Npb2 b2 b1 vdd vdd pmos_lvt l=20n nfin=2
Nnb2 b2 b1 vss vss nmos_lvt l=20n nfin=2
Npb3 b3 b2 vdd vdd pmos_lvt l=20n nfin=2
Nnb3 b3 b2 vss vss nmos_lvt l=20n nfin=2
Npb4 t2 b3 vdd vdd pmos_lvt l=20n nfin=2
Nnb4 t2 b3 vss vss nmos_lvt l=20n nfin=2

* tap 3, as tap 1
Npc1 c1 t2 vdd vdd pmos_lvt l=20n nfin=2
Nnc1 c1 t2 vss vss nmos_lvt l=20n nfin=2
Npc2 c2 c1 vdd vdd pmos_rvt l=20n nfin=2
Nnc2 c2 c1 vss vss nmos_rvt l=20n nfin=2
Npc3 c3 c2 vdd vdd pmos_lvt l=20n nfin=2
Nnc3 c3 c2 vss vss nmos_lvt l=20n nfin=2
Npc4 t3 c3 vdd vdd pmos_lvt l=20n nfin=2
Nnc4 t3 c3 vss vss nmos_lvt l=20n nfin=2

* dummy on the last tap, so every tap carries the same load
Npdummy dummy t3 vdd vdd pmos_lvt l=20n nfin=2
Nndummy dummy t3 vss vss nmos_lvt l=20n nfin=2

* select complements
Npsel0 sel0_b sel0 vdd vdd pmos_lvt l=20n nfin=1
Nnsel0 sel0_b sel0 vss vss nmos_lvt l=20n nfin=1
Npsel1 sel1_b sel1 vdd vdd pmos_lvt l=20n nfin=1
Nnsel1 sel1_b sel1 vss vss nmos_lvt l=20n nfin=1

* selector tree
Xfirst t0 t1 pair0 sel0 sel0_b vdd vss launch_select
Xsecond t2 t3 pair1 sel0 sel0_b vdd vss launch_select
Xlast pair0 pair1 mux sel1 sel1_b vdd vss launch_select

* output inverter, restores the polarity and drives the pre-driver's 7 gate fins
Npout out mux vdd vdd pmos_lvt l=20n nfin=4
Nnout out mux vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw_t0 t0 vss {0.15f*wire_scale*cap_scale}
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
Cw_a3 a3 vss {0.15f*wire_scale*cap_scale}
Cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
Cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
Cw_b2 b2 vss {0.15f*wire_scale*cap_scale}
Cw_b3 b3 vss {0.15f*wire_scale*cap_scale}
Cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
Cw_c1 c1 vss {0.15f*wire_scale*cap_scale}
Cw_c2 c2 vss {0.15f*wire_scale*cap_scale}
Cw_c3 c3 vss {0.15f*wire_scale*cap_scale}
Cw_t3 t3 vss {0.15f*wire_scale*cap_scale}
Cw_dummy dummy vss {0.15f*wire_scale*cap_scale}
Cw_sel0_b sel0_b vss {0.15f*wire_scale*cap_scale}
Cw_sel1_b sel1_b vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends tx_launch

* two-way transmission gate
.subckt launch_select low high out select select_b vdd vss
Nnlow low select_b out vss nmos_lvt l=20n nfin=2
Nplow low select out vdd pmos_lvt l=20n nfin=2
Nnhigh high select out vss nmos_lvt l=20n nfin=2
Nphigh high select_b out vdd pmos_lvt l=20n nfin=2
Cw out vss {0.15f*wire_scale*cap_scale}
.ends launch_select
