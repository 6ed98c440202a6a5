* Transmit pad
.subckt tx_pad pad vss
* pad and ESD
Cpad pad vss {120f*cap_scale}
.ends tx_pad
