# bench_ripple.test -- the reason itslope exists: the code shift of the whole converter at
# transistor level (xschem top + the Yosys control block, counting: the aggressor) under a 50 mV p-p
# 1 MHz square ripple on VDDA and on VDDD and under a 50 mV supply step at mid-conversion, both
# supplies through the bench's package and rail model (tcl/bench/ripple.tcl, step.tcl); and the
# brief's planted fault: the ramp mirror's bias fed from VDD instead of the reference.
# CI form (six conversions, two at a time): housekeep8 at tt/27/1.8 at one input, its quiet
# conversion, the ripple on VDDA at phase 0.5 (the worst of the phases: its edge comes 0.45 us
# before auto-zero ends) and on VDDD at phase 0, the step on VDDA at mid-conversion;
# the fault at a higher input (its own quiet conversion and a VDDA step as the ramp starts).
# `itslope bench housekeep8 -bench ripple -full` runs the full form (five inputs, four phases,
# three conditions).
source [file join [file dirname [info script]] common.tcl]
set ::env(ITSLOPE_JOBS) [expr {[info exists ::env(ITSLOPE_JOBS)] ? $::env(ITSLOPE_JOBS) : 2}]
set ::S [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]]
set ::D [file join $::repo build test bench_ripple]
set ::C [dict create corner tt temp 27 vdd 1.8]
set ::lim [dict get [lindex [lmap r [::itslope::spec::rows_for [dict get $::S variant]] { expr {[dict get $r id] eq "ripple" ? $r : [continue]} }] 0] limit]
set v [dict get $::S val]
set ::vin_r [expr {[dict get $v vinmin] + 0.15*([dict get $v vinmax] - [dict get $v vinmin])}]
set ::vin_f [expr {[dict get $v vinmin] + 0.4*([dict get $v vinmax] - [dict get $v vinmin])}]
set ::fault [list mirror_vdd [dict get $v iout] [dict get $v vdd]]
# the healthy steps half way through the measuring phase; the fault's step one clock into it
set code [expr {[dict get $v margin_codes] + ($::vin_r - [dict get $v vinmin])/[dict get $v lsb_v]}]
set ::t0 [expr {[::itslope::bench::conv::tedge $::S [expr {2 + [dict get $v az_clocks] + int($code/2)}]] + 0.25*[dict get $v tclk]}]
set ::tf [expr {[::itslope::bench::conv::tedge $::S [expr {2 + [dict get $v az_clocks] + 1}]] + 0.25*[dict get $v tclk]}]

# All conversions at once (two at a time), then the tests read the shifts.
if {[testConstraint ngspice] && [testConstraint pdk] && [testConstraint yosys]} {
    set t0 [clock seconds]
    # (the VDDD step runs in the step bench of `make check` and in the full form: with it CI ran
    # seven conversions on two cores, an odd one alone at the end)
    set cases [list [list ra0p5 [dict create ripple {0.05 1e6 0.5} ripple_on a]] [list rd0 [dict create ripple {0.05 1e6 0} ripple_on d]] \
                    [list sa [dict create step [list 0.05 $::t0 a]]]]
    # one batch: the fault's two (longer) conversions first, then the healthy five
    set sets [list F fault $::vin_f [list [list sa0 [dict create step [list 0.05 $::tf a]]]] [dict create faults [list $::fault]] \
                   H healthy $::vin_r $cases {}]
    set jobs {}; set meta {}
    foreach {k sub vin cs o} $sets {
        lassign [::itslope::bench::shift_jobs $::S [file join $::D $sub] $::C [list $vin] $cs $o] cd js
        set rel [string range $cd [string length $::D/] end]
        foreach j $js { lappend jobs [list $rel/[lindex $j 0] [lindex $j 1]] }
        lappend meta $k $cd $rel $vin $cs
    }
    set res [::itslope::bench::run_parallel $::D $jobs]
    foreach {k cd rel vin cs} $meta {
        set r [dict create]
        dict for {n o} $res { if {[string match $rel/* $n]} { dict set r [string range $n [string length $rel/] end] $o } }
        set ::$k [::itslope::bench::shift_parse $::S $cd [list $vin] $cs $r]
    }
    set ::R [lmap x $::H { if {![string match r* [lindex $x 1]]} continue; set x }]
    set ::T [lmap x $::H { if {![string match s* [lindex $x 1]]} continue; set x }]
    puts "    bench_ripple decks: [expr {[clock seconds]-$t0}] s"
}
proc worst {runs {pat *}} {
    set w 0
    foreach x $runs { lassign $x vin cn code q sh; if {[string match $pat $cn] && $sh > $w} { set w $sh } }
    return $w
}
proc show {what runs} {
    foreach x $runs { lassign $x vin cn code q sh; puts [format "    %-22s vin %.3f V %-6s code %3d quiet %3d shift %d" $what $vin $cn $code $q $sh] }
}

test bench_ripple-1.1 "housekeep8 tt/27/1.8: 50 mV p-p 1 MHz square ripple on VDDA, then VDDD, counter running: code shift within the ripple row" -constraints {ngspice pdk yosys} -body {
    show ripple $::R
    set w [worst $::R]
    set ok [expr {$w <= $::lim}]
    if {[unmet_listed housekeep8 ripple]} {
        # listed in spec/unmet.tsv: the miss is accepted (printed); a pass means the line must go
        if {$ok} { set ok "listed in spec/unmet.tsv but passes: remove the line" } else { puts "    ripple shift $w LSB (listed in spec/unmet.tsv)"; set ok 1 }
    }
    list [expr {[llength $::R] == 2}] $ok $w
} -match glob -result {1 1 *}
test bench_ripple-1.2 "housekeep8 tt/27/1.8: +50 mV step at mid-conversion on VDDA: code shift within the ripple row's 1 LSB" -constraints {ngspice pdk yosys} -body {
    show step $::T
    set w [worst $::T]
    list [expr {[llength $::T] == 1}] [expr {$w <= $::lim}] $w
} -match glob -result {1 1 *}
# The planted fault of the brief: the ramp current then follows VDDA (2.8 % per 50 mV). A square
# ripple of 1 MHz averages out over a conversion of several of its periods (what is left is the
# unbalanced part of one half period, about 0.1 LSB: README, "ripple and the mirror fault"), so the
# fault is caught through the step, which makes the whole ramp 2.8 % faster: about 3 LSB at code 107 (at code 70 it was 1.8 LSB of crossing time, read as a code shift of 1: the clock quantises it).
test bench_ripple-2.1 "planted fault: the ramp mirror's bias from VDD -- the VDDA step shifts the code beyond the ripple row" -constraints {ngspice pdk yosys} -body {
    show "fault: step" $::F
    set w [worst $::F]
    list [expr {$w > $::lim}] $w
} -match glob -result {1 *}
test bench_ripple-2.2 "the fault is in the netlist the step ran (its current source replaces the sink's cascode on RIN)" -constraints {ngspice pdk yosys} -body {
    set f [glob -directory [file join $::D fault tt 27 1.8] top_*mirror_vdd*.spice]
    set fh [open $f]; set t [read $fh]; close $fh
    list [regexp -line {^GFAULT RIN VSSA VDDA VSSA \S+$} $t] [regexp -line {^XMC2 RIN } $t]
} -result {1 0}

cleanupTests
