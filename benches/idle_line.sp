* Idle line against the offset loop

* supplies and bias
Vsupply vdd 0 {vdd}
xbias vdd 0 nbias bias

* reference 10 mV above the pad mid-level at tt, from a divider
* A divider stands in for the ladder here because the ladder's 160 devices would add a sixth to the run time.
Rref_top vdd vref {90*res_scale}
Rref_bottom vref 0 {610*res_scale}

* Hold the pad at its mid-level for 0.1 ns, so the operating point is the loop's own null, then let the
* line idle at vdd as it does between bursts, through 50 ohm with a 15 ps edge.
Vdata data 0 PWL(0 {5*vdd/7} 100p {5*vdd/7} 115p {vdd})
Rsource data pad {50*res_scale}
xpad pad vdd 0 rx_pad

* amplifier to tap 2, with the next stages' detectors as loads
xinput pad vref corr_p corr_n s1_p s1_n vdd 0 nbias input_stage
xla1 s1_p s1_n s2_p s2_n vdd 0 nbias la_stage size=1
xla2 s2_p s2_n s3_p s3_n vdd 0 nbias la_stage size=2
xpeak1 s1_p s1_n pk1_p pk1_n mean1 ref1 vdd 0 nbias peak_detector size=1
xpeak2 s2_p s2_n pk2_p pk2_n mean2 ref2 vdd 0 nbias peak_detector size=2
xpeak3 s3_p s3_n pk3_p pk3_n mean3 ref3 vdd 0 nbias peak_detector size=3

* loop closed on tap 1 and never cleared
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

.control
set num_threads=1

* start from the loop's null with the pad at its mid-level
tran 2p 40n 0 20p
let corr_diff = (v(corr_p)-v(corr_n))*1000

* correction at the null and after 20 and 40 ns of idle line
meas tran corr_null_mv find corr_diff at=0.1n
meas tran corr_20ns_mv find corr_diff at=20n
meas tran corr_40ns_mv find corr_diff at=39.9n
let drift = (corr_20ns_mv - corr_40ns_mv) / 19.9
echo "idle_drift_mv_per_ns = $&drift"
.endc
.end
