* CML to CMOS converter
.subckt cml_to_cmos in_p in_n clk clkb trim_p trim_n vdd vss bias

* clk side mirror-load amplifier, 80 uA tail to follow the 8 GHz input at 0.3 V a side
Nta ta bias vss vss nmos_lvt l=20n nfin=8
Na_p ma in_p ta vss nmos_lvt l=20n nfin=4
Na_n oa in_n ta vss nmos_lvt l=20n nfin=4
Npma ma ma vdd vdd pmos_lvt l=20n nfin=4
Npoa oa ma vdd vdd pmos_lvt l=20n nfin=4

* clkb side, the same amplifier with the inputs swapped
Ntb tb bias vss vss nmos_lvt l=20n nfin=8
Nb_p mb in_n tb vss nmos_lvt l=20n nfin=4
Nb_n ob in_p tb vss nmos_lvt l=20n nfin=4
Npmb mb mb vdd vdd pmos_lvt l=20n nfin=4
Npob ob mb vdd vdd pmos_lvt l=20n nfin=4

* first inverters, which square the amplifier outputs
Npia ia oa vdd vdd pmos_lvt l=20n nfin=2
Nnia ia oa foot_in vss nmos_lvt l=20n nfin=2
Npib ib ob vdd vdd pmos_lvt l=20n nfin=2
Nnib ib ob foot_in vss nmos_lvt l=20n nfin=2

* weak cross-coupled pair, which pulls the two crossings together
Npxa ib ia vdd vdd pmos_lvt l=20n nfin=1
Nnxa ib ia vss vss nmos_lvt l=20n nfin=1
Npxb ia ib vdd vdd pmos_lvt l=20n nfin=1
Nnxb ia ib vss vss nmos_lvt l=20n nfin=1

* output inverters
Npclk clk ia vdd vdd pmos_lvt l=20n nfin=3
Nnclk clk ia foot_out vss nmos_lvt l=20n nfin=3
Npclkb clkb ib vdd vdd pmos_lvt l=20n nfin=3
Nnclkb clkb ib foot_out vss nmos_lvt l=20n nfin=3

* common threshold trim, footers shared by both halves
* Raising trim_p over trim_n speeds the outputs' falls and slows the first inverters' falls, so
* both high times shorten alike and the spacing of the rising edges stays.
* first inverters' footer, half one inverter
Ntrim_in foot_in trim_n vss vss nmos_lvt l=20n nfin=1
* output inverters' footer, one inverter's width
Ntrim_out foot_out trim_p vss vss nmos_lvt l=20n nfin=3

* wire loads
Cw_ta ta vss {0.15f*wire_scale*cap_scale}
Cw_tb tb vss {0.15f*wire_scale*cap_scale}
Cw_ma ma vss {0.15f*wire_scale*cap_scale}
Cw_mb mb vss {0.15f*wire_scale*cap_scale}
Cw_oa oa vss {0.15f*wire_scale*cap_scale}
Cw_ob ob vss {0.15f*wire_scale*cap_scale}
Cw_ia ia vss {0.15f*wire_scale*cap_scale}
Cw_ib ib vss {0.15f*wire_scale*cap_scale}
Cw_foot_in foot_in vss {0.15f*wire_scale*cap_scale}
Cw_foot_out foot_out vss {0.15f*wire_scale*cap_scale}
.ends cml_to_cmos
