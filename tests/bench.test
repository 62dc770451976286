package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

# An ngspice that prints the given lines and exits with the given status, first
# on the PATH for the test's body
proc fake_ngspice {lines status} {
    set folder [file join [temporaryDirectory] fake_ngspice]
    file mkdir $folder
    set handle [open [file join $folder ngspice] w]
    puts $handle "#!/bin/sh"
    foreach line $lines {
        puts $handle "echo '$line'"
    }
    puts $handle "exit $status"
    close $handle
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

proc run_fake {lines status {report ""}} {
    set tools [fake_ngspice $lines $status]
    set folder [file join [temporaryDirectory] fake_run]
    file mkdir $folder
    set saved $::env(PATH)
    set ::env(PATH) "$tools:$saved"
    set failed [catch {bench::run $folder deck "test deck" {} "" $report} result]
    set ::env(PATH) $saved
    file delete -force $folder $tools
    list $failed $result
}

test run-aborted-transient {an aborted transient fails, though ngspice exits with 0} -body {
    run_fake {{doAnalyses: TRAN:  Timestep too small; time = 8.4e-07, timestep = 2.5e-22} {simulation aborted}} 0
} -match glob -result {1 {ngspice failed on deck.sp (doAnalyses: TRAN:  Timestep too small; time = 8.4e-07, timestep = 2.5e-22); the log is */fake_run/deck.log}}

test run-error-line {an error line fails} -body {
    run_fake {{level = 1} {Error: no such vector v(x)}} 0
} -match glob -result {1 {ngspice failed on deck.sp (Error: no such vector v(x)); the log is *deck.log}}

test run-exit-status {a non-zero exit fails, with the log named} -body {
    run_fake {{level = 1}} 1
} -match glob -result {1 {ngspice failed on deck.sp; the log is *deck.log}}

test run-progress {progress lines reach the report in order, and the log comes back} -body {
    set ::reported {}
    set result [run_fake {{progress: 5e-07} {level = 1} {progress: 1e-06}} 0 {lappend ::reported}]
    list {*}$result $::reported
} -result [list 0 "progress: 5e-07\nlevel = 1\nprogress: 1e-06" {5e-07 1e-06}]

# netlists written for the fitting tests
proc netlist_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set deck_body ".include /project/spice/column_array.spice\n.include /project/benches/lib/parts.spice\nsave v(xarray.x0.vo) v(xcolumn.xarray.x12.vin)\nlet a = v(xarray.x3.vo)"

test fit-flat-array {an extracted array drops the schematic include and flattens the cell probes} -body {
    set netlist [netlist_file flat.spice "* extracted\n.subckt column_array vdd vss col\nX0 x0_vo x0_vin vdd vdd sg13_lv_pmos w=0.5u l=3u\n.ends\n.subckt bias_bank vdd vss\nx1 a b pixel_cell\n.ends\n"]
    bench::for_netlist $deck_body $netlist
} -result ".include /project/benches/lib/parts.spice\nsave v(xarray.x0_vo) v(xcolumn.xarray.x12_vin)\nlet a = v(xarray.x3_vo)"

test fit-schematic-array {a schematic array in the netlist drops the include and keeps the probes} -body {
    set netlist [netlist_file hierarchical.spice ".subckt column_array vdd vss col\nx0 vdd vss vp vbsf vbamp rst0 sel0 col pixel_cell\n.ends column_array\n"]
    bench::for_netlist $deck_body $netlist
} -result ".include /project/benches/lib/parts.spice\nsave v(xarray.x0.vo) v(xcolumn.xarray.x12.vin)\nlet a = v(xarray.x3.vo)"

test fit-no-array {a netlist without the array leaves the deck as it is} -body {
    set netlist [netlist_file cells.spice ".subckt pixel_cell vdd vss\n.ends\n"]
    expr {[bench::for_netlist $deck_body $netlist] eq $deck_body}
} -result 1

test fit-missing-netlist {a missing netlist fails} -body {
    bench::for_netlist $deck_body [file join [temporaryDirectory] no_such.spice]
} -returnCodes error -match glob -result {no netlist at *no_such.spice}

test fit-unterminated-array {an array without .ends fails} -body {
    set netlist [netlist_file cut.spice ".subckt column_array vdd vss col\nX0 x0_vo x0_vin vdd vdd sg13_lv_pmos\n"]
    bench::for_netlist $deck_body $netlist
} -returnCodes error -match glob -result {column_array in *cut.spice has no .ends}

foreach name {flat.spice hierarchical.spice cut.spice cells.spice} {
    file delete [file join [temporaryDirectory] $name]
}

cleanupTests
