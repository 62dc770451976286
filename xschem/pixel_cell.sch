v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=vp}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=vbsf}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=vbamp}
C {ipin.sym} -400 -530 0 0 {name=p6 lab=rst}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=sel}
C {iopin.sym} -400 -450 0 0 {name=p8 lab=col}
T {source follower} -400 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -650 0 0 {name=MSF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -180 -680 -180 -700 {lab=vdd}
C {lab_pin.sym} -180 -700 1 0 {name=l1 sig_type=std_logic lab=vdd}
N -180 -620 -180 -600 {lab=sf}
C {lab_pin.sym} -180 -600 3 0 {name=l2 sig_type=std_logic lab=sf}
N -220 -650 -240 -650 {lab=vp}
C {lab_pin.sym} -240 -650 0 0 {name=l3 sig_type=std_logic lab=vp}
N -180 -650 -160 -650 {lab=vss}
C {lab_pin.sym} -160 -650 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -500 0 0 {name=MSB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -180 -530 -180 -550 {lab=sf}
C {lab_pin.sym} -180 -550 1 0 {name=l5 sig_type=std_logic lab=sf}
N -180 -470 -180 -450 {lab=vss}
C {lab_pin.sym} -180 -450 3 0 {name=l6 sig_type=std_logic lab=vss}
N -220 -500 -240 -500 {lab=vbsf}
C {lab_pin.sym} -240 -500 0 0 {name=l7 sig_type=std_logic lab=vbsf}
N -180 -500 -160 -500 {lab=vss}
C {lab_pin.sym} -160 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5 uA from vbsf. The follower only sets
the bottom plate of C1, so small devices do.
With vp at 0.75 V, sf stays 0.3 V or more
above vss, over twice the vdsat of MSB.} -120 -560 0 0 0.2 0.2 {}
T {gain amplifier} 60 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -650 0 0 {name=C1 model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
N 100 -680 100 -700 {lab=vin}
C {lab_pin.sym} 100 -700 1 0 {name=l9 sig_type=std_logic lab=vin}
N 100 -620 100 -600 {lab=sf}
C {lab_pin.sym} 100 -600 3 0 {name=l10 sig_type=std_logic lab=sf}
C {sg13g2_pr/cap_cmim.sym} 200 -650 0 0 {name=C2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
N 200 -680 200 -700 {lab=vin}
C {lab_pin.sym} 200 -700 1 0 {name=l11 sig_type=std_logic lab=vin}
N 200 -620 200 -600 {lab=vo}
C {lab_pin.sym} 200 -600 3 0 {name=l12 sig_type=std_logic lab=vo}
T {C1/C2 = 79f/20f. With an amplifier gain of
only about 11, this keeps the loop gain with
reset open near 2 (5 to 6 dB).} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=MP l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 420 -680 420 -700 {lab=vdd}
C {lab_pin.sym} 420 -700 1 0 {name=l13 sig_type=std_logic lab=vdd}
N 420 -620 420 -600 {lab=vo}
C {lab_pin.sym} 420 -600 3 0 {name=l14 sig_type=std_logic lab=vo}
N 380 -650 360 -650 {lab=vin}
C {lab_pin.sym} 360 -650 0 0 {name=l15 sig_type=std_logic lab=vin}
N 420 -650 440 -650 {lab=vdd}
C {lab_pin.sym} 440 -650 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MN l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 420 -530 420 -550 {lab=vo}
C {lab_pin.sym} 420 -550 1 0 {name=l17 sig_type=std_logic lab=vo}
N 420 -470 420 -450 {lab=vss}
C {lab_pin.sym} 420 -450 3 0 {name=l18 sig_type=std_logic lab=vss}
N 380 -500 360 -500 {lab=vbamp}
C {lab_pin.sym} 360 -500 0 0 {name=l19 sig_type=std_logic lab=vbamp}
N 420 -500 440 -500 {lab=vss}
C {lab_pin.sym} 440 -500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W/L = 1/6 puts the reset level at 0.34 V at
slow_cold, with at least 0.31 V of overdrive
at every corner} 480 -700 0 0 0.2 0.2 {}
T {1.0 uA from vbamp. Short and narrow on purpose:
gm_n/gm_p = 2.6 refers its 9.6 mV threshold
mismatch to about 25 mV at vo, nearly all
of the cell sigma} 480 -540 0 0 0.2 0.2 {}
T {switches} 60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -330 0 0 {name=MR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 220 -360 220 -380 {lab=vo}
C {lab_pin.sym} 220 -380 1 0 {name=l21 sig_type=std_logic lab=vo}
N 220 -300 220 -280 {lab=vin}
C {lab_pin.sym} 220 -280 3 0 {name=l22 sig_type=std_logic lab=vin}
N 180 -330 160 -330 {lab=rst}
C {lab_pin.sym} 160 -330 0 0 {name=l23 sig_type=std_logic lab=rst}
N 220 -330 240 -330 {lab=vss}
C {lab_pin.sym} 240 -330 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -330 0 0 {name=MS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 420 -360 420 -380 {lab=col}
C {lab_pin.sym} 420 -380 1 0 {name=l25 sig_type=std_logic lab=col}
N 420 -300 420 -280 {lab=vo}
C {lab_pin.sym} 420 -280 3 0 {name=l26 sig_type=std_logic lab=vo}
N 380 -330 360 -330 {lab=sel}
C {lab_pin.sym} 360 -330 0 0 {name=l27 sig_type=std_logic lab=sel}
N 420 -330 440 -330 {lab=vss}
C {lab_pin.sym} 440 -330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {L = 0.5u, not the minimum: at 0.13u the halo raises
the threshold by about 0.18 V. Both switches keep
0.2 V of overdrive at the highest cell (slow_cold, sf).
MR at about 13 kohm puts its pole near 120 MHz.} 480 -380 0 0 0.2 0.2 {}
