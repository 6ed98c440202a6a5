* Saturation comparator stand-in
.subckt sat_comparator peak_p peak_n peak_ref sat vdd vss bias
* saturated when the mean peak stands 120 mV above the replica
Bsat out vss V = v(vdd)/2*(1 + tanh(100*((v(peak_p) + v(peak_n))/2 - v(peak_ref) - 0.12)))
Rsat out sat 1k
.ends sat_comparator
