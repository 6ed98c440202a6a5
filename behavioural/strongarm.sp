* StrongARM stand-in
.subckt strongarm in_p in_n clk q qb vdd vss
* decision node, reset while clk is low, regenerates with 3 ps from the input while high
Bx vss x I = 1f*(u(v(clk) - v(vdd)/2)*(1e12*(v(in_p) - v(in_n)) + 3.3e11*v(x))*(1 - v(x)*v(x)) - 1e12*(1 - u(v(clk) - v(vdd)/2))*v(x))
Cx x vss 1f

* set-reset latch, holds through the reset phase
By vss y I = 1m*(0.5*(1 + tanh(20*(v(x) - 0.5)))*(1 - v(y)) - 0.5*(1 + tanh(20*(-v(x) - 0.5)))*(1 + v(y)))
Cy y vss 1f
Bq oq vss V = v(vdd)*(1 + v(y))/2
Bqb oqb vss V = v(vdd)*(1 - v(y))/2
Rq oq q 100
Rqb oqb qb 100

* input and clock loads
Cin_p in_p vss 2f
Cin_n in_n vss 2f
Cclk clk vss 3f
.ends strongarm
