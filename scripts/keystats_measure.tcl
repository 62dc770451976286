# Block figures of many instances under one header, and the model's parameters from them

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] conversion.tcl]
source [file join [file dirname [file normalize [info script]]] noise_post.tcl]
source [file join [file dirname [file normalize [info script]]] keystats.tcl]
source [file join [file dirname [file normalize [info script]]] model_figures.tcl]

namespace eval measure {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # 128 pairs give the cell sigma to about 4.5 %. 16 sense amplifiers give their
    # offset sigma to about 18 %, which is what two headers of the bisection allow
    # in the bench's CPU time.
    variable cells 256
    variable amplifiers 16

    # Each step costs a clock period of 16 amplifiers (about 5 s at fast_hot). Six steps
    # from 80 mV would leave 2.5 mV, but the inputs have not quite settled when the
    # difference is read, so the last brackets come out 1 to 4 mV wide, well under the
    # 11 mV offset sigma.
    variable steps 6
    variable bracket_mv 80

    # The second header starts each amplifier at its trip point under the first, and
    # four steps from 20 mV leave about the same width. At fast_hot the trip points
    # moved by up to 8 mV from typical. An amplifier that moved further than 20 mV
    # closes no bracket, and the full bisection is run instead.
    variable seeded_steps 4
    variable seeded_bracket_mv 20

    # 3 counts is 12 mV at a 4 mV step, the difference that sign_kept holds to
    variable threshold 3
}

# "WORD INDEX VALUE ..." lines of a log, as a list by index with `fields` values
# each; a missing, repeated or garbled index fails
proc measure::read_indexed {log word count {fields 1}} {
    set found [dict create]
    foreach line [split $log \n] {
        set parts [regexp -all -inline {\S+} $line]
        if {[lindex $parts 0] ne $word} continue
        if {[llength $parts] != $fields + 2 || ![string is integer -strict [lindex $parts 1]]} {
            error "unreadable line '$line'"
        }
        set index [lindex $parts 1]
        set values [lrange $parts 2 end]
        foreach value $values {
            if {![conversion::finite $value]} {
                error "$word $index is '$value', not a number"
            }
        }
        if {[dict exists $found $index]} {
            error "$word $index is printed twice"
        }
        dict set found $index [expr {$fields == 1 ? [lindex $values 0] : $values}]
    }
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found $index]} {
            error "no $word $index in the log"
        }
        lappend list [dict get $found $index]
    }
    if {[dict size $found] != $count} {
        error "[dict size $found] values of $word, not $count"
    }
    return $list
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

proc measure::sigma {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values have no sigma"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Least squares of the corner's values on the same devices' typical ones:
# corner = mean + slope (typical - mean_typ) + residual
proc measure::regression {typical corner} {
    if {[llength $typical] != [llength $corner]} {
        error "[llength $typical] values at typical against [llength $corner] at the corner"
    }
    if {[llength $typical] < 3} {
        error "[llength $typical] values are too few for a slope and a residual"
    }
    set mean_typ [mean $typical]
    set mean_corner [mean $corner]
    set covariance 0.0
    set variance 0.0
    foreach x $typical y $corner {
        set covariance [expr {$covariance + ($x - $mean_typ) * ($y - $mean_corner)}]
        set variance [expr {$variance + ($x - $mean_typ) ** 2}]
    }
    if {$variance == 0} {
        error "the typical values do not vary"
    }
    set slope [expr {$covariance / $variance}]
    set sum 0.0
    foreach x $typical y $corner {
        set sum [expr {$sum + ($y - $mean_corner - $slope * ($x - $mean_typ)) ** 2}]
    }
    dict create mean_typ $mean_typ sigma_typ [sigma $typical] mean $mean_corner slope $slope \
        residual [expr {sqrt($sum / ([llength $typical] - 2))}]
}

# root sum of squares
proc measure::rss {args} {
    set sum 0.0
    foreach value $args {
        if {$value < 0} {
            error "noise $value is negative"
        }
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum)}
}

proc measure::cells_body {count} {
    set lines {}
    set saved {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "xcell$index vdd 0 vp vbsf vbamp rst sel col pixel_cell"
        lappend saved "v(xcell$index.vo)"
    }
    bench::body keystats_cells.sp [list @CELLS@ [join $lines \n] @SAVED@ [join $saved] @COUNT@ $count]
}

proc measure::amplifiers_body {count steps bracket_mv level_mv vbn_mv vcn_mv {centres_mv {}}} {
    if {$centres_mv eq ""} {
        set centres_mv [lrepeat $count 0]
    }
    if {[llength $centres_mv] != $count} {
        error "[llength $centres_mv] bracket centres for $count sense amplifiers"
    }
    set lines {}
    set saved {}
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set centre [lindex $centres_mv $index]
        if {![conversion::finite $centre]} {
            error "bracket centre '$centre' is not a number"
        }
        lappend centres "let centre\[$index\] = [expr {$centre / 1e3}]"
        lappend lines \
            "vinp$index inp_drive$index 0 [expr {($level_mv + $centre) / 1e3}]" \
            "rinp$index inp_drive$index inp$index 500" \
            "xcramp$index inp$index 0 cap_cmim w=25.7u l=25.7u m=1" \
            "xwramp$index inp$index 0 cparasitic c=15f" \
            "rcol$index column_drive col$index 100k" \
            "xwcol$index col$index 0 cparasitic c=50f" \
            "xsa$index vdd 0 clk inp$index col$index dec$index vbn vcn sense_amp" \
            "xwdec$index dec$index 0 cparasitic c=10f" \
            "xnext$index decq$index dec$index vddd 0 sg13g2_buf_1" \
            ""
        lappend saved "v(inp$index)" "v(col$index)" "v(dec$index)"
    }
    bench::body keystats_sa.sp [list @SENSE_AMPLIFIERS@ [join $lines \n] @SAVED@ [join $saved] \
        @COUNT@ $count @STEPS@ $steps @BRACKET@ [expr {$bracket_mv / 1e3}] \
        @VBN@ [expr {$vbn_mv / 1e3}] @VCN@ [expr {$vcn_mv / 1e3}] @CENTRES@ [join $centres \n] \
        "vcolumn column_drive 0 0.4" "vcolumn column_drive 0 [expr {$level_mv / 1e3}]"]
}

# a header without its comments and blank lines, to tell whether two headers simulate alike
proc measure::header_text {path} {
    set lines [split [conversion::read_file $path] \n]
    join [lmap line $lines {expr {[string match {\**} $line] || [string trim $line] eq "" ? [continue] : [string trim $line]}}] \n
}

# One deck in a folder of its own, with the kit's start-up file
proc measure::run_deck {folder name title header netlist body} {
    file mkdir $folder
    bench::prepare $folder
    bench::run $folder $name $title [list $header $netlist] [bench::for_netlist $body $netlist]
}

# Cell levels under one header, and the bias bank's vbn and vcn, in mV
proc measure::cells {folder header netlist} {
    variable cells
    set log [run_deck [file join $folder cells] run "keystats cells" $header $netlist [cells_body $cells]]
    list [read_indexed $log level $cells] [conversion::log_value $log vbn_mv] [conversion::log_value $log vcn_mv]
}

# Trip points of the sense amplifiers at the column level given, as offsets in mV,
# started from the trip points given where there are any. The edit, if any, is
# applied to the deck's body.
proc measure::amplifiers {folder header netlist level_mv vbn_mv vcn_mv {centres_mv {}} {edit {}}} {
    variable amplifiers
    variable steps
    variable bracket_mv
    variable seeded_steps
    variable seeded_bracket_mv
    if {$centres_mv ne ""} {
        set body [amplifiers_body $amplifiers $seeded_steps $seeded_bracket_mv $level_mv $vbn_mv $vcn_mv $centres_mv]
        if {$edit ne ""} {
            set body [{*}$edit $body]
        }
        set log [run_deck [file join $folder amplifiers_seeded] run "keystats sense amplifiers, seeded" $header $netlist $body]
        if {![catch {trip_offsets $log $amplifiers} offsets]} {
            return $offsets
        }
        if {![string match "the bisection closed no bracket*" $offsets]} {
            error $offsets
        }
    }

    set body [amplifiers_body $amplifiers $steps $bracket_mv $level_mv $vbn_mv $vcn_mv]
    if {$edit ne ""} {
        set body [{*}$edit $body]
    }
    set log [run_deck [file join $folder amplifiers] run "keystats sense amplifiers" $header $netlist $body]
    trip_offsets $log $amplifiers
}

# Offsets in mV from the "trip INDEX OFFSET WIDTH" lines of the bisection. A run
# that closed no bracket, or whose bias bank did not start, prints none and fails here.
proc measure::trip_offsets {log count} {
    if {[regexp -line {^bias bank: .*$} $log line]} {
        error $line
    }
    set open [regexp -all -line {^bracket of sense amplifier \d+ never closed} $log]
    if {$open > 0} {
        error "the bisection closed no bracket for $open of $count sense amplifiers"
    }
    lmap trip [read_indexed $log trip $count 2] {lindex $trip 0}
}

# Ramp start level, step and latency of the ramp deck's run, in volts and periods
proc measure::ramp {folder header netlist} {
    set run [file join $folder ramp]
    run_deck $run run "keystats ramp" $header $netlist [bench::body ramp.sp]
    set figures [model_figures::ramp $run]
    dict create start_v [dict get $figures start_v] step_v [dict get $figures step_v] \
        latency [dict get $figures latency]
}

# The three .noise estimates, in uV
proc measure::noise {folder header netlist} {
    set log [run_deck [file join $folder cell_noise] run "keystats cell noise" $header $netlist [bench::body cell_noise.sp]]
    set cell [conversion::log_value $log cell_noise_estimate_uv]
    set log [run_deck [file join $folder sa_noise] run "keystats sense amplifier noise" $header $netlist [bench::body sa_noise.sp]]
    set amplifier [conversion::log_value $log noise_estimate_uv]
    set run [file join $folder ramp_noise]
    run_deck $run run "keystats ramp noise" $header $netlist [bench::body ramp_noise.sp]
    set ramp [dict get [noise::ramp_figures $run] ramp_noise_estimate_uv]
    return [list $cell $amplifier $ramp]
}

# Every block figure under one header, with the bisection started from the trip
# points given where there are any
proc measure::header_figures {folder header netlist {centres_mv {}}} {
    lassign [cells $folder $header $netlist] levels vbn vcn
    set offsets [amplifiers $folder $header $netlist [mean $levels] $vbn $vcn $centres_mv]
    set sense [model_figures::sense_at [file join $folder sense] [list $header $netlist] \
        [expr {[mean $levels] / 1e3}] "keystats sa_resolve"]
    set ramp [ramp $folder $header $netlist]
    lassign [noise $folder $header $netlist] cell amplifier ramp_noise
    dict create levels $levels offsets $offsets ramp $ramp sense $sense \
        cell_noise_uv $cell amplifier_noise_uv $amplifier ramp_noise_uv $ramp_noise
}

# The model's arguments, in volts, from the block figures at the corner and at
# typical. The decision noise of one count is the three estimates together. The
# direct readout decides once between two cells, so its noise is the comparator's
# and both cells'.
proc measure::model_arguments {corner typical} {
    set cell [regression [dict get $typical levels] [dict get $corner levels]]
    set offset [regression [dict get $typical offsets] [dict get $corner offsets]]
    set arguments [dict create]
    foreach {name figures} [list _typ $typical "" $corner] {
        set ramp [dict get $figures ramp]
        set sense [dict get $figures sense]
        dict set arguments start$name [dict get $ramp start_v]
        dict set arguments step$name [dict get $ramp step_v]
        dict set arguments latency$name [dict get $ramp latency]
        dict set arguments sense_offset$name [dict get $sense offset_v]
        dict set arguments sense_ref$name [dict get $sense ref_v]
        dict set arguments trip_slope$name [dict get $sense slope]
        lassign [lmap figure {cell_noise_uv amplifier_noise_uv ramp_noise_uv} {dict get $figures $figure}] \
            cell_noise amplifier_noise ramp_noise
        dict set arguments noise$name [expr {[rss $cell_noise $amplifier_noise $ramp_noise] / 1e6}]
        dict set arguments direct_noise$name [expr {[rss $amplifier_noise $cell_noise $cell_noise] / 1e6}]
    }
    dict with cell {
        dict set arguments cell_mean_typ [expr {$mean_typ / 1e3}]
        dict set arguments cell_sigma_typ [expr {$sigma_typ / 1e3}]
        dict set arguments cell_mean [expr {$mean / 1e3}]
        dict set arguments cell_slope $slope
        dict set arguments cell_residual [expr {$residual / 1e3}]
    }
    dict with offset {
        dict set arguments offset_mean_typ [expr {$mean_typ / 1e3}]
        dict set arguments offset_sigma_typ [expr {$sigma_typ / 1e3}]
        dict set arguments offset_mean [expr {$mean / 1e3}]
        dict set arguments offset_slope $slope
        dict set arguments offset_residual [expr {$residual / 1e3}]
    }
    return $arguments
}

# The same parameters as figures, in mV where they are voltages
proc measure::model_figures {arguments threshold} {
    set figures [dict create]
    foreach {figure name scale} {
        model_cell_mean_typ_mv cell_mean_typ 1e3
        model_cell_sigma_mv cell_sigma_typ 1e3
        model_cell_mean_mv cell_mean 1e3
        model_cell_slope cell_slope 1
        model_cell_residual_mv cell_residual 1e3
        model_offset_mean_typ_mv offset_mean_typ 1e3
        model_offset_sigma_mv offset_sigma_typ 1e3
        model_offset_mean_mv offset_mean 1e3
        model_offset_slope offset_slope 1
        model_offset_residual_mv offset_residual 1e3
        model_start_typ_mv start_typ 1e3
        model_start_mv start 1e3
        model_step_typ_mv step_typ 1e3
        model_step_mv step 1e3
        model_latency_typ latency_typ 1
        model_latency latency 1
        model_offset_typ_mv sense_offset_typ 1e3
        model_offset_mv sense_offset 1e3
        model_ref_typ_mv sense_ref_typ 1e3
        model_ref_mv sense_ref 1e3
        model_trip_slope_typ_pct trip_slope_typ 100
        model_trip_slope_pct trip_slope 100
        model_noise_estimate_typ_mv noise_typ 1e3
        model_noise_estimate_mv noise 1e3
        model_direct_noise_estimate_typ_mv direct_noise_typ 1e3
        model_direct_noise_estimate_mv direct_noise 1e3
    } {
        dict set figures $figure [format %.6g [expr {[dict get $arguments $name] * $scale}]]
    }
    dict set figures model_threshold_counts $threshold
    return $figures
}

# Icarus image of the model, built into the folder given
proc measure::build_model {folder} {
    variable root
    file mkdir $folder
    set image [file join $folder keystats.vvp]
    set sources [list [file join $root model column_model.sv] [file join $root model keystats.sv]]
    if {[catch {exec iverilog -g2012 -Wall -s keystats -o $image {*}$sources 2>@1} output]} {
        error "the model does not build: [lindex [split [string trim $output] \n] 0]"
    }
    return $image
}

# The model's keys in `folder`, with its arguments kept beside them; returns the
# seconds that vvp took, by the wall clock
proc measure::run_model {image folder instances bits seed threshold arguments} {
    file mkdir $folder
    set plusargs [list +instances=$instances +bits=$bits +seed=$seed +threshold=$threshold +out=$folder]
    dict for {name value} $arguments {
        lappend plusargs +$name=[format %.9g $value]
    }
    set handle [open [file join $folder arguments.txt] w]
    puts $handle [join $plusargs \n]
    close $handle
    set started [clock milliseconds]
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        error "the model failed: [lindex [split [string trim $output] \n] 0]"
    }
    if {![regexp -line {^keystats: \d+ instances of \d+ bits written} $output]} {
        error "the model did not finish: [lindex [split [string trim $output] \n] end]"
    }
    expr {([clock milliseconds] - $started) / 1e3}
}
