* array_dc: DC reset levels of the 16-cell column
.include $ROOT/benches/lib/parts.spice
.include $ROOT/spice/column_array.spice

vdd vdd 0 {vdd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank
xpr vp 0 photoreceptor

* every cell in reset with its select open, one driver for all rst and one for all sel
vrst rst_drive 0 {vddd}
rrst rst_drive rst 1k
vsel sel_drive 0 0
rsel sel_drive sel 1k

* With every select open the column has no DC path of its own, which can stall the
* operating point at a cold corner. 1 Gohm gives it one and loads no cell.
rcol_hold col 0 1g

xarray vdd 0 vp vbsf vbamp
+ rst rst rst rst rst rst rst rst rst rst rst rst rst rst rst rst
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ col column_array

.control
set num_threads=1
save v(vdd) v(xarray.x0.vo) v(xarray.x1.vo) v(xarray.x2.vo) v(xarray.x3.vo) v(xarray.x4.vo) v(xarray.x5.vo) v(xarray.x6.vo) v(xarray.x7.vo) v(xarray.x8.vo) v(xarray.x9.vo) v(xarray.x10.vo) v(xarray.x11.vo) v(xarray.x12.vo) v(xarray.x13.vo) v(xarray.x14.vo) v(xarray.x15.vo)
op

* supply and levels
let supply_mv = v(vdd)*1000
print supply_mv
let level0_mv = v(xarray.x0.vo)*1000
let level1_mv = v(xarray.x1.vo)*1000
let level2_mv = v(xarray.x2.vo)*1000
let level3_mv = v(xarray.x3.vo)*1000
let level4_mv = v(xarray.x4.vo)*1000
let level5_mv = v(xarray.x5.vo)*1000
let level6_mv = v(xarray.x6.vo)*1000
let level7_mv = v(xarray.x7.vo)*1000
let level8_mv = v(xarray.x8.vo)*1000
let level9_mv = v(xarray.x9.vo)*1000
let level10_mv = v(xarray.x10.vo)*1000
let level11_mv = v(xarray.x11.vo)*1000
let level12_mv = v(xarray.x12.vo)*1000
let level13_mv = v(xarray.x13.vo)*1000
let level14_mv = v(xarray.x14.vo)*1000
let level15_mv = v(xarray.x15.vo)*1000
print level0_mv level1_mv level2_mv level3_mv level4_mv level5_mv level6_mv level7_mv level8_mv level9_mv level10_mv level11_mv level12_mv level13_mv level14_mv level15_mv
.endc
.end
