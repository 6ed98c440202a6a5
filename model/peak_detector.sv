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

    // The tap-1 follower at -20 C leaks its held node upward by about 0.06 mV/ns, which data refreshes
    // away within a bit. The model holds such a node still, and a larger upward drift is a fault.
    assert (droop > -1e6 * positive("step_s"))
      else $fatal(1, "model: detector_droop_v_per_s[%0d] lifts the held node faster than 1 mV/ns", INDEX);
    if (droop < 0.0) droop = 0.0;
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

  // The switched tail discharges the peak node of the higher side and charges the valley node of the
  // lower side, so those two track their input both ways; the other two only follow a larger swing.
  function automatic real track(real held, real in);
    return held + (in - held) * attack;
  endfunction

  function automatic void step(real side_p, real side_n);
    bit p_high = side_p > side_n;
    peak_p = p_high ? track(peak_p, side_p) : follow(peak_p, side_p);
    valley_p = p_high ? -follow(-valley_p, -side_p) : track(valley_p, side_p);
    peak_n = p_high ? follow(peak_n, side_n) : track(peak_n, side_n);
    valley_n = p_high ? track(valley_n, side_n) : -follow(-valley_n, -side_n);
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
