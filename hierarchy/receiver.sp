* Data receiver
.subckt receiver in out_p out_n tap1 tap0 hold run_hold clear code3 code2 code1 code0 sat4 sat3 sat2 sat1 vdd vss

* bias and reference
xbias vdd vss nbias bias
xladder code3 code2 code1 code0 vref vdd vss reference_ladder

* amplifier chain, one tap a stage
xinput in vref corr_p corr_n s1_p s1_n vdd vss nbias input_stage scale=1
xla1 s1_p s1_n s2_p s2_n vdd vss nbias la_stage size=1 scale=1
xla2 s2_p s2_n s3_p s3_n vdd vss nbias la_stage size=2 scale=1
xla3 s3_p s3_n out_p out_n vdd vss nbias la_stage size=3 scale=1

* peak detectors and saturation flags
xpeak1 s1_p s1_n pk1_p pk1_n mean1 ref1 vdd vss nbias peak_detector size=1
xpeak2 s2_p s2_n pk2_p pk2_n mean2 ref2 vdd vss nbias peak_detector size=2
xpeak3 s3_p s3_n pk3_p pk3_n mean3 ref3 vdd vss nbias peak_detector size=3
xpeak4 out_p out_n pk4_p pk4_n mean4 ref4 vdd vss nbias peak_detector size=4
xsat1 mean1 ref1 sat1 vdd vss nbias sat_comparator
xsat2 mean2 ref2 sat2 vdd vss nbias sat_comparator
xsat3 mean3 ref3 sat3 vdd vss nbias sat_comparator
xsat4 mean4 ref4 sat4 vdd vss nbias sat_comparator

* offset loop
xmux pk1_p pk1_n pk2_p pk2_n pk3_p pk3_n pk4_p pk4_n tap1 tap0 hold run_hold int_p int_n en_a en_b en_c en_d vdd vss tap_mux
xintegrator int_p int_n corr_p corr_n en_a en_b en_c en_d clear vdd vss nbias integrator

* wires between blocks
Cw_nbias nbias vss {1f*wire_scale*cap_scale}
Cw_vref vref vss {1f*wire_scale*cap_scale}
Cw_s1_p s1_p vss {1f*wire_scale*cap_scale}
Cw_s1_n s1_n vss {1f*wire_scale*cap_scale}
Cw_s2_p s2_p vss {1f*wire_scale*cap_scale}
Cw_s2_n s2_n vss {1f*wire_scale*cap_scale}
Cw_s3_p s3_p vss {1f*wire_scale*cap_scale}
Cw_s3_n s3_n vss {1f*wire_scale*cap_scale}
Cw_pk1_p pk1_p vss {1f*wire_scale*cap_scale}
Cw_pk1_n pk1_n vss {1f*wire_scale*cap_scale}
Cw_pk2_p pk2_p vss {1f*wire_scale*cap_scale}
Cw_pk2_n pk2_n vss {1f*wire_scale*cap_scale}
Cw_pk3_p pk3_p vss {1f*wire_scale*cap_scale}
Cw_pk3_n pk3_n vss {1f*wire_scale*cap_scale}
Cw_pk4_p pk4_p vss {1f*wire_scale*cap_scale}
Cw_pk4_n pk4_n vss {1f*wire_scale*cap_scale}
Cw_mean1 mean1 vss {1f*wire_scale*cap_scale}
Cw_ref1 ref1 vss {1f*wire_scale*cap_scale}
Cw_mean2 mean2 vss {1f*wire_scale*cap_scale}
Cw_ref2 ref2 vss {1f*wire_scale*cap_scale}
Cw_mean3 mean3 vss {1f*wire_scale*cap_scale}
Cw_ref3 ref3 vss {1f*wire_scale*cap_scale}
Cw_mean4 mean4 vss {1f*wire_scale*cap_scale}
Cw_ref4 ref4 vss {1f*wire_scale*cap_scale}
Cw_int_p int_p vss {1f*wire_scale*cap_scale}
Cw_int_n int_n vss {1f*wire_scale*cap_scale}
Cw_en_a en_a vss {1f*wire_scale*cap_scale}
Cw_en_b en_b vss {1f*wire_scale*cap_scale}
Cw_en_c en_c vss {1f*wire_scale*cap_scale}
Cw_en_d en_d vss {1f*wire_scale*cap_scale}
Cw_corr_p corr_p vss {1f*wire_scale*cap_scale}
Cw_corr_n corr_n vss {1f*wire_scale*cap_scale}
.ends receiver
