* Tap multiplexer
.subckt tap_mux p1 n1 p2 n2 p3 n3 p4 n4 tap1 tap0 hold run_hold int_p int_n en_a en_b en_c en_d vdd vss

* tap select complements
Ninv_tap1_p tap1_b tap1 vdd vdd pmos_lvt l=20n nfin=1
Ninv_tap1_n tap1_b tap1 vss vss nmos_lvt l=20n nfin=1
Ninv_tap0_p tap0_b tap0 vdd vdd pmos_lvt l=20n nfin=1
Ninv_tap0_n tap0_b tap0 vss vss nmos_lvt l=20n nfin=1

* one-hot tap decode, select_k is high for tap k
Ndec1_pa dec1_mid tap1 vdd vdd pmos_lvt l=20n nfin=2
Ndec1_pb select1 tap0 dec1_mid vdd pmos_lvt l=20n nfin=2
Ndec1_na select1 tap1 vss vss nmos_lvt l=20n nfin=1
Ndec1_nb select1 tap0 vss vss nmos_lvt l=20n nfin=1
Ndec2_pa dec2_mid tap1 vdd vdd pmos_lvt l=20n nfin=2
Ndec2_pb select2 tap0_b dec2_mid vdd pmos_lvt l=20n nfin=2
Ndec2_na select2 tap1 vss vss nmos_lvt l=20n nfin=1
Ndec2_nb select2 tap0_b vss vss nmos_lvt l=20n nfin=1
Ndec3_pa dec3_mid tap1_b vdd vdd pmos_lvt l=20n nfin=2
Ndec3_pb select3 tap0 dec3_mid vdd pmos_lvt l=20n nfin=2
Ndec3_na select3 tap1_b vss vss nmos_lvt l=20n nfin=1
Ndec3_nb select3 tap0 vss vss nmos_lvt l=20n nfin=1
Ndec4_pa dec4_mid tap1_b vdd vdd pmos_lvt l=20n nfin=2
Ndec4_pb select4 tap0_b dec4_mid vdd pmos_lvt l=20n nfin=2
Ndec4_na select4 tap1_b vss vss nmos_lvt l=20n nfin=1
Ndec4_nb select4 tap0_b vss vss nmos_lvt l=20n nfin=1
Ninv_select1_p select1_b select1 vdd vdd pmos_lvt l=20n nfin=1
Ninv_select1_n select1_b select1 vss vss nmos_lvt l=20n nfin=1
Ninv_select2_p select2_b select2 vdd vdd pmos_lvt l=20n nfin=1
Ninv_select2_n select2_b select2 vss vss nmos_lvt l=20n nfin=1
Ninv_select3_p select3_b select3 vdd vdd pmos_lvt l=20n nfin=1
Ninv_select3_n select3_b select3 vss vss nmos_lvt l=20n nfin=1
Ninv_select4_p select4_b select4 vdd vdd pmos_lvt l=20n nfin=1
Ninv_select4_n select4_b select4 vss vss nmos_lvt l=20n nfin=1

* peak pair switches, complementary so that levels from 0.3 to 0.6 V pass
Npass_p1_n p1 select1 int_p vss nmos_lvt l=20n nfin=2
Npass_p1_p p1 select1_b int_p vdd pmos_lvt l=20n nfin=2
Npass_n1_n n1 select1 int_n vss nmos_lvt l=20n nfin=2
Npass_n1_p n1 select1_b int_n vdd pmos_lvt l=20n nfin=2
Npass_p2_n p2 select2 int_p vss nmos_lvt l=20n nfin=2
Npass_p2_p p2 select2_b int_p vdd pmos_lvt l=20n nfin=2
Npass_n2_n n2 select2 int_n vss nmos_lvt l=20n nfin=2
Npass_n2_p n2 select2_b int_n vdd pmos_lvt l=20n nfin=2
Npass_p3_n p3 select3 int_p vss nmos_lvt l=20n nfin=2
Npass_p3_p p3 select3_b int_p vdd pmos_lvt l=20n nfin=2
Npass_n3_n n3 select3 int_n vss nmos_lvt l=20n nfin=2
Npass_n3_p n3 select3_b int_n vdd pmos_lvt l=20n nfin=2
Npass_p4_n p4 select4 int_p vss nmos_lvt l=20n nfin=2
Npass_p4_p p4 select4_b int_p vdd pmos_lvt l=20n nfin=2
Npass_n4_n n4 select4 int_n vss nmos_lvt l=20n nfin=2
Npass_n4_p n4 select4_b int_n vdd pmos_lvt l=20n nfin=2

* either hold, from the logic or from activity_hold
Nheld_pa held_mid hold vdd vdd pmos_lvt l=20n nfin=2
Nheld_pb running run_hold held_mid vdd pmos_lvt l=20n nfin=2
Nheld_na running hold vss vss nmos_lvt l=20n nfin=1
Nheld_nb running run_hold vss vss nmos_lvt l=20n nfin=1
Ninv_running_p held running vdd vdd pmos_lvt l=20n nfin=1
Ninv_running_n held running vss vss nmos_lvt l=20n nfin=1

* group enables, none while either hold is high
* en_d serves every tap, en_c taps 1 and 2, en_a taps 1 and 3, en_b tap 1 only
Ngate_d_p en_d held vdd vdd pmos_lvt l=20n nfin=2
Ngate_d_n en_d held vss vss nmos_lvt l=20n nfin=1
Ngate_c_pa gate_c_mid held vdd vdd pmos_lvt l=20n nfin=2
Ngate_c_pb en_c tap1 gate_c_mid vdd pmos_lvt l=20n nfin=2
Ngate_c_na en_c held vss vss nmos_lvt l=20n nfin=1
Ngate_c_nb en_c tap1 vss vss nmos_lvt l=20n nfin=1
Ngate_a_pa gate_a_mid held vdd vdd pmos_lvt l=20n nfin=2
Ngate_a_pb en_a tap0 gate_a_mid vdd pmos_lvt l=20n nfin=2
Ngate_a_na en_a held vss vss nmos_lvt l=20n nfin=1
Ngate_a_nb en_a tap0 vss vss nmos_lvt l=20n nfin=1
Ngate_b_pa gate_b_mid1 held vdd vdd pmos_lvt l=20n nfin=3
Ngate_b_pb gate_b_mid2 tap1 gate_b_mid1 vdd pmos_lvt l=20n nfin=3
Ngate_b_pc en_b tap0 gate_b_mid2 vdd pmos_lvt l=20n nfin=3
Ngate_b_na en_b held vss vss nmos_lvt l=20n nfin=1
Ngate_b_nb en_b tap1 vss vss nmos_lvt l=20n nfin=1
Ngate_b_nc en_b tap0 vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_tap1_b tap1_b vss {0.15f*wire_scale*cap_scale}
Cw_tap0_b tap0_b vss {0.15f*wire_scale*cap_scale}
Cw_select1 select1 vss {0.15f*wire_scale*cap_scale}
Cw_select1_b select1_b vss {0.15f*wire_scale*cap_scale}
Cw_select2 select2 vss {0.15f*wire_scale*cap_scale}
Cw_select2_b select2_b vss {0.15f*wire_scale*cap_scale}
Cw_select3 select3 vss {0.15f*wire_scale*cap_scale}
Cw_select3_b select3_b vss {0.15f*wire_scale*cap_scale}
Cw_select4 select4 vss {0.15f*wire_scale*cap_scale}
Cw_select4_b select4_b vss {0.15f*wire_scale*cap_scale}
Cw_dec1_mid dec1_mid vss {0.15f*wire_scale*cap_scale}
Cw_dec2_mid dec2_mid vss {0.15f*wire_scale*cap_scale}
Cw_dec3_mid dec3_mid vss {0.15f*wire_scale*cap_scale}
Cw_dec4_mid dec4_mid vss {0.15f*wire_scale*cap_scale}
Cw_gate_a_mid gate_a_mid vss {0.15f*wire_scale*cap_scale}
Cw_gate_b_mid1 gate_b_mid1 vss {0.15f*wire_scale*cap_scale}
Cw_gate_b_mid2 gate_b_mid2 vss {0.15f*wire_scale*cap_scale}
Cw_gate_c_mid gate_c_mid vss {0.15f*wire_scale*cap_scale}
Cw_held_mid held_mid vss {0.15f*wire_scale*cap_scale}
Cw_running running vss {0.15f*wire_scale*cap_scale}
Cw_held held vss {0.15f*wire_scale*cap_scale}
.ends tap_mux
