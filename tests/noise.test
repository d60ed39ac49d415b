# noise.test -- the comparator sizing (pi/2 noise bandwidth, [S] eq. 8.10) against ngspice .noise
# on a static case: the preamp alone, inputs at the auto-zero common mode.
source [file join [file dirname [info script]] common.tcl]
foreach n {meter10 housekeep8} {
    set ::S($n) [::itslope::sizing::run [::itslope::variant::load $n $::repo]]
    set ::R($n) {}
}
proc noise_of {n} {
    if {$::R($n) eq ""} { set ::R($n) [::itslope::bench::preamp_noise $::S($n) [file join $::repo build test noise $n]] }
    return $::R($n)
}
foreach n {meter10 housekeep8} {
    test noise-1.$n "$n: integrated input-referred preamp noise within 15 % of the hand figure sqrt(S_v pi/2 f_0)" -constraints {ngspice pdk} -body {
        set r [noise_of $n]
        set ratio [expr {[dict get $r vn_in]/[dict get $::S($n) val cmp_vpre]}]
        expr {abs($ratio - 1) < 0.15 ? "ok" : "ratio $ratio"}
    } -result ok
    test noise-2.$n "$n: white input density at f_0/2 within 15 % of S_v" -constraints {ngspice pdk} -body {
        set r [noise_of $n]
        set ratio [expr {[dict get $r sv_in]/sqrt([dict get $::S($n) val cmp_sv])}]
        expr {abs($ratio - 1) < 0.15 ? "ok" : "ratio $ratio"}
    } -result ok
    test noise-3.$n "$n: planted fault -- the same hand figure without the pi/2 (bandwidth f_0) misses by more than 15 %" -constraints {ngspice pdk} -body {
        set r [noise_of $n]
        set wrong [expr {sqrt([dict get $::S($n) val cmp_sv]*[dict get $::S($n) val cmp_f0])}]
        expr {abs([dict get $r vn_in]/$wrong - 1) < 0.15}
    } -result 0
}
cleanupTests
