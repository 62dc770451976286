# Running the project's own ngspice decks from a command bench

source [file join [file dirname [info script]] kit.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# a deck without its title line, with the project and kit paths filled in
proc bench::body {name {replacements {}}} {
    variable root
    global env
    set handle [open [file join $root benches $name]]
    set text [read $handle]
    close $handle
    set text [string map [concat [list {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)] $replacements] $text]
    return [join [lrange [split $text \n] 1 end] \n]
}

# A deck body fitted to the netlist it runs on. Where the netlist brings its own
# column_array, the deck's include of the schematic array is dropped so that the
# subcircuit is defined once. The extracted array is flat, so a probe of cell N's
# node n is xarray.xN_n there instead of xarray.xN.n.
proc bench::for_netlist {body netlist} {
    if {[catch {open $netlist} handle]} {
        error "no netlist at $netlist"
    }
    set text [read $handle]
    close $handle
    if {![regexp -line -indices {^\.subckt\s+column_array\M.*$} $text start]} {
        return $body
    }
    if {![regexp -start [lindex $start 1] -indices -line {^\.ends\M.*$} $text end]} {
        error "column_array in $netlist has no .ends"
    }
    set array [string range $text [lindex $start 1] [lindex $end 0]]
    set lines [lmap line [split $body \n] {
        expr {[regexp {^\.include\s+\S*/spice/column_array\.spice\s*$} $line] ? [continue] : $line}
    }]
    set body [join $lines \n]
    if {![regexp -nocase {\mpixel_cell\M} $array]} {
        regsub -all {\m(xarray)\.x(\d+)\.(\w+)} $body {\1.x\2_\3} body
    }
    return $body
}

# the run folder gets the kit's start-up file, since ngspice reads it from there
proc bench::prepare {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle [kit::spiceinit]
    close $handle
}

# Runs one deck in the folder and returns its log; an ngspice error fails with
# one line that names the log. Lines the deck echoes as "progress: TIME" are
# passed to report as they come, which needs ngspice's output line-buffered.
proc bench::run {folder name title includes body {report ""}} {
    set deck [file join $folder $name.sp]
    set log_path [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle "* $title"
    foreach include $includes {
        puts $handle ".include $include"
    }
    puts $handle $body
    close $handle

    set command [list ngspice -b $name.sp]
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }
    set here [pwd]
    cd $folder
    set started [catch {open |[concat $command [list 2>@1]] r} pipe]
    cd $here
    if {$started} {
        error "ngspice could not be started for $name.sp: $pipe"
    }
    set lines {}
    while {[gets $pipe line] >= 0} {
        lappend lines $line
        if {$report ne "" && [regexp {^progress: (\S+)} $line -> time]} {
            {*}$report $time
        }
    }
    set failed [catch {close $pipe}]
    set log [join $lines \n]
    set handle [open $log_path w]
    puts $handle $log
    close $handle
    if {[regexp -line {^(Error|ERROR)\M.*$|^.*Timestep too small.*$} $log line]} {
        error "ngspice failed on $name.sp ([string trim $line]); the log is $log_path"
    }
    if {$failed} {
        error "ngspice failed on $name.sp; the log is $log_path"
    }
    return $log
}

# A command bench script run in a process of its own. Its "name = value" lines come
# back as a dict. Every other line goes to report, which returns 1 for a line that it
# has shown (progress) and 0 for one to keep. A failed run leaves with the last
# non-empty line kept, which is "" when there is none.
proc bench::command {script report} {
    if {[catch {open |[list [info nameofexecutable] $script 2>@1] r} pipe]} {
        error "$script could not be started: $pipe"
    }
    set figures [dict create]
    set kept {}
    while {[gets $pipe line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {![{*}$report $line] && [string trim $line] ne ""} {
            lappend kept $line
        }
    }
    if {[catch {close $pipe}]} {
        error [lindex $kept end]
    }
    return $figures
}
