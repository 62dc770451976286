# The model's block figures from a ramp run and a sa_resolve run of one corner

source [file join [file dirname [file normalize [info script]]] conversion.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval model_figures {
    # the ramp has left its held level once it is this far from it
    variable departure_v 0.5e-3
}

# first time at which the ramp is further than departure_v from its held level
proc model_figures::departure {times ramp start} {
    variable departure_v
    foreach time $times value $ramp {
        if {abs($value - $start) > $departure_v} {
            return $time
        }
    }
    error "the ramp never leaves its held level of $start V"
}

# The rising edge that released the ramp: the last one at most a quarter period after the
# departure, since a driver may lift pre_n a little before the clock crosses half its swing.
proc model_figures::release_edge {edges departure period} {
    set release ""
    foreach edge $edges {
        if {$edge <= $departure + $period / 4} {
            set release $edge
        }
    }
    if {$release eq ""} {
        error "no rising clock edge before the ramp left its held level at $departure s"
    }
    return $release
}

# Ramp figures from a ramp run folder (ramp_wave.txt with time, ramp and clk, and the log's
# level_mv and start_mv). The step and the line come from the ramp sampled once a period
# between low and high, by default the cell's level plus or minus 62.5 mV as the ramp
# bench's own step. The decisions of a count fall on the rising edges from the releasing
# one on, so the latency is the time from that edge to the point where the fitted line
# leaves start_v, in periods.
proc model_figures::ramp {folder {window {}} {log_name run.log}} {
    set log [conversion::read_file [file join $folder $log_name]]
    set level [expr {[conversion::log_value $log level_mv] / 1e3}]
    set start [expr {[conversion::log_value $log start_mv] / 1e3}]
    set rows [conversion::read_table [file join $folder ramp_wave.txt] 3]
    set times [conversion::column $rows 0]
    set ramp [conversion::column $rows 1]
    set clk [conversion::column $rows 2]

    if {$window eq ""} {
        set window [list [expr {$level - 0.0625}] [expr {$level + 0.0625}]]
    }
    lassign $window low high
    if {!($low < $high)} {
        error "window $low to $high V is empty"
    }
    set lowest [tcl::mathfunc::min {*}$ramp]
    if {$lowest > $low} {
        error "the ramp ends at $lowest V, above the window's low end of $low V"
    }
    if {$high >= $start} {
        error "the window's high end of $high V is not below the ramp's start of $start V"
    }

    set edges [conversion::crossings $times $clk [expr {[tcl::mathfunc::max {*}$clk] / 2}] rise]
    if {[llength $edges] < 2} {
        error "the clock has [llength $edges] rising edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set departure [departure $times $ramp $start]
    if {$departure - [lindex $times 0] < $period} {
        error "the ramp does not sit at its start of $start V for a period before it falls"
    }
    set release [release_edge $edges $departure $period]

    lassign [conversion::ramp_line $times $ramp $edges $low $high] intercept slope
    set moves [expr {($start - $intercept) / $slope}]
    dict create \
        start_v $start \
        step_v [expr {-$slope * $period}] \
        latency [expr {($moves - $release) / $period}] \
        level_v $level \
        period_s $period \
        release_s $release
}

# Sense amplifier figures from a sa_resolve run folder: the trip point's offset from the
# level read (V) at that level (ref_v), and the trip-point slope as a fraction. A run that
# measured the cell's own level alone has no slope, and gives none when with_slope is 0.
proc model_figures::sense {folder {with_slope 1} {log_name run.log}} {
    set log [conversion::read_file [file join $folder $log_name]]
    set figures [dict create \
        offset_v [expr {[conversion::log_value $log offset_mv] / 1e3}] \
        ref_v [expr {[conversion::log_value $log level_mv] / 1e3}]]
    if {$with_slope} {
        dict set figures slope [expr {[conversion::log_value $log trip_slope_pct] / 100}]
    }
    return $figures
}

# The sa_resolve deck with its driving cell's supply moved by shift volts, or with
# the probe given in place of the measurement
proc model_figures::sense_deck {shift {probe ""}} {
    set supply "vcell vddcell 0 {vdd}"
    set moved "vcell vddcell 0 {vdd+$shift}"
    set measurement {.include $ROOT/benches/lib/sa_measure.spice}
    set replacements [list $supply $moved]
    if {$probe ne ""} {
        lappend replacements $measurement $probe
    }
    set deck [bench::body sa_resolve.sp $replacements]
    if {[string first $moved $deck] < 0} {
        error "sa_resolve.sp has no line '$supply'"
    }
    if {$probe ne "" && [string first $probe $deck] < 0} {
        error "sa_resolve.sp has no line '$measurement'"
    }
    return $deck
}

# Sense amplifier figures from sa_resolve run in folder with its cell moved to level
# (V). An operating point gives the cell's own level, and the cell's supply then moves
# it about one for one. The reference is the level that the full run measured.
proc model_figures::sense_at {folder includes level {title sa_resolve}} {
    file mkdir $folder
    bench::prepare $folder
    set probe ".control\nset num_threads=1\nop\nlet cell_level_mv = v(col) * 1000\nprint cell_level_mv\n.endc"
    set log [bench::run $folder level "$title, level of the cell" $includes [sense_deck 0 $probe]]
    set own [expr {[conversion::log_value $log cell_level_mv] / 1e3}]
    set shift [format %.6f [expr {$level - $own}]]
    bench::run $folder run "$title at [format %.1f [expr {$level * 1e3}]] mV" $includes [sense_deck $shift]
    sense $folder
}
