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
# Linearity at full resolution (8 bits) over the codes up to 72 (past the carry 63/64): the
# full-range method stopped after that code (the whole ramp is `make full-conv`).
proc lin {key faults} {
    once $key [list apply {{faults key} {
        set s $::S
        set tend [::itslope::bench::conv::tedge $s [expr {2 + [dict get $s val az_clocks] + 74}]]
        set r [::itslope::bench::transitions $s $::D $::C [dict create name $key faults $faults stop end tend $tend]]
        dict merge $r [::itslope::bench::inl_dnl [dict get $r trans] [dict get $s val margin_codes] 72]
    }} $faults $key]
}
proc conv8 {key vin args} {
    once $key [list apply {{key vin args} {
        ::itslope::bench::convert $::S $::D $vin [dict merge [dict create name $key] $args]
    }} $key $vin {*}$args]
}

# All decks first, two at a time (ITSLOPE_JOBS), then the tests read the cached results.
if {[testConstraint ngspice] && [testConstraint pdk] && [testConstraint yosys]} {
    set t0 [clock seconds]
    set tend [::itslope::bench::conv::tedge $::S [expr {2 + [dict get $::S val az_clocks] + 74}]]
    set jobs {}
    foreach {k f} [list l8 {} l8s {{stuck_bit 2}}] {
        lappend jobs [list $k [::itslope::bench::transitions_deck $::S $::D $::C [dict create name $k faults $f stop end tend $tend]]]
    }
    foreach {k o} {c04 {} c04f {faults cmp_rise}} {
        lappend jobs [list $k [::itslope::bench::conv::deck $::S $::D [dict merge [dict create vin 0.4] $::C $o]]]
    }
    set res [::itslope::bench::run_parallel $::D $jobs]
    foreach k {l8 l8s} {
        lassign [list [::itslope::bench::transitions_parse $::S $::D $::C $k [dict get $res $k]]] r
        dict set ::cache $k [dict merge $r [::itslope::bench::inl_dnl [dict get $r trans] [dict get $::S val margin_codes] 72]]
    }
    foreach k {c04 c04f} { dict set ::cache $k [dict merge [::itslope::bench::conv::parse $::S [dict get $res $k] 0.4] {secs 0}] }
    puts "    bench_conv decks: [expr {[clock seconds]-$t0}] s"
}

test bench_conv-1.1 "housekeep8 converts 0.4 V: code within 4 LSB of the ideal code (V_in - V_r0)/slope from the sizing" -constraints {ngspice pdk yosys} -body {
    set r [conv8 c04 0.4]
    set v [dict get $::S val]
    # the sizing's V_r0 (vr0_actual: k I_br R_X as drawn), not the planned margin_codes: V_r0 in
    # whole resistor units puts V_in,min at code 8.3, not 4
    set ideal [expr {(0.4 - [dict get $v vr0_actual])/[dict get $v lsb_v]}]
    puts "    0.4 V: code [dict get $r code], predicted from measured ramp/V_r0 [dict get $r pred], ideal [format %.1f $ideal], slope [dict get $r slope] V/clk ([dict get $r secs] s)"
    expr {abs([dict get $r code] - $ideal) <= 4 ? "ok" : "code [dict get $r code] ideal $ideal"}
} -result ok
test bench_conv-1.5 "planted fault: the healthy code's highest bit stuck at 0 fails the 4 LSB check of 1.1" -constraints {ngspice pdk yosys} -body {
    set b [expr {int(floor(log([dict get [conv8 c04 0.4] code])/log(2)))}]
    set r [conv8 c04s 0.4 faults [list [list stuck_bit $b]]]
    set v [dict get $::S val]
    # the sizing's V_r0 (vr0_actual: k I_br R_X as drawn), not the planned margin_codes: V_r0 in
    # whole resistor units puts V_in,min at code 8.3, not 4
    set ideal [expr {(0.4 - [dict get $v vr0_actual])/[dict get $v lsb_v]}]
    puts "    highest bit stuck: code [dict get $r code]"
    expr {abs([dict get $r code] - $ideal) > 4}
} -result 1
# The comparator's output must change away from the control block's sampling (rising) edges:
# margin = distance of its decision edge to the nearest rising edge, limit 20 ns (a fifth of a clock).
test bench_conv-1.3 "comparator output changes at least 20 ns from any sampling edge" -constraints {ngspice pdk yosys} -body {
    set r [conv8 c04 0.4]
    puts "    healthy: comparator edge [format %.1f [expr {[dict get $r cmp_margin]*1e9}]] ns from the nearest sampling edge"
    expr {[dict get $r cmp_margin] >= 20e-9 ? "ok" : "margin [dict get $r cmp_margin]"}
} -result ok
test bench_conv-1.4 "planted fault: the latch clocked on the sampling edge fails the 20 ns timing margin" -constraints {ngspice pdk yosys} -body {
    set r [conv8 c04f 0.4 faults cmp_rise]
    puts "    latch on the sampling edge: code [dict get $r code], comparator edge [format %.2f [expr {[dict get $r cmp_margin]*1e9}]] ns from a sampling edge"
    expr {[dict get $r cmp_margin] < 20e-9}
} -result 1

test bench_conv-2.1 "housekeep8 codes 4..72 at full resolution: DNL within 0.5 LSB, no missing codes (carry 63/64 included)" -constraints {ngspice pdk yosys} -body {
    set r [lin l8 {}]
    set c [conv8 c04 0.4]
    set thr [expr {0.4 - [dict get $c vr0]}]
    set p 0
    dict for {code lvl} [dict get $r trans] { if {$lvl < $thr && $code > $p} { set p $code } }
    puts "    0.4 V: conversion [dict get $c code], code read from the transitions $p (not yet held: the P plate's step into C_int at ramp start)"
    puts "    codes 4..72: DNL [format %+.3f/%+.3f [dict get $r dnl_min] [dict get $r dnl_max]] INL [format %.3f [dict get $r inl_ep]] (best-fit [format %.3f [dict get $r inl_bf]]) missing [dict get $r missing] ([dict get $r secs] s)"
    expr {max(abs([dict get $r dnl_min]), abs([dict get $r dnl_max])) <= 0.5 && ![llength [dict get $r missing]] ? "ok" : $r}
} -result ok
test bench_conv-2.3 "planted fault: counter bit 2 stuck at 0 fails DNL with missing codes" -constraints {ngspice pdk yosys} -body {
    set r [lin l8s {{stuck_bit 2}}]
    puts "    stuck bit 2: missing [llength [dict get $r missing]] codes, DNL min [dict get $r dnl_min]"
    expr {[llength [dict get $r missing]] > 0 && [dict get $r dnl_min] <= -0.5}
} -result 1

cleanupTests
