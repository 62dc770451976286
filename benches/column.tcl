# column: the pair with the largest DC difference converted end to end.
# The logic's Icarus image runs once in an ngspice session, so the pair is
# chosen in a DC run of its own before the conversion.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts signs.tcl]
source [file join $root scripts bench.tcl]

proc progress {time} {
    puts [format "column: %.2f us simulated" [expr {$time * 1e6}]]
    flush stdout
}

proc figures {} {
    global root env
    set folder $env(SIGNOFF_DIR)
    bench::prepare $folder
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

    # ngspice lowers the case of the image path, so the run folder links it under a plain name
    set image [file join $root build rtl conv_ctrl_cosim.vvp]
    if {![file exists $image]} {
        error "no logic image at $image; run make logic"
    }
    file delete [file join $folder conv_ctrl_cosim.vvp]
    file link -symbolic [file join $folder conv_ctrl_cosim.vvp] $image

    if {[info exists env(COLUMN_PAIR)] && $env(COLUMN_PAIR) ne ""} {
        set pair $env(COLUMN_PAIR)
    } else {
        set deck [bench::for_netlist [bench::body array_dc.sp] $env(SIGNOFF_NETLIST)]
        set levels [signs::read_levels [bench::run $folder choice "column, pair choice" $includes $deck] 16]
        set pair [signs::largest_pair [signs::pair_differences $levels]]
    }

    # IREF as a share of its nominal, which a sweep may set in the header
    set scale [expr {[regexp -line {^\.param\s+iref_scale\s*=} [conversion::read_file $env(SIGNOFF_HEADER)]] ? "" : ".param iref_scale=1\n"}]
    set bits [format ".param pair0=%d pair1=%d pair2=%d" [expr {$pair & 1}] [expr {($pair >> 1) & 1}] [expr {($pair >> 2) & 1}]]
    set deck "$scale$bits\n[bench::for_netlist [bench::body column.sp] $env(SIGNOFF_NETLIST)]"
    set log [bench::run $folder column "column, pair $pair" $includes $deck progress]

    set figures [conversion::column_figures $folder $pair]
    dict set figures analog_uw [conversion::log_value $log analog_uw]
    return $figures
}

if {[catch figures result]} {
    puts stderr "column: $result"
    exit 1
}
dict for {name value} $result {
    puts "$name = [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]"
}
