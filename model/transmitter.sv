// Transmitter and package into the victim's pad

module transmitter_line
  import model_parameters::*;
#(
  parameter string PULSE = "pulse_victim_v"
);

  localparam longint RING = 512;

  // One line's share of the victim pad, built by superposing its zero-bit pulse
  real pulse[RING];
  real ring[RING];
  int length;
  int steps_per_ui;

  function automatic void configure();
    real step_s;

    step_s = positive("step_s");
    steps_per_ui = $rtoi(positive("ui_s") / step_s + 0.5);
    assert (steps_per_ui == 8) else $fatal(1, "model: step_s must be ui_s / 8, not ui_s / %0d", steps_per_ui);

    // Count the stored response, which must fit the ring with a word to spare
    length = 0;
    while (store.exists(key(PULSE, length))) length++;
    assert (length > 0 && length + 16 * steps_per_ui < int'(RING))
      else $fatal(1, "model: %s holds %0d steps", PULSE, length);
    foreach (pulse[k]) pulse[k] = (k < length) ? value(PULSE, k) : 0.0;
    foreach (ring[k]) ring[k] = 0.0;
  endfunction

  // Superpose the pulses of a word's zero bits, bit 0 launched at first_step
  function automatic void launch(logic [15:0] bits, longint first_step);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (!bits[bit_index]) begin
        longint start = first_step + bit_index * steps_per_ui;
        for (int k = 0; k < length; k++) ring[int'((start + longint'(k)) & (RING - 1))] += pulse[k];
      end
    end
  endfunction

  // Take this line's share at a step and free its slot
  function automatic real take(longint step_index);
    int slot;
    real result;
    slot = int'(step_index & (RING - 1));
    result = ring[slot];
    ring[slot] = 0.0;
    return result;
  endfunction

  // Pad less pad_one at a step after a run of zeros that started at step 0
  function automatic real run_level(int step_index);
    real sum = 0.0;
    for (int k = step_index; k >= 0; k -= steps_per_ui)
      if (k < length) sum += pulse[k];
    return sum;
  endfunction

endmodule
