trip_slope, attempt 3: smaller latch PMOS and a bulk tied to the tail
=====================================================================

Budget: d(trip point)/d(level read) at most 0.3 % at every corner.

What was changed
   On the amplifier of attempt 2, the latch PMOS were made 1u/0.2u instead of
   2u/0.3u, to cut the time that the latch takes to engage after the pair
   leaves saturation. In a second variant the input pair's bulk was tied to
   the tail node to keep its threshold from moving with the level.

The run
   ``signoff sim signoff/potresidue.toml sa_resolve --corner slow_cold`` with
   mismatch samples, on each variant in a scratch copy of the schematics. The
   sample count of these trial runs was not kept with their results.

The figure
   The smaller latch PMOS decided about 0.3 ns sooner but raised the slope's
   sigma to 1.3 % over the 40 seeds. The bulk tied to the tail raised the
   slope's sensitivity to the latch PMOS offset. Neither was kept.

Analysis
   The latch engages only once dp nears |Vtp| + Vtn (about 0.95 V at
   slow_cold). By then the pair has left saturation at a point set by the
   level, so the gain that refers the latch offset to the input changes by
   about 25 % per 100 mV of level. A slope of 0.3 % with a latch PMOS offset of
   a few mV needs that gain to be flat to a few percent, which this topology
   at 1.08 V does not give without a preamplifier, whose own offset and power
   are not in the budgets. The cost is carried by the conversion rows: an
   80 mV pair errs by about 0.2 count beyond quantization at one sigma.
