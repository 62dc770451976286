# keystats: block figures of many instances at this corner and at typical, then the model's key statistics

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts keystats_measure.tcl]

set instances 1000
set bits 256

proc figures {} {
    global env instances bits
    set folder $env(SIGNOFF_DIR)
    set seed $env(SIGNOFF_SEED)
    if {![string is integer -strict $seed] || $seed < 1} {
        error "the mismatch seed is '$seed'; the key statistics need a mismatch sample"
    }

    # headers of this corner and of typical with the same seed
    set header $env(SIGNOFF_HEADER)
    set typical_header [file join $folder typical_header.spice]
    set handle [open $typical_header w]
    puts $handle [kit::typical_of [conversion::read_file $header]]
    close $handle
    set netlist $env(SIGNOFF_NETLIST)

    set corner [measure::header_figures [file join $folder corner] $header $netlist]
    set figures [dict create]

    # At typical both headers simulate alike. The cells are run under both and must
    # agree exactly, and the rest is then not run twice.
    if {[measure::header_text $header] eq [measure::header_text $typical_header]} {
        set typical_levels [lindex [measure::cells [file join $folder typical] $typical_header $netlist] 0]
        set largest 0.0
        foreach a [dict get $corner levels] b $typical_levels {
            set largest [expr {max($largest, abs($a - $b))}]
        }
        dict set figures header_difference_uv [format %.6g [expr {$largest * 1e3}]]
        if {$largest != 0} {
            error "the sign-off header and the typical header give different levels at typical"
        }
        set typical $corner
    } else {
        set typical [measure::header_figures [file join $folder typical] $typical_header $netlist [dict get $corner offsets]]
    }

    set arguments [measure::model_arguments $corner $typical]
    set figures [dict merge $figures [measure::model_figures $arguments $measure::threshold]]
    set image [measure::build_model [file join $folder model]]
    set model_seconds [measure::run_model $image [file join $folder model] $instances $bits $seed $measure::threshold $arguments]
    dict set figures model_seconds [format %.1f $model_seconds]

    dict for {name value} [keystats::figures [file join $folder model] $bits $instances] {
        dict set figures $name [format %.4f $value]
    }
    return $figures
}

if {[catch figures result]} {
    puts stderr "keystats: $result"
    exit 1
}
dict for {name value} $result {
    puts "$name = $value"
}
