* Receive pad
.subckt rx_pad pad vdd vss

* pad and ESD
Cpad pad vss {120f*cap_scale}

* line termination to the supply
Rterm vdd pad {50*res_scale}
.ends rx_pad
