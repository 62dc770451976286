package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts run_column.tcl]
source $script
source [file join $root scripts conversion.tcl]

proc check {corner vdd temp pair seed args} {
    global script
    exec env PDK=ihp-sg13g2 COLUMN_CORNER=$corner COLUMN_VDD=$vdd COLUMN_TEMP=$temp COLUMN_PAIR=$pair COLUMN_SEED=$seed {*}$args tclsh $script --check
}

test good-arguments {the default conversion is accepted} -body {
    check mos_tt 1.2 27 3 1
} -result {}

test good-extremes {both ends of every range are accepted} -body {
    check mos_ss 1.08 -40 0 1
    check mos_ff 1.32 105 7 9
} -result {}

test wrong-corner {a kit that is not here is refused} -body {
    check nokit 1.2 27 3 1
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}

test wrong-supply {a supply above the range is refused} -body {
    check mos_tt 1.33 27 3 1
} -returnCodes error -match glob -result {*VDD=1.33 is not a supply*}

test wrong-temperature {a temperature below the range is refused} -body {
    check mos_tt 1.2 -41 3 1
} -returnCodes error -match glob -result {*TEMP=-41 is not a temperature*}

test wrong-pair {pair 8 does not exist} -body {
    check mos_tt 1.2 27 8 1
} -returnCodes error -match glob -result {*PAIR=8 is not a pair*}

test garbled-pair {a pair that is no number is refused} -body {
    check mos_tt 1.2 27 three 1
} -returnCodes error -match glob -result {*PAIR=three is not a pair*}

test wrong-seed {seed 0 is refused} -body {
    check mos_tt 1.2 27 3 0
} -returnCodes error -match glob -result {*SEED=0 is not a mismatch seed*}

test missing-argument {an empty argument is refused} -body {
    check mos_tt 1.2 27 "" 1
} -returnCodes error -match glob -result {*PAIR is not given*}

test wrong-kit {a kit other than ihp-sg13g2 is refused with a message} -body {
    check mos_tt 1.2 27 3 1 PDK=nokit
} -returnCodes error -result {make column: PDK=nokit: the column is designed on ihp-sg13g2 only}

test wrong-pdk-root {a PDK_ROOT without the kit is refused with a message, not a stack trace} -body {
    check mos_tt 1.2 27 3 1 PDK_ROOT=[file join [temporaryDirectory] nokit]
} -returnCodes error -match glob -result {make column: no ihp-sg13g2 models under *nokit}

test quote-through-make {a quote in CORNER is refused before any shell reads it} -body {
    set status [catch {exec make -s --no-print-directory -C $root column "CORNER=mos'ss" 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {make column: CORNER holds characters that a shell would read (mos'ss); it was not run}}

test make-syntax-through-make {make syntax in an argument is not expanded} -body {
    set status [catch {exec make -s --no-print-directory -C $root column {TEMP=$(shell echo 27)} 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {make column: TEMP holds characters that a shell would read ($(shell echo 27)); it was not run}}

test folders-of-their-own {two runs with the same arguments get two folders} -body {
    set base [file join [temporaryDirectory] column_runs]
    file delete -force $base
    set first [run_column::new_folder $base]
    set second [run_column::new_folder $base]
    list [file tail $first] [file tail $second] [file isdirectory $first]
} -cleanup {file delete -force $base} -result {run1 run2 1}

# The specification's own command line in a copy of the project with no build,
# with an ngspice that fails at once in place of the real one. The logic is
# built with TEMP=-40 on make's command line, and the run stops at its first
# simulation with one plain line that names the log.
test clean-build-command {make column CORNER=mos_ss VDD=1.08 TEMP=-40 PAIR=3 on a clean copy} -setup {
    set copy [file join [temporaryDirectory] clean_copy]
    file delete -force $copy
    file mkdir $copy
    exec tar -C $root --exclude=./build --exclude=./.git -cf - . | tar -C $copy -xf -
    set fake [file join [temporaryDirectory] fake_tools]
    file mkdir $fake
    set handle [open [file join $fake ngspice] w]
    puts $handle "#!/bin/sh\necho \"this ngspice only fails\"\nexit 1"
    close $handle
    file attributes [file join $fake ngspice] -permissions 0755
    set path "$fake:$::env(PATH)"
} -body {
    set command [list make --no-print-directory -C $copy column CORNER=mos_ss VDD=1.08 TEMP=-40 PAIR=3]
    set status [catch {exec env PATH=$path {*}$command 2>@1} output]
    set run [file join $copy build column mos_ss_1.08V_-40C_pair3_seed1 run1]
    set header [conversion::read_file [file join $run header.spice]]
    set again [catch {exec env PATH=$path {*}$command 2>@1}]
    list $status \
        [regexp {iverilog: Error} $output] \
        [file exists [file join $copy build rtl conv_ctrl_cosim.vvp]] \
        [regexp -line "^make column: ngspice failed on column.sp; the log is [string map {. \\.} $run]/column.log$" $output] \
        [regexp {while executing} $output] \
        [regexp -line {mos_ss_mismatch$} $header] \
        [regexp -line {cap_wcs_mismatch$} $header] \
        [regexp -line {^\.temp -40$} $header] \
        [regexp -line {^\.param vdd=1.08$} $header] \
        [regexp -line "^\\.option seed=1 [kit::spice_options [file join $root signoff potresidue.toml]]$" $header] \
        [regexp -line {^\.subckt column_array } [conversion::read_file [file join $run column_array.spice]]] \
        $again [file isdirectory $run] [file isdirectory [file join [file dirname $run] run2]]
} -cleanup {
    file delete -force $copy $fake
} -result {1 0 1 1 0 1 1 1 1 1 1 1 1 1}

cleanupTests
