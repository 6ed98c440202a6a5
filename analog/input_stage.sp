* Input stage
.subckt input_stage in ref corr_p corr_n out_p out_n vdd vss bias scale=1

* loads, 0.36 V a side
* Keep the loads low and the devices wide to hold the bandwidth into la_stage 1's 704-fin pair.
Rload_p vdd out_p {92*res_scale/scale}
Rload_n vdd out_n {92*res_scale/scale}

* main pair, wide for linearity and offset
* Keep nmos_sram here, because its high threshold holds the in device in saturation with its gate
* at ref + 150 mV and its drain 0.44 V lower. rvt and lvt compress that side first.
Nin out_n in src_in vss nmos_sram l=20n nfin={960*scale}
Nref out_p ref src_ref vss nmos_sram l=20n nfin={960*scale}

* degeneration, gain 1.78 at tt
Rdeg_in src_in tail {24*res_scale/scale}
Rdeg_ref src_ref tail {24*res_scale/scale}

* local bias, 2.5 uA a fin
* Size these for matching, because the loop's null under data follows the main tail's current.
Nbias_sink bias_p bias vss vss nmos_lvt l=20n nfin={40*scale}
Nbias_pdiode bias_p bias_p vdd vdd pmos_lvt l=20n nfin={40*scale}
Nbias_psource tail_bias bias_p vdd vdd pmos_lvt l=20n nfin={40*scale}
Nbias_ndiode tail_bias tail_bias vss vss nmos_lvt l=20n nfin={160*scale}

* main tail, 3.9 mA at 0.1 V
Ntail tail tail_bias vss vss nmos_lvt l=20n nfin={2000*scale}

* correction pair, slvt for headroom
* corr_p acts like in
Ncorr_p out_n corr_p corr_src_p vss nmos_slvt l=20n nfin={120*scale}
Ncorr_n out_p corr_n corr_src_n vss nmos_slvt l=20n nfin={120*scale}

* correction degeneration, gm 0.28 of main
Rcorr corr_src_p corr_src_n {60*res_scale/scale}

* correction tails, 0.75 mA each
Ncorr_tail_p corr_src_p bias vss vss nmos_lvt l=20n nfin={80*scale}
Ncorr_tail_n corr_src_n bias vss vss nmos_lvt l=20n nfin={80*scale}

* wire loads
Cw_src_in src_in vss {0.15f*wire_scale*cap_scale}
Cw_src_ref src_ref vss {0.15f*wire_scale*cap_scale}
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_bias_p bias_p vss {0.15f*wire_scale*cap_scale}
Cw_tail_bias tail_bias vss {0.15f*wire_scale*cap_scale}
Cw_corr_src_p corr_src_p vss {0.15f*wire_scale*cap_scale}
Cw_corr_src_n corr_src_n vss {0.15f*wire_scale*cap_scale}
Cw_out_p out_p vss {0.15f*wire_scale*cap_scale}
Cw_out_n out_n vss {0.15f*wire_scale*cap_scale}
.ends input_stage
