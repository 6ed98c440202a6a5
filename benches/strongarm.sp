* StrongARM resolve time

* supply
Vdd vdd 0 {vdd}
.csparam half={vdd/2}

* clocks through the sampler clock buffer, 50 ohm sources with 15 ps edges
Vclk clk0 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Vclkb clkb0 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)
Rclk clk0 clk_in 50
Rclkb clkb0 clkb_in 50
Xbuffer clk_in clkb_in clk clkb vdd 0 clock_buffer

* inputs alternate between +10 and -10 mV around the CML common mode each clock cycle
* The 500 ohm source matches the output resistance of the last la_stage.
Vin_p src_p 0 pulse({vdd-0.155} {vdd-0.145} 82.5p 15p 15p 110p 250p)
Vin_n src_n 0 pulse({vdd-0.145} {vdd-0.155} 82.5p 15p 15p 110p 250p)
Rin_p src_p in_p {500*res_scale}
Rin_n src_n in_n {500*res_scale}

* sampler under test and the odd sampler as the clkb load
Xsampler in_p in_n clk q qb vdd 0 strongarm
Xsampler_odd in_p in_n clkb q_odd qb_odd vdd 0 strongarm

* wires between blocks
Cw_in_p in_p 0 {1f*wire_scale*cap_scale}
Cw_in_n in_n 0 {1f*wire_scale*cap_scale}
Cw_clk clk 0 {1f*wire_scale*cap_scale}
Cw_clkb clkb 0 {1f*wire_scale*cap_scale}

.control
set num_threads=1
tran 0.2p 1020p

* check the decisions of cycles 2 to 8
* A positive input is expected on even cycles, so q must toggle on every clock edge.
let decisions = 0
let decisions_correct = 0
let resolve_time_ps = 0
let cycle = 2
while cycle <= 8
  meas tran tclk when v(clk)=half rise=$&cycle
  if cycle % 2 = 0
    meas tran tout when v(q)=half rise=1 td=tclk
    meas tran level find v(q) at=tclk+100p
    let right = level gt half
  else
    meas tran tout when v(qb)=half rise=1 td=tclk
    meas tran level find v(q) at=tclk+100p
    let right = level lt half
  end
  let resolve = (tout - tclk) * 1e12
  if resolve gt 100
    let right = 0
  end
  let decisions = decisions + 1
  let decisions_correct = decisions_correct + right
  if resolve gt resolve_time_ps
    let resolve_time_ps = resolve
  end
  echo "cycle $&cycle resolve $&resolve ps correct $&right"
  let cycle = cycle + 1
end

* supply current of both samplers and the buffer
meas tran supply_current avg i(Vdd) from=250p to=1000p
let power_uw = -supply_current * half * 2 * 1e6

echo "resolve_time_ps = $&resolve_time_ps"
echo "decisions = $&decisions"
echo "decisions_correct = $&decisions_correct"
echo "power_uw = $&power_uw"
.endc
.end
