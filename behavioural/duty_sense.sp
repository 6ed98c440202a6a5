* Duty sense stand-in
.subckt duty_sense clk clkb avg_p avg_n vss
* 10 ns averages
Rp clk avg_p 20k
Cp avg_p vss 500f
Rn clkb avg_n 20k
Cn avg_n vss 500f
.ends duty_sense
