# Pair signs of one mismatch seed at a corner against the same seed at typical

source [file join [file dirname [info script]] conversion.tcl]

namespace eval signs {
    # A working cell sits at vdd - Vsg of its PMOS. Vsg is largest at slow_cold,
    # where the nominal level may sit as low as 0.30 V at 1.08 V (vdd - 0.78 V);
    # 2.5 sigma of cell spread (25 mV) and the ramp sink's 40 mV below that put
    # the sink's floor at vdd - 0.88 V. Above vdd - 0.50 V the reset and select
    # switches stop conducting. A level outside these is a dead cell.
    variable floor_below_supply_mv 880.0
    variable ceiling_below_supply_mv 500.0

    # With a pair sigma of about 36 mV, three pairs in four are 12 mV or more, so
    # an array of 8 pairs checks 6 on average and fewer than 3 in about 0.5 % of
    # draws. The four fixed seeds check 4 to 7.
    variable least_checked 3
}

# levels of cells 0..15 from lines "levelN_mv = value"
proc signs::read_levels {text cells} {
    set levels [dict create]
    foreach {match index value} [regexp -all -inline -line {^\s*level(\d+)_mv\s*=\s*(\S+)\s*$} $text] {
        if {![conversion::finite $value]} {
            error "level$index is '$value', not a number"
        }
        dict set levels $index $value
    }
    set list {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        if {![dict exists $levels $cell]} {
            error "no level for cell $cell"
        }
        lappend list [dict get $levels $cell]
    }
    return $list
}

# V_B - V_A of each disjoint pair (2p, 2p+1)
proc signs::pair_differences {levels} {
    set differences {}
    foreach {a b} $levels {
        if {$b eq ""} {
            error "an odd number of cells"
        }
        lappend differences [expr {$b - $a}]
    }
    return $differences
}

# Pairs of at least `least` mV at typical, how many changed sign at the
# corner, and the smallest difference at the corner taken in the typical
# direction (negative where a pair flipped)
proc signs::compare {typical corner least} {
    if {[llength $typical] != [llength $corner]} {
        error "[llength $typical] pairs at typical against [llength $corner] at the corner"
    }
    set checked 0
    set flipped 0
    set smallest ""
    foreach at_typical $typical at_corner $corner {
        if {abs($at_typical) < $least} continue
        incr checked
        set kept [expr {$at_typical > 0 ? $at_corner : -$at_corner}]
        if {$kept <= 0} {
            incr flipped
        }
        if {$smallest eq "" || $kept < $smallest} {
            set smallest $kept
        }
    }
    return [list $checked $flipped $smallest]
}

# largest |V_B - V_A| of any pair
proc signs::largest_offset {differences} {
    if {[llength $differences] == 0} {
        error "no pairs"
    }
    tcl::mathfunc::max {*}[lmap difference $differences {expr {abs($difference)}}]
}

# the supply that the deck printed as supply_mv
proc signs::read_supply {text} {
    set supply [conversion::log_value $text supply_mv]
    if {$supply <= 0} {
        error "supply_mv is $supply"
    }
    return $supply
}

# lowest and highest level; a level outside the window of a working cell fails
proc signs::check_window {levels supply_mv} {
    variable floor_below_supply_mv
    variable ceiling_below_supply_mv
    if {[llength $levels] == 0} {
        error "no levels"
    }
    set floor [expr {$supply_mv - $floor_below_supply_mv}]
    set ceiling [expr {$supply_mv - $ceiling_below_supply_mv}]
    set cell 0
    foreach level $levels {
        if {$level < $floor || $level > $ceiling} {
            error [format "cell %d sits at %.1f mV, outside %.1f to %.1f mV, where a working cell can be at %.3f V" \
                $cell $level $floor $ceiling [expr {$supply_mv / 1e3}]]
        }
        incr cell
    }
    return [list [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
}

# a sample that checks too few pairs cannot show that signs are kept
proc signs::check_enough {checked} {
    variable least_checked
    if {$checked < $least_checked} {
        error "only $checked pairs of 12 mV or more at typical, fewer than $least_checked"
    }
    return $checked
}

proc signs::read_log {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "no run log at $path"
    }
    conversion::read_file $path
}

# index of the pair with the largest |V_B - V_A|, the first one on a tie
proc signs::largest_pair {differences} {
    set largest [largest_offset $differences]
    return [lsearch -exact [lmap difference $differences {expr {abs($difference) == $largest}}] 1]
}
