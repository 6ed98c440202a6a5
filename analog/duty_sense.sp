* Clock duty sense
.subckt duty_sense clk clkb avg_p avg_n mean half vdd vss

* averaging filters, 1 ns so the 8 GHz ripple is about 20 mV against 11 mV a ps of duty error
* The 50 kohm keeps the load on the sampler clocks under 15 uA.
Ravg_p clk avg_p {50k*res_scale}
Cavg_p avg_p vss {20f*cap_scale}
Ravg_n clkb avg_n {50k*res_scale}
Cavg_n avg_n vss {20f*cap_scale}

* mean of both clocks, 1 ns
* Only the edges ripple here, because clk and clkb are complementary.
Rmean_clk clk mean {100k*res_scale}
Rmean_clkb clkb mean {100k*res_scale}
Cmean mean vss {20f*cap_scale}

* reference 0.43% under half the supply, 3.5 uA divider
* The clocks' edges leave their mean 3 mV under their duty at the half-supply crossings (0.55 ps of
* high time at tt), so the reference sits that far low.
Rhalf_top vdd half {100k*res_scale}
Rhalf_bottom half vss {98.3k*res_scale}
Chalf half vss {20f*cap_scale}
.ends duty_sense
