# array_dc: largest pair offset from the sixteen levels in the run log
source [file join [file dirname [info script]] signs.tcl]

proc figures {folder} {
    set log [signs::read_log $folder]
    set levels [signs::read_levels $log 16]
    lassign [signs::check_window $levels [signs::read_supply $log]] lowest highest
    list lowest_level_mv $lowest highest_level_mv $highest \
        pair_offset_mv [signs::largest_offset [signs::pair_differences $levels]]
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "array_post: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {figures $env(SIGNOFF_DIR)} result]} {
    puts stderr "array_post: $result"
    exit 1
}
foreach {name value} $result {
    puts "$name = [format %.6g $value]"
}
