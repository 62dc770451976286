package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ramp_post.tcl]

proc write_margins {name text} {
    makeFile $text $name
}

# a ramp run folder that falls 4 mV a period from 1.2 V, level 0.7 V, as the deck writes it
proc write_ramp_run {folder} {
    set table {}
    for {set k 0} {$k < 200} {incr k} {
        foreach phase {0.0 4.9e-9 5.0e-9 9.7e-9} {
            set value [expr {1.2 - 4e-3 * ($k + $phase / 10e-9)}]
            lappend table "[expr {$k * 10e-9 + $phase}] $value [expr {$phase < 4.95e-9 ? 1.2 : 0.0}]"
        }
    }
    makeFile [join $table \n] ramp_wave.txt $folder
    makeFile "level_mv = 7.0e+02\nstart_mv = 1200\n" run.log $folder
}

# one device of each group, as the ramp deck writes them; the sink unit has the least room
set good "sink_cascode M2 0.263 0.112
sink_unit M3 0.159 0.1177
bank_cascode MRC 0.44 0.1118
bank_cascode MOC 0.58 0.1115
bank_unit MRB 0.163 0.1177
bank_unit MOB 0.166 0.1177
tail_ref_cascode MRNC 0.667 0.1113
tail_ref_unit MRN 0.167 0.1177
"

test margins-known {each group's margin is vds - vdss in mV, the worst over all groups last} -body {
    margins::figures [margins::read [write_margins good.txt $good]]
} -result {{sink_cascode_margin_mv = 151.00} {sink_unit_margin_mv = 41.30} {bank_cascode_margin_mv = 328.20} {bank_unit_margin_mv = 45.30} {tail_ref_cascode_margin_mv = 555.70} {tail_ref_unit_margin_mv = 49.30} {cascode_margin_mv = 41.30}}

test margins-worst-first {the smaller of two cascodes is kept when it comes first} -body {
    margins::worst {{bank_cascode MRC 0.020} {bank_cascode MOC 0.300}} bank_cascode
} -result {MRC 20.0}

test margins-worst-last {the smaller of two cascodes is kept when it comes last} -body {
    margins::worst {{bank_cascode MOC 0.300} {bank_cascode MRC 0.020}} bank_cascode
} -result {MRC 20.0}

test margins-triode {a device below its vdsat gives a negative margin} -body {
    lassign [margins::worst [margins::read [write_margins triode.txt "sink_cascode M2 0.105 0.137\n"]] sink_cascode] device margin
    list $device [format %.3f $margin]
} -result {M2 -32.000}

test margins-budget-met {every device at 30 mV or more passes} -body {
    margins::check {{sink_unit M3 0.030} {bank_cascode MRC 0.2}}
} -result {}

test margins-budget-missed {one device at 29 mV fails the run, whichever group it is in} -body {
    list [catch {margins::check {{bank_cascode MRC 0.2} {tail_ref_unit MRN 0.029}}} first] $first \
        [catch {margins::check {{tail_ref_unit MRN 0.029} {bank_cascode MRC 0.2}}} second] $second
} -result {1 {MRN is 29.0 mV above its vdsat, under the 30 mV budget} 1 {MRN is 29.0 mV above its vdsat, under the 30 mV budget}}

test margins-missing-file {no margins file fails} -body {
    margins::read [file join [temporaryDirectory] nosuchfile.txt]
} -returnCodes error -match glob -result {no margins at *}

test margins-empty-field {a device that ngspice could not find leaves empty fields, which fail} -body {
    margins::read [write_margins empty.txt "sink_cascode M2  \nsink_unit M3 0.159 0.1177\n"]
} -returnCodes error -match glob -result {*line 1 has 2 fields, not 4}

test margins-garbled {a value that is not a number fails} -body {
    margins::read [write_margins garbled.txt "sink_unit M3 0.159 nan\n"]
} -returnCodes error -match glob -result {*line 1: '0.159 nan' are not numbers}

test margins-unknown-group {a group the figures do not know fails} -body {
    margins::read [write_margins group.txt "cascodes M2 0.2 0.1\n"]
} -returnCodes error -match glob -result {*unknown group 'cascodes'}

test margins-group-absent {a group with no device fails rather than printing nothing} -body {
    margins::figures [margins::read [write_margins partial.txt "sink_cascode M2 0.263 0.112\n"]]
} -returnCodes error -result {no device of sink_unit in the margins}

test margins-post-needs-file {the post script with --margins fails on a ramp run without margins.txt} -body {
    set folder [makeDirectory no_margins]
    write_ramp_run $folder
    list [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::here .. scripts ramp_post.tcl] --margins 2>@1} output] \
        [regexp {step_mv = 4\.000} $output] [regexp {no margins at} $output]
} -result {1 1 1}

test margins-post-prints {the post script with --margins prints the step and every margin} -body {
    set folder [makeDirectory with_margins]
    write_ramp_run $folder
    makeFile $::good margins.txt $folder
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $::here .. scripts ramp_post.tcl] --margins]
    list [regexp {step_mv = 4\.000} $output] [regexp {cascode_margin_mv = 41\.30} $output]
} -result {1 1}

test margins-post-fails-budget {the post script prints the margins and then fails when one is under 30 mV} -body {
    set folder [makeDirectory low_margin]
    write_ramp_run $folder
    makeFile [string map {"sink_unit M3 0.159" "sink_unit M3 0.1377"} $::good] margins.txt $folder
    list [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_SEED= tclsh [file join $::here .. scripts ramp_post.tcl] --margins 2>@1} output] \
        [regexp {sink_unit_margin_mv = 20\.00} $output] [regexp {M3 is 20\.0 mV above its vdsat} $output]
} -result {1 1 1}

test margins-post-mismatch {a mismatch sample prints a margin under 30 mV and is not failed for it} -body {
    set folder [makeDirectory low_margin_seed]
    write_ramp_run $folder
    makeFile [string map {"sink_unit M3 0.159" "sink_unit M3 0.1377"} $::good] margins.txt $folder
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_SEED=9 tclsh [file join $::here .. scripts ramp_post.tcl] --margins]
    list [regexp {sink_unit_margin_mv = 20\.00} $output] [regexp {cascode_margin_mv = 20\.00} $output]
} -result {1 1}

cleanupTests
