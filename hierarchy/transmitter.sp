* Transmitter
.subckt transmitter data pad vdd vss
Xdriver data pad vdd vss tx_driver
Xpad pad vss tx_pad

* wire between the blocks
Cw1 pad vss {1f*wire_scale*cap_scale}
.ends transmitter
