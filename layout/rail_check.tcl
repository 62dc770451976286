# Rail check: the built array with vdd fed from its bottom end only, and 200 ohm of metal1
# in the vdd rail between cells 0 and 1
# Run from build/rail_check, after build/layout/column_array.gds exists.

set pitch 9.6
set sheet 0.110
set width 0.16
set length 17.0
set lines 17

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {layer x y} {
    rect $layer $x $y [expr {$x + 0.2}] [expr {$y + 0.2}]
}

gds read ../layout/column_array.gds
load column_array

# no feed at the top: TopMetal2 cut just above the bottom drop
box 6.4 -1.4 11.4 -0.6
erase metal7

# the rail cut between cells 0 and 1
set boundary [expr {2 * $pitch}]
box 4.7 [expr {$boundary - 0.2}] 6.3 [expr {$boundary + 0.2}]
erase metal2

# metal3 from each rail piece to the left of the array, down to metal1
set below [expr {$pitch + 6.1}]
set above [expr {2 * $pitch + 3.5}]
foreach y [list $below $above] {
    rect metal3 -2.4 $y 6.0 [expr {$y + 0.4}]
    cut via2 5.6 [expr {$y + 0.1}]
    rect metal2 -2.4 $y -1.8 [expr {$y + 0.4}]
    cut via2 -2.2 [expr {$y + 0.1}]
    cut via1 -2.2 [expr {$y + 0.1}]
    rect metal1 -2.4 $y -1.8 [expr {$y + 0.4}]
}

# meander of minimum-width metal1 between the two stubs, an odd number of lines
set space 0.2
set step [expr {$width + $space}]
set right -3.0
set left [expr {$right - $length}]
set start [expr {$below + 0.7}]
for {set line 0} {$line < $lines} {incr line} {
    set y [expr {$start + $line * $step}]
    rect metal1 $left $y $right [expr {$y + $width}]
    if {$line > 0} {
        set x [expr {$line % 2 ? $left - $width : $right}]
        rect metal1 $x [expr {$y - $step}] [expr {$x + $width}] [expr {$y + $width}]
    }
}
rect metal1 $right [expr {$below + 0.1}] [expr {$right + $width}] [expr {$start + $width}]
rect metal1 $right [expr {$below + 0.1}] -2.4 [expr {$below + 0.26}]
set last [expr {$start + ($lines - 1) * $step}]
rect metal1 [expr {$left - $width}] $last $left [expr {$above + 0.26}]
rect metal1 [expr {$left - $width}] [expr {$above + 0.1}] -2.4 [expr {$above + 0.26}]

puts "meander squares [expr {($lines * $length + ($lines - 1) * $step) / $width}], about [format %.0f [expr {$sheet * ($lines * $length + ($lines - 1) * $step) / $width}]] ohm"

select top cell
gds write column_array.gds
quit -noprompt
