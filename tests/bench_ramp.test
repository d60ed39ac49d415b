# bench_ramp.test -- the ramp bench (tcl/bench/ramp.tcl) on housekeep8, short form: the ramp's
# end-point INL within housekeep8's 2 LSB row with the cascode; with the output cascode bypassed
# (planted, the brief's proof) it must fail that row. The core decks are shared with
# bench_bias.test and bench_gain.test (build/test/bench/NAME/core).
source [file join [file dirname [info script]] common.tcl]
set ::S [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]]
foreach r [::itslope::spec::load] { if {[dict get $r id] eq "inl_housekeep8"} { set ::LIM [dict get $r limit] } }
proc ::br_run {} {
    if {![info exists ::R]} {
        set d [file join $::repo build test bench housekeep8 ramp]; file mkdir $d
        set t0 [clock seconds]
        set ::R [::itslope::bench::ramp::run $::S $d [::itslope::bench::ramp::conds $::S short] {}]
        puts "bench_ramp: [expr {[clock seconds]-$t0}] s"
        foreach r $::R { if {[string match inl* [dict get $r fig]]} { puts [format "  %-30s %8.4f  %s/%s/%s" [dict get $r fig] [dict get $r value] [dict get $r corner] [dict get $r temp] [dict get $r vdd]] } }
    }
    return $::R
}
proc ::br_get {fig} { foreach r [::br_run] { if {[dict get $r fig] eq $fig} { return [dict get $r value] } }; error "no $fig" }

test bench_ramp-1 "housekeep8: ramp INL with the cascode within the inl_housekeep8 row at every short condition (the reference in its intended state)" -constraints {ngspice pdk} -body {
    set bad {}
    foreach r [::br_run] {
        if {[dict get $r fig] ne "inl"} continue
        if {abs([dict get $r value]) > $::LIM} { lappend bad "[dict get $r corner]/[dict get $r temp]/[dict get $r vdd] [dict get $r value]" }
    }
    expr {[llength $bad] ? $bad : "ok"}
} -result ok
test bench_ramp-2 "housekeep8: planted fault -- output cascode bypassed fails the inl_housekeep8 row" -constraints {ngspice pdk} -body {
    set x [::br_get inl_cascode_bypassed_worst]
    expr {abs($x) > $::LIM ? "fails" : "passed ($x LSB)"}
} -result fails
test bench_ramp-3 "housekeep8: ramp current at mid range within 3 sigma of the copy chain + rounding of the design current, tt/27/1.8" -constraints {ngspice pdk} -body {
    set v [dict get $::S val]
    foreach r [::br_run] {
        if {[dict get $r fig] eq "i_ramp_mid" && [dict get $r corner] eq "tt"} { set x [expr {[dict get $r value]/[dict get $v iout]}] }
    }
    set lim [expr {abs([dict get $v copy_gain_sys]) + [dict get $v copy_gain_3s]}]
    expr {abs($x - 1) <= $lim ? "ok" : "I_mid/I_design $x, limit $lim"}
} -result ok
test bench_ramp-4 "codes: a ramp that never reaches V_in,max clips" -body {
    set r [dict create vr0 0.25 cint 2e-12 ramp {0 0 1e-6 0.1 1e-5 0.5}]
    dict get [::itslope::bench::ramp::codes $::S $r 4] clip
} -result 1
test bench_ramp-5 "meter10 (dual slope): the ramp bench reports not applicable" -body {
    set s [::itslope::sizing::run [::itslope::variant::load meter10 $::repo]]
    dict get [lindex [::itslope::bench::ramp::run $s [file join $::repo build test bench meter10 ramp] {} {}] 0] fig
} -result not_applicable
cleanupTests
