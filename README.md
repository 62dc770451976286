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

The figures below are those of the sign-off (`signoff run` on both configurations, as CI runs it) on this release. The 16-cell array is drawn and extracted: its own configuration, signoff/column_array.toml, extracts it with resistance, and signoff/potresidue.toml simulates it extracted with capacitance only in every bench that uses the array. The bias bank, ramp and sense amplifier are xschem schematics with junction areas and estimated wire loads. pair_dc and sa_resolve use a lone schematic cell.

| Row | Limit | typ | slow_cold | fast_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| array_offset (array's configuration) | at most 4 mV | 0.031 mV | 0.028 mV | 0.033 mV | array_dc | extracted, with resistance | met |
| array_offset | at most 4 mV | 4.9e-7 mV | 3.2e-7 mV | 5.1e-7 mV | array_dc | extracted, capacitance only | met |
| sa_resolve | at most 4 ns, 40 seeds at slow_cold | 2.12 ns | 2.59 to 3.27 ns | 2.31 ns | sa_resolve | schematic | met |
| pair_sigma | 20 to 60 mV, 200 seeds at typ | 33.1 mV | | | pair_dc | schematic | met |
| ramp_step | 2.8 to 5.2 mV | 3.898 mV | 3.549 mV | 4.319 mV | ramp | schematic | met |
| sign_kept | 0 pairs, 4 seeds | 0 | 0 | 0 | sign_kept | extracted, capacitance only | met |
| analog_power | at most 80 uW at typ | 42.9 uW | | | column | extracted, capacitance only | met |
| conversion_typ | at most 1 count, 2 seeds at typ | 0.024, 0.023 | | | column | extracted, capacitance only | met |
| conversion | at most 2 counts, 2 seeds | 0.024, 0.023 | 0.093, 0.080 | 0.463, 0.155 | column | extracted, capacitance only | met |
| amp_phase_margin | at least 60 deg | 98.0 deg | 98.5 deg | 97.9 deg | amp_loop | extracted, capacitance only | met |
| model_agreement | at most 1 count | | | | agree | | pending, no model yet |
| ctrl_bench, ctrl_reset | 0 | | | | ctrl_bench | | pending, no model yet |
| ctrl_route, ctrl_setup, ctrl_hold | 0, 0 ns, 0 ns | | | | ctrl_flow | | pending, no flow yet |
| uniqueness, masked_reliability (stretch) | 49 to 51 %, 99.5 % | | | | keystats | | not built yet |

sa_resolve at typ and fast_hot is a run without mismatch (`signoff sim signoff/potresidue.toml sa_resolve --corner typ,fast_hot --samples 0`); at slow_cold it is the range over the row's 40 seeds, whose worst (3.27 ns) drives at 400.9 mV. The conversion figures are |residue - (V_B - V_A)/step| of the pair with the largest DC difference in each mismatch seed. On the capacitance-only extraction every cell is the same netlist and the rails are ideal, so array_offset there only shows that the bench works; the figure that counts is the array's own configuration, with the rails' resistance. The planted faults are caught: the halved ramp capacitor takes ramp_step to 6.9 to 8.4 mV, and the unstrapped tie strip of the layout takes array_offset to 8.4 to 10.2 mV.

`make column` with its defaults (typ, pair 3, mismatch seed 1) printed N_A = 183, N_B = 173, V_B - V_A = 42.267 mV (10.855 counts at a 3.8936 mV step) and a residue of 10 counts.

Outside CI, `make crossings` runs the shortest benches at eight crossings of the ranges and `make sweeps` the longer mismatch sweeps; their runs are kept in sweeps/crossings_results.txt and sweeps/sweeps_results.txt, and the datasheet tabulates them. Every row was met there (the column's count error over 20 seeds at typ is 0.02 to 0.74 counts).

The datasheet is doc/datasheet.rst, the design review doc/design_review.rst, the design failures met on the way doc/design_notes.rst, and the attempts on the budgets that stay open doc/attempts.

## Getting started

```
make column                      # converts pair 3 at the typical corner and prints its residue
make layout                      # draws the 16-cell array, then DRC, LVS and extraction by signoff
make check                       # builds everything from source, runs the tests and the whole sign-off
```

`make column CORNER=mos_ss VDD=1.08 TEMP=-40 PAIR=3 SEED=1` converts one pair at transistor level at another corner, with the other 14 cells loading the column. CORNER is one of the kit's sg13_lv corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs), and SEED picks the mismatch draw. Every argument is checked before anything is built, and a value outside the column's ranges, a kit other than ihp-sg13g2 or a character that a shell would read stops with a message and a non-zero exit. make column simulates the array as the sign-off extracts it (capacitance only) with the sign-off's own simulator options, so its residue is the signed-off one.

A conversion takes 5 to 8 CPU-minutes (5.9 at typical and 7.3 at slow_cold on an idle machine), and make column prints the simulated time every 0.5 us; a pair needs about 4.7 us at typical and 5.3 us at slow_cold. Each run gets a folder of its own, build/column/CORNER_VDDV_TEMPC_pairP_seedS/runN, with the decks, column.log and the waveforms in column_wave.txt (time, clk, ramp, dec, pre_n and column, one row a time point). The sign-off's runs keep the same files under build/signoff/potresidue/spec/column/.

Outside CI, `make crossings` and `make sweeps` run the crossings of the ranges and the long mismatch sweeps, `make rail-check` the extracted array with a known resistance added to a rail, `make plots` and `make layout-plot` the datasheet's figures.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/column_array.toml` and `signoff run signoff/potresidue.toml`); only its last line SIGNOFF PASS means signed off |
| ngspice 45 with XSPICE d_cosim | every transistor bench |
| xschem | netlists of the leaf cells |
| Magic 8.3 on the kit's Magic technology | the array's layout script; signoff runs its DRC, LVS (with netgen) and extraction |
| netgen | LVS inside signoff |
| Icarus Verilog 13 (iverilog, vvp, libvvp) | the logic test and the logic inside ngspice |
| Tcl 8.6 with tcltest | bench scripts, measurements and their tests |
| IHP SG13G2 open PDK under PDK_ROOT | devices, corners, standard cells and the Magic technology |
| gnuplot (Debian package gnuplot-nox) | the plots in doc/plots (make plots, outside CI) |
| Python with KLayout's module ($PYTHON_EXE) | the layout plot (make layout-plot, outside CI) |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make check` prints first.

## Status and CPU

signoff/column_array.toml ends SIGNOFF PASS: zero DRC errors, an LVS match, array_offset met at the three corners on the array extracted with resistance, and its planted fault caught. signoff/potresidue.toml ends SIGNOFF OPEN: every row that is built is met, and signoff/pending lists the rest with a reason for each. That is what the next piece of work builds (the real-number model with agree and keystats, the logic's bench around the model and its flow, and the two planted faults that come with them), the decision-noise budget that the model will take, and two budgets that three recorded attempts each show out of reach (doc/attempts): the trip-point slope's sigma with mismatch and the column bench's CPU. Two 'tool:' rows say where signoff cannot carry a check and what stands in.

The CPU budget of a whole sign-off is 120 CPU-minutes with faults, and no single run over 5 minutes. The table gives the CPU of one `signoff sim` of each bench on an idle machine (user time, with about 1.5 s of signoff's own work in each) against the estimate it was designed to, and the runs that the rows ask for:

| Bench | Estimate a run | Measured a run | Runs | Total |
|---|---|---|---|---|
| array_dc (column's configuration) | 5 s | 3.5 s | 3 | 0.2 min |
| array_dc (array's configuration, with resistance) | | 8.1 s | 3, and 3 for the layout fault | 0.8 min |
| pair_dc | 3 s | 0.5 s | 200 | 1.6 min |
| sa_resolve | 20 s | 20.0 s at slow_cold | 40 | 13.3 min |
| ramp | 10 s | 11.7 s at slow_cold | 3, and 3 for the ramp fault | 1.2 min |
| sign_kept | 15 s | 3.8 s a seed | 12 | 0.8 min |
| column | 4 min | 5.9 min typ, 7.3 min slow_cold, 5.4 min fast_hot | 7 | 43 min |
| amp_loop | 5 s | 7.9 s at slow_cold | 3 | 0.4 min |
| whole CI (build, tests and both sign-offs) | 120 CPU-min | | | 61 CPU-min, 10.3 minutes on 8 cores |

The column bench is over the 5-minute limit for one run. It carries about 250 PSP devices, the drawn array's wiring capacitance and the clocked sense amplifier, and every setting that took time points away moved the counts (doc/attempts/cpu_column-1 to -3). It keeps a 20-minute time-out and stays in signoff/pending. On the array extracted with resistance it did not finish within 20 minutes, which is why the column's configuration extracts capacitance only. ramp and amp_loop are over their estimates by a few seconds, within the whole sign-off's budget.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: pixel_cell, bias_bank, ramp_gen, sense_amp (schematics and symbols) |
| spice | column_array (the drawn array's schematic, with its dummies), column, and conv_ctrl_io (the logic with its sg13g2 pin cells) |
| layout | the Magic Tcl script of the array, and the rail check's variant |
| rtl, tb | conv_ctrl and its d_cosim wrapper, and the Icarus test |
| benches | ngspice decks and command benches, bench parts in benches/lib |
| scripts | measurements, the kit header, make column, make plots and the layout plot |
| signoff | the locked limits, the two configurations and the pending list |
| sweeps | configurations of the crossings and sweeps outside CI, and their recorded results |
| tests | tcltest cases, test decks and netlists in tests/cases, planted faults in tests/faults |
| doc | datasheet, design review, design notes, attempts on the open budgets, plots |
