* Input stage stand-in
.subckt input_stage in ref corr_p corr_n out_p out_n vdd vss bias params: scale=1
* tanh pair, 0.4 V a side, gain 2, correction adds 0.1 V/V
Bp out_p vss I = {200u*scale}*(1 - tanh(5*(v(in) - v(ref) + 0.1*(v(corr_p) - v(corr_n)))))
Bn out_n vss I = {200u*scale}*(1 + tanh(5*(v(in) - v(ref) + 0.1*(v(corr_p) - v(corr_n)))))
Rp vdd out_p {1k/scale}
Rn vdd out_n {1k/scale}
* 25 GHz pole with the next stage
Cp out_p vss {5f*scale}
Cn out_n vss {5f*scale}
.ends input_stage
