* Reference ladder
.subckt reference_ladder code3 code2 code1 code0 vref vdd vss

* string, 28.6 uA and 4 mV a step about 6/7 vdd
* Two diode thresholds set the step instead of vdd, so it holds over the supply's 5%. Tap 15 divides 1 : 6
* between vdd and the lower diode's Vgs, tap 0 between vdd less the upper diode's Vgs and vss, so both ends
* move as 6/7 vdd. A threshold offset of either diode moves the centre by about 0.1 mV per mV.
Rtop vdd tap15 {861*res_scale}
Rtop_diode tap15 above_vss {5166*res_scale}
Rstep15 tap15 tap14 {140*res_scale}
Rstep14 tap14 tap13 {140*res_scale}
Rstep13 tap13 tap12 {140*res_scale}
Rstep12 tap12 tap11 {140*res_scale}
Rstep11 tap11 tap10 {140*res_scale}
Rstep10 tap10 tap9 {140*res_scale}
Rstep9 tap9 tap8 {140*res_scale}
Rstep8 tap8 tap7 {140*res_scale}
Rstep7 tap7 tap6 {140*res_scale}
Rstep6 tap6 tap5 {140*res_scale}
Rstep5 tap5 tap4 {140*res_scale}
Rstep4 tap4 tap3 {140*res_scale}
Rstep3 tap3 tap2 {140*res_scale}
Rstep2 tap2 tap1 {140*res_scale}
Rstep1 tap1 tap0 {140*res_scale}
Rbottom_diode tap0 below_vdd {12640*res_scale}
Rbottom tap0 vss {75840*res_scale}

* diode references, 7 and 10 uA a fin at tt
Nlower above_vss above_vss vss vss nmos_lvt l=20n nfin=8
Nupper vdd vdd below_vdd vss nmos_lvt l=20n nfin=4
Rupper below_vdd vss {4976*res_scale}

* code inputs, complement for the decoder, true straight from the pins
Ninvp0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=2
Ninvn0 codeb0 code0 vss vss nmos_lvt l=20n nfin=2
Ninvp1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=2
Ninvn1 codeb1 code1 vss vss nmos_lvt l=20n nfin=2
Ninvp2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=2
Ninvn2 codeb2 code2 vss vss nmos_lvt l=20n nfin=2
Ninvp3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=2
Ninvn3 codeb3 code3 vss vss nmos_lvt l=20n nfin=2

* decoder, one NAND4 a tap, output low selects the tap
* single fins, because each output drives one switch gate and the code moves rarely
Ndp0_0 select0 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp0_1 select0 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp0_2 select0 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp0_3 select0 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn0_0 select0 codeb0 stack0a vss nmos_lvt l=20n nfin=1
Ndn0_1 stack0a codeb1 stack0b vss nmos_lvt l=20n nfin=1
Ndn0_2 stack0b codeb2 stack0c vss nmos_lvt l=20n nfin=1
Ndn0_3 stack0c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp1_0 select1 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp1_1 select1 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp1_2 select1 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp1_3 select1 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn1_0 select1 code0 stack1a vss nmos_lvt l=20n nfin=1
Ndn1_1 stack1a codeb1 stack1b vss nmos_lvt l=20n nfin=1
Ndn1_2 stack1b codeb2 stack1c vss nmos_lvt l=20n nfin=1
Ndn1_3 stack1c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp2_0 select2 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp2_1 select2 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp2_2 select2 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp2_3 select2 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn2_0 select2 codeb0 stack2a vss nmos_lvt l=20n nfin=1
Ndn2_1 stack2a code1 stack2b vss nmos_lvt l=20n nfin=1
Ndn2_2 stack2b codeb2 stack2c vss nmos_lvt l=20n nfin=1
Ndn2_3 stack2c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp3_0 select3 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp3_1 select3 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp3_2 select3 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp3_3 select3 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn3_0 select3 code0 stack3a vss nmos_lvt l=20n nfin=1
Ndn3_1 stack3a code1 stack3b vss nmos_lvt l=20n nfin=1
Ndn3_2 stack3b codeb2 stack3c vss nmos_lvt l=20n nfin=1
Ndn3_3 stack3c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp4_0 select4 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp4_1 select4 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp4_2 select4 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp4_3 select4 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn4_0 select4 codeb0 stack4a vss nmos_lvt l=20n nfin=1
Ndn4_1 stack4a codeb1 stack4b vss nmos_lvt l=20n nfin=1
Ndn4_2 stack4b code2 stack4c vss nmos_lvt l=20n nfin=1
Ndn4_3 stack4c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp5_0 select5 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp5_1 select5 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp5_2 select5 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp5_3 select5 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn5_0 select5 code0 stack5a vss nmos_lvt l=20n nfin=1
Ndn5_1 stack5a codeb1 stack5b vss nmos_lvt l=20n nfin=1
Ndn5_2 stack5b code2 stack5c vss nmos_lvt l=20n nfin=1
Ndn5_3 stack5c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp6_0 select6 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp6_1 select6 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp6_2 select6 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp6_3 select6 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn6_0 select6 codeb0 stack6a vss nmos_lvt l=20n nfin=1
Ndn6_1 stack6a code1 stack6b vss nmos_lvt l=20n nfin=1
Ndn6_2 stack6b code2 stack6c vss nmos_lvt l=20n nfin=1
Ndn6_3 stack6c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp7_0 select7 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp7_1 select7 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp7_2 select7 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp7_3 select7 codeb3 vdd vdd pmos_lvt l=20n nfin=1
Ndn7_0 select7 code0 stack7a vss nmos_lvt l=20n nfin=1
Ndn7_1 stack7a code1 stack7b vss nmos_lvt l=20n nfin=1
Ndn7_2 stack7b code2 stack7c vss nmos_lvt l=20n nfin=1
Ndn7_3 stack7c codeb3 vss vss nmos_lvt l=20n nfin=1
Ndp8_0 select8 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp8_1 select8 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp8_2 select8 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp8_3 select8 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn8_0 select8 codeb0 stack8a vss nmos_lvt l=20n nfin=1
Ndn8_1 stack8a codeb1 stack8b vss nmos_lvt l=20n nfin=1
Ndn8_2 stack8b codeb2 stack8c vss nmos_lvt l=20n nfin=1
Ndn8_3 stack8c code3 vss vss nmos_lvt l=20n nfin=1
Ndp9_0 select9 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp9_1 select9 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp9_2 select9 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp9_3 select9 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn9_0 select9 code0 stack9a vss nmos_lvt l=20n nfin=1
Ndn9_1 stack9a codeb1 stack9b vss nmos_lvt l=20n nfin=1
Ndn9_2 stack9b codeb2 stack9c vss nmos_lvt l=20n nfin=1
Ndn9_3 stack9c code3 vss vss nmos_lvt l=20n nfin=1
Ndp10_0 select10 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp10_1 select10 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp10_2 select10 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp10_3 select10 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn10_0 select10 codeb0 stack10a vss nmos_lvt l=20n nfin=1
Ndn10_1 stack10a code1 stack10b vss nmos_lvt l=20n nfin=1
Ndn10_2 stack10b codeb2 stack10c vss nmos_lvt l=20n nfin=1
Ndn10_3 stack10c code3 vss vss nmos_lvt l=20n nfin=1
Ndp11_0 select11 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp11_1 select11 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp11_2 select11 codeb2 vdd vdd pmos_lvt l=20n nfin=1
Ndp11_3 select11 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn11_0 select11 code0 stack11a vss nmos_lvt l=20n nfin=1
Ndn11_1 stack11a code1 stack11b vss nmos_lvt l=20n nfin=1
Ndn11_2 stack11b codeb2 stack11c vss nmos_lvt l=20n nfin=1
Ndn11_3 stack11c code3 vss vss nmos_lvt l=20n nfin=1
Ndp12_0 select12 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp12_1 select12 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp12_2 select12 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp12_3 select12 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn12_0 select12 codeb0 stack12a vss nmos_lvt l=20n nfin=1
Ndn12_1 stack12a codeb1 stack12b vss nmos_lvt l=20n nfin=1
Ndn12_2 stack12b code2 stack12c vss nmos_lvt l=20n nfin=1
Ndn12_3 stack12c code3 vss vss nmos_lvt l=20n nfin=1
Ndp13_0 select13 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp13_1 select13 codeb1 vdd vdd pmos_lvt l=20n nfin=1
Ndp13_2 select13 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp13_3 select13 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn13_0 select13 code0 stack13a vss nmos_lvt l=20n nfin=1
Ndn13_1 stack13a codeb1 stack13b vss nmos_lvt l=20n nfin=1
Ndn13_2 stack13b code2 stack13c vss nmos_lvt l=20n nfin=1
Ndn13_3 stack13c code3 vss vss nmos_lvt l=20n nfin=1
Ndp14_0 select14 codeb0 vdd vdd pmos_lvt l=20n nfin=1
Ndp14_1 select14 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp14_2 select14 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp14_3 select14 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn14_0 select14 codeb0 stack14a vss nmos_lvt l=20n nfin=1
Ndn14_1 stack14a code1 stack14b vss nmos_lvt l=20n nfin=1
Ndn14_2 stack14b code2 stack14c vss nmos_lvt l=20n nfin=1
Ndn14_3 stack14c code3 vss vss nmos_lvt l=20n nfin=1
Ndp15_0 select15 code0 vdd vdd pmos_lvt l=20n nfin=1
Ndp15_1 select15 code1 vdd vdd pmos_lvt l=20n nfin=1
Ndp15_2 select15 code2 vdd vdd pmos_lvt l=20n nfin=1
Ndp15_3 select15 code3 vdd vdd pmos_lvt l=20n nfin=1
Ndn15_0 select15 code0 stack15a vss nmos_lvt l=20n nfin=1
Ndn15_1 stack15a code1 stack15b vss nmos_lvt l=20n nfin=1
Ndn15_2 stack15b code2 stack15c vss nmos_lvt l=20n nfin=1
Ndn15_3 stack15c code3 vss vss nmos_lvt l=20n nfin=1

* tap switches, PMOS because every tap sits near vdd
* 6 fins keep a switch near 1.4 kohm, beside 0.7 to 2.3 kohm at the taps
Nswitch0 tap0 select0 vref vdd pmos_lvt l=20n nfin=6
Nswitch1 tap1 select1 vref vdd pmos_lvt l=20n nfin=6
Nswitch2 tap2 select2 vref vdd pmos_lvt l=20n nfin=6
Nswitch3 tap3 select3 vref vdd pmos_lvt l=20n nfin=6
Nswitch4 tap4 select4 vref vdd pmos_lvt l=20n nfin=6
Nswitch5 tap5 select5 vref vdd pmos_lvt l=20n nfin=6
Nswitch6 tap6 select6 vref vdd pmos_lvt l=20n nfin=6
Nswitch7 tap7 select7 vref vdd pmos_lvt l=20n nfin=6
Nswitch8 tap8 select8 vref vdd pmos_lvt l=20n nfin=6
Nswitch9 tap9 select9 vref vdd pmos_lvt l=20n nfin=6
Nswitch10 tap10 select10 vref vdd pmos_lvt l=20n nfin=6
Nswitch11 tap11 select11 vref vdd pmos_lvt l=20n nfin=6
Nswitch12 tap12 select12 vref vdd pmos_lvt l=20n nfin=6
Nswitch13 tap13 select13 vref vdd pmos_lvt l=20n nfin=6
Nswitch14 tap14 select14 vref vdd pmos_lvt l=20n nfin=6
Nswitch15 tap15 select15 vref vdd pmos_lvt l=20n nfin=6

* decoupling against the input stages' kickback, 1.4 to 2.6 ns with the tap and switch resistance
Cdecouple vref vss {0.7p*cap_scale}

* wire loads
Cw1 tap0 vss {0.15f*wire_scale*cap_scale}
Cw2 tap1 vss {0.15f*wire_scale*cap_scale}
Cw3 tap2 vss {0.15f*wire_scale*cap_scale}
Cw4 tap3 vss {0.15f*wire_scale*cap_scale}
Cw5 tap4 vss {0.15f*wire_scale*cap_scale}
Cw6 tap5 vss {0.15f*wire_scale*cap_scale}
Cw7 tap6 vss {0.15f*wire_scale*cap_scale}
Cw8 tap7 vss {0.15f*wire_scale*cap_scale}
Cw9 tap8 vss {0.15f*wire_scale*cap_scale}
Cw10 tap9 vss {0.15f*wire_scale*cap_scale}
Cw11 tap10 vss {0.15f*wire_scale*cap_scale}
Cw12 tap11 vss {0.15f*wire_scale*cap_scale}
Cw13 tap12 vss {0.15f*wire_scale*cap_scale}
Cw14 tap13 vss {0.15f*wire_scale*cap_scale}
Cw15 tap14 vss {0.15f*wire_scale*cap_scale}
Cw16 tap15 vss {0.15f*wire_scale*cap_scale}
Cw17 codeb0 vss {0.15f*wire_scale*cap_scale}
Cw18 codeb1 vss {0.15f*wire_scale*cap_scale}
Cw19 codeb2 vss {0.15f*wire_scale*cap_scale}
Cw20 codeb3 vss {0.15f*wire_scale*cap_scale}
Cw21 above_vss vss {0.15f*wire_scale*cap_scale}
Cw22 below_vdd vss {0.15f*wire_scale*cap_scale}
Cw25 select0 vss {0.15f*wire_scale*cap_scale}
Cw26 select1 vss {0.15f*wire_scale*cap_scale}
Cw27 select2 vss {0.15f*wire_scale*cap_scale}
Cw28 select3 vss {0.15f*wire_scale*cap_scale}
Cw29 select4 vss {0.15f*wire_scale*cap_scale}
Cw30 select5 vss {0.15f*wire_scale*cap_scale}
Cw31 select6 vss {0.15f*wire_scale*cap_scale}
Cw32 select7 vss {0.15f*wire_scale*cap_scale}
Cw33 select8 vss {0.15f*wire_scale*cap_scale}
Cw34 select9 vss {0.15f*wire_scale*cap_scale}
Cw35 select10 vss {0.15f*wire_scale*cap_scale}
Cw36 select11 vss {0.15f*wire_scale*cap_scale}
Cw37 select12 vss {0.15f*wire_scale*cap_scale}
Cw38 select13 vss {0.15f*wire_scale*cap_scale}
Cw39 select14 vss {0.15f*wire_scale*cap_scale}
Cw40 select15 vss {0.15f*wire_scale*cap_scale}
Cw41 stack0a vss {0.15f*wire_scale*cap_scale}
Cw42 stack0b vss {0.15f*wire_scale*cap_scale}
Cw43 stack0c vss {0.15f*wire_scale*cap_scale}
Cw44 stack1a vss {0.15f*wire_scale*cap_scale}
Cw45 stack1b vss {0.15f*wire_scale*cap_scale}
Cw46 stack1c vss {0.15f*wire_scale*cap_scale}
Cw47 stack2a vss {0.15f*wire_scale*cap_scale}
Cw48 stack2b vss {0.15f*wire_scale*cap_scale}
Cw49 stack2c vss {0.15f*wire_scale*cap_scale}
Cw50 stack3a vss {0.15f*wire_scale*cap_scale}
Cw51 stack3b vss {0.15f*wire_scale*cap_scale}
Cw52 stack3c vss {0.15f*wire_scale*cap_scale}
Cw53 stack4a vss {0.15f*wire_scale*cap_scale}
Cw54 stack4b vss {0.15f*wire_scale*cap_scale}
Cw55 stack4c vss {0.15f*wire_scale*cap_scale}
Cw56 stack5a vss {0.15f*wire_scale*cap_scale}
Cw57 stack5b vss {0.15f*wire_scale*cap_scale}
Cw58 stack5c vss {0.15f*wire_scale*cap_scale}
Cw59 stack6a vss {0.15f*wire_scale*cap_scale}
Cw60 stack6b vss {0.15f*wire_scale*cap_scale}
Cw61 stack6c vss {0.15f*wire_scale*cap_scale}
Cw62 stack7a vss {0.15f*wire_scale*cap_scale}
Cw63 stack7b vss {0.15f*wire_scale*cap_scale}
Cw64 stack7c vss {0.15f*wire_scale*cap_scale}
Cw65 stack8a vss {0.15f*wire_scale*cap_scale}
Cw66 stack8b vss {0.15f*wire_scale*cap_scale}
Cw67 stack8c vss {0.15f*wire_scale*cap_scale}
Cw68 stack9a vss {0.15f*wire_scale*cap_scale}
Cw69 stack9b vss {0.15f*wire_scale*cap_scale}
Cw70 stack9c vss {0.15f*wire_scale*cap_scale}
Cw71 stack10a vss {0.15f*wire_scale*cap_scale}
Cw72 stack10b vss {0.15f*wire_scale*cap_scale}
Cw73 stack10c vss {0.15f*wire_scale*cap_scale}
Cw74 stack11a vss {0.15f*wire_scale*cap_scale}
Cw75 stack11b vss {0.15f*wire_scale*cap_scale}
Cw76 stack11c vss {0.15f*wire_scale*cap_scale}
Cw77 stack12a vss {0.15f*wire_scale*cap_scale}
Cw78 stack12b vss {0.15f*wire_scale*cap_scale}
Cw79 stack12c vss {0.15f*wire_scale*cap_scale}
Cw80 stack13a vss {0.15f*wire_scale*cap_scale}
Cw81 stack13b vss {0.15f*wire_scale*cap_scale}
Cw82 stack13c vss {0.15f*wire_scale*cap_scale}
Cw83 stack14a vss {0.15f*wire_scale*cap_scale}
Cw84 stack14b vss {0.15f*wire_scale*cap_scale}
Cw85 stack14c vss {0.15f*wire_scale*cap_scale}
Cw86 stack15a vss {0.15f*wire_scale*cap_scale}
Cw87 stack15b vss {0.15f*wire_scale*cap_scale}
Cw88 stack15c vss {0.15f*wire_scale*cap_scale}
.ends reference_ladder
