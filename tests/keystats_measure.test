package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts keystats_measure.tcl]

# Log lines by index

test indexed-order {values come back by index, whatever the print order} -body {
    measure::read_indexed "level 1 402.5\nlevel 0 400.0\nsupply_mv = 1200\n" level 2
} -result {400.0 402.5}

test indexed-fields {two values a line} -body {
    measure::read_indexed "trip 0 -3.5 20\ntrip 1 7.25 40\n" trip 2 2
} -result {{-3.5 20} {7.25 40}}

test indexed-missing {a missing index fails} -body {
    measure::read_indexed "level 0 400.0\nlevel 2 401.0\n" level 3
} -returnCodes error -result {no level 1 in the log}

test indexed-extra {an index beyond the count fails} -body {
    measure::read_indexed "level 0 400.0\nlevel 1 401.0\nlevel 2 402.0\n" level 2
} -returnCodes error -result {3 values of level, not 2}

test indexed-twice {an index printed twice fails} -body {
    measure::read_indexed "level 0 400.0\nlevel 0 401.0\n" level 1
} -returnCodes error -result {level 0 is printed twice}

test indexed-garbled {a value that is no number fails} -body {
    measure::read_indexed "level 0 400.0\nlevel 1 nan\n" level 2
} -returnCodes error -result {level 1 is 'nan', not a number}

test indexed-short {a line without its value fails} -body {
    measure::read_indexed "level 0\n" level 1
} -returnCodes error -result {unreadable line 'level 0'}

test trips-none {a bisection that printed no trip points fails} -body {
    measure::trip_offsets "bracket of sense amplifier 0 never closed\nkeystats_sa: no trip points\n" 1
} -returnCodes error -result {the bisection closed no bracket for 1 of 1 sense amplifiers}

test trips-missing {a log without trip points or their reason fails} -body {
    measure::trip_offsets "trip 1 2.5 40\n" 2
} -returnCodes error -result {no trip 0 in the log}

# Statistics of the regression

test sigma-known {sample sigma of 2, 4, 4, 4, 5, 5, 7, 9 is sqrt(32/7)} -body {
    format %.6f [measure::sigma {2 4 4 4 5 5 7 9}]
} -result 2.138090

# corner = 10 + 2 (typical - 2), exactly
test regression-exact {slope and means of an exact line, no residual} -body {
    set fit [measure::regression {1 2 3} {8 10 12}]
    lmap name {mean_typ sigma_typ mean slope residual} {format %.6f [dict get $fit $name]}
} -result {2.000000 1.000000 10.000000 2.000000 0.000000}

# The points 0 1 2 3 against 0 2 1 3 (both with mean 1.5) have a covariance sum
# of 4 and a variance sum of 5, so a slope of 0.8. The residuals -0.3, 0.9, -0.9
# and 0.3 square to 1.8 over 2 degrees of freedom: a residual sigma of sqrt(0.9).
test regression-residual {slope and residual sigma of a scattered set} -body {
    set fit [measure::regression {0 1 2 3} {0 2 1 3}]
    lmap name {slope residual} {format %.6f [dict get $fit $name]}
} -result {0.800000 0.948683}

test regression-orders {typical and corner are not interchangeable} -body {
    list [format %.3f [dict get [measure::regression {1 2 3} {2 4 6}] slope]] \
        [format %.3f [dict get [measure::regression {2 4 6} {1 2 3}] slope]]
} -result {2.000 0.500}

test regression-lengths {unequal counts fail} -body {
    measure::regression {1 2 3} {1 2}
} -returnCodes error -result {3 values at typical against 2 at the corner}

test regression-flat {typical values that do not vary fail} -body {
    measure::regression {1 1 1} {1 2 3}
} -returnCodes error -result {the typical values do not vary}

test rss-known {3, 4 and 12 together make 13} -body {
    measure::rss 3 4 12
} -result 13.0

test rss-negative {a negative noise fails} -body {
    measure::rss 3 -4
} -returnCodes error -result {noise -4 is negative}

# The model's arguments: cells at typical 400, 420, 440 mV (sigma 20) move to
# 300, 330, 360 at the corner (slope 1.5); offsets 1, -1, 3 move to 2, -2, 6.
# Noise estimates 300, 400 and 1200 uV make 1.3 mV, and the direct readout's
# 400 uV and twice 300 uV make 0.583 mV. Ramp and sa_resolve figures pass through
# in volts, periods and fractions.
proc block_figures {levels offsets start step latency offset ref slope} {
    dict create levels $levels offsets $offsets \
        ramp [dict create start_v $start step_v $step latency $latency] \
        sense [dict create offset_v $offset ref_v $ref slope $slope] \
        cell_noise_uv 300 amplifier_noise_uv 400 ramp_noise_uv 1200
}

test model-arguments {units and formulas of the model's arguments} -body {
    set typical [block_figures {400 420 440} {1 -1 3} 1.19 0.004 0.6 0.0021 0.421 -0.0011]
    set corner [block_figures {300 330 360} {2 -2 6} 1.07 0.0035 0.85 -0.0043 0.332 0.012]
    set arguments [measure::model_arguments $corner $typical]
    lmap name {cell_mean_typ cell_sigma_typ cell_mean cell_slope cell_residual offset_mean_typ offset_slope
               step_typ step start noise direct_noise latency_typ latency
               sense_offset_typ sense_offset sense_ref_typ sense_ref trip_slope_typ trip_slope} {
        format %.6g [dict get $arguments $name]
    }
} -result {0.42 0.02 0.33 1.5 0 0.001 2 0.004 0.0035 1.07 0.0013 0.000583095 0.6 0.85 0.0021 -0.0043 0.421 0.332 -0.0011 0.012}

test model-figures {figures in mV, periods and %, named after the model} -body {
    set arguments [dict create cell_mean_typ 0.42 cell_sigma_typ 0.02 cell_mean 0.33 cell_slope 1.5 cell_residual 0.001 \
        offset_mean_typ 0.001 offset_sigma_typ 0.012 offset_mean 0.002 offset_slope 0.9 offset_residual 0.003 \
        start_typ 1.19 start 1.07 step_typ 0.004 step 0.0035 latency_typ 0.6 latency 0.85 \
        noise_typ 0.0013 noise 0.0012 direct_noise_typ 0.0006 direct_noise 0.0005 \
        sense_offset_typ 0.0021 sense_offset -0.0043 sense_ref_typ 0.421 sense_ref 0.332 \
        trip_slope_typ -0.0011 trip_slope 0.012]
    set figures [measure::model_figures $arguments 3]
    lmap name {model_cell_sigma_mv model_cell_slope model_step_mv model_offset_sigma_mv model_noise_estimate_mv
               model_latency_typ model_latency model_offset_typ_mv model_offset_mv model_ref_typ_mv model_ref_mv
               model_trip_slope_typ_pct model_trip_slope_pct model_threshold_counts} {
        dict get $figures $name
    }
} -result {20 1.5 3.5 12 1.2 0.6 0.85 2.1 -4.3 421 332 -0.11 1.2 3}

test model-figures-prefix {every printed parameter of the model has the model_ prefix} -body {
    set arguments [dict create]
    foreach name {cell_mean_typ cell_sigma_typ cell_mean cell_slope cell_residual offset_mean_typ offset_sigma_typ
                  offset_mean offset_slope offset_residual start_typ start step_typ step latency_typ latency
                  noise_typ noise direct_noise_typ direct_noise sense_offset_typ sense_offset sense_ref_typ
                  sense_ref trip_slope_typ trip_slope} {
        dict set arguments $name 1
    }
    lsort -unique [lmap name [dict keys [measure::model_figures $arguments 3]] {string range $name 0 5}]
} -result model_

test model-arguments-no-sense {block figures without sa_resolve's fail} -body {
    set typical [block_figures {400 420 440} {1 -1 3} 1.19 0.004 0.6 0.0021 0.421 -0.0011]
    set corner [dict remove $typical sense]
    measure::model_arguments $corner $typical
} -returnCodes error -match glob -result {*sense*}

# The bisection of keystats_sa on stand-in comparators with known offsets

proc stand_in_offsets {name offsets {polarity 1} {vcn_mv 400}} {
    set folder [file join [temporaryDirectory] keystats_$name]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle [kit::header tt 1.2 27 "" typ [kit::spice_options [file join $measure::root signoff potresidue.toml]]]
    close $handle
    set body [measure::amplifiers_body [llength $offsets] $measure::steps $measure::bracket_mv 400 200 $vcn_mv]
    set index 0
    foreach offset $offsets {
        regsub -line "^(xsa$index .* sense_amp)\$" $body "\\1 offset=[expr {$offset / 1e3}] polarity=$polarity" body
        incr index
    }
    set netlist [file join $measure::root tests cases keystats_sa_stand_in.spice]
    set log [measure::run_deck $folder run "keystats_sa on stand-ins" $header $netlist $body]
    file delete -force $folder
    measure::trip_offsets $log [llength $offsets]
}

# Half the widest last bracket. The inputs have not quite settled when the difference is
# read, so a bracket closes a little less than halfway a step, and six steps from 80 mV
# leave up to 3.7 mV here, not 2.5 mV.
proc resolution_mv {} {
    return 2.0
}

test bisection-known {each amplifier's own offset, within the bisection's resolution} -body {
    set found [stand_in_offsets known {12.5 -30 0.3 55}]
    lmap offset $found expected {12.5 -30 0.3 55} {
        expr {abs($offset - $expected) < [resolution_mv] ? "ok" : $offset}
    }
} -result {ok ok ok ok}

test bisection-outside {an offset beyond the bracket leaves the run without trip points} -body {
    stand_in_offsets outside {5 95}
} -returnCodes error -result {the bisection closed no bracket for 1 of 2 sense amplifiers}

test bisection-inverted {an inverted decision closes no bracket} -body {
    stand_in_offsets inverted {5 -5} -1
} -returnCodes error -match glob -result {the bisection closed no bracket for * of 2 sense amplifiers}

test bisection-bias {a bias bank away from the cells' deck fails the run} -body {
    stand_in_offsets bias {5 -5} 1 300
} -returnCodes error -result {bias bank: vcn at 400 mV, not at 0.3 V}


# The seeded bisection through measure::amplifiers, with the stand-ins' offsets put in by an edit

proc stand_in_edit {offsets body} {
    set index 0
    foreach offset $offsets {
        regsub -line "^(xsa$index .* sense_amp)\$" $body "\\1 offset=[expr {$offset / 1e3}] polarity=1" body
        incr index
    }
    return $body
}

proc seeded_offsets {name offsets centres} {
    set folder [file join [temporaryDirectory] keystats_$name]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle [kit::header tt 1.2 27 "" typ [kit::spice_options [file join $measure::root signoff potresidue.toml]]]
    close $handle
    set netlist [file join $measure::root tests cases keystats_sa_stand_in.spice]
    set saved $measure::amplifiers
    set measure::amplifiers [llength $offsets]
    set failed [catch {measure::amplifiers $folder $header $netlist 400 200 400 $centres [list stand_in_edit $offsets]} result]
    set measure::amplifiers $saved
    set runs [lsort [lmap path [glob -nocomplain -directory $folder amplifiers*] {file tail $path}]]
    file delete -force $folder
    if {$failed} {
        error $result
    }
    list $result $runs
}

test seeded-known {trip points near their centres come from the seeded run alone} -body {
    lassign [seeded_offsets seeded {12.5 -30 0.3 55} {10 -27 -5 58}] found runs
    list [lmap offset $found expected {12.5 -30 0.3 55} {
        expr {abs($offset - $expected) < [resolution_mv] ? "ok" : $offset}
    }] $runs
} -result {{ok ok ok ok} amplifiers_seeded}

test seeded-moved {a trip point beyond its seeded bracket falls back to the full bisection} -body {
    lassign [seeded_offsets seeded_moved {12.5 -30} {12 -5.5}] found runs
    list [lmap offset $found expected {12.5 -30} {
        expr {abs($offset - $expected) < [resolution_mv] ? "ok" : $offset}
    }] $runs
} -result {{ok ok} {amplifiers amplifiers_seeded}}

test seeded-count {a centre list of the wrong length fails} -body {
    measure::amplifiers_body 2 3 10 400 200 300 {1 2 3}
} -returnCodes error -result {3 bracket centres for 2 sense amplifiers}

test seeded-garbled {a centre that is not a number fails} -body {
    measure::amplifiers_body 2 3 10 400 200 300 {1 x}
} -returnCodes error -result {bracket centre 'x' is not a number}

cleanupTests
