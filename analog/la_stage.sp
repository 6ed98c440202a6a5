* Limiting amplifier stage
.subckt la_stage in_p in_n out_p out_n vdd vss bias size=1 scale=1

* Every position has the same sizing for now. A wider stage 3 took 10 GHz from stage 2.

* loads, 500 ohm with the 0.6 mA tail for 0.3 V a side
Rload_p vdd out_p {500*res_scale/scale}
Rload_n vdd out_n {500*res_scale/scale}

* input pair, 88 fins for gain 2.3 at tt and 1.9 at ss
* slvt keeps the tail above 0.2 V at the input stage's 0.45 V output level.
Nin_p out_n in_p src vss nmos_slvt l=20n nfin={88*scale}
Nin_n out_p in_n src vss nmos_slvt l=20n nfin={88*scale}

* tail, 60 fins of the 10 uA unit
Ntail src bias vss vss nmos_lvt l=20n nfin={60*scale}

* wire loads
Cw_src src vss {0.15f*wire_scale*cap_scale}
Cw_out_p out_p vss {0.15f*wire_scale*cap_scale}
Cw_out_n out_n vss {0.15f*wire_scale*cap_scale}
.ends la_stage
