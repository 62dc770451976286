noise_budget, attempt 2: input pair of the sense amplifier four times as wide
==============================================================================

Budget: the three .noise estimates together below 0.7 mV rms at every corner.

What was changed
   MINP and MINM went from 1u/0.2u to 4u/0.2u, with their junction areas, in
   the amplifier and in the sa_noise bench's copy of the pair.

The run
   ``signoff sim signoff/potresidue.toml sa_noise --corner
   typ,slow_cold,fast_hot`` and ``signoff sim signoff/potresidue.toml
   sa_resolve --corner slow_cold --samples 0``, schematic, in a scratch copy.

The figure
   Comparator 366, 303 and 435 uV, which with the released cell and ramp
   gives 704, 619 and 786 uV. fast_hot still misses by 86 uV, and typ by
   4 uV. sa_resolve gave no figures: the larger pair's gate charge moved the
   ramp input during the timed decisions, which came out at 1.050 and
   -1.078 mV of overdrive against the measurement's 1 mV within 5 %. The
   decision time was therefore not measured.
