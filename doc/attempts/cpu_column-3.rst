cpu_column, attempt 3: a looser charge tolerance with a 0.3 ns step
===================================================================

Budget: no single run over 5 CPU-minutes (see attempt 1).

What was changed
   chgtol 1e-13 together with a 0.3 ns maximum step.

The run
   The column bench on mismatch seed 1 at typ, on the schematic array.

The figure
   The counts moved from 192/204 to 191/203. The residue stayed -12 and
   count_error read 0.125, but with both counts off by one the run is no longer
   the signed-off conversion, so it was not kept.

Analysis
   The column carries about 250 PSP devices (more on the drawn array, whose
   extraction adds its wiring capacitance), and the clocked sense amplifier
   needs about 130 time points a cycle for 500 cycles. Fewer points move the
   decision of the cycle where the ramp crosses a level, which is what the
   bench measures. On the drawn array extracted with capacitance the bench
   takes about 6.5 CPU-minutes at typ, and with resistance it did not finish
   in 20 minutes. The bench keeps its settings, its 20-minute time-out, and
   its place in signoff/pending.
