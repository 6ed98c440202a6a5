* Source-series-terminated driver
.subckt tx_driver data pad vdd vss

* pre-driver, fanout of four
Np1 d1 data vdd vdd pmos_lvt l=20n nfin=4
Nn1 d1 data vss vss nmos_lvt l=20n nfin=3
Np2 d2 d1 vdd vdd pmos_lvt l=20n nfin=14
Nn2 d2 d1 vss vss nmos_lvt l=20n nfin=11
* last stage, 15 ps edge
Np3 gate d2 vdd vdd pmos_lvt l=20n nfin=48
Nn3 gate d2 vss vss nmos_lvt l=20n nfin=40

* switched segments, one gate net
* Leave two of the six 300 ohm segments up, so a zero gives 200 mV at the terminated receive pad
* through the channel's 18 ohm. Each segment's fins are about 100 ohm at the zero level.
Nsp1 s1 gate vdd vdd pmos_lvt l=20n nfin=75
Nsn1 s1 gate vss vss nmos_lvt l=20n nfin=62
Rs1 s1 pad {200*res_scale}
Nsp2 s2 gate vdd vdd pmos_lvt l=20n nfin=75
Nsn2 s2 gate vss vss nmos_lvt l=20n nfin=62
Rs2 s2 pad {200*res_scale}
Nsp3 s3 gate vdd vdd pmos_lvt l=20n nfin=75
Nsn3 s3 gate vss vss nmos_lvt l=20n nfin=62
Rs3 s3 pad {200*res_scale}
Nsp4 s4 gate vdd vdd pmos_lvt l=20n nfin=75
Nsn4 s4 gate vss vss nmos_lvt l=20n nfin=62
Rs4 s4 pad {200*res_scale}

* fixed segments, always up
Nup5 u5 vss vdd vdd pmos_lvt l=20n nfin=75
Ru5 u5 pad {200*res_scale}
Nup6 u6 vss vdd vdd pmos_lvt l=20n nfin=75
Ru6 u6 pad {200*res_scale}

* wire loads
Cw1 d1 vss {0.15f*wire_scale*cap_scale}
Cw2 d2 vss {0.15f*wire_scale*cap_scale}
Cw3 gate vss {0.15f*wire_scale*cap_scale}
Cw4 s1 vss {0.15f*wire_scale*cap_scale}
Cw5 s2 vss {0.15f*wire_scale*cap_scale}
Cw6 s3 vss {0.15f*wire_scale*cap_scale}
Cw7 s4 vss {0.15f*wire_scale*cap_scale}
Cw8 u5 vss {0.15f*wire_scale*cap_scale}
Cw9 u6 vss {0.15f*wire_scale*cap_scale}
.ends tx_driver
