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

cleanupTests
