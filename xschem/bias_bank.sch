v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -870 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -840 0 0 {name=p3 lab=iref}
C {opin.sym} -500 -810 0 0 {name=p4 lab=vbsf}
C {opin.sym} -500 -780 0 0 {name=p5 lab=vbamp}
C {opin.sym} -500 -750 0 0 {name=p6 lab=vbn}
C {opin.sym} -500 -720 0 0 {name=p7 lab=vcn}
T {reference input, level-shifted cascoded diode} -300 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -900 0 0 {name=MRC l=4u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -180 -930 0 1 {name=l8 lab=iref}
C {lab_pin.sym} -220 -900 0 0 {name=l9 lab=vcn}
C {lab_pin.sym} -180 -870 0 1 {name=l10 lab=nref}
C {lab_pin.sym} -180 -900 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -780 0 0 {name=MRB l=12u w=6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -180 -810 0 1 {name=l12 lab=nref}
C {lab_pin.sym} -220 -780 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -180 -750 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -180 -780 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -900 0 0 {name=MRS l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -20 -930 0 1 {name=l16 lab=iref}
C {lab_pin.sym} -60 -900 0 0 {name=l17 lab=iref}
C {lab_pin.sym} -20 -870 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} -20 -900 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -780 0 0 {name=MRD l=12u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -20 -810 0 1 {name=l20 lab=vbn}
C {lab_pin.sym} -60 -780 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} -20 -750 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 -780 0 1 {name=l23 lab=vss}
T {Unit NMOS 6u/12u under 4u/4u carries 0.2 uA.
Every mirror uses whole units, because a width
ratio in weak inversion shows up as a current error.
MRS lifts iref one Vgs above vbn, so MRC stays
saturated. A plain cascoded diode cannot do that at
105 C, where vbn is only 0.1 V. MRD only carries
MRS's current, 4 to 12 nA, which keeps its own
drain voltage from moving the five units' share.} -300 -700 0 0 0.2 0.2 {}
T {mirror to the PMOS diode, 0.4 uA} 100 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=MOC l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 -930 0 1 {name=l24 lab=pg}
C {lab_pin.sym} 180 -900 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 220 -870 0 1 {name=l26 lab=nout}
C {lab_pin.sym} 220 -900 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -780 0 0 {name=MOB l=12u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 220 -810 0 1 {name=l28 lab=nout}
C {lab_pin.sym} 180 -780 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 220 -750 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 220 -780 0 1 {name=l31 lab=vss}
T {PMOS mirror, 0.1 uA a unit} 500 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1150 0 0 {name=MPD l=4u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -1180 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 580 -1150 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 620 -1120 0 1 {name=l34 lab=pg}
C {lab_pin.sym} 620 -1150 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -1150 0 0 {name=MPA l=4u w=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 760 -1180 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 720 -1150 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 760 -1120 0 1 {name=l38 lab=vbamp}
C {lab_pin.sym} 760 -1150 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1150 0 0 {name=MPS l=4u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 900 -1180 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 860 -1150 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 900 -1120 0 1 {name=l42 lab=vbsf}
C {lab_pin.sym} 900 -1150 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -1150 0 0 {name=MPC l=4u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1040 -1180 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1000 -1150 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 1040 -1120 0 1 {name=l46 lab=vcn}
C {lab_pin.sym} 1040 -1150 0 1 {name=l47 lab=vdd}
T {cell replicas} 700 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=MDA00 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 -930 0 1 {name=l48 lab=vbamp}
C {lab_pin.sym} 680 -900 0 0 {name=l49 lab=vbamp}
C {lab_pin.sym} 720 -870 0 1 {name=l50 lab=na01}
C {lab_pin.sym} 720 -900 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -780 0 0 {name=MDA01 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 -810 0 1 {name=l52 lab=na01}
C {lab_pin.sym} 680 -780 0 0 {name=l53 lab=vbamp}
C {lab_pin.sym} 720 -750 0 1 {name=l54 lab=na02}
C {lab_pin.sym} 720 -780 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -660 0 0 {name=MDA02 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 -690 0 1 {name=l56 lab=na02}
C {lab_pin.sym} 680 -660 0 0 {name=l57 lab=vbamp}
C {lab_pin.sym} 720 -630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 720 -660 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -900 0 0 {name=MDA10 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 -930 0 1 {name=l60 lab=vbamp}
C {lab_pin.sym} 820 -900 0 0 {name=l61 lab=vbamp}
C {lab_pin.sym} 860 -870 0 1 {name=l62 lab=na11}
C {lab_pin.sym} 860 -900 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -780 0 0 {name=MDA11 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 -810 0 1 {name=l64 lab=na11}
C {lab_pin.sym} 820 -780 0 0 {name=l65 lab=vbamp}
C {lab_pin.sym} 860 -750 0 1 {name=l66 lab=na12}
C {lab_pin.sym} 860 -780 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -660 0 0 {name=MDA12 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 -690 0 1 {name=l68 lab=na12}
C {lab_pin.sym} 820 -660 0 0 {name=l69 lab=vbamp}
C {lab_pin.sym} 860 -630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 860 -660 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -900 0 0 {name=MDA20 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1000 -930 0 1 {name=l72 lab=vbamp}
C {lab_pin.sym} 960 -900 0 0 {name=l73 lab=vbamp}
C {lab_pin.sym} 1000 -870 0 1 {name=l74 lab=na21}
C {lab_pin.sym} 1000 -900 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -780 0 0 {name=MDA21 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1000 -810 0 1 {name=l76 lab=na21}
C {lab_pin.sym} 960 -780 0 0 {name=l77 lab=vbamp}
C {lab_pin.sym} 1000 -750 0 1 {name=l78 lab=na22}
C {lab_pin.sym} 1000 -780 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -660 0 0 {name=MDA22 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1000 -690 0 1 {name=l80 lab=na22}
C {lab_pin.sym} 960 -660 0 0 {name=l81 lab=vbamp}
C {lab_pin.sym} 1000 -630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1000 -660 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -900 0 0 {name=MDS l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1140 -930 0 1 {name=l84 lab=vbsf}
C {lab_pin.sym} 1100 -900 0 0 {name=l85 lab=vbsf}
C {lab_pin.sym} 1140 -870 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1140 -900 0 1 {name=l87 lab=vss}
T {MDA: nine copies of the cell's load, three in series
by three in parallel, so W/L matches one load and its
threshold mismatch, common to the whole column, is a third.
MDS matches the follower bias device.} 660 -580 0 0 0.2 0.2 {}
T {cascode gate} 1520 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -900 0 0 {name=MDC l=9u w=0.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1836p ad=0.1836p ps=1.76u pd=1.76u}
C {lab_pin.sym} 1620 -930 0 1 {name=l88 lab=vcn}
C {lab_pin.sym} 1580 -900 0 0 {name=l89 lab=vcn}
C {lab_pin.sym} 1620 -870 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1620 -900 0 1 {name=l91 lab=vss}
T {0.54u/9u at 0.3 uA puts every unit bottom 30 to
60 mV above its vdsat at every corner and crossing.
It tracks the weakly inverted cascode better than a
narrower diode, whose vcn rises too fast with
temperature. The ramp sink's cascode keeps 30 mV
at the bottom of the cells' range at ff, 1.08 V,
105 C. At ss, sf and fs, 1.08 V, 105 C the range
ends below the 0.34 V that a cascoded sink needs.} 1520 -820 0 0 0.2 0.2 {}
T {wire loads to the array and the ramp, estimates} 100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 -450 0 0 {name=CPA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -480 0 1 {name=l92 lab=vbamp}
C {lab_pin.sym} 200 -420 0 1 {name=l93 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -450 0 0 {name=CPS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -480 0 1 {name=l94 lab=vbsf}
C {lab_pin.sym} 300 -420 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -450 0 0 {name=CPN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -480 0 1 {name=l96 lab=vbn}
C {lab_pin.sym} 400 -420 0 1 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -450 0 0 {name=CPC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -480 0 1 {name=l98 lab=vcn}
C {lab_pin.sym} 500 -420 0 1 {name=l99 lab=vss}
T {start-up} 1760 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1150 0 0 {name=MSUP l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 -1180 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1780 -1150 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1820 -1120 0 1 {name=l102 lab=su}
C {lab_pin.sym} 1820 -1150 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -900 0 0 {name=MSUS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 -930 0 1 {name=l104 lab=su}
C {lab_pin.sym} 1780 -900 0 0 {name=l105 lab=vcn}
C {lab_pin.sym} 1820 -870 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1820 -900 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -900 0 0 {name=MSUK l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1980 -930 0 1 {name=l108 lab=pg}
C {lab_pin.sym} 1940 -900 0 0 {name=l109 lab=su}
C {lab_pin.sym} 1980 -870 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1980 -900 0 1 {name=l111 lab=vss}
T {The cascode-gate loop (vcn, MOC, pg, MPC, MDC)
also rests with no current. While vcn is low, MSUS
is off, MSUP pulls su up and MSUK draws the PMOS
mirror on. Once vcn is up, MSUS holds su near vss
against the few nA of MSUP, and MSUK is off.} 1760 -820 0 0 0.2 0.2 {}
