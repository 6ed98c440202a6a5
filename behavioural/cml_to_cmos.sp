* CML to CMOS stand-in
.subckt cml_to_cmos in_p in_n clk clkb vdd vss bias
Bp op vss V = v(vdd)/2*(1 + tanh(20*(v(in_p) - v(in_n))))
Bn on vss V = v(vdd)/2*(1 - tanh(20*(v(in_p) - v(in_n))))
Rp op clk 1k
Rn on clkb 1k
Cp clk vss 3f
Cn clkb vss 3f
Cin_p in_p vss 1f
Cin_n in_n vss 1f
.ends cml_to_cmos
