potresidue datasheet
====================

potresidue reads key bits out of one column of 16 event-camera pixels on IHP
SG13G2 (sg13_lv devices, one 1.08 to 1.32 V supply, -40 to 105 C). Each bit is
the sign of the difference between the reset levels of two neighbouring cells,
and it comes with a signed residue in counts. Both cells of a pair go through
the same ramp and the same sense amplifier, the first counted up and the second
down, so the comparator offset, the ramp start level and the decision latency
cancel, and the ramp slope only scales the residue.

Every figure on this page names the run that made it and the netlist it ran
on. "Extracted" means the 16-cell array as drawn in Magic and extracted by the
sign-off, with the bias bank, ramp and sense amplifier as schematics (xschem
leaf cells with junction areas and estimated wire loads). The array's own
configuration (signoff/column_array.toml) extracts it with resistance, the
column's (signoff/potresidue.toml) with capacitance only. "Schematic" means
that no drawn block is in the run. "Model" means the real-number model of the
column, fed with block figures from the same run. "signoff sim BENCH at CORNER" stands for
``signoff sim signoff/potresidue.toml BENCH --corner CORNER`` on this release.
Nothing is trimmed.

Ports
-----

The analog column (spice/column.spice) and its control logic (rtl/conv_ctrl.sv)
are delivered together. The column's switches are driven from the logic
through sg13g2 standard cells on the logic supply vddd, which tracks vdd.

.. list-table:: Column
   :header-rows: 1

   * - Port
     - Direction
     - Supply
     - Level
     - Description
   * - vdd, vss
     - supply
     -
     - 1.08 to 1.32 V
     - analog supply and ground
   * - vp
     - input
     - vdd
     - vdd - 0.45 V in the benches, 1 Mohm and 20 fF source
     - photoreceptor output into every cell's source follower
   * - iref
     - input
     - vdd
     - 1 uA sunk from vdd into the bank, source resistance 200 Mohm
     - reference current; every bias of the column comes from it
   * - clk
     - input
     - vddd
     - rail to rail, 100 MHz, 100 ps edges
     - the sense amplifier evaluates while clk is high
   * - pre_n
     - input
     - vddd
     - rail to rail
     - low precharges the ramp to vdd, a rising edge on a clock edge starts a count
   * - rst[15:0], sel[15:0]
     - input
     - vddd
     - rail to rail
     - reset and select switch of each cell, high closes
   * - dec
     - output
     - vdd
     - rail to rail, settles within 4 ns of the rising clk edge and holds to the next one
     - decision, high while the ramp is above the column

.. list-table:: Control logic
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - 100 MHz clock, asynchronous reset (low)
   * - start, pair[2:0]
     - input
     - a start while idle converts pair ``pair`` (cells 2p and 2p+1)
   * - threshold[7:0]
     - input
     - a residue whose magnitude is below it is masked
   * - dec
     - input
     - from the column, registered only during the counts
   * - rst[15:0], sel[15:0], pre_n
     - output
     - to the column's switches, straight from flip-flops
   * - busy, done
     - output
     - busy from start to the result, done for one cycle with the result
   * - residue[8:0], key_bit
     - output
     - N_A - N_B in two's complement, and its sign from the guard bit
   * - overflow, masked
     - output
     - a count reached 511 or the residue left -256..255; masked is also set
       for a zero residue or one below the threshold

Every logic port sits on vddd, which the benches tie to vdd.

Operation
---------

A pair p is cells 2p (A) and 2p+1 (B). Idle cells keep their reset closed and
their select open, and every reset stays closed during readout, so each level
is the amplifier's own reset level with no charge injection in it.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - reset
     - 32
     - the amplifiers of A and B settle in reset
   * - precharge A
     - 16
     - sel A closes, pre_n is low, the ramp sits at vdd
   * - up count
     - until dec falls, at most 511
     - pre_n rises, the ramp falls one step a cycle, the counter counts up
   * - precharge B
     - 16
     - sel moves from A to B, the ramp returns to vdd
   * - down count
     - until dec falls, at most 511
     - the counter counts down
   * - done
     - 1
     - residue = N_A - N_B, key_bit its sign, overflow and masked registered

Timing. pre_n rises and falls on rising clock edges. The sense amplifier
decides while clk is high and its set-reset latch holds dec through the low
half, and the logic registers dec on the next rising edge. A count therefore
lasts N + 2 cycles, and a whole conversion 69 + N_A + N_B cycles from the
cycle after start to done (32 + 16 + N_A + 2 + 16 + N_B + 2 + 1). With
counts of about 183 at typical that is about 4.4 us. At slow_cold, where the
level sits lower and the step is smaller, the counts are about 207 and a
conversion about 4.8 us. A count that reaches 511 is ended by the phase timer.

Since N = (V_start - V)/step + latency in both counts, the residue is
(V_B - V_A)/step. For example, ``make column`` with its defaults (typ, pair 3,
mismatch seed 1, extracted array) counted N_A = 183 and N_B = 173, a residue of
10 counts, against V_B - V_A = 42.267 mV, which is 10.855 counts at the
3.8936 mV step of the same run. A pair takes about 4.7 us at typical.

.. figure:: plots/column_conversion.png

   One conversion at typical (column bench, mismatch seed 1, extracted array):
   the ramp falls from vdd past cell A's level, is precharged again, and falls
   past cell B's. dec is drawn scaled.

Characteristics
---------------

Most figures below come from ``signoff run`` of both configurations on this
release, as CI runs them. The last column names the bench, or the other run
where a figure comes from one. typ is tt, 1.2 V and 27 C, slow_cold is ss,
1.08 V and -40 C with wcs passives, and fast_hot is ff, 1.32 V and 105 C with
bcs passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - Limit
     - Run and netlist
   * - reset level, no mismatch (mV)
     - 485.6
     - 342.7
     - 647.3
     - window vdd - 0.88 V to vdd - 0.50 V
     - array_dc, column's configuration, extracted (capacitance)
   * - largest pair offset, no mismatch (mV)
     - 0.031
     - 0.028
     - 0.033
     - at most 4
     - ``signoff run signoff/column_array.toml``, extracted (resistance)
   * - largest pair offset, no mismatch (mV)
     - 3.9e-7
     - 1.9e-7
     - 7.2e-7
     - at most 4
     - array_dc, extracted (capacitance only, ideal rails)
   * - pair difference sigma, 200 seeds (mV)
     - 33.0
     -
     -
     - 20 to 60
     - pair_dc at typ, schematic
   * - ramp step over the cells' range, no mismatch (mV)
     - 3.898
     - 3.549
     - 4.319
     - 2.8 to 5.2
     - ramp, schematic
   * - ramp step, 40 seeds with the sink's mismatch (mV)
     -
     - 3.460 to 3.618
     - 4.249 to 4.372
     - 2.8 to 5.2
     - make sweeps, schematic
   * - step variation over the cells' range (%)
     - 0.14
     - 0.14
     - 0.10
     - budget 0.5
     - ramp, schematic
   * - worst cascode margin, vds - vdsat (mV)
     - 44.6
     - 41.9
     - 46.8
     - budget 30
     - ramp, schematic
   * - phase margin, worse loop (deg)
     - 98.0
     - 98.5
     - 97.9
     - at least 60
     - amp_loop, extracted (capacitance)
   * - column time constant (ns)
     - 107
     - 106
     - 108
     -
     - amp_loop, extracted (capacitance)
   * - flipped pairs of 12 mV or more, 4 seeds
     - 0
     - 0
     - 0
     - 0
     - sign_kept, extracted (capacitance)
   * - pairs of 12 mV or more checked, 4 seeds
     - 5 to 7
     - 5 to 7
     - 5 to 7
     - at least 3 a seed
     - sign_kept, extracted (capacitance)
   * - count error, 2 seeds (counts)
     - 0.114, 0.519
     - 0.202, 0.240
     - 1.045, 0.088
     - 1 at typ, 2 at every corner
     - column, extracted (capacitance)
   * - analog power (uW)
     - 43.0
     - 35.3 to 35.4
     - 52.7 to 52.9
     - 80 at typ
     - column, extracted (capacitance), without mismatch at typ and with the 2 seeds elsewhere
   * - decision time at 1 mV past the trip point (ns)
     - 2.12
     - 2.46 to 3.01
     - 2.31
     - 4 at slow_cold, 40 seeds
     - sa_resolve, schematic (40 seeds at slow_cold, no mismatch elsewhere)
   * - overdrive of the timed decisions (mV)
     -
     - 1.000 to 1.017
     -
     - 1 mV within 5 %
     - sa_resolve, 40 seeds, schematic
   * - tail margin, vds - vdsat (mV)
     - 19.7
     - -35.9 to 31.0
     - 38.8
     - printed
     - sa_resolve, schematic
   * - trip-point slope (%)
     - -0.10
     - -2.38 to 2.27, sigma 1.02
     - -0.10
     - budget 0.3
     - sa_resolve, schematic
   * - kickback at the decision, ramp / column (mV)
     - 0.87 / 1.57
     - 0.71 to 0.87 / 1.27 to 1.55
     - 0.94 / 1.70
     - 1 / 2
     - sa_resolve, schematic
   * - sense amplifier power, clocked (uW)
     - 8.8
     - 6.4 to 6.9
     - 13.9
     -
     - sa_resolve, schematic

array_offset on the capacitance-only extraction only shows that the bench
works, since the rails are ideal there and translated cells give equal levels.
The figure that counts is the array's own configuration, extracted with the
rails' resistance. sa_resolve at typ and fast_hot is ``signoff sim
signoff/potresidue.toml sa_resolve --corner typ,fast_hot --samples 0``.

.. figure:: plots/pair_sigma.png

   Pair reset-level difference over the 200 mismatch seeds of pair_dc at
   typical (schematic cells).

.. figure:: plots/ramp_step.png

   Ramp fall in one clock period against the ramp's level (ramp bench, typ,
   no mismatch, schematic). The grey band is the cells' range, the nominal
   level plus or minus 2.5 sigma.

.. figure:: plots/amp_loop.png

   Loop gain of the cell amplifier in event mode and in readout (amp_loop,
   typ, extracted array with the real sense amplifier on the column).

The plots are drawn by ``make plots`` from fresh ``signoff sim`` runs at
typical.

Decision noise
--------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every noise figure here is a .noise estimate, and none of them
is judged by a row. The comparator's is taken at the input of a copy of its
input pair and tail, biased as in evaluation, over its decision band (100 kHz
to 250 MHz). The cell's is the cell in reset on the loaded column (the 14 idle
cells and the 0.5 pF input capacitor), integrated from 1 Hz. The ramp's is the
sink's noise current, with the bias bank's, integrated on the ramp capacitor
over the time the ramp takes to reach the cell's level.

.. list-table::
   :header-rows: 1

   * - .noise estimate (uV rms)
     - typ
     - slow_cold
     - fast_hot
     - Run
   * - comparator, input-referred, 100 kHz to 250 MHz
     - 516
     - 444
     - 593
     - sa_noise
   * - cell in reset on the loaded column, from 1 Hz
     - 483
     - 415
     - 543
     - cell_noise
   * - ramp sink and bank, per crossing
     - 358
     - 345
     - 365
     - ramp_noise
   * - the three together (root sum of squares)
     - 792
     - 699
     - 883
     -

Together these come to about 0.79 mV at typical and 0.88 mV at fast_hot,
against a budget of 0.7 mV for all three (a step is about 4 mV). The
comparator and the cell reach that budget alone. The ramp's share fell from
820 to 358 uV at typical when the bias bank was reworked with larger units,
close to the 304 uV that the first bank gave with vbn and vcn held by a large
capacitor in a trial deck. The runs are ``signoff sim
signoff/potresidue.toml sa_noise cell_noise ramp_noise --corner
typ,slow_cold,fast_hot``. The keystats bench runs the same three decks at each
corner and gives their root sum of squares to the model as its decision noise
(model_noise_estimate_mv), so the key statistics below carry this noise. A
wider input pair and a larger column capacitor were tried, and neither closed
the budget at fast_hot without breaking another (doc/attempts/noise_budget-1
to -3).

Model
-----

The model (model/column_model.sv) is real-number SystemVerilog and reads like
the column's equations. A cell at level V trips the sense amplifier where the
ramp passes

    trip = V + offset + slope (V - V_ref) + noise

and the ramp at the k-th decision of a count is V_start while k is within the
latency, then V_start - step (k - latency). A count is the number of
decisions above the trip point, N = ceil((V_start - trip)/step + latency),
at least 0 and at most 511, and the residue is N_A - N_B with conv_ctrl's
flags. The closed form gives the counts at once. The cycle form
(column_cycle) makes the same decisions one clock period at a time and drives
conv_ctrl in the logic's testbench. ``make test-model`` converts 1000 seeded
pairs both ways, at the three corners' figures and at a wide set that
overflows, and checks that the residues, the flags and each count's length
are equal.

Every figure of the model comes from a block simulation of the same run at
the same corner, and each is printed under a name that starts with model_.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block run
   * - cell sigma and mean at typical, and the slope and residual sigma
       that move a cell from typical to the corner
     - 256 pixel cells, each its own mismatch draw, at the corner and at
       typical with the same seed (keystats)
   * - ramp start level, step and latency
     - the ramp deck, fitted just before each clock edge
   * - sense amplifier offset and trip-point slope
     - sa_resolve at the pair's level (agree) or at the cells' mean level
       (keystats)
   * - offset sigma and its slope and residual to the corner, for the direct
       readout
     - 16 sense amplifiers, each its own draw, by a parallel bisection at the
       corner and at typical
   * - decision noise, a .noise estimate
     - root sum of squares of sa_noise, cell_noise and ramp_noise

agree checks the model against the transistors. In one run at typical it
converts the pair with the largest DC difference end to end on the column
(as the column bench does), runs the ramp deck and sa_resolve at the pair's
middle level under the same header, and converts the same pair from the same
run's levels with the model's noise at zero.

.. list-table::
   :header-rows: 1

   * - agree at typ (signoff run, extracted array and model)
     - seed 1
     - seed 2
   * - pair, V_A and V_B (mV)
     - 3, 574.683 and 516.289
     - 6, 439.163 and 523.246
   * - transistor counts and residue
     - 158, 173, -15
     - 194, 173, 21
   * - model counts and residue
     - 161, 177, -16
     - 197, 175, 22
   * - count_error (row: at most 1)
     - 1
     - 1
   * - step of the column's own ramp / model_step_mv (mV)
     - 3.9228 / 3.8400
     - 3.9075 / 3.8824
   * - model_start_mv, model_latency (periods)
     - 1197.82, -0.077
     - 1197.83, -0.280
   * - model_offset_mv at model_ref_mv, model_trip_slope_pct
     - 4.86 at 542.3, -0.217
     - -4.46 at 482.6, 1.426

Both seeds sit at the row's limit. The model's step comes from the ramp deck,
whose sink draws its own mismatch, so it differs from the step of the
column's own ramp by 2.1 % and 0.6 %, and on pairs of 15 and 21 counts that
moves the model's residue across one quantization edge. The start level, the
latency and the offset cancel in the residue and only set where the edges
fall. Without mismatch (``signoff sim signoff/potresidue.toml agree --corner
CORNER --samples 0``, at slow_cold and fast_hot before the bank's start-up
circuit was added) the model counted 183, 207 and 156 at typ, slow_cold and
fast_hot, exactly as the transistors did. The latency is negative at typ and slow_cold (-0.25 and -0.59 periods
without mismatch) and +0.12 at fast_hot, which means that the first decision
of a count already sees the ramp below its held level at the two colder
corners.

Key statistics
--------------

The key statistics come from the model, with block figures measured at each
corner and at typical under the same seed. A 256-bit instance is 32 columns
of 8 pairs, each column with its own sense amplifier. Every instance is
enrolled once at typical and read once at each corner, each read with fresh
decision noise, and a bit whose residue at enrolment is zero, overflowed or
below the threshold is masked. The direct readout compares cell A with cell B
in its column's sense amplifier, whose offset was measured at the same corner
(16 amplifiers by a parallel bisection, 0.8 to 3.7 mV resolution against an
offset sigma of about 10 mV), with the comparator's and both cells' noise.
The table is ``make keystats INSTANCES=1000 BITS=256`` on a clean clone of
this release (mismatch seed 1, threshold 3 counts, all figures in %).

.. list-table::
   :header-rows: 2

   * -
     - this readout
     -
     -
     -
     -
     - direct sense amplifier
     -
     -
   * - corner
     - uniqueness
     - worst raw reliability
     - masked reliability
     - ones, all bits
     - ones, unmasked bits
     - uniqueness
     - worst raw reliability
     - ones, all bits
   * - typ
     - 49.871
     - 94.531
     - 100.000
     - 47.461
     - 49.954
     - 49.935
     - 96.094
     - 48.221
   * - slow_cold
     - 49.891
     - 93.750
     - 100.000
     - 47.641
     - 49.954
     - 49.992
     - 91.797
     - 49.377
   * - fast_hot
     - 49.837
     - 93.750
     - 99.997
     - 47.122
     - 49.951
     - 49.779
     - 91.016
     - 46.685

Masking keeps 75.4 % of the bits at a threshold of 3 counts (about 12 mV at
typical), and those bits read back from the typical enrolment with a mean
reliability of 99.997 % at fast_hot (the worst instance 99.44 %) and 100 %
at typ and slow_cold. The raw key, every bit kept, reads back at 97.3 to
98.0 % on average, against 95.9 to 98.8 % for the direct readout, whose
worst instance falls to 91.0 % away from typical because its offset moves
with the corner. The ones fraction of all bits is 47.1 to 47.6 % because a
zero residue reads as key bit 0. Masking removes those bits and leaves
49.95 %. The direct readout's ones fraction follows the mean offset of its
16 measured amplifiers (46.7 to 49.4 %).

The model's block figures at seed 1 were a cell sigma of 21.8 mV at
typical, a cell slope of 0.980 with a residual of 0.56 and 0.66 mV between
slow_cold or fast_hot and typical, an offset sigma of 10.4 mV, and a
decision noise of 0.78, 0.69 and 0.87 mV at typ, slow_cold and fast_hot (the
.noise estimates). The stretch rows
in the sign-off, with two seeds, are uniqueness 49.87 and 49.89 % at typ and
masked reliability 99.998 % or more at every corner.

.. figure:: plots/keystats.png

   Key statistics of the model (make keystats, 1000 instances of 256 bits,
   seed 1): the inter-instance Hamming distance at typ, the ones fraction,
   and the reliability against the typical enrolment, for this readout and
   for a direct sense amplifier.

Crossings
---------

Each block's shortest bench was run at the crossings of the supply and
temperature ranges and of passives against transistors, with two mismatch
seeds and once without, by ``make crossings`` (the runs and everything they
printed are in sweeps/crossings_results.txt). Every row was met and no block
stopped working. The commands are ``signoff sim sweeps/crossings.toml BENCH
--corner CROSSING --samples 2``, on the extracted array (capacitance only)
and schematic bank, ramp and sense amplifier.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Level (mV)
     - array_offset (mV)
     - Step (mV)
     - Cascode margin (mV)
     - Phase margin (deg)
     - sa_resolve, 2 seeds (ns)
     - Tail margin (mV)
     - Bank start-up, 2 seeds (us)
   * - ff, 1.08 V, 105 C
     - 427.9
     - 4.1e-7
     - 4.298
     - 33.7
     - 98.8
     - 2.19 to 2.28
     - 0.9 to 1.5
     - 4 to 5
   * - ss, 1.32 V, -40 C
     - 562.7
     - 4.9e-7
     - 3.565
     - 47.3
     - 97.8
     - 2.41 to 2.55
     - 20.6 to 21.5
     - 46 to 49
   * - sf, 1.08 V, -40 C
     - 416.2
     - 2.8e-7
     - 3.899
     - 40.7
     - 98.8
     - 2.43 to 2.62
     - 1.1 to 2.4
     - 36 to 39
   * - fs, 1.08 V, -40 C
     - 363.6
     - 3.6e-7
     - 3.882
     - 32.6
     - 97.7
     - 2.32 to 2.44
     - -0.2 to 1.8
     - 23 to 24
   * - sf, 1.32 V, 105 C
     - 623.1
     - 4.9e-7
     - 3.909
     - 59.6
     - 98.8
     - 2.48 to 2.57
     - 23.2 to 25.0
     - 12 to 13
   * - fs, 1.32 V, 105 C
     - 564.7
     - 4.1e-7
     - 3.900
     - 51.1
     - 97.9
     - 2.27 to 2.31
     - 22.2 to 23.4
     - 7 to 8
   * - ss, bcs passives, 1.08 V, -40 C
     - 342.7
     - 1.9e-7
     - 4.323
     - 41.8
     - 98.4
     - 2.71 to 2.90
     - -2.4 to -1.0
     - 48 to 51
   * - ff, wcs passives, 1.32 V, 105 C
     - 647.4
     - 7.2e-7
     - 3.544
     - 47.4
     - 98.1
     - 2.49 to 2.53
     - 28.4 to 30.1
     - 3 to 4

Level is the cells' nominal reset level, and the cascode margin is the worst
vds - vdsat of the sink, the bank and the tail reference at the bottom of the
cells' range, both from the ramp bench without mismatch. The tail margin is
the sense amplifier's tail source at the driving cell's level in the two
seeds. array_offset here is on the capacitance-only extraction. The bank's
start-up is the time after power-up from rest until the ramp sink stays
within 2 % of its operating point (bank_startup).

Beyond this set, the ramp bench was also run at ss, sf and fs at 1.08 V and
105 C in a trial configuration. There the bottom of the cells' range sits at
0.26 to 0.34 V, below the 0.34 V that a cascoded sink needs for 30 mV on both
of its devices, and the sink's cascode reads -73.8, +0.4 and -45.9 mV. The
step stays within its row (it varies by 1.95 % and 0.87 % over the range at
ss and fs, against the 0.5 % budget), so these corners cost linearity, not a
row.

Mismatch sweeps
---------------

``make sweeps`` runs the longer mismatch sweeps outside CI and keeps every run
in sweeps/sweeps_results.txt. They were run before the bias bank gained its
start-up circuit. Those three devices carry at most 1.6 nA in operation, and
the steps and levels without mismatch did not move (make crossings, run on
both banks, gives the same steps to five digits), but the kit draws mismatch
in netlist order, so a seed now draws other devices than in these sweeps.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Result
     - Command
   * - ramp step, 40 seeds, slow_cold (schematic)
     - 3.460 to 3.618 mV, 3.549 mV without mismatch
     - ``signoff sim sweeps/mismatch.toml ramp --corner slow_cold --samples 40``
   * - ramp step, 40 seeds, fast_hot (schematic)
     - 4.249 to 4.372 mV, 4.319 mV without mismatch
     - ``signoff sim sweeps/mismatch.toml ramp --corner fast_hot --samples 40``
   * - column, 20 seeds, typ (extracted)
     - count error 0.023 to 0.744 counts, every conversion without overflow
     - ``signoff sim signoff/potresidue.toml column --corner typ --samples 20``
   * - column, IREF 1.00 to 1.05 in 1 % steps, seeds 1 and 2, typ (extracted)
     - count error at most 0.713 counts, analog power 42.9 to 44.5 uW
     - ``signoff sim signoff/potresidue.toml column --corner typ --samples 2
       --at iref_scale=1.00,1.01,1.02,1.03,1.04,1.05``
   * - sense amplifier at nominal + 4.5 sigma (454.5 mV), slow_cold (schematic)
     - 3.60 ns, inside the 5 ns clock-high half, so no count is lost
     - ``signoff sim sweeps/sa_high.toml sa_high --corner slow_cold``

The ramp's 40-seed sweep carries the sink's own mismatch (sweeps/mismatch.toml
adds the 40-sample row that the sign-off's ramp_step row, judged without
mismatch, does not have). Both corners keep at least 0.16 mV to the 3.3 and
4.7 mV that leave 0.5 mV to each limit of the row.

Layout
------

The array is drawn by one Magic Tcl script (layout/column_array.tcl) on the
kit's Magic technology, with its devices from the kit's generators. The 16
cells and a dummy cell at each end are placed by translation in one
orientation, so each active cell has the same neighbours and the two cells of
a pair differ only by mismatch. The dummies have their supply landings on vss,
their select open, their reset closed and their load device on, so every node
of theirs sits at 0 V and they draw no current.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - array size
     - 14.03 x 184.6 um (2590 um2, with the end regions)
   * - cell pitch
     - 9.6 um along the column, cell 14 um wide
   * - vdd, vss rails
     - metal2, 1.6 um, fed at both ends from TopMetal2 lines (5.0 and 4.2 um)
       that carry the ports
   * - vbsf, vbamp rails
     - metal2, 1.0 um, fed at both ends from 1.0 um metal4 lines
   * - vp, col
     - metal2, 0.5 um
   * - substrate ties
     - a tie strip in every cell, strapped to vss, and a tie row beyond each
       dummy

``make layout`` draws the array, and runs the sign-off's DRC, LVS and
extraction on it. In its own configuration (signoff/column_array.toml) the
array is extracted with resistance and capacitance and array_offset is judged
on that netlist at the three corners. ``make rail-check`` shows that the
extraction sees the rails: the array with vdd fed from one end only and about
200 ohm of metal1 in its rail between cells 0 and 1 (274 ohm as extracted)
moves array_offset at typ from 0.031 to 6.32 mV. The planted layout fault
(tests/faults/tie_strip_unstrapped.patch) leaves out the vias that strap each
cell's tie strip to vss, which DRC and LVS pass. The extraction then carries
the cells' NMOS current through the substrate, and array_offset reads 8.4 to
10.2 mV. A far-end feed left out is no such fault: it moves array_offset by
only 0.047 mV, because the rails are wide.

.. figure:: plots/column_array.png

   The drawn array (top, 16 cells between two dummies) and its lower end
   (bottom), from the GDS by ``make layout-plot``.

Control logic
-------------

conv_ctrl sequences the phases of the Operation table, counts with a 10-bit
up/down counter (a guard bit above the 9-bit residue) and ends either count
with a separate 9-bit phase timer. It registers dec only during the counts,
from a register that reset clears, so an unknown latch state after power-up
never reaches the counter. Its switch controls come straight from flip-flops.

ctrl_bench (tb/ctrl_bench.sv) runs conv_ctrl in Icarus against the model's
cycle form and compares every result with the closed form on the same draws.
Its directed cases are those of design review R5, the threshold edges,
overflow both ways through the guard bit and through the timer, counts of 0,
510 and 511, back-to-back conversions, a start while busy, and resets in the
up count, the down count and precharge, each followed by a clean conversion.
Every output is checked for unknowns in every cycle from the first reset on,
with dec unknown whenever no cell is selected.

ctrl_flow (flow/) takes conv_ctrl through the kit's stock OpenROAD flow for
sg13g2_stdcell at 100 MHz, repairing at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate and a 0.1 ns hold margin,
and then times the routed block at each corner with that corner's Liberty
alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ctrl_bench failures, unknown outputs
     - 0, 0 (356 conversions, 478056 checks, 300 random pairs at seed 7)
     - ctrl_bench (signoff run), Icarus with the model's cycle form
   * - make test-model
     - 1000 pairs, 0 differences (73 overflowed, 331 masked)
     - Icarus, conv_ctrl driven by column_cycle against the closed form
   * - routing violations after detailed routing
     - 0
     - ctrl_flow (signoff run)
   * - worst setup slack, slow and fast, 5 % derate
     - 4.960 ns (slow 4.960, fast 4.992)
     - ctrl_flow, routed block, one corner loaded at a time
   * - worst hold slack, slow and fast, 5 % derate
     - 0.141 ns (slow 0.299, fast 0.141)
     - ctrl_flow
   * - slew, capacitance and fanout violations
     - 0
     - ctrl_flow
   * - cells, cell area, core area (reported only)
     - 513, 7218 um2, 14922 um2
     - ctrl_flow
   * - flow CPU
     - 3.4 CPU-minutes
     - ctrl_flow, GNU time around each step

The block has 513 cells where the architecture estimated about 200. Synthesis
gives 424 (63 flip-flops), and the flow adds 16 tie cells for rst[15:0], 45
port buffers, 23 repair buffers, 21 clock buffers and 13 hold buffers. Both
corners are timed with the flow's single RC rule set, not with separate
slow and fast RC extremes. The planted logic fault (the overflow tested
without the guard bit) gives 9 failed checks in ctrl_bench.

Area
----

Area is reported only, and no row judges it.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - 16-cell array with its two dummies and end regions
     - 14.03 x 184.6 um, 2590 um2
     - make layout (drawn)
   * - conv_ctrl
     - 7218 um2 of cells in a 14922 um2 core at 40 % utilization
     - ctrl_flow (routed)
   * - bias bank, ramp and sense amplifier
     - not drawn. Their cap_cmim alone (the ramp's 25.7 um square, the
       column input's 18.2 um square and the tail reference's 20 um square)
       take about 1390 um2
     - schematic sizes

Planted faults
--------------

Each planted fault is a patch that the sign-off applies to a copy of the
project, a slip that a designer could make. All four are caught in CI.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ramp_cap_halved
     - the ramp capacitor entered 12.85 um wide instead of 25.7 um
     - ramp_step, 6.9 to 8.4 mV
   * - ramp_sink_units
     - the ramp sink drawn with three units and three cascodes instead of two,
       which moves the step that the model takes
     - ramp_step, 5.82, 5.30 and 6.45 mV at typ, slow_cold and fast_hot
   * - tie_strip_unstrapped
     - the vias that strap each cell's substrate tie strip to vss left out of
       the layout, which DRC and LVS pass
     - array_offset in the array's configuration, 8.4 to 10.2 mV
   * - conv_ctrl_overflow_guard
     - conv_ctrl's overflow tested without the guard bit
     - ctrl_bench, 9 failed checks

Budgets
-------

Besides the specification's rows, the column is designed to these budgets.

.. list-table::
   :header-rows: 1

   * - Budget
     - Target
     - This release
   * - nominal reset level at slow_cold
     - 0.30 to 0.36 V
     - 0.343 V
   * - highest level at fast_hot (nominal + 2.5 sigma)
     - at most vdd - 0.50 V
     - about 0.71 V against 0.82 V
   * - sense amplifier decision at the highest level (nominal + 2.5 sigma), slow_cold
     - 3.5 ns
     - 3.01 ns worst of 40 seeds
   * - trip-point slope d(trip point)/d(level)
     - at most 0.3 % at every corner
     - 0.10 to 0.11 % without mismatch, sigma 1.02 % over 40 seeds (open)
   * - kickback at the decision instant
     - ramp 1 mV, column 2 mV
     - ramp 0.71 to 0.94 mV, column 1.27 to 1.70 mV (sa_resolve, every corner and the 40 seeds)
   * - sense amplifier tail, vds - vdsat
     - closed at the highest cell where possible, printed at every corner
     - closed at the nominal level at every corner (5.5 mV at slow_cold), -35.9 to 31.0 mV over the 40 seeds at slow_cold (open, see known limits)
   * - cascodes and cascoded units, vds - vdsat
     - at least 30 mV at every corner and listed crossing
     - 41.9 mV worst at the three corners, 32.6 mV worst at the listed crossings (fs, 1.08 V, -40 C)
   * - ramp sink current
     - within 2 % from vdd down to the bottom of the cells' range
     - 397 to 402 nA at every corner and crossing
   * - ramp step over the cells' range
     - varies by at most 0.5 %
     - 0.10 to 0.14 %
   * - decision noise, .noise estimates together
     - below 0.7 mV rms
     - 0.79, 0.70 and 0.88 mV at typ, slow_cold and fast_hot (out of reach, three attempts)
   * - analog power at 1.2 V, 27 C
     - 45 uW (row: 80 uW)
     - 43.0 uW
   * - bias bank start-up from rest
     - shown where a block is self-biased
     - within 51 us at every corner and crossing (no locked row)
   * - logic
     - about 200 sg13g2 cells, no negative slack at slow and fast with a 5 % derate
     - 513 cells, setup slack 4.96 ns, hold slack 0.14 ns
   * - CPU of a whole sign-off
     - 120 CPU-minutes, no run over 5 minutes
     - 97 CPU-minutes in the last CI (114 in the run before), and the column and agree benches are over their line (see the README)

Design choices
--------------

Cell. The PMOS amplifier runs at a large overdrive (at least 0.32 V at every
corner), so the reset level sits low enough to leave the sense amplifier's
input pair its headroom and the NMOS switches their gate drive. Its NMOS load
(0.3/0.55 um) is deliberately small: its threshold mismatch, referred through
gm_n/gm_p, sets a cell sigma of about 25 mV, which is the PUF's signal.

Bias bank. Every mirror uses whole unit devices (6u/12u under 4u/4u
cascodes), and vbamp comes from a 3 x 3 compound of the cell's load device,
which cuts the shift common to the whole column to a third of a single
replica's. The reference diode is level-shifted one Vgs above vbn, so its
cascode keeps 60 mV of saturation at 105 C, where vbn is only 0.1 to 0.2 V.

Ramp. The sink is two of the bank's units under two of its cascodes, 0.4 uA,
mirrored straight from the reference diode. It stays within 397 to 402 nA at
every corner and crossing, and its own mismatch is about 1.3 % sigma. The
capacitor is 25.7 x 25.7 um (0.99 pF), which centres the step between the
passive corners. The precharge switch is 1u/0.4u, long enough to keep its off
leakage under 0.5 % of the sink at fast_hot.

Sense amplifier. The StrongARM's tail takes two cascoded bank units on vbn and
vcn (0.4 uA from IREF) into a PMOS diode with a replica of the tail switch, and
copies both 22 times, so the tail current follows IREF and not the level read.
The tail source is weakly inverted and the input pair is 1u/0.2u, nearer weak
inversion, to leave as much of the stack as possible above the highest cell.
A 0.5 pF cap_cmim on the column input holds the kickback down.

Known limits
------------

- With the amplifier's own mismatch the trip-point slope has a sigma of 1.02 %
  at slow_cold, against its 0.3 % budget. An 80 mV pair then errs by about
  0.2 count beyond quantization at one sigma. Three attempts are recorded in
  doc/attempts.
- The tail does not stay saturated at the upper cells at slow_cold (down to
  -35.9 mV at 391 mV), because the stack needs about 1.10 V there. The
  decision time, 3.01 ns at most over the 40 seeds, is what holds.
- model_agreement is met at exactly its limit of 1 count in both seeds,
  because the model's step comes from the ramp deck's own sink, whose
  mismatch is not the column's.
- The bias bank needs up to 51 us after power-up before its sink current is
  within 2 % (bank_startup, every corner and crossing), so the first
  conversion must wait that long. No locked row judges the start-up yet.
- The column settles with a time constant of about 107 ns (amp_loop), so 10
  time constants take about 107 cycles. The ramp reaches the highest cell
  after 150 to 200 cycles.
- In event mode the cell amplifier's DC loop gain is only about 2 (5.6 dB at
  typical), because the load device is sized for mismatch. This is not a row
  of this IP.
- The kit's Magic extraction gives poly and diffusion no sheet resistance, so
  a poly crossing in a rail would show only its contacts. The rails and straps
  are all metal.
- pair_dc and sa_resolve use a lone schematic pixel cell, which carries no
  wire-load estimate since its wiring was drawn (the 3 fF it had are under
  0.5 % of the column node that the cell drives in sa_resolve).
- The comparator's .noise estimate is taken on copies of its input pair and
  tail, because the clocked amplifier has no operating point that holds its
  integration phase.
