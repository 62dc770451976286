package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts noise_post.tcl]

# log grid of 20 points a decade
proc grid {from decades} {
    lmap k [lrepeat [expr {20 * $decades + 1}] 0] {
        set frequency [expr {$from * 10 ** ([incr index 0] / 20.0)}]
        incr index
        set frequency
    }
}

proc ratio {value expected} {
    format %.3f [expr {$value / $expected}]
}

# within 2 % of the expected value
proc near {value expected} {
    expr {abs($value / $expected - 1) < 0.02}
}

test window-low-band {well below 1/T the window is T^2} -body {
    ratio [noise::window_integral {1 10 100} {1e-12 1e-12 1e-12} 1e-6] [expr {1e-24 * 1e-12 * 99}]
} -result 1.000

test window-high-band {above 1/T the window is the average 1/(2 pi^2 f^2)} -body {
    set pi [expr {acos(-1)}]
    set expected [expr {2e6 * (1e-24 / (2 * ($pi * 2e6) ** 2) + 1e-24 / (2 * ($pi * 4e6) ** 2)) / 2}]
    ratio [noise::window_integral {2e6 4e6} {1e-12 1e-12} 1e-6] $expected
} -result 1.000

test window-white {white noise over the whole band gives S T/2} -body {
    set index 0
    set frequencies [grid 1 9]
    set densities [lrepeat [llength $frequencies] 1e-12]
    list [near [noise::window_integral $frequencies $densities 2e-6] [expr {1e-24 * 2e-6 / 2}]] \
        [near [noise::window_integral $frequencies $densities 4e-6] [expr {1e-24 * 4e-6 / 2}]]
} -result {1 1}

test window-falling {frequencies that fall fail} -body {
    noise::window_integral {1 100 10} {1 1 1} 1e-6
} -returnCodes error -result {frequency 10 does not rise from 100}

test window-negative {a negative density fails} -body {
    noise::window_integral {1 10} {1e-12 -1e-12} 1e-6
} -returnCodes error -result {noise density -1e-12 is negative}

test window-lengths {unequal columns fail} -body {
    noise::window_integral {1 10} {1e-12} 1e-6
} -returnCodes error -result {2 frequencies against 1 densities}

proc ramp_run {folder log {spectrum 1}} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle $log
    close $handle
    if {$spectrum} {
        set index 0
        set handle [open [file join $folder ramp_noise.txt] w]
        foreach frequency [grid 1 9] {
            puts $handle " $frequency 1e-12"
        }
        close $handle
    }
}

set good_log "supply_mv = 1.2e+03\nlevel_mv = 4.8e+02\nsink_ua = 4.0e-01\nramp_pf = 1.0e+00"

test ramp-figures-known {0.4 uA on 1 pF from 1.2 V to 0.48 V, with 1 pA/rtHz of white noise} -body {
    set folder [file join [temporaryDirectory] ramp_known]
    ramp_run $folder $good_log
    set figures [noise::ramp_figures $folder]
    list [format %.3f [dict get $figures crossing_us]] [format %.3f [dict get $figures ramp_step_estimate_mv]] \
        [near [dict get $figures ramp_noise_estimate_uv] [expr {sqrt(1e-24 * 1.8e-6 / 2) / 1e-12 * 1e6}]]
} -cleanup {file delete -force $folder} -result {1.800 4.000 1}

test ramp-figures-no-spectrum {a run without its spectrum fails} -body {
    set folder [file join [temporaryDirectory] ramp_no_spectrum]
    ramp_run $folder $good_log 0
    noise::ramp_figures $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {no table at *ramp_noise.txt}

test ramp-figures-no-current {a log without the sink current fails} -body {
    set folder [file join [temporaryDirectory] ramp_no_current]
    ramp_run $folder [regsub {sink_ua[^\n]*} $good_log ""]
    noise::ramp_figures $folder
} -cleanup {file delete -force $folder} -returnCodes error -result {the log has no sink_ua}

test ramp-figures-level-above-supply {a level above the supply makes no crossing} -body {
    set folder [file join [temporaryDirectory] ramp_above]
    ramp_run $folder [string map {4.8e+02 1.3e+03} $good_log]
    noise::ramp_figures $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*make no crossing}

test ramp-post-no-folder {the post script without SIGNOFF_DIR fails} -body {
    exec env SIGNOFF_DIR= tclsh [file join [file dirname [file normalize [info script]]] .. scripts noise_post.tcl]
} -returnCodes error -result {noise_post: SIGNOFF_DIR is not set}

cleanupTests
