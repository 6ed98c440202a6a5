// Reference ladder

module reference_ladder_model
  import model_parameters::*;
();

  real level[16];

  function automatic void configure();
    foreach (level[code]) level[code] = value("ref_v", code);

    // Codes must step one way, or the scan's offsets lose their order
    for (int code = 1; code < 16; code++)
      assert ((level[code] - level[code - 1]) * (level[15] - level[0]) > 0.0)
        else $fatal(1, "model: ref_v is not monotonic at code %0d", code);
  endfunction

  function automatic real vref(logic [3:0] code);
    assert (!$isunknown(code)) else $fatal(1, "model: offset code unknown");
    return level[code];
  endfunction

endmodule
