* Bias generator
.subckt bias vdd vss nbias

* reference branch, 5 uA into a wide diode at 0.2 uA a fin
* At this density the diode's voltage falls with temperature about as fast as the slow corner's
* threshold rises, so (vdd - Vgs)/Rref holds I*R of the loads at ss (105 C, 0.665 V) within a few percent.
* Keep added capacitance off ref. A run started with uic presets only nbias, and ref must
* settle through 115k within about 0.2 ns or nbias sags at the start.
Rref vdd ref {115k*res_scale}
Nref_diode ref ref vss vss nmos_lvt l=20n nfin=24

* copy of the reference current
* It runs in weak inversion, where each mV of threshold mismatch moves the current by about 3%.
Nref_copy mirror ref vss vss nmos_lvt l=20n nfin=24

* PMOS mirror, four times the reference
Nmirror_diode mirror mirror vdd vdd pmos_lvt l=20n nfin=4
Nmirror_out nbias mirror vdd vdd pmos_lvt l=20n nfin=16

* output diode, 10 uA a fin at tt
Nref nbias nbias vss vss nmos_lvt l=20n nfin=2

* decoupling against kickback from the tails
Cdec nbias vss {200f*cap_scale}

* wire loads
Cw_ref ref vss {0.15f*wire_scale*cap_scale}
Cw_mirror mirror vss {0.15f*wire_scale*cap_scale}
Cw1 nbias vss {0.15f*wire_scale*cap_scale}
.ends bias
