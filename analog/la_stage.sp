* Limiting amplifier stage
.subckt la_stage in_p in_n out_p out_n vdd vss bias size=1 scale=1

* sizes by position
* Keep stage 1 wide for matching, because only the input stage's gain divides its offset at the pad.
.param pair_fins={size==1 ? 704 : size==2 ? 176 : 88}
.param tail_fins={size==1 ? 150 : size==2 ? 90 : 60}
.param load_ohms={size==1 ? 200 : size==2 ? 333 : 500}

* loads, 0.3 V a side
Rload_p vdd out_p {load_ohms*res_scale/scale}
Rload_n vdd out_n {load_ohms*res_scale/scale}

* input pair, slvt for tail headroom
Nin_p out_n in_p src vss nmos_slvt l=20n nfin={pair_fins*scale}
Nin_n out_p in_n src vss nmos_slvt l=20n nfin={pair_fins*scale}

* tail, 10 uA a fin
Ntail src bias vss vss nmos_lvt l=20n nfin={tail_fins*scale}

* wire loads
Cw_src src vss {0.15f*wire_scale*cap_scale}
Cw_out_p out_p vss {0.15f*wire_scale*cap_scale}
Cw_out_n out_n vss {0.15f*wire_scale*cap_scale}
.ends la_stage
