* Forwarded clock path

* parents
.include ../hierarchy/transmitter.sp
.include ../hierarchy/clock_receiver.sp

* supplies, split so the receiver power reads alone
Vtx vdd_tx 0 {vdd}
Vterm vdd_term 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vsampler vdd_sampler 0 {vdd}
.csparam half={vdd/2}

* 8 GHz clock into the transmitter at launch code 0, 50 ohm source with 15 ps edges
Vdata data0 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Rdata data0 data 50
Xtx data tx_pad 0 0 vdd_tx 0 transmitter
Xtrace tx_pad pad 0 package_trace
Xpad pad vdd_term 0 rx_pad

* bias and reference at code 7
Xbias vdd_rx 0 nbias bias
Xladder 0 vdd_rx vdd_rx vdd_rx vref vdd_rx 0 reference_ladder

* clock receiver at delay code 0
Xclock pad vref clk clkb 0 0 0 0 vdd_rx 0 nbias clock_receiver

* samplers as the clock loads, inputs held at the CML common mode
Vsample_p sample0_p 0 {vdd-0.145}
Vsample_n sample0_n 0 {vdd-0.155}
Rsample_p sample0_p sample_p {500*res_scale}
Rsample_n sample0_n sample_n {500*res_scale}
Xsampler_even sample_p sample_n clk q_even qb_even vdd_sampler 0 strongarm
Xsampler_odd sample_p sample_n clkb q_odd qb_odd vdd_sampler 0 strongarm

* wires between blocks
Cw_pad pad 0 {1f*wire_scale*cap_scale}
Cw_vref vref 0 {1f*wire_scale*cap_scale}
Cw_nbias nbias 0 {1f*wire_scale*cap_scale}
Cw_clk clk 0 {1f*wire_scale*cap_scale}
Cw_clkb clkb 0 {1f*wire_scale*cap_scale}

* start from the operating point of the slow nodes
* The whole path has no DC solution that ngspice finds, so the run starts with uic. The bias,
* reference and duty filters are preset near their settled values, and both duty integrators at
* the presets that the search below sets, because the loops settle over tens of ns.
.param preset=0 trim=0
.ic v(nbias)=0.397 v(vref)={6/7*vdd-0.002}
.ic v(xclock.avg_p)={vdd/2} v(xclock.avg_n)={vdd/2} v(xclock.mean)={vdd/2} v(xclock.half)={vdd*0.495714}
.ic v(xclock.corr_p)={9/14*vdd+preset/2} v(xclock.corr_n)={9/14*vdd-preset/2}
.ic v(xclock.trim_p)={9/14*vdd+trim/2} v(xclock.trim_n)={9/14*vdd-trim/2}

.control
set num_threads=1

* search both integrator presets for settled integrator inputs of zero
* The duty filters take over 1 ns to settle, so the settled inputs are read from the clock edges
* instead: vdd times the difference of the clk and clkb duty cycles for the first loop, and half
* the supply less the clocks' mean for the second. A run is short against the loop time, so the
* presets hold through it. A secant search in both presets (Broyden's update of a 2 by 2 slope
* matrix, diagonal at first because the loops are orthogonal) finds the loops' own equilibrium,
* and the last run is the one measured.
let step = 0
let preset_now = 0
let trim_now = 0
let slope_pp = 1.6
let slope_pt = 0
let slope_tp = 0
let slope_tt = 0.05
let preset_before = 0
let trim_before = 0
let error_before = 0
let common_before = 0
while step < 5
  alterparam preset = $&preset_now
  alterparam trim = $&trim_now
  reset
  tran 0.5p 1.5n uic

  * duty of each clock over the last three periods
  meas tran clk_rise_1 when v(clk)=half rise=1 td=0.9n
  meas tran clk_fall_1 when v(clk)=half fall=1 td=clk_rise_1
  meas tran clk_rise_4 when v(clk)=half rise=4 td=0.9n
  meas tran clk_fall_4 when v(clk)=half fall=4 td=clk_rise_1
  meas tran clkb_rise_1 when v(clkb)=half rise=1 td=0.9n
  meas tran clkb_fall_1 when v(clkb)=half fall=1 td=clkb_rise_1
  meas tran clkb_rise_4 when v(clkb)=half rise=4 td=0.9n
  meas tran clkb_fall_4 when v(clkb)=half fall=4 td=clkb_rise_1
  let period = (clk_rise_4 - clk_rise_1) / 3
  let high_clk = ((clk_fall_1 - clk_rise_1) + (clk_fall_4 - clk_rise_4)) / 2
  let high_clkb = ((clkb_fall_1 - clkb_rise_1) + (clkb_fall_4 - clkb_rise_4)) / 2
  let error_now = 2 * half * (high_clk - high_clkb) / period

  * mean of both clocks over one period, each integrated while low at both ends
  * A measure's window end moves to the next time point, which adds nothing while the clock is low.
  * The mean filter settles to the clocks' area, which their edges' shapes set apart from their
  * crossings, so the second loop's input comes from the area, against the duty sense's reference
  * at 0.495714 of vdd.
  let clk_start = clk_rise_1 - period / 4
  let clk_end = clk_start + period
  let clkb_start = clk_rise_1 + period / 4
  let clkb_end = clkb_start + period
  meas tran area_clk integ v(clk) from=$&clk_start to=$&clk_end
  meas tran area_clkb integ v(clkb) from=$&clkb_start to=$&clkb_end
  let common_now = 2 * half * 0.495714 - (area_clk + area_clkb) / (2 * period)
  echo "search step $&step preset $&preset_now V trim $&trim_now V settled inputs $&error_now V $&common_now V"

  * slope update from the last step
  if step gt 0
    let step_p = preset_now - preset_before
    let step_t = trim_now - trim_before
    let norm = step_p * step_p + step_t * step_t
    if norm gt 0
      let left_p = error_now - error_before - slope_pp * step_p - slope_pt * step_t
      let left_t = common_now - common_before - slope_tp * step_p - slope_tt * step_t
      let slope_pp = slope_pp + left_p * step_p / norm
      let slope_pt = slope_pt + left_p * step_t / norm
      let slope_tp = slope_tp + left_t * step_p / norm
      let slope_tt = slope_tt + left_t * step_t / norm
    end
  end
  let preset_before = preset_now
  let trim_before = trim_now
  let error_before = error_now
  let common_before = common_now

  * Keep presets whose inputs are both below 10 uV (2 fs of duty), because two such runs can read
  * the same inputs and the update would divide by zero. Presets that move nothing still stop the run.
  if abs(error_now) gt 1e-5 or abs(common_now) gt 1e-5
    let determinant = slope_pp * slope_tt - slope_pt * slope_tp
    let preset_now = preset_before - (slope_tt * error_now - slope_pt * common_now) / determinant
    let trim_now = trim_before - (slope_pp * common_now - slope_tp * error_now) / determinant
  end
  let step = step + 1
end

* duty error of each clock
let duty_error_clk_ps = abs(high_clk - period / 2) * 1e12
let duty_error_clkb_ps = abs(high_clkb - period / 2) * 1e12
let signed_clk = (high_clk - period / 2) * 1e12
let signed_clkb = (high_clkb - period / 2) * 1e12
echo "clk high minus half period $&signed_clk ps, clkb $&signed_clkb ps"
echo "slopes $&slope_pp $&slope_pt $&slope_tp $&slope_tt"
meas tran avg_p avg v(xclock.avg_p) from=1.0n to=1.5n
meas tran avg_n avg v(xclock.avg_n) from=1.0n to=1.5n

* skew between complementary edges
meas tran clkb_fall_after when v(clkb)=half fall=1 td={clk_rise_1 - 30p}
meas tran clkb_rise_after when v(clkb)=half rise=1 td={clk_fall_1 - 30p}
let skew_rise = abs(clkb_fall_after - clk_rise_1) * 1e12
let skew_fall = abs(clkb_rise_after - clk_fall_1) * 1e12
let skew_ps = skew_rise
if skew_fall gt skew_rise
  let skew_ps = skew_fall
end

* delay from the pad to the sampler clock at code 0
let pad_over_ref = v(pad) - v(vref)
let amplified = v(xclock.s4_p) - v(xclock.s4_n)
meas tran pad_cross when pad_over_ref=0 rise=1 td=1.0n
meas tran amplified_cross when amplified=0 rise=1 td=pad_cross
meas tran clk_cross when v(clk)=half rise=1 td=amplified_cross
let delay_code0_ps = (clk_cross - pad_cross) * 1e12
let amplifier_delay_ps = (amplified_cross - pad_cross) * 1e12

* power of the clock receiver with its bias and reference
meas tran rx_current avg i(Vrx) from=1.0n to=1.5n
meas tran sampler_current avg i(Vsampler) from=1.0n to=1.5n
let clock_path_power_mw = -rx_current * half * 2 * 1e3
let sampler_power_mw = -sampler_current * half * 2 * 1e3

* duty figures only from a search that ended within 1 mV and 0.5 mV of the rest point (0.09 ps)
if abs(error_now) le 1e-3 and abs(common_now) le 0.5e-3
  echo "duty_error_clk_ps = $&duty_error_clk_ps"
  echo "duty_error_clkb_ps = $&duty_error_clkb_ps"
else
  echo "search ended $&error_now V and $&common_now V from the loops' rest point"
end
echo "skew_ps = $&skew_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "amplifier_delay_ps = $&amplifier_delay_ps"
echo "clock_path_power_mw = $&clock_path_power_mw"
echo "sampler_power_mw = $&sampler_power_mw"
.endc
.end
