sa_measure: the column jumps 0.2 mV after the last trim, so the timed decisions miss their overdrive
.param vdd=1.2 vddd=1.2
.param level=0.35 gain=0.9 sense=1 offset=7.3m slope=0
.param rise=1.6n fall=0.9n slow_band=0 slow_delay=6n
.param droop_high=5m droop_low=2m rsupply=120k
.param kick_ramp1=0 kick_ramp0=0 kick_col1=0 kick_col0=0
.param cramp=1p ccol=0.5p ckick=10f

.include ../../benches/lib/parts.spice
.include sa_measure_comparator.sp

* 10.2 mV through 10 fF onto the 0.51 pF column, from t0+10.5n to t0+15n of every trial
vjump jump 0 pulse(0 10.2m 20.5n 20p 20p 4.5n 20n)
cjump jump col 10f

.include ../../benches/lib/sa_measure.spice
.end
