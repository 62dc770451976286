cpu_column, attempt 2: a looser charge tolerance
================================================

Budget: no single run over 5 CPU-minutes (see attempt 1).

What was changed
   chgtol was set to 1e-13 in the column bench, with the 0.2 ns maximum step
   kept.

The run
   The column bench on mismatch seed 1 at typ and at slow_cold, and once at
   typ with IREF 1 % high (``--at iref_scale=1.01``), on the schematic array.

The figure
   At slow_cold 366 s of CPU against 463 s side by side (21 % less), with the
   same counts, the same residue and count_error within 0.002 count, and the
   same at typ. With IREF 1 % high the transient stopped at 0.84 us with
   'timestep too small' at node iref, so the bench could not serve the IREF
   sweep of design review R4. Taken out again.
