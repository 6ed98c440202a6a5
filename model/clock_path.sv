// Forwarded clock path

module clock_path_model
  import model_parameters::*;
();

  // A duty correction away from its rest point moves clkb by about 0.3 ps a mV (duty loop, tt)
  localparam real SKEW_PER_VOLT = 0.3e-12 / 1e-3;

  // Sampling instants of clk and clkb after the clock source's rising crossing
  real launch[4];
  real delay[16];
  real offset;
  real skew;
  real aperture;
  real ui;
  real duty_target;
  real duty;
  real duty_share;

  function automatic void configure();
    foreach (launch[code]) launch[code] = value("launch_delay_s", code);
    foreach (delay[code]) delay[code] = value("clock_delay_s", code);
    for (int code = 1; code < 4; code++)
      assert (launch[code] > launch[code - 1]) else $fatal(1, "model: launch_delay_s falls at code %0d", code);
    offset = value("clock_offset_s");
    skew = value("clkb_skew_s");
    aperture = value("sampler_aperture_s");
    ui = positive("ui_s");
    assert (skew > -ui / 2 && skew < ui / 2) else $fatal(1, "model: clkb_skew_s %g beyond half a UI", skew);
    duty_target = value("duty_corr_v");
    duty_share = positive("step_s") / positive("loop_tau_tap1_s");
    duty = 0.0;
  endfunction

  // Duty loop from zero correction toward its settled output
  function automatic void step();
    duty += (duty_target - duty) * duty_share;
  endfunction

  // clk's instant after the data source's launch of the same bit
  function automatic real clk_instant(logic [1:0] launch_code, logic [3:0] phase_code);
    assert (!$isunknown({launch_code, phase_code})) else $fatal(1, "model: launch or phase code unknown");
    return offset + launch[launch_code] - launch[0] + delay[phase_code] + aperture;
  endfunction

  function automatic real clkb_skew();
    return skew + (duty - duty_target) * SKEW_PER_VOLT;
  endfunction

endmodule
