# potresidue

potresidue is a physical-unclonable-function readout column for an event-based vision sensor on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C). It turns the reset-level mismatch of the pixels' own switched-capacitor gain amplifiers into key bits, and gives each bit a signed residue in counts that says how far the bit sits from flipping.

Both cells of a disjoint pair are converted through one shared ramp and one StrongARM sense amplifier. The first cell is counted up and the second down, so the comparator offset and the ramp start level cancel and the ramp slope only scales the residue. The counter's sign is the key bit and its magnitude is the confidence. A residue below a threshold pin masks the bit.

```
 bench photoreceptor (vp) ──► pixel_cell x16 ──────────── col ──►┐
                               rst[15:0] sel[15:0]               │ inm
 bench IREF ──► bias_bank ──► vbsf vbamp (cells)            sense_amp ──► dec ──► conv_ctrl (SystemVerilog)
                          └─► vbn vcn ──► ramp_gen ── ramp ──►┘ inp ▲     ▲ clk        │ rst sel pre_n
                                  └──────────────────────────── vbn vcn │            │
                                            ▲ pre_n                       │            ▼
 bench clock 100 MHz ───────────────────────┴─────────────────────────────┴── sg13g2 drivers to the column
```

## Results

The figures below are those of the sign-off (`signoff run` on both configurations, as CI runs it) on this release, which ends SIGNOFF PASS for both. The 16-cell array is drawn and extracted: its own configuration, signoff/column_array.toml, extracts it with resistance, and signoff/potresidue.toml simulates it extracted with capacitance only in every bench that uses the array. The bias bank, ramp and sense amplifier are xschem schematics with junction areas and estimated wire loads. pair_dc and sa_resolve use a lone schematic cell. The model rows are the real-number model fed with block figures from the same run, and the logic rows are conv_ctrl in Icarus and through the sg13g2_stdcell flow.

| Row | Limit | typ | slow_cold | fast_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| array_offset (array's configuration) | at most 4 mV | 0.031 mV | 0.028 mV | 0.033 mV | array_dc | extracted, with resistance | met |
| array_offset | at most 4 mV | 3.9e-7 mV | 1.9e-7 mV | 7.2e-7 mV | array_dc | extracted, capacitance only | met |
| sa_resolve | at most 4 ns, 40 seeds at slow_cold | 2.12 ns | 2.46 to 3.01 ns | 2.31 ns | sa_resolve | schematic | met |
| pair_sigma | 20 to 60 mV, 200 seeds at typ | 33.0 mV | | | pair_dc | schematic | met |
| ramp_step | 2.8 to 5.2 mV | 3.898 mV | 3.549 mV | 4.319 mV | ramp | schematic | met |
| sign_kept | 0 pairs, 4 seeds | 0 | 0 | 0 | sign_kept | extracted, capacitance only | met |
| analog_power | at most 80 uW at typ | 43.0 uW | | | column | extracted, capacitance only | met |
| conversion_typ | at most 1 count, 2 seeds at typ | 0.114, 0.519 | | | column | extracted, capacitance only | met |
| conversion | at most 2 counts, 2 seeds | 0.114, 0.519 | 0.202, 0.240 | 1.045, 0.088 | column | extracted, capacitance only | met |
| amp_phase_margin | at least 60 deg | 98.0 deg | 98.5 deg | 97.9 deg | amp_loop | extracted, capacitance only | met |
| model_agreement | at most 1 count, 2 seeds at typ | 1, 1 | | | agree | extracted, capacitance only, and model | met |
| ctrl_bench, ctrl_reset | 0 failed checks, 0 unknown outputs | 0, 0 | | | ctrl_bench | Icarus, model's cycle form | met |
| ctrl_route, ctrl_setup, ctrl_hold | 0, at least 0 ns, at least 0 ns | 0, 4.960 ns, 0.141 ns | | | ctrl_flow | routed, worst of slow and fast with a 5 % derate | met |
| uniqueness (stretch) | 49 to 51 %, 2 seeds at typ | 49.87, 49.89 % | | | keystats | model | met |
| masked_reliability (stretch) | at least 99.5 %, 2 seeds | 100, 100 % | 100, 100 % | 99.998, 99.999 % | keystats | model | met |

sa_resolve at typ and fast_hot is a run without mismatch (`signoff sim signoff/potresidue.toml sa_resolve --corner typ,fast_hot --samples 0`); at slow_cold it is the range over the row's 40 seeds, whose worst (3.01 ns) drives at 355.7 mV. The conversion figures are |residue - (V_B - V_A)/step| of the pair with the largest DC difference in each mismatch seed. On the capacitance-only extraction every cell is the same netlist and the rails are ideal, so array_offset there only shows that the bench works; the figure that counts is the array's own configuration, with the rails' resistance.

model_agreement is 1 count in both seeds, at its limit. The transistor column gave residues of -15 and 21 and the model -16 and 22. The model's step comes from the ramp deck, whose sink draws its own mismatch, so it was 2.1 % and 0.6 % off the column's own step in the two seeds, and on a pair of 15 to 21 counts that moved the model's residue across one quantization edge.

Four planted faults are caught, each a [[fault]] patch applied to a copy: the halved ramp capacitor and the ramp sink drawn with three units instead of two (both caught by ramp_step, the second moving the step that the model takes), the tie strip left unstrapped in the layout (array_offset in the array's configuration, 8.4 to 10.2 mV), and conv_ctrl's overflow tested without the guard bit (ctrl_bench, 9 failed checks).

`make column` with its defaults (typ, pair 3, mismatch seed 1) printed N_A = 158, N_B = 173, V_B - V_A = -58.394 mV (-14.886 counts at a 3.9228 mV step) and a residue of -15 counts.

Outside CI, `make crossings` runs the shortest benches and the bias bank's power-up at eight crossings of the ranges and `make sweeps` the longer mismatch sweeps; their runs are kept in sweeps/crossings_results.txt and sweeps/sweeps_results.txt, and the datasheet tabulates them. Every row was met there.

The datasheet is doc/datasheet.rst, the design review doc/design_review.rst, the design failures met on the way doc/design_notes.rst, and the attempts on the budgets that stay open doc/attempts.

## Getting started

```
make column                      # converts pair 3 at the typical corner and prints its residue
make layout                      # draws the 16-cell array, then DRC, LVS and extraction by signoff
make keystats                    # key statistics of the model at the three corners (1000 instances of 256 bits)
make check                       # builds everything from source, runs the tests and the whole sign-off
```

`make column CORNER=mos_ss VDD=1.08 TEMP=-40 PAIR=3 SEED=1` converts one pair at transistor level at another corner, with the other 14 cells loading the column. CORNER is one of the kit's sg13_lv corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs), and SEED picks the mismatch draw. Every argument is checked before anything is built, and a value outside the column's ranges, a kit other than ihp-sg13g2 or a character that a shell would read stops with a message and a non-zero exit. make column simulates the array as the sign-off extracts it (capacitance only) with the sign-off's own simulator options, so its residue is the signed-off one. On a clean clone of this release, `make column CORNER=mos_ss VDD=1.08 TEMP=-40 PAIR=3` printed N_A = 181, N_B = 197, V_B - V_A = -57.924 mV (-16.202 counts at a 3.5752 mV step) and a residue of -16 counts.

A conversion takes 5 to 8 CPU-minutes (5.9 at typical and 7.3 at slow_cold on an idle machine), and make column prints the simulated time every 0.5 us; a pair needs about 4.7 us at typical and 5.3 us at slow_cold. Each run gets a folder of its own, build/column/CORNER_VDDV_TEMPC_pairP_seedS/runN, with the decks, column.log and the waveforms in column_wave.txt (time, clk, ramp, dec, pre_n and column, one row a time point). The sign-off's runs keep the same files under build/signoff/potresidue/spec/column/.

`make keystats INSTANCES=1000 BITS=256` measures the model's block figures at typ, slow_cold and fast_hot (256 pixel cells and 16 sense amplifiers, each its own mismatch draw, at the corner and at typical, the ramp, sa_resolve at the cells' mean level and the three .noise benches), then runs the model in closed form and prints one table: uniqueness, worst raw reliability, masked reliability and the ones fraction of all and of unmasked bits for this readout, beside uniqueness, worst raw reliability and ones fraction of a direct sense amplifier whose offsets were measured at the same corner. Reliability is against an enrolment at typical, and the masking threshold (THRESHOLD, 3 counts by default) is printed with the table. SEED picks the mismatch draw. As a benchmark, not a timed test: on a clean clone of 2bea13e the model part took 28.4, 33.0 and 40.4 s (wall clock of vvp on one core, while a make column ran beside it) for 1000 instances of 256 bits at typ, slow_cold and fast_hot, and 36.0, 29.5 and 35.8 s on a clean clone of e45d69a, which printed the same table, within the 2 minutes a corner that it is designed to, and the whole target took 5.9 minutes of wall clock and 5.8 CPU-minutes, most of it the block simulations (73 to 94 s a corner).

make column and make keystats each have the array extracted by signoff first, and signoff refuses a second extraction in the same tree while one runs, so run them one after the other in one checkout.

`make test-model` converts 1000 seeded pairs through conv_ctrl driven by the model's cycle form and checks every residue, flag and count length against the closed form. `make test-logic` runs ctrl_bench, the logic's self-checking testbench around the model. Both are part of `make test`.

Outside CI, `make crossings` and `make sweeps` run the crossings of the ranges and the long mismatch sweeps, `make rail-check` the extracted array with a known resistance added to a rail, `make plots` and `make layout-plot` the datasheet's figures.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/column_array.toml` and `signoff run signoff/potresidue.toml`); only its last line SIGNOFF PASS means signed off |
| ngspice 45 with XSPICE d_cosim | every transistor bench |
| xschem | netlists of the leaf cells |
| Magic 8.3 on the kit's Magic technology | the array's layout script; signoff runs its DRC, LVS (with netgen) and extraction |
| netgen | LVS inside signoff |
| Icarus Verilog 13 (iverilog, vvp, libvvp) | the model, ctrl_bench, the model's test and the logic inside ngspice |
| OpenROAD-flow-scripts under FLOW_HOME, with OpenROAD and Yosys (read_slang built in) | ctrl_flow: conv_ctrl through the stock sg13g2_stdcell flow |
| GNU time (Debian package time) | the stock flow's step logs and ctrl_flow's CPU count |
| Tcl 8.6 with tcltest | bench scripts, measurements and their tests |
| IHP SG13G2 open PDK under PDK_ROOT | devices, corners, standard cells and the Magic technology |
| gnuplot (Debian package gnuplot-nox) | the plots in doc/plots (make plots, outside CI) |
| Python with KLayout's module ($PYTHON_EXE) | the layout plot (make layout-plot, outside CI) |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make check` prints first.

## Status and CPU

signoff/column_array.toml ends SIGNOFF PASS: zero DRC errors, an LVS match, array_offset met at the three corners on the array extracted with resistance, and its planted fault caught. signoff/potresidue.toml ends SIGNOFF PASS: every row of the specification is met, the stretch rows print their figures at every corner, and its three planted faults are caught. signoff/pending still lists what no locked row judges: three budgets that three recorded attempts each show out of reach (doc/attempts: the decision-noise budget, the trip-point slope's sigma with mismatch, and the CPU of a column conversion), the bias bank's start-up, which is shown outside CI because no start-up row is locked, and two 'tool:' rows that say where signoff cannot carry a check and what stands in.

The CPU budget of a whole sign-off is 120 CPU-minutes with faults, and no single run over 5 minutes. The last `.ci/run` on a clean clone of e45d69a, with an empty HOME, took 14.8 minutes on 8 cores and 97 CPU-minutes (build, tests and both sign-offs, /usr/bin/time). The run before it, on 2bea13e with the same benches, took 17.6 minutes and 114 CPU-minutes, so the machine's other load moves this figure by a sixth. The table gives the CPU of one run of each bench against the estimate it was designed to, and the runs that the rows ask for. The runs were made with `signoff sim` on a machine with little else running (user time, with about 1.5 s of signoff's own work in each); keystats and agree were measured with `/usr/bin/time` around `signoff sim ... -j 1`.

| Bench | Estimate a run | Measured a run | Runs | Total |
|---|---|---|---|---|
| array_dc (column's configuration) | 5 s | 3.5 s | 3 | 0.2 min |
| array_dc (array's configuration, with resistance) | | 8.1 s | 3, and 3 for the layout fault | 0.8 min |
| pair_dc | 3 s | 0.5 s | 200 | 1.6 min |
| sa_resolve | 20 s | 20.0 s at slow_cold | 40 | 13.3 min |
| ramp | 10 s | 11.7 s at slow_cold | 3, and 6 for the two ramp faults | 1.8 min |
| sign_kept | 15 s | 3.8 s a seed | 12 | 0.8 min |
| column | 4 min | 5.9 min typ, 7.3 min slow_cold, 5.4 min fast_hot | 7 | 43 min |
| amp_loop | 5 s | 7.9 s at slow_cold | 3 | 0.4 min |
| agree | 5 min | 6.3 to 8.8 min at typ | 2 | 15 min |
| keystats | 3 min | 3.0 min typ (eleven steps), 3.4 min slow_cold, 3.2 min fast_hot | 6 | 19 min |
| ctrl_bench | 1 min | 0.25 min | 1, and 1 for the logic fault | 0.5 min |
| ctrl_flow | 5 min | 3.5 min | 1 | 3.5 min |
| whole CI (build, tests and both sign-offs) | 120 CPU-min | | | 97 CPU-min, 14.8 minutes on 8 cores (114 and 17.6 in the run before) |

The column bench is over the 5-minute limit for one run, and agree, which runs the same conversion before its block runs and the model, is too. The column carries about 250 PSP devices, the drawn array's wiring capacitance and the clocked sense amplifier, and every setting that took time points away moved the counts (doc/attempts/cpu_column-1 to -3). Both keep a 20-minute time-out and stay in signoff/pending. On the array extracted with resistance the column bench did not finish within 20 minutes, which is why the column's configuration extracts capacitance only. keystats at slow_cold and fast_hot was measured after its bisection was cut to six steps (3.4 and 3.2 minutes). At typ the 3.0 minutes are those of the eleven-step bisection, which took 4.8 to 5.2 minutes at the other two corners on a loaded machine. The whole CI stays within 120 CPU-minutes, with 6 to 23 minutes to spare between the two runs, which is little, so a new bench must come with a cut elsewhere.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: pixel_cell, bias_bank, ramp_gen, sense_amp (schematics and symbols) |
| spice | column_array (the drawn array's schematic, with its dummies), column, and conv_ctrl_io (the logic with its sg13g2 pin cells) |
| layout | the Magic Tcl script of the array, and the rail check's variant |
| rtl, tb | conv_ctrl and its d_cosim wrapper, ctrl_bench and the model's two-form test |
| model | the real-number model of the column (closed and cycle forms), agree's and keystats' tops |
| flow | conv_ctrl's configuration, SDC and scripts for the stock sg13g2_stdcell flow |
| benches | ngspice decks and command benches, bench parts in benches/lib |
| scripts | measurements, the kit header, make column, make plots and the layout plot |
| signoff | the locked limits, the two configurations and the pending list |
| sweeps | configurations of the crossings and sweeps outside CI, and their recorded results |
| tests | tcltest cases, test decks and netlists in tests/cases, planted faults in tests/faults |
| doc | datasheet, design review, design notes, attempts on the open budgets, plots |
