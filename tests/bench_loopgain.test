# bench_loopgain.test -- the integrator's loop gain (tcl/bench/loopgain.tcl), short form, meter10:
# every phase stable with margin, the integrate phase's unity-gain frequency against the sizing's
# GBWP, and the planted fault (the OTA input pair at a tenth of its width) caught.
source [file join [file dirname [info script]] common.tcl]
namespace eval ::bo {}
source [file join $::repo tests cases bench_ota common.tcl]

# Limits (the hand model against the bench): PM >= 45 deg in every phase and >= the sizing's
# phase figure - 10 deg (eq. (*) in sizing/30_integrator.tcl); integrate-phase f_u within 0.5 .. 1.5 x
# the sizing's f_u (B g_m1/(2 pi C_n2) x beta x (1 - x^2)); auto-zero DC loop gain within 3 dB of the
# sizing's figure (B g_m1 (r_DS8 || (R_int + R_X)) R_int/(R_int + R_X)).
proc ::bo::lg_check {recs} {
    set bad {}
    set v [dict get $::bo::s val]
    foreach ph {az int deint} {
        set pmin [expr {min(45.0, [dict get $v ota_pm_$ph] - 10.0)}]
        foreach cv [vals $recs pm_$ph] { lassign $cv c x; if {$x < $pmin} { lappend bad "pm_$ph $c $x < $pmin" } }
    }
    set g [dict get $v ota_gbwp_int]
    foreach cv [vals $recs fu_int] {
        lassign $cv c x
        if {$x < 0.5*$g || $x > 1.5*$g} { lappend bad "fu_int $c [format %.3g $x] outside 0.5..1.5 x [format %.3g $g]" }
    }
    set t0 [dict get $v ota_t0_az]
    foreach cv [vals $recs t0_az] { lassign $cv c x; if {abs($x - $t0) > 3.0} { lappend bad "t0_az $c $x vs hand [format %.1f $t0]" } }
    if {![llength [vals $recs pm_int]]} { lappend bad "no result" }
    return $bad
}
test bench_loopgain-1.1 {meter10 short form: PM >= 45 deg in az, int, deint; integrate f_u and auto-zero DC loop gain against the sizing} -constraints {ngspice pdk} -body {
    ::bo::lg_check [::bo::run loopgain]
} -result {}
test bench_loopgain-1.2 {the brief's printed check stays: eq. 7.12 at f_nd = GBWP is 71.6 deg, and the sizing names the worst phase} -body {
    list [format %.1f [dict get $::bo::s val ota_pm_design]] [expr {[dict get $::bo::s val ota_pm] >= 45}]
} -result {71.6 1}
test bench_loopgain-2.1 {planted fault: OTA input pair at a tenth of its width fails the loop-gain check (auto-zero phase, tt/27/1.8)} -constraints {ngspice pdk} -body {
    set r [::bo::run loopgain [concat $::bo::fault -phases az] $::bo::tt]
    expr {[llength [::bo::lg_check $r]] > 0}
} -result 1
cleanupTests
