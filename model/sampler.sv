// StrongARM samplers

module sampler_model
  import model_parameters::*;
();

  localparam longint HISTORY = 4096;

  // Sign of the sampler input at an instant, from the last stage's history behind a pure delay
  real history[HISTORY];
  longint newest;
  real step_s;
  real delay;

  function automatic void configure(real pure_delay);
    step_s = positive("step_s");
    delay = pure_delay;
    newest = -1;
    foreach (history[k]) history[k] = 0.0;
  endfunction

  function automatic void store(longint step_index, real level);
    assert (step_index == newest + 1) else $fatal(1, "model: sampler history skipped a step");
    history[int'(step_index & (HISTORY - 1))] = level;
    newest = step_index;
  endfunction

  // Sampler input at a time, read between steps
  function automatic real level_at(real time_s);
    real position, share;
    longint first;

    position = (time_s - delay) / step_s;
    first = longint'($floor(position));
    share = position - first;
    assert (first >= newest - HISTORY + 2 && first + 1 <= newest)
      else $fatal(1, "model: sampling instant %g s outside the history (newest step %0d)", time_s, newest);
    if (first < 0) return 0.0;
    return history[int'(first & (HISTORY - 1))]
           + (history[int'((first + 1) & (HISTORY - 1))] - history[int'(first & (HISTORY - 1))]) * share;
  endfunction

  function automatic bit decide(real time_s);
    return level_at(time_s) > 0.0;
  endfunction

endmodule
