* Saturation flags at the nominal input

* supplies and bias
Vsupply vdd 0 {vdd}
xbias vdd 0 nbias bias

* reference at code 7, codes through 1k
Vhigh high 0 {vdd}
Rcode3 code3 0 1k
Rcode2 code2 high 1k
Rcode1 code1 high 1k
Rcode0 code0 high 1k
xladder code3 code2 code1 code0 vref vdd 0 reference_ladder

* PRBS7 at 16 Gb/s from the driver's Thevenin levels through 50 ohm, 15 ps edges, 200 mV at the pad
Vdata data 0 PWL(
+ 0.00p {vdd} 180.00p {vdd} 195.00p {3*vdd/7} 367.50p {3*vdd/7} 382.50p {vdd} 430.00p {vdd}
+ 445.00p {3*vdd/7} 555.00p {3*vdd/7} 570.00p {vdd} 617.50p {vdd} 632.50p {3*vdd/7} 742.50p {3*vdd/7}
+ 757.50p {vdd} 867.50p {vdd} 882.50p {3*vdd/7} 930.00p {3*vdd/7} 945.00p {vdd} 1055.00p {vdd}
+ 1070.00p {3*vdd/7} 1117.50p {3*vdd/7} 1132.50p {vdd} 1180.00p {vdd} 1195.00p {3*vdd/7} 1242.50p {3*vdd/7}
+ 1257.50p {vdd} 1367.50p {vdd} 1382.50p {3*vdd/7} 1430.00p {3*vdd/7} 1445.00p {vdd} 1680.00p {vdd}
+ 1695.00p {3*vdd/7} 1742.50p {3*vdd/7} 1757.50p {vdd} 1867.50p {vdd} 1882.50p {3*vdd/7} 2055.00p {3*vdd/7}
+ 2070.00p {vdd} 2180.00p {vdd} 2195.00p {3*vdd/7} 2242.50p {3*vdd/7} 2257.50p {vdd} 2305.00p {vdd}
+ 2320.00p {3*vdd/7} 2430.00p {3*vdd/7} 2445.00p {vdd} 2492.50p {vdd} 2507.50p {3*vdd/7} 2555.00p {3*vdd/7}
+ 2570.00p {vdd} 2742.50p {vdd} 2757.50p {3*vdd/7} 2805.00p {3*vdd/7} 2820.00p {vdd} 2992.50p {vdd}
+ 3007.50p {3*vdd/7} 3117.50p {3*vdd/7} 3132.50p {vdd} 3242.50p {vdd} 3257.50p {3*vdd/7} 3367.50p {3*vdd/7}
+ 3382.50p {vdd} 3430.00p {vdd} 3445.00p {3*vdd/7} 3492.50p {3*vdd/7} 3507.50p {vdd} 3555.00p {vdd}
+ 3570.00p {3*vdd/7} 3617.50p {3*vdd/7} 3632.50p {vdd} 3680.00p {vdd} 3695.00p {3*vdd/7} 3742.50p {3*vdd/7}
+ 3757.50p {vdd} 4180.00p {vdd} 4195.00p {3*vdd/7} 4555.00p {3*vdd/7} 4570.00p {vdd} 4617.50p {vdd}
+ 4632.50p {3*vdd/7} 4930.00p {3*vdd/7} 4945.00p {vdd} 5055.00p {vdd} 5070.00p {3*vdd/7} 5305.00p {3*vdd/7}
+ 5320.00p {vdd} 5367.50p {vdd} 5382.50p {3*vdd/7} 5430.00p {3*vdd/7} 5445.00p {vdd} 5492.50p {vdd}
+ 5507.50p {3*vdd/7} 5680.00p {3*vdd/7} 5695.00p {vdd} 5930.00p {vdd} 5945.00p {3*vdd/7} 6055.00p {3*vdd/7}
+ 6070.00p {vdd} 6117.50p {vdd} 6132.50p {3*vdd/7} 6305.00p {3*vdd/7} 6320.00p {vdd} 6367.50p {vdd}
+ 6382.50p {3*vdd/7} 6430.00p {3*vdd/7} 6445.00p {vdd} 6555.00p {vdd} 6570.00p {3*vdd/7} 6680.00p {3*vdd/7}
+ 6695.00p {vdd} 6867.50p {vdd} 6882.50p {3*vdd/7} 6930.00p {3*vdd/7} 6945.00p {vdd} 6992.50p {vdd}
+ 7007.50p {3*vdd/7} 7055.00p {3*vdd/7} 7070.00p {vdd} 7117.50p {vdd} 7132.50p {3*vdd/7} 7242.50p {3*vdd/7}
+ 7257.50p {vdd} 7555.00p {vdd} 7570.00p {3*vdd/7} 7617.50p {3*vdd/7} 7632.50p {vdd} 7680.00p {vdd}
+ 7695.00p {3*vdd/7})
Rsource data pad {50*res_scale}
xpad pad vdd 0 rx_pad

* amplifier chain
xinput pad vref corr_p corr_n s1_p s1_n vdd 0 nbias input_stage
xla1 s1_p s1_n s2_p s2_n vdd 0 nbias la_stage size=1
xla2 s2_p s2_n s3_p s3_n vdd 0 nbias la_stage size=2
xla3 s3_p s3_n s4_p s4_n vdd 0 nbias la_stage size=3

* samplers as the la_stage 3 load, 8 GHz clocks through 50 ohm with 15 ps edges
Vclk clk_source 0 PULSE(0 {vdd} 20p 15p 15p 47.5p 125p)
Vclkb clkb_source 0 PULSE({vdd} 0 20p 15p 15p 47.5p 125p)
Rclk clk_source clk 50
Rclkb clkb_source clkb 50
xsampler_even s4_p s4_n clk q_even qb_even vdd 0 strongarm
xsampler_odd s4_p s4_n clkb q_odd qb_odd vdd 0 strongarm

* peak detectors and comparators
xpeak1 s1_p s1_n pk1_p pk1_n mean1 ref1 vdd 0 nbias peak_detector size=1
xpeak2 s2_p s2_n pk2_p pk2_n mean2 ref2 vdd 0 nbias peak_detector size=2
xpeak3 s3_p s3_n pk3_p pk3_n mean3 ref3 vdd 0 nbias peak_detector size=3
xpeak4 s4_p s4_n pk4_p pk4_n mean4 ref4 vdd 0 nbias peak_detector size=4
xsat1 mean1 ref1 sat1 vdd 0 nbias sat_comparator
xsat2 mean2 ref2 sat2 vdd 0 nbias sat_comparator
xsat3 mean3 ref3 sat3 vdd 0 nbias sat_comparator
xsat4 mean4 ref4 sat4 vdd 0 nbias sat_comparator

* correction inputs at the cleared integrator's common mode, 9/14 of vdd from a divider
Rcorr_top_p vdd corr_p 50k
Rcorr_bottom_p corr_p 0 90k
Rcorr_top_n vdd corr_n 50k
Rcorr_bottom_n corr_n 0 90k

* wires between blocks
Cw_pad pad 0 {1f*wire_scale*cap_scale}
Cw_vref vref 0 {1f*wire_scale*cap_scale}
Cw_nbias nbias 0 {1f*wire_scale*cap_scale}
Cw_s1_p s1_p 0 {1f*wire_scale*cap_scale}
Cw_s1_n s1_n 0 {1f*wire_scale*cap_scale}
Cw_s2_p s2_p 0 {1f*wire_scale*cap_scale}
Cw_s2_n s2_n 0 {1f*wire_scale*cap_scale}
Cw_s3_p s3_p 0 {1f*wire_scale*cap_scale}
Cw_s3_n s3_n 0 {1f*wire_scale*cap_scale}
Cw_s4_p s4_p 0 {1f*wire_scale*cap_scale}
Cw_s4_n s4_n 0 {1f*wire_scale*cap_scale}
Cw_pk1_p pk1_p 0 {1f*wire_scale*cap_scale}
Cw_pk1_n pk1_n 0 {1f*wire_scale*cap_scale}
Cw_pk2_p pk2_p 0 {1f*wire_scale*cap_scale}
Cw_pk2_n pk2_n 0 {1f*wire_scale*cap_scale}
Cw_pk3_p pk3_p 0 {1f*wire_scale*cap_scale}
Cw_pk3_n pk3_n 0 {1f*wire_scale*cap_scale}
Cw_pk4_p pk4_p 0 {1f*wire_scale*cap_scale}
Cw_pk4_n pk4_n 0 {1f*wire_scale*cap_scale}
Cw_mean1 mean1 0 {1f*wire_scale*cap_scale}
Cw_ref1 ref1 0 {1f*wire_scale*cap_scale}
Cw_mean2 mean2 0 {1f*wire_scale*cap_scale}
Cw_ref2 ref2 0 {1f*wire_scale*cap_scale}
Cw_mean3 mean3 0 {1f*wire_scale*cap_scale}
Cw_ref3 ref3 0 {1f*wire_scale*cap_scale}
Cw_mean4 mean4 0 {1f*wire_scale*cap_scale}
Cw_ref4 ref4 0 {1f*wire_scale*cap_scale}
Cw_sat1 sat1 0 {1f*wire_scale*cap_scale}
Cw_sat2 sat2 0 {1f*wire_scale*cap_scale}
Cw_sat3 sat3 0 {1f*wire_scale*cap_scale}
Cw_sat4 sat4 0 {1f*wire_scale*cap_scale}
Cw_corr_p corr_p 0 {1f*wire_scale*cap_scale}
Cw_corr_n corr_n 0 {1f*wire_scale*cap_scale}
Cw_clk clk 0 {1f*wire_scale*cap_scale}
Cw_clkb clkb 0 {1f*wire_scale*cap_scale}

.tran 1p 7.9n

* flags after the detectors settle, 1 = saturated
.meas tran sat1_level find v(sat1) at=7.85n
.meas tran sat2_level find v(sat2) at=7.85n
.meas tran sat3_level find v(sat3) at=7.85n
.meas tran sat4_level find v(sat4) at=7.85n
.meas tran sat1 param='sat1_level > vdd/2'
.meas tran sat2 param='sat2_level > vdd/2'
.meas tran sat3 param='sat3_level > vdd/2'
.meas tran sat4 param='sat4_level > vdd/2'

* saturation mean against the replica, over the last 3 ns
.meas tran margin1 avg par('(v(mean1)-v(ref1))*1000') from=4.9n to=7.9n
.meas tran margin2 avg par('(v(mean2)-v(ref2))*1000') from=4.9n to=7.9n
.meas tran margin3 avg par('(v(mean3)-v(ref3))*1000') from=4.9n to=7.9n
.meas tran margin4 avg par('(v(mean4)-v(ref4))*1000') from=4.9n to=7.9n

* droop of the held tap-1 peak over the seven-one run from 3.75 to 4.19 ns
.meas tran hold_start find v(xpeak1.high_n) at=3.85n
.meas tran hold_end find v(xpeak1.high_n) at=4.19n
.meas tran droop1_mv param='(hold_start-hold_end)*1000'

.end
