// Saturation comparator

module sat_comparator_model
  import model_parameters::*;
#(
  parameter int INDEX = 0
);

  real threshold;

  function automatic void configure();
    threshold = positive("sat_threshold_v", INDEX);
  endfunction

  function automatic bit judge(real swing);
    return swing > threshold;
  endfunction

endmodule
