# ngspice header for one corner of the kit, for runs that signoff does not set up

namespace eval kit {
    variable processes {mos_tt tt mos_ss ss mos_ff ff mos_sf sf mos_fs fs}
}

proc kit::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        error "no ihp-sg13g2 models under $env(PDK_ROOT)"
    }
    return $folder
}

# process: tt ss ff sf fs; passives: typ wcs bcs; an empty seed means no mismatch;
# options go on the seed's line, as in the sign-off's own header
proc kit::header {process vdd temp seed {passives typ} {options ""}} {
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process '$process'"
    }
    if {$passives ni {typ wcs bcs}} {
        error "unknown passive corner '$passives'"
    }
    set models [models]
    set mismatch [expr {$seed eq "" ? "" : "_mismatch"}]
    set diode [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]
    set lines [list "* kit header: $process $vdd V $temp C, passives $passives, seed [expr {$seed eq {} ? {none} : $seed}]"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process$mismatch"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process$mismatch"
    lappend lines ".lib $models/cornerRES.lib res_$passives$mismatch"
    lappend lines ".lib $models/cornerCAP.lib cap_$passives$mismatch"
    lappend lines ".lib $models/cornerHBT.lib hbt_$passives$mismatch"
    lappend lines ".lib $models/cornerDIO.lib $diode"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines [string trimright ".option seed=[expr {$seed eq {} ? 1 : $seed}] $options"]
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
    lappend lines ".param vddd=$vdd"
    return "[join $lines \n]\n"
}

# The options of a configuration's [spice] table, so that our own runs simulate
# as the sign-off does. Only the configuration's own file is read.
proc kit::spice_options {path} {
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set table ""
    set found {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[+\s*([^\]\s]+)\s*\]+} $line -> name]} {
            set table $name
            continue
        }
        if {$table ne "spice" || ![regexp {^options\s*=(.*)$} $line -> value]} continue
        set value [string trim $value]
        if {![regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> text] && ![regexp {^'([^']*)'\s*(#.*)?$} $value -> text]} {
            error "$path: unreadable \[spice\] options $value"
        }
        lappend found $text
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] \[spice\] options lines, not one"
    }
    return [lindex $found 0]
}

# ngspice start-up file with the kit's compiled models, for a run folder
proc kit::spiceinit {} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi $osdi/$model.osdi"
    }
    return "[join $lines \n]\n"
}

# The same header at the typical corner: every kit section moved to its typical
# one, 27 C and 1.2 V, with the seed and options left as they are.
proc kit::typical_of {header} {
    set lines {}
    set moved 0
    foreach line [split $header \n] {
        if {[regexp {^\.lib\s+(\S+)\s+(mos|res|cap|hbt|dio)_([a-z]+)(_mismatch)?\s*$} $line -> path kind corner mismatch]} {
            if {$corner ni {tt ss ff sf fs typ wcs bcs}} {
                error "unknown kit section ${kind}_$corner"
            }
            set typical [expr {$kind in {mos dio} ? "tt" : "typ"}]
            set line ".lib $path ${kind}_$typical$mismatch"
            incr moved
        } elseif {[regexp {^\.lib\s} $line]} {
            error "unknown kit section in '$line'"
        } elseif {[regexp {^\.temp\s} $line]} {
            set line ".temp 27"
        } elseif {[regexp {^\.param\s+(vdd|vddd)\s*=} $line -> name]} {
            set line ".param $name=1.2"
        }
        lappend lines $line
    }
    if {$moved == 0} {
        error "the header names no kit section"
    }
    return [join $lines \n]
}
