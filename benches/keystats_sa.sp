keystats_sa: trip points of many sense amplifiers by a parallel bisection

.include $ROOT/benches/lib/parts.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank
xclk clk 0 clock_source vhigh={vdd} delay=2n

* column level, set by the measurement to the cells' mean at this corner
vcolumn column_drive 0 0.4

* One block a sense amplifier, each its own mismatch draw: inp is the ramp's cap_cmim fed through
* 500 ohm, so a new level settles within the clk-low half, and inm is the column with the cell's
* output resistance of about 100 kohm and its wire.
@SENSE_AMPLIFIERS@

* The bias bank also has a state with no current (vcn near 0.1 V, iref above vdd), where no amplifier
* decides. With 16 amplifiers at slow_cold the operating point failed, and the transient start that
* ngspice falls back on landed there, nodesets or not. So the operating point holds vbn and vcn at the
* levels of the cells' deck, whose bank draws the same mismatch, and the transient releases them.
* The run fails below if vcn has moved away.
.ic v(vbn)=@VBN@ v(vcn)=@VCN@

.control
set num_threads=1
save vdd vcn column_drive clk @SAVED@

* Every step takes one clock period. Just before the rising edge the input difference of each
* amplifier is read, 4 ns after the falling edge its latched decision, and then every inp source is
* set to the column's present level plus the middle of its own bracket for the next edge. The bracket closes on the read
* difference rather than on the level asked for, so that settling and kickback left on either
* input cannot bias the trip point. An exact 'stop when time =' can be skipped, so every stop is a
* 'time >' one and a missed stop leaves the run without figures.
let count = @COUNT@
let steps = @STEPS@
let bracket = @BRACKET@
let period = 10n
let first_edge = 2n
let centre = vector(count)*0
@CENTRES@
let lo = centre - bracket
let hi = centre + bracket
let lo_hit = vector(count)*0
let hi_hit = vector(count)*0
let difference = vector(count)*0
let valid = 1
let level = 0
let supply = 0
let step = 0
let tstop = 0

* Looser tolerances than the project's, as in sa_resolve, since no decision is timed here. The 16
* latches at rest make the operating point slow to converge, hence the higher iteration limit.
* The plain Newton start is skipped because at fast_hot it ran out its 1000 iterations (10 s)
* before gmin stepping found the point in under 100, with the same trip points.
option trtol=7 reltol=5e-4
option itl1=1000
option noopiter
let tstop = first_edge - 0.1n
stop when time > $&tstop
tran 100p 10u 0 250p
let level = v(column_drive)[length(time)-1]
let supply = v(vdd)[length(time)-1]
let tmp = abs(v(vcn)[length(time)-1] - @VCN@)
if tmp > 5m
  let tmp = 1000*v(vcn)[length(time)-1]
  echo "bias bank: vcn at $&tmp mV, not at @VCN@ V"
  let valid = 0
end
while step < steps
  let tmp = time[length(time)-1] - tstop
  if (tmp < 0) | (tmp > 0.1n)
    echo "missed the stop at $&tstop s"
    let valid = 0
  end
  let index = 0
  while index < count
    let tmp = v(inp$&index)[length(time)-1] - v(col$&index)[length(time)-1]
    let difference[index] = tmp
    let index = index + 1
  end

  * the latched decision, with clk low
  let tstop = first_edge + step*period + 9n
  delete all
  stop when time > $&tstop
  resume
  let tmp = time[length(time)-1] - tstop
  if (tmp < 0) | (tmp > 0.1n)
    echo "missed the stop at $&tstop s"
    let valid = 0
  end
  let half = supply/2
  let index = 0
  while index < count
    if v(dec$&index)[length(time)-1] > half
      if difference[index] < hi[index]
        let hi[index] = difference[index]
      end
      let hi_hit[index] = 1
    else
      if difference[index] > lo[index]
        let lo[index] = difference[index]
      end
      let lo_hit[index] = 1
    end
    let tmp = v(col$&index)[length(time)-1] + (lo[index] + hi[index])/2
    alter vinp$&index dc = $&tmp
    let index = index + 1
  end

  let step = step + 1
  let tstop = first_edge + step*period - 0.1n
  delete all
  stop when time > $&tstop
  resume
end

* A bracket that never closed on both sides holds no trip point, so the run prints none.
let index = 0
while index < count
  if (lo_hit[index] = 0) | (hi_hit[index] = 0)
    echo "bracket of sense amplifier $&index never closed"
    let valid = 0
  end
  let index = index + 1
end
if valid = 0
  echo "keystats_sa: no trip points"
end
if valid
  let level_mv = 1000*level
  echo "column_level_mv = $&level_mv"
  let index = 0
  while index < count
    let tmp = 500*(lo[index] + hi[index])
    let width = 1e6*(hi[index] - lo[index])
    echo "trip $&index $&tmp $&width"
    let index = index + 1
  end
end
.endc
.end
