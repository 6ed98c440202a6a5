* Delay line stand-in
.subckt delay_line in_p in_n out_p out_n code3 code2 code1 code0 vdd vss bias
* code as a number
Bcode code vss V = 8*u(v(code3) - v(vdd)/2) + 4*u(v(code2) - v(vdd)/2) + 2*u(v(code1) - v(vdd)/2) + u(v(code0) - v(vdd)/2)

* matched lines, 10 ps to tap 0 and 3.13 ps a step
Bdrive drive vss V = v(in_p) - v(in_n)
Rsource drive t_in 50
T0 t_in vss n0 vss Z0=50 TD=10p
T1 n0 vss n1 vss Z0=50 TD=3.13p
T2 n1 vss n2 vss Z0=50 TD=3.13p
T3 n2 vss n3 vss Z0=50 TD=3.13p
T4 n3 vss n4 vss Z0=50 TD=3.13p
T5 n4 vss n5 vss Z0=50 TD=3.13p
T6 n5 vss n6 vss Z0=50 TD=3.13p
T7 n6 vss n7 vss Z0=50 TD=3.13p
T8 n7 vss n8 vss Z0=50 TD=3.13p
T9 n8 vss n9 vss Z0=50 TD=3.13p
T10 n9 vss n10 vss Z0=50 TD=3.13p
T11 n10 vss n11 vss Z0=50 TD=3.13p
T12 n11 vss n12 vss Z0=50 TD=3.13p
T13 n12 vss n13 vss Z0=50 TD=3.13p
T14 n13 vss n14 vss Z0=50 TD=3.13p
T15 n14 vss n15 vss Z0=50 TD=3.13p
Rend n15 vss 50

* selected tap, limited to 0.3 V a side
Bsel sel vss V = 2*(v(n0)*(1 - u(abs(v(code) - 0) - 0.5)) + v(n1)*(1 - u(abs(v(code) - 1) - 0.5)) + v(n2)*(1 - u(abs(v(code) - 2) - 0.5)) + v(n3)*(1 - u(abs(v(code) - 3) - 0.5)) + v(n4)*(1 - u(abs(v(code) - 4) - 0.5)) + v(n5)*(1 - u(abs(v(code) - 5) - 0.5)) + v(n6)*(1 - u(abs(v(code) - 6) - 0.5)) + v(n7)*(1 - u(abs(v(code) - 7) - 0.5)) + v(n8)*(1 - u(abs(v(code) - 8) - 0.5)) + v(n9)*(1 - u(abs(v(code) - 9) - 0.5)) + v(n10)*(1 - u(abs(v(code) - 10) - 0.5)) + v(n11)*(1 - u(abs(v(code) - 11) - 0.5)) + v(n12)*(1 - u(abs(v(code) - 12) - 0.5)) + v(n13)*(1 - u(abs(v(code) - 13) - 0.5)) + v(n14)*(1 - u(abs(v(code) - 14) - 0.5)) + v(n15)*(1 - u(abs(v(code) - 15) - 0.5)))
Bp op vss V = v(vdd) - 0.15 + 0.15*tanh(10*v(sel))
Bn on vss V = v(vdd) - 0.15 - 0.15*tanh(10*v(sel))
Rp op out_p 200
Rn on out_n 200
.ends delay_line
