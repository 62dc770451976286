package require tcltest
namespace import ::tcltest::*

# the sa_resolve measurement on the behavioural comparator of cases/, with known answers
namespace eval sa_measure {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable logs
    array set logs {}
}

# The tail cases hold a kit PMOS, so the run folder gets the kit's typical models and the
# start-up file that loads its compiled devices.
proc sa_measure::kit_files {folder} {
    source [file join [file dirname $sa_measure::cases] .. scripts kit.tcl]
    makeFile [kit::header tt 1.2 27 ""] kit_header.sp $folder
    makeFile [kit::spiceinit] .spiceinit $folder
}

# ngspice log of one case deck, run once
proc sa_measure::log {name} {
    variable cases
    variable logs
    if {![info exists logs($name)]} {
        set deck [file join $cases sa_measure_$name.sp]
        if {![file exists $deck]} {
            error "no deck $deck"
        }
        kit_files [temporaryDirectory]
        set here [pwd]
        cd [temporaryDirectory]
        catch {exec ngspice -b $deck 2>@1} output
        cd $here
        set logs($name) $output
    }
    return $logs($name)
}

# the figures printed as 'name = number', in the order asked
proc sa_measure::figures {name args} {
    set printed [dict create]
    foreach {line figure value} [regexp -all -line -inline {^(\w+) = (\S+)$} [log $name]] {
        dict set printed $figure $value
    }
    lmap figure $args {
        if {![dict exists $printed $figure]} {
            error "no $figure from $name"
        }
        dict get $printed $figure
    }
}

# -result is a list of value and tolerance pairs, one for each figure
proc sa_measure::near {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected number $actual {
        if {![string is double -strict $number] || !(abs($number - $value) <= $tolerance)} {
            return 0
        }
    }
    return 1
}
customMatch sa_near sa_measure::near

# The decision delays below add 12 ps: 1 ps each in the adc_bridge and the d_dff, and dec crosses
# half the supply about 10 ps into its 20 ps edge.

test sa-measure-positive-trip {a +7.3 mV offset at a 350 mV level} -body {
    sa_measure::figures positive level_mv offset_mv trip_mv
} -match sa_near -result {350 0.01 7.3 0.015 357.3 0.02}

test sa-measure-negative-trip {a -12.6 mV offset at a 420 mV level} -body {
    sa_measure::figures negative level_mv offset_mv trip_mv
} -match sa_near -result {420 0.01 -12.6 0.015 407.4 0.02}

test sa-measure-rise-slower {dec rises in 1.6 ns and falls in 0.9 ns, so resolve_ns is the rise} -body {
    sa_measure::figures positive up_ns down_ns resolve_ns
} -match sa_near -result {1.612 0.002 0.912 0.002 1.612 0.002}

test sa-measure-fall-slower {dec rises in 0.9 ns and falls in 1.6 ns, so resolve_ns is the fall} -body {
    sa_measure::figures negative up_ns down_ns resolve_ns
} -match sa_near -result {0.912 0.002 1.612 0.002 1.612 0.002}

test sa-measure-shifted-flat {a flat offset gives trip points 45 mV apart and no slope} -body {
    sa_measure::figures positive trip_lo_mv trip_hi_mv trip_slope_pct
} -match sa_near -result {312.3 0.05 402.3 0.05 0 0.11}

test sa-measure-slope {an offset that grows by 2.3% of the level} -body {
    sa_measure::figures slope offset_mv trip_lo_mv trip_hi_mv trip_slope_pct
} -match sa_near -result {3.1 0.015 257.065 0.05 349.135 0.05 2.3 0.11}

# The ramp input drains through its 100 kohm drive with a time constant of 101 ns (1.01 pF), so a
# kick made at 0.2 ns past the edge has 0.8 mV x exp(-1.41 ns / 101 ns) = 0.789 mV left when dec
# crosses. The column's 10 Mohm keeps nearly all of its kick.

test sa-measure-kick-up-larger {the larger kickback comes with the rising decision} -body {
    sa_measure::figures positive kick_ramp_mv kick_col_mv
} -match sa_near -result {0.789 0.003 -1.4 0.005}

test sa-measure-kick-down-larger {the larger kickback comes with the falling decision} -body {
    sa_measure::figures negative kick_ramp_mv kick_col_mv
} -match sa_near -result {-0.789 0.003 1.4 0.005}

test sa-measure-droop-high {dec holds 5 mV below the supply and 2 mV above ground} -body {
    sa_measure::figures positive dec_droop_mv
} -match sa_near -result {5 0.01}

test sa-measure-droop-low {dec holds 2 mV below the supply and 5 mV above ground} -body {
    sa_measure::figures negative dec_droop_mv
} -match sa_near -result {5 0.01}

test sa-measure-power {1.2 V across 120 kohm, then 240 kohm} -body {
    concat [sa_measure::figures positive power_uw] [sa_measure::figures negative power_uw]
} -match sa_near -result {12 0.01 6 0.01}

test sa-measure-never-flips {a comparator that never flips gives no figure} -body {
    list [regexp {bracket never closed at a level shift of 0 mV} [sa_measure::log never]] \
        [catch {sa_measure::figures never resolve_ns}]
} -result {1 1}

test sa-measure-inverted {dec of the wrong sign gives no figure} -body {
    list [regexp {bracket never closed} [sa_measure::log inverted]] \
        [catch {sa_measure::figures inverted resolve_ns}]
} -result {1 1}

test sa-measure-slow {a decision still pending when clk falls gives no figure} -body {
    list [regexp {no decision 1 mV past the trip point before clk fell} [sa_measure::log slow]] \
        [catch {sa_measure::figures slow resolve_ns}]
} -result {1 1}

test sa-measure-overdrive {both timed decisions sit 1 mV past the trip point} -body {
    concat [sa_measure::figures positive up_od_mv down_od_mv] [sa_measure::figures negative up_od_mv down_od_mv]
} -match sa_near -result {1 0.005 -1 0.005 1 0.005 -1 0.005}

# 10.2 mV through 10 fF onto 0.52 pF moves the column 0.196 mV between the trim and the edge.
test sa-measure-drift {a column that jumps after the last trim misses the overdrive and gives no figure} -body {
    list [regexp {a timed decision missed its 1 mV overdrive: up 0\.80\d* mV, down -1\.19\d* mV} [sa_measure::log drift]] \
        [catch {sa_measure::figures drift resolve_ns}]
} -result {1 1}

test sa-measure-tail-saturated {the tail margin is the model's vds - vdss of the named device} -body {
    lassign [sa_measure::figures tail tail_margin_mv model_margin_mv] measured model
    list [expr {abs($measured - $model) < 0.01}] [expr {$measured > 50 && $measured < 200}]
} -result {1 1}

test sa-measure-tail-triode {a tail source in triode gives a negative margin} -body {
    lassign [sa_measure::figures triode tail_margin_mv model_margin_mv] measured model
    list [expr {abs($measured - $model) < 0.01}] [expr {$measured < -20}]
} -result {1 1}

test sa-measure-tail-missing {a tail device that is not in the deck gives no figure} -body {
    list [regexp {no tail device n.xnotail.nsg13_lv_pmos} [sa_measure::log notail]] \
        [catch {sa_measure::figures notail resolve_ns}] [catch {sa_measure::figures notail tail_margin_mv}]
} -result {1 1 1}

test sa-measure-single-level {a deck that sets only_level gets the trip point and times without the slope} -body {
    list [sa_measure::near {350 0.01 357.3 0.02 1.612 0.002 0.912 0.002} \
        [sa_measure::figures single level_mv trip_mv up_ns down_ns]] [catch {sa_measure::figures single trip_slope_pct}]
} -result {1 1}

test sa-measure-missing-deck {a case without a deck fails} -body {
    sa_measure::log nosuchcase
} -returnCodes error -match glob -result {no deck *sa_measure_nosuchcase.sp}

cleanupTests
