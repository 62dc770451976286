* column: one pair converted end to end by the logic through the transistor column
.include $ROOT/benches/lib/parts.spice
.include $ROOT/spice/column_array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/conv_ctrl_io.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xiref vdd iref iref_source iref={1u*iref_scale}
xpr vp 0 photoreceptor
xclock clk 0 clock_source vhigh={vddd}

xcolumn vdd 0 vp iref clk pre_n
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ dec column

xcontrol vddd 0 clk rst_n start pair0 pair1 pair2 thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 dec
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ pre_n busy done res0 res1 res2 res3 res4 res5 res6 res7 res8 key_bit masked overflow
+ count_a0 count_a1 count_a2 count_a3 count_a4 count_a5 count_a6 count_a7 count_a8
+ count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8
+ conv_ctrl_io

* bench logic inputs: reset released at 23 ns, start taken at the rising edge of 40 ns
vrst_n rst_n 0 pwl(0 0 23n 0 23.1n {vddd})
vstart start 0 pwl(0 0 32n 0 32.1n {vddd} 42n {vddd} 42.1n 0)
vpair0 pair0 0 {pair0*vddd}
vpair1 pair1 0 {pair1*vddd}
vpair2 pair2 0 {pair2*vddd}
vthr0 thr0 0 0
vthr1 thr1 0 0
vthr2 thr2 0 0
vthr3 thr3 0 0
vthr4 thr4 0 0
vthr5 thr5 0 0
vthr6 thr6 0 0
vthr7 thr7 0 0

* reltol of 1e-3 in this bench gave the residue of 1e-4 within 0.004 count on the
* first seed at typical, in half the CPU time. A longer maximum step with it did not
* (one count lost), so the step stays at 0.2 ns.
.option reltol=1e-3

.control
set num_threads=1
* Any XSPICE device cuts trtol to 1 for the whole circuit, which doubles the time points.
set xtrtol=7
set wr_singlescale
save clk dec pre_n done v(vdd) i(vdd) v(xcolumn.ramp) v(xcolumn.col)
+ res0 res1 res2 res3 res4 res5 res6 res7 res8 key_bit masked overflow
+ count_a0 count_a1 count_a2 count_a3 count_a4 count_a5 count_a6 count_a7 count_a8
+ count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8
+ v(xcolumn.xarray.x0.vo) v(xcolumn.xarray.x1.vo) v(xcolumn.xarray.x2.vo) v(xcolumn.xarray.x3.vo) v(xcolumn.xarray.x4.vo) v(xcolumn.xarray.x5.vo) v(xcolumn.xarray.x6.vo) v(xcolumn.xarray.x7.vo) v(xcolumn.xarray.x8.vo) v(xcolumn.xarray.x9.vo) v(xcolumn.xarray.x10.vo) v(xcolumn.xarray.x11.vo) v(xcolumn.xarray.x12.vo) v(xcolumn.xarray.x13.vo) v(xcolumn.xarray.x14.vo) v(xcolumn.xarray.x15.vo)

* One analysis only, since the Icarus image runs once in an ngspice session. The run
* pauses every half microsecond to report its progress, and when done rises it goes
* on for 5 ns, so the result pins are read settled. A stop condition fires again at
* every later time point, so each is deleted before the run resumes. An aborted
* transient does not move on when resumed, so a report that finds no progress ends
* the loop, and the bench then fails for want of a whole conversion.
let next_report = 500n
stop when v(done) > 0.6
stop when time > 500n
tran 0.2n 12u
let reached = time[length(time) - 1]
let finished = v(done)[length(time) - 1]
let before = 0
while finished < 0.6
  if reached >= 12u
    break
  end
  if reached <= before
    break
  end
  echo "progress: $&reached"
  let before = reached
  let next_report = next_report + 500n
  delete all
  stop when v(done) > 0.6
  stop when time > $&next_report
  resume
  let reached = time[length(time) - 1]
  let finished = v(done)[length(time) - 1]
end
let done_at = time[length(time) - 1]
let end_at = done_at + 5n
delete all
stop when time > $&end_at
resume

* levels at the operating point, where every cell is in reset with its select open
let level0_mv = v(xcolumn.xarray.x0.vo)[0] * 1000
let level1_mv = v(xcolumn.xarray.x1.vo)[0] * 1000
let level2_mv = v(xcolumn.xarray.x2.vo)[0] * 1000
let level3_mv = v(xcolumn.xarray.x3.vo)[0] * 1000
let level4_mv = v(xcolumn.xarray.x4.vo)[0] * 1000
let level5_mv = v(xcolumn.xarray.x5.vo)[0] * 1000
let level6_mv = v(xcolumn.xarray.x6.vo)[0] * 1000
let level7_mv = v(xcolumn.xarray.x7.vo)[0] * 1000
let level8_mv = v(xcolumn.xarray.x8.vo)[0] * 1000
let level9_mv = v(xcolumn.xarray.x9.vo)[0] * 1000
let level10_mv = v(xcolumn.xarray.x10.vo)[0] * 1000
let level11_mv = v(xcolumn.xarray.x11.vo)[0] * 1000
let level12_mv = v(xcolumn.xarray.x12.vo)[0] * 1000
let level13_mv = v(xcolumn.xarray.x13.vo)[0] * 1000
let level14_mv = v(xcolumn.xarray.x14.vo)[0] * 1000
let level15_mv = v(xcolumn.xarray.x15.vo)[0] * 1000
print level0_mv level1_mv level2_mv level3_mv level4_mv level5_mv level6_mv level7_mv level8_mv level9_mv level10_mv level11_mv level12_mv level13_mv level14_mv level15_mv > column_values.txt

* result pins, 5 ns after done
let last = length(time) - 1
foreach pin res0 res1 res2 res3 res4 res5 res6 res7 res8 key_bit masked overflow count_a0 count_a1 count_a2 count_a3 count_a4 count_a5 count_a6 count_a7 count_a8 count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8
  let pin_v = v($pin)
  let pin_end = pin_v[last]
  echo "$pin = $&pin_end" >> column_values.txt
end

* analog power from the release of the first precharge to done
meas tran start_at when v(pre_n)=0.6 rise=1
meas tran supply avg i(vdd) from=start_at to=done_at
let supply_v = v(vdd)[0]
let analog_uw = -supply * supply_v * 1e6
print analog_uw
echo "done_at = $&done_at" >> column_values.txt

wrdata column_wave.txt v(clk) v(xcolumn.ramp) v(dec) v(pre_n) v(xcolumn.col)
.endc
.end
