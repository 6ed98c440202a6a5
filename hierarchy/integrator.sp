* Offset integrator
.subckt integrator int_p int_n out_p out_n en_a en_b en_c en_d clear vdd vss bias

* group a, one cell
Xcell_a int_p int_n out_p out_n en_a clear vdd vss bias integrator_cell

* group b, one cell
Xcell_b int_p int_n out_p out_n en_b clear vdd vss bias integrator_cell

* group c, two cells
Xcell_c1 int_p int_n out_p out_n en_c clear vdd vss bias integrator_cell
Xcell_c2 int_p int_n out_p out_n en_c clear vdd vss bias integrator_cell

* group d, four cells
Xcell_d1 int_p int_n out_p out_n en_d clear vdd vss bias integrator_cell
Xcell_d2 int_p int_n out_p out_n en_d clear vdd vss bias integrator_cell
Xcell_d3 int_p int_n out_p out_n en_d clear vdd vss bias integrator_cell
Xcell_d4 int_p int_n out_p out_n en_d clear vdd vss bias integrator_cell

* wire loads
Cw_int_p int_p vss {1f*wire_scale*cap_scale}
Cw_int_n int_n vss {1f*wire_scale*cap_scale}
Cw_out_p out_p vss {1f*wire_scale*cap_scale}
Cw_out_n out_n vss {1f*wire_scale*cap_scale}
Cw_en_a en_a vss {1f*wire_scale*cap_scale}
Cw_en_b en_b vss {1f*wire_scale*cap_scale}
Cw_en_c en_c vss {1f*wire_scale*cap_scale}
Cw_en_d en_d vss {1f*wire_scale*cap_scale}
Cw_clear clear vss {1f*wire_scale*cap_scale}
.ends integrator
