* StrongARM sampler
.subckt strongarm in_p in_n clk q qb vdd vss

* tail switch, wide to shorten the integration phase
Ntail tail clk vss vss nmos_lvt l=20n nfin=16

* input pair, 24 fins a side for about 7.8 mV of pair offset sigma
Nin_p dn in_p tail vss nmos_lvt l=20n nfin=24
Nin_n dp in_n tail vss nmos_lvt l=20n nfin=24

* cross-coupled latch, sized for regeneration speed against the SR latch load
Nlat_n on op dn vss nmos_lvt l=20n nfin=6
Nlat_p op on dp vss nmos_lvt l=20n nfin=6
Nplat_n on op vdd vdd pmos_lvt l=20n nfin=4
Nplat_p op on vdd vdd pmos_lvt l=20n nfin=4

* precharge of outputs and pair drains while clk is low
Nppre_on on clk vdd vdd pmos_lvt l=20n nfin=3
Nppre_op op clk vdd vdd pmos_lvt l=20n nfin=3
Nppre_dn dn clk vdd vdd pmos_lvt l=20n nfin=3
Nppre_dp dp clk vdd vdd pmos_lvt l=20n nfin=3

* NAND SR latch, q is set when the in_p side falls
* on and op drive the NMOS next to vss, so their load does not depend on the held state.
* With them on the upper device the latch favoured its last decision by more than 10 mV.
Npq1 q on vdd vdd pmos_lvt l=20n nfin=2
Npq2 q qb vdd vdd pmos_lvt l=20n nfin=2
Nq1 q qb sq vss nmos_lvt l=20n nfin=2
Nq2 sq on vss vss nmos_lvt l=20n nfin=2
Npqb1 qb op vdd vdd pmos_lvt l=20n nfin=2
Npqb2 qb q vdd vdd pmos_lvt l=20n nfin=2
Nqb1 qb q sqb vss nmos_lvt l=20n nfin=2
Nqb2 sqb op vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_dn dn vss {0.15f*wire_scale*cap_scale}
Cw_dp dp vss {0.15f*wire_scale*cap_scale}
Cw_on on vss {0.15f*wire_scale*cap_scale}
Cw_op op vss {0.15f*wire_scale*cap_scale}
Cw_sq sq vss {0.15f*wire_scale*cap_scale}
Cw_sqb sqb vss {0.15f*wire_scale*cap_scale}
.ends strongarm
