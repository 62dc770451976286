# ramp_noise: the sink's noise current integrated on the ramp capacitor to the crossing

source [file join [file dirname [info script]] conversion.tcl]

namespace eval noise {}

# Integral of a current noise density (A/rtHz) through the window of an
# integration over T seconds: the integral of S(f) T^2 sinc^2(pi f T) df. Above
# f = 1/T the sinc^2 swings faster than a log grid can follow, so its average,
# 1/(2 pi^2 f^2 T^2), stands in there. Trapezoids over the grid that the deck
# wrote, in A^2 s; with white noise on 20 points a decade this comes within about
# 1 % of the exact S T/2.
proc noise::window_integral {frequencies densities duration} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "[llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {$duration <= 0} {
        error "integration time $duration is not positive"
    }
    set pi [expr {acos(-1)}]
    set weighted {}
    set previous ""
    foreach frequency $frequencies density $densities {
        if {$frequency <= 0 || ($previous ne "" && $frequency <= $previous)} {
            error "frequency $frequency does not rise from [expr {$previous eq {} ? 0 : $previous}]"
        }
        if {$density < 0} {
            error "noise density $density is negative"
        }
        set x [expr {$pi * $frequency * $duration}]
        set window [expr {$frequency * $duration < 1 ? ($duration * sin($x) / $x) ** 2 : 1.0 / (2 * ($pi * $frequency) ** 2)}]
        lappend weighted [expr {$density ** 2 * $window}]
        set previous $frequency
    }
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] w0 [lrange $weighted 0 end-1] w1 [lrange $weighted 1 end] {
        set sum [expr {$sum + ($f1 - $f0) * ($w0 + $w1) / 2}]
    }
    return $sum
}

# Figures from the op values in the log and the spectrum the deck wrote
proc noise::ramp_figures {folder} {
    set log [conversion::read_file [file join $folder run.log]]
    foreach name {supply_mv level_mv sink_ua ramp_pf} {
        set $name [conversion::log_value $log $name]
    }
    if {$sink_ua <= 0 || $ramp_pf <= 0 || $level_mv >= $supply_mv} {
        error "sink $sink_ua uA, ramp $ramp_pf pF and level $level_mv mV below $supply_mv mV make no crossing"
    }
    set rows [conversion::read_table [file join $folder ramp_noise.txt] 2]
    set capacitance [expr {$ramp_pf * 1e-12}]
    set current [expr {$sink_ua * 1e-6}]
    set duration [expr {($supply_mv - $level_mv) * 1e-3 * $capacitance / $current}]
    set integral [window_integral [conversion::column $rows 0] [conversion::column $rows 1] $duration]
    list crossing_us [expr {$duration * 1e6}] \
        ramp_step_estimate_mv [expr {$current * 10e-9 / $capacitance * 1e3}] \
        ramp_noise_estimate_uv [expr {sqrt($integral) / $capacitance * 1e6}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "noise_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {noise::ramp_figures $env(SIGNOFF_DIR)} result]} {
        puts stderr "noise_post: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
