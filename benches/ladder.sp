* Reference ladder testbench

* power the ladder and the receive side
Vsupply vdd 0 {vdd}
Vreceive vreceive 0 {vdd}
Xbias vreceive 0 nbias bias

* drive the code bits through 50 ohm, DC levels for the sweep, code 8 to 7 at 3.5 ns in the transient
Vcode0 source0 0 DC 0 PWL(0 0 3.5n 0 3.52n {vdd})
Vcode1 source1 0 DC 0 PWL(0 0 3.5n 0 3.52n {vdd})
Vcode2 source2 0 DC 0 PWL(0 0 3.5n 0 3.52n {vdd})
Vcode3 source3 0 DC 0 PWL(0 {vdd} 3.5n {vdd} 3.52n 0)
Rcode0 source0 code0 50
Rcode1 source1 code1 50
Rcode2 source2 code2 50
Rcode3 source3 code3 50

Xladder code3 code2 code1 code0 vref vdd 0 reference_ladder

* load vref with the data input stage, fed 48 random bits at 16 Gb/s from 0.2 ns through the receive pad
Vdata data_source 0 PWL(
+ 0 {vdd} 200p {vdd} 262.5p {vdd} 277.5p {vdd-0.4} 325p {vdd-0.4} 340p {vdd} 387.5p {vdd} 402.5p {vdd-0.4}
+ 575p {vdd-0.4} 590p {vdd} 637.5p {vdd} 652.5p {vdd-0.4} 887.5p {vdd-0.4} 902.5p {vdd} 1012.5p {vdd} 1027.5p {vdd-0.4} 1200p {vdd-0.4} 1215p {vdd}
+ 1262.5p {vdd} 1277.5p {vdd-0.4} 1512.5p {vdd-0.4} 1527.5p {vdd} 1575p {vdd} 1590p {vdd-0.4} 1825p {vdd-0.4} 1840p {vdd} 1950p {vdd} 1965p {vdd-0.4}
+ 2075p {vdd-0.4} 2090p {vdd} 2137.5p {vdd} 2152.5p {vdd-0.4} 2325p {vdd-0.4} 2340p {vdd} 2387.5p {vdd} 2402.5p {vdd-0.4} 2637.5p {vdd-0.4} 2652.5p {vdd}
+ 3075p {vdd} 3090p {vdd-0.4} 3200p {vdd-0.4} 3215p {vdd} )
Rdata data_source pad 50
Xpad pad vreceive 0 rx_pad
Vcorrection correction 0 0.45
Rcorrection_p correction corr_p 1k
Rcorrection_n correction corr_n 1k
Xinput pad vref corr_p corr_n out_p out_n vreceive 0 nbias input_stage

* add the wires between the blocks
Cwire0 code0 0 {1f*wire_scale*cap_scale}
Cwire1 code1 0 {1f*wire_scale*cap_scale}
Cwire2 code2 0 {1f*wire_scale*cap_scale}
Cwire3 code3 0 {1f*wire_scale*cap_scale}
Cwire4 vref 0 {1f*wire_scale*cap_scale}
Cwire5 pad 0 {1f*wire_scale*cap_scale}
Cwire6 out_p 0 {1f*wire_scale*cap_scale}
Cwire7 out_n 0 {1f*wire_scale*cap_scale}

* Keep the step at 2 ps or less, because longer steps abort the run at the code edges.
.tran 2p 12.5n 0 2p

.control
set num_threads=1

* read the supply level for the code bits
op
let supply = v(vdd)
set high = "$&supply"

* find the offset of every code against 6/7 vdd from the operating point
* Each offset goes to compose in parentheses, because compose reads -30 -26 as one difference.
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset0 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset1 = "$&offset"
alter vcode0 dc = 0
alter vcode1 dc = $high
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset2 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset3 = "$&offset"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = $high
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset4 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = 0
alter vcode2 dc = $high
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset5 = "$&offset"
alter vcode0 dc = 0
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset6 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = 0
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset7 = "$&offset"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset8 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset9 = "$&offset"
alter vcode0 dc = 0
alter vcode1 dc = $high
alter vcode2 dc = 0
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset10 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = 0
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset11 = "$&offset"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = $high
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset12 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = 0
alter vcode2 dc = $high
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset13 = "$&offset"
alter vcode0 dc = 0
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset14 = "$&offset"
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = $high
op
let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
set offset15 = "$&offset"
compose offsets values ($offset0) ($offset1) ($offset2) ($offset3) ($offset4) ($offset5) ($offset6) ($offset7) ($offset8) ($offset9) ($offset10) ($offset11) ($offset12) ($offset13) ($offset14) ($offset15)
let offset = offsets[0]
echo vref_code0_mv = $&offset
let offset = offsets[7]
echo vref_code7_mv = $&offset
let offset = offsets[8]
echo vref_code8_mv = $&offset
let offset = offsets[15]
echo vref_code15_mv = $&offset

* compare each step with 4 mV and each level with 4 code - 30 mV
let steps = offsets[1,15] - offsets[0,14]
let step_error = vecmax(abs(steps - 4))
echo worst_step_error_mv = $&step_error
let ideal = 4 * vector(16) - 30
let level_error = vecmax(abs(offsets - ideal))
echo worst_level_error_mv = $&level_error

* measure the ripple from the input stage's kickback under data at code 8
run
meas tran ripple_low min v(vref) from=0.5n to=3.2n
meas tran ripple_high max v(vref) from=0.5n to=3.2n
let ripple = 1000 * (ripple_high - ripple_low)
echo kickback_ripple_mv = $&ripple

* time one step from code 8 to 7 to its last entry into 0.5 mV of the operating point
* A step the wrong way never enters the band from above and fails step_time. The run stops when vref ends
* outside the band, because its last entry would then read early.
let above = 1000 * (v(vref) - $high * 6 / 7) - ($offset7)
let distance = abs(above)
meas tran step_time when above=0.5 fall=1 from=3.5n
meas tran settle_time when distance=0.5 fall=last
let final = distance[length(distance) - 1]
if final > 0.5
  echo "error: vref ends more than 0.5 mV from code 7"
  quit 1
end
let settle = 1e9 * settle_time - 3.5
echo settle_ns = $&settle

* average the string and decoder power
meas tran current avg i(Vsupply) from=0.5n to=3.2n
let power = -1e6 * $high * current
echo ladder_power_uw = $&power
.endc
.end
