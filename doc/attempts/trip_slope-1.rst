trip_slope, attempt 1: current-source tail behind the clocked switch
=====================================================================

Budget: d(trip point)/d(level read) at most 0.3 % at every corner.

What was changed
   The plain clocked switch of the StrongARM's tail was replaced by a current
   source behind the switch, so that the input pair's overdrive no longer
   moves one for one with the level read. The latch PMOS were tried larger
   and smaller around 2u/0.3u and the pair around 1u/0.13u.

The run
   ``signoff sim signoff/potresidue.toml sa_resolve --corner slow_cold
   --samples 40`` on the schematic netlists of that cut, and the same at the
   three corners without mismatch. The larger and smaller latch and pair
   devices were trial runs whose sample counts were not kept.

The figure
   Without mismatch the slope was within 0.04 % at every corner. With the
   amplifier's own mismatch it had a sigma of about 1 % over the 40 seeds at
   slow_cold, and 25 of the 40 lay outside 0.3 %. Larger latch or pair devices
   barely moved the sigma and cost decision time or kickback (a 4u/0.26u pair
   kicked the column by about 6 mV).
