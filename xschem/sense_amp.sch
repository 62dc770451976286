v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -1070 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -1040 0 0 {name=p3 lab=clk}
C {ipin.sym} -900 -1010 0 0 {name=p4 lab=inp}
C {ipin.sym} -900 -980 0 0 {name=p5 lab=inm}
C {opin.sym} -900 -950 0 0 {name=p6 lab=dec}
C {ipin.sym} -900 -920 0 0 {name=p7 lab=vbn}
C {ipin.sym} -900 -890 0 0 {name=p8 lab=vcn}
T {clock buffer} -900 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -720 0 0 {name=MCK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -840 -750 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -880 -720 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -840 -690 0 1 {name=l11 lab=clk_inv}
C {lab_pin.sym} -840 -720 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -600 0 0 {name=MCK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -840 -630 0 1 {name=l13 lab=clk_inv}
C {lab_pin.sym} -880 -600 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -840 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -840 -600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -720 0 0 {name=MCK2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -700 -750 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -740 -720 0 0 {name=l18 lab=clk_inv}
C {lab_pin.sym} -700 -690 0 1 {name=l19 lab=clk_buf}
C {lab_pin.sym} -700 -720 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -600 0 0 {name=MCK2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -700 -630 0 1 {name=l21 lab=clk_buf}
C {lab_pin.sym} -740 -600 0 0 {name=l22 lab=clk_inv}
C {lab_pin.sym} -700 -570 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -700 -600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -720 0 0 {name=MCK3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -560 -750 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -600 -720 0 0 {name=l26 lab=clk_buf}
C {lab_pin.sym} -560 -690 0 1 {name=l27 lab=eval_n}
C {lab_pin.sym} -560 -720 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -600 0 0 {name=MCK3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -560 -630 0 1 {name=l29 lab=eval_n}
C {lab_pin.sym} -600 -600 0 0 {name=l30 lab=clk_buf}
C {lab_pin.sym} -560 -570 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -560 -600 0 1 {name=l32 lab=vss}
T {eval_n is low while clk is high.
It drives the tail switch and the four resets.} -900 -540 0 0 0.2 0.2 {}
T {tail reference} -900 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -340 0 0 {name=MRNC l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -840 -370 0 1 {name=l33 lab=vbias}
C {lab_pin.sym} -880 -340 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} -840 -310 0 1 {name=l35 lab=nrc}
C {lab_pin.sym} -840 -340 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -220 0 0 {name=MRN l=12u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -840 -250 0 1 {name=l37 lab=nrc}
C {lab_pin.sym} -880 -220 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} -840 -190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -840 -220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -340 0 0 {name=MBIAS l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -700 -370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -740 -340 0 0 {name=l42 lab=vbias}
C {lab_pin.sym} -700 -310 0 1 {name=l43 lab=bias_mid}
C {lab_pin.sym} -700 -340 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -220 0 0 {name=MBSW l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -700 -250 0 1 {name=l45 lab=bias_mid}
C {lab_pin.sym} -740 -220 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -700 -190 0 1 {name=l47 lab=vbias}
C {lab_pin.sym} -700 -220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -580 -280 0 0 {name=CBIAS model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -580 -310 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -580 -250 0 1 {name=l50 lab=vbias}
T {MRN and MRNC are two bank units on vbn and vcn,
0.4 uA. MBIAS and MBSW are one unit of the tail
source and of its switch, so the tail copies them
22 times (about 7 uA at slow_cold).
CBIAS holds vbias against the kick of the tail
source's drain at every clk edge.} -900 -150 0 0 0.2 0.2 {}
T {clocked tail and input pair} -300 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -720 0 0 {name=MCS l=0.5u w=2u ng=1 m=22 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -240 -750 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -280 -720 0 0 {name=l52 lab=vbias}
C {lab_pin.sym} -240 -690 0 1 {name=l53 lab=tail_src}
C {lab_pin.sym} -240 -720 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -600 0 0 {name=MSW l=0.13u w=0.15u ng=1 m=22 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -240 -630 0 1 {name=l55 lab=tail_src}
C {lab_pin.sym} -280 -600 0 0 {name=l56 lab=eval_n}
C {lab_pin.sym} -240 -570 0 1 {name=l57 lab=tail}
C {lab_pin.sym} -240 -600 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -460 0 0 {name=MINP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -300 -490 0 1 {name=l59 lab=tail}
C {lab_pin.sym} -340 -460 0 0 {name=l60 lab=inp}
C {lab_pin.sym} -300 -430 0 1 {name=l61 lab=dp}
C {lab_pin.sym} -300 -460 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -460 0 0 {name=MINM l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -160 -490 0 1 {name=l63 lab=tail}
C {lab_pin.sym} -200 -460 0 0 {name=l64 lab=inm}
C {lab_pin.sym} -160 -430 0 1 {name=l65 lab=dm}
C {lab_pin.sym} -160 -460 0 1 {name=l66 lab=vdd}
T {The tail source is weakly inverted, so its vdsat
is near its floor of about 4 kT/q. At slow_cold
it stays saturated at the nominal level and drops
below vdsat toward the highest cell. A switch unit
is the narrowest device, which keeps its drop at
2 mV and its kick on the tail small.
MINP and MINM run near weak inversion to save
headroom. 1 um keeps the kickback on the ramp
under 1 mV at fast_hot.} -300 -380 0 0 0.2 0.2 {}
T {latch} 100 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -720 0 0 {name=MLP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 -750 0 1 {name=l67 lab=dp}
C {lab_pin.sym} 120 -720 0 0 {name=l68 lab=outm}
C {lab_pin.sym} 160 -690 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 160 -720 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -720 0 0 {name=MLM l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 -750 0 1 {name=l71 lab=dm}
C {lab_pin.sym} 260 -720 0 0 {name=l72 lab=outp}
C {lab_pin.sym} 300 -690 0 1 {name=l73 lab=outm}
C {lab_pin.sym} 300 -720 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -600 0 0 {name=MLNP l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 160 -630 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 120 -600 0 0 {name=l76 lab=outm}
C {lab_pin.sym} 160 -570 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 160 -600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -600 0 0 {name=MLNM l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 -630 0 1 {name=l79 lab=outm}
C {lab_pin.sym} 260 -600 0 0 {name=l80 lab=outp}
C {lab_pin.sym} 300 -570 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 300 -600 0 1 {name=l82 lab=vss}
T {The mismatch of MLP and MLM sets most of the
trip-point slope, so they keep 2u/0.3u. The
NMOS pair is small to speed the outputs up.} 100 -540 0 0 0.2 0.2 {}
T {resets while clk is low} 100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -340 0 0 {name=MRDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 160 -370 0 1 {name=l83 lab=dp}
C {lab_pin.sym} 120 -340 0 0 {name=l84 lab=eval_n}
C {lab_pin.sym} 160 -310 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 160 -340 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -340 0 0 {name=MRDM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 300 -370 0 1 {name=l87 lab=dm}
C {lab_pin.sym} 260 -340 0 0 {name=l88 lab=eval_n}
C {lab_pin.sym} 300 -310 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 300 -340 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -340 0 0 {name=MROP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 440 -370 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 400 -340 0 0 {name=l92 lab=eval_n}
C {lab_pin.sym} 440 -310 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 440 -340 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -340 0 0 {name=MROM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 -370 0 1 {name=l95 lab=outm}
C {lab_pin.sym} 540 -340 0 0 {name=l96 lab=eval_n}
C {lab_pin.sym} 580 -310 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 580 -340 0 1 {name=l98 lab=vss}
T {Minimum width: their channel charge pulls
dp and dm below vss at release.} 100 -270 0 0 0.2 0.2 {}
T {output inverters} 700 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -720 0 0 {name=MSETP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 760 -750 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 720 -720 0 0 {name=l100 lab=outm}
C {lab_pin.sym} 760 -690 0 1 {name=l101 lab=set_n}
C {lab_pin.sym} 760 -720 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -600 0 0 {name=MSETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 760 -630 0 1 {name=l103 lab=set_n}
C {lab_pin.sym} 720 -600 0 0 {name=l104 lab=outm}
C {lab_pin.sym} 760 -570 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 760 -600 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -720 0 0 {name=MRSTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 900 -750 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 -720 0 0 {name=l108 lab=outp}
C {lab_pin.sym} 900 -690 0 1 {name=l109 lab=reset_n}
C {lab_pin.sym} 900 -720 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -600 0 0 {name=MRSTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 900 -630 0 1 {name=l111 lab=reset_n}
C {lab_pin.sym} 860 -600 0 0 {name=l112 lab=outp}
C {lab_pin.sym} 900 -570 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 900 -600 0 1 {name=l114 lab=vss}
T {Equal loads on outp and outm. Both inverter
outputs rest high, so the latch holds.} 700 -540 0 0 0.2 0.2 {}
T {NAND set-reset latch} 1100 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -720 0 0 {name=MSAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1160 -750 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1120 -720 0 0 {name=l116 lab=set_n}
C {lab_pin.sym} 1160 -690 0 1 {name=l117 lab=dec}
C {lab_pin.sym} 1160 -720 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -720 0 0 {name=MSBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1300 -750 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1260 -720 0 0 {name=l120 lab=dec_n}
C {lab_pin.sym} 1300 -690 0 1 {name=l121 lab=dec}
C {lab_pin.sym} 1300 -720 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -600 0 0 {name=MSAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1160 -630 0 1 {name=l123 lab=dec}
C {lab_pin.sym} 1120 -600 0 0 {name=l124 lab=set_n}
C {lab_pin.sym} 1160 -570 0 1 {name=l125 lab=set_mid}
C {lab_pin.sym} 1160 -600 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -480 0 0 {name=MSBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1160 -510 0 1 {name=l127 lab=set_mid}
C {lab_pin.sym} 1120 -480 0 0 {name=l128 lab=dec_n}
C {lab_pin.sym} 1160 -450 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1160 -480 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -720 0 0 {name=MRAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1460 -750 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1420 -720 0 0 {name=l132 lab=reset_n}
C {lab_pin.sym} 1460 -690 0 1 {name=l133 lab=dec_n}
C {lab_pin.sym} 1460 -720 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -720 0 0 {name=MRBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1600 -750 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1560 -720 0 0 {name=l136 lab=dec}
C {lab_pin.sym} 1600 -690 0 1 {name=l137 lab=dec_n}
C {lab_pin.sym} 1600 -720 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -600 0 0 {name=MRAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1460 -630 0 1 {name=l139 lab=dec_n}
C {lab_pin.sym} 1420 -600 0 0 {name=l140 lab=reset_n}
C {lab_pin.sym} 1460 -570 0 1 {name=l141 lab=reset_mid}
C {lab_pin.sym} 1460 -600 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -480 0 0 {name=MRBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1460 -510 0 1 {name=l143 lab=reset_mid}
C {lab_pin.sym} 1420 -480 0 0 {name=l144 lab=dec}
C {lab_pin.sym} 1460 -450 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1460 -480 0 1 {name=l146 lab=vss}
T {column input capacitor, wire to the logic} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 740 -340 0 0 {name=CINM model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -370 0 1 {name=l147 lab=inm}
C {lab_pin.sym} 740 -310 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -340 0 0 {name=CWDEC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -370 0 1 {name=l149 lab=dec}
C {lab_pin.sym} 900 -310 0 1 {name=l150 lab=vss}
T {0.5 pF holds the kickback on the
column below 2 mV.} 700 -270 0 0 0.2 0.2 {}
