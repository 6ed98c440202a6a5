* Peak detector stand-in
.subckt peak_detector in_p in_n peak_p peak_n peak_ref vdd vss bias params: size=1
* one-way charge into the hold capacitors, droop through the leak
Bp vdd peak_p I = 2m*max(v(in_p) - v(peak_p), 0)
Bn vdd peak_n I = 2m*max(v(in_n) - v(peak_n), 0)
Cp peak_p vss 50f
Cn peak_n vss 50f
Rp peak_p vss 2Meg
Rn peak_n vss 2Meg
* common-mode replica
Bref mid vss V = (v(in_p) + v(in_n))/2
Rref mid peak_ref 10k
Cref peak_ref vss 100f
.ends peak_detector
