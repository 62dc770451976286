* bank_startup: the bias bank and the ramp sink from power-up

.include $ROOT/benches/lib/parts.spice

* Supply and reference come up together in 1 us, from 0 with every node at rest
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdd 10
vsink_meter vdd vdd_ramp 0
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank

* ramp held in precharge, so the sink's current is drawn from vdd_ramp
vpre pre_drive 0 0
rpre pre_drive pre_n 1k
xramp vdd_ramp 0 pre_n vbn vcn ramp ramp_gen

.control
set num_threads=1
save vcn vbn iref xbias.su i(vsink_meter) @n.xbias.xmsuk.nsg13_lv_nmos[ids]
let settled_na = 0

* operating point at full supply, from the source's dc value
op
let op_sink_na = 1e9 * i(vsink_meter)
let op_vcn_mv = 1000 * v(vcn)
let op_vbn_mv = 1000 * v(vbn)
let op_su_mv = 1000 * v(xbias.su)
let op_startup_pa = 1e12 * @n.xbias.xmsuk.nsg13_lv_nmos[ids]
print op_sink_na op_vcn_mv op_vbn_mv op_su_mv op_startup_pa

* The sink has settled once it stays within 2 % of its operating point
let const.settled_na = op_sink_na
tran 10n 200u uic
let sink = 1e9 * i(vsink_meter)
let sink_error = abs(sink - $&const.settled_na) / $&const.settled_na
meas tran sink_end find sink at=199u
meas tran vcn_end find v(vcn) at=199u
meas tran settle when sink_error=0.02 cross=last
let sink_na = sink_end
let vcn_mv = 1000 * vcn_end
let settle_us = 1e6 * settle
print sink_na vcn_mv settle_us
.endc
.end
