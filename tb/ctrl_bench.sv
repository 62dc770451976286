`timescale 1ns / 1ps

// Self-checking bench of conv_ctrl around the cycle form of the column model

module ctrl_bench;
  import column_model_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic [2:0]  pair;
  logic [7:0]  threshold;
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

  conv_ctrl dut (.*);

  // The column's decision, unknown whenever no cell drives the column
  logic model_dec;
  logic floating_dec = 1'bx;

  column_cycle column (.clk(clk), .pre_n(pre_n), .sel(sel), .dec(model_dec));

  assign dec = (sel === '0) ? floating_dec : model_dec;

  always #5 clk = ~clk;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int conversions = 0;
  int random_masked = 0;
  int random_overflow = 0;
  int random_ones = 0;
  result_t last_expected;
  int seed = 7;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Unknown outputs, every cycle from the first reset on
  bit reset_seen = 0;

  always @(negedge rst_n)
    reset_seen = 1;

  always @(negedge clk) begin
    int unknown;
    if (reset_seen) begin
      unknown = $isunknown(rst) + $isunknown(sel) + $isunknown(pre_n) + $isunknown(busy)
                + $isunknown(done) + $isunknown(residue) + $isunknown(key_bit)
                + $isunknown(masked) + $isunknown(overflow);
      unknown_outputs += unknown;
      if (unknown != 0)
        $display("UNKNOWN at %0t: %0d outputs", $time, unknown);
      check(!$isunknown({dut.count, dut.timer, dut.dec_held}), "an unknown reached the counter");
      if (rst_n === 1'b1)
        check(rst === 16'hffff, "a reset switch opened");
    end
  end

  // Figures
  figures_t typical;
  figures_t drawn;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real normal(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic figures_t draw_figures();
    figures_t f = new;
    f.start_v  = uniform(1.08, 1.32);
    f.step_v   = uniform(3.5e-3, 4.4e-3);
    f.latency  = uniform(0.0, 1.5);
    f.offset_v = normal(5.0e-3);
    f.slope    = normal(3.0e-3);
    f.ref_v    = 0.45;
    f.noise_v  = 0.8e-3;
    return f;
  endfunction

  // Level read as the wanted count, half a step inside it so no decision ties. The last
  // step of the count sits half a step above the trip point, and zero puts the trip point
  // half a step above the ramp's start.
  function automatic real level_for(figures_t f, int wanted, real noise);
    real trip;
    if (wanted <= 0)
      trip = f.start_v + 0.5 * f.step_v;
    else
      trip = f.start_v - f.step_v * (wanted - 0.5 - f.latency);
    return (trip - noise - f.offset_v + f.slope * f.ref_v) / (1.0 + f.slope);
  endfunction

  // Every cell gets a level, so a wrong selection gives a wrong count
  task automatic fill_column(figures_t f, real centre);
    column.figures = f;
    for (int index = 0; index < 16; index++) begin
      column.level[index] = centre + normal(25.0e-3);
      column.noise[index] = normal(f.noise_v);
    end
  endtask

  // Output phases as seen from the pins
  localparam int SEEN_IDLE    = 0;
  localparam int SEEN_RESET   = 1;
  localparam int SEEN_PRE_A   = 2;
  localparam int SEEN_UP      = 3;
  localparam int SEEN_PRE_B   = 4;
  localparam int SEEN_DOWN    = 5;
  localparam int SEEN_FINISH  = 6;
  localparam int SEEN_ILLEGAL = 7;

  function automatic int seen_phase(input int p, input bit after_b);
    logic [15:0] cell_a;
    logic [15:0] cell_b;
    cell_a = 16'b1 << (2 * p);
    cell_b = 16'b1 << (2 * p + 1);
    if (busy !== 1'b1)
      return (busy === 1'b0 && sel === '0 && pre_n === 1'b0) ? SEEN_IDLE : SEEN_ILLEGAL;
    if (sel === cell_a)
      return (pre_n === 1'b1) ? SEEN_UP : (pre_n === 1'b0) ? SEEN_PRE_A : SEEN_ILLEGAL;
    if (sel === cell_b)
      return (pre_n === 1'b1) ? SEEN_DOWN : (pre_n === 1'b0) ? SEEN_PRE_B : SEEN_ILLEGAL;
    if (sel === '0 && pre_n === 1'b0)
      return after_b ? SEEN_FINISH : SEEN_RESET;
    return SEEN_ILLEGAL;
  endfunction

  // A count of N keeps pre_n high N + 2 cycles, since dec is registered once before it is
  // counted. A count stopped at 511 ends with the 511th decision.
  function automatic int count_cycles(input int n);
    return (n >= COUNT_LIMIT) ? COUNT_LIMIT + 1 : n + 2;
  endfunction

  // One conversion of the pair p from the levels in the column, checked against the closed
  // form. With chained set, the call starts on the cycle that done of the last one is high.
  // With restart set, start is raised again while busy, with another pair.
  task automatic run_pair(input int p, input logic [7:0] thr, input logic idle,
                          input bit chained = 0, input bit restart = 0);
    result_t expected;
    logic [8:0] expected_residue;
    int expected_codes[7];
    int expected_lengths[7];
    int codes[16];
    int lengths[16];
    int runs;
    int code;
    bit seen_b;
    string label;

    expected = column_model_pkg::convert(column.figures, column.level[2 * p],
                                         column.level[2 * p + 1], column.noise[2 * p],
                                         column.noise[2 * p + 1], thr);
    expected_residue = 9'(expected.residue);
    last_expected = expected;
    expected_codes = '{SEEN_RESET, SEEN_PRE_A, SEEN_UP, SEEN_PRE_B, SEEN_DOWN, SEEN_FINISH,
                       SEEN_IDLE};
    expected_lengths = '{32, 16, count_cycles(expected.count_a), 16,
                         count_cycles(expected.count_b), 1, 1};
    label = $sformatf("pair %0d, N_A %0d, N_B %0d, threshold %0d, idle dec %b", p,
                      expected.count_a, expected.count_b, thr, idle);

    if (!chained)
      @(negedge clk);
    pair = p[2:0];
    threshold = thr;
    floating_dec = idle;
    start = 1'b1;
    conversions++;

    runs = 0;
    seen_b = 0;
    for (int cycle = 0; cycle < 1200; cycle++) begin
      @(negedge clk);
      start = 1'b0;
      pair = 'x;
      code = seen_phase(p, seen_b);
      seen_b |= code == SEEN_PRE_B;
      if (runs == 0 || code != codes[runs - 1]) begin
        if (runs < 16) begin
          codes[runs] = code;
          lengths[runs] = 1;
        end
        runs++;
      end else if (runs <= 16) begin
        lengths[runs - 1]++;
      end

      // A start while busy must change nothing
      if (restart && (code == SEEN_RESET || code == SEEN_DOWN)) begin
        start = 1'b1;
        pair = p[2:0] ^ 3'd1;
      end

      if (code == SEEN_IDLE || code == SEEN_ILLEGAL)
        break;
      check(done === 1'b0, {label, ": done while busy"});
    end

    check(runs == 7, $sformatf("%s: %0d output phases instead of 7", label, runs));
    for (int i = 0; i < 6 && i < runs; i++) begin
      check(codes[i] == expected_codes[i],
            $sformatf("%s: phase %0d seen as %0d, expected %0d", label, i, codes[i],
                      expected_codes[i]));
      check(lengths[i] == expected_lengths[i],
            $sformatf("%s: phase %0d lasted %0d cycles, expected %0d", label, i, lengths[i],
                      expected_lengths[i]));
    end

    check(done === 1'b1, {label, ": no done as busy fell"});
    check(residue === expected_residue,
          $sformatf("%s: residue %0d, expected %0d", label, $signed(residue),
                    expected.residue));
    check(key_bit === expected.key_bit,
          $sformatf("%s: key_bit %b, expected %b", label, key_bit, expected.key_bit));
    check(overflow === expected.overflow,
          $sformatf("%s: overflow %b, expected %b", label, overflow, expected.overflow));
    check(masked === expected.masked,
          $sformatf("%s: masked %b, expected %b", label, masked, expected.masked));
  endtask

  // Results hold until the next conversion ends
  task automatic check_held(input string label);
    logic [11:0] results;
    results = {residue, key_bit, overflow, masked};
    @(negedge clk);
    check(done === 1'b0, {label, ": done longer than one cycle"});
    repeat (3) @(negedge clk);
    check({residue, key_bit, overflow, masked} === results, {label, ": results did not hold"});
  endtask

  // A pair with the wanted counts, on the directed figures
  task automatic convert_counts(input int p, input int n_a, input int n_b, input logic [7:0] thr,
                                input logic idle, input bit chained = 0, input bit restart = 0,
                                input bit hold = 1);
    int wanted_a;
    int wanted_b;
    fill_column(typical, 0.5);
    column.level[2 * p] = level_for(typical, n_a, column.noise[2 * p]);
    column.level[2 * p + 1] = level_for(typical, n_b, column.noise[2 * p + 1]);
    wanted_a = (n_a > COUNT_LIMIT) ? COUNT_LIMIT : n_a;
    wanted_b = (n_b > COUNT_LIMIT) ? COUNT_LIMIT : n_b;
    check(count_of(typical, column.level[2 * p], column.noise[2 * p]) == wanted_a
              && count_of(typical, column.level[2 * p + 1], column.noise[2 * p + 1]) == wanted_b,
          $sformatf("levels for N_A %0d and N_B %0d give other counts", n_a, n_b));
    run_pair(p, thr, idle, chained, restart);
    if (hold)
      check_held($sformatf("pair %0d, N_A %0d, N_B %0d", p, n_a, n_b));
  endtask

  // A random pair on freshly drawn figures
  task automatic convert_random(input bit chained);
    int p;
    logic [7:0] thr;
    logic idle;
    p = $dist_uniform(seed, 0, 7);
    case ($dist_uniform(seed, 0, 3))
      0:       thr = 8'd0;
      1:       thr = 8'($dist_uniform(seed, 1, 8));
      2:       thr = 8'($dist_uniform(seed, 0, 30));
      default: thr = 8'($dist_uniform(seed, 0, 255));
    endcase
    case ($dist_uniform(seed, 0, 2))
      0:       idle = 1'bx;
      1:       idle = 1'b0;
      default: idle = 1'b1;
    endcase
    drawn = draw_figures();
    fill_column(drawn, uniform(0.35, 0.65));
    run_pair(p, thr, idle, chained);
    random_masked += last_expected.masked;
    random_overflow += last_expected.overflow;
    random_ones += last_expected.key_bit;
  endtask

  // Reset asserted in the middle of a conversion, cycles after the phase is first seen
  task automatic reset_during(input int p, input int n_a, input int n_b, input int phase_code,
                              input int cycles);
    int code;
    bit seen_b;
    fill_column(typical, 0.5);
    column.level[2 * p] = level_for(typical, n_a, column.noise[2 * p]);
    column.level[2 * p + 1] = level_for(typical, n_b, column.noise[2 * p + 1]);

    @(negedge clk);
    pair = p[2:0];
    threshold = 8'd3;
    floating_dec = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    pair = 'x;
    seen_b = 0;
    for (int cycle = 0; cycle < 1200; cycle++) begin
      code = seen_phase(p, seen_b);
      seen_b |= code == SEEN_PRE_B;
      if (code == phase_code)
        break;
      @(negedge clk);
    end
    check(code == phase_code, $sformatf("reset test: phase %0d never seen", phase_code));
    repeat (cycles) @(negedge clk);

    rst_n = 1'b0;
    #1;
    check(sel === '0 && pre_n === 1'b0 && busy === 1'b0 && done === 1'b0,
          "reset in a conversion left a switch or a flag set");
    check(residue === '0 && key_bit === 1'b0 && masked === 1'b0 && overflow === 1'b0,
          "reset in a conversion left a result");
    floating_dec = 1'bx;
    threshold = 'x;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check(busy === 1'b0 && sel === '0 && pre_n === 1'b0 && done === 1'b0, "not idle after reset");
  endtask

  logic [7:0] threshold_list[2] = '{8'd0, 8'd255};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    typical = new;
    typical.start_v  = 1.2;
    typical.step_v   = 4.0e-3;
    typical.latency  = 1.0;
    typical.offset_v = 3.0e-3;
    typical.slope    = -1.0e-3;
    typical.ref_v    = 0.45;
    typical.noise_v  = 0.8e-3;
    fill_column(typical, 0.5);

    // Power-up with unknown inputs and an unknown latch
    rst_n = 1'bx;
    start = 1'bx;
    pair = 'x;
    threshold = 'x;
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    check(sel === '0 && pre_n === 1'b0 && busy === 1'b0 && done === 1'b0, "reset values");
    start = 1'b0;
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    check(busy === 1'b0 && sel === '0 && pre_n === 1'b0 && done === 1'b0,
          "left idle with an unknown latch");

    // Directed pairs
    convert_counts(0, 270, 265, 8'd0, 1'bx);
    convert_counts(1, 180, 185, 8'd255, 1'b1);
    convert_counts(2, 270, 2, 8'd0, 1'b0);
    convert_counts(3, 2, 270, 8'd255, 1'bx);
    convert_counts(4, 511, 300, 8'd0, 1'b1);
    convert_counts(5, 600, 300, 8'd255, 1'bx);
    convert_counts(6, 300, 511, 8'd0, 1'b0);
    convert_counts(7, 300, 700, 8'd255, 1'b1);
    convert_counts(0, 600, 600, 8'd0, 1'bx);
    convert_counts(1, 511, 0, 8'd0, 1'b0);
    convert_counts(2, 0, 511, 8'd0, 1'b1);
    convert_counts(3, 400, 100, 8'd0, 1'bx);
    convert_counts(4, 100, 356, 8'd0, 1'b1);
    convert_counts(5, 100, 356, 8'd255, 1'b0);

    // Residues 0, +1, -1, 255, -256 and both overflows of the guard bit
    foreach (threshold_list[i]) begin
      convert_counts(6, 150, 150, threshold_list[i], 1'bx);
      convert_counts(7, 151, 150, threshold_list[i], 1'b1);
      convert_counts(0, 150, 151, threshold_list[i], 1'b0);
      convert_counts(1, 300, 45, threshold_list[i], 1'bx);
      convert_counts(2, 44, 300, threshold_list[i], 1'b1);
      convert_counts(3, 301, 45, threshold_list[i], 1'b0);
      convert_counts(4, 44, 301, threshold_list[i], 1'bx);
    end

    // Threshold edges, |residue| at the threshold and one below
    convert_counts(5, 270, 265, 8'd5, 1'b1);
    convert_counts(6, 270, 265, 8'd6, 1'b0);
    convert_counts(7, 180, 185, 8'd5, 1'bx);
    convert_counts(0, 180, 185, 8'd6, 1'b1);
    convert_counts(1, 151, 150, 8'd1, 1'b0);
    convert_counts(2, 150, 151, 8'd1, 1'bx);
    convert_counts(3, 150, 150, 8'd1, 1'b1);
    convert_counts(4, 299, 45, 8'd255, 1'b0);
    convert_counts(5, 46, 300, 8'd255, 1'bx);
    convert_counts(6, 45, 300, 8'd255, 1'b1);
    convert_counts(7, 250, 150, 8'd100, 1'b0);
    convert_counts(0, 249, 150, 8'd100, 1'bx);
    convert_counts(1, 150, 250, 8'd100, 1'b1);
    convert_counts(2, 150, 249, 8'd100, 1'b0);

    // Empty counts and the longest counts that still fit
    convert_counts(3, 0, 0, 8'd0, 1'bx);
    convert_counts(4, 0, 3, 8'd0, 1'b1);
    convert_counts(5, 510, 510, 8'd0, 1'b0);
    convert_counts(6, 510, 255, 8'd0, 1'bx);
    convert_counts(7, 255, 510, 8'd0, 1'b1);

    // Back-to-back conversions, each started on the cycle that done is high
    convert_counts(0, 120, 90, 8'd10, 1'bx, 0, 0, 0);
    convert_counts(1, 90, 120, 8'd10, 1'b1, 1, 0, 0);
    convert_counts(2, 270, 2, 8'd0, 1'b0, 1, 0, 0);
    convert_counts(3, 511, 511, 8'd0, 1'bx, 1, 0, 0);
    convert_counts(4, 200, 200, 8'd0, 1'b1, 1);

    // Start while busy
    convert_counts(5, 120, 90, 8'd10, 1'bx, 0, 1);

    // Reset in the middle of each count, then a clean conversion
    reset_during(5, 300, 200, SEEN_UP, 40);
    convert_counts(5, 300, 200, 8'd0, 1'bx);
    reset_during(6, 100, 400, SEEN_DOWN, 250);
    convert_counts(6, 100, 400, 8'd0, 1'b1);
    reset_during(7, 20, 30, SEEN_PRE_B, 3);
    convert_counts(7, 20, 30, 8'd0, 1'b0);

    // Random pairs, a quarter of them back to back
    for (int n = 0; n < 300; n++) begin
      bit chained;
      chained = n > 0 && $dist_uniform(seed, 0, 3) == 0;
      convert_random(chained);
    end
    check_held("random pairs");
    $display("random pairs: 300, masked %0d, overflow %0d, key bits set %0d", random_masked,
             random_overflow, random_ones);

    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("ctrl_bench finished: %0d checks, %0d failed", checks, failures);
    $finish;
  end

  // A hung conversion ends the run without its closing line
  initial begin
    #5_000_000;
    $display("ctrl_bench timed out");
    $fatal(1, "ctrl_bench timed out");
  end

endmodule
