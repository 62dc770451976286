* column_array: 16 pixel cells on one column line, with a dummy cell at each end

* The dummies keep their select open and their reset closed, and their bias gates on
* vss, so they draw no current. Wire loads come from the extracted layout.

.subckt column_array vdd vss vp vbsf vbamp
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ col

xdummy0 vss vss vp vss vdd vdd vss col pixel_cell
x0 vdd vss vp vbsf vbamp rst0 sel0 col pixel_cell
x1 vdd vss vp vbsf vbamp rst1 sel1 col pixel_cell
x2 vdd vss vp vbsf vbamp rst2 sel2 col pixel_cell
x3 vdd vss vp vbsf vbamp rst3 sel3 col pixel_cell
x4 vdd vss vp vbsf vbamp rst4 sel4 col pixel_cell
x5 vdd vss vp vbsf vbamp rst5 sel5 col pixel_cell
x6 vdd vss vp vbsf vbamp rst6 sel6 col pixel_cell
x7 vdd vss vp vbsf vbamp rst7 sel7 col pixel_cell
x8 vdd vss vp vbsf vbamp rst8 sel8 col pixel_cell
x9 vdd vss vp vbsf vbamp rst9 sel9 col pixel_cell
x10 vdd vss vp vbsf vbamp rst10 sel10 col pixel_cell
x11 vdd vss vp vbsf vbamp rst11 sel11 col pixel_cell
x12 vdd vss vp vbsf vbamp rst12 sel12 col pixel_cell
x13 vdd vss vp vbsf vbamp rst13 sel13 col pixel_cell
x14 vdd vss vp vbsf vbamp rst14 sel14 col pixel_cell
x15 vdd vss vp vbsf vbamp rst15 sel15 col pixel_cell
xdummy1 vss vss vp vss vdd vdd vss col pixel_cell

.ends column_array
