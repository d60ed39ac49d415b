# all.tcl -- runs every tests/*.test file (each in its own tclsh process) and
# ends with the plain line "N passed, N failed".
# Usage: tclsh tests/all.tcl ?-file PATTERN? ?-skip PATTERN?
package require tcltest 2.5
set here [file normalize [file dirname [info script]]]
set pattern *.test
set skip {}
foreach {k v} $argv {
    switch -- $k { -file {set pattern $v} -skip {set skip $v} default {puts stderr "all.tcl: unknown option $k"; exit 2} }
}
set passed 0; set failed 0; set skipped 0; set bad {}
foreach f [lsort [glob -directory $here $pattern]] {
    if {$skip ne {} && [string match $skip [file tail $f]]} continue
    set t0 [clock seconds]
    puts "==== [file tail $f]"; flush stdout
    if {[catch {exec [info nameofexecutable] $f -verbose e 2>@1} out]} {}
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s fl]} {
        incr passed $p; incr failed $fl; incr skipped $s
        if {$fl} {lappend bad [file tail $f]}
    } else {
        incr failed; lappend bad "[file tail $f] (did not finish)"
    }
    puts "---- [file tail $f]: [expr {[clock seconds]-$t0}] s"
}
if {[llength $bad]} { puts "failing files: [join $bad {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
