* column: the analog IP, array, bias bank, ramp and sense amplifier

.subckt column vdd vss vp iref clk pre_n
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ dec

xbias vdd vss iref vbsf vbamp vbn vcn bias_bank

xarray vdd vss vp vbsf vbamp
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ col column_array

xramp vdd vss pre_n vbn vcn ramp ramp_gen
xsa vdd vss clk ramp col dec vbn vcn sense_amp

* bias lines from the bank to the array and the ramp, about 150 um of metal2
xwire_vbsf vbsf vss cparasitic c=20f
xwire_vbamp vbamp vss cparasitic c=20f
xwire_vbn vbn vss cparasitic c=10f
xwire_vcn vcn vss cparasitic c=10f
* column line from the array to the sense amplifier, about 50 um
xwire_col col vss cparasitic c=8f

.ends column
