package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

test plots-without-gnuplot {make plots names the Debian package and stops before any run} -body {
    set empty [file join [temporaryDirectory] no_tools]
    file mkdir $empty
    set status [catch {exec env PATH=$empty [lindex [auto_execok make] 0] -s --no-print-directory -C $root plots 2>@1} output]
    list $status [lindex [split $output \n] 0] [regexp {signoff sim} $output]
} -cleanup {
    file delete -force $empty
} -result {1 {make plots: gnuplot is missing; on Debian it comes with the package gnuplot-nox (apt-get install gnuplot-nox)} 0}

cleanupTests
