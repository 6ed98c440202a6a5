* Input stage linearity

* supply and bias
Vsupply vdd 0 {vdd}
xbias vdd 0 nbias bias

* reference at code 7, codes through 1k
Vhigh high 0 {vdd}
Rcode3 code3 0 1k
Rcode2 code2 high 1k
Rcode1 code1 high 1k
Rcode0 code0 high 1k
xladder code3 code2 code1 code0 vref vdd 0 reference_ladder

* pad driven through 50 ohm, so it sits halfway between the source and vdd
Vsource source 0 {vdd}
Rsource source in {50*res_scale}
xpad in vdd 0 rx_pad

* correction inputs at the integrator's common mode
Vcorr corr 0 0.45
Rcorr_p corr corr_p 10k
Rcorr_n corr corr_n 10k

* input stage loaded by la_stage 1 and the detectors
xinput in vref corr_p corr_n s1_p s1_n vdd 0 nbias input_stage
xla1 s1_p s1_n s2_p s2_n vdd 0 nbias la_stage size=1
xpeak1 s1_p s1_n pk1_p pk1_n mean1 ref1 vdd 0 nbias peak_detector size=1
xpeak2 s2_p s2_n pk2_p pk2_n mean2 ref2 vdd 0 nbias peak_detector size=2

* wires between blocks
Cw_s1_p s1_p 0 {1f*wire_scale*cap_scale}
Cw_s1_n s1_n 0 {1f*wire_scale*cap_scale}
Cw_s2_p s2_p 0 {1f*wire_scale*cap_scale}
Cw_s2_n s2_n 0 {1f*wire_scale*cap_scale}
Cw_pk1_p pk1_p 0 {1f*wire_scale*cap_scale}
Cw_pk1_n pk1_n 0 {1f*wire_scale*cap_scale}
Cw_pk2_p pk2_p 0 {1f*wire_scale*cap_scale}
Cw_pk2_n pk2_n 0 {1f*wire_scale*cap_scale}

.control
set num_threads=1
echo "input_linearity: operating point"
op
let reference = v(vref)
let supply = v(vdd)
let common_mode = (v(s1_p) + v(s1_n)) / 2
set reference = "$&reference"
set supply = "$&supply"
set common_mode = "$&common_mode"
echo "vref = $reference"

* Sweep the source so the pad covers vref +-0.25 V. The pad sits halfway between the source and vdd.
let low = 2 * ($reference - 0.25) - $supply
let high = 2 * ($reference + 0.25) - $supply
echo "input_linearity: coarse sweep"
dc Vsource $&low $&high 2m
let x = v(in) - $reference
let y = v(s1_p) - v(s1_n)

* find the crossing, where the differential output changes sign
let count = length(y)
let index = 0
let crossing = 1e9
while index < count - 1
  if y[index] <= 0
    if y[index + 1] > 0
      let crossing = x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    end
  end
  let index = index + 1
end
if crossing > 1
  echo "error: no crossing of the differential output"
  quit 1
end
set crossing = "$&crossing"
echo "crossing_offset_v = $crossing"

* sweep again, +-170 mV about the crossing in about 1 mV steps at the pad
let low = 2 * ($reference + $crossing - 0.17) - $supply
let high = 2 * ($reference + $crossing + 0.17) - $supply
echo "input_linearity: fine sweep"
dc Vsource $&low $&high 2m
let x = v(in) - $reference - $crossing
let y = v(s1_p) - v(s1_n)
let count = length(y)

* Stop unless the fine sweep covers +-150 mV, because an old plot could still be read.
if vecmin(x) > -0.15
  echo "error: fine sweep does not reach -150 mV"
  quit 1
end
if vecmax(x) < 0.15
  echo "error: fine sweep does not reach +150 mV"
  quit 1
end

* gain at the crossing, and the output at -150 and +150 mV, by linear interpolation
let index = 0
let gain = 0
let y_low = 0
let y_high = 0
while index < count - 1
  let step_x = x[index + 1] - x[index]
  let step_y = y[index + 1] - y[index]
  if x[index] <= 0
    if x[index + 1] > 0
      let gain = step_y / step_x
    end
  end
  if x[index] <= -0.15
    if x[index + 1] > -0.15
      let y_low = y[index] + step_y * (-0.15 - x[index]) / step_x
    end
  end
  if x[index] < 0.15
    if x[index + 1] >= 0.15
      let y_high = y[index] + step_y * (0.15 - x[index]) / step_x
    end
  end
  let index = index + 1
end

* least-squares line over +-150 mV and its worst deviation, in percent of the output span
* The window is 1 nV wider than 150 mV, because the samples at the ends land a rounding error outside.
let inside = abs(x) le 0.150000001
let weight = mean(inside)
let mean_x = mean(inside * x) / weight
let mean_y = mean(inside * y) / weight
let slope = mean(inside * (x - mean_x) * (y - mean_y)) / mean(inside * (x - mean_x) * (x - mean_x))
let fit = mean_y + slope * (x - mean_x)
let span = y_high - y_low
let error_pct = 100 * vecmax(inside * abs(y - fit)) / span
let swing_mv = 1000 * span

echo "gain_crossing = $&gain"
echo "best_line_gain = $&slope"
echo "linearity_error_pct = $&error_pct"
echo "out_swing_mv = $&swing_mv"
echo "out_common_mode_v = $common_mode"
.endc
.end
