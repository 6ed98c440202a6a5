* Integrator hold droop at tap 1

* supplies and bias
Vsupply vdd 0 {vdd}
xbias vdd 0 nbias bias

* pad at its mid-level through the line's 50 ohm, shifted only for the pad gain
.param line_shift=0
Vline line 0 {5*vdd/7+line_shift}
Rsource line pad {50*res_scale}
xpad pad vdd 0 rx_pad

* reference from a divider, as in the offset loop bench
Rref_top vdd vref {90*res_scale}
Rref_bottom vref 0 {610*res_scale}

* amplifier to tap 2, with the next stages' detectors as loads
xinput pad vref corr_p corr_n s1_p s1_n vdd 0 nbias input_stage
xla1 s1_p s1_n s2_p s2_n vdd 0 nbias la_stage size=1
xla2 s2_p s2_n s3_p s3_n vdd 0 nbias la_stage size=2
xpeak1 s1_p s1_n pk1_p pk1_n mean1 ref1 vdd 0 nbias peak_detector size=1
xpeak2 s2_p s2_n pk2_p pk2_n mean2 ref2 vdd 0 nbias peak_detector size=2
xpeak3 s3_p s3_n pk3_p pk3_n mean3 ref3 vdd 0 nbias peak_detector size=3

* select tap 1 and assert hold at 0.1 ns, so that the multiplexer drops the enables
* Take the operating point with the loop running, because with the loop held Newton ends in NaN on the
* inner nodes of the off stacks at tt and ff.
Vhold hold_source 0 PWL(0 0 100p 0 115p {vdd})
Rhold hold_source hold 1k
Rrun_hold run_hold 0 1k
Rtap1 tap1 0 1k
Rtap0 tap0 0 1k
Rclear clear 0 1k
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
Cw_hold hold 0 {1f*wire_scale*cap_scale}
Cw_run_hold run_hold 0 {1f*wire_scale*cap_scale}
Cw_tap1 tap1 0 {1f*wire_scale*cap_scale}
Cw_tap0 tap0 0 {1f*wire_scale*cap_scale}

.include ../hierarchy/integrator.sp

* preset the correction 10 mV apart at the integrator's common mode, either way round
.param preset=0.01
.ic v(corr_p)={9/14*vdd+preset/2} v(corr_n)={9/14*vdd-preset/2}

.control
set num_threads=1

* Keep the results in one vector made before the first analysis, so that later analyses can read them.
* 0 and 1 drift, 2 and 3 correction, 4 and 5 balance and 6 pad at the start, 7 and 8 the pad run's steps
let results = vector(9)

* hold with corr_p above corr_n, and read the slope between two averaged windows 0.4 us apart
* Start the windows at 0.4 us, because the inner nodes of the off stacks relax for hundreds of ns after
* the enables fall. The drift moves with the held correction, so both signs are run and the worse is taken.
tran 1n 1200n 0 2n
let corr_diff = (v(corr_p)-v(corr_n))*1000
meas tran plus_early avg corr_diff from=400n to=800n
meas tran plus_late avg corr_diff from=800n to=1200n
let results[0] = (plus_late-plus_early)/0.4
let results[2] = corr_diff[0]
let results[4] = (v(s1_p)[0]-v(s1_n)[0])*1000
let results[6] = v(pad)[0]*1000

* hold with corr_p below corr_n
alterparam preset=-0.01
reset
tran 1n 1200n 0 2n
let corr_diff = (v(corr_p)-v(corr_n))*1000
meas tran minus_early avg corr_diff from=400n to=800n
meas tran minus_late avg corr_diff from=800n to=1200n
let results[1] = (minus_late-minus_early)/0.4
let results[3] = corr_diff[0]
let results[5] = (v(s1_p)[0]-v(s1_n)[0])*1000

* raise the pad about 10 mV through the line, for the input's own gain
alterparam preset=0.01
alterparam line_shift=0.02
reset
tran 20p 40p
let results[7] = v(pad)[0]*1000-results[6]
let results[8] = (v(s1_p)[0]-v(s1_n)[0])*1000-results[4]

* refer the correction pair's gain to the pad, from the two presets 20 mV apart
let corr_gain = (results[4]-results[5])/(results[2]-results[3])
let pad_gain = results[8]/results[7]
let gain = corr_gain/pad_gain
echo "hold_corr_to_pad_gain = $&gain"

* Void the run on a gain of the wrong sign, because corr_p adds to the pad by design.
if corr_gain <= 0
  echo "Error: the correction pair's gain to the input stage's balance is not positive"
end
if pad_gain <= 0
  echo "Error: the pad's gain to the input stage's balance is not positive"
end

* Take the preset whose drift is larger, and keep its sign.
let drift_plus = results[0]
let drift_minus = results[1]
let drift = drift_plus
if abs(drift_minus) > abs(drift_plus)
  let drift = drift_minus
end
let drift_pad = drift*gain
let limit = 1/abs(drift_pad)
echo "hold_drift_plus_mv_per_us = $&drift_plus"
echo "hold_drift_minus_mv_per_us = $&drift_minus"
echo "hold_drift_mv_per_us = $&drift"
echo "hold_drift_pad_mv_per_us = $&drift_pad"
echo "hold_limit_us = $&limit"
.endc

.end
