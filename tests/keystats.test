package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts keystats.tcl]

set cases [file join [temporaryDirectory] keystats_cases]
file mkdir $cases

proc write_keys {name lines} {
    set path [file join $::cases $name]
    set handle [open $path w]
    puts -nonewline $handle $lines
    close $handle
    return $path
}

# Hamming distance

test hamming-identical {identical keys are 0 apart} -body {
    keystats::hamming 10110010 10110010
} -result 0

test hamming-complementary {complementary keys differ in every bit} -body {
    keystats::hamming 10110010 01001101
} -result 8

test hamming-orders {unequal keys give the same distance in both orders} -body {
    list [keystats::hamming 11100000 10100011] [keystats::hamming 10100011 11100000]
} -result {3 3}

test hamming-lengths {keys of different lengths fail} -body {
    keystats::hamming 1011 10110
} -returnCodes error -result {keys of 4 and 5 bits}

# Three 8-bit keys: 11110000 and 11001100 differ in 4 bits, 11110000 and
# 00000000 in 4, 11001100 and 00000000 in 4, so the mean is 4 of 8 bits (50 %).
# With 10000000 in place of the last, the distances are 3, 3 and 4: 10/3 bits.

test pair-distances-hand {every pair of three keys, in order} -body {
    keystats::pair_distances {11110000 11001100 00000000}
} -result {4 4 4}

test pair-distances-unequal {unequal distances keep their pairs' order} -body {
    list [keystats::pair_distances {11110000 11001100 10000000}] [keystats::pair_distances {10000000 11001100 11110000}]
} -result {{4 3 3} {3 3 4}}

test pair-distances-one {one key makes no pair} -body {
    keystats::pair_distances {1010}
} -returnCodes error -result {1 keys make no pair}

test uniqueness-hand {mean distance of three keys in % of their length} -body {
    keystats::uniqueness {11110000 11001100 00000000}
} -result 50.0

test uniqueness-unequal {10/3 of 8 bits, whatever the order of the keys} -body {
    list [format %.6f [keystats::uniqueness {11110000 11001100 10000000}]] \
        [format %.6f [keystats::uniqueness {10000000 11110000 11001100}]]
} -result {41.666667 41.666667}

test uniqueness-identical {identical keys are not unique at all} -body {
    keystats::uniqueness {1010 1010 1010}
} -result 0.0

test uniqueness-complementary {two complementary keys are 100 % apart} -body {
    keystats::uniqueness {1010 0101}
} -result 100.0

test uniqueness-pairs {the count of ones per bit gives the mean over every pair} -body {
    set keys {1101001110 0111010010 1110001011 0001110101 1011100110}
    set distances [keystats::pair_distances $keys]
    set mean [expr {100.0 * [tcl::mathop::+ {*}$distances] / [llength $distances] / 10}]
    expr {abs([keystats::uniqueness $keys] - $mean) < 1e-9}
} -result 1

test uniqueness-one {one key has no uniqueness} -body {
    keystats::uniqueness {1010}
} -returnCodes error -result {1 keys make no pair}

# Reliability: the first read misses 1 bit of 8 and the second 2 of 8, so 87.5 and
# 75 %, mean 81.25 and worst 75 in either order.

test reliability-hand {agreement of each read with its enrolment} -body {
    keystats::reliabilities {11110000 10101010} {11110001 10101001}
} -result {87.5 75.0}

test reliability-worst-orders {the worst read, whichever key it belongs to} -body {
    list [keystats::mean_and_worst {87.5 75.0}] [keystats::mean_and_worst {75.0 87.5}]
} -result {{81.25 75.0} {81.25 75.0}}

test reliability-counts {enrolled keys and reads must pair up} -body {
    keystats::reliabilities {11110000 10101010} {11110000}
} -returnCodes error -result {2 enrolled keys against 1 reads}

# Masked reliability: key 1 masks its last two bits and misses one of the other
# six; key 2 masks nothing and misses one of eight. The flips at masked bits
# do not count: 12 of 14 kept bits agree, 85.7 %, and the worst key has 5 of 6.

test masked-hand {only bits unmasked at enrolment count} -body {
    lassign [keystats::masked_reliability {11110000 10101010} {00000011 00000000} {11100011 10101011}] pooled worst kept
    list [format %.4f $pooled] [format %.4f $worst] [format %.4f $kept]
} -result {85.7143 83.3333 87.5000}

test masked-worst-orders {the worst key in both orders} -body {
    lassign [keystats::masked_reliability {10101010 11110000} {00000000 00000011} {10101011 11100011}] pooled worst
    list [format %.4f $pooled] [format %.4f $worst]
} -result {85.7143 83.3333}

test masked-all {a fully masked key is left out of the worst, not counted as 0} -body {
    lassign [keystats::masked_reliability {1111 1010} {1111 0000} {0000 1010}] pooled worst kept
    list $pooled $worst $kept
} -result {100.0 100.0 50.0}

test masked-nothing-kept {every bit masked fails} -body {
    keystats::masked_reliability {1111} {1111} {1111}
} -returnCodes error -result {every bit is masked}

# Ones fraction: 5 ones in 16 bits, and 3 ones in the 6 unmasked bits

test ones-all {ones of all bits} -body {
    keystats::ones_fraction {11100000 10100000}
} -result 31.25

test ones-unmasked {ones of the unmasked bits only} -body {
    keystats::ones_fraction {11100000 10100000} {00011111 11111000}
} -result 50.0

test ones-masks-count {masks must pair up with keys} -body {
    keystats::ones_fraction {1110 1010} {0000}
} -returnCodes error -result {2 keys against 1 masks}

# Reading keys

test read-keys {two keys of 8 bits} -body {
    keystats::read_keys [write_keys good.txt "10110010\n01001101\n"] 8 2
} -result {10110010 01001101}

test read-keys-length {a key of the wrong length fails} -body {
    keystats::read_keys [write_keys short.txt "10110010\n0100110\n"] 8
} -returnCodes error -match glob -result {*line 2 has 7 bits, not 8}

test read-keys-character {a character other than 0 and 1 fails} -body {
    keystats::read_keys [write_keys garbled.txt "10110010\n01021101\n"] 8
} -returnCodes error -match glob -result {*line 2 holds a character other than 0 and 1}

test read-keys-empty {an empty file fails} -body {
    keystats::read_keys [write_keys empty.txt ""] 8
} -returnCodes error -match glob -result {*holds no keys}

test read-keys-blank-line {a blank line inside the file fails as a short key} -body {
    keystats::read_keys [write_keys blank.txt "10110010\n\n01001101\n"] 8
} -returnCodes error -match glob -result {*line 2 has 0 bits, not 8}

test read-keys-count {a file with another number of keys fails} -body {
    keystats::read_keys [write_keys three.txt "1011\n0100\n1111\n"] 4 2
} -returnCodes error -match glob -result {*holds 3 keys, not 2}

test read-keys-missing {a missing file fails} -body {
    keystats::read_keys [file join $cases no_such_keys.txt] 8
} -returnCodes error -match glob -result {no keys at *}

# Figures of a model folder, known keys: enrolment 1100 and 1010, reads 1101 and
# 1010, so the reads are 3 bits apart and hold 5 ones. The direct reads 0111 and
# 0011 are 1 bit apart.

test figures-folder {every figure from the model's files} -setup {
    set folder [file join $cases model_case]
    file mkdir $folder
    foreach {name text} {
        enrol_key "1100\n1010\n" enrol_mask "0001\n1000\n" read_key "1101\n1010\n" read_mask "0000\n0000\n"
        direct_enrol "0110\n0011\n" direct_read "0111\n0011\n"
    } {
        set handle [open [file join $folder $name.txt] w]
        puts -nonewline $handle $text
        close $handle
    }
} -body {
    set figures [keystats::figures $folder 4 2]
    lmap name {uniqueness_pct raw_reliability_pct raw_reliability_worst_pct masked_reliability_pct
               unmasked_bits_pct ones_pct ones_unmasked_pct direct_uniqueness_pct direct_raw_reliability_worst_pct direct_ones_pct} {
        format %.2f [dict get $figures $name]
    }
} -result {75.00 87.50 75.00 100.00 75.00 62.50 50.00 25.00 75.00 62.50}

test figures-folder-missing {a folder without a read fails} -setup {
    set folder [file join $cases model_case_missing]
    file mkdir $folder
    foreach name {enrol_key enrol_mask read_mask direct_enrol direct_read} {
        set handle [open [file join $folder $name.txt] w]
        puts $handle 1010
        close $handle
    }
} -body {
    keystats::figures $folder 4 1
} -returnCodes error -match glob -result {no keys at *read_key.txt}

file delete -force $cases
cleanupTests
