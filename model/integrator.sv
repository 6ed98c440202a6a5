// Tap mux and integrator

module integrator_model
  import model_parameters::*;
();

  // Eight gm cells in binary groups on one capacitor; tap_mux enables 8, 6, 5 and 4 at taps 1 to 4
  real gm[4];
  real cap;
  real leak;
  real limit;
  real step_s;
  real correction;
  int clip_steps;
  bit clipping;

  function automatic void configure();
    foreach (gm[k]) gm[k] = value("integrator_gm_s", k);
    cap = positive("integrator_cap_f");
    leak = value("integrator_leak_v_per_s");
    limit = positive("corr_limit_v");
    step_s = positive("step_s");
    correction = 0.0;
    clip_steps = 0;
    clipping = 0;
  endfunction

  function automatic int cells(logic [1:0] tap);
    assert (!$isunknown(tap)) else $fatal(1, "model: tap code unknown");
    case (tap)
      2'd0: return 8;
      2'd1: return 6;
      2'd2: return 5;
      default: return 4;
    endcase
  endfunction

  // Integrate the selected tap unless held; leakage moves it either way, and clear shorts it
  function automatic void step(real detector_difference, logic [1:0] tap, logic clear, logic hold);
    real next;

    assert (!$isunknown({clear, hold})) else $fatal(1, "model: clear or hold unknown");
    if (clear) begin
      correction = 0.0;
      clipping = 0;
      return;
    end
    next = correction + leak * step_s;
    if (!hold) next += cells(tap) * gm[tap] * detector_difference * step_s / cap;

    // The correction stops at its rail, which is a range the loop must never reach
    assert (next <= limit && next >= -limit) else begin
      if (!clipping && clip_steps == 0) $display("model: assertion: correction %0.4f V at its rail of %0.4f V", next, limit);
      clip_steps++;
    end
    clipping = next > limit || next < -limit;
    if (next > limit) next = limit;
    if (next < -limit) next = -limit;
    correction = next;
  endfunction

endmodule
