`timescale 1ns / 1ps

// The model's cycle form through conv_ctrl against its closed form, on the same random draws

module model_forms_tb;
  import column_model_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [2:0]  pair = '0;
  logic [7:0]  threshold = '0;
  logic        dec;
  logic [15:0] rst;
  logic [15:0] sel;
  logic        pre_n;
  logic        busy;
  logic        done;
  logic [8:0]  residue;
  logic        key_bit;
  logic        masked;
  logic        overflow;

  conv_ctrl control (.*);
  column_cycle column (.clk, .pre_n, .sel, .dec);

  always #5 clk = ~clk;

  localparam int PAIRS = 300;

  int seed = 20261221;
  int checked = 0;
  int failures = 0;
  int unknowns = 0;
  int overflows = 0;
  int maskings = 0;

  // uniform in (0, 1], then Box-Muller
  function automatic real uniform();
    return (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Figures of one draw set. The block figures are those of ramp and sa_resolve runs without
  // mismatch at each corner, the noise the .noise estimates of the three sources together.
  task automatic set_figures(figures_t f, real start_v, real step_v, real latency,
                             real offset_v, real slope, real ref_v, real noise_v);
    f.start_v  = start_v;
    f.step_v   = step_v;
    f.latency  = latency;
    f.offset_v = offset_v;
    f.slope    = slope;
    f.ref_v    = ref_v;
    f.noise_v  = noise_v;
  endtask

  // Output pins, every cycle once out of reset
  always @(negedge clk) begin
    int unknown;
    unknown = $isunknown(rst) + $isunknown(sel) + $isunknown(pre_n) + $isunknown(busy)
              + $isunknown(done) + $isunknown(residue) + $isunknown(key_bit)
              + $isunknown(masked) + $isunknown(overflow);
    if (rst_n === 1'b1 && unknown != 0) begin
      unknowns++;
      if (unknowns <= 10)
        $display("FAIL at %0t: an output is unknown", $time);
    end
  end

  function automatic int count_cycles(int count);
    return (count >= COUNT_LIMIT) ? COUNT_LIMIT + 1 : count + 2;
  endfunction

  // One pair: both forms convert the same levels and noise
  task automatic convert_pair(string name, figures_t f, real nominal_v, real sigma_v);
    result_t    expected;
    int         index_a, index_b;
    int         cycles;
    int         up_cycles, down_cycles;
    int         closed_residue;
    logic [8:0] closed_pins;
    bit         same;

    pair = 3'(($random(seed) & 32'h7fffffff) % 8);
    index_a = 2 * pair;
    index_b = index_a + 1;
    for (int number = 0; number < 16; number++) begin
      column.level[number] = nominal_v + sigma_v * gaussian();
      column.noise[number] = f.noise_v * gaussian();
    end
    threshold = 8'(($random(seed) & 32'h7fffffff) % 9);
    expected = convert(f, column.level[index_a], column.level[index_b],
                       column.noise[index_a], column.noise[index_b], threshold);

    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    // Each count keeps pre_n high for N + 2 cycles, two being the decision's way through
    // the sense amplifier's latch and the dec register, or 512 cycles when the timer ends it
    cycles = 0;
    up_cycles = 0;
    down_cycles = 0;
    while (done !== 1'b1 && cycles < 1200) begin
      @(negedge clk);
      cycles++;
      if (pre_n === 1'b1 && sel === 16'b1 << index_a)
        up_cycles++;
      if (pre_n === 1'b1 && sel === 16'b1 << index_b)
        down_cycles++;
    end

    closed_residue = expected.residue;
    closed_pins = closed_residue[8:0];
    checked++;
    overflows += expected.overflow;
    maskings += expected.masked;
    same = done === 1'b1 && up_cycles == count_cycles(expected.count_a)
           && down_cycles == count_cycles(expected.count_b) && residue === closed_pins && key_bit === expected.key_bit
           && masked === expected.masked && overflow === expected.overflow;
    if (!same) begin
      failures++;
      if (failures <= 10)
        $display({"FAIL %s pair %0d: levels %.6f %.6f V, noise %.6f %.6f V, threshold %0d: ",
                  "cycle form done %b count cycles %0d %0d residue %0d key_bit %b masked %b overflow %b, ",
                  "closed form N_A %0d N_B %0d residue %0d key_bit %b masked %b overflow %b"},
                 name, pair, column.level[index_a], column.level[index_b],
                 column.noise[index_a], column.noise[index_b], threshold, done,
                 up_cycles, down_cycles, $signed(residue), key_bit, masked, overflow, expected.count_a,
                 expected.count_b, expected.residue, expected.key_bit, expected.masked,
                 expected.overflow);
    end
    @(negedge clk);
  endtask

  task automatic draw_set(string name, figures_t f, real nominal_v, real sigma_v, int pairs);
    int failed_before;
    failed_before = failures;
    column.figures = f;
    for (int index = 0; index < pairs; index++)
      convert_pair(name, f, nominal_v, sigma_v);
    $display("%s: %0d pairs, %0d differ", name, pairs, failures - failed_before);
  endtask

  initial begin
    figures_t typical, slow_cold, fast_hot, wide;
    typical = new;
    slow_cold = new;
    fast_hot = new;
    wide = new;
    set_figures(typical,   1.1978, 3.8976e-3, -0.248, 0.40e-3, -0.00104, 0.4851, 0.79e-3);
    set_figures(slow_cold, 1.0778, 3.5485e-3, -0.587, 0.32e-3, -0.00114, 0.3423, 0.70e-3);
    set_figures(fast_hot,  1.3179, 4.3187e-3,  0.121, 0.45e-3, -0.00104, 0.6476, 0.88e-3);

    // Wide draws reach both overflows: a count of 511 and a residue outside -256..255
    set_figures(wide,      1.2000, 1.5000e-3,  0.600, 0.40e-3, -0.00105, 0.4857, 0.79e-3);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // Cell sigma of 25 mV around each corner's nominal level
    draw_set("typ", typical, 0.4857, 25e-3, PAIRS);
    draw_set("slow_cold", slow_cold, 0.3427, 25e-3, PAIRS);
    draw_set("fast_hot", fast_hot, 0.6482, 25e-3, PAIRS);
    draw_set("wide", wide, 0.4857, 250e-3, 100);

    $display("overflowed %0d, masked %0d, unknown outputs %0d", overflows, maskings, unknowns);
    $display("pairs: %0d checked, %0d failed", checked, failures + unknowns);
    if (failures + unknowns != 0)
      $fatal(1, "the two forms of the model disagree");
    $finish;
  end

endmodule
