# Figures of the conversion control logic: its Icarus bench and its flow

source [file join [file dirname [file normalize [info script]]] conversion.tcl]

namespace eval ctrl {}

# The one value printed as "name = value" in text, which must match pattern
proc ctrl::value_of {text name pattern what} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "$what prints no $name"
    }
    if {[llength $values] > 2} {
        error "$what prints $name more than once"
    }
    set value [string trim [lindex $values 1]]
    if {![regexp "^$pattern\$" $value]} {
        error "$what prints $name as '$value'"
    }
    return $value
}

# Bench log
# The closing line must be there and agree with the counts above it, since a run that
# stopped early prints nothing after its last conversion.
proc ctrl::bench_figures {text} {
    set what "the ctrl_bench log"
    if {![regexp -line {^ctrl_bench finished: (\d+) checks, (\d+) failed$} $text -> checks failed]} {
        error "$what has no closing line"
    }
    set figures [dict create]
    foreach name {conversions checks failures unknown_outputs} {
        dict set figures $name [value_of $text $name {\d+} $what]
    }
    if {[dict get $figures checks] != $checks || [dict get $figures failures] != $failed} {
        error "$what closes with $checks checks and $failed failed, against\
               [dict get $figures checks] and [dict get $figures failures] above"
    }
    if {[dict get $figures checks] == 0} {
        error "$what ran no checks"
    }
    return $figures
}

# Detailed-route violations from the route step's metrics
proc ctrl::route_violations {text} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\}\s]+)} $text]
    if {[llength $found] != 2} {
        error "the route metrics hold [expr {[llength $found] / 2}] final violation counts"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "the route metrics give the violations as '$value'"
    }
    return $value
}

# Slack and area of one corner from the slack script's log. A slack as large as the
# period means no path was timed.
proc ctrl::corner_figures {text corner period} {
    set what "the $corner corner's timing log"
    set number {-?\d+(\.\d+)?}
    set figures [dict create]
    foreach name {setup_slack_ns hold_slack_ns} {
        set slack [value_of $text $name $number $what]
        if {abs($slack) >= $period} {
            error "$what gives $name = $slack, so no path was timed"
        }
        dict set figures $name $slack
    }
    dict set figures electrical_violations [value_of $text electrical_violations {\d+} $what]
    dict set figures cells [value_of $text cells {\d+} $what]
    foreach name {cell_area_um2 core_area_um2} {
        dict set figures $name [value_of $text $name $number $what]
    }
    if {[dict get $figures cells] == 0} {
        error "$what counts no cells"
    }
    return $figures
}

# The worst slack of both kinds over the corners, with the corner that gave it
proc ctrl::worst_slack {corners} {
    if {[dict size $corners] == 0} {
        error "no corner was timed"
    }
    set worst [dict create]
    dict for {corner figures} $corners {
        foreach name {setup_slack_ns hold_slack_ns} {
            set slack [dict get $figures $name]
            if {![dict exists $worst $name] || $slack < [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $slack $corner]
            }
        }
    }
    return $worst
}

# CPU seconds of every step, from the "CPU time: user U sys S" line in each step's log
proc ctrl::flow_cpu {logs} {
    if {[llength $logs] == 0} {
        error "the flow left no step logs"
    }
    set total 0.0
    foreach log $logs {
        set lines [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [conversion::read_file $log]]
        if {[llength $lines] == 0} {
            error "[file tail $log] gives no CPU time"
        }
        foreach {line user system} $lines {
            set total [expr {$total + $user + $system}]
        }
    }
    return $total
}
