noise_budget, attempt 1: input pair of the sense amplifier twice as wide
=========================================================================

Budget: the .noise estimates of the comparator, the cell on the loaded column
and the ramp sink, integrated to the crossing, together below 0.7 mV rms at
every corner. The released design gives 792, 699 and 883 uV at typ, slow_cold
and fast_hot (comparator 516, 444 and 593 uV).

What was changed
   MINP and MINM of the sense amplifier went from 1u/0.2u to 2u/0.2u, with
   their junction areas, and the copy of the pair in the sa_noise bench with
   them. Nothing else moved.

The run
   ``signoff sim signoff/potresidue.toml sa_noise --corner
   typ,slow_cold,fast_hot`` and ``signoff sim signoff/potresidue.toml
   sa_resolve --corner slow_cold --samples 0`` on the schematic netlists of
   that change, in a scratch copy of the tree.

The figure
   Comparator 429, 363 and 501 uV. With the cell (483, 415, 543 uV) and the
   ramp (358, 345, 365 uV) as released, the three together are 738, 650 and
   824 uV, so typ and fast_hot still miss the budget. The decision time at
   slow_cold without mismatch was 2.63 ns, the trip-point slope -0.05 % and
   the tail margin 39 mV, so the wider pair costs no speed. It was not taken
   into the design, since on its own it does not close the budget and every
   sense-amplifier row, the crossings and the sweeps would need to be run
   again.
