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
Nnia ia oa vss vss nmos_lvt l=20n nfin=1
Npib ib ob vdd vdd pmos_lvt l=20n nfin=2
Nnib ib ob vss vss nmos_lvt l=20n nfin=1

* weak cross-coupled pair, which pulls the two crossings together
Npxa ib ia vdd vdd pmos_lvt l=20n nfin=1
Nnxa ib ia vss vss nmos_lvt l=20n nfin=1
Npxb ia ib vdd vdd pmos_lvt l=20n nfin=1
Nnxb ia ib vss vss nmos_lvt l=20n nfin=1

* output inverters
Npclk clk ia vdd vdd pmos_lvt l=20n nfin=3
Nnclk clk ia vss vss nmos_lvt l=20n nfin=1
Npclkb clkb ib vdd vdd pmos_lvt l=20n nfin=3
Nnclkb clkb ib vss vss nmos_lvt l=20n nfin=1

* common threshold trim
* Most of each inverter's pull-down passes a trim device. Raising trim_n strengthens the first
* inverters' and lengthens both high times, raising trim_p strengthens the output inverters' and
* shortens them, and every rising edge moves alike, so the spacing stays. The untrimmed fin keeps
* each clock running whatever the trim.
* first inverters' trimmed pull-downs, the rest of two fins
Nsia ia oa sa vss nmos_lvt l=20n nfin=2
Nsib ib ob sb vss nmos_lvt l=20n nfin=2
* first inverters' trim devices, as the signal devices
Ntia sa trim_n vss vss nmos_lvt l=20n nfin=2
Ntib sb trim_n vss vss nmos_lvt l=20n nfin=2
* output inverters' trimmed pull-downs, four fins to centre the trim
Nsclk clk ia sclk vss nmos_lvt l=20n nfin=4
Nsclkb clkb ib sclkb vss nmos_lvt l=20n nfin=4
* output inverters' trim devices, as the signal devices
Ntclk sclk trim_p vss vss nmos_lvt l=20n nfin=4
Ntclkb sclkb trim_p vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw_ta ta vss {0.15f*wire_scale*cap_scale}
Cw_tb tb vss {0.15f*wire_scale*cap_scale}
Cw_ma ma vss {0.15f*wire_scale*cap_scale}
Cw_mb mb vss {0.15f*wire_scale*cap_scale}
Cw_oa oa vss {0.15f*wire_scale*cap_scale}
Cw_ob ob vss {0.15f*wire_scale*cap_scale}
Cw_ia ia vss {0.15f*wire_scale*cap_scale}
Cw_ib ib vss {0.15f*wire_scale*cap_scale}
Cw_sa sa vss {0.15f*wire_scale*cap_scale}
Cw_sb sb vss {0.15f*wire_scale*cap_scale}
Cw_sclk sclk vss {0.15f*wire_scale*cap_scale}
Cw_sclkb sclkb vss {0.15f*wire_scale*cap_scale}
.ends cml_to_cmos
