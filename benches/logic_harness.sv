// Logic around the lane model

`timescale 1ps / 1ps

module logic_harness;
  import model_parameters::magnitude;

  localparam logic [5:0] CONTROL = 6'h00;
  localparam logic [5:0] STATUS = 6'h01;
  localparam logic [5:0] MAX_HOLD = 6'h0b;
  localparam logic [5:0] MIN_OPENING = 6'h11;
  localparam logic [5:0] RESETTLE = 6'h14;
  localparam int TRAINING_LIMIT = 200000;
  localparam int SETTLE_WINDOW = 4000;
  localparam int SETTLE_TAIL = 500;
  // Training ends 500 cycles after its last re-acquisition, about 2 to 4 loop time constants. Let the loop
  // reach its equilibrium under data before anything is read from it.
  localparam int EQUILIBRIUM_WAIT = 3000;

  logic        clk = 0;
  logic        rst_n = 1;
  logic        reg_write = 0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [15:0] tx_word;
  logic [15:0] rx_word;
  logic [4:1]  sat;
  logic [1:0]  tap;
  logic        clear, hold;
  logic        run_hold, activity_enable;
  logic [1:0]  launch_code;
  logic [3:0]  phase_code;
  logic [3:0]  offset_code;
  logic [3:0]  slip;
  logic        trained, failed, reacquire;

  isspeak_logic dut (.*);

  lane_model model (
    .clk(clk), .tx_word(tx_word), .tap(tap), .clear(clear), .hold(hold), .activity_enable(activity_enable),
    .launch_code(launch_code), .phase_code(phase_code), .offset_code(offset_code), .slip(slip), .rx_word(rx_word),
    .sat(sat), .run_hold(run_hold)
  );

  always #500 clk = ~clk;

  // word streams for the harness's own check, one entry a cycle
  logic [15:0] sent[$];
  logic [15:0] received[$];
  bit          sent_idle[$];
  always @(negedge clk) begin
    sent.push_back(model.sent_word);
    sent_idle.push_back(model.victim_source == model.IDLE);
    received.push_back(rx_word);
  end

  // training trace: a row on every change of the codes and every 256 cycles
  int trace_handle = 0;
  longint cycle = 0;
  logic [15:0] last_codes = '1;
  always @(negedge clk) begin
    logic [15:0] codes;
    codes = {failed, trained, hold, clear, offset_code, phase_code, launch_code, tap};
    cycle++;
    if (trace_handle != 0 && (codes != last_codes || cycle % 256 == 0))
      $fwrite(trace_handle, "%.3f %.4f %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle * 1e-3,
              model.correction_pad_v * 1e3, tap + 1, launch_code, phase_code, offset_code, hold, clear, trained, failed);
    last_codes = codes;
  end

  task automatic write_register(logic [5:0] address, logic [15:0] data);
    @(negedge clk);
    reg_write = 1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_write = 0;
  endtask

  task automatic read_register(logic [5:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    @(negedge clk);
    data = reg_rdata;
  endtask

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  // Mean correction referred to the pad over some cycles
  task automatic null_level(int count, output real level);
    real sum = 0.0;
    repeat (count) begin
      @(negedge clk);
      sum += model.correction_pad_v;
    end
    level = sum / count;
  endtask

  // Start training and wait for its end; print how it went
  task automatic train(output bit done);
    int count = 0;
    int first_tap = -1;
    int tap_changes = 0;
    logic [1:0] last_tap;
    logic [15:0] status;

    write_register(CONTROL, 16'h0001);
    cycles(2);
    last_tap = tap;
    while (!trained && !failed && count < TRAINING_LIMIT) begin
      @(negedge clk);
      count++;
      if (first_tap < 0 && !clear) first_tap = int'(tap) + 1;
      if (tap != last_tap) tap_changes++;
      last_tap = tap;
    end
    read_register(STATUS, status);
    done = trained;
    $display("training_cycles = %0d", count);
    $display("training_hung = %0d", !trained && !failed);
    $display("trained = %0d", trained);
    $display("failed = %0d", failed);
    $display("failure_reason = %0d", status[4:2]);
    $display("first_tap = %0d", first_tap);
    $display("tap_changes = %0d", tap_changes);
    $display("tap = %0d", tap + 1);
    $display("launch_code = %0d", launch_code);
    $display("phase_code = %0d", phase_code);
    $display("slip = %0d", slip);
    $display("offset_code = %0d", offset_code);
  endtask

  // Lane's own patterns on all three lines with the loop running, sampler input and tap 1 dumped
  task automatic lane_window(string pattern_path, string dump_path);
    int words;
    model.load_pattern(pattern_path);
    words = (model.pattern_length[0] + 15) / 16 + 3;
    @(negedge clk);
    model.dump_handle = $fopen(dump_path, "w");
    if (model.dump_handle == 0) $fatal(1, "harness: cannot write %s", dump_path);
    $fwrite(model.dump_handle, "time tap1 sampler\n");
    model.victim_source = model.PATTERN;
    model.aggressor_source = model.AGGRESSORS_PATTERN;
    @(posedge clk);
    $display("pattern_start_s = %e", model.word * 128 * model.step_s);
    cycles(words);
    $fclose(model.dump_handle);
    model.dump_handle = 0;
    model.victim_source = model.FROM_LOGIC;
    model.aggressor_source = model.AGGRESSORS_PRBS;
  endtask

  // An input offset step at the pad with the loop on the trained tap, the correction dumped every cycle.
  // The correction wanders by about 1 mV with the aggressors' crosstalk, so the settle time is read
  // from this run less a run with no step and the same data.
  task automatic settle_test();
    real trace[SETTLE_WINDOW];
    real start_level, final_level, share, step_mv;
    int last_out = -1;
    int tau_cycle = -1;
    int held = 0;
    int handle = 0;
    longint run_held, enabled;
    string path;

    if (!$value$plusargs("settle_step_mv=%f", step_mv)) step_mv = 10.0;
    if ($value$plusargs("settle_dump=%s", path)) begin
      handle = $fopen(path, "w");
      if (handle == 0) $fatal(1, "harness: cannot write %s", path);
      $fwrite(handle, "time correction\n");
    end
    null_level(200, start_level);
    run_held = model.activity.held_steps;
    enabled = model.activity.enabled_steps;
    model.offset_v += step_mv * 1e-3;
    for (int k = 0; k < SETTLE_WINDOW; k++) begin
      @(negedge clk);
      trace[k] = model.correction_pad_v;
      held += hold;
      if (handle != 0) $fwrite(handle, "%e %e\n", (k + 1) * 1e-9, trace[k]);
    end
    if (handle != 0) $fclose(handle);
    final_level = 0.0;
    for (int k = SETTLE_WINDOW - SETTLE_TAIL; k < SETTLE_WINDOW; k++) final_level += trace[k] / SETTLE_TAIL;
    for (int k = 0; k < SETTLE_WINDOW; k++) begin
      if (magnitude(trace[k] - final_level) > 1e-3) last_out = k;
      share = (trace[k] - start_level) / (final_level - start_level);
      if (tau_cycle < 0 && share >= 1.0 - $exp(-1.0)) tau_cycle = k;
    end
    model.offset_v -= step_mv * 1e-3;
    run_held = model.activity.held_steps - run_held;
    enabled = model.activity.enabled_steps - enabled;
    $display("settle_held_cycles = %0d", held);
    $display("settle_activity_enabled_steps = %0d", enabled);
    $display("settle_run_hold_steps = %0d", run_held);
    $display("settle_run_hold_fraction = %.6f", real'(run_held) / (SETTLE_WINDOW * model.STEPS));
    $display("settle_shift_mv = %.4f", (final_level - start_level) * 1e3);
    $display("settle_found = %0d", last_out < SETTLE_WINDOW - SETTLE_TAIL);
    $display("settle_time_single_us = %.4f", (last_out + 1) * 1e-3);
    $display("loop_tau_single_s = %e", (tau_cycle + 1) * 1e-9);
  endtask

  // Find the bit shift between sent and received streams over a window of data words
  function automatic int alignment(int first, int count);
    int best = -1;
    int best_errors = 1 << 30;
    for (int shift = 0; shift < 128; shift++) begin
      int errors = 0;
      for (int b = 16 * first; b < 16 * (first + count); b++) begin
        int source = b - shift;
        if (source < 0) begin
          errors += 1000;
          break;
        end
        errors += received[b / 16][b % 16] != sent[source / 16][source % 16];
      end
      if (errors < best_errors) begin
        best_errors = errors;
        best = shift;
      end
    end
    return best_errors == 0 ? best : -1;
  endfunction

  // Count wrong received words whose bits were all sent as data
  function automatic void word_errors(int shift, int first, int last, output int data_errors, output int idle_errors);
    data_errors = 0;
    idle_errors = 0;
    for (int w = first; w < last; w++) begin
      bit wrong = 0;
      bit touches_idle = 0;
      for (int k = 0; k < 16; k++) begin
        int source = 16 * w + k - shift;
        wrong |= received[w][k] != sent[source / 16][source % 16];
        touches_idle |= sent_idle[source / 16];
      end
      if (wrong && touches_idle) idle_errors++;
      else if (wrong) data_errors++;
    end
  endfunction

  // Idle for 1 us, then data, then gaps of one to three idle words; correction must stay near its null.
  // The long idle and the gaps are judged apart, each from the null before the idle.
  task automatic idle_case();
    real null_v, worst_long = 0.0, worst_gaps = 0.0;
    int first, shift, data_errors, idle_errors;
    int gap = 1;

    cycles(EQUILIBRIUM_WAIT);
    null_level(500, null_v);
    first = received.size();
    cycles(64);
    shift = alignment(first, 32);
    $display("alignment_found = %0d", shift >= 0);

    model.victim_source = model.IDLE;
    repeat (1000) begin
      @(negedge clk);
      worst_long = magnitude(model.correction_pad_v - null_v) > worst_long ? magnitude(model.correction_pad_v - null_v) : worst_long;
    end
    model.victim_source = model.FROM_LOGIC;
    repeat (1000) begin
      @(negedge clk);
      worst_long = magnitude(model.correction_pad_v - null_v) > worst_long ? magnitude(model.correction_pad_v - null_v) : worst_long;
    end
    for (int burst = 0; burst < 300; burst++) begin
      model.victim_source = model.IDLE;
      repeat (gap) begin
        @(negedge clk);
        worst_gaps = magnitude(model.correction_pad_v - null_v) > worst_gaps ? magnitude(model.correction_pad_v - null_v) : worst_gaps;
      end
      model.victim_source = model.FROM_LOGIC;
      repeat (5 + burst % 4) begin
        @(negedge clk);
        worst_gaps = magnitude(model.correction_pad_v - null_v) > worst_gaps ? magnitude(model.correction_pad_v - null_v) : worst_gaps;
      end
      gap = gap % 3 + 1;
    end
    cycles(200);
    if (shift >= 0) word_errors(shift, first + 8, received.size() - 8, data_errors, idle_errors);
    else begin
      data_errors = -1;
      idle_errors = -1;
    end
    $display("idle_long_error_mv = %.4f", worst_long * 1e3);
    $display("idle_gaps_error_mv = %.4f", worst_gaps * 1e3);
    $display("data_word_errors = %0d", data_errors);
    $display("idle_word_errors = %0d", idle_errors);
    $display("idle_reacquire = %0d", reacquire);
  endtask

  // Deterministic draws for the gap cases, so every simulator sees the same gaps
  int unsigned draw_state = 32'h2545f491;
  function automatic int draw(int low, int high);
    draw_state ^= draw_state << 13;
    draw_state ^= draw_state >> 17;
    draw_state ^= draw_state << 5;
    return low + int'(draw_state % (high - low + 1));
  endfunction

  // Idle stretches with the line held at its last bit's level, between five to eight words of data,
  // one kind after the other: stretches of a drawn number of bits that start at a drawn bit, then whole
  // idle words. Each kind is judged from the null before it.
  localparam int GAP_COUNT = 300;
  task automatic gaps_case();
    real null_v, worst;
    int gap_left, data_left, longest, shortest, raised, length;
    logic [15:0] mask;
    bit last_run_hold;

    cycles(EQUILIBRIUM_WAIT);
    for (int kind = 0; kind < 2; kind++) begin
      null_level(500, null_v);
      worst = 0.0;
      longest = 0;
      shortest = 1 << 30;
      raised = 0;
      last_run_hold = 0;
      data_left = 16 * draw(5, 8) + (kind == 0 ? draw(0, 15) : 0);
      gap_left = 0;
      for (int gap = 0; gap < GAP_COUNT || gap_left > 0;) begin
        mask = '0;
        for (int k = 0; k < 16; k++) begin
          if (gap_left > 0) begin
            mask[k] = 1'b1;
            gap_left--;
            if (gap_left == 0) data_left = kind == 0 ? draw(80, 128) : 16 * draw(5, 8);
          end else if (gap < GAP_COUNT) begin
            data_left--;
          end
          if (gap_left == 0 && gap < GAP_COUNT && data_left == 0) begin
            length = kind == 0 ? draw(6, 48) : 16 * draw(1, 3);
            gap_left = length;
            longest = length > longest ? length : longest;
            shortest = length < shortest ? length : shortest;
            gap++;
          end
        end
        @(negedge clk);
        model.gap_mask = mask;
        worst = magnitude(model.correction_pad_v - null_v) > worst ? magnitude(model.correction_pad_v - null_v) : worst;
        raised += run_hold && !last_run_hold;
        last_run_hold = run_hold;
      end
      @(negedge clk);
      model.gap_mask = '0;
      repeat (200) begin
        @(negedge clk);
        worst = magnitude(model.correction_pad_v - null_v) > worst ? magnitude(model.correction_pad_v - null_v) : worst;
      end
      $display("%s_error_mv = %.4f", kind == 0 ? "gap_bits" : "gap_words", worst * 1e3);
      $display("%s_shortest_bits = %0d", kind == 0 ? "gap_bits" : "gap_words", shortest);
      $display("%s_longest_bits = %0d", kind == 0 ? "gap_bits" : "gap_words", longest);
      $display("%s_run_holds = %0d", kind == 0 ? "gap_bits" : "gap_words", raised);
    end
    $display("gap_count = %0d", GAP_COUNT);
    $display("gap_activity_enable = %0d", activity_enable);
  endtask

  // Two holds longer than the limit, back to back, each followed by data until the request drops. The
  // first re-settling is cut by a two-word idle gap, which must restart its count. Each hold's drift
  // is read from the hold's start, as the words before the logic sees the idle move the correction
  // too, and the correction at each drop is judged against the null before the first hold.
  task automatic reacquire_case();
    localparam int GAP_AFTER = 300;
    real null_v, at_hold, at_end;
    int started, raised, words, since_hold;
    logic [15:0] limit, resettle;

    read_register(MAX_HOLD, limit);
    read_register(RESETTLE, resettle);
    cycles(EQUILIBRIUM_WAIT);
    null_level(500, null_v);
    $display("hold_limit_cycles = %0d", limit);
    $display("resettle_words = %0d", resettle);
    $display("gap_after_words = %0d", GAP_AFTER);
    $display("null_mv = %.5f", null_v * 1e3);

    for (int round = 1; round <= 2; round++) begin
      // idle past the limit
      started = -1;
      raised = -1;
      model.victim_source = model.IDLE;
      for (int k = 0; k < int'(limit) + 500; k++) begin
        @(negedge clk);
        if (hold && started < 0) begin
          started = k;
          at_hold = model.correction_pad_v;
        end
        if (reacquire && raised < 0 && started >= 0) raised = k - started;
      end
      at_end = model.correction_pad_v;

      // data until the request drops, with a gap in the first round
      model.victim_source = model.FROM_LOGIC;
      words = 0;
      since_hold = 0;
      while (reacquire && words < 4 * int'(resettle) + 1000) begin
        if (round == 1 && words == GAP_AFTER) model.victim_source = model.IDLE;
        if (round == 1 && words == GAP_AFTER + 2) model.victim_source = model.FROM_LOGIC;
        @(negedge clk);
        words++;
        since_hold = hold ? 0 : since_hold + 1;
      end
      $display("hold%0d_raised_cycle = %0d", round, raised);
      $display("hold%0d_drift_mv = %.5f", round, (at_end - at_hold) * 1e3);
      $display("hold%0d_dropped = %0d", round, !reacquire);
      $display("hold%0d_data_words = %0d", round, words);
      $display("hold%0d_unheld_words = %0d", round, since_hold);
      $display("hold%0d_error_mv = %.5f", round, (model.correction_pad_v - null_v) * 1e3);
    end
  endtask

  // Drift of each held scan code and the correction at each hold, during training
  task automatic scan_case(output bit done);
    real hold_start, null_v, drift = 0.0, error = 0.0;
    bit have_null = 0;
    int holds = 0;
    int count = 0;
    logic last_hold = 0;

    write_register(CONTROL, 16'h0001);
    cycles(2);
    while (!trained && !failed && count < TRAINING_LIMIT) begin
      @(negedge clk);
      count++;
      if (hold && !last_hold) begin
        if (!have_null) begin
          null_v = model.correction_pad_v;
          have_null = 1;
        end
        error = magnitude(model.correction_pad_v - null_v) > error ? magnitude(model.correction_pad_v - null_v) : error;
        hold_start = model.correction_pad_v;
      end
      if (!hold && last_hold) begin
        holds++;
        drift = magnitude(model.correction_pad_v - hold_start) > drift ? magnitude(model.correction_pad_v - hold_start) : drift;
      end
      last_hold = hold;
    end
    done = trained;
    $display("scan_trained = %0d", trained);
    $display("scan_training_cycles = %0d", count);
    $display("scan_holds = %0d", holds);
    $display("scan_hold_drift_mv = %.5f", drift * 1e3);
    $display("scan_reacquire_error_mv = %.5f", error * 1e3);
  endtask

  // Margin-scan points, with word streams of the monitor's own so that a dwell's indices match the
  // checker's. The monitor runs only in the scan_dump case, which writes the table after training.
  localparam int SCAN_SHIFT_WINDOW = 4;
  bit          scan_monitor = 0;
  logic [15:0] scan_sent[$];
  logic [15:0] scan_received[$];
  int          point_offset[$];
  int          point_launch[$];
  int          point_phase[$];
  int          point_first[$];
  int          point_words[$];
  int          point_checker[$];
  real         point_instant[$];
  int          dwell_first = -1;
  int          dwell_words = 0;
  int          dwell_checker = 0;
  always @(negedge clk) begin
    if (scan_monitor) begin
      // count the checker's errors on the word the scan judges at the next edge
      if (dut.scan.state.name() == "DWELL") begin
        if (dwell_first < 0) dwell_first = scan_received.size() - 1;
        dwell_words++;
        if (dut.rx_checker.checked) dwell_checker += $countones(dut.rx_checker.errors);
      end else if (dut.scan.state.name() == "RESTORE") begin
        point_offset.push_back(int'(dut.scan.code));
        point_launch.push_back(int'(dut.scan.launch_code));
        point_phase.push_back(int'(dut.scan.phase_code));
        point_first.push_back(dwell_first);
        point_words.push_back(dwell_words);
        point_checker.push_back(dwell_checker);
        point_instant.push_back(model.clock.clk_instant(dut.scan.launch_code, dut.scan.phase_code));
        dwell_first = -1;
        dwell_words = 0;
        dwell_checker = 0;
      end
      scan_sent.push_back(model.sent_word);
      scan_received.push_back(rx_word);
    end
  end

  // Line errors of the scan's words received from first on, sent shift bits earlier
  function automatic int scan_line_errors(int first, int count, int shift);
    int errors = 0;
    for (int b = 16 * first; b < 16 * (first + count); b++) begin
      int source = b - shift;
      if (source < 0) return 16 * count;
      errors += scan_received[b / 16][b % 16] != scan_sent[source / 16][source % 16];
    end
    return errors;
  endfunction

  // Train with the scan monitored, align at the trained codes, then write one row for each ladder code
  // of each scan point. The scan ran at slip 0, which puts its received bits slip bits further from the
  // sent ones than the trained words. A row's line errors are the fewest over shifts near that
  // alignment, since its codes move the sampled bit by a UI or two.
  task automatic scan_dump_case(string path, output bit done);
    int handle, first, shift, best, errors, points;
    shift = -1;
    scan_monitor = 1;
    train(done);
    if (done) begin
      cycles(64);
      first = scan_received.size() - 40;
      for (int candidate = 0; candidate < 128 && shift < 0; candidate++)
        if (scan_line_errors(first, 32, candidate) == 0) shift = candidate;
    end
    if (shift >= 0) shift += int'(slip);
    scan_monitor = 0;
    $display("scan_alignment_found = %0d", shift >= 0);
    if (shift < 0) return;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "harness: cannot write %s", path);
    $fwrite(handle, "offset_code launch_code phase_code clk_instant_s words checker_errors line_errors\n");
    points = 0;
    foreach (point_offset[k]) begin
      best = -1;
      if (point_words[k] > 0)
        for (int candidate = shift - SCAN_SHIFT_WINDOW; candidate <= shift + SCAN_SHIFT_WINDOW; candidate++) begin
          errors = scan_line_errors(point_first[k], point_words[k], candidate);
          if (best < 0 || errors < best) best = errors;
        end
      $fwrite(handle, "%0d %0d %0d %e %0d %0d %0d\n", point_offset[k], point_launch[k], point_phase[k],
              point_instant[k], point_words[k], point_checker[k], best);
      points++;
    end
    $fclose(handle);
    $display("scan_points = %0d", points);
    $display("scan_alignment_bits = %0d", shift);
  endtask

  // Words sent and received after training at a planted slip and latency, one row a cycle
  localparam int SLIP_DUMP_WORDS = 96;
  task automatic slip_case(string path);
    int handle, first;

    cycles(64);
    first = received.size() - 32;
    cycles(SLIP_DUMP_WORDS);
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "harness: cannot write %s", path);
    $fwrite(handle, "sent received\n");
    for (int w = first; w < first + 32 + SLIP_DUMP_WORDS; w++) $fwrite(handle, "%04h %04h\n", sent[w], received[w]);
    $fclose(handle);
    $display("slip_planted = %0d", model.words_out.planted_slip);
    $display("slip_latency_words = %0d", model.words_out.latency);
  endtask

  initial begin
    string name, path, pattern_path, dump_path, victim;
    real offset_mv, swing_scale;
    int opening;
    bit done;

    if (!$value$plusargs("case=%s", name)) $fatal(1, "harness: no +case=NAME");
    if ($value$plusargs("offset_mv=%f", offset_mv)) model.offset_v = offset_mv * 1e-3;
    if ($value$plusargs("swing_scale=%f", swing_scale)) model.swing_scale = swing_scale;
    if ($value$plusargs("victim=%s", victim)) begin
      if (victim == "stuck_zero") model.victim_source = model.STUCK_ZERO;
      else if (victim == "stuck_one") model.victim_source = model.STUCK_ONE;
      else $fatal(1, "harness: unknown victim %s", victim);
    end
    if ($value$plusargs("trace=%s", path)) begin
      trace_handle = $fopen(path, "w");
      if (trace_handle == 0) $fatal(1, "harness: cannot write %s", path);
      $fwrite(trace_handle, "time_us correction_mv tap launch phase offset hold clear trained failed\n");
    end

    // Assert the reset by an edge before the first clock, so the model never sees the codes unset
    #100 rst_n = 0;
    cycles(5);
    rst_n = 1;
    cycles(64);
    if ($value$plusargs("min_opening=%d", opening)) write_register(MIN_OPENING, 16'(opening));

    case (name)
      "train": begin
        train(done);
        if (done) begin
          cycles(EQUILIBRIUM_WAIT);
          $display("corr_v = %e", model.loop_integrator.correction);
          $display("corr_pad_mv = %.4f", model.correction_pad_v * 1e3);
          $display("duty_corr_v = %e", model.clock.duty);
          $display("clk_instant_s = %e", model.clock.clk_instant(launch_code, phase_code));
          $display("clkb_skew_s = %e", model.clock.clkb_skew());
          if ($value$plusargs("pattern=%s", pattern_path) && $value$plusargs("dump=%s", dump_path))
            lane_window(pattern_path, dump_path);
          if (!$test$plusargs("no_settle")) begin
            cycles(EQUILIBRIUM_WAIT);
            settle_test();
          end
        end
      end
      "idle": begin
        train(done);
        if (done) idle_case();
      end
      "reacquire": begin
        train(done);
        if (done) reacquire_case();
      end
      "gaps": begin
        train(done);
        if (done) gaps_case();
      end
      "scan": scan_case(done);
      "slip": begin
        if (!$value$plusargs("slip_dump=%s", path)) $fatal(1, "harness: case slip needs +slip_dump=PATH");
        train(done);
        if (done) slip_case(path);
      end
      "scan_dump": begin
        if (!$value$plusargs("scan_dump=%s", path)) $fatal(1, "harness: case scan_dump needs +scan_dump=PATH");
        scan_dump_case(path, done);
        if (done) begin
          cycles(EQUILIBRIUM_WAIT);
          $display("clk_instant_s = %e", model.clock.clk_instant(launch_code, phase_code));
          $display("clkb_skew_s = %e", model.clock.clkb_skew());
          if ($value$plusargs("pattern=%s", pattern_path) && $value$plusargs("dump=%s", dump_path))
            lane_window(pattern_path, dump_path);
        end
      end
      default: $fatal(1, "harness: unknown case %s", name);
    endcase

    $display("input_range_errors = %0d", model.stage.range_errors);
    $display("pad_range_errors = %0d", model.pad_range_errors);
    $display("correction_clip_steps = %0d", model.loop_integrator.clip_steps);
    $display("simulated_bits = %0d", model.word * 16);
    if (trace_handle != 0) $fclose(trace_handle);
    $display("harness: done");
    $finish;
  end

endmodule
