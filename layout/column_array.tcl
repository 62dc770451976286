# column_array: 16 pixel cells and two dummies on the kit's Magic technology
# Run from build/layout: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc column_array.tcl

set pitch 9.6
set cells 16
set end 6.0

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# a device from the kit's generator, placed by the lower left corner of its box
proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    move to $x $y
    select clear
}

# cut 0.2 um square at (x, y), on the pad already drawn around it
proc cut {layer x y} {
    rect $layer $x $y [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# via1 to via3 stacked on one pad from metal1 up to metal4
proc stack {x1 y1 x2 y2} {
    set x [expr {($x1 + $x2) / 2 - 0.1}]
    set y [expr {($y1 + $y2) / 2 - 0.1}]
    foreach metal {metal2 metal3 metal4} {
        rect $metal $x1 $y1 $x2 $y2
    }
    foreach via {via1 via2 via3} {
        cut $via $x $y
    }
}

# via2 and via3 from a metal2 rail to the metal4 line above it
proc drop {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect via2 $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
}

# a label on a piece of its own metal, since Magic moves a label off metal that only a subcell draws
proc text {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# pixel cell
load pixel_cell

device msb sg13_lv_nmos 0.5 1.0 w 0.5 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device msf sg13_lv_nmos 3.5 1.0 w 0.5 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device mn sg13_lv_nmos 6.5 1.0 w 0.3 l 0.55 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device ms sg13_lv_nmos 9.0 1.0 w 0.3 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device mr sg13_lv_nmos 10.8 1.0 w 0.3 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device mp sg13_lv_pmos 4.4 6.3 w 0.5 l 3 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device c1 cap_cmim 0.2 0.6 w 7.2 l 7.2
device c2 cap_cmim 9.2 0.4 w 3.6 l 3.6

# substrate ties along the bottom edge
rect psd 0.3 0.25 14.0 0.55
rect psc 0.37 0.32 13.93 0.48
rect metal1 0.3 0.25 14.0 0.55
rect via1 0.6 0.3 1.8 0.5
rect metal2 0.5 0.25 1.9 0.55

# well tie of the amplifier PMOS
rect nwell 3.2 6.3 4.5 7.42
rect nsd 3.5 6.66 4.2 7.06
rect nsc 3.6 6.78 4.1 6.94
rect metal1 3.5 6.68 4.99 7.04

# source follower and its bias
rect metal1 0.52 0.5 0.78 1.3
rect metal1 2.45 1.82 2.82 2.35
rect metal2 2.45 1.95 2.82 2.4
cut via1 2.53 2.05
rect metal1 2.90 1.25 3.78 1.61
rect metal1 3.86 1.82 4.26 2.35
rect metal2 3.86 1.95 4.26 2.4
cut via1 3.96 2.05
rect metal1 4.40 1.25 5.1 1.61
rect metal2 4.75 1.2 5.1 1.66
cut via1 4.8 1.33

# gain amplifier load
rect metal1 6.52 0.5 6.78 1.41
rect metal1 6.86 1.62 7.26 2.35
rect metal2 6.86 1.95 7.26 2.4
cut via1 6.96 2.05
rect metal1 7.45 1.25 8.15 1.41
rect metal1 7.89 1.25 8.15 2.81

# select and reset switches, their rows on metal3
rect metal1 9.02 0.85 9.28 1.41
rect metal2 8.95 0.8 9.35 1.2
cut via1 9.05 0.9
rect metal1 9.36 1.62 10.1 1.95
cut via1 9.8 1.7
rect metal2 9.75 1.65 10.05 5.0
cut via2 9.8 4.7
rect metal3 0 4.6 10.05 5.0
rect metal1 9.90 1.25 11.08 1.41
rect metal1 10.35 1.25 10.61 2.81
rect metal1 11.16 1.62 11.9 1.95
cut via1 11.6 1.7
rect metal2 11.55 1.65 11.85 5.8
cut via2 11.6 5.5
rect metal3 0 5.4 11.85 5.8
rect metal1 11.70 1.25 12.45 1.41
rect metal1 12.19 1.25 12.45 7.55

# amplifier PMOS: source to vdd, gate to vin
cut via1 4.76 6.76
rect metal2 4.71 6.63 5.06 7.09
rect metal1 7.5 7.25 12.45 7.55

# vo: tracks and stacks up to the bottom plate of C2
rect metal1 7.89 2.55 10.61 2.81
stack 8.1 2.45 8.5 2.91
stack 8.04 6.63 8.44 7.09
rect metal4 8.1 2.45 8.44 7.09
rect metal4 8.1 2.45 9.7 2.91
cut via4 9.4 2.58

# sf: track and stack down from the bottom plate of C1
rect metal1 3.15 1.25 3.45 3.46
rect metal1 3.15 3.2 11.2 3.46
stack 10.8 3.1 11.2 3.56
rect metal4 10.8 0.7 11.2 3.56
rect metal4 8.15 0.7 11.2 1.1
cut via4 8.2 0.8

# vin: stack up to an island on metal5, TopVia1 to both top plates on TopMetal1
stack 12.1 7.1 12.5 7.6
rect metal5 10.0 6.0 13.0 8.6
cut via4 12.2 7.25
rect via5 11.0 6.9 11.8 7.7
rect metal6 7.8 5.7 13.2 8.2
rect metal6 10.0 4.4 13.2 5.7

# array
load column_array

set top [expr {($cells + 2) * $pitch}]
for {set row 0} {$row < $cells + 2} {incr row} {
    getcell pixel_cell child 0 0 parent 0 [expr {$row * $pitch}]
    identify cell$row
    select clear
}

# rails on metal2 along the array; vbsf and vbamp stop inside the dummies, and vdd
# narrows past the supply landings of the dummies
set bottom [expr {-$end + 0.1}]
set ceiling [expr {$top + $end - 0.1}]
foreach {x1 x2} {0.4 2.0 3.8 4.3 8.9 9.4} {
    rect metal2 $x1 $bottom $x2 $ceiling
}
rect metal2 5.35 $bottom 6.3 $ceiling
rect metal2 4.7 $bottom 5.35 -0.1
rect metal2 4.7 [expr {$pitch + 0.1}] 5.35 [expr {$top - $pitch - 0.1}]
rect metal2 4.7 [expr {$top + 0.1}] 5.35 $ceiling
set first 2.65
set last [expr {$top - $pitch + 1.5}]
foreach {x1 x2} {2.4 3.4 6.7 7.7} {
    rect metal2 $x1 $first $x2 $last
}

# substrate-tie rows beyond the dummies
foreach y [list -1.0 [expr {$top + 0.7}]] {
    set y2 [expr {$y + 0.3}]
    rect psd 0.3 $y 14.0 $y2
    rect psc 0.37 [expr {$y + 0.07}] 13.93 [expr {$y2 - 0.07}]
    rect metal1 0.3 $y 14.0 $y2
    rect via1 0.6 [expr {$y + 0.05}] 1.8 [expr {$y2 - 0.05}]
}

# vdd and vss reach both ends of their rails through TopMetal2
foreach {x1 x2 feed1 feed2 via} {0.4 2.0 0.2 4.4 0.4 4.7 6.3 6.4 11.4 6.5} {
    rect metal7 $feed1 $bottom $feed2 $ceiling
    foreach y [list [expr {-$end + 0.6}] [expr {$top + 1.6}]] {
        set y2 [expr {$y + 3.8}]
        rect metal3 [expr {$x1 + 0.1}] [expr {$y + 0.4}] [expr {$x2 - 0.1}] [expr {$y2 - 0.4}]
        rect metal4 [expr {$x1 + 0.1}] [expr {$y + 0.4}] [expr {$x2 - 0.1}] [expr {$y2 - 0.4}]
        rect metal5 [expr {$x1 - 0.1}] $y [expr {$x2 + 0.1}] $y2
        rect via2 [expr {$x1 + 0.2}] [expr {$y + 0.5}] [expr {$x2 - 0.2}] [expr {$y2 - 0.5}]
        rect via3 [expr {$x1 + 0.2}] [expr {$y + 0.5}] [expr {$x2 - 0.2}] [expr {$y2 - 0.5}]
        rect via4 [expr {$x1 + 0.2}] [expr {$y + 0.5}] [expr {$x2 - 0.2}] [expr {$y2 - 0.5}]
        set middle [expr {($x1 + $x2) / 2}]
        rect via5 [expr {$middle - 0.4}] [expr {$y + 0.6}] [expr {$middle + 0.4}] [expr {$y2 - 0.6}]
        rect metal6 [expr {$x1 - 0.2}] [expr {$y - 0.3}] [expr {$via + 2.1}] [expr {$y2 + 0.3}]
        rect via6 $via $y [expr {$via + 2.0}] $y2
    }
}

# metal4 lines that feed vbsf and vbamp at both ends
foreach {x1 x2} {2.4 3.4 6.7 7.7} {
    rect metal4 $x1 $bottom $x2 [expr {$last - 0.1}]
    drop [expr {$x1 + 0.2}] 7.0 [expr {$x2 - 0.2}] 7.6
    drop [expr {$x1 + 0.2}] [expr {$last - 1.2}] [expr {$x2 - 0.2}] [expr {$last - 0.3}]
}

# dummies: supply landings to vss and the load device on, so every node sits at 0 V with
# no current; reset to vdd, select and vbsf to vss
foreach row [list 0 [expr {$cells + 1}]] {
    set y [expr {$row * $pitch}]
    cut via2 5.6 [expr {$y + 5.5}]
    cut via2 1.0 [expr {$y + 4.7}]
    rect metal2 1.9 [expr {$y + 2.0}] 2.6 [expr {$y + 2.35}]
    rect metal2 6.3 [expr {$y + 2.0}] 6.9 [expr {$y + 2.35}]
    rect metal2 4.71 [expr {$y + 1.2}] 5.06 [expr {$y + 7.09}]
    rect metal3 1.0 [expr {$y + 2.9}] 5.06 [expr {$y + 3.3}]
    cut via2 1.1 [expr {$y + 3.0}]
    cut via2 4.78 [expr {$y + 3.0}]
}

# ports
set y [expr {-$end + 0.3}]
text vss metal7 2.3 $y
text vp metal2 4.05 $y
text vdd metal7 8.9 $y
text col metal2 9.15 $y
text vbsf metal4 2.9 $y
text vbamp metal4 7.2 $y
for {set cell 0} {$cell < $cells} {incr cell} {
    set y [expr {($cell + 1) * $pitch}]
    text rst$cell metal3 0.15 [expr {$y + 5.6}]
    text sel$cell metal3 0.15 [expr {$y + 4.8}]
}

select top cell
gds write column_array.gds
quit -noprompt
