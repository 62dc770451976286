`timescale 1ns / 1ps

// One pair through the closed form, with the figures and levels given as plusargs

module agree_model;
  import column_model_pkg::*;

  initial begin
    figures_t figures;
    result_t  result;
    real      level_a, level_b;
    int       threshold;

    figures = new;
    figures.start_v  = real_plusarg("start_v");
    figures.step_v   = real_plusarg("step_v");
    figures.latency  = real_plusarg("latency");
    figures.offset_v = real_plusarg("offset_v");
    figures.slope    = real_plusarg("slope");
    figures.ref_v    = real_plusarg("ref_v");
    level_a          = real_plusarg("level_a");
    level_b          = real_plusarg("level_b");
    threshold        = int'(real_plusarg("threshold"));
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
