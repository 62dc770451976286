# make keystats-plot: doc/plots/keystats.png from the newest make keystats run, or the run folder given

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts keystats.tcl]

proc newest_run {} {
    global root
    set best ""
    set best_number 0
    foreach folder [glob -nocomplain -type d [file join $root build keystats run*]] {
        if {[regexp {run(\d+)$} $folder -> number] && $number > $best_number
            && [file readable [file join $folder figures.txt]]} {
            set best $folder
            set best_number $number
        }
    }
    if {$best eq ""} {
        error "no finished make keystats run under build/keystats"
    }
    return $best
}

# "corner name value" lines of figures.txt
proc read_figures {folder} {
    set handle [open [file join $folder figures.txt]]
    set figures [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            close $handle
            error "unreadable line '$line' in $folder/figures.txt"
        }
        dict set figures {*}$line
    }
    close $handle
    return $figures
}

proc histogram {distances} {
    set counts [dict create]
    foreach distance $distances {
        dict incr counts $distance
    }
    lmap distance [lsort -integer [dict keys $counts]] {
        list $distance [dict get $counts $distance]
    }
}

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc main {argv} {
    global root
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing; on Debian it comes with the package gnuplot-nox"
    }
    set folder [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [newest_run]}]
    set figures [read_figures $folder]
    set corners {typ slow_cold fast_hot}
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "$folder/figures.txt has no $corner"
        }
    }
    set threshold [dict get $figures typ model_threshold_counts]
    set seed [dict get $figures typ model_seed]
    set latency [format %.2f [dict get $figures typ model_latency]]
    set slope [format %.2f [dict get $figures typ model_trip_slope_pct]]
    set model [file join $folder model typ]
    set handle [open [file join $model read_key.txt]]
    set bits [string length [gets $handle]]
    close $handle
    set keys [keystats::read_keys [file join $model read_key.txt] $bits]
    set instances [llength $keys]
    set direct [keystats::read_keys [file join $model direct_read.txt] $bits $instances]

    set work [file join $root build keystats plot]
    file mkdir $work
    set this_data [write_data [file join $work distances.dat] [histogram [keystats::pair_distances $keys]]]
    set direct_data [write_data [file join $work direct_distances.dat] [histogram [keystats::pair_distances $direct]]]

    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach name {ones_pct ones_unmasked_pct direct_ones_pct masked_reliability_pct raw_reliability_worst_pct direct_raw_reliability_worst_pct} {
            lappend row [dict get $figures $corner $name]
        }
        lappend rows $row
    }
    set corner_data [write_data [file join $work corners.dat] $rows]

    set script [file join $work keystats.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 800,500 font 'sans,9'
set output '[file join $root doc plots keystats.png]'
set termoption noenhanced
set multiplot layout 1,3 title \"Model keys, $instances instances of $bits bits, threshold $threshold counts (make keystats, mismatch seed $seed)\\nramp latency $latency periods, trip-point slope $slope % at typ\"
set grid
set title 'Inter-instance Hamming distance, typ'
set xlabel 'distance (bits)'
set ylabel 'pairs of instances'
set xrange \[[expr {$bits / 2 - $bits / 5}]:[expr {$bits / 2 + $bits / 5}]\]
set key top left samplen 1 spacing 1.2
set style fill transparent solid 0.4 noborder
plot '$this_data' using 1:2 with boxes lc rgb '#1f77b4' title 'this readout', \\
     '$direct_data' using 1:2 with boxes lc rgb '#d62728' title 'direct'
set autoscale x
set xlabel ''
set ylabel ''
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 noborder
set key outside below vertical samplen 1
set xtics font ',8'
set title 'Ones fraction (%)'
set yrange \[40:60\]
plot '$corner_data' using 2:xtic(1) lc rgb '#1f77b4' title 'this readout, all bits', \\
     '' using 3 lc rgb '#7fb2d9' title 'this readout, unmasked', \\
     '' using 4 lc rgb '#d62728' title 'direct'
set title 'Reliability against typ enrolment (%)'
set yrange \[88:100.5\]
plot '$corner_data' using 5:xtic(1) lc rgb '#1f77b4' title 'this readout, masked', \\
     '' using 6 lc rgb '#7fb2d9' title 'this readout, worst raw', \\
     '' using 7 lc rgb '#d62728' title 'direct, worst raw'
unset multiplot"
    close $handle
    exec gnuplot $script
    puts "doc/plots/keystats.png from $folder"
}

if {[catch {main $argv} message]} {
    puts stderr "keystats_plot: $message"
    exit 1
}
