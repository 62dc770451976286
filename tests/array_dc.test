package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts signs.tcl]
source [file join $root scripts bench.tcl]

# The array_dc deck at typical without mismatch, with the pixel cell given,
# then its post script on the log. Returns the exit status and the output.
proc array_run {name pixel_cell} {
    global root
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    bench::prepare $folder
    set cells [file join $folder cells.spice]
    set handle [open $cells w]
    foreach path [list [file join $root build netlist bias_bank.spice] $pixel_cell] {
        puts $handle [conversion::read_file $path]
    }
    close $handle
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle [kit::header tt 1.2 27 "" typ "method=gear reltol=1e-4"]
    close $handle
    set log [bench::run $folder array_dc "array_dc, $name" [list $header $cells] [bench::body array_dc.sp]]
    set handle [open [file join $folder run.log] w]
    puts $handle $log
    close $handle
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts array_post.tcl] 2>@1} output]
    file delete -force $folder
    list $status $output
}

test array-dc-working {the schematic cell passes, with every level inside its window} -body {
    lassign [array_run array_working [file join $root build netlist pixel_cell.spice]] status output
    list $status [regexp -line {^lowest_level_mv = 4\d\d\.\d+$} $output] [regexp -line {^pair_offset_mv = } $output]
} -result {0 1 1}

test array-dc-dead-gate {a cell whose PMOS gate is tied to vdd reads 0 V everywhere and fails} -body {
    lassign [array_run array_dead_gate [file join $here cases pixel_cell_dead_gate.spice]] status output
    list $status [regexp {pair_offset_mv} $output] [regexp {cell 0 sits at -?0\.\d mV, outside 320\.0 to 700\.0 mV} $output]
} -result {1 0 1}

cleanupTests
