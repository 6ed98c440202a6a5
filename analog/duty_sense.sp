* Clock duty sense
.subckt duty_sense clk clkb avg_p avg_n mean mean_inv vdd vss

* clock complements
Npclk_inv clk_inv clk vdd vdd pmos_lvt l=20n nfin=3
Nnclk_inv clk_inv clk vss vss nmos_lvt l=20n nfin=3
Npclkb_inv clkb_inv clkb vdd vdd pmos_lvt l=20n nfin=3
Nnclkb_inv clkb_inv clkb vss vss nmos_lvt l=20n nfin=3

* copies of the clocks through a second equal inverter
Npclk_copy clk_copy clk_inv vdd vdd pmos_lvt l=20n nfin=3
Nnclk_copy clk_copy clk_inv vss vss nmos_lvt l=20n nfin=3
Npclkb_copy clkb_copy clkb_inv vdd vdd pmos_lvt l=20n nfin=3
Nnclkb_copy clkb_copy clkb_inv vss vss nmos_lvt l=20n nfin=3

* late complements, which end the latch's set and reset
Npclk_late clk_late clk_copy vdd vdd pmos_lvt l=20n nfin=3
Nnclk_late clk_late clk_copy vss vss nmos_lvt l=20n nfin=3
Npclkb_late clkb_late clkb_copy vdd vdd pmos_lvt l=20n nfin=3
Nnclkb_late clkb_late clkb_copy vss vss nmos_lvt l=20n nfin=3

* spacing latch, high from clk's rising edge to clkb's
* Each side is pulled down only until the clock's late complement falls, so set and reset never
* overlap and both act on rising edges alone. The clock's own device sits at the foot, so that
* neither its falling edge nor the stack's inner node reaches the latch while its partner resets it.
Nplatch spacing spacing_b vdd vdd pmos_lvt l=20n nfin=3
Nnlatch spacing spacing_b vss vss nmos_lvt l=20n nfin=3
Nplatch_b spacing_b spacing vdd vdd pmos_lvt l=20n nfin=3
Nnlatch_b spacing_b spacing vss vss nmos_lvt l=20n nfin=3
Nset_end spacing_b clk_late set_mid vss nmos_lvt l=20n nfin=8
Nset set_mid clk vss vss nmos_lvt l=20n nfin=8
Nreset_end spacing clkb_late reset_mid vss nmos_lvt l=20n nfin=8
Nreset reset_mid clkb vss vss nmos_lvt l=20n nfin=8

* spacing filters, 1 ns
* The latch's two outputs have the same edges, so their difference holds only the spacing error,
* 11 mV a ps.
Ravg_p spacing avg_p {50k*res_scale}
Cavg_p avg_p vss {20f*cap_scale}
Ravg_n spacing_b avg_n {50k*res_scale}
Cavg_n avg_n vss {20f*cap_scale}

* means of the copies and of the complements, 1 ns
* Both pairs pass the same kind of inverter, so their edges' shapes cancel in the difference, which
* moves 11 mV for each ps of both clocks' high times.
Rmean_clk clk_copy mean {100k*res_scale}
Rmean_clkb clkb_copy mean {100k*res_scale}
Cmean mean vss {20f*cap_scale}
Rmean_inv_clk clk_inv mean_inv {100k*res_scale}
Rmean_inv_clkb clkb_inv mean_inv {100k*res_scale}
Cmean_inv mean_inv vss {20f*cap_scale}

* wire loads
Cw_clk_inv clk_inv vss {0.15f*wire_scale*cap_scale}
Cw_clkb_inv clkb_inv vss {0.15f*wire_scale*cap_scale}
Cw_clk_copy clk_copy vss {0.15f*wire_scale*cap_scale}
Cw_clkb_copy clkb_copy vss {0.15f*wire_scale*cap_scale}
Cw_clk_late clk_late vss {0.15f*wire_scale*cap_scale}
Cw_clkb_late clkb_late vss {0.15f*wire_scale*cap_scale}
Cw_spacing spacing vss {0.15f*wire_scale*cap_scale}
Cw_spacing_b spacing_b vss {0.15f*wire_scale*cap_scale}
Cw_set_mid set_mid vss {0.15f*wire_scale*cap_scale}
Cw_reset_mid reset_mid vss {0.15f*wire_scale*cap_scale}
.ends duty_sense
