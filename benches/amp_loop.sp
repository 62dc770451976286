* amp_loop: loop gain of the cell amplifier, event mode and readout
.include $ROOT/benches/lib/parts.spice
.include $ROOT/spice/column_array.spice

vdd vdd 0 {vdd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank
xpr vp 0 photoreceptor

* cell 0 under test, its rst0 and sel0 follow the mode
.param readout=0
vrst0 rst0_drive 0 {readout*vddd}
rrst0 rst0_drive rst0 1k
vsel0 sel0_drive 0 {readout*vddd}
rsel0 sel0_drive sel0 1k
vrst rst_drive 0 {vddd}
rrst rst_drive rst 1k
vsel sel_drive 0 0
rsel sel_drive sel 1k

xarray vdd 0 vp vbsf vbamp
+ rst0 rst rst rst rst rst rst rst rst rst rst rst rst rst rst rst
+ sel0 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ col column_array

* The sense amplifier loads the column as in readout, with the ramp precharged on its other input.
* Its clock is held low, in reset: the input pair then carries the least gate charge, so the column
* sees its lightest load and the readout loop its least phase margin.
vpre pre_n 0 0
xramp vdd 0 pre_n vbn vcn ramp ramp_gen
vclk clk 0 0
xsa vdd 0 clk ramp col dec vbn vcn sense_amp
* 30 um run from the array to the amplifier
xsa_run col 0 cparasitic c=5f

* With every select open the column has no DC path, and the operating point fails
* at slow_cold and 1.32 V. 1 Gohm gives it one and is far above the cell's 170 kohm.
rcol_hold col 0 1g

* Loop-breaking parts. The inductor holds the reset level as the DC point of event
* mode, where vin has no DC path, and is open above 1 kHz. The current sources
* inject at vo, vin and col in turn and are open otherwise.
lhold xarray.x0.vo xarray.x0.vin 1e9
iinj_vo 0 xarray.x0.vo dc 0 ac 0
iinj_vin 0 xarray.x0.vin dc 0 ac 0
iinj_col 0 col dc 0 ac 0

* The amplifier's transconductance is the only non-reciprocal element between vo
* and vin (the reset switch has no drain-source voltage and is symmetric), so the
* two-port impedances taken with the loop closed give its return ratio exactly.
* The deck writes them per frequency, and scripts/loop_post.tcl does the arithmetic.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* In readout zoo zii - zio^2 is under 1% of either product, because the closed
* switch ties vin to vo, so wrdata writes every digit.
set numdgt=15
save xarray.x0.vo xarray.x0.vin col

* event mode: reset and select open
alterparam readout=0
reset
op
echo "vo_event_v = $&v(xarray.x0.vo)"
echo "vin_event_v = $&v(xarray.x0.vin)"
alter iinj_vo acmag=1
ac dec 20 1k 10g
alter iinj_vo acmag=0
alter iinj_vin acmag=1
ac dec 20 1k 10g
alter iinj_vin acmag=0
let zoo_re = real(ac1.v(xarray.x0.vo))
let zoo_im = imag(ac1.v(xarray.x0.vo))
let zio_re = real(ac1.v(xarray.x0.vin))
let zio_im = imag(ac1.v(xarray.x0.vin))
let zoi_re = real(ac2.v(xarray.x0.vo))
let zoi_im = imag(ac2.v(xarray.x0.vo))
let zii_re = real(ac2.v(xarray.x0.vin))
let zii_im = imag(ac2.v(xarray.x0.vin))
wrdata event.dat zoo_re zoo_im zio_re zio_im zoi_re zoi_im zii_re zii_im

* readout: reset and select closed on the loaded column
alterparam readout=1
reset
op
echo "vo_readout_v = $&v(xarray.x0.vo)"
echo "vin_readout_v = $&v(xarray.x0.vin)"
echo "col_readout_v = $&v(col)"
alter iinj_vo acmag=1
ac dec 20 1k 10g
alter iinj_vo acmag=0
alter iinj_vin acmag=1
ac dec 20 1k 10g
alter iinj_vin acmag=0
alter iinj_col acmag=1
ac dec 20 1k 10g
alter iinj_col acmag=0
let zoo_re = real(ac3.v(xarray.x0.vo))
let zoo_im = imag(ac3.v(xarray.x0.vo))
let zio_re = real(ac3.v(xarray.x0.vin))
let zio_im = imag(ac3.v(xarray.x0.vin))
let zoi_re = real(ac4.v(xarray.x0.vo))
let zoi_im = imag(ac4.v(xarray.x0.vo))
let zii_re = real(ac4.v(xarray.x0.vin))
let zii_im = imag(ac4.v(xarray.x0.vin))
let zcol_re = real(v(col))
let zcol_im = imag(v(col))
wrdata readout.dat zoo_re zoo_im zio_re zio_im zoi_re zoi_im zii_re zii_im zcol_re zcol_im
.endc
.end
