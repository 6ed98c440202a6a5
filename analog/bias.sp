* Bias generator
.subckt bias vdd vss nbias
* reference branch, 10 uA a fin at tt
* Rref tracks the load resistors, so I*R of every CML stage holds over the resistor spread.
Rref vdd nbias {15k*res_scale}
Nref nbias nbias vss vss nmos_lvt l=20n nfin=2
* decoupling against kickback from the tails
Cdec nbias vss {200f*cap_scale}
Cw1 nbias vss {0.15f*wire_scale*cap_scale}
.ends bias
