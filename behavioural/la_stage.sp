* Limiting stage stand-in
.subckt la_stage in_p in_n out_p out_n vdd vss bias params: size=1 scale=1
* tanh pair, 0.3 V a side, gain 2
Bp out_p vss I = {150u*scale}*(1 - tanh(6.67*(v(in_p) - v(in_n))))
Bn out_n vss I = {150u*scale}*(1 + tanh(6.67*(v(in_p) - v(in_n))))
Rp vdd out_p {1k/scale}
Rn vdd out_n {1k/scale}
Cp out_p vss {5f*scale}
Cn out_n vss {5f*scale}
.ends la_stage
