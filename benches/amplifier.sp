* Amplifier chain

* supplies, the chains on their own sources for power
Vsupply vdd 0 {vdd}
Vchain vdd_chain 0 {vdd}
Vquarter vdd_quarter 0 {vdd}
xbias vdd 0 nbias bias

* reference at code 7, codes through 1k
Vhigh high 0 {vdd}
Rcode3 code3 0 1k
Rcode2 code2 high 1k
Rcode1 code1 high 1k
Rcode0 code0 high 1k
xladder code3 code2 code1 code0 vref vdd 0 reference_ladder

* Drive the pad through 50 ohm from 5/7 vdd - 4 mV, which puts it at vref for code 7.
Vsource source 0 {5/7*vdd - 0.004} ac 1
Rsource source in {50*res_scale}
xpad in vdd 0 rx_pad

* correction inputs at the integrator's common mode
Vcorr_p corr_source_p 0 0.45
Vcorr_n corr_source_n 0 0.45
Rcorr_p corr_source_p corr_p 10k
Rcorr_n corr_source_n corr_n 10k

* data chain
xinput in vref corr_p corr_n s1_p s1_n vdd_chain 0 nbias input_stage
xla1 s1_p s1_n s2_p s2_n vdd_chain 0 nbias la_stage size=1
xla2 s2_p s2_n s3_p s3_n vdd_chain 0 nbias la_stage size=2
xla3 s3_p s3_n s4_p s4_n vdd_chain 0 nbias la_stage size=3

* peak detector at every tap
xpeak1 s1_p s1_n pk1_p pk1_n mean1 ref1 vdd 0 nbias peak_detector size=1
xpeak2 s2_p s2_n pk2_p pk2_n mean2 ref2 vdd 0 nbias peak_detector size=2
xpeak3 s3_p s3_n pk3_p pk3_n mean3 ref3 vdd 0 nbias peak_detector size=3
xpeak4 s4_p s4_n pk4_p pk4_n mean4 ref4 vdd 0 nbias peak_detector size=4

* two samplers, clocks held low so their inputs sit in the reset state
Rclock clock 0 1k
xsampler_even s4_p s4_n clock q_even qb_even vdd 0 strongarm
xsampler_odd s4_p s4_n clock q_odd qb_odd vdd 0 strongarm

* wires between blocks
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

* quarter-scale chain of the clock receiver
* The detector has no scale parameter, so each tap carries a quarter of its input capacitance at tt.
xquarter_input in vref corr_p corr_n q1_p q1_n vdd_quarter 0 nbias input_stage scale=0.25
xquarter_la1 q1_p q1_n q2_p q2_n vdd_quarter 0 nbias la_stage size=1 scale=0.25
xquarter_la2 q2_p q2_n q3_p q3_n vdd_quarter 0 nbias la_stage size=2 scale=0.25
xquarter_la3 q3_p q3_n q4_p q4_n vdd_quarter 0 nbias la_stage size=3 scale=0.25
Cquarter1_p q1_p 0 {4.75f*cap_scale}
Cquarter1_n q1_n 0 {4.75f*cap_scale}
Cquarter2_p q2_p 0 {1.3f*cap_scale}
Cquarter2_n q2_n 0 {1.3f*cap_scale}
Cquarter3_p q3_p 0 {0.7f*cap_scale}
Cquarter3_n q3_n 0 {0.7f*cap_scale}
Cquarter4_p q4_p 0 {1.5f*cap_scale}
Cquarter4_n q4_n 0 {1.5f*cap_scale}

.control
set num_threads=1
echo "amplifier: operating point"
op
let power_mw = 1000 * v(vdd_chain) * (-i(Vchain))
let quarter_power_mw = 1000 * v(vdd_quarter) * (-i(Vquarter))
let offset_mv = 1000 * (v(in) - v(vref))
let tap1_common_mode = (v(s1_p) + v(s1_n)) / 2
let tap4_common_mode = (v(s4_p) + v(s4_n)) / 2
let tap4_output_mv = 1000 * (v(s4_p) - v(s4_n))
echo "pad_minus_vref_mv = $&offset_mv"
echo "tap1_common_mode_v = $&tap1_common_mode"
echo "tap4_common_mode_v = $&tap4_common_mode"
echo "tap4_dc_output_mv = $&tap4_output_mv"
echo "power_mw = $&power_mw"
echo "quarter_power_mw = $&quarter_power_mw"
let tap1_zero = v(s1_p) - v(s1_n)
set tap1_zero = "$&tap1_zero"

* full correction, +160 mV differential about 0.45 V
echo "amplifier: correction range"
alter Vcorr_p dc = 0.53
alter Vcorr_n dc = 0.37
op
let tap1_shift = v(s1_p) - v(s1_n) - $tap1_zero
set tap1_shift = "$&tap1_shift"
alter Vcorr_p dc = 0.45
alter Vcorr_n dc = 0.45

echo "amplifier: small-signal sweep"
ac dec 40 100meg 200g
let tap1 = vm(s1_p, s1_n) / vm(in)
let tap2 = vm(s2_p, s2_n) / vm(in)
let tap3 = vm(s3_p, s3_n) / vm(in)
let tap4 = vm(s4_p, s4_n) / vm(in)
let stage2 = tap2 / tap1
let stage3 = tap3 / tap2
let stage4 = tap4 / tap3
let quarter4 = vm(q4_p, q4_n) / vm(in)
let tap1_gain = tap1[0]
let tap2_gain = tap2[0]
let tap3_gain = tap3[0]
let tap4_gain = tap4[0]
let quarter_tap4_gain = quarter4[0]
echo "tap1_gain = $&tap1_gain"
echo "tap2_gain = $&tap2_gain"
echo "tap3_gain = $&tap3_gain"
echo "tap4_gain = $&tap4_gain"
echo "quarter_tap4_gain = $&quarter_tap4_gain"
let correction_range_mv = 1000 * $tap1_shift / tap1_gain
echo "correction_range_mv = $&correction_range_mv"

* -3 dB points, each checked because a failed measure keeps its old value
let target = tap4_gain / sqrt(2)
meas ac bandwidth when tap4 = target fall = 1
let target = tap1_gain / sqrt(2)
meas ac stage1_bandwidth when tap1 = target fall = 1
let target = stage2[0] / sqrt(2)
meas ac stage2_bandwidth when stage2 = target fall = 1
let target = stage3[0] / sqrt(2)
meas ac stage3_bandwidth when stage3 = target fall = 1
let target = stage4[0] / sqrt(2)
meas ac stage4_bandwidth when stage4 = target fall = 1
let target = quarter_tap4_gain / sqrt(2)
meas ac quarter_bandwidth when quarter4 = target fall = 1
if bandwidth < 1e9
  echo "error: chain bandwidth not found"
  quit 1
end
let bandwidth_ghz = bandwidth / 1e9
let stage1_bw_ghz = stage1_bandwidth / 1e9
let stage2_bw_ghz = stage2_bandwidth / 1e9
let stage3_bw_ghz = stage3_bandwidth / 1e9
let stage4_bw_ghz = stage4_bandwidth / 1e9
let quarter_bandwidth_ghz = quarter_bandwidth / 1e9
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "stage1_bw_ghz = $&stage1_bw_ghz"
echo "stage2_bw_ghz = $&stage2_bw_ghz"
echo "stage3_bw_ghz = $&stage3_bw_ghz"
echo "stage4_bw_ghz = $&stage4_bw_ghz"
echo "quarter_bandwidth_ghz = $&quarter_bandwidth_ghz"
.endc
.end
