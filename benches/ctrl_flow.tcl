# ctrl_flow: conv_ctrl through the stock sg13g2_stdcell flow to detailed routing, then the
# routed block timed at the slow and the fast corner, one corner loaded at a time

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ctrl.tcl]

proc run_flow {} {
    global root env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![file exists [file join $flow_home Makefile]]} {
        error "no OpenROAD flow at $flow_home"
    }
    set work [file join $folder flow]
    file delete -force $work
    file mkdir $work
    set cpu_format {CPU time: user %U sys %S}
    set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
                  CTRL_ROOT=$root WORK_HOME=$work]

    # GNU time counts every step's CPU, yosys and openroad alike
    set log [file join $folder flow.log]
    set cpu_logs [list [file join $folder flow.cpu]]
    if {[catch {exec env time -o [lindex $cpu_logs 0] -f $cpu_format {*}$make route > $log 2>@1}]} {
        error "the flow failed, see $log"
    }

    # Liberty and RC rules exactly as the flow took them
    set variables [exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES]
    foreach name {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES} {
        if {![regexp -line "^$name: (\\S+)\\s*\$" $variables -> path($name)]} {
            error "the flow gives no single file for $name"
        }
    }

    set design [file join ihp-sg13g2 conv_ctrl base]
    set results [file join $work results $design]
    set logs [file join $work logs $design]
    set figures [dict create]
    dict set figures route_violations \
        [ctrl::route_violations [conversion::read_file [file join $logs 5_2_route.json]]]

    if {![regexp -line {^set period ([0-9.]+)$} \
              [conversion::read_file [file join $root flow conv_ctrl.sdc]] -> period]} {
        error "the SDC sets no period"
    }
    set corners [dict create]
    foreach corner {slow fast} {
        set env(CTRL_LIBERTY) $path([string toupper $corner]_LIB_FILES)
        set env(CTRL_ODB) [file join $results 5_route.odb]
        set env(CTRL_SDC) [file join $root flow conv_ctrl.sdc]
        set env(CTRL_RCX_RULES) $path(RCX_RULES)
        set timing_log [file join $folder timing_$corner.log]
        lappend cpu_logs [file join $folder timing_$corner.cpu]
        if {[catch {exec env time -o [lindex $cpu_logs end] -f $cpu_format \
                        openroad -no_init -no_splash -threads 1 -exit \
                        [file join $root flow slack.tcl] > $timing_log 2>@1}]} {
            error "timing at the $corner corner failed, see $timing_log"
        }
        set text [conversion::read_file $timing_log]
        dict set corners $corner [ctrl::corner_figures $text $corner $period]
    }

    dict for {name worst} [ctrl::worst_slack $corners] {
        dict set figures $name [lindex $worst 0]
    }
    dict for {corner values} $corners {
        dict set figures setup_slack_${corner}_ns [dict get $values setup_slack_ns]
        dict set figures hold_slack_${corner}_ns [dict get $values hold_slack_ns]
    }

    # Slew, capacitance and fanout beyond Liberty's limits, reported only
    dict set figures electrical_violations [tcl::mathfunc::max {*}[lmap corner {slow fast} {
        dict get $corners $corner electrical_violations
    }]]
    set slow [dict get $corners slow]
    foreach name {cells cell_area_um2 core_area_um2} {
        dict set figures $name [dict get $slow $name]
    }
    dict set figures flow_cpu_min [format %.2f [expr {[ctrl::flow_cpu $cpu_logs] / 60.0}]]
    return $figures
}

if {[catch run_flow result]} {
    puts stderr "ctrl_flow: $result"
    exit 1
}
dict for {name value} $result {
    puts "$name = $value"
}
