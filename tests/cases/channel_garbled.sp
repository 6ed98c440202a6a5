* Channel with a broken section
.subckt package_channel a1 v a2 a1_far v_far a2_far gnd
Rv_0 v v_0r 1.07
Lv_0 v_0r v_far 2.4e-10 3.1e-10 x
Kva1_0 Lv_0 La1_0 0.23
Cv_0 v_far gnd
.ends package_channel
