package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts keystats_measure.tcl]

# The key statistics model on noiseless instances whose cells spread 20 mV about
# 420 mV. The ramp starts at 600 mV and falls 1 mV a period, so a pair's residue
# is its level difference in mV, times one plus the trip-point slope.

set folder [file join [temporaryDirectory] keystats_model]
file delete -force $folder
set image [measure::build_model $folder]

set plain [dict create \
    cell_mean_typ 0.42 cell_sigma_typ 0.02 cell_mean 0.42 cell_slope 1 cell_residual 0 \
    offset_mean_typ 0.002 offset_sigma_typ 0.005 offset_mean 0.002 offset_slope 1 offset_residual 0 \
    start_typ 0.6 start 0.6 step_typ 0.001 step 0.001 latency_typ 0 latency 0 \
    noise_typ 0 noise 0 direct_noise_typ 0 direct_noise 0 \
    sense_offset_typ 0 sense_offset 0 sense_ref_typ 0.42 sense_ref 0.42 trip_slope_typ 0 trip_slope 0]

# enrolled and read residues, and the count of masked bits of each
proc model_run {name changes} {
    global folder image plain
    set run [file join $folder $name]
    measure::run_model $image $run 2 64 7 0 [dict merge $plain $changes]
    set results {}
    foreach file {enrol_residue read_residue} {
        set handle [open [file join $run $file.txt]]
        lappend results [regexp -all -inline {\S+} [read $handle]]
        close $handle
    }
    foreach file {enrol_mask read_mask} {
        set handle [open [file join $run $file.txt]]
        lappend results [regexp -all {1} [read $handle]]
        close $handle
    }
    return $results
}

# sum of |residue| of one run over another's, enrolled and read
proc magnitude_ratios {run base} {
    lmap residues [lrange $run 0 1] reference [lrange $base 0 1] {
        set sum 0
        set sum_reference 0
        foreach value $residues value_reference $reference {
            incr sum [expr {abs($value)}]
            incr sum_reference [expr {abs($value_reference)}]
        }
        format %.2f [expr {double($sum) / $sum_reference}]
    }
}

set base [model_run base {}]

test model-base {the plain run has residues of tens of counts and masks few bits} -body {
    set sum 0
    foreach value [lindex $base 0] {
        incr sum [expr {abs($value)}]
    }
    list [llength [lindex $base 0]] [expr {$sum / 128 > 10}] [expr {[lindex $base 2] < 8}]
} -result {128 1 1}

test model-slope-both {a trip-point slope of 100 % doubles every residue} -body {
    magnitude_ratios [model_run slope_both {trip_slope_typ 1 trip_slope 1}] $base
} -result {2.00 2.00}

test model-slope-corner {the corner's slope acts on the read alone} -body {
    magnitude_ratios [model_run slope_corner {trip_slope 1}] $base
} -result {1.00 2.00}

test model-slope-typical {the typical slope acts on the enrolment alone, and a negative one shrinks it} -body {
    magnitude_ratios [model_run slope_typical {trip_slope_typ -0.5}] $base
} -result {0.50 1.00}

test model-latency {whole periods of latency move both counts and leave every residue} -body {
    set run [model_run latency {latency_typ 2 latency 3}]
    list [expr {[lindex $run 0] eq [lindex $base 0]}] [expr {[lindex $run 1] eq [lindex $base 1]}]
} -result {1 1}

# An offset of 300 mV puts every trip point above the ramp's start, so every count is 0.
test model-offset {the sense offset of each readout moves its trip points} -body {
    list [lrange [model_run offset_typical {sense_offset_typ 0.3}] 2 3] \
        [lrange [model_run offset_corner {sense_offset 0.3}] 2 3]
} -result [list [list 128 [lindex $base 3]] [list [lindex $base 2] 128]]

# With a slope of 100 % about 0 V the trip points sit at twice the level, above the start.
test model-reference {the slope acts about the reference level given} -body {
    list [lrange [model_run reference_typical {trip_slope_typ 1 sense_ref_typ 0}] 2 3] \
        [lrange [model_run reference_corner {trip_slope 1 sense_ref 0}] 2 3]
} -result [list [list 128 [lindex $base 3]] [list [lindex $base 2] 128]]

test model-slope-reversed {a slope that turns the trip point against the level fails} -body {
    model_run reversed {trip_slope -1}
} -returnCodes error -match glob -result {the model failed: *trip-point slope*}

test model-argument-missing {a run without the slope fails} -body {
    measure::run_model $image [file join $folder missing] 2 64 7 0 [dict remove $plain trip_slope]
} -returnCodes error -match glob -result {the model failed: *+trip_slope is not given*}

file delete -force $folder
cleanupTests
