* Reference ladder
.subckt reference_ladder code3 code2 code1 code0 vref vdd vss

* string, 28.6 uA and 4 mV a step about 6/7 vdd
* Two diode thresholds set the step instead of vdd, so it holds over the supply's 5%. Tap 15 divides 1 : 6
* between vdd and the lower diode's Vgs, tap 0 between vdd less the upper diode's Vgs and vss, so both ends
* move as 6/7 vdd. A threshold offset of either diode moves the centre by about 0.1 mV per mV.
Rtop vdd tap15 {861*res_scale}
Rtop_diode tap15 above_vss {5166*res_scale}
Xstep15 tap15 tap14 vss ladder_step
Xstep14 tap14 tap13 vss ladder_step
Xstep13 tap13 tap12 vss ladder_step
Xstep12 tap12 tap11 vss ladder_step
Xstep11 tap11 tap10 vss ladder_step
Xstep10 tap10 tap9 vss ladder_step
Xstep9 tap9 tap8 vss ladder_step
Xstep8 tap8 tap7 vss ladder_step
Xstep7 tap7 tap6 vss ladder_step
Xstep6 tap6 tap5 vss ladder_step
Xstep5 tap5 tap4 vss ladder_step
Xstep4 tap4 tap3 vss ladder_step
Xstep3 tap3 tap2 vss ladder_step
Xstep2 tap2 tap1 vss ladder_step
Xstep1 tap1 tap0 vss ladder_step
Rbottom_diode tap0 below_vdd {12640*res_scale}
Rbottom tap0 vss {75840*res_scale}

* diode references, 7 and 10 uA a fin at tt
Nlower above_vss above_vss vss vss nmos_lvt l=20n nfin=8
Nupper vdd vdd below_vdd vss nmos_lvt l=20n nfin=4
Rupper below_vdd vss {4976*res_scale}

* code complements
Xinvert0 code0 codeb0 vdd vss ladder_inverter
Xinvert1 code1 codeb1 vdd vss ladder_inverter
Xinvert2 code2 codeb2 vdd vss ladder_inverter
Xinvert3 code3 codeb3 vdd vss ladder_inverter

* switch tree, one bit a level
Xpair0 tap0 tap1 pair0 code0 codeb0 vdd vss ladder_select
Xpair1 tap2 tap3 pair1 code0 codeb0 vdd vss ladder_select
Xpair2 tap4 tap5 pair2 code0 codeb0 vdd vss ladder_select
Xpair3 tap6 tap7 pair3 code0 codeb0 vdd vss ladder_select
Xpair4 tap8 tap9 pair4 code0 codeb0 vdd vss ladder_select
Xpair5 tap10 tap11 pair5 code0 codeb0 vdd vss ladder_select
Xpair6 tap12 tap13 pair6 code0 codeb0 vdd vss ladder_select
Xpair7 tap14 tap15 pair7 code0 codeb0 vdd vss ladder_select
Xquad0 pair0 pair1 quad0 code1 codeb1 vdd vss ladder_select
Xquad1 pair2 pair3 quad1 code1 codeb1 vdd vss ladder_select
Xquad2 pair4 pair5 quad2 code1 codeb1 vdd vss ladder_select
Xquad3 pair6 pair7 quad3 code1 codeb1 vdd vss ladder_select
Xoctet0 quad0 quad1 octet0 code2 codeb2 vdd vss ladder_select
Xoctet1 quad2 quad3 octet1 code2 codeb2 vdd vss ladder_select
Xhalf octet0 octet1 vref code3 codeb3 vdd vss ladder_select

* decoupling against the input stages' kickback
Cdecouple vref vss {0.7p*cap_scale}

* wire loads
Cw_tap0 tap0 vss {0.15f*wire_scale*cap_scale}
Cw_above_vss above_vss vss {0.15f*wire_scale*cap_scale}
Cw_below_vdd below_vdd vss {0.15f*wire_scale*cap_scale}
.ends reference_ladder

* string step, wire on its upper tap
.subckt ladder_step upper lower vss
Rstep upper lower {140*res_scale}
Cw upper vss {0.15f*wire_scale*cap_scale}
.ends ladder_step

* code inverter
.subckt ladder_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cw out vss {0.15f*wire_scale*cap_scale}
.ends ladder_inverter

* two-way select, PMOS only
.subckt ladder_select low high out select select_b vdd vss
Nlow low select out vdd pmos_lvt l=20n nfin=24
Nhigh high select_b out vdd pmos_lvt l=20n nfin=24
Cw out vss {0.15f*wire_scale*cap_scale}
.ends ladder_select
