* Tap multiplexer stand-in
.subckt tap_mux p1 n1 p2 n2 p3 n3 p4 n4 tap1 tap0 hold int_p int_n en_a en_b en_c en_d vdd vss
* decode tap[1:0] and hold
Bt1 t1 vss V = u(v(tap1) - v(vdd)/2)
Bt0 t0 vss V = u(v(tap0) - v(vdd)/2)
Bh run vss V = 1 - u(v(hold) - v(vdd)/2)

* peak pair of the selected tap
Bp int_p vss V = (1-v(t1))*(1-v(t0))*v(p1) + (1-v(t1))*v(t0)*v(p2) + v(t1)*(1-v(t0))*v(p3) + v(t1)*v(t0)*v(p4)
Bn int_n vss V = (1-v(t1))*(1-v(t0))*v(n1) + (1-v(t1))*v(t0)*v(n2) + v(t1)*(1-v(t0))*v(n3) + v(t1)*v(t0)*v(n4)

* group enables, a b c d hold 1 1 2 4 cells
Ba ea vss V = v(vdd)*v(run)*((1-v(t1))*(1-v(t0)) + v(t1)*v(t0))
Bb eb vss V = v(vdd)*v(run)*(1-v(t1))*(1-v(t0))
Bc ec vss V = v(vdd)*v(run)*(1-v(t0))
Bd ed vss V = v(vdd)*v(run)*(1-v(t1))
Ra ea en_a 1k
Rb eb en_b 1k
Rc ec en_c 1k
Rd ed en_d 1k
.ends tap_mux
