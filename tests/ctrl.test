package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts ctrl.tcl]

proc bench_log {args} {
    set lines {
        "random pairs: 300, masked 150, overflow 0, key bits set 142"
        "conversions = 356"
        "checks = 478056"
        "failures = 3"
        "unknown_outputs = 7"
        "ctrl_bench finished: 478056 checks, 3 failed"
    }
    foreach {from to} $args {
        set lines [lmap line $lines {expr {$line eq $from ? [expr {$to eq "" ? [continue] : $to}] : $line}}]
    }
    return [join $lines \n]\n
}

# Bench log

test bench-figures {every count is read as printed} -body {
    ctrl::bench_figures [bench_log]
} -result {conversions 356 checks 478056 failures 3 unknown_outputs 7}

test bench-no-closing-line {a run that stopped early fails} -body {
    ctrl::bench_figures [bench_log "ctrl_bench finished: 478056 checks, 3 failed" ""]
} -returnCodes error -result {the ctrl_bench log has no closing line}

test bench-closing-disagrees {a closing line that disagrees with the counts fails} -body {
    ctrl::bench_figures [bench_log "failures = 3" "failures = 0"]
} -returnCodes error -match glob -result {*closes with 478056 checks and 3 failed*}

test bench-missing-figure {a missing count fails} -body {
    ctrl::bench_figures [bench_log "unknown_outputs = 7" ""]
} -returnCodes error -result {the ctrl_bench log prints no unknown_outputs}

test bench-garbled-figure {a count that is no number fails} -body {
    ctrl::bench_figures [bench_log "unknown_outputs = 7" "unknown_outputs = x"]
} -returnCodes error -result {the ctrl_bench log prints unknown_outputs as 'x'}

test bench-twice {a count printed twice fails} -body {
    ctrl::bench_figures [bench_log "conversions = 356" "conversions = 356\nconversions = 12"]
} -returnCodes error -result {the ctrl_bench log prints conversions more than once}

test bench-empty {an empty log fails} -body {
    ctrl::bench_figures ""
} -returnCodes error -result {the ctrl_bench log has no closing line}

# Route metrics

test route-final-count {the final count is read, not an iteration's} -body {
    ctrl::route_violations {{"detailedroute__route__drc_errors__iter:0": 246, "detailedroute__route__drc_errors__iter:5": 0, "detailedroute__route__drc_errors": 2, "other": 1}}
} -result 2

test route-last-key {the final count is read where it closes the object} -body {
    ctrl::route_violations "{\"detailedroute__route__drc_errors__iter:1\": 9,\n  \"detailedroute__route__drc_errors\": 0\n}"
} -result 0

test route-missing {metrics without the final count fail} -body {
    ctrl::route_violations {{"detailedroute__route__drc_errors__iter:0": 246}}
} -returnCodes error -result {the route metrics hold 0 final violation counts}

test route-garbled {a count that is no integer fails} -body {
    ctrl::route_violations {{"detailedroute__route__drc_errors": "ERR"}}
} -returnCodes error -result {the route metrics give the violations as '"ERR"'}

# Timing logs

proc timing_log {setup hold} {
    return "\[INFO RCX-0442\] 100% of 3225 wires extracted\nsetup_slack_ns = $setup\nhold_slack_ns = $hold\nelectrical_violations = 2\ncells = 311\ncell_area_um2 = 4321.5\ncore_area_um2 = 9876.0\n"
}

test corner-figures {slack, cells and area are read as printed} -body {
    ctrl::corner_figures [timing_log 4.9502 -0.0250] slow 10.0
} -result {setup_slack_ns 4.9502 hold_slack_ns -0.0250 electrical_violations 2 cells 311 cell_area_um2 4321.5 core_area_um2 9876.0}

test corner-untimed {a slack as large as the period fails} -body {
    ctrl::corner_figures [timing_log 1e+30 0.2] fast 10.0
} -returnCodes error -match glob -result {*prints setup_slack_ns as '1e+30'}

test corner-period-slack {a slack of a whole period fails} -body {
    ctrl::corner_figures [timing_log 4.9 -10.0] fast 10.0
} -returnCodes error -result {the fast corner's timing log gives hold_slack_ns = -10.0, so no path was timed}

test corner-no-electrical {a log without the electrical count fails} -body {
    ctrl::corner_figures [string map {"electrical_violations = 2" ""} [timing_log 4.9 0.3]] fast 10.0
} -returnCodes error -result {the fast corner's timing log prints no electrical_violations}

test corner-missing {a log without hold slack fails} -body {
    ctrl::corner_figures [string map {"hold_slack_ns = 0.3" ""} [timing_log 4.9 0.3]] slow 10.0
} -returnCodes error -result {the slow corner's timing log prints no hold_slack_ns}

# Worst corner

test worst-slow-then-fast {the smaller slack wins whichever corner comes first} -body {
    ctrl::worst_slack {slow {setup_slack_ns 1.5 hold_slack_ns 0.4} fast {setup_slack_ns 3.0 hold_slack_ns 0.1}}
} -result {setup_slack_ns {1.5 slow} hold_slack_ns {0.1 fast}}

test worst-fast-then-slow {the same corners in the other order} -body {
    ctrl::worst_slack {fast {setup_slack_ns 3.0 hold_slack_ns 0.1} slow {setup_slack_ns 1.5 hold_slack_ns 0.4}}
} -result {setup_slack_ns {1.5 slow} hold_slack_ns {0.1 fast}}

test worst-negative {a negative slack beats a positive one} -body {
    ctrl::worst_slack {slow {setup_slack_ns -0.2 hold_slack_ns 0.3} fast {setup_slack_ns 0.2 hold_slack_ns -0.05}}
} -result {setup_slack_ns {-0.2 slow} hold_slack_ns {-0.05 fast}}

test worst-none {no corner fails} -body {
    ctrl::worst_slack {}
} -returnCodes error -result {no corner was timed}

# Flow CPU

test cpu-sum {user and system time of every log add up} -body {
    set first [makeFile "Running\nElapsed time: 0:02.74\[h:\]min:sec. CPU time: user 2.49 sys 0.24 (99%).\n" cpu_first.log]
    set second [makeFile "Elapsed time: 3:01.00\[h:\]min:sec. CPU time: user 181.33 sys 0.50 (99%).\n" cpu_second.log]
    format %.2f [ctrl::flow_cpu [list $first $second]]
} -cleanup {
    removeFile cpu_first.log
    removeFile cpu_second.log
} -result 184.56

test cpu-missing-line {a log without its CPU line fails} -body {
    set log [makeFile "Running\n" cpu_none.log]
    ctrl::flow_cpu [list $log]
} -cleanup {
    removeFile cpu_none.log
} -returnCodes error -result {cpu_none.log gives no CPU time}

test cpu-no-logs {a flow without logs fails} -body {
    ctrl::flow_cpu {}
} -returnCodes error -result {the flow left no step logs}

cleanupTests
