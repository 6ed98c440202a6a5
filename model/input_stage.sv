// Input stage

module input_stage_model
  import model_parameters::*;
();

  localparam int POINTS = 61;

  // Two unequal sides from the measured DC table, then the stage's pole
  real table_in[POINTS];
  real table_p[POINTS];
  real table_n[POINTS];
  real corr_gain;
  real share;
  real side_p;
  real side_n;
  int range_errors;

  function automatic void configure();
    foreach (table_in[k]) begin
      table_in[k] = value("input_in_v", k);
      table_p[k] = value("input_out_p_v", k);
      table_n[k] = value("input_out_n_v", k);
    end
    for (int k = 1; k < POINTS; k++)
      assert (table_in[k] > table_in[k - 1]) else $fatal(1, "model: input_in_v does not rise at %0d", k);

    // The samplers read a one as positive, so the stage must not invert
    assert (table_p[POINTS - 1] - table_n[POINTS - 1] > table_p[0] - table_n[0])
      else $fatal(1, "model: input stage table inverts the data");

    corr_gain = value("corr_gain");
    share = pole_share(positive("input_pole_hz"), positive("step_s"));
    side_p = table_p[POINTS / 2];
    side_n = table_n[POINTS / 2];
    range_errors = 0;
  endfunction

  // Index of the table segment that holds x, found by halving
  function automatic int segment(real x);
    int low = 0;
    int high = POINTS - 1;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (x < table_in[middle]) high = middle;
      else low = middle;
    end
    return low;
  endfunction

  // Pad less vref with the correction referred to the pad; the table is the stage's whole range
  function automatic void step(real pad, real vref, real correction);
    real x, share_of_segment;
    int low;

    x = pad - vref + corr_gain * correction;
    assert (x >= table_in[0] && x <= table_in[POINTS - 1]) else begin
      if (range_errors == 0)
        $display("model: assertion: input stage input %0.4f V (pad %0.4f V, vref %0.4f V, correction %0.4f V) outside its table %0.4f .. %0.4f V",
                 x, pad, vref, correction, table_in[0], table_in[POINTS - 1]);
      range_errors++;
    end
    if (x < table_in[0]) x = table_in[0];
    if (x > table_in[POINTS - 1]) x = table_in[POINTS - 1];
    low = segment(x);
    share_of_segment = (x - table_in[low]) / (table_in[low + 1] - table_in[low]);
    side_p += (table_p[low] + (table_p[low + 1] - table_p[low]) * share_of_segment - side_p) * share;
    side_n += (table_n[low] + (table_n[low + 1] - table_n[low]) * share_of_segment - side_n) * share;
  endfunction

  function automatic real difference();
    return side_p - side_n;
  endfunction

  // Table input where the two sides cross
  function automatic real balance();
    for (int k = 1; k < POINTS; k++) begin
      real below, above;
      below = table_p[k - 1] - table_n[k - 1];
      above = table_p[k] - table_n[k];
      if (below <= 0.0 && above > 0.0)
        return table_in[k - 1] - below * (table_in[k] - table_in[k - 1]) / (above - below);
    end
    $fatal(1, "model: input stage table never crosses zero");
    return 0.0;
  endfunction

endmodule
