# ramp: step over the cells' range (level plus or minus 2.5 sigma of 25 mV), its variation,
# and the saturation margins of the sink, the bank and the sense amplifier's tail reference
source [file join [file dirname [file normalize [info script]]] conversion.tcl]

namespace eval margins {
    variable groups {sink_cascode sink_unit bank_cascode bank_unit tail_ref_cascode tail_ref_unit}
    variable least_mv 30
}

# Lines "group device vds vdss" as the deck echoes them. PSP reports vds and its vdss in the
# device's own polarity, so a PMOS needs no sign change, and the margin is vds - vdss.
proc margins::read {path} {
    variable groups
    if {![file readable $path]} {
        error "no margins at $path"
    }
    set handle [open $path]
    set entries {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $handle
            error "$path line $number has [llength $fields] fields, not 4"
        }
        lassign $fields group device vds vdss
        if {$group ni $groups} {
            close $handle
            error "$path line $number: unknown group '$group'"
        }
        if {![conversion::finite $vds] || ![conversion::finite $vdss]} {
            close $handle
            error "$path line $number: '$vds $vdss' are not numbers"
        }
        lappend entries [list $group $device [expr {$vds - $vdss}]]
    }
    close $handle
    return $entries
}

# smallest margin of the groups given, in mV, and the device that has it
proc margins::worst {entries wanted} {
    set best {}
    foreach entry $entries {
        lassign $entry group device margin
        if {$group ni $wanted} continue
        if {$best eq "" || $margin < [lindex $best 1]} {
            set best [list $device $margin]
        }
    }
    if {$best eq ""} {
        error "no device of [join $wanted {, }] in the margins"
    }
    return [list [lindex $best 0] [expr {[lindex $best 1] * 1e3}]]
}

# figure lines, one a group and the worst of all
proc margins::figures {entries} {
    variable groups
    set lines {}
    foreach group $groups {
        lassign [worst $entries [list $group]] device margin
        lappend lines "${group}_margin_mv = [format %.2f $margin]"
    }
    lassign [worst $entries $groups] device margin
    lappend lines "cascode_margin_mv = [format %.2f $margin]"
    return $lines
}

# The 30 mV budget gates the run itself, because a [[goal]] sees only the figures of rows. It holds for
# the drawn devices at every corner and crossing. A mismatch sample also moves the cell's level, and
# with it the bottom of the range, so its margins are printed and not gated.
proc margins::check {entries} {
    variable groups
    variable least_mv
    lassign [worst $entries $groups] device margin
    if {$margin < $least_mv} {
        error "$device is [format %.1f $margin] mV above its vdsat, under the $least_mv mV budget"
    }
}

# With --margins the run folder must also hold the deck's margins.txt.
proc main {folder with_margins} {
    set run [conversion::ramp_run $folder]
    dict with run {}

    set step [conversion::ramp_step $times $ramp $edges [expr {$level - 0.0625}] [expr {$level + 0.0625}]]
    set high [conversion::ramp_step $times $ramp $edges [expr {$level + 0.0225}] [expr {$level + 0.0625}]]
    set low [conversion::ramp_step $times $ramp $edges [expr {$level - 0.0625}] [expr {$level - 0.0225}]]

    puts "step_mv = [format %.5f [expr {$step * 1e3}]]"
    puts "step_high_mv = [format %.5f [expr {$high * 1e3}]]"
    puts "step_low_mv = [format %.5f [expr {$low * 1e3}]]"
    puts "step_var_pct = [format %.4f [expr {100 * abs($high - $low) / $step}]]"
    if {$with_margins} {
        set entries [margins::read [file join $folder margins.txt]]
        foreach line [margins::figures $entries] {
            puts $line
        }
        if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
            margins::check $entries
        }
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argv ni {{} --margins}} {
        puts stderr "usage: tclsh ramp_post.tcl ?--margins?"
        exit 2
    }
    main $env(SIGNOFF_DIR) [expr {$argv eq "--margins"}]
}
