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

* find the level of every code against 6/7 vdd from the operating point
* Each op is checked against its code bits, because a failed op leaves the last plot in place. Each level goes
* to compose in parentheses, because compose reads -30 -26 as one difference.
set code = 0
set offsets = ( )
while $code < 16
  let bit0 = $code % 2 * $high
  let bit1 = floor($code / 2) % 2 * $high
  let bit2 = floor($code / 4) % 2 * $high
  let bit3 = floor($code / 8) * $high
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  op
  let read = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / $high
  if abs(read - $code) > 0.01
    echo "error: the operating point of code $code did not take its code"
    quit 1
  end
  let offset = 1000 * (v(vref) - v(vdd) * 6 / 7)
  set offsets = ( $offsets ($&offset) )
  let next = $code + 1
  set code = "$&next"
end
compose offsets values $offsets

* centre on the mean of codes 7 and 8, then the ends and the smallest and largest of the 15 steps
let centre = (offsets[7] + offsets[8]) / 2
echo centre_mv = $&centre
let end_level = offsets[0] - centre
echo code0_from_centre_mv = $&end_level
let end_level = offsets[15] - centre
echo code15_from_centre_mv = $&end_level
let steps = offsets[1,15] - offsets[0,14]
let step = vecmin(steps)
echo step_min_mv = $&step
let step = vecmax(steps)
echo step_max_mv = $&step
let offset = offsets[7]
set offset7 = "$&offset"

* measure the ripple from the input stage's kickback under data at code 8
* Every measure starts from an impossible value and is checked, because a failed measure keeps its old value.
run
let ripple_low = -1
let ripple_high = -1
meas tran ripple_low min v(vref) from=0.5n to=3.2n
meas tran ripple_high max v(vref) from=0.5n to=3.2n
if ripple_low < 0
  echo "error: no ripple minimum"
  quit 1
end
if ripple_high < 0
  echo "error: no ripple maximum"
  quit 1
end
let ripple = 1000 * (ripple_high - ripple_low)
echo kickback_ripple_mv = $&ripple

* time one step from code 8 to 7 to its last entry into 0.5 mV of the operating point
* A step the wrong way never enters the band from above and fails step_time. The run stops when vref ends
* outside the band, because its last entry would then read early.
let above = 1000 * (v(vref) - $high * 6 / 7) - ($offset7)
let distance = abs(above)
let step_time = -1
let settle_time = -1
meas tran step_time when above=0.5 fall=1 from=3.5n
meas tran settle_time when distance=0.5 fall=last
if step_time < 0
  echo "error: vref never falls into the band of code 7"
  quit 1
end
if settle_time < 0
  echo "error: vref never enters the band of code 7"
  quit 1
end
let final = distance[length(distance) - 1]
if final > 0.5
  echo "error: vref ends more than 0.5 mV from code 7"
  quit 1
end
let settle = 1e9 * settle_time - 3.5
echo settle_ns = $&settle

* average the string and decoder power
let current = 1
meas tran current avg i(Vsupply) from=0.5n to=3.2n
if current > 0
  echo "error: no supply current"
  quit 1
end
let power = -1e6 * $high * current
echo ladder_power_uw = $&power
.endc
.end
