# Hamming distance, uniqueness, reliability and ones fraction of model keys

namespace eval keystats {}

# One key a line, each exactly `bits` characters of 0 and 1. A file with another
# number of lines than `count` fails too, unless count is empty.
proc keystats::read_keys {path bits {count ""}} {
    if {![file readable $path]} {
        error "no keys at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set keys [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        error "$path holds no keys"
    }
    set number 0
    foreach key $keys {
        incr number
        if {[string length $key] != $bits} {
            error "$path line $number has [string length $key] bits, not $bits"
        }
        if {![regexp {^[01]+$} $key]} {
            error "$path line $number holds a character other than 0 and 1"
        }
    }
    if {$count ne "" && [llength $keys] != $count} {
        error "$path holds [llength $keys] keys, not $count"
    }
    return $keys
}

proc keystats::check_lengths {first second} {
    if {[string length $first] != [string length $second]} {
        error "keys of [string length $first] and [string length $second] bits"
    }
}

proc keystats::hamming {first second} {
    check_lengths $first $second
    set distance 0
    foreach a [split $first ""] b [split $second ""] {
        if {$a ne $b} {
            incr distance
        }
    }
    return $distance
}

# Distances of every pair of keys, for the histogram. The keys become integers so
# that one exclusive or compares a whole pair.
proc keystats::pair_distances {keys} {
    if {[llength $keys] < 2} {
        error "[llength $keys] keys make no pair"
    }
    set first [lindex $keys 0]
    foreach key $keys {
        check_lengths $first $key
    }
    set numbers [lmap key $keys {expr "0b$key"}]
    set distances {}
    set remaining [lrange $numbers 1 end]
    foreach number [lrange $numbers 0 end-1] {
        foreach other $remaining {
            lappend distances [string length [string map {0 {}} [format %llb [expr {$number ^ $other}]]]]
        }
        set remaining [lrange $remaining 1 end]
    }
    return $distances
}

# Ones at every bit position over all keys
proc keystats::column_ones {keys} {
    set bits [string length [lindex $keys 0]]
    set ones [lrepeat $bits 0]
    foreach key $keys {
        check_lengths [lindex $keys 0] $key
        set position 0
        foreach character [split $key ""] {
            if {$character eq "1"} {
                lset ones $position [expr {[lindex $ones $position] + 1}]
            }
            incr position
        }
    }
    return $ones
}

# Mean Hamming distance over all pairs of keys, in % of the key length. A bit
# position with k ones among n keys differs in k(n - k) of the n(n - 1)/2 pairs,
# which gives the same mean as comparing every pair.
proc keystats::uniqueness {keys} {
    set count [llength $keys]
    if {$count < 2} {
        error "$count keys make no pair"
    }
    set bits [string length [lindex $keys 0]]
    set sum 0
    foreach ones [column_ones $keys] {
        incr sum [expr {$ones * ($count - $ones)}]
    }
    expr {100.0 * $sum / ($count * ($count - 1) / 2.0) / $bits}
}

# Per-key agreement of reads with the enrolment, in %
proc keystats::reliabilities {enrolled reads} {
    if {[llength $enrolled] != [llength $reads] || [llength $enrolled] == 0} {
        error "[llength $enrolled] enrolled keys against [llength $reads] reads"
    }
    lmap key $enrolled read $reads {
        expr {100.0 * (1.0 - double([hamming $key $read]) / [string length $key])}
    }
}

# Mean and worst of a list
proc keystats::mean_and_worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    list [expr {$sum / [llength $values]}] [tcl::mathfunc::min {*}$values]
}

# Agreement over the bits unmasked at enrolment: all of them together, and the
# worst key. A key with every bit masked has no reliability of its own.
proc keystats::masked_reliability {enrolled masks reads} {
    if {[llength $enrolled] != [llength $reads] || [llength $enrolled] != [llength $masks] || [llength $enrolled] == 0} {
        error "[llength $enrolled] enrolled keys, [llength $masks] masks and [llength $reads] reads"
    }
    set kept 0
    set agreed 0
    set worst ""
    foreach key $enrolled mask $masks read $reads {
        check_lengths $key $mask
        check_lengths $key $read
        set key_kept 0
        set key_agreed 0
        foreach a [split $key ""] m [split $mask ""] b [split $read ""] {
            if {$m eq "1"} continue
            incr key_kept
            if {$a eq $b} {
                incr key_agreed
            }
        }
        if {$key_kept > 0} {
            set reliability [expr {100.0 * $key_agreed / $key_kept}]
            if {$worst eq "" || $reliability < $worst} {
                set worst $reliability
            }
        }
        incr kept $key_kept
        incr agreed $key_agreed
    }
    if {$kept == 0} {
        error "every bit is masked"
    }
    list [expr {100.0 * $agreed / $kept}] $worst [expr {100.0 * $kept / ([llength $enrolled] * [string length [lindex $enrolled 0]])}]
}

# Ones in % of all bits, or of the bits whose mask is 0
proc keystats::ones_fraction {keys {masks ""}} {
    if {[llength $keys] == 0} {
        error "no keys"
    }
    if {$masks eq ""} {
        set masks [lmap key $keys {string repeat 0 [string length $key]}]
    } elseif {[llength $masks] != [llength $keys]} {
        error "[llength $keys] keys against [llength $masks] masks"
    }
    set ones 0
    set kept 0
    foreach key $keys mask $masks {
        check_lengths $key $mask
        foreach bit [split $key ""] masked [split $mask ""] {
            if {$masked eq "1"} continue
            incr kept
            if {$bit eq "1"} {
                incr ones
            }
        }
    }
    if {$kept == 0} {
        error "every bit is masked"
    }
    expr {100.0 * $ones / $kept}
}

# Every figure of one corner from the model's files in `folder`. Uniqueness and
# ones fraction are those of the keys read at the corner, the unmasked bits are
# those of the enrolment, and reliability compares the read with the enrolment.
proc keystats::figures {folder bits instances} {
    foreach name {enrol_key enrol_mask read_key read_mask direct_enrol direct_read} {
        set $name [read_keys [file join $folder $name.txt] $bits $instances]
    }
    lassign [mean_and_worst [reliabilities $enrol_key $read_key]] raw_mean raw_worst
    lassign [masked_reliability $enrol_key $enrol_mask $read_key] masked masked_worst kept
    lassign [mean_and_worst [reliabilities $direct_enrol $direct_read]] direct_mean direct_worst
    dict create \
        uniqueness_pct [uniqueness $read_key] \
        raw_reliability_pct $raw_mean \
        raw_reliability_worst_pct $raw_worst \
        masked_reliability_pct $masked \
        masked_reliability_worst_pct $masked_worst \
        unmasked_bits_pct $kept \
        ones_pct [ones_fraction $read_key] \
        ones_unmasked_pct [ones_fraction $read_key $enrol_mask] \
        direct_uniqueness_pct [uniqueness $direct_read] \
        direct_raw_reliability_pct $direct_mean \
        direct_raw_reliability_worst_pct $direct_worst \
        direct_ones_pct [ones_fraction $direct_read]
}

# One table, a corner a row: this readout beside the direct sense amplifier
proc keystats::table {corners results threshold} {
    set format "%-10s | %7s %7s %7s %7s %7s | %7s %7s %7s"
    set lines {}
    lappend lines "Key statistics (model), threshold $threshold counts, in %"
    lappend lines [format $format "" "" "this" "readout" "" "" "direct" "sense" "amplifier"]
    lappend lines [format $format corner unique worst masked ones ones unique worst ones]
    lappend lines [format $format "" "" raw rel. all unmask. "" raw all]
    foreach corner $corners {
        set figures [dict get $results $corner]
        set row [list $corner]
        foreach name {uniqueness_pct raw_reliability_worst_pct masked_reliability_pct ones_pct ones_unmasked_pct
                      direct_uniqueness_pct direct_raw_reliability_worst_pct direct_ones_pct} {
            lappend row [format %.3f [dict get $figures $name]]
        }
        lappend lines [format $format {*}$row]
    }
    join $lines \n
}
