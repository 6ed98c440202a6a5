* Package trace stand-in
.subckt package_trace near far gnd
* ladder of 16 sections, 80 ps and 50 ohm
Rt0 near t0m 2
Lt0 t0m t1 250p
Ct0 t1 gnd 100f
Rt1 t1 t1m 2
Lt1 t1m t2 250p
Ct1 t2 gnd 100f
Rt2 t2 t2m 2
Lt2 t2m t3 250p
Ct2 t3 gnd 100f
Rt3 t3 t3m 2
Lt3 t3m t4 250p
Ct3 t4 gnd 100f
Rt4 t4 t4m 2
Lt4 t4m t5 250p
Ct4 t5 gnd 100f
Rt5 t5 t5m 2
Lt5 t5m t6 250p
Ct5 t6 gnd 100f
Rt6 t6 t6m 2
Lt6 t6m t7 250p
Ct6 t7 gnd 100f
Rt7 t7 t7m 2
Lt7 t7m t8 250p
Ct7 t8 gnd 100f
Rt8 t8 t8m 2
Lt8 t8m t9 250p
Ct8 t9 gnd 100f
Rt9 t9 t9m 2
Lt9 t9m t10 250p
Ct9 t10 gnd 100f
Rt10 t10 t10m 2
Lt10 t10m t11 250p
Ct10 t11 gnd 100f
Rt11 t11 t11m 2
Lt11 t11m t12 250p
Ct11 t12 gnd 100f
Rt12 t12 t12m 2
Lt12 t12m t13 250p
Ct12 t13 gnd 100f
Rt13 t13 t13m 2
Lt13 t13m t14 250p
Ct13 t14 gnd 100f
Rt14 t14 t14m 2
Lt14 t14m t15 250p
Ct14 t15 gnd 100f
Rt15 t15 t15m 2
Lt15 t15m far 250p
Ct15 far gnd 100f
.ends package_trace
