# Figures of an end-to-end conversion, taken from the column bench's waveforms

namespace eval conversion {}

# a number that ngspice printed, and neither nan nor inf
proc conversion::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

# whitespace table from ngspice wrdata: one row of numbers a line, no header
proc conversion::read_table {path columns} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $handle
            error "$path line $number has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![finite $field]} {
                close $handle
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# key = value lines, as the deck writes them with echo
proc conversion::read_values {path} {
    if {![file readable $path]} {
        error "no values at $path"
    }
    set handle [open $path]
    set values [dict create]
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![finite $value]} {
            close $handle
            error "$path: unreadable line '$line'"
        }
        dict set values $name $value
    }
    close $handle
    return $values
}

proc conversion::column {rows index} {
    lmap row $rows {lindex $row $index}
}

# times where the signal crosses threshold going up (or down), linearly interpolated
proc conversion::crossings {times signal threshold {direction rise}} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $signal 0]
    foreach time [lrange $times 1 end] value [lrange $signal 1 end] {
        set up [expr {$previous < $threshold && $value >= $threshold}]
        set down [expr {$previous >= $threshold && $value < $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($threshold - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc conversion::sample {times signal at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $signal $low]
    set v1 [lindex $signal $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Straight line through the ramp sampled at the same phase of each period (just
# before the rising edges), between low and high, fitted by least squares, so
# the kickback ripple repeats in every sample and drops out of the slope.
# Returns the intercept (V) and the slope (V/s).
proc conversion::ramp_line {times ramp edges low high {ahead 0.2e-9}} {
    set sum_t 0.0
    set sum_v 0.0
    set sum_tt 0.0
    set sum_tv 0.0
    set count 0
    foreach edge $edges {
        set at [expr {$edge - $ahead}]
        if {$at < [lindex $times 0] || $at > [lindex $times end]} continue
        set value [sample $times $ramp $at]
        if {$value < $low || $value > $high} continue
        set sum_t [expr {$sum_t + $at}]
        set sum_v [expr {$sum_v + $value}]
        set sum_tt [expr {$sum_tt + $at * $at}]
        set sum_tv [expr {$sum_tv + $at * $value}]
        incr count
    }
    if {$count < 3} {
        error "only $count ramp samples between $low and $high V"
    }
    set slope [expr {($count * $sum_tv - $sum_t * $sum_v) / ($count * $sum_tt - $sum_t * $sum_t)}]
    if {$slope >= 0} {
        error "the ramp does not fall between $low and $high V"
    }
    return [list [expr {($sum_v - $slope * $sum_t) / $count}] $slope]
}

# Ramp fall in one clock period, from the fitted line and the mean period
proc conversion::ramp_step {times ramp edges low high {ahead 0.2e-9}} {
    set slope [lindex [ramp_line $times $ramp $edges $low $high $ahead] 1]
    set periods [lmap a [lrange $edges 0 end-1] b [lrange $edges 1 end] {expr {$b - $a}}]
    set period [expr {[tcl::mathop::+ {*}$periods] / [llength $periods]}]
    return [expr {-$slope * $period}]
}

# Residue against the ideal (V_B - V_A)/step. N = (V_start - V)/step + latency
# in both counts, so N_A - N_B = (V_B - V_A)/step.
proc conversion::count_error {residue level_a level_b step} {
    if {$step <= 0} {
        error "step $step is not positive"
    }
    return [expr {$residue - ($level_b - $level_a) / $step}]
}

# dec edges that fall in a clk-low half, where the latch must hold
proc conversion::dec_glitches {times dec clk threshold} {
    set edges [concat [crossings $times $dec $threshold rise] [crossings $times $dec $threshold fall]]
    set glitches 0
    foreach edge $edges {
        if {[sample $times $clk $edge] < $threshold} {
            incr glitches
        }
    }
    return $glitches
}

# bits read as 1 above half the logic supply, first bit least significant
proc conversion::word {voltages threshold {signed 0}} {
    set value 0
    set weight 1
    foreach voltage $voltages {
        if {$voltage > $threshold} {
            incr value $weight
        }
        set weight [expr {$weight * 2}]
    }
    if {$signed && $value >= $weight / 2} {
        incr value -$weight
    }
    return $value
}

# the value printed as "name = number" in an ngspice log; exactly one is expected
proc conversion::log_value {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        error "the log has no $name"
    }
    if {[llength $found] > 2} {
        error "the log has [expr {[llength $found] / 2}] values of $name"
    }
    set value [lindex $found 1]
    if {![finite $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

proc conversion::read_file {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# voltages of the nine result pins name0..name8
proc conversion::pin_bits {values name} {
    lmap bit {0 1 2 3 4 5 6 7 8} {dict get $values $name$bit}
}

# Figures of one end-to-end conversion from the files the column deck wrote in
# its run folder: the levels of every cell at the operating point, the result
# pins read after done, and the clk, ramp, dec, pre_n and column waveforms.
proc conversion::column_figures {folder pair} {
    set values [read_values [file join $folder column_values.txt]]
    set cell_a "level[expr {2 * $pair}]_mv"
    set cell_b "level[expr {2 * $pair + 1}]_mv"
    set names [list done_at key_bit masked overflow $cell_a $cell_b]
    foreach name {res count_a count_b} {
        for {set bit 0} {$bit < 9} {incr bit} {
            lappend names $name$bit
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "column_values.txt has no $name"
        }
    }
    set rows [read_table [file join $folder column_wave.txt] 6]
    set times [column $rows 0]
    set clk [column $rows 1]
    set ramp [column $rows 2]
    set dec [column $rows 3]
    set precharge [column $rows 4]
    set high [tcl::mathfunc::max {*}$clk]
    set half [expr {$high / 2}]

    set figures [dict create pair $pair]
    set level_a [expr {[dict get $values $cell_a] / 1e3}]
    set level_b [expr {[dict get $values $cell_b] / 1e3}]
    dict set figures level_a_mv [expr {$level_a * 1e3}]
    dict set figures level_b_mv [expr {$level_b * 1e3}]
    dict set figures difference_mv [expr {($level_b - $level_a) * 1e3}]
    dict set figures count_a [word [pin_bits $values count_a] $half]
    dict set figures count_b [word [pin_bits $values count_b] $half]
    dict set figures residue [word [pin_bits $values res] $half 1]
    foreach flag {key_bit masked overflow} {
        dict set figures $flag [expr {[dict get $values $flag] > $half}]
    }

    # The ramp of the count that ends lower passes both levels, so its slope is
    # fitted from the lower level to 20 mV above the higher one.
    set releases [crossings $times $precharge $half rise]
    set holds [crossings $times $precharge $half fall]
    if {[llength $releases] != 2 || [llength $holds] < 1} {
        error "pre_n rose [llength $releases] times and fell [llength $holds] times, not a whole conversion"
    }
    set done_at [dict get $values done_at]
    if {$level_a < $level_b} {
        set from [lindex $releases 0]
        set to [lindex [lmap hold $holds {expr {$hold > $from ? $hold : [continue]}}] 0]
        if {$to eq ""} {
            error "pre_n did not fall after the up count"
        }
    } else {
        set from [lindex $releases 1]
        set to $done_at
    }
    set edges [lmap edge [crossings $times $clk $half rise] {expr {$edge > $from && $edge < $to ? $edge : [continue]}}]
    set low [expr {min($level_a, $level_b)}]
    set top [expr {max($level_a, $level_b) + 0.02}]
    set step [ramp_step $times $ramp $edges $low $top]
    dict set figures step_mv [expr {$step * 1e3}]
    dict set figures ideal_residue [expr {($level_b - $level_a) / $step}]
    dict set figures count_error [expr {abs([count_error [dict get $figures residue] $level_a $level_b $step])}]

    # dec may move only while clk is high, from the start of the up count to done
    set first [lsearch -bisect -real $times [lindex $releases 0]]
    set last [lsearch -bisect -real $times $done_at]
    dict set figures dec_glitches [dec_glitches [lrange $times $first $last] [lrange $dec $first $last] [lrange $clk $first $last] $half]
    return $figures
}

# the ramp bench's run folder: the cell level and the ramp with its clock edges
proc conversion::ramp_run {folder} {
    set log [read_file [file join $folder run.log]]
    set rows [read_table [file join $folder ramp_wave.txt] 3]
    set clk [column $rows 2]
    set times [column $rows 0]
    dict create \
        level [expr {[log_value $log level_mv] / 1e3}] \
        times $times \
        ramp [column $rows 1] \
        edges [crossings $times $clk [expr {[tcl::mathfunc::max {*}$clk] / 2}] rise]
}
