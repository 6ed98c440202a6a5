// Activity hold

module activity_hold_model
  import model_parameters::*;
();

  real latency_s;
  real release_s;
  real last_transition_s;
  real release_at_s;
  real previous_s;
  bit  last_bit;
  bit  have_bit;
  bit  releasing;
  bit  run_hold;
  longint held_steps;
  longint enabled_steps;

  function automatic void configure();
    latency_s = positive("activity_latency_ps") * 1e-12;
    release_s = positive("activity_release_ps") * 1e-12;
    last_transition_s = 0.0;
    release_at_s = 0.0;
    previous_s = 0.0;
    have_bit = 0;
    releasing = 0;
    run_hold = 0;
    held_steps = 0;
    enabled_steps = 0;
  endfunction

  // Take one decided bit at its sampling instant; a change from the bit before is a transition
  function automatic void observe(real instant_s, bit decision);
    if (have_bit && decision != last_bit) begin
      last_transition_s = instant_s;
      if (run_hold && !releasing) begin
        releasing = 1;
        release_at_s = instant_s + release_s;
      end
    end
    last_bit = decision;
    have_bit = 1;
  endfunction

  // Advance to a step's time and return run_hold; with enable low the timer restarts
  function automatic bit step(real now_s, logic enable);
    assert (!$isunknown(enable)) else $fatal(1, "model: activity enable unknown");
    assert (now_s >= previous_s) else $fatal(1, "model: activity hold stepped back in time");
    previous_s = now_s;
    if (!enable) begin
      run_hold = 0;
      releasing = 0;
      last_transition_s = now_s;
      return 0;
    end
    enabled_steps++;

    if (run_hold && releasing && now_s >= release_at_s) begin
      run_hold = 0;
      releasing = 0;
    end
    if (!run_hold && now_s - last_transition_s >= latency_s) run_hold = 1;
    held_steps += run_hold;
    return run_hold;
  endfunction

endmodule
