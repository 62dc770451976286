* sa_resolve measurement, shared by the bench and its tests in tests/cases

.control
set num_threads=1
save vdd vddcell clk dec inp col i(vsa)

* Three runs, with the cell at its own level and then 50 mV below and above it. Every trial takes two
* clock periods: a 50 mV decision of the sign opposite to the stored one at t0+1n, then the test
* decision at t0+11n. The first trial starts at 10 ns, after one idle clock period.
* The ramp input is a capacitor fed through a resistor from vlevel and three pulse sources in series.
* At each stop vlevel is set to the level wanted and the next pulse gets the height that brings inp
* there: vmove before the 50 mV decision, vback and then vtrim before the test decision.
* An exact 'stop when time =' was seen to be skipped now and then, so every stop is a 'time >' one
* and a run that misses one gives no figures. A failed meas keeps its last value, so every measure is
* preset to 1e9, and one that keeps it leaves the run without figures.

* state kept across runs, in the const plot, since every transient opens a new plot
let period = 20n
let lead = 10n
let edge = 50p
let move_at = 6.5n
let move_width = 3.8n
let back_at = 16.5n
let back_width = 2.2n
let trim_at = 19.3n
let trim_width = 1.2n
let shifts = vector(3)
let shifts[1] = -50m
let shifts[2] = 50m
let levels = vector(3)
let offsets = vector(3)
let supply = 0
let cell_supply = 0
let vhalf = 0
let run = 0
let trial = 0
let ntrials = 0
let tau = 100n
let valid = 1
let stored = 1
let presign = 1
let target = 0
let goal = 0
let inp_start = 0
let height = 0
let width = 0
let gain = 0
let t0 = 0
let tstop = 0
let lo = 0
let hi = 0
let lo_hit = 0
let hi_hit = 0
let x = 0
let x_up = 0
let x_down = 0
let decided = 0
let droop = 0
let up_ns = 0
let down_ns = 0
let kick_ramp = 0
let kick_col = 0
let level_sum = 0
let level_count = 0
let power = 0
let tail_margin = 1
let probed = 0

* bisection brackets and steps
* At the cell's level the trip point sets the 1 mV overdrive of the timed decisions, so its bracket
* ends 20 uV wide. At the shifted levels it only feeds trip_slope_pct, and a 94 uV bracket keeps that
* within about 0.1%, since the two levels lie about 90 mV apart.
* A deck that sets only_level measures the cell's own level alone, without the shifted runs.
let runs = 3
if $?only_level
  let runs = 1
end

let bracket_level = 40m
let steps_level = 12
let bracket_shift = 3m
let steps_shift = 6

while const.run < const.runs
  * XSPICE event nodes stay frozen in every transient after the first unless the circuit is reset.
  * A reset costs 0.2 s and drops the options and alters of this block, so they are set at every run.
  if const.run > 0
    reset
  end
  * Looser than the project's reltol and trtol, which halves the run time. At slow_cold without
  * mismatch the trip points agreed within 10 uV and resolve_ns within 1% with a run at reltol=1e-5,
  * trtol=2 and 20 ps steps.
  option trtol=7 reltol=5e-4
  if const.run > 0
    let tmp = const.cell_supply + const.shifts[const.run]
    alter vcell dc = $&tmp
  end
  alter @vmove[pulse] = [ 0 0 $&const.move_at $&const.edge $&const.edge $&const.move_width $&const.period ]
  alter @vback[pulse] = [ 0 0 $&const.back_at $&const.edge $&const.edge $&const.back_width $&const.period ]
  alter @vtrim[pulse] = [ 0 0 $&const.trim_at $&const.edge $&const.edge $&const.trim_width $&const.period ]

  if const.run = 0
    let const.lo = -const.bracket_level
    let const.hi = const.bracket_level
    let const.ntrials = const.steps_level + 2
  else
    let const.lo = const.offsets[0] - const.bracket_shift
    let const.hi = const.offsets[0] + const.bracket_shift
    let const.ntrials = const.steps_shift
  end
  let const.lo_hit = 0
  let const.hi_hit = 0
  let const.level_sum = 0
  let const.level_count = 0
  let const.trial = 0
  let const.tstop = const.lead - 3.7n
  delete all
  stop when time > $&const.tstop
  * The 50 ps maximum step sets the decision time. At 200 ps resolve_ns came out 4 to 7% short.
  * The shifted runs time nothing, and 100 ps moves their trip points by under 1 uV.
  if const.run = 0
    tran 50p 500n
  else
    tran 100p 500n
  end
  let tmp = time[length(time)-1] - const.tstop
  if (tmp < 0) | (tmp > 0.15n)
    let const.valid = 0
  end
  let tmp = v(vdd)[length(v(vdd))-1]
  let const.supply = tmp
  let const.vhalf = tmp/2
  if const.run = 0
    let tmp = v(vddcell)[length(v(vddcell))-1]
    let const.cell_supply = tmp
  end

  while const.trial < const.ntrials
    let const.t0 = const.lead + const.trial*const.period

    * target and the sign of the decision before it
    if (const.run = 0) & (const.trial = const.ntrials - 2)
      let const.target = (const.lo + const.hi)/2 + 1m
      let const.presign = -1
    else
      if (const.run = 0) & (const.trial = const.ntrials - 1)
        let const.target = (const.lo + const.hi)/2 - 1m
        let const.presign = 1
      else
        let const.target = (const.lo + const.hi)/2
        let const.presign = 1 - 2*const.stored
      end
    end

    * vmove: to 50 mV on the other side, for the decision at t0+1n
    let tmp = v(inp)[length(v(inp))-1]
    let const.inp_start = tmp
    let tmp = v(col)[length(v(col))-1]
    let const.goal = tmp + const.target + 50m*const.presign
    let const.width = const.move_width + const.edge
    let const.gain = 1/(1 - exp(-const.width/const.tau)) - 1
    let const.height = (const.goal - const.inp_start)*const.gain
    alter vlevel dc = $&const.goal
    alter @vmove[pulse] = [ 0 $&const.height $&const.move_at $&const.edge $&const.edge $&const.move_width $&const.period ]
    delete all
    let const.tstop = const.t0 + 6.3n
    stop when time > $&const.tstop
    resume
    let tmp = time[length(time)-1] - const.tstop
    if (tmp < 0) | (tmp > 0.15n)
      let const.valid = 0
    end

    * The move just made calibrates the drive's time constant.
    let tmp = const.t0 + 0.9n
    let vafter = 1e9
    meas tran vafter find v(inp) at=$&tmp
    if (vafter > 1e8)
      let const.valid = 0
    end
    let tmp = vafter - const.inp_start
    let tmp2 = const.goal + const.height - const.inp_start
    if (abs(tmp) > 2m) & (abs(tmp2) > abs(tmp))
      let const.tau = -const.width/ln(1 - tmp/tmp2)
    end

    * dec held after the previous test, if it was a timed one
    * A bisection step a few microvolts from the trip point may still be deciding when clk falls,
    * so its hold is not counted.
    if (const.run = 0) & (const.trial = const.ntrials - 1)
      let tmp = const.t0 - 3.8n
      let tmp2 = const.t0 + 0.9n
      let holdmin = 1e9
      let holdmax = 1e9
      meas tran holdmin min v(dec) from=$&tmp to=$&tmp2
      meas tran holdmax max v(dec) from=$&tmp to=$&tmp2
      if (holdmin > 1e8) | (holdmax > 1e8)
        let const.valid = 0
      end
      if const.stored
        let tmp = const.supply - holdmin
      else
        let tmp = holdmax
      end
      if tmp > const.droop
        let const.droop = tmp
      end
    end

    * vback: to the test level
    let tmp = v(inp)[length(v(inp))-1]
    let const.inp_start = tmp
    let tmp = v(col)[length(v(col))-1]
    let const.goal = tmp + const.target
    let const.width = const.back_width + const.edge
    let const.gain = 1/(1 - exp(-const.width/const.tau)) - 1
    let const.height = (const.goal - const.inp_start)*const.gain
    alter vlevel dc = $&const.goal
    alter @vback[pulse] = [ 0 $&const.height $&const.back_at $&const.edge $&const.edge $&const.back_width $&const.period ]
    delete all
    let const.tstop = const.t0 + 9.1n
    stop when time > $&const.tstop
    resume
    let tmp = time[length(time)-1] - const.tstop
    if (tmp < 0) | (tmp > 0.15n)
      let const.valid = 0
    end

    let tmp = const.t0 + 9.0n
    let vafter = 1e9
    meas tran vafter find v(inp) at=$&tmp
    if (vafter > 1e8)
      let const.valid = 0
    end
    let tmp = vafter - const.inp_start
    let tmp2 = const.goal + const.height - const.inp_start
    if (abs(tmp) > 2m) & (abs(tmp2) > abs(tmp))
      let const.tau = -const.width/ln(1 - tmp/tmp2)
    end

    * vtrim: the last correction before the test edge
    * The column still settles from the last decision's kickback, so its level at the edge is
    * extrapolated from the last nanosecond.
    let tmp = v(inp)[length(v(inp))-1]
    let const.inp_start = tmp
    let tmp = const.t0 + 8.1n
    let cearly = 1e9
    meas tran cearly find v(col) at=$&tmp
    if (cearly > 1e8)
      let const.valid = 0
    end
    let tmp = v(col)[length(v(col))-1]
    let const.goal = tmp + (tmp - cearly)*1.8 + const.target
    let const.width = const.trim_width + const.edge
    let const.gain = 1/(1 - exp(-const.width/const.tau)) - 1
    let const.height = (const.goal - const.inp_start)*const.gain
    alter vlevel dc = $&const.goal
    alter @vtrim[pulse] = [ 0 $&const.height $&const.trim_at $&const.edge $&const.edge $&const.trim_width $&const.period ]

    * The tail source is probed 0.8 ns into each timed decision, where the deck names it.
    let const.probed = 0
    if $?tail_device
      if (const.run = 0) & (const.trial >= const.ntrials - 2)
        delete all
        let const.tstop = const.t0 + 11.8n
        stop when time > $&const.tstop
        resume
        let tmp = time[length(time)-1] - const.tstop
        if (tmp < 0) | (tmp > 0.15n)
          let const.valid = 0
        end
        * A device that is not there leaves tmp at its preset, and the run without figures.
        let tmp = -1e9
        let tmp = @{$tail_device}[vds] - @{$tail_device}[vdss]
        if tmp < -1e8
          echo "no tail device $tail_device"
          let const.valid = 0
        end
        if tmp < const.tail_margin
          let const.tail_margin = tmp
        end
        let const.probed = 1
      end
    end

    delete all
    let const.tstop = const.t0 + 16.3n
    stop when time > $&const.tstop
    resume
    let tmp = time[length(time)-1] - const.tstop
    if (tmp < 0) | (tmp > 0.15n)
      let const.valid = 0
    end

    * read the test decision and the input just before its clock edge
    let tmp = const.t0 + 10.9n
    let vtest = 1e9
    let ctest = 1e9
    meas tran vtest find v(inp) at=$&tmp
    meas tran ctest find v(col) at=$&tmp
    if (vtest > 1e8) | (ctest > 1e8)
      let const.valid = 0
    end
    let tmp = vtest - ctest
    let const.x = tmp
    let tmp = ctest
    let const.level_sum = const.level_sum + tmp
    let const.level_count = const.level_count + 1
    let tmp = v(dec)[length(v(dec))-1]
    let const.decided = tmp gt const.vhalf
    let const.stored = const.decided

    * dec held after the pre-decision
    let tmp = const.t0 + 6.2n
    let tmp2 = const.t0 + 10.9n
    let holdmin = 1e9
    let holdmax = 1e9
    meas tran holdmin min v(dec) from=$&tmp to=$&tmp2
    meas tran holdmax max v(dec) from=$&tmp to=$&tmp2
    if (holdmin > 1e8) | (holdmax > 1e8)
      let const.valid = 0
    end
    if const.presign > 0
      let tmp = const.supply - holdmin
    else
      let tmp = holdmax
    end
    if tmp > const.droop
      let const.droop = tmp
    end

    * bisection, or the timed decisions 1 mV past the trip point
    if (const.run = 0) & (const.trial >= const.ntrials - 2)
      * A failed meas keeps the value of the last one, so both are preset to fail the run unless
      * dec crosses after this clk edge and before clk falls.
      let tedge = -1
      let tdec = -1
      let tmp = const.t0 + 10.5n
      meas tran tedge when v(clk)=$&const.vhalf rise=1 from=$&tmp
      meas tran tdec when v(dec)=$&const.vhalf cross=1 from=$&tmp
      let tmp = const.t0 + 15.9n
      if (tedge < 0) | (tdec <= tedge) | (tdec > tmp)
        echo "no decision 1 mV past the trip point before clk fell"
        let const.valid = 0
      end
      let tmp = const.t0 + 10.5n
      let kramp = 1e9
      let kcol = 1e9
      meas tran kramp find v(inp) when v(dec)=$&const.vhalf cross=1 from=$&tmp
      meas tran kcol find v(col) when v(dec)=$&const.vhalf cross=1 from=$&tmp
      if (kramp > 1e8) | (kcol > 1e8)
        let const.valid = 0
      end
      let tmp = kramp - vtest
      if abs(tmp) > abs(const.kick_ramp)
        let const.kick_ramp = tmp
      end
      let tmp = kcol - ctest
      if abs(tmp) > abs(const.kick_col)
        let const.kick_col = tmp
      end
      let tmp = tdec - tedge
      if const.presign < 0
        let const.up_ns = tmp*1e9
        let const.x_up = const.x
      else
        let const.down_ns = tmp*1e9
        let const.x_down = const.x
      end
      if $?tail_device
        if const.probed = 0
          let const.valid = 0
        end
      end
    else
      if const.decided
        if const.x < const.hi
          let const.hi = const.x
          let const.hi_hit = 1
        end
      else
        if const.x > const.lo
          let const.lo = const.x
          let const.lo_hit = 1
        end
      end
    end
    let const.trial = const.trial + 1
  end
  alter @vmove[pulse] = [ 0 0 $&const.move_at $&const.edge $&const.edge $&const.move_width $&const.period ]

  * hold after the last timed decision, and the supply current over the run
  if const.run = 0
    let tmp = const.t0 + 21.5n
    delete all
    stop when time > $&tmp
    resume
    let tmp = const.t0 + 16.2n
    let tmp2 = const.t0 + 20.9n
    let holdmin = 1e9
    let holdmax = 1e9
    meas tran holdmin min v(dec) from=$&tmp to=$&tmp2
    meas tran holdmax max v(dec) from=$&tmp to=$&tmp2
    if (holdmin > 1e8) | (holdmax > 1e8)
      let const.valid = 0
    end
    if const.stored
      let tmp = const.supply - holdmin
    else
      let tmp = holdmax
    end
    if tmp > const.droop
      let const.droop = tmp
    end
    let tmp = const.t0 + 21n
    let isupply = 1e9
    meas tran isupply avg i(vsa) from=1n to=$&tmp
    if (isupply > 1e8)
      let const.valid = 0
    end
    let const.power = -isupply*const.supply
  end

  let const.offsets[const.run] = (const.lo + const.hi)/2
  let const.levels[const.run] = const.level_sum/const.level_count
  if (const.lo_hit = 0) | (const.hi_hit = 0)
    let tmp = 1000*const.shifts[const.run]
    echo "bisection bracket never closed at a level shift of $&tmp mV"
    let const.valid = 0
  end
  destroy all
  let const.run = const.run + 1
end

let resolve_ns = up_ns
if down_ns > up_ns
  let resolve_ns = down_ns
end
let level_mv = 1000*levels[0]
let offset_mv = 1000*offsets[0]
let trip_mv = level_mv + offset_mv
if runs = 3
  let trip_lo_mv = 1000*(levels[1] + offsets[1])
  let trip_hi_mv = 1000*(levels[2] + offsets[2])
  let trip_slope_pct = 100*(offsets[2] - offsets[1])/(levels[2] - levels[1])
end
let dec_droop_mv = 1000*droop
let power_uw = 1e6*power
let kick_ramp_mv = 1000*kick_ramp
let kick_col_mv = 1000*kick_col

* Each timed decision must sit 1 mV past the trip point within 5%, or its time means nothing.
let up_od_mv = 1000*(x_up - offsets[0])
let down_od_mv = 1000*(x_down - offsets[0])
if (abs(up_od_mv - 1) > 0.05) | (abs(down_od_mv + 1) > 0.05)
  echo "a timed decision missed its 1 mV overdrive: up $&up_od_mv mV, down $&down_od_mv mV"
  let valid = 0
end

* a missed stop, a trip point outside its bracket, a timed decision that never came or missed its
* overdrive leaves the run without figures, so that it fails
if valid
  echo "resolve_ns = $&resolve_ns"
  echo "up_ns = $&up_ns"
  echo "down_ns = $&down_ns"
  echo "up_od_mv = $&up_od_mv"
  echo "down_od_mv = $&down_od_mv"
  echo "level_mv = $&level_mv"
  echo "trip_mv = $&trip_mv"
  echo "offset_mv = $&offset_mv"
  if runs = 3
    echo "trip_lo_mv = $&trip_lo_mv"
    echo "trip_hi_mv = $&trip_hi_mv"
    echo "trip_slope_pct = $&trip_slope_pct"
  end
  echo "kick_ramp_mv = $&kick_ramp_mv"
  echo "kick_col_mv = $&kick_col_mv"
  echo "dec_droop_mv = $&dec_droop_mv"
  echo "power_uw = $&power_uw"
  if $?tail_device
    let tail_margin_mv = 1000*tail_margin
    echo "tail_margin_mv = $&tail_margin_mv"
  end
end
.endc
