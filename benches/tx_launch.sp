* Launch delay over codes

* supplies, the driver's pad terminated as at the receiver
Vdd vdd 0 {vdd}
Vterm vdd_term 0 {vdd}

* data through 50 ohm with 15 ps edges, 400 ps period
Vsource source 0 pulse(0 {vdd} 20p 15p 15p 185p 400p)
Rsource source in 50

* code inputs through 1 kohm, set by the loop below
.csparam high={vdd}
Vsel1 sel1_set 0 0
Vsel0 sel0_set 0 0
Rsel1 sel1_set sel1 1k
Rsel0 sel0_set sel0 1k

* launch delay into its driver, pad and termination
Xlaunch in launched sel1 sel0 vdd 0 tx_launch
Xdriver launched pad vdd 0 tx_driver
Xpad pad 0 tx_pad
Xterm pad vdd_term 0 rx_pad

* wires between blocks
Cw_in in 0 {1f*wire_scale*cap_scale}
Cw_launched launched 0 {1f*wire_scale*cap_scale}
Cw_pad pad 0 {1f*wire_scale*cap_scale}

.control
set num_threads=1
let delays = vector(4)
let rises = vector(4)
let falls = vector(4)
let code = 0

* sweep the codes
* The second edge pair is measured, so every node has settled from the start. The delay is the mean
* of the rising and falling edges, in to out at vdd/2.
while code < 4
  alter vsel0 dc = (code % 2) * high
  alter vsel1 dc = floor(code / 2) * high
  tran 0.5p 900p
  let half = high / 2
  meas tran tin_rise when v(in)=$&half rise=2
  meas tran tin_fall when v(in)=$&half fall=2
  meas tran tout_rise when v(launched)=$&half rise=1 td=tin_rise
  meas tran tout_fall when v(launched)=$&half fall=1 td=tin_fall
  let rises[code] = (tout_rise - tin_rise) * 1e12
  let falls[code] = (tout_fall - tin_fall) * 1e12
  let delays[code] = (rises[code] + falls[code]) / 2
  let this_rise = rises[code]
  let this_fall = falls[code]
  echo "code $&code rise $&this_rise ps fall $&this_fall ps"
  destroy all
  let code = code + 1
end

* delays and steps
let steps = delays[1,3] - delays[0,2]
let step_min_ps = minimum(steps)
let step_max_ps = maximum(steps)
let delay_code0_ps = delays[0]
let delay_code1_ps = delays[1]
let delay_code2_ps = delays[2]
let delay_code3_ps = delays[3]
let monotonic = 0
if step_min_ps > 0
  let monotonic = 1
end
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code1_ps = $&delay_code1_ps"
echo "delay_code2_ps = $&delay_code2_ps"
echo "delay_code3_ps = $&delay_code3_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "monotonic = $&monotonic"
.endc
.end
