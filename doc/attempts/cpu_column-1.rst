cpu_column, attempt 1: a longer maximum time step
=================================================

Budget: no single run over 5 CPU-minutes. The column bench took 4.6 CPU-minutes
at typ and 5.5 at slow_cold on the schematic array, and more than 80 % of that
is the evaluation of the PSP devices, so only fewer time points can help.

What was changed
   The transient's maximum step was raised from 0.2 ns to 0.5 ns, with the
   bench's reltol of 1e-3 and the sign-off's other options kept.

The run
   The column bench (benches/column.tcl) on mismatch seed 1 at typ under a
   sign-off header, on the schematic array, against the same run with the
   bench's own settings side by side.

The figure
   304 s of CPU against 432 to 447 s, but the counts moved from 192/204 to
   191/205, the residue from -12 to -14 and count_error from 0.124 to 1.88
   counts. Not kept. An earlier trial at 2 ns with reltol 1e-3 lost one count
   in the up count in the same way.
