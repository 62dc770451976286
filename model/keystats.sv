`timescale 1ns / 1ps

// Key statistics of many model instances, in closed form.
// Every instance is enrolled at typical and read once at a corner. A 256-bit instance is 32 columns
// of 8 pairs, and each column has its own sense amplifier, whose offset cancels in this readout and
// sets the bit of the direct readout. Cells and offsets move to the corner by the slope and residual
// measured between that corner and typical, with a fixed residual draw for every cell and column.
// The counted readout's trip point sits at sa_resolve's offset and slope about its reference level,
// and each column's amplifier moves it by its own draw about the amplifiers' mean.

// Gaussian draws come from $dist_normal, whose 32-bit seed steps like a congruential generator, so
// neighbouring seeds give nearly the same first draws. Every stream therefore starts from a seed
// mixed by splitmix64 from the run's seed, the instance and the stream's number. An instance then
// draws the same cells whatever the corner or the number of instances.
package keystats_draws_pkg;

  localparam int SCALE = 100_000_000;

  function automatic integer stream_seed(bit [63:0] seed, bit [63:0] chip, bit [63:0] stream);
    bit [63:0] z;
    z = seed * 64'hD1B54A32D192ED03 + chip * 64'h9E3779B97F4A7C15 + stream * 64'hAEF17502108EF2D9;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return z[31:0];
  endfunction

endpackage

// one standard normal draw from the seed variable given, which it advances
`define NORMAL(seed) ($dist_normal(seed, 0, keystats_draws_pkg::SCALE) / real'(keystats_draws_pkg::SCALE))

module keystats;
  import column_model_pkg::*;
  import keystats_draws_pkg::*;

  localparam int PAIRS_PER_COLUMN = 8;

  // stream numbers
  localparam int CELLS = 1;
  localparam int CELL_RESIDUALS = 2;
  localparam int OFFSETS = 3;
  localparam int OFFSET_RESIDUALS = 4;
  localparam int ENROL_NOISE = 5;
  localparam int READ_NOISE = 6;

  int instances, bits, seed, threshold;
  string folder;

  real cell_mean_typ, cell_sigma_typ, offset_mean_typ, offset_sigma_typ;
  real start_typ, step_typ, latency_typ, noise_typ, direct_noise_typ;
  real sense_offset_typ, sense_ref_typ, trip_slope_typ;
  real cell_mean, cell_slope, cell_residual, offset_mean, offset_slope, offset_residual;
  real start, step, latency, noise, direct_noise;
  real sense_offset, sense_ref, trip_slope;

  function automatic int int_argument(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "keystats: +%s is not given", name);
    return value;
  endfunction

  function automatic int open_output(string name);
    int handle;
    handle = $fopen({folder, "/", name}, "w");
    if (handle == 0)
      $fatal(1, "keystats: cannot write %s/%s", folder, name);
    return handle;
  endfunction

  initial begin
    figures_t typical;
    figures_t corner;
    result_t enrolled, read;
    integer cells, cell_residuals, offsets, offset_residuals, enrol_noise, read_noise;
    real offset_typ [], offset_corner [];
    real level_a, level_b, corner_a, corner_b;
    int enrol_key, enrol_mask, read_key, read_mask, direct_enrol, direct_read;
    int enrol_residue, read_residue;
    int columns;

    // arguments
    instances = int_argument("instances");
    bits = int_argument("bits");
    seed = int_argument("seed");
    threshold = int_argument("threshold");
    if (!$value$plusargs("out=%s", folder))
      $fatal(1, "keystats: +out is not given");
    if (instances < 2 || bits < PAIRS_PER_COLUMN || bits % PAIRS_PER_COLUMN != 0 || threshold < 0 || threshold > 255)
      $fatal(1, "keystats: %0d instances of %0d bits at threshold %0d cannot be drawn", instances, bits, threshold);

    cell_mean_typ = real_plusarg("cell_mean_typ");
    cell_sigma_typ = real_plusarg("cell_sigma_typ");
    offset_mean_typ = real_plusarg("offset_mean_typ");
    offset_sigma_typ = real_plusarg("offset_sigma_typ");
    start_typ = real_plusarg("start_typ");
    step_typ = real_plusarg("step_typ");
    latency_typ = real_plusarg("latency_typ");
    noise_typ = real_plusarg("noise_typ");
    direct_noise_typ = real_plusarg("direct_noise_typ");
    sense_offset_typ = real_plusarg("sense_offset_typ");
    sense_ref_typ = real_plusarg("sense_ref_typ");
    trip_slope_typ = real_plusarg("trip_slope_typ");
    cell_mean = real_plusarg("cell_mean");
    cell_slope = real_plusarg("cell_slope");
    cell_residual = real_plusarg("cell_residual");
    offset_mean = real_plusarg("offset_mean");
    offset_slope = real_plusarg("offset_slope");
    offset_residual = real_plusarg("offset_residual");
    start = real_plusarg("start");
    step = real_plusarg("step");
    latency = real_plusarg("latency");
    noise = real_plusarg("noise");
    direct_noise = real_plusarg("direct_noise");
    sense_offset = real_plusarg("sense_offset");
    sense_ref = real_plusarg("sense_ref");
    trip_slope = real_plusarg("trip_slope");
    if (step_typ <= 0.0 || step <= 0.0 || cell_sigma_typ <= 0.0 || offset_sigma_typ < 0.0
        || cell_residual < 0.0 || offset_residual < 0.0 || noise_typ < 0.0 || noise < 0.0
        || direct_noise_typ < 0.0 || direct_noise < 0.0)
      $fatal(1, "keystats: a step or sigma is not positive, or a noise is negative");
    if (trip_slope_typ <= -1.0 || trip_slope <= -1.0)
      $fatal(1, "keystats: a trip-point slope of %g or %g does not follow the level", trip_slope_typ, trip_slope);

    typical = new;
    corner = new;
    typical.start_v = start_typ;
    typical.step_v = step_typ;
    typical.latency = latency_typ;
    typical.ref_v = sense_ref_typ;
    typical.slope = trip_slope_typ;
    corner.start_v = start;
    corner.step_v = step;
    corner.latency = latency;
    corner.ref_v = sense_ref;
    corner.slope = trip_slope;

    enrol_key = open_output("enrol_key.txt");
    enrol_mask = open_output("enrol_mask.txt");
    read_key = open_output("read_key.txt");
    read_mask = open_output("read_mask.txt");
    direct_enrol = open_output("direct_enrol.txt");
    direct_read = open_output("direct_read.txt");
    enrol_residue = open_output("enrol_residue.txt");
    read_residue = open_output("read_residue.txt");

    columns = bits / PAIRS_PER_COLUMN;
    offset_typ = new[columns];
    offset_corner = new[columns];

    for (int chip = 0; chip < instances; chip++) begin
      cells = stream_seed(seed, chip, CELLS);
      cell_residuals = stream_seed(seed, chip, CELL_RESIDUALS);
      offsets = stream_seed(seed, chip, OFFSETS);
      offset_residuals = stream_seed(seed, chip, OFFSET_RESIDUALS);
      enrol_noise = stream_seed(seed, chip, ENROL_NOISE);
      read_noise = stream_seed(seed, chip, READ_NOISE);

      // sense amplifier of every column, at typical and at the corner
      for (int column = 0; column < columns; column++) begin
        offset_typ[column] = offset_mean_typ + offset_sigma_typ * `NORMAL(offsets);
        offset_corner[column] = offset_mean + offset_slope * (offset_typ[column] - offset_mean_typ)
                                + offset_residual * `NORMAL(offset_residuals);
      end

      for (int bit_index = 0; bit_index < bits; bit_index++) begin
        int column;
        real noise_a, noise_b, noise_direct;
        column = bit_index / PAIRS_PER_COLUMN;
        level_a = cell_mean_typ + cell_sigma_typ * `NORMAL(cells);
        level_b = cell_mean_typ + cell_sigma_typ * `NORMAL(cells);
        corner_a = cell_mean + cell_slope * (level_a - cell_mean_typ) + cell_residual * `NORMAL(cell_residuals);
        corner_b = cell_mean + cell_slope * (level_b - cell_mean_typ) + cell_residual * `NORMAL(cell_residuals);

        // enrolment at typical
        typical.offset_v = sense_offset_typ + offset_typ[column] - offset_mean_typ;
        noise_a = noise_typ * `NORMAL(enrol_noise);
        noise_b = noise_typ * `NORMAL(enrol_noise);
        noise_direct = direct_noise_typ * `NORMAL(enrol_noise);
        enrolled = convert(typical, level_a, level_b, noise_a, noise_b, threshold);
        $fwrite(enrol_key, "%0d", enrolled.key_bit);
        $fwrite(enrol_mask, "%0d", enrolled.masked);
        $fwrite(enrol_residue, "%0d ", enrolled.residue);
        $fwrite(direct_enrol, "%0d", direct_bit(level_a, level_b, offset_typ[column], noise_direct));

        // read at the corner, with noise of its own
        corner.offset_v = sense_offset + offset_corner[column] - offset_mean;
        noise_a = noise * `NORMAL(read_noise);
        noise_b = noise * `NORMAL(read_noise);
        noise_direct = direct_noise * `NORMAL(read_noise);
        read = convert(corner, corner_a, corner_b, noise_a, noise_b, threshold);
        $fwrite(read_key, "%0d", read.key_bit);
        $fwrite(read_mask, "%0d", read.masked);
        $fwrite(read_residue, "%0d ", read.residue);
        $fwrite(direct_read, "%0d", direct_bit(corner_a, corner_b, offset_corner[column], noise_direct));
      end

      $fwrite(enrol_key, "\n");
      $fwrite(enrol_mask, "\n");
      $fwrite(read_key, "\n");
      $fwrite(read_mask, "\n");
      $fwrite(direct_enrol, "\n");
      $fwrite(direct_read, "\n");
      $fwrite(enrol_residue, "\n");
      $fwrite(read_residue, "\n");
    end

    $fclose(enrol_key);
    $fclose(enrol_mask);
    $fclose(read_key);
    $fclose(read_mask);
    $fclose(direct_enrol);
    $fclose(direct_read);
    $fclose(enrol_residue);
    $fclose(read_residue);
    $display("keystats: %0d instances of %0d bits written to %s", instances, bits, folder);
    $finish;
  end

endmodule
