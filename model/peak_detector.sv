// Peak detector

module peak_detector_model
  import model_parameters::*;
#(
  parameter int INDEX = 0
);

  // Peak and valley of each side on held nodes, summed so that the common mode cancels
  real gain;
  real offset;
  real attack;
  real droop;
  real peak_p, valley_p, peak_n, valley_n;

  function automatic void configure();
    gain = value("detector_gain", INDEX);
    assert (gain > 0.0) else $fatal(1, "model: detector_gain[%0d] = %g must be positive", INDEX, gain);
    offset = value("detector_offset_v", INDEX);
    attack = 1.0 - $exp(-positive("step_s") / positive("detector_attack_s", INDEX));
    droop = value("detector_droop_v_per_s", INDEX) * positive("step_s");
    assert (droop >= 0.0) else $fatal(1, "model: detector_droop_v_per_s[%0d] is negative", INDEX);
  endfunction

  // Start every held node at the sides' present level
  function automatic void preset(real side_p, real side_n);
    peak_p = side_p;
    valley_p = side_p;
    peak_n = side_n;
    valley_n = side_n;
  endfunction

  // Follow a larger swing with the attack time constant, else droop toward the input
  function automatic real follow(real held, real in);
    if (in > held) return held + (in - held) * attack;
    return (held - droop > in) ? held - droop : in;
  endfunction

  function automatic void step(real side_p, real side_n);
    peak_p = follow(peak_p, side_p);
    valley_p = -follow(-valley_p, -side_p);
    peak_n = follow(peak_n, side_n);
    valley_n = -follow(-valley_n, -side_n);
  endfunction

  // peak_p - peak_n of the circuit, with the detector's offset under data referred to its tap
  function automatic real difference();
    return gain * ((peak_p + valley_p) / 2.0 - (peak_n + valley_n) / 2.0 + offset);
  endfunction

  // Differential peak swing of the tap
  function automatic real swing();
    return ((peak_p - valley_p) + (peak_n - valley_n)) / 2.0;
  endfunction

endmodule
