# common.tcl -- sourced by every tests/*.test: tcltest, the package, tool constraints.
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::repo [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::repo tcl]
package require itslope
foreach tool {ngspice magic netgen xschem yosys klayout} {
    testConstraint $tool [expr {[auto_execok $tool] ne ""}]
}
testConstraint pdk [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory $::env(PDK_ROOT)/sky130A]}]
# A scratch directory per test file, under build/ (ignored).
proc scratch {name} {
    set d [file join $::repo build test $name]
    file delete -force $d; file mkdir $d
    return $d
}
# unmet_listed VARIANT ROW -> 1 if spec/unmet.tsv lists (VARIANT, ROW): a figure that feeds a row
# not yet met may miss its own limit; the test then prints the value and the checker holds the row.
proc unmet_listed {variant row} {
    foreach u [::itslope::spec::load_unmet] {
        if {[dict get $u variant] eq $variant && [dict get $u row] eq $row} { return 1 }
    }
    return 0
}
