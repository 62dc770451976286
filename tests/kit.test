package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts conversion.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts kit.tcl]

set slow_header {* slow_cold sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.include /kit/sg13g2_bondpad.lib
.option seed=3 method=gear
.temp -40
.param vdd=1.08
.param vddd=1.08}

test typical-of-slow {sections, temperature and supplies move, seed and options stay} -body {
    kit::typical_of $slow_header
} -result {* slow_cold sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.include /kit/sg13g2_bondpad.lib
.option seed=3 method=gear
.temp 27
.param vdd=1.2
.param vddd=1.2}

test typical-of-fast-plain {a fast corner without mismatch} -body {
    kit::typical_of ".lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerCAP.lib cap_bcs\n.temp 105"
} -result ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerCAP.lib cap_typ\n.temp 27"

test typical-of-unknown {an unknown section fails} -body {
    kit::typical_of ".lib /kit/cornerMOSlv.lib mos_nokit"
} -returnCodes error -match glob -result {unknown kit section*}

test typical-of-empty {a header with no kit section fails} -body {
    kit::typical_of ".temp 27\n.param vdd=1.2"
} -returnCodes error -result {the header names no kit section}

test header-unknown-process {an unknown process fails} -body {
    kit::header nokit 1.2 27 ""
} -returnCodes error -result {unknown process 'nokit'}

test header-mismatch-sections {a seed selects the mismatch sections} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
} -body {
    set text [kit::header ss 1.08 -40 4 wcs]
    list [regexp {mos_ss_mismatch} $text] [regexp {cap_wcs_mismatch} $text] [regexp {seed=4} $text] [regexp {dio_ss} $text]
} -cleanup {
    array set ::env $saved
} -result {1 1 1 1}

test header-options {options share the seed's line, as in the sign-off header} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
} -body {
    regexp -line -inline {^\.option.*$} [kit::header tt 1.2 27 7 typ "method=gear reltol=1e-4"]
} -cleanup {
    array set ::env $saved
} -result {{.option seed=7 method=gear reltol=1e-4}}

proc options_of {text} {
    set path [file join [temporaryDirectory] options.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set status [catch {kit::spice_options $path} result]
    file delete $path
    list $status $result
}

test spice-options-known {the options of the [spice] table and of no other} -body {
    options_of "include = \"x.toml\"\n\[library\]\noptions = \"wrong\"\n\n\[spice\]\noptions = \"method=gear reltol=1e-4\"  # sign-off\n\n\[\[bench\]\]\nname = \"a\"\n"
} -result {0 {method=gear reltol=1e-4}}

test spice-options-literal {a literal string is read too} -body {
    options_of "\[spice\]\noptions = 'reltol=1e-3'\n"
} -result {0 reltol=1e-3}

test spice-options-missing {a configuration without them fails} -body {
    options_of "\[library\]\ncells = \[\"a\"\]\n\[\[bench\]\]\noptions = \"x\"\n"
} -match glob -result {1 {*has 0 \[spice\] options lines, not one}}

test spice-options-garbled {an unterminated string fails} -body {
    options_of "\[spice\]\noptions = \"method=gear\n"
} -match glob -result {1 {*unreadable \[spice\] options*}}

test spice-options-no-file {a missing configuration fails} -body {
    kit::spice_options [file join [temporaryDirectory] nothing.toml]
} -returnCodes error -match glob -result {no configuration at *}

cleanupTests
