package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches agree.tcl]

# Figures with an easy closed form: N = ceil((start - trip)/step + latency)
proc plain_figures {{offset 0.0} {slope 0.0}} {
    dict create start_v 1.2 step_v 4e-3 latency 0.5 offset_v $offset slope $slope ref_v 0.4
}

proc run_model {name figures level_a level_b {threshold 0}} {
    set folder [file join [temporaryDirectory] $name]
    set results [agree::model $folder $figures $level_a $level_b $threshold]
    file delete -force $folder
    lmap key {count_a count_b residue key_bit masked overflow} {dict get $results $key}
}

test agree-model-b-higher {levels 30 mV apart: counts 201 and 193} -body {
    run_model model_b_higher [plain_figures] 0.401 0.431
} -result {201 193 8 0 0 0}

test agree-model-a-higher {the same pair in the other order} -body {
    run_model model_a_higher [plain_figures] 0.431 0.401
} -result {193 201 -8 1 0 0}

test agree-model-offset {an offset of 1.4 mV moves both counts, here by a different amount} -body {
    run_model model_offset [plain_figures 1.4e-3] 0.401 0.431
} -result {200 193 7 0 0 0}

test agree-model-slope {a trip point that rises 10 % faster than the level adds a count} -body {
    run_model model_slope [plain_figures 0.0 0.1] 0.401 0.431
} -result {201 192 9 0 0 0}

test agree-model-slope-negative {and one that rises 10 % slower takes one} -body {
    run_model model_slope_negative [plain_figures 0.0 -0.1] 0.401 0.431
} -result {201 194 7 0 0 0}

test agree-model-threshold {a residue below the threshold is masked} -body {
    run_model model_threshold [plain_figures] 0.401 0.431 9
} -result {201 193 8 0 1 0}

test agree-model-overflow {a cell below the ramp's reach counts to 511} -body {
    run_model model_overflow [plain_figures] -1.0 0.431
} -result {511 193 318 0 1 1}

test agree-plusargs {every figure written out, none missing} -body {
    agree::plusargs [plain_figures -2e-3] 0.401 0.431 0
} -result {+start_v=1.2 +step_v=0.004 +latency=0.5 +offset_v=-0.002 +slope=0 +ref_v=0.4 +level_a=0.401 +level_b=0.431 +threshold=0}

test agree-plusargs-missing {a figure that the ramp run did not give fails} -body {
    agree::plusargs [dict remove [plain_figures] latency] 0.401 0.431 0
} -returnCodes error -result {the model has no latency}

test agree-results-missing {a model run without its residue fails} -body {
    agree::model_results "model_count_a = 201\nmodel_count_b = 193\nmodel_key_bit = 0\nmodel_masked = 0\nmodel_overflow = 0\n"
} -returnCodes error -result {the model printed no model_residue}

test agree-results-warning {a model run with a warning fails} -body {
    agree::model_results "WARNING: agree_model.sv:12: Invalid real value passed to \$value\$plusargs\nmodel_count_a = 0\nmodel_count_b = 0\nmodel_residue = 0\nmodel_key_bit = 0\nmodel_masked = 1\nmodel_overflow = 0\n"
} -returnCodes error -match glob -result {the model's run says: WARNING*}

test agree-results-garbled {a residue that is not an integer fails} -body {
    agree::model_results "model_count_a = 201\nmodel_count_b = 193\nmodel_residue = x\nmodel_key_bit = 0\nmodel_masked = 0\nmodel_overflow = 0\n"
} -returnCodes error -result {the model printed no model_residue}

test agree-plusargs-garbled {a figure that is not a number fails} -body {
    agree::plusargs [dict replace [plain_figures] step_v abc] 0.401 0.431 0
} -returnCodes error -result {step_v is 'abc', not a number}

test agree-count-error {both orders and both signs} -body {
    list [agree::count_error 3 5] [agree::count_error 5 3] [agree::count_error -3 3] [agree::count_error 7 7]
} -result {2 2 6 0}

proc values_file {folder lines} {
    file mkdir $folder
    set handle [open [file join $folder column_values.txt] w]
    puts -nonewline $handle [join $lines \n]\n
    close $handle
}

test agree-levels {cells 6 and 7 of pair 3, in volts and in order} -body {
    set folder [file join [temporaryDirectory] agree_levels]
    values_file $folder {"level5_mv = 4.9e+02" "level6_mv = 5.7341234567e+02" "level7_mv = 5.2656789e+02" "done_at = 5e-6"}
    lmap level [agree::levels $folder 3] {format %.10f $level}
} -cleanup {file delete -force $folder} -result {0.5734123457 0.5265678900}

test agree-levels-missing {a values file without cell B fails} -body {
    set folder [file join [temporaryDirectory] agree_levels_missing]
    values_file $folder {"level6_mv = 573.4"}
    agree::levels $folder 3
} -cleanup {file delete -force $folder} -returnCodes error -result {column_values.txt has no level7_mv}

test agree-levels-garbled {a level that is not a number fails} -body {
    set folder [file join [temporaryDirectory] agree_levels_garbled]
    values_file $folder {"level6_mv = 573.4" "level7_mv = nan"}
    agree::levels $folder 3
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*unreadable line 'level7_mv = nan'}

test agree-levels-bad-pair {a pair outside the column fails} -body {
    agree::levels [temporaryDirectory] 8
} -returnCodes error -result {pair '8' is not a pair of the column}

test agree-column-fails {a column bench that fails fails agree} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [file join [temporaryDirectory] agree_column]
    set env(SIGNOFF_HEADER) [file join [temporaryDirectory] no_header.spice]
    set env(SIGNOFF_NETLIST) [file join [temporaryDirectory] no_netlist.spice]
} -body {
    agree::column [file join [temporaryDirectory] agree_column]
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
    file delete -force [file join [temporaryDirectory] agree_column]
} -returnCodes error -match glob -result {the column bench failed*}

cleanupTests
