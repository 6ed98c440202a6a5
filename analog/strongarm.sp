* StrongARM sampler
.subckt strongarm in_p in_n clk q qb vdd vss

* tail switch, wide for short integration
Ntail tail clk vss vss nmos_lvt l=20n nfin=32

* input pair, 5.5 mV offset sigma
Nin_p dn in_p tail vss nmos_lvt l=20n nfin=48
Nin_n dp in_n tail vss nmos_lvt l=20n nfin=48

* cross-coupled latch, scaled with pair
Nlat_n on op dn vss nmos_lvt l=20n nfin=12
Nlat_p op on dp vss nmos_lvt l=20n nfin=12
Nplat_n on op vdd vdd pmos_lvt l=20n nfin=8
Nplat_p op on vdd vdd pmos_lvt l=20n nfin=8

* precharge while clk low
Nppre_on on clk vdd vdd pmos_lvt l=20n nfin=6
Nppre_op op clk vdd vdd pmos_lvt l=20n nfin=6
Nppre_dn dn clk vdd vdd pmos_lvt l=20n nfin=6
Nppre_dp dp clk vdd vdd pmos_lvt l=20n nfin=6

* output inverters
* Buffer on and op from the SR latch, because its held state loads them and makes each decision
* lean on the last.
Nonb_p onb on vdd vdd pmos_lvt l=20n nfin=4
Nonb_n onb on vss vss nmos_lvt l=20n nfin=2
Nopb_p opb op vdd vdd pmos_lvt l=20n nfin=4
Nopb_n opb op vss vss nmos_lvt l=20n nfin=2

* NOR SR latch, onb sets q
Npq1 q_mid opb vdd vdd pmos_lvt l=20n nfin=8
Npq2 q qb q_mid vdd pmos_lvt l=20n nfin=8
Nq1 q qb vss vss nmos_lvt l=20n nfin=2
Nq2 q opb vss vss nmos_lvt l=20n nfin=2
Npqb1 qb_mid onb vdd vdd pmos_lvt l=20n nfin=8
Npqb2 qb q qb_mid vdd pmos_lvt l=20n nfin=8
Nqb1 qb q vss vss nmos_lvt l=20n nfin=2
Nqb2 qb onb vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_dn dn vss {0.15f*wire_scale*cap_scale}
Cw_dp dp vss {0.15f*wire_scale*cap_scale}
Cw_on on vss {0.15f*wire_scale*cap_scale}
Cw_op op vss {0.15f*wire_scale*cap_scale}
Cw_onb onb vss {0.15f*wire_scale*cap_scale}
Cw_opb opb vss {0.15f*wire_scale*cap_scale}
Cw_q_mid q_mid vss {0.15f*wire_scale*cap_scale}
Cw_qb_mid qb_mid vss {0.15f*wire_scale*cap_scale}
.ends strongarm
