* Clock duty sense
.subckt duty_sense clk clkb avg_p avg_n vss

* averaging filters, 1 ns so the 8 GHz ripple is about 20 mV against 11 mV a ps of duty error
* The 50 kohm keeps the load on the sampler clocks under 15 uA.
Ravg_p clk avg_p {50k*res_scale}
Cavg_p avg_p vss {20f*cap_scale}
Ravg_n clkb avg_n {50k*res_scale}
Cavg_n avg_n vss {20f*cap_scale}
.ends duty_sense
