# agree: one pair converted end to end on transistors against the model's noiseless residue

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]
source [file join $root scripts model_figures.tcl]

namespace eval agree {
    variable root $::root
}

# The column bench itself, in a folder of its own. It picks the pair with the largest DC
# difference and prints its figures, which come back as a dict.
proc agree::progress {line} {
    if {![regexp {^column: \d} $line]} {
        return 0
    }
    puts "agree, $line"
    flush stdout
    return 1
}

proc agree::column {folder} {
    variable root
    global env
    file mkdir $folder
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $folder
    unset -nocomplain env(COLUMN_PAIR)
    set failed [catch {bench::command [file join $root benches column.tcl] agree::progress} figures]
    set env(SIGNOFF_DIR) $saved
    if {$failed} {
        error "the column bench failed ($figures); its runs are in $folder"
    }
    foreach name {pair level_a_mv level_b_mv residue count_a count_b step_mv count_error key_bit masked overflow} {
        if {![dict exists $figures $name] || ![conversion::finite [dict get $figures $name]]} {
            error "the column bench printed no $name"
        }
    }
    return $figures
}

# The pair's levels in volts, at full precision from the column run's own values file, since
# the bench prints six digits
proc agree::levels {folder pair} {
    if {![string is integer -strict $pair] || $pair < 0 || $pair > 7} {
        error "pair '$pair' is not a pair of the column"
    }
    set values [conversion::read_values [file join $folder column_values.txt]]
    lmap cell [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
        if {![dict exists $values level${cell}_mv]} {
            error "column_values.txt has no level${cell}_mv"
        }
        expr {[dict get $values level${cell}_mv] / 1e3}
    }
}

# The ramp deck, run on until the ramp is below the window's low end
proc agree::ramp {folder includes window} {
    file mkdir $folder
    bench::prepare $folder
    set end [format %.6f [expr {[lindex $window 0] - 0.01}]]
    set line "let const.end_level = v(col) - 0.0825"
    set deck [bench::body ramp.sp [list $line "$line\nif const.end_level > $end\n  let const.end_level = $end\nend"]]
    if {[string first "let const.end_level = $end" $deck] < 0} {
        error "ramp.sp has no line '$line' to lower its end"
    }
    bench::run $folder run "agree, ramp" $includes $deck
    return [model_figures::ramp $folder $window]
}

# The plusargs of the model's run, every number written out in full
proc agree::plusargs {figures level_a level_b threshold} {
    set arguments {}
    foreach name {start_v step_v latency offset_v slope ref_v} {
        if {![dict exists $figures $name]} {
            error "the model has no $name"
        }
        if {![conversion::finite [dict get $figures $name]]} {
            error "$name is '[dict get $figures $name]', not a number"
        }
        lappend arguments +$name=[format %.12g [dict get $figures $name]]
    }
    foreach value [list $level_a $level_b] {
        if {![conversion::finite $value]} {
            error "level '$value' is not a number"
        }
    }
    if {![string is integer -strict $threshold]} {
        error "threshold '$threshold' is not an integer"
    }
    lappend arguments +level_a=[format %.12g $level_a] +level_b=[format %.12g $level_b] +threshold=$threshold
    return $arguments
}

proc agree::count_error {transistor model} {
    expr {abs($transistor - $model)}
}

# Lines "model_NAME = integer" from the model's run; a warning, an error or a missing line fails
proc agree::model_results {text} {
    if {[regexp -line -nocase {^.*(warning|error|fatal).*$} $text line]} {
        error "the model's run says: [string trim $line]"
    }
    set results [dict create]
    foreach name {count_a count_b residue key_bit masked overflow} {
        if {![regexp -line "^model_$name = (-?\\d+)\$" $text -> value]} {
            error "the model printed no model_$name"
        }
        dict set results $name $value
    }
    return $results
}

# The closed form through model/agree_model.sv, compiled into the run folder
proc agree::model {folder figures level_a level_b {threshold 0}} {
    variable root
    file mkdir $folder
    set image [file join $folder agree_model.vvp]
    set sources [list [file join $root model column_model.sv] [file join $root model agree_model.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
        error "the model did not compile: $message"
    }
    if {[catch {exec vvp -n $image {*}[plusargs $figures $level_a $level_b $threshold] 2>@1} text]} {
        error "the model's run failed: [string trim $text]"
    }
    return [model_results $text]
}

proc agree::figures {} {
    global env
    set folder $env(SIGNOFF_DIR)
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

    # transistors
    set column [column [file join $folder column]]
    lassign [levels [file join $folder column] [dict get $column pair]] level_a level_b
    foreach level [list $level_a $level_b] name {level_a_mv level_b_mv} {
        if {abs($level * 1e3 - [dict get $column $name]) > 0.01} {
            error "the column printed $name = [dict get $column $name], and its values file [expr {$level * 1e3}]"
        }
    }

    # block figures at the pair's levels
    set middle [expr {($level_a + $level_b) / 2}]
    set sense [model_figures::sense_at [file join $folder sense] $includes $middle "agree, sa_resolve"]
    set trips [lmap level [list $level_a $level_b] {
        expr {$level + [dict get $sense offset_v] + [dict get $sense slope] * ($level - [dict get $sense ref_v])}
    }]
    set window [list [expr {[tcl::mathfunc::min {*}$trips] - 0.02}] [expr {[tcl::mathfunc::max {*}$trips] + 0.02}]]
    set ramp [ramp [file join $folder ramp] $includes $window]
    set model_figures [dict merge $ramp $sense]

    # model
    set model [model [file join $folder model] $model_figures $level_a $level_b]

    set figures [dict create \
        count_error [count_error [dict get $column residue] [dict get $model residue]] \
        residue [dict get $column residue] \
        model_residue [dict get $model residue] \
        pair [dict get $column pair] \
        level_a_mv [expr {$level_a * 1e3}] \
        level_b_mv [expr {$level_b * 1e3}] \
        difference_mv [expr {($level_b - $level_a) * 1e3}] \
        count_a [dict get $column count_a] \
        count_b [dict get $column count_b] \
        model_count_a [dict get $model count_a] \
        model_count_b [dict get $model count_b] \
        step_mv [dict get $column step_mv] \
        model_step_mv [expr {[dict get $ramp step_v] * 1e3}] \
        model_start_mv [expr {[dict get $ramp start_v] * 1e3}] \
        model_latency [dict get $ramp latency] \
        model_offset_mv [expr {[dict get $sense offset_v] * 1e3}] \
        model_ref_mv [expr {[dict get $sense ref_v] * 1e3}] \
        model_trip_slope_pct [expr {[dict get $sense slope] * 100}] \
        column_count_error [dict get $column count_error]]
    foreach flag {key_bit masked overflow} {
        dict set figures $flag [dict get $column $flag]
        dict set figures model_$flag [dict get $model $flag]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch agree::figures result]} {
        puts stderr "agree: $result"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]"
    }
}
