sa_measure: the cell's own level alone, as a deck that sets only_level measures it
.param vdd=1.2 vddd=1.2
.param level=0.35 gain=0.9 sense=1 offset=7.3m slope=0
.param rise=1.6n fall=0.9n slow_band=0 slow_delay=6n
.param droop_high=5m droop_low=2m rsupply=120k
.param kick_ramp1=0.8m kick_ramp0=-0.5m kick_col1=-1.4m kick_col0=0.9m
.param cramp=1p ccol=0.5p ckick=10f

.include ../../benches/lib/parts.spice
.include sa_measure_comparator.sp
.control
set only_level
.endc
.include ../../benches/lib/sa_measure.spice
.end
