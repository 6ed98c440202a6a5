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

* tap 2, as tap 1
Npb1 b1 t1 vdd vdd pmos_lvt l=20n nfin=2
Nnb1 b1 t1 vss vss nmos_lvt l=20n nfin=2
Npb2 b2 b1 vdd vdd pmos_rvt l=20n nfin=2
Nnb2 b2 b1 vss vss nmos_rvt l=20n nfin=2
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

* code decoder, NAND gates and inverters of 1 fin because the codes are static
Npsel0 sel0_b sel0 vdd vdd pmos_lvt l=20n nfin=1
Nnsel0 sel0_b sel0 vss vss nmos_lvt l=20n nfin=1
Npsel1 sel1_b sel1 vdd vdd pmos_lvt l=20n nfin=1
Nnsel1 sel1_b sel1 vss vss nmos_lvt l=20n nfin=1
Np0a en0_b sel1_b vdd vdd pmos_lvt l=20n nfin=1
Np0b en0_b sel0_b vdd vdd pmos_lvt l=20n nfin=1
Nn0a en0_b sel1_b n0 vss nmos_lvt l=20n nfin=1
Nn0b n0 sel0_b vss vss nmos_lvt l=20n nfin=1
Np1a en1_b sel1_b vdd vdd pmos_lvt l=20n nfin=1
Np1b en1_b sel0 vdd vdd pmos_lvt l=20n nfin=1
Nn1a en1_b sel1_b n1 vss nmos_lvt l=20n nfin=1
Nn1b n1 sel0 vss vss nmos_lvt l=20n nfin=1
Np2a en2_b sel1 vdd vdd pmos_lvt l=20n nfin=1
Np2b en2_b sel0_b vdd vdd pmos_lvt l=20n nfin=1
Nn2a en2_b sel1 n2 vss nmos_lvt l=20n nfin=1
Nn2b n2 sel0_b vss vss nmos_lvt l=20n nfin=1
Np3a en3_b sel1 vdd vdd pmos_lvt l=20n nfin=1
Np3b en3_b sel0 vdd vdd pmos_lvt l=20n nfin=1
Nn3a en3_b sel1 n3 vss nmos_lvt l=20n nfin=1
Nn3b n3 sel0 vss vss nmos_lvt l=20n nfin=1
Npen0 en0 en0_b vdd vdd pmos_lvt l=20n nfin=1
Nnen0 en0 en0_b vss vss nmos_lvt l=20n nfin=1
Npen1 en1 en1_b vdd vdd pmos_lvt l=20n nfin=1
Nnen1 en1 en1_b vss vss nmos_lvt l=20n nfin=1
Npen2 en2 en2_b vdd vdd pmos_lvt l=20n nfin=1
Nnen2 en2 en2_b vss vss nmos_lvt l=20n nfin=1
Npen3 en3 en3_b vdd vdd pmos_lvt l=20n nfin=1
Nnen3 en3 en3_b vss vss nmos_lvt l=20n nfin=1

* selector, transmission gates of 2 fins that pass an edge about as fast as a chain inverter
* One level of gates on a shared node keeps the output load on the selected tap alone, so every step is
* one tap.
Nnt0 mux en0 t0 vss nmos_lvt l=20n nfin=2
Npt0 mux en0_b t0 vdd pmos_lvt l=20n nfin=2
Nnt1 mux en1 t1 vss nmos_lvt l=20n nfin=2
Npt1 mux en1_b t1 vdd pmos_lvt l=20n nfin=2
Nnt2 mux en2 t2 vss nmos_lvt l=20n nfin=2
Npt2 mux en2_b t2 vdd pmos_lvt l=20n nfin=2
Nnt3 mux en3 t3 vss nmos_lvt l=20n nfin=2
Npt3 mux en3_b t3 vdd pmos_lvt l=20n nfin=2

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
Cw_n0 n0 vss {0.15f*wire_scale*cap_scale}
Cw_en0_b en0_b vss {0.15f*wire_scale*cap_scale}
Cw_en0 en0 vss {0.15f*wire_scale*cap_scale}
Cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
Cw_en1_b en1_b vss {0.15f*wire_scale*cap_scale}
Cw_en1 en1 vss {0.15f*wire_scale*cap_scale}
Cw_n2 n2 vss {0.15f*wire_scale*cap_scale}
Cw_en2_b en2_b vss {0.15f*wire_scale*cap_scale}
Cw_en2 en2 vss {0.15f*wire_scale*cap_scale}
Cw_n3 n3 vss {0.15f*wire_scale*cap_scale}
Cw_en3_b en3_b vss {0.15f*wire_scale*cap_scale}
Cw_en3 en3 vss {0.15f*wire_scale*cap_scale}
Cw_mux mux vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends tx_launch
