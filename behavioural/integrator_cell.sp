* Integrator unit cell stand-in
.subckt integrator_cell int_p int_n out_p out_n enable clear vdd vss bias
* unit gm of 5 nS, out_p falls while int_p is above int_n
Bgm out_p out_n I = 5n*(v(int_p) - v(int_n))*v(enable)/v(vdd)
Cp out_p vss 125f
Cn out_n vss 125f
* DC gain of 40 dB against the gm
Rleak out_p out_n 20Meg
* common mode held at 9/14 vdd, the correction pair's gate level
Bcm out_p vss I = 10n*((v(out_p) + v(out_n))/2 - 9*v(vdd)/14)
Bcm2 out_n vss I = 10n*((v(out_p) + v(out_n))/2 - 9*v(vdd)/14)
* clear shorts the outputs
Bclear out_p out_n I = 1m*(v(out_p) - v(out_n))*v(clear)/v(vdd)
.ends integrator_cell
