# make keystats: block figures and the model's key statistics at the three corners
# make passes its arguments in KEYSTATS_INSTANCES, KEYSTATS_BITS, KEYSTATS_SEED and
# KEYSTATS_THRESHOLD, so that no shell ever reads them.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts keystats_measure.tcl]
source [file join $root scripts run_column.tcl]

namespace eval keystats_run {
    variable root $::root

    # the sign-off's corners: process, supply, temperature and passives
    variable corners {
        typ       {tt 1.2  27  typ}
        slow_cold {ss 1.08 -40 wcs}
        fast_hot  {ff 1.32 105 bcs}
    }
}

proc keystats_run::integer_argument {name low high} {
    global env
    set key KEYSTATS_$name
    if {![info exists env($key)] || $env($key) eq ""} {
        error "$name is not given"
    }
    set value $env($key)
    if {![regexp {^[0-9]+$} $value] || [string length $value] > 9} {
        error "$name=[string range $value 0 40] is not a whole number"
    }
    set value [scan $value %d]
    if {$value < $low || $value > $high} {
        error "$name=$value is outside $low to $high"
    }
    return $value
}

proc keystats_run::arguments {} {
    set instances [integer_argument INSTANCES 2 100000]
    set bits [integer_argument BITS 8 4096]
    if {$bits % 8 != 0} {
        error "BITS=$bits is not a whole number of columns of 8 pairs"
    }
    set seed [integer_argument SEED 1 999999999]
    set threshold [integer_argument THRESHOLD 0 255]
    dict create instances $instances bits $bits seed $seed threshold $threshold
}

proc keystats_run::refuse {message} {
    puts stderr "make keystats: $message"
    exit 2
}

proc keystats_run::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc keystats_run::main {argv} {
    variable root
    variable corners
    if {[llength $argv] > 1 || ([llength $argv] == 1 && [lindex $argv 0] ne "--check")} {
        refuse "usage: make keystats INSTANCES=1000 BITS=256 SEED=1 THRESHOLD=3"
    }
    if {[catch {arguments} arguments] || [catch {run_column::tools {iverilog vvp}} options]} {
        refuse [expr {[info exists options] ? $options : $arguments}]
    }
    if {$argv eq "--check"} {
        return
    }
    dict with arguments {}

    foreach cell {pixel_cell bias_bank ramp_gen sense_amp} {
        if {![file readable [file join $root build netlist $cell.spice]]} {
            refuse "no netlist of $cell; run make netlists"
        }
    }
    set folder [run_column::new_folder [file join $root build keystats]]
    if {[catch {run_column::extracted_array $folder} array]} {
        refuse $array
    }
    set handle [open [file join $folder cells.spice] w]
    foreach path [concat [lmap cell {pixel_cell bias_bank ramp_gen sense_amp} {file join $root build netlist $cell.spice}] [list $array]] {
        set netlist [open $path]
        puts $handle [read $netlist]
        close $netlist
    }
    close $handle
    set netlist [file join $folder cells.spice]
    puts "Key statistics of $instances instances of $bits bits, mismatch seed $seed, threshold $threshold counts"
    puts "Run folder $folder"
    flush stdout

    set image [measure::build_model [file join $folder model]]
    set blocks [dict create]
    set results [dict create]
    set lines {}
    dict for {corner setting} $corners {
        lassign $setting process vdd temp passives
        set header [write [file join $folder $corner.spice] [kit::header $process $vdd $temp $seed $passives $options]]
        puts "$corner: block figures of [set measure::cells] cells and [set measure::amplifiers] sense amplifiers"
        flush stdout
        set started [clock milliseconds]
        if {[catch {measure::header_figures [file join $folder $corner] $header $netlist} figures]} {
            puts stderr "make keystats: $corner: $figures"
            exit 1
        }
        dict set blocks $corner $figures
        set arguments [measure::model_arguments $figures [dict get $blocks typ]]
        set model_folder [file join $folder model $corner]
        if {[catch {measure::run_model $image $model_folder $instances $bits $seed $threshold $arguments} seconds]
            || [catch {keystats::figures $model_folder $bits $instances} statistics]} {
            puts stderr "make keystats: $corner: [expr {[info exists statistics] ? $statistics : $seconds}]"
            exit 1
        }
        dict set results $corner $statistics
        puts [format "%s: simulations %.0f s, model %.1f s for %d instances of %d bits" $corner \
            [expr {([clock milliseconds] - $started) / 1e3 - $seconds}] $seconds $instances $bits]
        dict for {name value} [measure::model_figures $arguments $threshold] {
            lappend lines "$corner $name $value"
        }
        lappend lines "$corner model_seconds [format %.1f $seconds]"
        lappend lines "$corner model_seed $seed"
        dict for {name value} $statistics {
            lappend lines "$corner $name [format %.4f $value]"
        }
        unset -nocomplain statistics
    }

    set table [keystats::table [dict keys $corners] $results $threshold]
    write [file join $folder figures.txt] "[join $lines \n]\n"
    write [file join $folder table.txt] "$table\n"
    puts ""
    puts $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    keystats_run::main $argv
}
