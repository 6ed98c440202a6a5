// Limiting amplifier stage

module la_stage_model
  import model_parameters::*;
#(
  parameter int INDEX = 0
);

  real gain;
  real limit;
  real share;
  real out;

  function automatic void configure();
    gain = positive("la_gain", INDEX);
    limit = positive("la_limit_v", INDEX);
    share = pole_share(positive("la_pole_hz", INDEX), positive("step_s"));
    out = 0.0;
  endfunction

  function automatic real step(real in);
    out += (limit * $tanh(gain * in / limit) - out) * share;
    return out;
  endfunction

endmodule
