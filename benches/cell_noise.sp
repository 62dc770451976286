* cell_noise: .noise estimate of one cell in reset driving the loaded column
* ngspice has no periodic noise analysis, so this is an estimate around the operating
* point with the sense amplifier idle, and its figure says so.
.include $ROOT/benches/lib/parts.spice
.include $ROOT/spice/column_array.spice
.include $ROOT/spice/column.spice

* vdd carries the input that .noise asks for; only the output noise is used
vdd vdd 0 dc {vdd} ac 1
xiref vdd iref iref_source
xpr vp 0 photoreceptor

* Cell 0 is read: its reset and select are closed. The other 15 cells sit in reset
* with their selects open, the ramp is precharged and the sense amplifier idles.
vhigh high 0 {vddd}
vlow low 0 0
vclk clk 0 0
rclk clk_in clk 50
vpre pre_drive 0 0
rpre pre_drive pre_n 1k
rrst high rst 1k
rsel0 high sel0 1k
rsel low sel 1k

xcolumn vdd 0 vp iref clk_in pre_n
+ rst rst rst rst rst rst rst rst rst rst rst rst rst rst rst rst
+ sel0 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ dec column

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is named outright
option sparse
op
let level_mv = v(xcolumn.col) * 1000
print level_mv

* From 1 Hz, because slow noise of the two cells of a pair does not cancel
noise v(xcolumn.col) vdd dec 20 1 10g
let cell_noise_estimate_uv = onoise_total * 1e6
print cell_noise_estimate_uv
.endc
.end
