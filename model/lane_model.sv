// Lane model around the logic

module lane_model
  import model_parameters::*;
(
  input  logic        clk,
  input  logic [15:0] tx_word,
  input  logic [1:0]  tap,
  input  logic        clear,
  input  logic        hold,
  input  logic        activity_enable,
  input  logic [1:0]  launch_code,
  input  logic [3:0]  phase_code,
  input  logic [3:0]  offset_code,
  input  logic [3:0]  slip,
  output logic [15:0] rx_word,
  output logic [4:1]  sat,
  output logic        run_hold
);

  localparam int STEPS = 128;
  localparam int PATTERN_LIMIT = 4096;

  // victim sources
  localparam int FROM_LOGIC = 0;
  localparam int IDLE = 1;
  localparam int PATTERN = 2;
  localparam int STUCK_ZERO = 3;
  localparam int STUCK_ONE = 4;

  // aggressor sources
  localparam int AGGRESSORS_PRBS = 0;
  localparam int AGGRESSORS_PATTERN = 1;

  transmitter_line #(.PULSE("pulse_victim_v")) victim_line ();
  transmitter_line #(.PULSE("pulse_aggressor1_v")) aggressor1_line ();
  transmitter_line #(.PULSE("pulse_aggressor2_v")) aggressor2_line ();
  reference_ladder_model ladder ();
  input_stage_model stage ();
  la_stage_model #(.INDEX(0)) la1 ();
  la_stage_model #(.INDEX(1)) la2 ();
  la_stage_model #(.INDEX(2)) la3 ();
  peak_detector_model #(.INDEX(0)) detector1 ();
  peak_detector_model #(.INDEX(1)) detector2 ();
  peak_detector_model #(.INDEX(2)) detector3 ();
  peak_detector_model #(.INDEX(3)) detector4 ();
  sat_comparator_model #(.INDEX(0)) comparator1 ();
  sat_comparator_model #(.INDEX(1)) comparator2 ();
  sat_comparator_model #(.INDEX(2)) comparator3 ();
  sat_comparator_model #(.INDEX(3)) comparator4 ();
  integrator_model loop_integrator ();
  clock_path_model clock ();
  sampler_model samplers ();
  activity_hold_model activity ();
  deserializer_model words_out ();

  // a spare chain that measures its own delay at start-up
  input_stage_model stage_copy ();
  la_stage_model #(.INDEX(0)) la1_copy ();
  la_stage_model #(.INDEX(1)) la2_copy ();
  la_stage_model #(.INDEX(2)) la3_copy ();

  real step_s;
  real ui_s;
  real pad_one;
  real pad_zero;
  real corr_gain;
  real chain_delay_s;
  real extra_delay_s;
  bit ready = 0;

  // set by the harness
  int victim_source = FROM_LOGIC;
  int aggressor_source = AGGRESSORS_PRBS;
  real offset_v = 0.0;
  real swing_scale = 1.0;
  int dump_handle = 0;
  bit pattern[3][PATTERN_LIMIT];
  int pattern_length[3];
  int pattern_word = 0;
  logic [15:0] gap_mask = '0;

  // seen by the harness
  longint word = 0;
  logic [15:0] sent_word;
  bit last_sent = 1;
  longint next_sample = 0;
  real tap1_level;
  real correction_pad_v;
  int pad_range_errors = 0;

  logic [8:0] aggressor1_state = 9'h1ff;
  logic [8:0] aggressor2_state = 9'h0b5;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=PATH");
    load(path);
    step_s = positive("step_s");
    ui_s = positive("ui_s");
    pad_one = value("pad_one_v");
    pad_zero = value("pad_zero_v");
    corr_gain = value("corr_gain");
    assert (pad_one - pad_zero > 0.0) else $fatal(1, "model: pad_one_v must lie above pad_zero_v");

    victim_line.configure();
    aggressor1_line.configure();
    aggressor2_line.configure();
    ladder.configure();
    stage.configure();
    la1.configure();
    la2.configure();
    la3.configure();
    detector1.configure();
    detector2.configure();
    detector3.configure();
    detector4.configure();
    comparator1.configure();
    comparator2.configure();
    comparator3.configure();
    comparator4.configure();
    loop_integrator.configure();
    clock.configure();
    activity.configure();
    words_out.configure();

    // Superposing zero pulses assumes a linear line, so their sum must reach the zero level
    assert (magnitude(pad_one + victim_line.run_level(victim_line.length) - pad_zero) < 0.1 * (pad_one - pad_zero))
      else $fatal(1, "model: pulse_victim_v sums to %0.4f V, pad_zero_v - pad_one_v is %0.4f V",
                  victim_line.run_level(victim_line.length), pad_zero - pad_one);

    // The loop must be negative feedback at every tap
    for (int k = 0; k < 4; k++)
      assert (value("integrator_gm_s", k) * value("detector_gain", k) * corr_gain < 0.0)
        else $fatal(1, "model: loop sign at tap %0d is positive (gm %g, corr_gain %g)",
                    k + 1, value("integrator_gm_s", k), corr_gain);

    // Pure delay that brings the chain's own delay up to the transistors' pad-to-sampler delay
    chain_delay_s = chain_delay();
    extra_delay_s = value("data_delay_s") - chain_delay_s;
    assert (extra_delay_s >= 0.0 && extra_delay_s < 64 * ui_s)
      else $fatal(1, "model: chain delay %g s exceeds data_delay_s %g s", chain_delay_s, value("data_delay_s"));
    samplers.configure(extra_delay_s);
    $display("chain_delay_s = %e", chain_delay_s);
    $display("extra_delay_s = %e", extra_delay_s);
    ready = 1;
  end

  // Step a copy of the chain through one falling and one rising pad edge and average the crossing delays
  function automatic real chain_delay();
    real levels[];
    real mid, vref, pad, previous_pad, out, previous_out, pad_time, out_time, shape;
    real total;
    bit pad_seen, out_seen;

    stage_copy.configure();
    la1_copy.configure();
    la2_copy.configure();
    la3_copy.configure();
    mid = (pad_one + pad_zero) / 2.0;
    vref = mid - stage_copy.balance();
    levels = new[victim_line.length + 8];
    foreach (levels[k]) levels[k] = victim_line.run_level(k);

    total = 0.0;
    for (int direction = 0; direction < 2; direction++) begin
      pad_seen = 0;
      out_seen = 0;
      previous_pad = 0.0;
      previous_out = 0.0;
      for (int k = -1000; k < 3 * victim_line.length; k++) begin
        shape = (k < 0) ? 0.0 : levels[(k < levels.size()) ? k : levels.size() - 1];
        pad = (direction == 0) ? pad_one + shape : pad_one + levels[levels.size() - 1] - shape;
        stage_copy.step(pad, vref, 0.0);
        out = la3_copy.step(la2_copy.step(la1_copy.step(stage_copy.difference())));
        if (k > 0 && !pad_seen && (pad - mid) * (previous_pad - mid) <= 0.0 && pad != previous_pad) begin
          pad_time = (k - (pad - mid) / (pad - previous_pad)) * step_s;
          pad_seen = 1;
        end
        if (k > 0 && pad_seen && !out_seen && out * previous_out <= 0.0 && out != previous_out) begin
          out_time = (k - out / (out - previous_out)) * step_s;
          out_seen = 1;
        end
        previous_pad = pad;
        previous_out = out;
      end
      assert (pad_seen && out_seen) else $fatal(1, "model: no crossing found in the chain delay step");
      total += out_time - pad_time;
    end
    assert (stage_copy.range_errors == 0) else $fatal(1, "model: the pad's own swing leaves the input stage's table");
    return total / 2.0;
  endfunction

  // Next 16 bits of a Fibonacci LFSR, bit 0 first (the polynomial of the lane's aggressors)
  function automatic logic [15:0] prbs9_word(ref logic [8:0] state);
    logic [15:0] bits;
    for (int k = 0; k < 16; k++) begin
      bits[k] = state[8] ^ state[4];
      state = {state[7:0], bits[k]};
    end
    return bits;
  endfunction

  function automatic logic [15:0] pattern_bits(int line);
    logic [15:0] bits = '1;
    for (int k = 0; k < 16; k++)
      if (16 * pattern_word + k < pattern_length[line]) bits[k] = pattern[line][16 * pattern_word + k];
    return bits;
  endfunction

  // Read the victim's and both aggressors' bits, one line each, into the pattern arrays
  function automatic void load_pattern(string path);
    int handle;
    int row;
    byte character;
    string line;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: no pattern file %s", path);
    row = 0;
    while (row < 3 && $fgets(line, handle) > 0) begin
      pattern_length[row] = 0;
      for (int k = 0; k < line.len(); k++) begin
        character = line[k];
        if ((character == 8'h30 || character == 8'h31) && pattern_length[row] < PATTERN_LIMIT) begin
          pattern[row][pattern_length[row]] = character == 8'h31;
          pattern_length[row]++;
        end else if (character != 8'h0a && character != 8'h20)
          $fatal(1, "model: %s: bad character in line %0d", path, row + 1);
      end
      row++;
    end
    $fclose(handle);
    assert (row == 3 && pattern_length[0] > 0 && pattern_length[0] < PATTERN_LIMIT
            && pattern_length[0] == pattern_length[1] && pattern_length[0] == pattern_length[2])
      else $fatal(1, "model: %s must hold three equal lines of bits", path);
    pattern_word = 0;
  endfunction

  // Sampling instant of one bit in time order at the present codes, with no word boundary
  function automatic real sample_instant(longint sample);
    return sample * ui_s + clock.clk_instant(launch_code, phase_code) + ((sample % 2 == 1) ? clock.clkb_skew() : 0.0);
  endfunction

  // Decide one word's bits at the present codes
  function automatic logic [15:0] received(longint index);
    logic [15:0] bits;
    real clk_instant, clkb_skew;
    clk_instant = clock.clk_instant(launch_code, phase_code);
    clkb_skew = clock.clkb_skew();
    for (int k = 0; k < 16; k++)
      bits[k] = samplers.decide(words_out.instant(index, k, slip, clk_instant, clkb_skew));
    return bits;
  endfunction

  // One word of the lane, stepped at UI/8
  always @(posedge clk) begin
    logic [15:0] victim, aggressor1, aggressor2;
    logic [4:1] saturated;
    longint first;

    assert (ready) else $fatal(1, "model: clock before the parameters were read");

    case (victim_source)
      FROM_LOGIC: victim = tx_word;
      IDLE: victim = '1;
      PATTERN: victim = pattern_bits(0);
      STUCK_ZERO: victim = '0;
      STUCK_ONE: victim = '1;
      default: $fatal(1, "model: victim source %0d", victim_source);
    endcase
    case (aggressor_source)
      AGGRESSORS_PRBS: begin
        aggressor1 = prbs9_word(aggressor1_state);
        aggressor2 = prbs9_word(aggressor2_state);
      end
      AGGRESSORS_PATTERN: begin
        aggressor1 = pattern_bits(1);
        aggressor2 = pattern_bits(2);
      end
      default: $fatal(1, "model: aggressor source %0d", aggressor_source);
    endcase
    if (victim_source == PATTERN || aggressor_source == AGGRESSORS_PATTERN) pattern_word++;

    // An idle transmitter holds the level of its last bit through the harness's gap
    for (int k = 0; k < 16; k++) begin
      if (gap_mask[k]) victim[k] = last_sent;
      last_sent = victim[k];
    end
    sent_word = victim;

    first = word * STEPS;
    victim_line.launch(victim, first);
    aggressor1_line.launch(aggressor1, first);
    aggressor2_line.launch(aggressor2, first);

    for (int i = 0; i < STEPS; i++) begin
      longint k;
      real pad, tap2, tap3, tap4, difference;
      bit held;

      k = first + longint'(i);
      pad = pad_one + victim_line.take(k) + aggressor1_line.take(k) + aggressor2_line.take(k);

      // The pulses were taken at the pad's own levels, so the pad must stay near them
      assert (pad < pad_one + 0.3 * (pad_one - pad_zero) && pad > pad_zero - 0.3 * (pad_one - pad_zero)) else begin
        if (pad_range_errors == 0) $display("model: assertion: pad at %0.4f V outside its pulses' range", pad);
        pad_range_errors++;
      end

      // A small input is the whole pad, crosstalk included, scaled about the pad's mid-level
      pad = (pad_one + pad_zero) / 2.0 + swing_scale * (pad - (pad_one + pad_zero) / 2.0);
      stage.step(pad + offset_v, ladder.vref(offset_code), loop_integrator.correction);
      tap2 = la1.step(stage.difference());
      tap3 = la2.step(tap2);
      tap4 = la3.step(tap3);
      if (k == 0) begin
        detector1.preset(stage.side_p, stage.side_n);
        detector2.preset(tap2 / 2, -tap2 / 2);
        detector3.preset(tap3 / 2, -tap3 / 2);
        detector4.preset(tap4 / 2, -tap4 / 2);
      end
      detector1.step(stage.side_p, stage.side_n);
      detector2.step(tap2 / 2, -tap2 / 2);
      detector3.step(tap3 / 2, -tap3 / 2);
      detector4.step(tap4 / 2, -tap4 / 2);
      case (tap)
        2'd0: difference = detector1.difference();
        2'd1: difference = detector2.difference();
        2'd2: difference = detector3.difference();
        default: difference = detector4.difference();
      endcase
      clock.step();
      samplers.store(k, tap4);

      // Decide every bit whose sampling instant has passed, for the receiver's own run-length hold
      while (sample_instant(next_sample) <= k * step_s && sample_instant(next_sample) < k * step_s + extra_delay_s) begin
        activity.observe(sample_instant(next_sample), samplers.decide(sample_instant(next_sample)));
        next_sample++;
      end

      // tap_mux cuts the enables on either hold
      held = activity.step(k * step_s, activity_enable);
      loop_integrator.step(difference, tap, clear, hold || held);

      // The sampler input lags by the pure delay, so it is written one step late
      if (dump_handle != 0 && k > 0)
        $fwrite(dump_handle, "%.12e %.6e %.6e\n", (k - 1) * step_s, tap1_level, samplers.level_at((k - 1) * step_s));
      tap1_level = stage.difference();
    end
    correction_pad_v = corr_gain * loop_integrator.correction;

    saturated = {comparator4.judge(detector4.swing()), comparator3.judge(detector3.swing()),
                 comparator2.judge(detector2.swing()), comparator1.judge(detector1.swing())};
    sat <= saturated;
    run_hold <= activity.run_hold;
    if (word >= words_out.latency)
      rx_word <= received(word - words_out.latency);
    else
      rx_word <= '0;
    word++;
  end

endmodule
