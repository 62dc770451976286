* Deliberate test bug: pixel_cell with the gate of its PMOS amplifier tied to vdd.
* The amplifier never conducts, so every cell of an array built from it sits at
* ground and all pair differences are zero. array_dc must refuse such an array.
.subckt pixel_cell vdd vss vp vbsf vbamp rst sel col
XMSF vdd vp sf vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSB sf vbsf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1 vin sf cap_cmim w=7.2u l=7.2u m=1
XC2 vin vo cap_cmim w=3.6u l=3.6u m=1
XMP vo vdd vdd vdd sg13_lv_pmos w=0.5u l=3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN vo vbamp vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR vo rst vin vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS col sel vo vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCPO vo vss cparasitic C=2f
XCPI vin vss cparasitic C=1f
.ends
