* Sampler clock buffer
.subckt clock_buffer clk_in clkb_in clk clkb vdd vss

* first stage, fanout of 3
Npa1 a1 clk_in vdd vdd pmos_lvt l=20n nfin=4
Nna1 a1 clk_in vss vss nmos_lvt l=20n nfin=4
Npb1 b1 clkb_in vdd vdd pmos_lvt l=20n nfin=4
Nnb1 b1 clkb_in vss vss nmos_lvt l=20n nfin=4

* keepers, hold phases complementary
Npxa b1 a1 vdd vdd pmos_lvt l=20n nfin=1
Nnxa b1 a1 vss vss nmos_lvt l=20n nfin=1
Npxb a1 b1 vdd vdd pmos_lvt l=20n nfin=1
Nnxb a1 b1 vss vss nmos_lvt l=20n nfin=1

* drivers, 28 sampler gate fins
Npa2 clk a1 vdd vdd pmos_lvt l=20n nfin=12
Nna2 clk a1 vss vss nmos_lvt l=20n nfin=12
Npb2 clkb b1 vdd vdd pmos_lvt l=20n nfin=12
Nnb2 clkb b1 vss vss nmos_lvt l=20n nfin=12

* wire loads
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
.ends clock_buffer
