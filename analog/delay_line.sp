* Switched-load delay line
.subckt delay_line in_p in_n out_p out_n code3 code2 code1 code0 vdd vss bias

* six equal stages, 0.3 V a side
* Spread the load over six stages, because a stage with a third of the range does not settle
* at 8 GHz and compresses the upper codes to half a step.

* stage 1
Rl1_p vdd s1_p {5k*res_scale}
Rl1_n vdd s1_n {5k*res_scale}
* Keep 8 fins in the input pairs, because with 4 the gain at 8 GHz falls below 1 at ss with
* doubled wires and the clock fades out along the line.
Nin1_p s1_n in_p t1 vss nmos_lvt l=20n nfin=8
Nin1_n s1_p in_n t1 vss nmos_lvt l=20n nfin=8
Nt1 t1 bias vss vss nmos_lvt l=20n nfin=6
* stage 1 load bank, equal R*C bits
* Keep the capacitors off binary, which cancels the fixed switch and gate parasitics and the
* settling loss for 3.2 ps a step at tt.
Cs1p0 s1_p x1p0 {0.265f*cap_scale}
Nx1p0 x1p0 code0 vss vss nmos_lvt l=20n nfin=1
Cs1p1 s1_p x1p1 {0.432f*cap_scale}
Nx1p1 x1p1 code1 vss vss nmos_lvt l=20n nfin=2
Cs1p2 s1_p x1p2 {0.778f*cap_scale}
Nx1p2 x1p2 code2 vss vss nmos_lvt l=20n nfin=4
Cs1p3 s1_p x1p3 {1.47f*cap_scale}
Nx1p3 x1p3 code3 vss vss nmos_lvt l=20n nfin=8
Cs1n0 s1_n x1n0 {0.265f*cap_scale}
Nx1n0 x1n0 code0 vss vss nmos_lvt l=20n nfin=1
Cs1n1 s1_n x1n1 {0.432f*cap_scale}
Nx1n1 x1n1 code1 vss vss nmos_lvt l=20n nfin=2
Cs1n2 s1_n x1n2 {0.778f*cap_scale}
Nx1n2 x1n2 code2 vss vss nmos_lvt l=20n nfin=4
Cs1n3 s1_n x1n3 {1.47f*cap_scale}
Nx1n3 x1n3 code3 vss vss nmos_lvt l=20n nfin=8

* stage 2
Rl2_p vdd s2_p {5k*res_scale}
Rl2_n vdd s2_n {5k*res_scale}
Nin2_p s2_n s1_p t2 vss nmos_lvt l=20n nfin=8
Nin2_n s2_p s1_n t2 vss nmos_lvt l=20n nfin=8
Nt2 t2 bias vss vss nmos_lvt l=20n nfin=6
* stage 2 load bank
Cs2p0 s2_p x2p0 {0.265f*cap_scale}
Nx2p0 x2p0 code0 vss vss nmos_lvt l=20n nfin=1
Cs2p1 s2_p x2p1 {0.432f*cap_scale}
Nx2p1 x2p1 code1 vss vss nmos_lvt l=20n nfin=2
Cs2p2 s2_p x2p2 {0.778f*cap_scale}
Nx2p2 x2p2 code2 vss vss nmos_lvt l=20n nfin=4
Cs2p3 s2_p x2p3 {1.47f*cap_scale}
Nx2p3 x2p3 code3 vss vss nmos_lvt l=20n nfin=8
Cs2n0 s2_n x2n0 {0.265f*cap_scale}
Nx2n0 x2n0 code0 vss vss nmos_lvt l=20n nfin=1
Cs2n1 s2_n x2n1 {0.432f*cap_scale}
Nx2n1 x2n1 code1 vss vss nmos_lvt l=20n nfin=2
Cs2n2 s2_n x2n2 {0.778f*cap_scale}
Nx2n2 x2n2 code2 vss vss nmos_lvt l=20n nfin=4
Cs2n3 s2_n x2n3 {1.47f*cap_scale}
Nx2n3 x2n3 code3 vss vss nmos_lvt l=20n nfin=8

* stage 3
Rl3_p vdd s3_p {5k*res_scale}
Rl3_n vdd s3_n {5k*res_scale}
Nin3_p s3_n s2_p t3 vss nmos_lvt l=20n nfin=8
Nin3_n s3_p s2_n t3 vss nmos_lvt l=20n nfin=8
Nt3 t3 bias vss vss nmos_lvt l=20n nfin=6
* stage 3 load bank
Cs3p0 s3_p x3p0 {0.265f*cap_scale}
Nx3p0 x3p0 code0 vss vss nmos_lvt l=20n nfin=1
Cs3p1 s3_p x3p1 {0.432f*cap_scale}
Nx3p1 x3p1 code1 vss vss nmos_lvt l=20n nfin=2
Cs3p2 s3_p x3p2 {0.778f*cap_scale}
Nx3p2 x3p2 code2 vss vss nmos_lvt l=20n nfin=4
Cs3p3 s3_p x3p3 {1.47f*cap_scale}
Nx3p3 x3p3 code3 vss vss nmos_lvt l=20n nfin=8
Cs3n0 s3_n x3n0 {0.265f*cap_scale}
Nx3n0 x3n0 code0 vss vss nmos_lvt l=20n nfin=1
Cs3n1 s3_n x3n1 {0.432f*cap_scale}
Nx3n1 x3n1 code1 vss vss nmos_lvt l=20n nfin=2
Cs3n2 s3_n x3n2 {0.778f*cap_scale}
Nx3n2 x3n2 code2 vss vss nmos_lvt l=20n nfin=4
Cs3n3 s3_n x3n3 {1.47f*cap_scale}
Nx3n3 x3n3 code3 vss vss nmos_lvt l=20n nfin=8

* stage 4
Rl4_p vdd s4_p {5k*res_scale}
Rl4_n vdd s4_n {5k*res_scale}
Nin4_p s4_n s3_p t4 vss nmos_lvt l=20n nfin=8
Nin4_n s4_p s3_n t4 vss nmos_lvt l=20n nfin=8
Nt4 t4 bias vss vss nmos_lvt l=20n nfin=6
* stage 4 load bank
Cs4p0 s4_p x4p0 {0.265f*cap_scale}
Nx4p0 x4p0 code0 vss vss nmos_lvt l=20n nfin=1
Cs4p1 s4_p x4p1 {0.432f*cap_scale}
Nx4p1 x4p1 code1 vss vss nmos_lvt l=20n nfin=2
Cs4p2 s4_p x4p2 {0.778f*cap_scale}
Nx4p2 x4p2 code2 vss vss nmos_lvt l=20n nfin=4
Cs4p3 s4_p x4p3 {1.47f*cap_scale}
Nx4p3 x4p3 code3 vss vss nmos_lvt l=20n nfin=8
Cs4n0 s4_n x4n0 {0.265f*cap_scale}
Nx4n0 x4n0 code0 vss vss nmos_lvt l=20n nfin=1
Cs4n1 s4_n x4n1 {0.432f*cap_scale}
Nx4n1 x4n1 code1 vss vss nmos_lvt l=20n nfin=2
Cs4n2 s4_n x4n2 {0.778f*cap_scale}
Nx4n2 x4n2 code2 vss vss nmos_lvt l=20n nfin=4
Cs4n3 s4_n x4n3 {1.47f*cap_scale}
Nx4n3 x4n3 code3 vss vss nmos_lvt l=20n nfin=8

* stage 5
Rl5_p vdd s5_p {5k*res_scale}
Rl5_n vdd s5_n {5k*res_scale}
Nin5_p s5_n s4_p t5 vss nmos_lvt l=20n nfin=8
Nin5_n s5_p s4_n t5 vss nmos_lvt l=20n nfin=8
Nt5 t5 bias vss vss nmos_lvt l=20n nfin=6
* stage 5 load bank
Cs5p0 s5_p x5p0 {0.265f*cap_scale}
Nx5p0 x5p0 code0 vss vss nmos_lvt l=20n nfin=1
Cs5p1 s5_p x5p1 {0.432f*cap_scale}
Nx5p1 x5p1 code1 vss vss nmos_lvt l=20n nfin=2
Cs5p2 s5_p x5p2 {0.778f*cap_scale}
Nx5p2 x5p2 code2 vss vss nmos_lvt l=20n nfin=4
Cs5p3 s5_p x5p3 {1.47f*cap_scale}
Nx5p3 x5p3 code3 vss vss nmos_lvt l=20n nfin=8
Cs5n0 s5_n x5n0 {0.265f*cap_scale}
Nx5n0 x5n0 code0 vss vss nmos_lvt l=20n nfin=1
Cs5n1 s5_n x5n1 {0.432f*cap_scale}
Nx5n1 x5n1 code1 vss vss nmos_lvt l=20n nfin=2
Cs5n2 s5_n x5n2 {0.778f*cap_scale}
Nx5n2 x5n2 code2 vss vss nmos_lvt l=20n nfin=4
Cs5n3 s5_n x5n3 {1.47f*cap_scale}
Nx5n3 x5n3 code3 vss vss nmos_lvt l=20n nfin=8

* stage 6
Rl6_p vdd s6_p {5k*res_scale}
Rl6_n vdd s6_n {5k*res_scale}
Nin6_p s6_n s5_p t6 vss nmos_lvt l=20n nfin=8
Nin6_n s6_p s5_n t6 vss nmos_lvt l=20n nfin=8
Nt6 t6 bias vss vss nmos_lvt l=20n nfin=6
* stage 6 load bank
Cs6p0 s6_p x6p0 {0.265f*cap_scale}
Nx6p0 x6p0 code0 vss vss nmos_lvt l=20n nfin=1
Cs6p1 s6_p x6p1 {0.432f*cap_scale}
Nx6p1 x6p1 code1 vss vss nmos_lvt l=20n nfin=2
Cs6p2 s6_p x6p2 {0.778f*cap_scale}
Nx6p2 x6p2 code2 vss vss nmos_lvt l=20n nfin=4
Cs6p3 s6_p x6p3 {1.47f*cap_scale}
Nx6p3 x6p3 code3 vss vss nmos_lvt l=20n nfin=8
Cs6n0 s6_n x6n0 {0.265f*cap_scale}
Nx6n0 x6n0 code0 vss vss nmos_lvt l=20n nfin=1
Cs6n1 s6_n x6n1 {0.432f*cap_scale}
Nx6n1 x6n1 code1 vss vss nmos_lvt l=20n nfin=2
Cs6n2 s6_n x6n2 {0.778f*cap_scale}
Nx6n2 x6n2 code2 vss vss nmos_lvt l=20n nfin=4
Cs6n3 s6_n x6n3 {1.47f*cap_scale}
Nx6n3 x6n3 code3 vss vss nmos_lvt l=20n nfin=8

* output buffer into wire and converter
Rl7_p vdd out_p {2.5k*res_scale}
Rl7_n vdd out_n {2.5k*res_scale}
Nin7_p out_n s6_p t7 vss nmos_lvt l=20n nfin=8
Nin7_n out_p s6_n t7 vss nmos_lvt l=20n nfin=8
Nt7 t7 bias vss vss nmos_lvt l=20n nfin=12

* wire loads
Cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
Cw_s1_p s1_p vss {0.15f*wire_scale*cap_scale}
Cw_s1_n s1_n vss {0.15f*wire_scale*cap_scale}
Cw_x1p0 x1p0 vss {0.15f*wire_scale*cap_scale}
Cw_x1p1 x1p1 vss {0.15f*wire_scale*cap_scale}
Cw_x1p2 x1p2 vss {0.15f*wire_scale*cap_scale}
Cw_x1p3 x1p3 vss {0.15f*wire_scale*cap_scale}
Cw_x1n0 x1n0 vss {0.15f*wire_scale*cap_scale}
Cw_x1n1 x1n1 vss {0.15f*wire_scale*cap_scale}
Cw_x1n2 x1n2 vss {0.15f*wire_scale*cap_scale}
Cw_x1n3 x1n3 vss {0.15f*wire_scale*cap_scale}
Cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
Cw_s2_p s2_p vss {0.15f*wire_scale*cap_scale}
Cw_s2_n s2_n vss {0.15f*wire_scale*cap_scale}
Cw_x2p0 x2p0 vss {0.15f*wire_scale*cap_scale}
Cw_x2p1 x2p1 vss {0.15f*wire_scale*cap_scale}
Cw_x2p2 x2p2 vss {0.15f*wire_scale*cap_scale}
Cw_x2p3 x2p3 vss {0.15f*wire_scale*cap_scale}
Cw_x2n0 x2n0 vss {0.15f*wire_scale*cap_scale}
Cw_x2n1 x2n1 vss {0.15f*wire_scale*cap_scale}
Cw_x2n2 x2n2 vss {0.15f*wire_scale*cap_scale}
Cw_x2n3 x2n3 vss {0.15f*wire_scale*cap_scale}
Cw_t3 t3 vss {0.15f*wire_scale*cap_scale}
Cw_s3_p s3_p vss {0.15f*wire_scale*cap_scale}
Cw_s3_n s3_n vss {0.15f*wire_scale*cap_scale}
Cw_x3p0 x3p0 vss {0.15f*wire_scale*cap_scale}
Cw_x3p1 x3p1 vss {0.15f*wire_scale*cap_scale}
Cw_x3p2 x3p2 vss {0.15f*wire_scale*cap_scale}
Cw_x3p3 x3p3 vss {0.15f*wire_scale*cap_scale}
Cw_x3n0 x3n0 vss {0.15f*wire_scale*cap_scale}
Cw_x3n1 x3n1 vss {0.15f*wire_scale*cap_scale}
Cw_x3n2 x3n2 vss {0.15f*wire_scale*cap_scale}
Cw_x3n3 x3n3 vss {0.15f*wire_scale*cap_scale}
Cw_t4 t4 vss {0.15f*wire_scale*cap_scale}
Cw_s4_p s4_p vss {0.15f*wire_scale*cap_scale}
Cw_s4_n s4_n vss {0.15f*wire_scale*cap_scale}
Cw_x4p0 x4p0 vss {0.15f*wire_scale*cap_scale}
Cw_x4p1 x4p1 vss {0.15f*wire_scale*cap_scale}
Cw_x4p2 x4p2 vss {0.15f*wire_scale*cap_scale}
Cw_x4p3 x4p3 vss {0.15f*wire_scale*cap_scale}
Cw_x4n0 x4n0 vss {0.15f*wire_scale*cap_scale}
Cw_x4n1 x4n1 vss {0.15f*wire_scale*cap_scale}
Cw_x4n2 x4n2 vss {0.15f*wire_scale*cap_scale}
Cw_x4n3 x4n3 vss {0.15f*wire_scale*cap_scale}
Cw_t5 t5 vss {0.15f*wire_scale*cap_scale}
Cw_s5_p s5_p vss {0.15f*wire_scale*cap_scale}
Cw_s5_n s5_n vss {0.15f*wire_scale*cap_scale}
Cw_x5p0 x5p0 vss {0.15f*wire_scale*cap_scale}
Cw_x5p1 x5p1 vss {0.15f*wire_scale*cap_scale}
Cw_x5p2 x5p2 vss {0.15f*wire_scale*cap_scale}
Cw_x5p3 x5p3 vss {0.15f*wire_scale*cap_scale}
Cw_x5n0 x5n0 vss {0.15f*wire_scale*cap_scale}
Cw_x5n1 x5n1 vss {0.15f*wire_scale*cap_scale}
Cw_x5n2 x5n2 vss {0.15f*wire_scale*cap_scale}
Cw_x5n3 x5n3 vss {0.15f*wire_scale*cap_scale}
Cw_t6 t6 vss {0.15f*wire_scale*cap_scale}
Cw_s6_p s6_p vss {0.15f*wire_scale*cap_scale}
Cw_s6_n s6_n vss {0.15f*wire_scale*cap_scale}
Cw_t7 t7 vss {0.15f*wire_scale*cap_scale}
Cw_x6p0 x6p0 vss {0.15f*wire_scale*cap_scale}
Cw_x6p1 x6p1 vss {0.15f*wire_scale*cap_scale}
Cw_x6p2 x6p2 vss {0.15f*wire_scale*cap_scale}
Cw_x6p3 x6p3 vss {0.15f*wire_scale*cap_scale}
Cw_x6n0 x6n0 vss {0.15f*wire_scale*cap_scale}
Cw_x6n1 x6n1 vss {0.15f*wire_scale*cap_scale}
Cw_x6n2 x6n2 vss {0.15f*wire_scale*cap_scale}
Cw_x6n3 x6n3 vss {0.15f*wire_scale*cap_scale}
.ends delay_line
