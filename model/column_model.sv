`timescale 1ns / 1ps

// Real-number model of the potresidue column.
// A cell is read as the number of clock periods in which the falling ramp stays above the sense
// amplifier's trip point at that cell's level. A pair's residue is N_A - N_B, so the ramp's start
// level, its latency and the comparator offset drop out, and the step, the trip-point slope and
// the decision noise remain. The closed form gives the counts at once; column_cycle makes the
// same decisions one clock period at a time, to drive conv_ctrl.

package column_model_pkg;

  localparam int COUNT_LIMIT = 511;

  // Block figures at one corner, in volts and clock periods
  class figures_t;
    real start_v  = 0.0;   // ramp held at the precharge level
    real step_v   = 0.0;   // ramp fall per clock period
    real latency  = 0.0;   // periods from the first decision of a count to the ramp's first move
    real offset_v = 0.0;   // trip point minus the level read, at ref_v
    real slope    = 0.0;   // d(trip point)/d(level) beyond unity
    real ref_v    = 0.0;   // level at which offset_v was taken
    real noise_v  = 0.0;   // rms decision noise of one count, a .noise estimate
  endclass

  class result_t;
    int count_a;
    int count_b;
    int residue;
    bit key_bit;
    bit masked;
    bit overflow;
  endclass

  // Trip point
  function automatic real trip_point(figures_t f, real level, real noise);
    return level + f.offset_v + f.slope * (level - f.ref_v) + noise;
  endfunction

  // Ramp at the k-th decision of a count
  function automatic real ramp_at(figures_t f, int k);
    return (k <= f.latency) ? f.start_v : f.start_v - f.step_v * (k - f.latency);
  endfunction

  // Decisions above the trip point, k = 0 .. N-1, ended by the phase timer at 511
  function automatic int count_of(figures_t f, real level, real noise);
    real periods;
    periods = (f.start_v - trip_point(f, level, noise)) / f.step_v;
    if (periods <= 0.0 || periods + f.latency <= 0.0)
      return 0;
    periods = $ceil(periods + f.latency);
    return (periods >= COUNT_LIMIT) ? COUNT_LIMIT : int'(periods);
  endfunction

  // One pair, with conv_ctrl's flags: the guard bit and the phase timer set overflow, and a zero
  // residue or one below the threshold is masked as well.
  function automatic result_t convert(figures_t f, real level_a, real level_b,
                                      real noise_a, real noise_b, int threshold);
    result_t r = new;
    int magnitude;
    r.count_a  = count_of(f, level_a, noise_a);
    r.count_b  = count_of(f, level_b, noise_b);
    r.residue  = r.count_a - r.count_b;
    magnitude  = (r.residue < 0) ? -r.residue : r.residue;
    r.key_bit  = r.residue < 0;
    r.overflow = r.count_a == COUNT_LIMIT || r.count_b == COUNT_LIMIT
                 || r.residue > 255 || r.residue < -256;
    r.masked   = r.overflow || r.residue == 0 || magnitude < threshold;
    return r;
  endfunction

  // A real plusarg. One that is missing or not a number ends the run, because %f alone
  // would read a word as 0 with only a warning.
  function automatic real real_plusarg(string name);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "+%s is not given", name);
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "+%s=%s is not a number", name, text);
    return value;
  endfunction

  // Direct readout: cell A on inp against cell B on inm in one sense amplifier
  function automatic bit direct_bit(real level_a, real level_b, real offset_v, real noise);
    return level_a - level_b - offset_v + noise > 0.0;
  endfunction

endpackage

// Cycle form
// The sense amplifier evaluates while clk is high and its latch holds the decision to the next
// one, so dec changes once a period, 1 ns after the rising edge. While pre_n is low the ramp sits
// at its precharge level, above every cell. A cell selection that is not one-hot makes dec
// unknown, so the bench sees it.
module column_cycle
  import column_model_pkg::*;
(
    input  logic        clk,
    input  logic        pre_n,
    input  logic [15:0] sel,
    output logic        dec
);

  figures_t figures;
  real      level [16];
  real      noise [16];
  int       decision = 0;

  function automatic int selected(logic [15:0] lines);
    if ($isunknown(lines) || $countones(lines) != 1)
      return -1;
    for (int index = 0; index < 16; index++)
      if (lines[index])
        return index;
    return -1;
  endfunction

  always @(posedge clk) begin
    int index;
    #1;
    index = selected(sel);
    if (pre_n === 1'b1) begin
      if (index < 0)
        dec = 1'bx;
      else
        dec = ramp_at(figures, decision) > trip_point(figures, level[index], noise[index]);
      decision++;
    end else begin
      dec = (pre_n === 1'b0) ? 1'b1 : 1'bx;
      decision = 0;
    end
  end

endmodule
