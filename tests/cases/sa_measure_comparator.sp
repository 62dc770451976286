* Behavioural sense amplifier and column for the sa_resolve measurement, with known answers

* supplies, named as in the bench
vdd vdd 0 {vdd}
vcell vddcell 0 {vdd}
vsa vsa 0 {vdd}
rsupply vsa 0 {rsupply}

* the column level follows the driving cell's supply
bcolumn columnset 0 v = {level} + {gain}*(v(vddcell) - {vdd})
rcolumn columnset col 10meg
ccolumn col 0 {ccol}

* ramp input driven as in the bench, from vlevel and three pulse sources through 100 kohm
vlevel drive0 0 0.4
vmove drive1 drive0 pulse(0 0 6.5n 50p 50p 3.8n 20n)
vback drive2 drive1 pulse(0 0 16.5n 50p 50p 2.2n 20n)
vtrim drive3 drive2 pulse(0 0 19.3n 50p 50p 1.2n 20n)
rdrive drive3 inp 100k
cramp inp 0 {cramp}

* The comparator is clocked from a 1 ps tick at the middle of each rising clk edge. An adc_bridge on
* clk itself switches at the first time point past the threshold, up to 40 ps late.
xclk clk 0 clock_source vhigh={vdd} delay=1n
vtick tick 0 pulse(0 1 1.0495n 1p 1p 4.9n 10n)

* comparator, high when inp - col exceeds an offset that moves with the level by the slope
bdiff diff 0 v = {sense}*(v(inp) - v(col) - {offset} - {slope}*(v(col) - {level}))
bfar far 0 v = abs(v(diff)) >= {slow_band} ? 1 : -1
aclk [tick] [sample] tickadc
acompare [diff far] [compared isfar] zeroadc
.model tickadc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model zeroadc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* Every decision is taken at the clk edge. It reaches dec after rise or fall, or after the slow delay
* when the input was within slow_band of the trip point.
afast compared sample NULL NULL fastq NULL fastff
aslow compared sample NULL NULL slowq NULL slowff
anow compared sample NULL NULL nowq NULL nowff
anear isfar sample NULL NULL farq NULL nowff
.model fastff d_dff(clk_delay=1p rise_delay={rise} fall_delay={fall})
.model slowff d_dff(clk_delay=1p rise_delay={slow_delay} fall_delay={slow_delay})
.model nowff d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)
adac [fastq slowq nowq farq] [fast slow state farheld] unitdac
.model unitdac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bdec dec 0 v = {droop_low} + ({vdd} - {droop_high} - {droop_low})*(v(farheld)*v(fast) + (1 - v(farheld))*v(slow))

* kickback onto both inputs while clk is high, its size set by the decision being taken
vkick kickon 0 pulse(0 1 1.25n 20p 20p 4.5n 10n)
bkickramp kickramp 0 v = v(kickon)*({kick_ramp0} + ({kick_ramp1} - {kick_ramp0})*v(state))*({cramp} + {ckick})/{ckick}
ckickramp kickramp inp {ckick}
bkickcol kickcol 0 v = v(kickon)*({kick_col0} + ({kick_col1} - {kick_col0})*v(state))*({ccol} + {ckick})/{ckick}
ckickcol kickcol col {ckick}
