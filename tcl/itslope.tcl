# itslope.tcl -- the itslope package: loads every room and exposes the
# `itslope` namespace ensemble (new sizing schematic layout bench report help).
# Owns: load order, the ensemble, usage/help text, command dispatch.
# Loaded the same way by tclsh and by Magic:  lappend auto_path <repo>/tcl; package require itslope

namespace eval ::itslope {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable version 0.1
    variable usage [dict create]
}

# define_cmd_args NAME USAGE DESCRIPTION -- usage text that doubles as help
proc ::itslope::define_cmd_args {name text desc} {
    variable usage
    dict set usage $name [list $text $desc]
}

# Numbered, one-line errors: ITSLOPE-<MODULE>-<N>: message
proc ::itslope::err {module num msg} {
    return -code error -errorcode [list ITSLOPE $module $num] "itslope $module-$num: $msg"
}

# Load order follows the data's way through the tool.
apply {{} {
    set here [file dirname [info script]]
    foreach f {units.tcl variant.tcl tech.tcl} {
        if {[file exists [file join $here $f]]} { uplevel #0 [list source [file join $here $f]] }
    }
    foreach room {sizing schematic digital layout bench} {
        foreach f [lsort [glob -nocomplain [file join $here $room *.tcl]]] {
            uplevel #0 [list source $f]
        }
    }
    foreach f {spec.tcl report.tcl commands.tcl} {
        if {[file exists [file join $here $f]]} { uplevel #0 [list source [file join $here $f]] }
    }
}}

package provide itslope $::itslope::version
