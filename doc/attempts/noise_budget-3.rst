noise_budget, attempt 3: a larger column capacitor for the cell's share
=======================================================================

Budget: the three .noise estimates together below 0.7 mV rms at every corner.

What was changed
   On top of attempt 1 (a 2u/0.2u input pair), the cap_cmim on the sense
   amplifier's column input went from 18.2 um square (0.5 pF) to 25.8 um
   square (1.0 pF), which narrows the band of the cell's noise on the column.

The run
   ``signoff sim signoff/potresidue.toml cell_noise --corner
   typ,slow_cold,fast_hot`` and ``signoff sim signoff/potresidue.toml
   amp_loop --corner typ,slow_cold,fast_hot``, on the extracted array and
   the schematic bank, ramp and sense amplifier, in a scratch copy.

The figure
   The cell's share fell from 483, 415 and 543 uV to 433, 374 and 484 uV.
   With the comparator of attempt 1 and the released ramp the three come to
   707, 625 and 786 uV, so typ and fast_hot still miss. The column's time
   constant rose from 107 to 192 ns, and ten of them (1.92 us) no longer fit
   before the ramp reaches the highest cell at typical (about 1.83 us after
   sel moves), which breaks the settling budget. The phase margin stayed at
   98.7 deg.

Why the budget is out of reach in this design
   At fast_hot the cell and the ramp alone take 654 of the 700 uV, so the
   comparator would have to fall from 593 to below 250 uV, about six times
   less power, with the input pair's gate charge already spoiling the 1 mV
   overdrive at four times the width. The cell's share is the amplifier's
   own noise in reset over the column's band, and the settling budget caps
   the column capacitor that would narrow it. Closing the budget needs a
   quieter cell amplifier and a redrawn array. The model carries the
   released estimates (792, 699 and 883 uV) into the key statistics.
