# sign_kept: the array's pair signs at this corner against the same seed at typical.
# Runs the array_dc deck twice, once under the sign-off header and once under
# our own typical header with the same seed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts signs.tcl]
source [file join $root scripts bench.tcl]

set folder $env(SIGNOFF_DIR)
set body [bench::for_netlist [bench::body array_dc.sp] $env(SIGNOFF_NETLIST)]
bench::prepare $folder

# pair differences of one run, after every level is checked against its window
proc differences {name header} {
    global folder body env
    set log [bench::run $folder $name "sign_kept, $name" [list $header $env(SIGNOFF_NETLIST)] $body]
    set levels [signs::read_levels $log 16]
    signs::check_window $levels [signs::read_supply $log]
    signs::pair_differences $levels
}

proc figures {} {
    global folder env
    set typical_header [file join $folder typical_header.spice]
    set handle [open $typical_header w]
    puts $handle [kit::typical_of [conversion::read_file $env(SIGNOFF_HEADER)]]
    close $handle

    set corner [differences corner $env(SIGNOFF_HEADER)]
    set typical [differences typical $typical_header]
    set figures [dict create]

    # at typical the two headers must draw the same devices
    if {$env(SIGNOFF_CORNER) eq "typ"} {
        set largest 0.0
        foreach a $corner b $typical {
            set largest [expr {max($largest, abs($a - $b))}]
        }
        dict set figures header_difference_uv [format %.6g [expr {$largest * 1e3}]]
        if {$largest != 0} {
            error "the sign-off header and the typical header give different levels at typical"
        }
    }

    lassign [signs::compare $typical $corner 12.0] checked flipped smallest
    signs::check_enough $checked
    dict set figures pairs_checked $checked
    dict set figures largest_typical_mv [format %.4f [signs::largest_offset $typical]]
    dict set figures smallest_kept_mv [format %.4f $smallest]
    dict set figures flipped_pairs $flipped
    return $figures
}

if {[catch figures result]} {
    puts stderr "sign_kept: $result"
    exit 1
}
dict for {name value} $result {
    puts "$name = $value"
}
