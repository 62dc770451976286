sa_measure: the tail margin of a kit PMOS held in saturation, against the model's own vds - vdss
.param vdd=1.2 vddd=1.2
.param level=0.35 gain=0.9 sense=1 offset=7.3m slope=0
.param rise=1.6n fall=0.9n slow_band=0 slow_delay=6n
.param droop_high=5m droop_low=2m rsupply=120k
.param kick_ramp1=0 kick_ramp0=0 kick_col1=0 kick_col0=0
.param cramp=1p ccol=0.5p ckick=10f

.include ../../benches/lib/parts.spice
.include sa_measure_comparator.sp

* typical models from the header that the test writes, and a tail source with 0.3 V across it
.include kit_header.sp
vtailg tailg 0 0.6
vtaild taild 0 0.9
xtail taild tailg vdd vdd sg13_lv_pmos w=2u l=0.5u

.control
set tail_device = n.xtail.nsg13_lv_pmos
.endc
.include ../../benches/lib/sa_measure.spice

.control
op
let model_margin_mv = 1000*@n.xtail.nsg13_lv_pmos[vsat]
echo "model_margin_mv = $&model_margin_mv"
.endc
.end
