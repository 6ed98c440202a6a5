// Deserializer

module deserializer_model
  import model_parameters::*;
();

  real ui;

  function automatic void configure();
    ui = positive("ui_s");
  endfunction

  // Samples in time order alternate clk and clkb one UI apart; bit_order picks which starts a word
  function automatic real instant(longint word_index, int position, logic bit_order, real clk_instant,
                                  real clkb_skew);
    longint sample;
    assert (!$isunknown(bit_order)) else $fatal(1, "model: bit order unknown");
    sample = 16 * word_index + longint'(position) + longint'(bit_order);
    return sample * ui + clk_instant + ((sample % 2 == 1) ? clkb_skew : 0.0);
  endfunction

endmodule
