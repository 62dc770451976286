# make plots: the datasheet's curves from the latest signoff sim runs at typical.
# Writes doc/plots/*.png with gnuplot; each plot names the run it was drawn from.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts conversion.tcl]
source [file join $root scripts loop.tcl]

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is missing; on Debian it comes with the package gnuplot-nox (apt-get install gnuplot-nox)"
    exit 1
}

set runs [file join $root build signoff]
set output [file join $root doc plots]
set work [file join $root build plots]
file mkdir $output $work

proc run_folder {bench corner} {
    global runs
    set folder [file join $runs potresidue.sim.$bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run of $bench at $corner in $folder; run signoff sim first"
    }
    return $folder
}

proc write_data {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc gnuplot {name script} {
    global output work
    set path [file join $work $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 800,480 font 'sans,10'"
    puts $handle "set output '[file join $output $name.png]'"
    puts $handle "set termoption noenhanced"
    puts $handle "set grid"
    puts $handle $script
    close $handle
    exec gnuplot $path
}

# End-to-end conversion: ramp, column and dec of the first mismatch seed
set folder [run_folder column typ_sample_1]
set values [conversion::read_values [file join $folder column_values.txt]]
set rows [conversion::read_table [file join $folder column_wave.txt] 6]
set stride [expr {max(1, [llength $rows] / 4000)}]
set picked {}
for {set index 0} {$index < [llength $rows]} {incr index $stride} {
    lassign [lindex $rows $index] time clk ramp dec precharge column
    lappend picked [list [expr {$time * 1e6}] $ramp $column [expr {0.1 + 0.1 * $dec}]]
}
set data [write_data column.dat $picked]
gnuplot column_conversion "
set title 'End-to-end conversion of one pair (column bench, typ, mismatch seed 1, extracted array)'
set xlabel 'time (us)'
set ylabel 'V'
set key bottom left
plot '$data' using 1:2 with lines lw 1.5 title 'ramp', \
     '' using 1:3 with lines lw 1.5 title 'column (cell A, then cell B)', \
     '' using 1:4 with lines lw 1 title 'dec (scaled)'"

# Ramp step a period against the ramp's level
set run [conversion::ramp_run [run_folder ramp typ]]
dict with run {}
set samples [lmap edge $edges {expr {$edge - 0.2e-9 > [lindex $times 0] ? [conversion::sample $times $ramp [expr {$edge - 0.2e-9}]] : [continue]}}]
set steps {}
foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
    if {$before - $after > 1e-3} {
        lappend steps [list [expr {($before + $after) / 2}] [expr {($before - $after) * 1e3}]]
    }
}
set data [write_data ramp_step.dat $steps]
gnuplot ramp_step "
set title 'Ramp fall in one period (ramp bench, typ, schematic)'
set xlabel 'ramp (V)'
set ylabel 'step (mV)'
set yrange \[3.5:4.5\]
set object 1 rect from [expr {$level - 0.0625}], graph 0 to [expr {$level + 0.0625}], graph 1 fc rgb '#dddddd' behind
set label 1 'cells, level +/- 2.5 sigma' at [expr {$level - 0.06}], 4.4
plot '$data' using 1:2 with points pt 7 ps 0.5 title 'step'"

# Pair difference over 200 mismatch seeds
set differences {}
foreach folder [glob -directory [file join $runs potresidue.sim.pair_dc spec pair_dc] typ_sample_*] {
    lappend differences [conversion::log_value [conversion::read_file [file join $folder run.log]] pair_diff_mv]
}
if {[llength $differences] < 200} {
    error "pair_dc has [llength $differences] samples at typ, not 200"
}
set mean [expr {[tcl::mathop::+ {*}$differences] / [llength $differences]}]
set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap value $differences {expr {($value - $mean) ** 2}}]] / ([llength $differences] - 1))}]
set bins [dict create]
foreach value $differences {
    dict incr bins [expr {int(floor($value / 10.0)) * 10 + 5}]
}
set data [write_data pair_sigma.dat [lmap bin [lsort -integer [dict keys $bins]] {list $bin [dict get $bins $bin]}]]
gnuplot pair_sigma "
set title 'Pair reset-level difference, 200 mismatch seeds (pair_dc, typ, schematic)'
set xlabel 'V_B - V_A (mV)'
set ylabel 'seeds in 10 mV'
set style fill solid 0.5
set boxwidth 10
set label 1 sprintf('sigma %.1f mV', $sigma) at graph 0.05, graph 0.9
plot '$data' using 1:2 with boxes notitle"

# Cell amplifier loop gain in both loops
set folder [run_folder amp_loop typ]
set curves {}
foreach mode {event readout} {
    set names {frequency zoo_re zoo_im zio_re zio_im zoi_re zoi_im zii_re zii_im}
    set table [loop::read_columns [file join $folder $mode.dat] $names]
    set loop [loop::return_ratio {*}[lmap name {zoo zio zoi zii} {loop::complex_column $table $name}]]
    set data [write_data amp_$mode.dat [lmap frequency [dict get $table frequency] gain [loop::gain_db $loop] phase [loop::phase_deg $loop] {list $frequency $gain $phase}]]
    lappend curves $data
}
lassign $curves event readout
gnuplot amp_loop "
set title 'Cell amplifier loop gain (amp_loop, typ, extracted array)'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
plot '$event' using 1:2 with lines lw 1.5 title 'event mode, gain', \
     '$readout' using 1:2 with lines lw 1.5 title 'readout, gain', \
     '$event' using 1:3 axes x1y2 with lines dt 2 title 'event mode, phase', \
     '$readout' using 1:3 axes x1y2 with lines dt 2 title 'readout, phase'"

puts "plots written to $output"
