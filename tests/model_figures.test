package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts model_figures.tcl]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A ramp run folder: 100 MHz clock with 100 ps edges, the ramp held at start until it is
# released 0.1 ns after the rising edge at 200 ns, where it jumps by bump and then falls
# step a period. The line meets start bump/step periods after the release, so the latency
# is 0.005 + bump/step periods from the edge, which crosses half the clock at 200.05 ns.
proc synthetic_ramp_run {folder start step bump {level 0.5} {bottom 0.3}} {
    file mkdir $folder
    set period 10e-9
    set release 200.1e-9
    set handle [open [file join $folder ramp_wave.txt] w]
    for {set k 0} {1} {incr k} {
        foreach phase {0.0 0.1e-9 0.2e-9 4.9e-9 5.0e-9 9.7e-9} {
            set time [expr {$k * $period + $phase}]
            if {$time < $release} {
                set ramp $start
            } else {
                set ramp [expr {$start + $bump - $step * ($time - $release) / $period}]
            }
            set clk [expr {$phase == 0.0 || $phase == 5.0e-9 ? 0.0 : ($phase < 4.95e-9 ? 1.2 : 0.0)}]
            puts $handle "$time $ramp $clk"
        }
        if {$ramp < $bottom} break
    }
    close $handle
    write_file [file join $folder run.log] "Circuit: ramp\nlevel_mv = [expr {$level * 1e3}]\nstart_mv = [expr {$start * 1e3}]\nfloor_mv = 400\n"
}

proc ramp_figures {figures} {
    list [format %.4f [dict get $figures start_v]] [format %.4f [expr {[dict get $figures step_v] * 1e3}]] \
        [format %.3f [dict get $figures latency]] [format %.3e [dict get $figures release_s]]
}

test ramp-known {start 1.2 V, 4 mV a period, the line leaves start 0.505 periods after the edge} -body {
    set folder [file join [temporaryDirectory] ramp_known]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3
    ramp_figures [model_figures::ramp $folder]
} -cleanup {file delete -force $folder} -result {1.2000 4.0000 0.505 2.000e-07}

test ramp-negative-latency {a ramp that drops 1 mV at its release leaves start early} -body {
    set folder [file join [temporaryDirectory] ramp_negative]
    synthetic_ramp_run $folder 1.2 4e-3 -1e-3
    ramp_figures [model_figures::ramp $folder]
} -cleanup {file delete -force $folder} -result {1.2000 4.0000 -0.245 2.000e-07}

test ramp-half-step {2 mV a period reads 2 mV, and the same jump takes twice the periods} -body {
    set folder [file join [temporaryDirectory] ramp_half]
    synthetic_ramp_run $folder 1.08 2e-3 2e-3 0.35 0.25
    ramp_figures [model_figures::ramp $folder]
} -cleanup {file delete -force $folder} -result {1.0800 2.0000 1.005 2.000e-07}

test ramp-window {a window given by the caller} -body {
    set folder [file join [temporaryDirectory] ramp_window]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3
    ramp_figures [model_figures::ramp $folder {0.7 0.9}]
} -cleanup {file delete -force $folder} -result {1.2000 4.0000 0.505 2.000e-07}

test ramp-same-step {the step equals the ramp bench's own on the same window} -body {
    set folder [file join [temporaryDirectory] ramp_same]
    synthetic_ramp_run $folder 1.2 3.9e-3 2.1e-3 0.48
    set run [conversion::ramp_run $folder]
    dict with run {}
    set bench [conversion::ramp_step $times $ramp $edges [expr {$level - 0.0625}] [expr {$level + 0.0625}]]
    expr {abs([dict get [model_figures::ramp $folder] step_v] - $bench) < 1e-12}
} -cleanup {file delete -force $folder} -result 1

test ramp-too-short {a run that ends above the window's low end fails} -body {
    set folder [file join [temporaryDirectory] ramp_short]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3 0.5 0.45
    model_figures::ramp $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {the ramp ends at *, above the window's low end*}

test ramp-no-wave {a run folder without its waveform fails} -body {
    set folder [file join [temporaryDirectory] ramp_no_wave]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3
    file delete [file join $folder ramp_wave.txt]
    model_figures::ramp $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {no table at *ramp_wave.txt}

test ramp-garbled-wave {a value that is not a number fails} -body {
    set folder [file join [temporaryDirectory] ramp_garbled]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3
    set handle [open [file join $folder ramp_wave.txt] a]
    puts $handle "3e-6 nan 1.2"
    close $handle
    model_figures::ramp $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*'nan' is not a number}

test ramp-no-start {a log without start_mv fails} -body {
    set folder [file join [temporaryDirectory] ramp_no_start]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3
    write_file [file join $folder run.log] "level_mv = 500\n"
    model_figures::ramp $folder
} -cleanup {file delete -force $folder} -returnCodes error -result {the log has no start_mv}

test ramp-wrong-start {a start level that the ramp does not hold fails} -body {
    set folder [file join [temporaryDirectory] ramp_wrong_start]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3
    write_file [file join $folder run.log] "level_mv = 500\nstart_mv = 1000\n"
    model_figures::ramp $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {the ramp does not sit at its start of 1.0 V*}

test ramp-window-above-start {a window that reaches the start fails} -body {
    set folder [file join [temporaryDirectory] ramp_high_window]
    synthetic_ramp_run $folder 1.2 4e-3 2e-3
    model_figures::ramp $folder {0.4 1.25}
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {the window's high end*}

test release-edge-after {a release just after an edge belongs to it} -body {
    model_figures::release_edge {0 10 20 30} 10.3 10
} -result 10

test release-edge-before {a release that leads its edge by a little still belongs to it} -body {
    model_figures::release_edge {0 10 20 30} 9.0 10
} -result 10

test release-edge-late {a departure late in the period belongs to the edge before} -body {
    model_figures::release_edge {0 10 20 30} 17.0 10
} -result 10

test release-edge-none {a departure before the first edge fails} -body {
    model_figures::release_edge {10 20 30} 2.0 10
} -returnCodes error -match glob -result {no rising clock edge*}

# sa_resolve logs as the measurement echoes them
test sense-negative-offset {offset, reference level and slope, with their signs} -body {
    set folder [file join [temporaryDirectory] sense_negative]
    file mkdir $folder
    write_file [file join $folder run.log] "resolve_ns = 2.1\nlevel_mv = 470.5\noffset_mv = -3.5\ntrip_slope_pct = -0.105\n"
    set figures [model_figures::sense $folder]
    lmap name {offset_v ref_v slope} {format %.6f [dict get $figures $name]}
} -cleanup {file delete -force $folder} -result {-0.003500 0.470500 -0.001050}

test sense-positive-offset {the other signs} -body {
    set folder [file join [temporaryDirectory] sense_positive]
    file mkdir $folder
    write_file [file join $folder run.log] "level_mv = 342.7\noffset_mv = 13.96\ntrip_slope_pct = 2.24\n"
    set figures [model_figures::sense $folder]
    lmap name {offset_v ref_v slope} {format %.6f [dict get $figures $name]}
} -cleanup {file delete -force $folder} -result {0.013960 0.342700 0.022400}

test sense-only-level {a run at the cell's own level alone gives no slope} -body {
    set folder [file join [temporaryDirectory] sense_level]
    file mkdir $folder
    write_file [file join $folder run.log] "level_mv = 470.5\noffset_mv = 0.4\n"
    set figures [model_figures::sense $folder 0]
    list [dict keys $figures] [catch {model_figures::sense $folder} message] $message
} -cleanup {file delete -force $folder} -result {{offset_v ref_v} 1 {the log has no trip_slope_pct}}

test sense-no-figures {a run that printed no figures fails} -body {
    set folder [file join [temporaryDirectory] sense_none]
    file mkdir $folder
    write_file [file join $folder run.log] "bisection bracket never closed at a level shift of 50 mV\n"
    model_figures::sense $folder
} -cleanup {file delete -force $folder} -returnCodes error -result {the log has no offset_mv}

test sense-garbled {an offset that is not a number fails} -body {
    set folder [file join [temporaryDirectory] sense_garbled]
    file mkdir $folder
    write_file [file join $folder run.log] "level_mv = 470.5\noffset_mv = nan\ntrip_slope_pct = 0.1\n"
    model_figures::sense $folder
} -cleanup {file delete -force $folder} -returnCodes error -result {offset_mv is 'nan', not a number}

test sense-no-log {a missing log fails} -body {
    model_figures::sense [file join [temporaryDirectory] sense_nowhere]
} -returnCodes error -match glob -result {no file at *run.log}

# The sa_resolve deck, moved and probed

test sense-deck-shift {the driving cell's supply moves by the shift given} -body {
    set deck [model_figures::sense_deck -0.012345]
    list [regexp -line {^vcell vddcell 0 \{vdd\+-0.012345\}$} $deck] \
        [regexp -line {^vcell vddcell 0 \{vdd\}$} $deck] \
        [regexp -line {^\.include .*/benches/lib/sa_measure\.spice$} $deck]
} -result {1 0 1}

test sense-deck-probe {a probe takes the measurement's place} -body {
    set deck [model_figures::sense_deck 0 "* probe"]
    list [regexp -line {^\* probe$} $deck] [regexp {sa_measure} $deck] \
        [regexp -line {^vcell vddcell 0 \{vdd\+0\}$} $deck]
} -result {1 0 1}

test sense-deck-missing {a deck without the cell's own supply line fails} -setup {
    set saved $bench::root
    set bench::root [file join [temporaryDirectory] sense_deck_root]
    file mkdir [file join $bench::root benches]
    set handle [open [file join $bench::root benches sa_resolve.sp] w]
    puts $handle "sa_resolve\nvcell vddcell 0 1.2\n.include \$ROOT/benches/lib/sa_measure.spice\n.end"
    close $handle
} -body {
    model_figures::sense_deck 0.01
} -cleanup {
    file delete -force $bench::root
    set bench::root $saved
} -returnCodes error -result {sa_resolve.sp has no line 'vcell vddcell 0 {vdd}'}

test sense-deck-measurement {the cell's supply moves and the measurement stays} -body {
    set deck [model_figures::sense_deck 0.0125]
    list [regexp -line {^vcell vddcell 0 \{vdd\+0\.0125\}$} $deck] [regexp -line {^\.include \S+/benches/lib/sa_measure\.spice$} $deck]
} -result {1 1}

test sense-deck-probe-replaces {the operating-point probe takes the measurement's place} -body {
    set deck [model_figures::sense_deck 0 "* probe"]
    list [regexp -line {^\* probe$} $deck] [regexp {sa_measure} $deck]
} -result {1 0}


# sa_resolve at a level, on a stand-in ngspice that reports the cell at 400 mV

proc stand_in_ngspice {folder own} {
    file mkdir $folder
    set path [file join $folder ngspice]
    write_file $path "#!/bin/sh\ncase \"\$2\" in\n  level.sp) echo 'cell_level_mv = $own' ;;\n  run.sp) echo 'level_mv = 412.5'; echo 'offset_mv = -3.25'; echo 'trip_slope_pct = 1.5' ;;\nesac\n"
    file attributes $path -permissions 0755
    set ::saved_path $::env(PATH)
    set ::env(PATH) $folder:$::env(PATH)
}

test sense-at-shift {the cell moves up by the level asked less its own, and the figures come back} -setup {
    stand_in_ngspice [file join [temporaryDirectory] stand_in] 400.0
} -body {
    set folder [file join [temporaryDirectory] sense_at]
    set figures [model_figures::sense_at $folder {} 0.4125]
    set deck [conversion::read_file [file join $folder run.sp]]
    list [regexp -line {^vcell vddcell 0 \{vdd\+0\.012500\}$} $deck] \
        [format %.6f [dict get $figures offset_v]] [format %.4f [dict get $figures ref_v]] \
        [format %.4f [dict get $figures slope]]
} -cleanup {
    set ::env(PATH) $::saved_path
    file delete -force $folder [file join [temporaryDirectory] stand_in]
} -result {1 -0.003250 0.4125 0.0150}

test sense-at-down {a level below the cell's own moves it down} -setup {
    stand_in_ngspice [file join [temporaryDirectory] stand_in] 430.0
} -body {
    set folder [file join [temporaryDirectory] sense_at_down]
    model_figures::sense_at $folder {} 0.4125
    regexp -line {^vcell vddcell 0 \{vdd\+-0\.017500\}$} [conversion::read_file [file join $folder run.sp]]
} -cleanup {
    set ::env(PATH) $::saved_path
    file delete -force $folder [file join [temporaryDirectory] stand_in]
} -result 1

test sense-at-no-level {a probe run that prints no level fails} -setup {
    stand_in_ngspice [file join [temporaryDirectory] stand_in] ""
} -body {
    model_figures::sense_at [file join [temporaryDirectory] sense_at_none] {} 0.4125
} -cleanup {
    set ::env(PATH) $::saved_path
    file delete -force [file join [temporaryDirectory] sense_at_none] [file join [temporaryDirectory] stand_in]
} -returnCodes error -result {the log has no cell_level_mv}

cleanupTests
