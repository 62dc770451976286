* Stand-ins for the keystats_sa deck, with known trip points

* bias lines from dividers, which the stand-in sense amplifier ignores
.subckt bias_bank vdd vss iref vbsf vbamp vbn vcn
riref iref vss 500k
rtop vdd vbn 1meg
rbottom vbn vss 200k
rcascode vdd vcn 1meg
rcascode_bottom vcn vss 500k
rvbsf vdd vbsf 1meg
rvbsf_bottom vbsf vss 400k
rvbamp vdd vbamp 1meg
rvbamp_bottom vbamp vss 450k
.ends bias_bank

* Decides inp - inm > offset at each rising clk edge and holds the decision on dec. A negative
* polarity inverts the decision, as a swapped input pair would.
.subckt sense_amp vdd vss clk inp inm dec vbn vcn offset=0 polarity=1
bdiff diff vss v = {polarity}*(v(inp) - v(inm) - {offset})
aclk [clk] [tick] clockadc
acompare [diff] [decided] zeroadc
alatch decided tick NULL NULL held NULL latch
adac [held] [dec] unitdac
.model clockadc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model zeroadc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model latch d_dff(clk_delay=1p rise_delay=100p fall_delay=100p)
.model unitdac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)
.ends sense_amp
