* Package channel stand-in
.subckt package_channel a1 v a2 a1_far v_far a2_far gnd
* three ladders of 16 sections, 80 ps and 50 ohm
Ra0 a1 a0m 2
La0 a0m a1 250p
Ca0 a1 gnd 100f
Ra1 a1 a1m 2
La1 a1m a2 250p
Ca1 a2 gnd 100f
Ra2 a2 a2m 2
La2 a2m a3 250p
Ca2 a3 gnd 100f
Ra3 a3 a3m 2
La3 a3m a4 250p
Ca3 a4 gnd 100f
Ra4 a4 a4m 2
La4 a4m a5 250p
Ca4 a5 gnd 100f
Ra5 a5 a5m 2
La5 a5m a6 250p
Ca5 a6 gnd 100f
Ra6 a6 a6m 2
La6 a6m a7 250p
Ca6 a7 gnd 100f
Ra7 a7 a7m 2
La7 a7m a8 250p
Ca7 a8 gnd 100f
Ra8 a8 a8m 2
La8 a8m a9 250p
Ca8 a9 gnd 100f
Ra9 a9 a9m 2
La9 a9m a10 250p
Ca9 a10 gnd 100f
Ra10 a10 a10m 2
La10 a10m a11 250p
Ca10 a11 gnd 100f
Ra11 a11 a11m 2
La11 a11m a12 250p
Ca11 a12 gnd 100f
Ra12 a12 a12m 2
La12 a12m a13 250p
Ca12 a13 gnd 100f
Ra13 a13 a13m 2
La13 a13m a14 250p
Ca13 a14 gnd 100f
Ra14 a14 a14m 2
La14 a14m a15 250p
Ca14 a15 gnd 100f
Ra15 a15 a15m 2
La15 a15m a1_far 250p
Ca15 a1_far gnd 100f
Rv0 v v0m 2
Lv0 v0m v1 250p
Cv0 v1 gnd 100f
Rv1 v1 v1m 2
Lv1 v1m v2 250p
Cv1 v2 gnd 100f
Rv2 v2 v2m 2
Lv2 v2m v3 250p
Cv2 v3 gnd 100f
Rv3 v3 v3m 2
Lv3 v3m v4 250p
Cv3 v4 gnd 100f
Rv4 v4 v4m 2
Lv4 v4m v5 250p
Cv4 v5 gnd 100f
Rv5 v5 v5m 2
Lv5 v5m v6 250p
Cv5 v6 gnd 100f
Rv6 v6 v6m 2
Lv6 v6m v7 250p
Cv6 v7 gnd 100f
Rv7 v7 v7m 2
Lv7 v7m v8 250p
Cv7 v8 gnd 100f
Rv8 v8 v8m 2
Lv8 v8m v9 250p
Cv8 v9 gnd 100f
Rv9 v9 v9m 2
Lv9 v9m v10 250p
Cv9 v10 gnd 100f
Rv10 v10 v10m 2
Lv10 v10m v11 250p
Cv10 v11 gnd 100f
Rv11 v11 v11m 2
Lv11 v11m v12 250p
Cv11 v12 gnd 100f
Rv12 v12 v12m 2
Lv12 v12m v13 250p
Cv12 v13 gnd 100f
Rv13 v13 v13m 2
Lv13 v13m v14 250p
Cv13 v14 gnd 100f
Rv14 v14 v14m 2
Lv14 v14m v15 250p
Cv14 v15 gnd 100f
Rv15 v15 v15m 2
Lv15 v15m v_far 250p
Cv15 v_far gnd 100f
Rb0 a2 b0m 2
Lb0 b0m b1 250p
Cb0 b1 gnd 100f
Rb1 b1 b1m 2
Lb1 b1m b2 250p
Cb1 b2 gnd 100f
Rb2 b2 b2m 2
Lb2 b2m b3 250p
Cb2 b3 gnd 100f
Rb3 b3 b3m 2
Lb3 b3m b4 250p
Cb3 b4 gnd 100f
Rb4 b4 b4m 2
Lb4 b4m b5 250p
Cb4 b5 gnd 100f
Rb5 b5 b5m 2
Lb5 b5m b6 250p
Cb5 b6 gnd 100f
Rb6 b6 b6m 2
Lb6 b6m b7 250p
Cb6 b7 gnd 100f
Rb7 b7 b7m 2
Lb7 b7m b8 250p
Cb7 b8 gnd 100f
Rb8 b8 b8m 2
Lb8 b8m b9 250p
Cb8 b9 gnd 100f
Rb9 b9 b9m 2
Lb9 b9m b10 250p
Cb9 b10 gnd 100f
Rb10 b10 b10m 2
Lb10 b10m b11 250p
Cb10 b11 gnd 100f
Rb11 b11 b11m 2
Lb11 b11m b12 250p
Cb11 b12 gnd 100f
Rb12 b12 b12m 2
Lb12 b12m b13 250p
Cb12 b13 gnd 100f
Rb13 b13 b13m 2
Lb13 b13m b14 250p
Cb13 b14 gnd 100f
Rb14 b14 b14m 2
Lb14 b14m b15 250p
Cb14 b15 gnd 100f
Rb15 b15 b15m 2
Lb15 b15m a2_far 250p
Cb15 a2_far gnd 100f
* neighbour coupling
Cav0 a1 v1 8f
Cbv0 b1 v1 8f
Cav1 a2 v2 8f
Cbv1 b2 v2 8f
Cav2 a3 v3 8f
Cbv2 b3 v3 8f
Cav3 a4 v4 8f
Cbv3 b4 v4 8f
Cav4 a5 v5 8f
Cbv4 b5 v5 8f
Cav5 a6 v6 8f
Cbv5 b6 v6 8f
Cav6 a7 v7 8f
Cbv6 b7 v7 8f
Cav7 a8 v8 8f
Cbv7 b8 v8 8f
Cav8 a9 v9 8f
Cbv8 b9 v9 8f
Cav9 a10 v10 8f
Cbv9 b10 v10 8f
Cav10 a11 v11 8f
Cbv10 b11 v11 8f
Cav11 a12 v12 8f
Cbv11 b12 v12 8f
Cav12 a13 v13 8f
Cbv12 b13 v13 8f
Cav13 a14 v14 8f
Cbv13 b14 v14 8f
Cav14 a15 v15 8f
Cbv14 b15 v15 8f
Cav15 a1_far v_far 8f
Cbv15 a2_far v_far 8f
.ends package_channel
