# ctrl_bench: conv_ctrl against the column model's cycle form in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ctrl.tcl]

proc run_bench {} {
    global root env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    set image [file join $folder ctrl_bench.vvp]
    set log [file join $folder ctrl_bench.log]
    set sources [lmap name {model/column_model.sv rtl/conv_ctrl.sv tb/ctrl_bench.sv} {
        file join $root $name
    }]
    if {[catch {exec iverilog -g2012 -Wall -s ctrl_bench -o $image {*}$sources > $log.build 2>@1}]} {
        error "iverilog failed, see $log.build"
    }
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        error "the simulation failed, see $log"
    }
    return [ctrl::bench_figures [conversion::read_file $log]]
}

if {[catch run_bench result]} {
    puts stderr "ctrl_bench: $result"
    exit 1
}
dict for {name value} $result {
    puts "$name = $value"
}
