sa_resolve: sense amplifier trip point and decision time at the level of one pixel cell

.include $ROOT/benches/lib/parts.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bias
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcell vddcell 0 {vdd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank
xphoto vp 0 photoreceptor

* driving cell in reset with select closed, on its own supply so that its level can be moved
vswitch swon 0 {vddd}
rrst swon rst 1k
rsel swon sel 1k
xcell vddcell 0 vp vbsf vbamp rst sel col pixel_cell
* column wire with the select junctions of the idle cells, estimate
xwire col 0 cparasitic c=50f

* ramp capacitor and wire as in ramp_gen, fed from vlevel and three pulse sources through 100 kohm
* The time constant of about 100 ns keeps the kickback on the capacitor through a decision, as the
* ramp's own sink does, and a pulse of a few volts still moves inp by 100 mV in a clk-low half.
* The measurement sets every level and pulse height.
vlevel drive0 0 0.4
vmove drive1 drive0 pulse(0 0 6.5n 50p 50p 3.8n 20n)
vback drive2 drive1 pulse(0 0 16.5n 50p 50p 2.2n 20n)
vtrim drive3 drive2 pulse(0 0 19.3n 50p 50p 1.2n 20n)
rdrive drive3 inp 100k
xcramp inp 0 cap_cmim w=25.7u l=25.7u m=1
xwramp inp 0 cparasitic c=15f

* clock, sense amplifier on its own supply, dec with its route and the logic's input buffer
xclk clk 0 clock_source vhigh={vdd} delay=1n
vsa vsa 0 {vdd}
xsa vsa 0 clk inp col dec vbn vcn sense_amp
xdec_wire dec 0 cparasitic c=10f
xnext decq dec vddd 0 sg13g2_buf_1

* tail source whose saturation margin the measurement reports
.control
set tail_device = n.xsa.xmcs.nsg13_lv_pmos
.endc

.include $ROOT/benches/lib/sa_measure.spice
.end
