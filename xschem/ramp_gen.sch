v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge switch: long L keeps its off leakage
under 0.5% of the sink at fast_hot, and 2 kohm
on 1 pF still settles 160 ns of precharge fully} 60 -300 0 0 0.2 0.2 {}
T {ramp capacitor: 25.7 x 25.7 um at 1.5 fF/um2 is 0.99 pF,
0.4 uA for 10 ns gives a 3.9 mV step at typ, which centres
the step between slow_cold (wcs) and fast_hot (bcs)} 260 -160 0 0 0.2 0.2 {}
T {cascode: two of the bank's 4u/4u units, weakly
inverted, so that it keeps 30 mV above its vdsat
down to the lowest cell at ff, 1.08 V, 105 C} 60 -60 0 0 0.2 0.2 {}
T {sink: two of the bank's 6u/12u units, 0.4 uA,
mirrored from the reference diode itself} 60 60 0 0 0.2 0.2 {}
T {wire to the sense amplifier, about 100 um} 260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -270 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=p2 lab=pre_n}
C {lab_pin.sym} 20 -210 0 1 {name=p3 lab=ramp}
C {lab_pin.sym} 20 -240 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -110 0 1 {name=p5 lab=ramp}
C {lab_pin.sym} -20 -80 0 0 {name=p6 lab=vcn}
C {lab_pin.sym} 20 -50 0 1 {name=p7 lab=sink}
C {lab_pin.sym} 20 -80 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=12u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 10 0 1 {name=p9 lab=sink}
C {lab_pin.sym} -20 40 0 0 {name=p10 lab=vbn}
C {lab_pin.sym} 20 70 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 -140 0 0 {name=C1 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=p13 lab=ramp}
C {lab_pin.sym} 220 -110 0 1 {name=p14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 -20 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=p15 lab=ramp}
C {lab_pin.sym} 220 10 0 1 {name=p16 lab=vss}
C {iopin.sym} -200 -260 0 1 {name=p17 lab=vdd}
C {iopin.sym} -200 -230 0 1 {name=p18 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p19 lab=pre_n}
C {ipin.sym} -200 -170 0 0 {name=p20 lab=vbn}
C {ipin.sym} -200 -140 0 0 {name=p21 lab=vcn}
C {opin.sym} -200 -110 0 0 {name=p22 lab=ramp}
