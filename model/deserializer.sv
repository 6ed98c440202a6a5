// Deserializer

module deserializer_model
  import model_parameters::*;
();

  localparam int BASE_LATENCY = 2;
  localparam int LATENCY_LIMIT = 16;

  real ui;
  int planted_slip;
  int latency;

  // The word boundary at slip 0 lies planted_slip samples into the word, and words arrive latency words
  // after they are sent
  function automatic void configure();
    int extra;
    ui = positive("ui_s");
    if (!$value$plusargs("planted_slip=%d", planted_slip)) planted_slip = 0;
    if (!$value$plusargs("planted_latency=%d", extra)) extra = 0;
    assert (planted_slip >= 0 && planted_slip < 16)
      else $fatal(1, "model: planted slip %0d outside 0 .. 15", planted_slip);
    assert (extra >= 0 && extra <= LATENCY_LIMIT)
      else $fatal(1, "model: planted latency %0d words outside 0 .. %0d", extra, LATENCY_LIMIT);
    latency = BASE_LATENCY + extra;
  endfunction

  // Samples in time order alternate clk (even) and clkb (odd) one UI apart, and a word starts slip samples
  // later. A boundary carried past the next word's is taken a word earlier, which keeps every sample
  // inside the samplers' history and changes nothing but a whole word of latency.
  function automatic real instant(longint word_index, int position, logic [3:0] slip, real clk_instant,
                                  real clkb_skew);
    longint sample;
    assert (!$isunknown(slip)) else $fatal(1, "model: slip unknown");
    sample = 16 * word_index + longint'((planted_slip + int'(slip)) % 16) + longint'(position);
    return sample * ui + clk_instant + ((sample % 2 == 1) ? clkb_skew : 0.0);
  endfunction

endmodule
