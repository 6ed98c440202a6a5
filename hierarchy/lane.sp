* Data slice
.subckt lane data_v data_a1 data_a2 data_clk q_even qb_even q_odd qb_odd tap1 tap0 hold clear
+ activity_enable run_hold
+ code3 code2 code1 code0 phase3 phase2 phase1 phase0 launch1 launch0 vdd_tx vdd_rx vdd_ctx vdd_crx vdd_agg vss

* transmitters, each on its own supply, data at launch code 0
xtx_v data_v tx_v vss vss vdd_tx vss transmitter
xtx_a1 data_a1 tx_a1 vss vss vdd_agg vss transmitter
xtx_a2 data_a2 tx_a2 vss vss vdd_agg vss transmitter
xtx_clk data_clk tx_clk launch1 launch0 vdd_ctx vss transmitter

* package
xchannel tx_a1 tx_v tx_a2 rx_a1 rx_v rx_a2 vss package_channel
xtrace tx_clk rx_clk vss package_trace

* receive pads
xpad_v rx_v vdd_rx vss rx_pad
xpad_a1 rx_a1 vdd_agg vss rx_pad
xpad_a2 rx_a2 vdd_agg vss rx_pad
xpad_clk rx_clk vdd_crx vss rx_pad

* data receiver
xreceiver rx_v sa_p sa_n tap1 tap0 hold run_hold clear code3 code2 code1 code0 sat4 sat3 sat2 sat1 vdd_rx vss receiver

* clock receiver with its own bias, and its reference fixed at code 8
xclock_bias vdd_crx vss clock_bias bias
xclock_ladder vdd_crx vss vss vss clock_ref vdd_crx vss reference_ladder
xclock rx_clk clock_ref clk clkb phase3 phase2 phase1 phase0 vdd_crx vss clock_bias clock_receiver

* samplers, even bits on clk and odd bits on clkb
xsampler_even sa_p sa_n clk q_even qb_even vdd_crx vss strongarm
xsampler_odd sa_p sa_n clkb q_odd qb_odd vdd_crx vss strongarm

* run-length hold on the samplers' decisions, on the data receiver's supply
xactivity q_even q_odd activity_enable run_hold vdd_rx vss clock_bias activity_hold

* wires between blocks
Cw_rx_v rx_v vss {1f*wire_scale*cap_scale}
Cw_rx_clk rx_clk vss {1f*wire_scale*cap_scale}
Cw_clock_bias clock_bias vss {1f*wire_scale*cap_scale}
Cw_clock_ref clock_ref vss {1f*wire_scale*cap_scale}
Cw_sa_p sa_p vss {1f*wire_scale*cap_scale}
Cw_sa_n sa_n vss {1f*wire_scale*cap_scale}
Cw_clk clk vss {1f*wire_scale*cap_scale}
Cw_clkb clkb vss {1f*wire_scale*cap_scale}
Cw_sat1 sat1 vss {1f*wire_scale*cap_scale}
Cw_sat2 sat2 vss {1f*wire_scale*cap_scale}
Cw_sat3 sat3 vss {1f*wire_scale*cap_scale}
Cw_sat4 sat4 vss {1f*wire_scale*cap_scale}
Cw_q_even q_even vss {1f*wire_scale*cap_scale}
Cw_q_odd q_odd vss {1f*wire_scale*cap_scale}
Cw_activity_enable activity_enable vss {1f*wire_scale*cap_scale}
Cw_run_hold run_hold vss {1f*wire_scale*cap_scale}
.ends lane
