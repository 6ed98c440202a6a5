* Clock buffer stand-in
.subckt clock_buffer clk_in clkb_in clk clkb vdd vss
Bp op vss V = v(vdd)/2*(1 + tanh(20*(v(clk_in) - v(vdd)/2)))
Bn on vss V = v(vdd)/2*(1 + tanh(20*(v(clkb_in) - v(vdd)/2)))
Rp op clk 200
Rn on clkb 200
Cin_p clk_in vss 1f
Cin_n clkb_in vss 1f
.ends clock_buffer
