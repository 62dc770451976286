`timescale 1ns / 1ps

// One pair through the closed form, with the figures and levels given as plusargs

module agree_model;
  import column_model_pkg::*;

  // A plusarg that is missing or not a number ends the run
  function automatic real required(string name);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "no +%s", name);
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "+%s=%s is not a number", name, text);
    return value;
  endfunction

  initial begin
    figures_t figures;
    result_t  result;
    real      level_a, level_b;
    int       threshold;

    figures = new;
    figures.start_v  = required("start_v");
    figures.step_v   = required("step_v");
    figures.latency  = required("latency");
    figures.offset_v = required("offset_v");
    figures.slope    = required("slope");
    figures.ref_v    = required("ref_v");
    level_a          = required("level_a");
    level_b          = required("level_b");
    threshold        = int'(required("threshold"));
    if (!(figures.step_v > 0.0))
      $fatal(1, "step_v %g is not positive", figures.step_v);

    // The transistor transient has no noise, so the model has none either
    result = convert(figures, level_a, level_b, 0.0, 0.0, threshold);

    $display("model_count_a = %0d", result.count_a);
    $display("model_count_b = %0d", result.count_b);
    $display("model_residue = %0d", result.residue);
    $display("model_key_bit = %0d", result.key_bit);
    $display("model_masked = %0d", result.masked);
    $display("model_overflow = %0d", result.overflow);
    $finish;
  end

endmodule
