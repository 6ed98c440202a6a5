* Offset loop on tap 1

* supplies and bias
Vsupply vdd 0 {vdd}
xbias vdd 0 nbias bias

* reference 10 mV above the pad mid-level at tt, from a divider
* A divider stands in for the ladder here because the ladder's 160 devices would add a sixth to the run time.
Rref_top vdd vref {90*res_scale}
Rref_bottom vref 0 {610*res_scale}

* Hold the pad at its mid-level for 0.1 ns, so the operating point is the loop's own null, then repeat one
* PRBS7 period (7.9375 ns) from the driver's Thevenin levels through 50 ohm with 15 ps edges.
Vdata data 0 PWL(
+ 0.00p {5*vdd/7} 100.00p {5*vdd/7} 115.00p {vdd} 130.00p {vdd} 145.00p {3*vdd/7} 505.00p {3*vdd/7}
+ 520.00p {vdd} 567.50p {vdd} 582.50p {3*vdd/7} 880.00p {3*vdd/7} 895.00p {vdd} 1005.00p {vdd}
+ 1020.00p {3*vdd/7} 1255.00p {3*vdd/7} 1270.00p {vdd} 1317.50p {vdd} 1332.50p {3*vdd/7} 1380.00p {3*vdd/7}
+ 1395.00p {vdd} 1442.50p {vdd} 1457.50p {3*vdd/7} 1630.00p {3*vdd/7} 1645.00p {vdd} 1880.00p {vdd}
+ 1895.00p {3*vdd/7} 2005.00p {3*vdd/7} 2020.00p {vdd} 2067.50p {vdd} 2082.50p {3*vdd/7} 2255.00p {3*vdd/7}
+ 2270.00p {vdd} 2317.50p {vdd} 2332.50p {3*vdd/7} 2380.00p {3*vdd/7} 2395.00p {vdd} 2505.00p {vdd}
+ 2520.00p {3*vdd/7} 2630.00p {3*vdd/7} 2645.00p {vdd} 2817.50p {vdd} 2832.50p {3*vdd/7} 2880.00p {3*vdd/7}
+ 2895.00p {vdd} 2942.50p {vdd} 2957.50p {3*vdd/7} 3005.00p {3*vdd/7} 3020.00p {vdd} 3067.50p {vdd}
+ 3082.50p {3*vdd/7} 3192.50p {3*vdd/7} 3207.50p {vdd} 3505.00p {vdd} 3520.00p {3*vdd/7} 3567.50p {3*vdd/7}
+ 3582.50p {vdd} 3630.00p {vdd} 3645.00p {3*vdd/7} 3880.00p {3*vdd/7} 3895.00p {vdd} 4067.50p {vdd}
+ 4082.50p {3*vdd/7} 4255.00p {3*vdd/7} 4270.00p {vdd} 4317.50p {vdd} 4332.50p {3*vdd/7} 4442.50p {3*vdd/7}
+ 4457.50p {vdd} 4505.00p {vdd} 4520.00p {3*vdd/7} 4630.00p {3*vdd/7} 4645.00p {vdd} 4755.00p {vdd}
+ 4770.00p {3*vdd/7} 4817.50p {3*vdd/7} 4832.50p {vdd} 4942.50p {vdd} 4957.50p {3*vdd/7} 5005.00p {3*vdd/7}
+ 5020.00p {vdd} 5067.50p {vdd} 5082.50p {3*vdd/7} 5130.00p {3*vdd/7} 5145.00p {vdd} 5255.00p {vdd}
+ 5270.00p {3*vdd/7} 5317.50p {3*vdd/7} 5332.50p {vdd} 5567.50p {vdd} 5582.50p {3*vdd/7} 5630.00p {3*vdd/7}
+ 5645.00p {vdd} 5755.00p {vdd} 5770.00p {3*vdd/7} 5942.50p {3*vdd/7} 5957.50p {vdd} 6067.50p {vdd}
+ 6082.50p {3*vdd/7} 6130.00p {3*vdd/7} 6145.00p {vdd} 6192.50p {vdd} 6207.50p {3*vdd/7} 6317.50p {3*vdd/7}
+ 6332.50p {vdd} 6380.00p {vdd} 6395.00p {3*vdd/7} 6442.50p {3*vdd/7} 6457.50p {vdd} 6630.00p {vdd}
+ 6645.00p {3*vdd/7} 6692.50p {3*vdd/7} 6707.50p {vdd} 6880.00p {vdd} 6895.00p {3*vdd/7} 7005.00p {3*vdd/7}
+ 7020.00p {vdd} 7130.00p {vdd} 7145.00p {3*vdd/7} 7255.00p {3*vdd/7} 7270.00p {vdd} 7317.50p {vdd}
+ 7332.50p {3*vdd/7} 7380.00p {3*vdd/7} 7395.00p {vdd} 7442.50p {vdd} 7457.50p {3*vdd/7} 7505.00p {3*vdd/7}
+ 7520.00p {vdd} 7567.50p {vdd} 7582.50p {3*vdd/7} 7630.00p {3*vdd/7} 7645.00p {vdd} 8067.50p {vdd}) r=130p
Rsource data pad {50*res_scale}
xpad pad vdd 0 rx_pad

* amplifier to tap 2, with the next stages' detectors as loads
xinput pad vref corr_p corr_n s1_p s1_n vdd 0 nbias input_stage
xla1 s1_p s1_n s2_p s2_n vdd 0 nbias la_stage size=1
xla2 s2_p s2_n s3_p s3_n vdd 0 nbias la_stage size=2
xpeak1 s1_p s1_n pk1_p pk1_n mean1 ref1 vdd 0 nbias peak_detector size=1
xpeak2 s2_p s2_n pk2_p pk2_n mean2 ref2 vdd 0 nbias peak_detector size=2
xpeak3 s3_p s3_n pk3_p pk3_n mean3 ref3 vdd 0 nbias peak_detector size=3

* loop closed on tap 1
Rclear clear 0 1k
Rtap1 tap1 0 1k
Rtap0 tap0 0 1k
Rhold hold 0 1k
Rrun_hold run_hold 0 1k
xmux pk1_p pk1_n pk2_p pk2_n pk3_p pk3_n pk3_p pk3_n tap1 tap0 hold run_hold int_p int_n en_a en_b en_c en_d vdd 0 tap_mux
xintegrator int_p int_n corr_p corr_n en_a en_b en_c en_d clear vdd 0 nbias integrator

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
Cw_pk1_p pk1_p 0 {1f*wire_scale*cap_scale}
Cw_pk1_n pk1_n 0 {1f*wire_scale*cap_scale}
Cw_pk2_p pk2_p 0 {1f*wire_scale*cap_scale}
Cw_pk2_n pk2_n 0 {1f*wire_scale*cap_scale}
Cw_pk3_p pk3_p 0 {1f*wire_scale*cap_scale}
Cw_pk3_n pk3_n 0 {1f*wire_scale*cap_scale}
Cw_mean1 mean1 0 {1f*wire_scale*cap_scale}
Cw_ref1 ref1 0 {1f*wire_scale*cap_scale}
Cw_mean2 mean2 0 {1f*wire_scale*cap_scale}
Cw_ref2 ref2 0 {1f*wire_scale*cap_scale}
Cw_mean3 mean3 0 {1f*wire_scale*cap_scale}
Cw_ref3 ref3 0 {1f*wire_scale*cap_scale}

.include ../hierarchy/integrator.sp

* correction preset at the integrator's common mode, released at the transient's start
* The preset stands in for the clear switch, whose cleared operating point was not found at ff. The preset
* needs the 1 Tohm shunt at every node at tt and ff, as the characterisation's held integrator does.
.param preset=0
.ic v(corr_p)={9/14*vdd+preset/2} v(corr_n)={9/14*vdd-preset/2}
.options rshunt=1e12

.control
set num_threads=1

* Keep the results in one vector made before the first analysis, so that later analyses can read them.
* 0 to 2 correction, drift and peak difference of the first run, 3 to 5 of the second, 6 and 7 tap 1's mid-level
let results = vector(8)

* operating point of the closed loop, the integrator preset for a lane
op
let null_p = v(corr_p)
let null_n = v(corr_n)
let null_diff = (v(corr_p)-v(corr_n))*1000
echo "op_corr_p = $&null_p"
echo "op_corr_n = $&null_n"
echo "op_corr_diff_mv = $&null_diff"

* Run the loop twice, from presets of 0 and 40 mV, for five pattern periods. The detectors' held extremes
* settle from their DC levels for hundreds of bits alike in both runs, so the two runs' difference leaves
* the loop's own response. The last period starts past 30 ns, three times the pole of the detector output
* sums.
tran 1p 39.85n 0 10p
let corr_diff = (v(corr_p)-v(corr_n))*1000
let peak_diff = (v(pk1_p)-v(pk1_n))*1000
let tap_diff = (v(s1_p)-v(s1_n))*1000
meas tran corr_a avg corr_diff from=31.88n to=39.8175n
meas tran corr_a_first find corr_diff at=31.88n
meas tran corr_a_last find corr_diff at=39.8175n
meas tran peak_a avg peak_diff from=31.88n to=39.8175n
meas tran tap_a_high max tap_diff from=31.88n to=39.8175n
meas tran tap_a_low min tap_diff from=31.88n to=39.8175n
let results[0] = corr_a
let results[1] = (corr_a_last-corr_a_first)/7.9375
let results[2] = peak_a
let results[6] = (tap_a_high+tap_a_low)/2

alterparam preset=0.04
reset
tran 1p 39.85n 0 10p
let corr_diff = (v(corr_p)-v(corr_n))*1000
let peak_diff = (v(pk1_p)-v(pk1_n))*1000
let tap_diff = (v(s1_p)-v(s1_n))*1000
meas tran corr_b avg corr_diff from=31.88n to=39.8175n
meas tran corr_b_first find corr_diff at=31.88n
meas tran corr_b_last find corr_diff at=39.8175n
meas tran peak_b avg peak_diff from=31.88n to=39.8175n
meas tran tap_b_high max tap_diff from=31.88n to=39.8175n
meas tran tap_b_low min tap_diff from=31.88n to=39.8175n
let results[3] = corr_b
let results[4] = (corr_b_last-corr_b_first)/7.9375
let results[5] = peak_b
let results[7] = (tap_b_high+tap_b_low)/2

* The drifts are read between the same phase of two periods, so the data ripple drops out.
let corr_first = results[0]
let drift_first = results[1]
let peak_first = results[2]
let corr_second = results[3]
let drift_second = results[4]
let peak_second = results[5]
echo "corr_first_mv = $&corr_first"
echo "corr_second_mv = $&corr_second"
echo "drift_first_mv_per_ns = $&drift_first"
echo "drift_second_mv_per_ns = $&drift_second"
echo "peak_diff_first_mv = $&peak_first"
echo "peak_diff_second_mv = $&peak_second"

* Stop when the runs' drifts differ by less than 1% of the larger, because tau is divided by that difference.
let drift_change = drift_second-drift_first
let drift_largest = abs(drift_first)
if abs(drift_second) > drift_largest
  let drift_largest = abs(drift_second)
end
if abs(drift_change) < 0.01*drift_largest
  echo "error: the two runs' drifts hardly differ, too little to divide by"
  quit 1
end

* The difference of two runs of a first-order loop decays with its time constant.
let corr_change = corr_second-corr_first
let tau = -corr_change/drift_change
echo "loop_tau_ns = $&tau"

* split tau into the integrator's rate and the lever from correction to peak difference
let peak_change = peak_second-peak_first
let rate = drift_change/peak_change
let lever = peak_change/corr_change
echo "loop_integrator_rate_per_ns = $&rate"
echo "loop_lever = $&lever"

* split the lever at tap 1's mid-level, the mean of its extremes, which the detectors follow
let tap_change = results[7]-results[6]
let amplifier_lever = tap_change/corr_change
let detector_lever = peak_change/tap_change
echo "loop_amplifier_lever = $&amplifier_lever"
echo "loop_detector_lever = $&detector_lever"

* correction at which the drift is zero, the loop's null under data
let corr_null = corr_first-drift_first*corr_change/drift_change
echo "corr_null_mv = $&corr_null"
.endc

.end
