* Integrator unit cell
.subckt integrator_cell int_p int_n out_p out_n enable clear vdd vss bias

* clear complement
Ninv_clear_p clear_b clear vdd vdd pmos_lvt l=20n nfin=1
Ninv_clear_n clear_b clear vss vss nmos_lvt l=20n nfin=1

* tail, eight-high stack for 1.24 uA, cut by enable
Nenable_tail tail_foot enable vss vss nmos_lvt l=20n nfin=2
Ntail1 tail bias ts1 vss nmos_lvt l=20n nfin=1
Ntail2 ts1 bias ts2 vss nmos_lvt l=20n nfin=1
Ntail3 ts2 bias ts3 vss nmos_lvt l=20n nfin=1
Ntail4 ts3 bias ts4 vss nmos_lvt l=20n nfin=1
Ntail5 ts4 bias ts5 vss nmos_lvt l=20n nfin=1
Ntail6 ts5 bias ts6 vss nmos_lvt l=20n nfin=1
Ntail7 ts6 bias ts7 vss nmos_lvt l=20n nfin=1
Ntail8 ts7 bias tail_foot vss nmos_lvt l=20n nfin=1

* input pair, eight-high stacks of 64 fins
* A stack acts as one long device, so its output resistance rises while the subthreshold gm holds.
* rvt keeps the tail in saturation at the 0.35 to 0.55 V peak levels.
Nin_p1 out_p int_p ip1 vss nmos_rvt l=20n nfin=64
Nin_p2 ip1 int_p ip2 vss nmos_rvt l=20n nfin=64
Nin_p3 ip2 int_p ip3 vss nmos_rvt l=20n nfin=64
Nin_p4 ip3 int_p ip4 vss nmos_rvt l=20n nfin=64
Nin_p5 ip4 int_p ip5 vss nmos_rvt l=20n nfin=64
Nin_p6 ip5 int_p ip6 vss nmos_rvt l=20n nfin=64
Nin_p7 ip6 int_p ip7 vss nmos_rvt l=20n nfin=64
Nin_p8 ip7 int_p tail vss nmos_rvt l=20n nfin=64
Nin_n1 out_n int_n in1 vss nmos_rvt l=20n nfin=64
Nin_n2 in1 int_n in2 vss nmos_rvt l=20n nfin=64
Nin_n3 in2 int_n in3 vss nmos_rvt l=20n nfin=64
Nin_n4 in3 int_n in4 vss nmos_rvt l=20n nfin=64
Nin_n5 in4 int_n in5 vss nmos_rvt l=20n nfin=64
Nin_n6 in5 int_n in6 vss nmos_rvt l=20n nfin=64
Nin_n7 in6 int_n in7 vss nmos_rvt l=20n nfin=64
Nin_n8 in7 int_n tail vss nmos_rvt l=20n nfin=64

* current source loads, four-high stacks of 128 fins, rvt for low leakage while off
Nload_p1 out_p load_gate lp1 vdd pmos_rvt l=20n nfin=128
Nload_p2 lp1 load_gate lp2 vdd pmos_rvt l=20n nfin=128
Nload_p3 lp2 load_gate lp3 vdd pmos_rvt l=20n nfin=128
Nload_p4 lp3 load_gate vdd vdd pmos_rvt l=20n nfin=128
Nload_n1 out_n load_gate ln1 vdd pmos_rvt l=20n nfin=128
Nload_n2 ln1 load_gate ln2 vdd pmos_rvt l=20n nfin=128
Nload_n3 ln2 load_gate ln3 vdd pmos_rvt l=20n nfin=128
Nload_n4 ln3 load_gate vdd vdd pmos_rvt l=20n nfin=128

* common-mode reference, 9/14 of vdd (0.45 V at tt) from an eighth of the divider
Rcm_top vdd cm_ref {2.857e6*res_scale}
Rcm_bottom cm_ref vss {5.143e6*res_scale}

* common-mode feedback pair on an eight-high tail for about 1.24 uA, the reference side sets the load
* current through a diode of the loads' size, so the loads mirror it 1 to 1
Ncm_tail_enable cm_foot enable vss vss nmos_lvt l=20n nfin=2
Ncm_tail1 cm_tail bias cs1 vss nmos_lvt l=20n nfin=1
Ncm_tail2 cs1 bias cs2 vss nmos_lvt l=20n nfin=1
Ncm_tail3 cs2 bias cs3 vss nmos_lvt l=20n nfin=1
Ncm_tail4 cs3 bias cs4 vss nmos_lvt l=20n nfin=1
Ncm_tail5 cs4 bias cs5 vss nmos_lvt l=20n nfin=1
Ncm_tail6 cs5 bias cs6 vss nmos_lvt l=20n nfin=1
Ncm_tail7 cs6 bias cs7 vss nmos_lvt l=20n nfin=1
Ncm_tail8 cs7 bias cm_foot vss nmos_lvt l=20n nfin=1
Ncm_sense_p vdd out_p cm_tail vss nmos_rvt l=20n nfin=4
Ncm_sense_n vdd out_n cm_tail vss nmos_rvt l=20n nfin=4
Ncm_ref load_gate cm_ref cm_tail vss nmos_rvt l=20n nfin=8
Ndiode1 load_gate load_gate dd1 vdd pmos_rvt l=20n nfin=128
Ndiode2 dd1 load_gate dd2 vdd pmos_rvt l=20n nfin=128
Ndiode3 dd2 load_gate dd3 vdd pmos_rvt l=20n nfin=128
Ndiode4 dd3 load_gate vdd vdd pmos_rvt l=20n nfin=128

* Pull the load gate to vdd while disabled, so an idle cell neither charges nor loads the common capacitor.
Nload_off load_gate enable vdd vdd pmos_lvt l=20n nfin=1

* eighth of the integrating capacitor, 0.8 pF a side
Cint_p out_p vss {0.8p*cap_scale}
Cint_n out_n vss {0.8p*cap_scale}

* eighth of the clear switch
Nclear_n out_p clear out_n vss nmos_lvt l=20n nfin=2
Nclear_p out_p clear_b out_n vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_clear_b clear_b vss {0.15f*wire_scale*cap_scale}
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_tail_foot tail_foot vss {0.15f*wire_scale*cap_scale}
Cw_load_gate load_gate vss {0.15f*wire_scale*cap_scale}
Cw_cm_ref cm_ref vss {0.15f*wire_scale*cap_scale}
Cw_cm_tail cm_tail vss {0.15f*wire_scale*cap_scale}
Cw_cm_foot cm_foot vss {0.15f*wire_scale*cap_scale}
Cw_ts1 ts1 vss {0.15f*wire_scale*cap_scale}
Cw_ts2 ts2 vss {0.15f*wire_scale*cap_scale}
Cw_ts3 ts3 vss {0.15f*wire_scale*cap_scale}
Cw_ts4 ts4 vss {0.15f*wire_scale*cap_scale}
Cw_ts5 ts5 vss {0.15f*wire_scale*cap_scale}
Cw_ts6 ts6 vss {0.15f*wire_scale*cap_scale}
Cw_ts7 ts7 vss {0.15f*wire_scale*cap_scale}
Cw_ip1 ip1 vss {0.15f*wire_scale*cap_scale}
Cw_ip2 ip2 vss {0.15f*wire_scale*cap_scale}
Cw_ip3 ip3 vss {0.15f*wire_scale*cap_scale}
Cw_ip4 ip4 vss {0.15f*wire_scale*cap_scale}
Cw_ip5 ip5 vss {0.15f*wire_scale*cap_scale}
Cw_ip6 ip6 vss {0.15f*wire_scale*cap_scale}
Cw_ip7 ip7 vss {0.15f*wire_scale*cap_scale}
Cw_in1 in1 vss {0.15f*wire_scale*cap_scale}
Cw_in2 in2 vss {0.15f*wire_scale*cap_scale}
Cw_in3 in3 vss {0.15f*wire_scale*cap_scale}
Cw_in4 in4 vss {0.15f*wire_scale*cap_scale}
Cw_in5 in5 vss {0.15f*wire_scale*cap_scale}
Cw_in6 in6 vss {0.15f*wire_scale*cap_scale}
Cw_in7 in7 vss {0.15f*wire_scale*cap_scale}
Cw_lp1 lp1 vss {0.15f*wire_scale*cap_scale}
Cw_lp2 lp2 vss {0.15f*wire_scale*cap_scale}
Cw_lp3 lp3 vss {0.15f*wire_scale*cap_scale}
Cw_ln1 ln1 vss {0.15f*wire_scale*cap_scale}
Cw_ln2 ln2 vss {0.15f*wire_scale*cap_scale}
Cw_ln3 ln3 vss {0.15f*wire_scale*cap_scale}
Cw_cs1 cs1 vss {0.15f*wire_scale*cap_scale}
Cw_cs2 cs2 vss {0.15f*wire_scale*cap_scale}
Cw_cs3 cs3 vss {0.15f*wire_scale*cap_scale}
Cw_cs4 cs4 vss {0.15f*wire_scale*cap_scale}
Cw_cs5 cs5 vss {0.15f*wire_scale*cap_scale}
Cw_cs6 cs6 vss {0.15f*wire_scale*cap_scale}
Cw_cs7 cs7 vss {0.15f*wire_scale*cap_scale}
Cw_dd1 dd1 vss {0.15f*wire_scale*cap_scale}
Cw_dd2 dd2 vss {0.15f*wire_scale*cap_scale}
Cw_dd3 dd3 vss {0.15f*wire_scale*cap_scale}
.ends integrator_cell
