* Input stage
.subckt input_stage in ref corr_p corr_n out_p out_n vdd vss bias scale=1

* loads, 92 ohm with the 3.9 mA main tail for 0.36 V a side
* The stage is 2.5 times its first size, so it keeps its bandwidth into la_stage 1's 704-fin pair.
Rload_p vdd out_p {92*res_scale/scale}
Rload_n vdd out_n {92*res_scale/scale}

* main pair, 960 fins
* The sram flavour has the highest threshold in the kit, which keeps the in device near saturation
* with its gate at ref + 150 mV and its drain 0.44 V lower. rvt or lvt compress that side first.
* The wide pair with heavy legs trades gain (1.78 at tt) for linearity and a smaller systematic offset.
Nin out_n in src_in vss nmos_sram l=20n nfin={960*scale}
Nref out_p ref src_ref vss nmos_sram l=20n nfin={960*scale}

* degeneration legs into one tail
Rdeg_in src_in tail {24*res_scale/scale}
Rdeg_ref src_ref tail {24*res_scale/scale}

* local bias at 2.5 uA a fin, so the main tail saturates down to about 0.08 V
* The loop's null under data follows the main tail's current, so these devices are sized for matching.
Nbias_sink bias_p bias vss vss nmos_lvt l=20n nfin={40*scale}
Nbias_pdiode bias_p bias_p vdd vdd pmos_lvt l=20n nfin={40*scale}
Nbias_psource tail_bias bias_p vdd vdd pmos_lvt l=20n nfin={40*scale}
Nbias_ndiode tail_bias tail_bias vss vss nmos_lvt l=20n nfin={160*scale}

* main tail, 2000 fins of the 2.5 uA unit, about 3.9 mA at its 0.1 V drain
Ntail tail tail_bias vss vss nmos_lvt l=20n nfin={2000*scale}

* correction pair, slvt so its sources clear the tails at a 0.45 V gate level
* corr_p pulls out_n down as in does, so a positive corr_p - corr_n adds to in - ref.
Ncorr_p out_n corr_p corr_src_p vss nmos_slvt l=20n nfin={120*scale}
Ncorr_n out_p corr_n corr_src_n vss nmos_slvt l=20n nfin={120*scale}

* correction degeneration, gm about 0.28 of the main pair and 42 to 45 mV at the input for 160 mV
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
