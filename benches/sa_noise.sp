* sa_noise: .noise estimate of the sense amplifier, input-referred and integrated over its decision band

.include $ROOT/benches/lib/parts.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
* clocked sense amplifier is estimated from .noise. The amplifier itself has no operating point that
* holds its integration phase: with clk high its latch settles and the input pair turns off. Its input
* pair decides the noise while it integrates on dp and dm, and the latch adds little once that signal
* is amplified, so this bench biases copies of the pair, the tail source and the tail reference, with the
* amplifier's own sizes and its bias from the bank, and holds the drains at a third of the supply, inside
* the swing that they make while the pair is saturated.

vdd vdd 0 {vdd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank

* the driving cell sets the input level
xphoto vp 0 photoreceptor
vswitch swon 0 {vdd}
xcell vdd 0 vp vbsf vbamp swon swon col pixel_cell

* tail reference and tail: two bank units into a PMOS diode with its replica switch, copied 22 times
xrefc vbias vcn nrc 0 sg13_lv_nmos w=4u l=4u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref nrc vbn 0 0 sg13_lv_nmos w=6u l=12u ng=1 m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdiode bias_mid vbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdsw vbias 0 bias_mid vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtail tail_src vbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=22 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtsw tail 0 tail_src vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=22 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input pair, both gates at the cell's level, drains held at a third of the supply
vinp inp 0 dc 0.4 ac 1
vinm inm 0 0.4
xinp dp inp tail vdd sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinm dm inm tail vdd sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vdp dp 0 {vdd/3}
vdm dm 0 {vdd/3}
* differential drain current read out as a voltage, 1 V per A
hout out 0 poly(2) vdp vdm 0 1 -1

.control
set num_threads=1
op
let level = v(col)
alter vinp dc = $&level
alter vinm dc = $&level
op
let pair_ua = i(vdp)*1e6
echo "pair_ua = $&pair_ua"
* The pair integrates for about 2 ns before the latch regenerates, which gives a noise bandwidth of
* 1/(2 x 2 ns) = 250 MHz. Noise below 100 kHz changes little between the two counts of a pair, about
* 5 us apart, and cancels with the offset.
noise v(out) vinp dec 40 100k 250meg
let noise_estimate_uv = 1e6*inoise_total
echo "noise_estimate_uv = $&noise_estimate_uv"
.endc
.end
