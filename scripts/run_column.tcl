# make column: one pair converted at transistor level at the corner given.
# make passes its arguments in COLUMN_CORNER, COLUMN_VDD, COLUMN_TEMP,
# COLUMN_PAIR and COLUMN_SEED, so that no shell ever reads them.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]

namespace eval run_column {
    variable root $::root
    variable names {CORNER VDD TEMP PAIR SEED}
    variable processes {mos_tt tt mos_ss ss mos_ff ff mos_sf sf mos_fs fs}
}

# the arguments from the environment, each checked; errors are plain messages
proc run_column::arguments {} {
    variable names
    variable processes
    global env
    set arguments [dict create]
    foreach name $names {
        set key COLUMN_$name
        if {![info exists env($key)] || $env($key) eq ""} {
            error "$name is not given"
        }
        set value $env($key)
        if {![regexp {^[A-Za-z0-9_.+-]+$} $value]} {
            error "$name holds characters that a shell would read ([string range $value 0 40]); it was not run"
        }
        dict set arguments [string tolower $name] $value
    }
    dict with arguments {
        if {![dict exists $processes $corner]} {
            error "unknown corner '$corner'; the kit's sg13_lv corners are [join [dict keys $processes] {, }]"
        }
        if {![string is double -strict $vdd] || $vdd < 1.08 || $vdd > 1.32} {
            error "VDD=$vdd is not a supply of the column (1.08 to 1.32 V)"
        }
        if {![string is double -strict $temp] || $temp < -40 || $temp > 105} {
            error "TEMP=$temp is not a temperature of the column (-40 to 105 C)"
        }
        if {![string is integer -strict $pair] || $pair < 0 || $pair > 7} {
            error "PAIR=$pair is not a pair of the column (0 to 7)"
        }
        if {![string is integer -strict $seed] || $seed < 1} {
            error "SEED=$seed is not a mismatch seed (a positive integer)"
        }
    }
    return $arguments
}

# the kit, ngspice, the sign-off, any other tools named, and the sign-off's simulator options
proc run_column::tools {{others {}}} {
    variable root
    global env
    if {[info exists env(PDK)] && $env(PDK) ne "ihp-sg13g2"} {
        error "PDK=$env(PDK): the column is designed on ihp-sg13g2 only"
    }
    kit::models
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]
        if {![file readable $path]} {
            error "no $model.osdi under $env(PDK_ROOT)/ihp-sg13g2"
        }
    }
    foreach tool [concat ngspice signoff $others] {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    kit::spice_options [file join $root signoff potresidue.toml]
}

# A folder of its own for every run, so that two runs with the same arguments
# keep both results. mkdir without -p fails on an existing folder, which makes
# the choice safe against a run started at the same time.
proc run_column::new_folder {base} {
    file mkdir $base
    for {set number 1} {$number < 10000} {incr number} {
        set folder [file join $base run$number]
        if {![catch {exec mkdir $folder}]} {
            return $folder
        }
    }
    error "no free run folder under $base"
}

# The drawn array as the sign-off simulates it, extracted by the sign-off's own
# configuration and copied into the run folder at once, since every extraction
# writes to the same file.
proc run_column::extracted_array {folder} {
    variable root
    if {![file readable [file join $root build layout column_array.gds]]} {
        error "no layout of the array; run make layout-gds"
    }
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/potresidue.toml column_array 2>@1} log]
    cd $here
    set extracted [file join $root build extracted column_array.spice]
    if {$failed || ![file readable $extracted]} {
        error "the array could not be extracted: [lindex [split [string trim $log] \n] end]"
    }
    set path [file join $folder column_array.spice]
    file copy -force $extracted $path
    return $path
}

proc run_column::refuse {message} {
    puts stderr "make column: $message"
    exit 2
}

# The column bench in its own process, its progress passed on as it comes.
# Returns its figures; a failure leaves with the bench's one-line message.
proc run_column::progress {line} {
    if {![regexp {^column: \d} $line]} {
        return 0
    }
    puts "make $line"
    flush stdout
    return 1
}

proc run_column::convert {folder} {
    variable root
    if {[catch {bench::command [file join $root benches column.tcl] run_column::progress} figures]} {
        regsub {^column: } $figures {} message
        puts stderr "make column: [expr {$message eq {} ? "the conversion failed; the run is in $folder" : $message}]"
        exit 1
    }
    return $figures
}

proc run_column::main {argv} {
    variable root
    global env
    if {[llength $argv] > 1 || ([llength $argv] == 1 && [lindex $argv 0] ne "--check")} {
        refuse "usage: make column CORNER=mos_tt VDD=1.2 TEMP=27 PAIR=3 SEED=1"
    }
    if {[catch {arguments} arguments] || [catch {tools} options]} {
        refuse [expr {[info exists options] ? $options : $arguments}]
    }
    if {$argv eq "--check"} {
        return
    }
    dict with arguments {}
    set process [dict get $run_column::processes $corner]

    # passives follow the process as in the sign-off corners
    set passives [dict get {tt typ ss wcs ff bcs sf typ fs typ} $process]

    set cells {bias_bank ramp_gen sense_amp}
    foreach cell $cells {
        if {![file readable [file join $root build netlist $cell.spice]]} {
            refuse "no netlist of $cell; run make netlists"
        }
    }
    set folder [new_folder [file join $root build column "${corner}_${vdd}V_${temp}C_pair${pair}_seed$seed"]]
    if {[catch {extracted_array $folder} array]} {
        refuse $array
    }

    set handle [open [file join $folder header.spice] w]
    puts -nonewline $handle [kit::header $process $vdd $temp $seed $passives $options]
    close $handle

    set handle [open [file join $folder cells.spice] w]
    foreach path [concat [lmap cell $cells {file join $root build netlist $cell.spice}] [list $array]] {
        set netlist [open $path]
        puts $handle [read $netlist]
        close $netlist
    }
    close $handle

    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set env(COLUMN_PAIR) $pair
    puts "Converting pair $pair (cells [expr {2 * $pair}] and [expr {2 * $pair + 1}]) at $corner, $vdd V, $temp C, mismatch seed $seed"
    puts "Run folder $folder"
    flush stdout
    set figures [convert $folder]

    foreach name {count_a count_b difference_mv ideal_residue step_mv overflow masked key_bit residue} {
        if {![dict exists $figures $name]} {
            puts stderr "make column: the bench printed no $name; the run is in $folder"
            exit 1
        }
    }
    puts [format "N_A = %d counts, N_B = %d counts" [dict get $figures count_a] [dict get $figures count_b]]
    puts [format "V_B - V_A = %.3f mV at the operating point, %.3f counts at a step of %.4f mV" \
        [dict get $figures difference_mv] [dict get $figures ideal_residue] [dict get $figures step_mv]]
    puts [format "overflow %d, masked %d, key bit %d" [dict get $figures overflow] [dict get $figures masked] [dict get $figures key_bit]]
    puts [format "residue = %d counts" [dict get $figures residue]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    run_column::main $argv
}
