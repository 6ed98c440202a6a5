* Delay line over codes

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 nbias bias

* 8 GHz CML source, a quarter-scale la_stage as in the clock receiver
Vsrc_p src0_p 0 pulse(0.4 0.7 20p 15p 15p 47.5p 125p)
Vsrc_n src0_n 0 pulse(0.7 0.4 20p 15p 15p 47.5p 125p)
Rsrc_p src0_p src_p 50
Rsrc_n src0_n src_n 50
Xsource src_p src_n in_p in_n vdd 0 nbias la_stage size=3 scale=0.25

* code inputs, set by the loop below
.csparam high={vdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* delay line with its converter, buffer and sampler loads
* Both trim gates at vdd turn the converter's trim devices fully on.
Xdelay in_p in_n out_p out_n code3 code2 code1 code0 vdd 0 nbias delay_line
Xconvert out_p out_n ck ckb vdd vdd vdd 0 nbias cml_to_cmos
Xbuffer ck ckb clk clkb vdd 0 clock_buffer
Xsampler_even in_p in_n clk q_even qb_even vdd 0 strongarm
Xsampler_odd in_p in_n clkb q_odd qb_odd vdd 0 strongarm

* wires between blocks
Cw_in_p in_p 0 {1f*wire_scale*cap_scale}
Cw_in_n in_n 0 {1f*wire_scale*cap_scale}
Cw_out_p out_p 0 {1f*wire_scale*cap_scale}
Cw_out_n out_n 0 {1f*wire_scale*cap_scale}
Cw_ck ck 0 {1f*wire_scale*cap_scale}
Cw_ckb ckb 0 {1f*wire_scale*cap_scale}
Cw_clk clk 0 {1f*wire_scale*cap_scale}
Cw_clkb clkb 0 {1f*wire_scale*cap_scale}

.control
set num_threads=1
let delays = vector(16)
let code = 0

* sweep the codes
* The second input edge pair is measured, so the source and the line have settled from the start.
while code < 16
  alter vcode0 dc = (code % 2) * high
  alter vcode1 dc = (floor(code / 2) % 2) * high
  alter vcode2 dc = (floor(code / 4) % 2) * high
  alter vcode3 dc = (floor(code / 8) % 2) * high
  tran 0.5p 420p
  let din = v(in_p) - v(in_n)
  let dout = v(out_p) - v(out_n)
  meas tran tin_rise when din=0 rise=2
  meas tran tin_fall when din=0 fall=2
  meas tran tout_rise when dout=0 rise=1 td=tin_rise
  meas tran tout_fall when dout=0 fall=1 td=tin_fall
  let delays[code] = ((tout_rise - tin_rise) + (tout_fall - tin_fall)) / 2 * 1e12
  let this_delay = delays[code]
  echo "code $&code delay $&this_delay ps"
  let code = code + 1
end

* steps and range
let steps = delays[1,15] - delays[0,14]
let step_min_ps = minimum(steps)
let step_max_ps = maximum(steps)
let range_ps = delays[15] - delays[0]
let delay_code0_ps = delays[0]
let monotonic = 0
if step_min_ps > 0
  let monotonic = 1
end
echo "delay_code0_ps = $&delay_code0_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "range_ps = $&range_ps"
echo "monotonic = $&monotonic"
.endc
.end
