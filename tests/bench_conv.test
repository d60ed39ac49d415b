# bench_conv.test -- the whole converter at transistor level (tcl/bench/conv.tcl, linearity.tcl,
# step.tcl): a conversion returns the code predicted from the measured ramp and V_r0, linearity
# from one full-range conversion with the counter running, and the planted faults each bench must
# catch. housekeep8 at tt/27/1.8 (the CI short forms; `make full-conv` runs the full forms).
source [file join [file dirname [info script]] common.tcl]
set ::env(ITSLOPE_JOBS) [expr {[info exists ::env(ITSLOPE_JOBS)] ? $::env(ITSLOPE_JOBS) : 2}]
set ::S [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]]
set ::D [file join $::repo build test bench_conv]
set ::C [dict create corner tt temp 27 vdd 1.8]
set ::cache [dict create]
proc once {key script} {
    if {![dict exists $::cache $key]} { dict set ::cache $key [uplevel #0 $script] }
    dict get $::cache $key
}
proc lin {key bits faults} {
    once $key [list apply {{bits faults key} {
        set v [dict get $::S variant]; dict set v bits $bits
        set s [::itslope::sizing::run $v]
        set r [::itslope::bench::transitions $s [file join $::D $key] $::C [dict create faults $faults]]
        lassign [::itslope::bench::linearity::range $s] c0 c1
        dict merge $r [::itslope::bench::inl_dnl [dict get $r trans] $c0 $c1]
    }} $bits $faults $key]
}

# 6-bit short form: two conversions by the whole converter (code vs the code predicted from the
# measured ramp and V_r0), the same at reltol 1e-4, and the comparator clocked on the sampling edge.
proc conv6 {key vin args} {
    once $key [list apply {{key vin args} {
        set v [dict get $::S variant]; dict set v bits 6
        set s [::itslope::sizing::run $v]
        ::itslope::bench::convert $s [file join $::D c6] $vin [dict merge [dict create name $key] $args]
    }} $key $vin {*}$args]
}

test bench_conv-1.1 "6-bit housekeep8: conversion at 0.55 V gives the code predicted from the measured ramp and V_r0 within 1 LSB" -constraints {ngspice pdk yosys} -body {
    set r [conv6 c055 0.55]
    expr {abs([dict get $r code] - [dict get $r pred]) <= 1 ? "ok" : "code [dict get $r code] predicted [dict get $r pred]"}
} -result ok
test bench_conv-1.2 "6-bit housekeep8: conversion at 1.1 V within 1 LSB of the prediction" -constraints {ngspice pdk yosys} -body {
    set r [conv6 c110 1.1]
    expr {abs([dict get $r code] - [dict get $r pred]) <= 1 ? "ok" : "code [dict get $r code] predicted [dict get $r pred]"}
} -result ok
test bench_conv-1.3 "6-bit housekeep8: reltol 1e-4 gives the same code at 0.55 V" -constraints {ngspice pdk yosys} -body {
    set a [dict get [conv6 c055 0.55] code]; set b [dict get [conv6 c055t 0.55 reltol 1e-4] code]
    expr {$a == $b ? "ok" : "$a vs $b"}
} -result ok
test bench_conv-1.4 "planted fault: the latch clocked on the sampling edge misses the prediction by more than 1 LSB" -constraints {ngspice pdk yosys} -body {
    set r [conv6 c055f 0.55 faults cmp_rise]
    set ok [dict get [conv6 c055 0.55] pred]
    expr {abs([dict get $r code] - $ok) > 1}
} -result 1

# Linearity: the 6-bit short form, and a counter bit stuck.
test bench_conv-2.1 "6-bit housekeep8: DNL within 0.5 LSB, no missing codes, INL within 2 LSB (end-point)" -constraints {ngspice pdk yosys} -body {
    set r [lin l6 6 {}]
    puts "    6-bit: DNL [format %+.3f/%+.3f [dict get $r dnl_min] [dict get $r dnl_max]] INL [format %.3f [dict get $r inl_ep]] (best-fit [format %.3f [dict get $r inl_bf]]) missing [dict get $r missing] ([dict get $r secs] s)"
    expr {max(abs([dict get $r dnl_min]), abs([dict get $r dnl_max])) <= 0.5 && ![llength [dict get $r missing]] && [dict get $r inl_ep] <= 2.0 ? "ok" : $r}
} -result ok
test bench_conv-2.2 "6-bit: transitions from the ramp agree with the whole converter's code at 0.55 V and 1.1 V" -constraints {ngspice pdk yosys} -body {
    set r [lin l6 6 {}]
    set bad {}
    foreach k {c055 c110} vin {0.55 1.1} {
        set c [dict get [conv6 $k $vin] code]
        # code predicted from the transitions: the highest code whose transition lies below vin - V_r0
        set thr [expr {$vin - [dict get [conv6 $k $vin] vr0]}]
        set p 0
        dict for {code lvl} [dict get $r trans] { if {$lvl < $thr && $code > $p} { set p $code } }
        if {abs($p - $c) > 1} { lappend bad "$vin: conversion $c, transitions $p" }
    }
    expr {[llength $bad] ? $bad : "ok"}
} -result ok
test bench_conv-2.3 "planted fault: counter bit 2 stuck at 0 fails DNL with missing codes" -constraints {ngspice pdk yosys} -body {
    set r [lin l6s 6 {{stuck_bit 2}}]
    expr {[llength [dict get $r missing]] > 0 && [dict get $r dnl_min] <= -0.5}
} -result 1

cleanupTests
