package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts signs.tcl]

test levels-in-order {levels come back by cell index, whatever the print order} -body {
    signs::read_levels "level1_mv = 402.5\nlevel0_mv = 400.0\nother = 3\n" 2
} -result {400.0 402.5}

test levels-missing {a missing cell fails} -body {
    signs::read_levels "level0_mv = 400.0\n" 2
} -returnCodes error -result {no level for cell 1}

test levels-garbled {a level that is no number fails} -body {
    signs::read_levels "level0_mv = 400.0\nlevel1_mv = nan\n" 2
} -returnCodes error -match glob -result {level1 is 'nan'*}

test differences-signed {B minus A, pair by pair} -body {
    signs::pair_differences {400 430 500 480}
} -result {30 -20}

test compare-kept {large pairs that keep their sign} -body {
    signs::compare {30 -20 5} {25 -14 -3} 12
} -result {2 0 14}

test compare-flipped-positive {a positive pair that turns negative} -body {
    signs::compare {30 -20} {-1 -18} 12
} -result {2 1 -1}

test compare-flipped-negative {the same flip in the other direction} -body {
    signs::compare {-30 20} {1 18} 12
} -result {2 1 -1}

test compare-threshold {a pair just under 12 mV is not checked} -body {
    signs::compare {11.99 12.0} {-5 6} 12
} -result {1 0 6}

test compare-lengths {unequal pair counts fail} -body {
    signs::compare {30 -20} {25} 12
} -returnCodes error -match glob -result {*pairs at typical*}

test largest-offset-orders {the largest magnitude, wherever it stands and whatever its sign} -body {
    list [signs::largest_offset {0.001 -0.004 0.002}] [signs::largest_offset {-0.004 0.001 0.002}] [signs::largest_offset {0.002 0.001 0.004}]
} -result {0.004 0.004 0.004}

test largest-offset-empty {no pairs fail} -body {
    signs::largest_offset {}
} -returnCodes error -result {no pairs}

test read-log-missing {a folder with no run log fails} -body {
    signs::read_log [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {no run log at*}

proc write_run {folder levels {supply 1200.0}} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    if {$supply ne ""} {
        puts $handle "supply_mv = $supply"
    }
    set cell 0
    foreach level $levels {
        puts $handle "level${cell}_mv = $level"
        incr cell
    }
    close $handle
}

proc array_post {folder} {
    exec env SIGNOFF_DIR=$folder tclsh [file join [file dirname [file normalize [info script]]] .. scripts array_post.tcl]
}

set typical_levels [lrepeat 16 484.0]

test window-typical {a working array at 1.2 V gives its lowest and highest level} -body {
    signs::check_window [lreplace $typical_levels 4 5 486.5 483.0] 1200.0
} -result {483.0 486.5}

test window-orders {lowest and highest wherever they stand} -body {
    list [signs::check_window {350 420 390} 1080.0] [signs::check_window {420 390 350} 1080.0]
} -result {{350 420} {350 420}}

test window-dead-low {a cell pulled to ground fails} -body {
    signs::check_window [lreplace $typical_levels 9 9 0.0] 1200.0
} -returnCodes error -match glob -result {cell 9 sits at 0.0 mV, outside 320.0 to 700.0 mV*}

test window-dead-high {a cell stuck at the supply fails} -body {
    signs::check_window [lreplace $typical_levels 0 0 1200.0] 1200.0
} -returnCodes error -match glob -result {cell 0 sits at 1200.0 mV*}

test window-follows-supply {the window moves with the corner's own supply} -body {
    list [signs::check_window {210 570} 1080.0] \
        [catch {signs::check_window {430 700} 1320.0}] \
        [catch {signs::check_window {450 830} 1320.0}] \
        [catch {signs::check_window {450 810} 1320.0}]
} -result {{210 570} 1 1 0}

test window-empty {no levels fail} -body {
    signs::check_window {} 1200.0
} -returnCodes error -result {no levels}

test supply-read {the supply the deck printed} -body {
    signs::read_supply "level0_mv = 484\nsupply_mv = 1.080000000e+03\n"
} -result 1.080000000e+03

test supply-missing {a log with no supply fails} -body {
    signs::read_supply "level0_mv = 484\n"
} -returnCodes error -result {the log has no supply_mv}

test supply-garbled {a supply that is no number fails} -body {
    signs::read_supply "supply_mv = 1.2.0\n"
} -returnCodes error -match glob -result {supply_mv is '1.2.0'*}

test enough-pairs {three pairs are enough, two and none are not} -body {
    list [signs::check_enough 3] [signs::check_enough 7] \
        [catch {signs::check_enough 2} message] $message \
        [catch {signs::check_enough 0}]
} -result {3 7 1 {only 2 pairs of 12 mV or more at typical, fewer than 3} 1}

test array-post-known {sixteen levels in a log give the window's figures and the largest pair offset} -body {
    set folder [file join [temporaryDirectory] array_run]
    write_run $folder [lreplace $typical_levels 4 5 486.5 483.0]
    array_post $folder
} -cleanup {file delete -force $folder} -result "lowest_level_mv = 483\nhighest_level_mv = 486.5\npair_offset_mv = 3.5"

test array-post-dead-cell {a dead cell gives no figure and a non-zero exit} -body {
    set folder [file join [temporaryDirectory] array_dead]
    write_run $folder [lreplace $typical_levels 6 6 0.0]
    list [catch {exec env SIGNOFF_DIR=$folder tclsh [file join [file dirname [file normalize [info script]]] .. scripts array_post.tcl] 2>@1} output] \
        [regexp {pair_offset_mv} $output] [regexp {cell 6 sits at 0.0 mV} $output]
} -cleanup {file delete -force $folder} -result {1 0 1}

test array-post-all-dead {every cell at 0 V, which gives a pair offset of 0, fails} -body {
    set folder [file join [temporaryDirectory] array_all_dead]
    write_run $folder [lrepeat 16 0.0]
    array_post $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*cell 0 sits at 0.0 mV*}

test array-post-short-log {a log with fifteen levels fails} -body {
    set folder [file join [temporaryDirectory] array_short]
    write_run $folder [lrepeat 15 484.0]
    array_post $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*no level for cell 15*}

test array-post-garbled-level {a level that is no number fails} -body {
    set folder [file join [temporaryDirectory] array_garbled]
    write_run $folder [lreplace $typical_levels 3 3 4.8e+0x2]
    array_post $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*level3 is '4.8e+0x2'*}

test array-post-no-supply {a log without the supply fails} -body {
    set folder [file join [temporaryDirectory] array_no_supply]
    write_run $folder $typical_levels ""
    array_post $folder
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*no supply_mv*}

cleanupTests
