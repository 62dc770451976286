* ramp_noise: .noise estimate of the ramp sink, integrated on the ramp capacitor to the crossing
* The sink's noise current comes from .noise around the operating point, and
* scripts/noise_post.tcl integrates it over the fall to the cell level as an estimate.
.include $ROOT/benches/lib/parts.spice

vdd vdd 0 {vdd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank
xpr vp 0 photoreceptor

* one cell in reset gives the level that the ramp falls to
vrst rst_drive 0 {vddd}
rrst rst_drive rst 1k
vsel sel_drive 0 0
rsel sel_drive sel 1k
rcol_hold col 0 1g
xcell vdd 0 vp vbsf vbamp rst sel col pixel_cell

* precharge switch open, as while the ramp falls
vpre pre_drive 0 {vddd}
rpre pre_drive pre_n 1k
xramp vdd 0 pre_n vbn vcn ramp ramp_gen

* The ramp node is held at the cell level so that the sink's short-circuit noise
* current can be read. hsense copies that current onto a node of its own, which
* loads nothing, because .noise only reads voltages.
vhold ramp 0 dc 0.4 ac 1
hsense sense 0 vhold 1

.control
set num_threads=1
set wr_singlescale
* KLU gives wrong .noise results, so the sparse solver is named outright
option sparse
op
let level = v(xcell.vo)
alter vhold dc = $&level
op
let supply_mv = v(vdd) * 1000
let level_mv = v(ramp) * 1000
let sink_ua = -i(vhold) * 1e6
print supply_mv level_mv sink_ua

* capacitance of the ramp node from its admittance at 1 MHz
ac lin 1 1meg 1meg
let ramp_pf = abs(imag(i(vhold))) / (2 * pi * 1meg) * 1e12
print ramp_pf

* From 1 Hz, as for the cell. After noise the integrated plot is current, and the
* spectra are in the one before it.
noise v(sense) vhold dec 20 1 1g
setplot previous
wrdata ramp_noise.txt onoise_spectrum
.endc
.end
