* Transmitter
.subckt transmitter data pad sel1 sel0 vdd vss
Xlaunch data launched sel1 sel0 vdd vss tx_launch
Xdriver launched pad vdd vss tx_driver
Xpad pad vss tx_pad

* wires between the blocks
Cw_launched launched vss {1f*wire_scale*cap_scale}
Cw_pad pad vss {1f*wire_scale*cap_scale}
.ends transmitter
