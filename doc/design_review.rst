Design review
=============

The architecture (blocks, ports, levels and budgets, the budgets as the
datasheet lists them) was reviewed before any circuit existed, with only the
specification and the architecture at hand. The review worked concrete cases
through it by hand (headroom, range, stability at the worst corner, the
logic's sequences, CPU time) and reported only faults it could show with a
failing case. Every finding below was fixed in the architecture before design
started. The last column names the test or run that covers it now, or the
part of the project that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS-input StrongARM rests with both outputs low. Fed straight into
       a NAND set-reset latch that is the forbidden 0/0 input, so dec reads 1
       at every rising edge, both counts run to 511 and every pair reads 0
       with overflow set.
     - high
     - Two equal inverters between the StrongARM outputs and the NAND
       inputs, so the latch inputs rest high and hold. The tail is driven
       from the inverted clock, and the inm side sets dec high.
     - sa_resolve (dec_droop_mv after decisions of both signs) and the
       column bench at typical (both counts below 511, overflow low,
       dec_glitches = 0).
   * - R2
     - The input pair's overdrive, the latch offset and the kickback all move
       with the level read, so the trip point differs by 1 to 4 mV between
       the two counts of an 80 mV pair, up to 0.9 count beyond quantization.
     - high
     - Budget of 0.3 % for d(trip point)/d(level) and 0.1 count of
       non-quantization error. 0.5 pF cap_cmim on the column input, latch
       sized for a small offset. The model takes the measured slope.
     - sa_resolve prints the trip point at the cell's level minus and plus
       50 mV and the slope, every seed. conversion_typ on its seeds.
       model_agreement (agree) at 1 count in both seeds, with the model
       taking the slope measured at the pair's level (model_trip_slope_pct).
   * - R3
     - Headroom was budgeted at the nominal reset level. The highest of 40
       seeds sits 55 to 60 mV higher, which leaves the input pair 80 to
       90 mV of overdrive at slow_cold and a 4.3 to 6 ns decision.
     - high
     - Every level budget holds over the nominal level plus or minus 2.5
       sigma. Nominal level at slow_cold 0.30 to 0.36 V, cell PMOS overdrive
       at least 0.25 V, input pair sized for 3.5 ns at the highest cell.
     - sa_resolve prints the driving cell's level beside each decision time
       (40 seeds at slow_cold). The ramp bench prints the step at the low
       end of the range. make crossings runs the shortest benches at sf, fs,
       slow and cold, fast and hot at 1.08 V and with the passives crossed
       (sweeps/crossings_results.txt).
   * - R4
     - The residue is an integer and (V_B - V_A)/step is real, so
       quantization alone spans nearly one count, and a 2 % error in the
       bench's step estimate adds 0.3 count on a 17-count pair.
     - medium
     - The column bench takes the levels from the same run's operating point
       and the step from a least-squares fit of the same run's ramp, sampled
       at one phase of every clock period.
     - tests/conversion.test (synthetic ramps with known steps, both signs
       and both orders). make sweeps runs the column with 20 seeds at typical
       and with IREF stepped by 1 % five times (sweeps/sweeps_results.txt).
   * - R5
     - One 9-bit counter cannot tell +270 from -242, the down count cannot
       time out, a zero residue reads as key bit 0, and a magnitude of 256
       does not fit an 8-bit compare.
     - medium
     - Guard bit on the counter, separate 9-bit phase timer, masked when
       overflow, residue 0 or magnitude below the zero-extended threshold,
       dec registered only during the counts from a reset register.
     - ctrl_bench and ctrl_reset: tb/ctrl_bench.sv runs conv_ctrl against
       the model's cycle form on these directed cases, back-to-back
       conversions, resets in the middle of a count and 300 random pairs,
       and compares every result with the closed form. The planted fault
       conv_ctrl_overflow_guard (overflow tested without the guard bit)
       gives 9 failed checks.
   * - R6
     - With capacitance-only extraction identical cells give equal DC levels
       within microvolts, which the sign-off would refuse as a unit error,
       and a signed figure would pass a maximum by its sign.
     - medium
     - array_dc prints the absolute largest pair difference and lists it in
       as_printed.
     - array_dc at every corner on the schematic array. The extracted array
       comes with the layout.
   * - R7
     - In readout the amplifier closes through the reset switch, whose
       resistance makes a second pole. At fast_hot the margin fell to 40 to
       59 degrees.
     - medium
     - amp_loop prints the worse margin of both loops, and the reset switch
       pole sits at least three times above the readout loop's unity-gain
       frequency.
     - amp_phase_margin at every corner.
   * - R8
     - Measured the plain way, keystats and the faults took the sign-off past
       300 CPU-minutes.
     - medium
     - One deck with many instances for keystats, closed-form residues, a CPU
       line for every bench, faults aimed at short benches, two seeds for the
       conversion rows.
     - The per-bench CPU of the sign-off, kept in the README. keystats runs
       256 cells and 16 sense amplifiers in one deck each at the corner and
       at typical, and 1000 instances of 256 bits in closed form (3.0 to 3.4
       CPU-minutes a run). The last CI on a clean clone took 97
       CPU-minutes and 14.8 minutes on 8 cores, faults included (114 and
       17.6 in the run before). The column
       and agree benches stay over their 5-minute line (cpu_column in
       signoff/pending).
   * - R9
     - The latch moves only when a decision differs from the stored one, so
       a timed 1 mV test on the same side as the last bisection step gives no
       edge.
     - low
     - Every bisection step and each timed test is preceded by a 50 mV
       decision of the other sign.
     - sa_resolve prints two decision times in every seed.
   * - R10
     - The cell in reset puts as much noise on the column as the comparator,
       and a noisy model against a silent transient moves a residue by one in
       about 18 % of draws.
     - low
     - The model's noise sums .noise estimates of the comparator, the cell
       on the loaded column and the ramp sink, and agree runs the model
       without noise.
     - The model's decision noise is the root sum of squares of sa_noise,
       cell_noise and ramp_noise, run inside keystats at each corner and
       printed as model_noise_estimate_mv. agree runs the model with its noise
       at zero (tests/model_agree.test), and model_agreement is met at 1
       count in both seeds.

Second review
-------------

A second reading of the architecture against the specification, again without
simulation, found the case below. We ran the shortest simulation that shows it
on the schematic array before entering it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Both extracted-array rows are DC, so a capacitance-only extraction
       gives the schematic's levels whatever the wiring is. A vdd rail fed
       from one end with 200 ohm between cells 0 and 1 (a poly crossunder,
       say) lowers the supply of the 15 cells beyond it by about 4.6 mV, and
       Vo = vdd - Vsg follows it one to one. Pair 0 then carries a systematic
       4.64 mV offset, outside the 4 mV row (schematic array_dc at typical
       with the resistor added by hand). The same resistor in vss gives
       11.7 mV, since the load NMOS turns a source shift into a current
       change that gm_n/gm_p amplifies. DRC and LVS would pass.
     - high
     - The drawn array is extracted with resistance on vdd, vss, vbsf and
       vbamp, and array_dc and sign_kept run on that netlist. One run with a
       known rail resistance added must move array_offset, to show the
       extraction sees it.
     - array_offset on the array extracted with resistance, in its own
       configuration (signoff/column_array.toml). make rail-check feeds vdd
       from one end through about 200 ohm of metal1 between cells 0 and 1
       and takes array_offset from 0.031 to 6.32 mV. The planted fault
       tie_strip_unstrapped is caught there.

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists, running its benches at the
three corners and at the crossings of the ranges, and reading its waveforms.
Each finding below was shown on that cut before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - array_offset could not fail on the schematic array. With the cell's
       PMOS gate tied to vdd every level read the same and pair_offset_mv = 0
       passed.
     - high
     - array_dc checks every level against the window that a working cell
       can reach at the corner's own supply (vdd - 0.88 V to vdd - 0.50 V),
       prints the lowest and highest level, and prints no offset otherwise.
       The figure that counts is the extracted array's.
     - tests/array_dc.test, with the planted netlist
       tests/cases/pixel_cell_dead_gate.spice. array_offset on the extracted
       array at every corner.
   * - F2
     - sign_kept printed flipped_pairs = 0 when it had checked no pair at all
       (pairs_checked = 0 with the same dead cell at slow_cold).
     - high
     - sign_kept applies the same window and fails a sample that checks
       fewer than 3 pairs of 12 mV or more (seeds 1 to 4 check 4 to 7).
     - tests/signs.test. sign_kept on the extracted array, 4 seeds at every
       corner.
   * - F3
     - sa_resolve stood an ideal capacitor moved by charge pulses and a VCVS
       in for the ramp, left dec without its route load, and named the kit
       by a fixed path.
     - medium
     - inp is driven through 100 kohm into the ramp's own cap_cmim and wire.
       dec carries 10 fF and a sg13g2_buf_1. Each timed decision prints its
       overdrive, and a run whose overdrive is more than 5 % off 1 mV prints
       no figures. The kit is named by $PDK_ROOT.
     - tests/sa_measure.test. sa_resolve, 40 seeds at slow_cold (overdrive
       within 1.8 % of 1 mV).
   * - F4
     - amp_loop loaded the column with a copy of the comparator's capacitor
       instead of the comparator.
     - low
     - amp_loop instantiates sense_amp with its bias from the bank and its
       clock low, where its input is lightest.
     - amp_phase_margin at every corner.
   * - F5
     - make column ran without the sign-off's simulator options (method=gear
       reltol=1e-4), so its residues were not the signed-off ones and the
       datasheet's example was one count off.
     - medium
     - make column reads the [spice] options of signoff/potresidue.toml and
       simulates the array as the sign-off extracts it.
     - tests/run_column.test (clean-build-command).
   * - F6
     - The sense amplifier's tail source sat 44 to 86 mV below saturation
       during evaluation at every corner (75 mV of vds against 146 mV of
       vdsat at slow_cold with the highest cell at 0.40 V), so the tail
       current fell from 14.5 to 12.3 uA as the level rose by 57 mV. Its
       reference of two NMOS in triode spanned 0.80 to 1.55 uA.
     - high
     - The tail takes two cascoded bank units on vbn and vcn into a PMOS
       diode with a replica of the tail switch and copies both 22 times. The
       pair is 1u/0.2u, nearer weak inversion. The stack still does not close
       at the highest cell at slow_cold (T1 below), so the decision time and
       the trip-point slope are what hold.
     - sa_resolve prints tail_margin_mv and trip_slope_pct in every run.
       40 seeds at slow_cold: 2.60 to 3.27 ns, tail margin -17.8 to
       +33.3 mV. The slope's sigma (1.11 %) stays open.
   * - F7
     - At every 105 C corner the bias bank's cascodes sat 70 to 104 mV below
       vdsat and its units reached triode, so the sink current and the step
       rose 4 % hot (4.51 mV at fast_hot).
     - high
     - The reference diode is level-shifted, so its cascode keeps 60 mV or
       more, and the sink mirrors it directly. The sink stays within 397 to
       402 nA at every corner and crossing, and its units are 6u/12u, which
       takes its mismatch from 2.1 to 1.3 %.
     - The ramp bench prints every cascode's margin, and its post script
       fails a run without mismatch under 30 mV (tests/ramp_margins.test).
       make crossings.
   * - F8
     - No bench printed the margins of the tail, the sink or the cascodes,
       so a device sliding into triode showed only as a drift of another
       figure.
     - medium
     - sa_resolve prints tail_margin_mv, and the ramp bench prints the
       margins of the sink, the bank and the tail reference.
     - The sign-off table at every corner.
   * - F9
     - make column failed on the specification's own command line: make
       exports TEMP=-40 and iverilog took it as its temporary folder. It also
       deleted its run folder before checking the kit, gave a Tcl stack
       trace for a bad PDK_ROOT, and handed its arguments to sh.
     - medium
     - The arguments reach the script in variables of their own, are
       checked before anything is built, and never pass through a shell.
       Every run gets a folder of its own, a kit other than ihp-sg13g2 is
       refused, and a failed ngspice run gives one line with the log's path.
     - tests/run_column.test, which runs that command line on a clean copy.

Review of the changed architecture
----------------------------------

The architecture was changed after the first cut: the sense amplifier's tail takes
its bias from the bank, the headroom budgets gained the tail and the cascodes,
and the drawn array is extracted with resistance. One reader reviewed the
change against the specification, by arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At slow_cold the highest cell sits at 0.40 V and the input pair needs
       0.65 V of Vsg, which leaves 30 mV for the tail switch and source. A
       saturated source needs its vdsat on top, so the stack needs about
       1.125 V against 1.08 V.
     - high
     - The stack is asked to close where it can and its margin is printed.
       Where it cannot, the decision time and the trip-point slope bind, and
       the decision at nominal + 4.5 sigma is measured once.
     - sa_resolve (tail_margin_mv, trip_slope_pct). sweeps/sa_high.toml:
       3.60 ns at 454.5 mV, inside the 5 ns clock-high half.
   * - T2
     - Driven from the real ramp, sa_resolve needs a precharge and a descent
       for every bisection step, about 12 a seed, which costs minutes a seed.
     - high
     - sa_resolve drives inp into the ramp's own cap_cmim through a real
       resistance from a bench source.
     - The sa_resolve line of the README's CPU table.
   * - T3
     - Resistance extraction slows every transient that includes the array,
       which takes the column bench past its 5-minute line.
     - medium
     - The array's own configuration extracts resistance and judges
       array_offset on it. The column's configuration takes capacitance only,
       since the column bench did not finish within 20 minutes on the
       resistive netlist.
     - signoff/column_array.toml and make rail-check.

The same reading cleared the clocked tail's kick into vbn and vcn (about
40 uV on vcn, the same in both counts), a dead IREF (both counts at 0 or 511,
so the bit is masked), the reference branch's own headroom, and the power.

Found while building the model and the key statistics
-----------------------------------------------------

The key-statistics deck runs 16 sense amplifiers from one bias bank, and its
operating point at slow_cold showed a case that the architecture had missed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The bias bank's cascode gate closes a loop: vcn comes from MDC, fed by
       MPC from the PMOS mirror, whose current flows through MOC with its
       gate on vcn. With vcn low nothing conducts, so the bank also rests
       with no current. The deck of 16 sense amplifiers at slow_cold (seed 1,
       schematic) fell into that state when ngspice's operating point
       failed, with vcn at 0.114 V, and no amplifier decided. From rest, the
       bank without a start-up circuit took about 100 us to settle at
       slow_cold and drew 13.8 uA in the ramp sink after 10 us. The
       architecture had listed no self-biased block, so no start-up row was
       locked.
     - high
     - A start-up circuit: while vcn is low, MSUS is off, MSUP pulls its
       drain up and MSUK draws current from the PMOS mirror's gate. Once vcn
       is up MSUS holds MSUK's gate within 0.6 mV of vss. MSUK's leakage is
       at most 1.6 nA (fast_hot), 0.4 % of the mirror.
     - bank_startup (power-up from rest, every node at 0 V): the sink settles
       within 2 % of its operating point after 25, 48 and 4 us at typ,
       slow_cold and fast_hot, and at every crossing of make crossings. No
       locked row judges it, so it stays in signoff/pending.
