trip_slope, attempt 2: tail biased from IREF and held nearer saturation
=======================================================================

Budget: d(trip point)/d(level read) at most 0.3 % at every corner.

What was changed
   The tail reference of two NMOS in triode was replaced by two cascoded bank
   units on vbn and vcn into a PMOS diode with a replica switch, copied 22
   times, and the pair was made 1u/0.2u to run nearer weak inversion. The tail
   current then no longer falls as the level rises (the first cut lost 15 % of
   it over 57 mV), which was taken to be the slope's cause.

The run
   ``signoff sim signoff/potresidue.toml sa_resolve --corner slow_cold
   --samples 40`` on the schematic netlists of this release, and ``--corner
   typ,slow_cold,fast_hot --samples 0``.

The figure
   Without mismatch the slope is -0.10 to -0.11 % at the three corners. Over
   the 40 seeds at slow_cold it spans -2.58 to +2.63 % with a sigma of 1.11 %,
   so the sigma did not fall. A 10 mV shift put on the gate of one latch PMOS
   (MLP) alone moves the slope by 1.5 to 1.9 % whatever the tail current,
   while 10 mV on the latch NMOS moves it by none, so the slope comes from the
   latch PMOS mismatch referred to the input through a gain that changes with
   the level, not from the tail.
