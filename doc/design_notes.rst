Design notes
============

Each failure we met while designing, with its cause and the fix. Figures are
from schematic runs unless a note says otherwise.

Pixel cell and bias bank
------------------------

Mirror ratios off in weak inversion
   Mirrors built with width ratios came out 15 to 20 % off, because the
   threshold of these devices depends on their width. Every mirror in the bias
   bank now uses whole copies of one unit device.

Wide-swing replicas in triode at fast_hot
   The replica cascodes of the bank left their bottom devices in triode at
   fast_hot, and the ramp sink ran 10 % high. The bottom units were made
   1u/8u, which brought the sink to about +6 % there.

Cascoded diodes cannot saturate at 105 C
   In a wide-swing diode the cascode's drain sits at the bottom unit's gate, so
   both devices keep 30 mV above vdsat only if that gate voltage exceeds both
   vdsats plus 60 mV. At ff and 105 C vbn is 0.21 V and each vdsat (PSP's vdss)
   is 0.14 to 0.17 V, so the diode cascodes sat 70 to 104 mV below vdsat and
   the step rose 4 % hot. A plain diode without a cascode does not help either,
   because these long devices still change their current by 3 to 4 % per
   50 mV of drain voltage, which gave 8 % of error at slow_cold. The reference
   diode is now level-shifted: MRS lifts the reference node one Vgs above vbn,
   so MRC keeps 60 mV or more at every corner while its bottom units see the
   same drain voltage as every other unit.

Level shifter current taken from the reference
   MRS's current has to leave through a device on vbn. As a fifth whole unit
   that device sat at vds = vbn, 0.10 V at ff and 105 C and 0.26 V at ss and
   -40 C, against 0.14 to 0.19 V for the other units, and moved the sink by
   +2.3 % hot and -1.2 % cold. MRD is now 0.3u/12u and carries 4 to 12 nA, and
   MRS is 0.15u/100u to keep its Vgs. The sink current stays within 397 to
   402 nA at every corner and crossing.

Cascode gate tracking
   With the first vcn diode (0.3u/10u at 0.2 uA) the unit bottoms kept 8 mV
   above vdsat at ff and -40 C and 44 mV at ss and 105 C. A vcn diode in
   strong inversion rises faster with temperature than a weakly inverted
   cascode, so its length and current were traded until every listed corner
   and crossing sat within 30 to 50 mV. The window is narrow: at the bottom of
   the cells' range the sink has 74 mV for its two margins at ff, 1.08 V,
   105 C, and 0.54u/9u at 0.3 uA leaves 34.4 mV to its cascode there, 32.6 mV to
   its bottom at fs, 1.08 V, -40 C and 30.9 mV at ff, 1.08 V, -40 C (ramp
   bench). A 0.565u diode left the bottom 29.9 mV at fs, 1.08 V, -40 C.

Sink current mismatch
   With 1u/8u units the sink current had a sigma of 2.1 % at slow_cold over 40
   DC seeds, enough to take the lowest step under 3.3 mV. The units are now
   6u/12u (72 um2), which gives 1.3 %.

One vbamp replica shifted the whole column
   A single replica of the cell's load device gave vbamp its own mismatch,
   which moved every cell of the column together by about 23 mV sigma. A
   3 x 3 compound of that device cuts the common shift to a third.

Operating point failed with every select open
   At ss, 1.32 V and -40 C the event-mode operating point did not converge,
   because the column had no DC path when no select was closed. A 1 Gohm bench
   resistor from the column to ground gives it one in the DC benches.

Node-split loop gain meaningless in readout
   Breaking the readout loop at one node gave a nonsense loop gain, because the
   closed reset switch couples vo and vin in both directions. amp_loop now takes
   the return ratio of the PMOS from the two-port impedances between vo and vin
   measured with the loop closed.

First cell level at the edge of its window
   The first sizing put the nominal level at 0.358 V at slow_cold, at the top
   of the 0.30 to 0.36 V window, and minimum-length switches showed about
   0.18 V more threshold than expected under body effect. The PMOS length and
   the 0.5 um switch length were set from these two observations (level now
   0.342 V at slow_cold).

Sense amplifier
---------------

Switch tail let the trip point follow the level
   With a plain clocked switch as the tail, the input pair's overdrive moved one
   for one with the level read, and with mismatch the trip-point slope was 2 to
   4 %. The tail is now a current source behind the clocked switch.

Tail current source acting as a switch
   The first current-source tail was set for a level the pair could not reach
   at slow_cold, so the pair could not carry the current, the tail node sat
   near vdd and the source behaved as a switch again. The current is now sized
   for the highest cell level.

Resistor reference spread 3.5 times over the corners
   A reference from the kit's rhigh resistor spread 3.5 times over the corners
   (about -2300 ppm/K and its process spread), which gave a slow decision at
   slow_cold or too much kickback at fast_hot. It was replaced by two series
   NMOS in triode with their gates at vdd, which still spread 0.80 to 1.55 uA
   over the corners and crossings.

Tail below saturation at every corner
   The tail source copied that reference by width and sat 44 to 86 mV below
   its vdsat at every corner, so its current fell from 14.5 to 12.3 uA as the
   level rose by 57 mV. The tail now takes two cascoded bank units on vbn and
   vcn (0.4 uA from IREF) into a PMOS diode with a replica of the tail switch,
   and copies both 22 times. The diode is weakly inverted, so the tail's vdsat
   is near its floor of about 4.3 kT/q (93 mV at slow_cold).

Wide tail switch kicked the tail node
   With the switch made of 1u units, its gate edge pulled the tail node down
   by 0.2 V at every clock edge, and the tail took 0.7 ns to recharge it. The
   switch unit is now the narrowest device, 0.15u/0.13u, which drops 2 mV at
   the tail current.

Stack at the highest cell
   At slow_cold the highest cell (0.40 V) plus the pair's Vsg, the switch drop
   and the tail's vdsat need about 1.10 V with a 1u/0.2u pair at 3.5 uA a
   side. A wider pair would close it but kicks the ramp past 1 mV (1.2u gave
   1.09 mV at fast_hot), and less tail current slows the decision past the
   budget (15 units gave 3.37 ns at 0.40 V even with a 1.2u pair). The tail
   keeps 5.5 mV above vdsat at the nominal level and falls 17.8 mV below it at
   the highest of 40 seeds (0.40 V), where the decision takes 3.27 ns.

Larger input pair kicked the column
   An input pair of 4u/0.26u kicked the column by about 6 mV. It went back to
   1u/0.13u. With the weakly inverted pair of the current tail, 2u/0.2u kicked
   the ramp by 1.1 mV and the column by 2.5 mV at slow_cold, so the pair is
   1u/0.2u.

Charge injection from the resets
   The reset devices pulled dp and dm about 0.1 V below vss on release, which
   cost about 0.5 ns of decision time. They are now minimum width.

Trip-point slope with mismatch (open)
   Without mismatch the trip point follows the level within 0.12 %, but with
   the amplifier's own mismatch the slope has a sigma of about 1 % at
   slow_cold (1.1 % over 40 seeds). The latch engages only once dp nears
   the sum of the PMOS and NMOS thresholds, about 0.95 V at slow_cold, and
   by then the pair has left saturation at a point set by the
   level, so the gain that refers the latch offset to the input changes by
   about 25 % per 100 mV. A saturated tail did not change this: 10 mV put on
   the gate of MLP alone moves the slope by 1.5 to 1.9 % whatever the tail
   current, while 10 mV on MLNP moves it by none. Smaller latch PMOS (1u/0.2u)
   decided 0.3 ns sooner but raised the sigma to 1.3 %, and a bulk tied to the
   tail raised the sensitivity. The latch PMOS stay 2u/0.3u, the budget stays
   open, and the conversion rows show what it costs.

Bigger output gates slowed the decision
   The output inverters and the NAND latch at twice their width loaded outp,
   outm and the inverter outputs more than they gained, and the decision at
   the highest cell took 0.1 ns longer. They keep their first sizes.

sa_resolve bench
   Restarting from an operating point at every trial cost about 0.3 s of gmin
   stepping each time, because the set-reset latch sits metastable, so each
   level is one transient with stop and resume. A 500 ohm ramp source drained
   the kickback and doubled the apparent kickback difference. A 20 ps maximum
   step gave 0.2 mV errors in the trip point against a reference run, and
   dec_droop first counted metastable bisection steps a few microvolts from
   the trip point.

Ramp input driven through a resistor
   The ramp input was a capacitor moved by charge pulses from a behavioural
   source. It is now the ramp's own cap_cmim and wire, fed through 100 kohm
   from a level source and three pulse sources in series. The time constant
   of about 115 ns keeps the kickback through a decision, and each move is
   checked against the last one to correct that time constant. A single move
   missed the test level by up to 2 mV, so a short trim pulse follows it.

Column still settling at the test edge
   After the trim the column kept settling from the previous decision's
   kickback, and the timed overdrives came out 2.3 % off 1 mV. The trim now
   extrapolates the column over its last nanosecond, which brings both within
   2 %, and a run whose overdrive is off by more than 5 % prints no figures.

sa_resolve CPU
   The third stop of every trial and the pulse edges took the run from about
   30 to 39 s on a loaded machine. The shifted runs, which time nothing, now
   run at 100 ps (their trip points moved by under 1 uV), and trtol is 7
   (trip points unchanged, resolve_ns within 0.1 %). A run takes 23 to 26 s
   on the same machine.

Digital nodes frozen after the first transient
   In ngspice 45 the XSPICE nodes of a test comparator stopped changing in
   every transient after the first in a control block. Only reset revives them,
   and reset drops options set in the control block, so the sa_resolve
   measurement sets its options again after each reset.

A failed measure printed a number
   When a timed decision never came, the old sa_resolve code kept the previous
   measure's value and printed resolve_ns = 270.5. The timed edges are now set
   to -1 before each measure, and a decision that misses its clk-high half
   leaves the run without figures, so it fails.

Maximum step in sa_resolve
   A 200 ps maximum step made resolve_ns 4 to 7 % short and 500 ps broke the
   measure, so the bench keeps 50 ps. A reference run at reltol 1e-5 with 20 ps
   steps matches its trip points within 10 uV and resolve_ns within 1 %.

Ramp
----

Sink not matched to its bias replica
   The first ramp sink was a single 1u/4u device under a 2u/2u cascode, while
   the bank's vbn branch is two 1u/8u units under two 2u/2u cascodes. The sink
   then drew 0.28 to 0.37 uA instead of 0.4 uA. The sink was made an exact copy
   of that branch, and now mirrors the reference diode itself.

Step centred between the passive corners
   cap_cmim moves 10 % each way, so the step spans about 1.22 times between
   slow_cold and fast_hot before mismatch. With 26 um the step was 3.43 mV at
   slow_cold without mismatch, and the lowest of 40 seeds came within 0.1 mV of
   3.3 mV. The capacitor is now 25.7 um, and 40 seeds span 3.46 to 3.62 mV at
   slow_cold and 4.25 to 4.37 mV at fast_hot.

Cascode budget cannot be a goal
   A [[goal]] reads only the figures that signoff's own checks report, such as
   the rows' worst values, and not the figures a bench prints. The ramp post
   script therefore fails a run without mismatch whose cascode margin is
   under 30 mV. A mismatch sample also moves the cell's level, and with it the
   bottom of the range, so its margins are printed only (19.9 mV in the worst
   of 40 seeds at slow_cold).

Array layout
------------

Figures in this section are from the extracted array (Magic, with resistance)
unless a note says otherwise.

Row labels moved off their metal
   Magic moved the rst and sel labels of the top cell onto space, because the
   metal3 rows under them belong to the pixel cell. Each label now sits on a
   small piece of its own metal drawn in the top cell.

Cells placed by their bounding box
   getcell put each pixel cell by the corner of its bounding box, 0.25 um below
   the grid, so the dummy ties and labels of the top cell only just touched the
   rows. The cells are now placed by their origin.

Ideal wire loads in the pixel cell
   LVS refuses the kit's cparasitic, which the pixel cell carried as wiring
   estimates (2 fF on vo, 1 fF on vin). They left the cell's schematic. The
   drawn array takes its wiring from the extraction, and the benches that use a
   lone pixel cell (pair_dc, sa_resolve) now run without those 3 fF.

Far end fed through more than the rail
   The first feeders reached the far end of vss through 10 to 18 ohm of metal4,
   then of TopMetal2 with the port still on the rail, mostly in the via stacks
   of the drops, against about 8 ohm for the whole rail. The resistance to each
   cell then rose from cell 0 to cell 15 instead of peaking in the middle. vdd
   and vss now come in on TopMetal2 with their ports on it, and the drops at
   both ends carry more cuts, so both ends of each rail are fed alike.

Bias bank in the array's bench
   signoff's analog configuration fails every row whose bench holds a cell
   without layout, and array_dc biases the array from the bias bank, which is
   not drawn. The array's configuration gives ngspice the bias bank's netlist
   through its [spice] include, so that the row is judged on the extracted
   array.

Dummies floating at slow_cold
   With vdd on the dummies and their reset closed, vo and vin of each dummy hung
   under a diode-connected PMOS with nothing else conducting. At slow_cold the
   operating point then needed ngspice's transient fallback, on the schematic
   array as well as the extracted one (about 30 s instead of 3 s, and 4 uV off
   the direct solution). The supply landings of the dummies now go to vss and
   their load device is on, so every node of theirs sits at 0 V and they still
   draw no current.

Poly has no resistance in the extraction
   The kit's Magic extraction gives poly and diffusion no sheet resistance, so a
   rail crossing made in poly shows only its contacts (30 ohm for two, where
   10 um of 0.2 um poly is about 350 ohm at the 7 ohm per square that the kit
   gives salicided poly in rsil). Rails and straps stay in metal, and the planted layout fault is a
   missing strap, which the extraction does see.

Logic and co-simulation
-----------------------

Reset switches open at the operating point
   d_cosim starts every output at 0, so at the transient's operating point all
   reset switches were open and the cells started far from their levels. The
   wrapper now carries rst inverted and the pin inverters restore it, so every
   reset switch is closed from the first time point.

Icarus and enum ternaries
   Icarus refused a conditional expression between enum values without a
   cast, so those assignments in conv_ctrl are written as if and else.

Wide ports through the Icarus shim
   The Icarus shim of d_cosim garbled a port wider than 32 bits, so the
   wrapper splits its outputs into three vectors of at most 32 bits.

Co-simulation CPU
   Any XSPICE device makes ngspice cut trtol to 1 for the whole circuit. With
   set xtrtol=7 the logic with its pin cells costs about 16 s of CPU a
   simulated microsecond instead of 28 s, and the pin drivers are single
   inverters rather than buffers, which halves their devices.

Unpacked structs in Icarus
   Icarus 13 has no unpacked structs, and a struct holding reals is one, so
   the model's block figures and a conversion's result are small classes in
   column_model_pkg. A variable named cell was refused too, since cell is a
   configuration keyword.

Flow over its CPU line
   The first run of the sg13g2_stdcell flow took 10.5 CPU-minutes, 206 s of
   it in global routing (mostly pin access) and 358 s in detailed routing,
   because the platform's tracks miss the cells' 0.48 um site and 3.78 um
   row. Tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, with a
   global layer adjustment of 0.3, bring the whole flow to about 3.5
   CPU-minutes.

Clock root over the fanout limit
   With CTS_BUF_DISTANCE at 100 the clock root drove 16 leaf buffers against
   the Liberty fanout limit of 8. At 50 the tree is deeper and every clock
   buffer drives at most 4, with no slew, capacitance or fanout violation at
   either corner.

Hold on the input ports
   After the clock tree, 22 endpoints missed hold, because an input without a
   minimum delay arrives ahead of the propagated clock. Timing is now repaired
   after the tree with the SDC read again (SKIP_CTS_REPAIR_TIMING and a
   post-CTS script) and a hold margin of 0.1 ns, which added 13 hold buffers.

Bench times in the wrong unit
   ctrl_bench's failure messages printed times in picoseconds labelled ns.
   The bench sets its time format to ns.

Benches and measurement code
----------------------------

A planted fault that broke its bench was not caught
   The model's circuit fault was first a bias-bank slip (four units in the
   reference diode instead of five). It moved the step to 5.35 mV at
   fast_hot, but at slow_cold it took a cascode under its 30 mV budget, the
   ramp bench's own check refused the run, and the sign-off counts a row
   without a value as an error, not as a catch. The fault is now the ramp
   sink drawn with three units and three cascodes instead of two, which keeps
   every margin and takes the step to 5.82, 5.30 and 6.45 mV.

A latency shift hidden by the residue
   The first test of the model's two forms compared only residues and flags.
   A cycle form one period late went unnoticed except where a count
   saturated, because a latency common to both counts cancels in the
   residue. The test now also checks the length of each count on pre_n
   (N + 2 cycles, or 512 when the timer ends it). A copy with the latency
   raised by one period fails 982 of its 1000 pairs.

Icarus and unknown concatenations
   Icarus 13 returned $isunknown = 1 for an 11-bit concatenation of known
   signals, while 10- and 12-bit ones read correctly, so every cycle was
   flagged. The model's test sums $isunknown of each signal. Icarus also read
   a part-select of a class property as unequal to an equal value, so the
   property is copied into an int first.

Plusargs that are not numbers
   $value$plusargs with %f takes a word that is not a number as 0 with only
   a warning. The agree model reads %s and checks $sscanf, and agree fails on
   any warning in the model's output.

$ROOT inside a replacement
   bench::body fills in $ROOT before it applies replacements, so a
   replacement that carried the sa_measure include left ngspice looking for
   an environment variable ROOT. Only the lines that change are replaced.

Bisection stalled on the column's kickback
   The keystats bisection first closed its brackets on the level it asked
   for, but the column (100 kohm and 0.55 pF) still carried the kickback of
   earlier decisions, so the difference read was about 0.8 mV off and
   brackets stayed up to 1.5 mV wide. Each inp is now set from the column's
   present level plus the bracket's middle, and the bracket closes on the
   difference read just before the clock edge.

Bias bank at rest in the many-amplifier deck
   With 16 sense amplifiers at slow_cold the operating point failed, and the
   transient start that ngspice falls back on left the bias bank with no
   current (vcn at 0.114 V), where no amplifier decided. That was a real
   state of the bank, entered as K1 in the design review and fixed by a
   start-up circuit. The deck still starts the bank from the cells' deck
   levels and fails a run whose vcn has moved away.

Key-statistics bisection over its CPU line
   With eleven bisection steps the keystats bench took 4.8 to 5.2
   CPU-minutes a run away from typ on a loaded machine. The plain Newton
   start of the amplifier deck's operating point ran out all of its 1000
   iterations (about 10 s at fast_hot) before gmin stepping found the point
   in under 100, so the deck sets noopiter, which left every trip point the
   same to the printed digit. The bisection now takes six steps, and the
   typical header starts each amplifier from its trip point at the corner.
   A seeded bracket of 10 mV failed at fast_hot in both samples, because the
   trip points moved by up to 8.2 mV between the corners, and the fall-back
   to the full bisection cost more than the seeding saved, so the seeded
   bracket is 20 mV in four steps. The inputs are read 0.9 ns after they
   move, 1.8 time constants of the 500 ohm and 1 pF input, so each step
   closes a bracket a little less than halfway, and the last brackets are
   0.8 to 3.7 mV wide instead of 2.5 mV. A 500 ps maximum time step cut the
   deck from 42 to 33 s but moved trip points by up to 3 mV, and was not
   taken. The bench now takes 3.2 to 3.4 CPU-minutes a run.

Two extractions in one tree
   make keystats started while make column was extracting the array in the
   same checkout, and its own extraction was refused, so it stopped with
   "the array could not be extracted". Both targets extract through signoff
   into the same file, so they are run one after the other, as the README
   says.

A value kept in the operating point's plot
   The power-up bench first kept the operating point's sink current in a
   plain let, which lives in the op plot, so the transient's expression
   could not see it and its measure failed. The value is now kept in the
   const plot, made there before the first analysis, and read with
   $&const.

Model draws too slow
   A splitmix64 and Box-Muller generator written in SystemVerilog took 55 to
   72 s for 1000 instances of 256 bits, about 14 us a 64-bit word in
   Icarus. The model draws from $dist_normal with each stream's seed mixed
   once by splitmix64, since neighbouring $dist_normal seeds give nearly
   equal first draws. That brought it to 24 s.

Every block run twice at typical
   The sign-off header ends in a blank line that kit::typical_of drops, so
   the two headers compared unequal and every block ran twice at typical.
   The comparison now ignores comments and blank lines.

Typical figures taken for a corner
   The model's arguments were first read inside one dict with over the
   typical and corner figures, so a corner without sa_resolve figures would
   have taken typical's. A test with the sense figures removed caught it,
   and each argument is now read by name.


Levels printed with six digits
   ngspice's echo prints six significant digits, so the array offset computed
   from echoed levels read 0 instead of the microvolts it is. The array bench
   now prints its levels with print, which keeps ten digits.

Typical header without the project's options
   sign_kept first wrote its own typical header, without the simulator
   options of the sign-off configuration, and at typical the two runs differed.
   The typical header is now the sign-off header with only the kit sections,
   the temperature and the supplies moved, and at typical the two must give
   identical levels.

Column bench CPU
   The first column run took 10 minutes of CPU. About 250 PSP devices cost
   about 2 ms an iteration, and the clocked sense amplifier needs about 130
   time points a cycle. reltol of 1e-3 in this bench halved the time and gave
   the residue of 1e-4 within 0.004 count on the first seed. reltol 1e-3 with a
   2 ns maximum step lost one count in the up count, so the step stays at
   0.2 ns. A sine clock through a kit buffer, longer clock edges and looser
   vntol or trtol saved under 10 % each and were not kept.

Column run timed out in CI
   The first CI run gave the column bench 8 minutes a run. With every core of
   the machine busy, a slow_cold run that takes 5.5 CPU-minutes alone did not
   finish in 8 minutes of wall time, and the conversion row could not be
   judged. The time-out is now 20 minutes; the bench's own CPU is unchanged and
   stays listed as over its 5-minute line.

Logic inside ngspice runs once a session
   The Icarus image behind d_cosim runs once in an ngspice process: an op
   followed by a tran, or two trans, left the logic dead in the second
   analysis. The column bench therefore chooses its pair in a DC run of its
   own and converts it in a second ngspice process.

Loop measurement tests
   A unity-gain search that also accepted a rising crossing passed the first
   tests. A band-pass loop that rises through 0 dB at 10 kHz and falls through
   it near 1 GHz now catches it.

array_offset passed an array of dead cells
   With the gate of the cell's PMOS tied to vdd, every cell of the schematic
   array sat at ground, every pair difference was zero, and pair_offset_mv = 0
   passed. The array bench now checks every level against the window that a
   working cell can reach at the corner's own supply, from the ramp sink's
   floor up to where the NMOS switches stop conducting, and prints no figure
   otherwise. A planted netlist with that fault is kept among the test cases.

sign_kept judged no pair at all
   The same dead cell gave pairs_checked = 0 and flipped_pairs = 0 at
   slow_cold, which passed. sign_kept now applies the same window, and fails a
   sample that checks fewer than 3 pairs of 12 mV or more.

make column simulated with its own options
   make column wrote its kit header without the sign-off's simulator options,
   so its residues were not the signed-off ones. The header now carries the
   [spice] options read from the sign-off configuration.

TEMP on make's command line reached iverilog
   make exports command-line variables to every recipe, and iverilog took
   TEMP=-40 for its temporary folder, so the specification's own make column
   command failed on a clean build. The column's arguments are unexported and
   reach the script through variables of their own, never through a shell.
   The same rework checks every argument, the kit and ngspice before anything
   is built, gives every run a folder of its own (a second run used to delete
   the first one's folder), and reports a failed ngspice run in one line.

Column bench over its CPU line (open)
   The column bench takes 4.6 CPU-minutes at typ and 5.5 at slow_cold, and
   more than 80 % of it is PSP evaluation, so only fewer time points help. A
   0.5 ns maximum step saved a third but moved the two counts of seed 1 at
   typ by -1 and +1, which changed the residue by 2. chgtol of 1e-13 saved
   21 % with the same residue and count error (within 0.002 count) at typ and
   slow_cold, but with IREF 1 % high the transient stopped at 0.84 us with
   'timestep too small' at node iref, so it was taken out again. The bench
   keeps its settings and stays over the line.

Counts of the column bench move with the time step
   At typ on seed 1 the last decision of the up count sits within 0.02 mV of
   the comparator's own offset, so a run with 0.1 ns steps, or with a looser
   chgtol, took one cycle longer in both counts than the bench's 0.2 ns. The
   shift is common to both counts and cancels in the residue, but N_A and N_B
   alone are not settled to one count.

A stalled transient kept the progress loop going
   When the transient aborted, resume did not move it on, and the loop that
   reports progress every half microsecond ran without end. The loop now
   stops when a report finds no progress, and bench::run fails on
   'timestep too small' as on an error line.

Command benches probed the schematic hierarchy
   With the drawn array in the column's configuration, sign_kept failed with
   an incomplete netlist, because the extracted array is flat and cell N's vo
   is the node xN_vo inside it, not xN.vo, and signoff rewrites probe names
   only in plain decks. The command benches now fit each deck to the netlist
   they run on (bench::for_netlist): the schematic array's include is dropped
   where the netlist brings its own column_array, and the cell probes are
   flattened where that array holds no pixel_cell.

Column bench on the array extracted with resistance
   With the array extracted with resistance the column bench had not finished
   after 20 minutes at typ, against about 6 minutes with capacitance only. The
   column's configuration therefore takes capacitance only, and the rails'
   resistance is judged in the array's own configuration.

Mismatch seeds draw other devices on the extracted array
   The kit draws mismatch per device in the order of the netlist, and the
   extracted array lists its devices in another order than the schematic one,
   so a seed gives other pair differences there (seed 1 gave pair 3 26.8 mV on
   the schematic array and 42.3 mV on the extracted one). Every figure of a
   seed names its netlist, and sign_kept compares a corner with typical on the
   same netlist, where the two headers still give identical levels.

.noise plots are numbered across analyses
   After the ac analysis in the ramp noise bench, the noise plots were named
   noise2 and noise3, so a fixed setplot noise1 found nothing. The deck now
   steps back from the integrated plot with setplot previous. A save list in
   the control block also left .noise without its vectors, and .noise refuses
   an input source without an ac value.
