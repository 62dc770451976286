* ramp: step over the cells' range, its variation, and the saturation margins of the bias devices

.include $ROOT/benches/lib/parts.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank

* one cell in reset drives the column, so the range follows this corner's level
xvp vp 0 photoreceptor level={vdd-0.45}
xcell vdd 0 vp vbsf vbamp vddd vddd col pixel_cell

* Ramp loaded by the sense amplifier's input. Its clock is held low, which keeps this run
* near its 10 s budget (clocked, it takes 80 s). The kickback of a clocked amplifier is
* measured in sa_resolve, and the column bench fits the step of the clocked ramp.
xramp vdd 0 pre_n vbn vcn ramp ramp_gen
xsa vdd 0 0 ramp col dec vbn vcn sense_amp

* time base for sampling the ramp once a period
xclk clk 0 clock_source vhigh={vddd}

* pre_n released on the rising clock edge at 200 ns
vpre pre_in 0 pwl(0 0 200n 0 200.1n {vddd})
xpre pre_n pre_in vddd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
save v(ramp) v(col) v(clk)

* the run pauses at the bottom of the cells' range and ends 20 mV below it
let floor_level = 0
let end_level = 0
op
let const.floor_level = v(col) - 0.0625
let const.end_level = v(col) - 0.0825
stop when v(ramp) < $&const.floor_level
tran 1n 3u

* drain-source voltage and vdsat (PSP's vdss) of every cascode and cascoded unit, at the bottom of
* the cells' range, where the sink's cascode has the least room
echo "sink_cascode M2 $&@n.xramp.xm2.nsg13_lv_nmos[vds] $&@n.xramp.xm2.nsg13_lv_nmos[vdss]" > margins.txt
echo "sink_unit M3 $&@n.xramp.xm3.nsg13_lv_nmos[vds] $&@n.xramp.xm3.nsg13_lv_nmos[vdss]" >> margins.txt
echo "bank_cascode MRC $&@n.xbias.xmrc.nsg13_lv_nmos[vds] $&@n.xbias.xmrc.nsg13_lv_nmos[vdss]" >> margins.txt
echo "bank_cascode MOC $&@n.xbias.xmoc.nsg13_lv_nmos[vds] $&@n.xbias.xmoc.nsg13_lv_nmos[vdss]" >> margins.txt
echo "bank_unit MRB $&@n.xbias.xmrb.nsg13_lv_nmos[vds] $&@n.xbias.xmrb.nsg13_lv_nmos[vdss]" >> margins.txt
echo "bank_unit MOB $&@n.xbias.xmob.nsg13_lv_nmos[vds] $&@n.xbias.xmob.nsg13_lv_nmos[vdss]" >> margins.txt
echo "tail_ref_cascode MRNC $&@n.xsa.xmrnc.nsg13_lv_nmos[vds] $&@n.xsa.xmrnc.nsg13_lv_nmos[vdss]" >> margins.txt
echo "tail_ref_unit MRN $&@n.xsa.xmrn.nsg13_lv_nmos[vds] $&@n.xsa.xmrn.nsg13_lv_nmos[vdss]" >> margins.txt
let floor_mv = v(ramp)[length(v(ramp))-1] * 1000

delete all
stop when v(ramp) < $&const.end_level
resume
meas tran level find v(col) at=190n
meas tran start find v(ramp) at=199n
let level_mv = level * 1000
let start_mv = start * 1000
print level_mv start_mv floor_mv
wrdata ramp_wave.txt v(ramp) v(clk)
.endc
.end
