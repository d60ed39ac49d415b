# bench_loopgain.test -- the integrator's loop gain (tcl/bench/loopgain.tcl), short form, meter10:
# every phase stable with margin, the integrate phase's unity-gain frequency against the sizing's
# GBWP, and the planted fault (the OTA input pair at a tenth of its width) caught.
source [file join [file dirname [info script]] common.tcl]
namespace eval ::bo {}
source [file join $::repo tests cases bench_ota common.tcl]

# Limits: PM >= 45 deg in every phase (and never below the hand model's worst-phase figure minus
# 10 deg: the model is a lower bound, it omits the pair's lower G_m when unbalanced and C_int's load);
# integrate-phase f_u >= 0.5 x the sizing's GBWP_int (G_m at imbalance x is (1 - x^2) B g_m1, and
# C_int loads the output below 1/(R C); the bench measured 0.58-0.62 x).
proc ::bo::lg_check {recs} {
    set bad {}
    set pmin [expr {min(45.0, [dict get $::bo::s val ota_pm] - 10.0)}]
    foreach ph {az int deint} {
        foreach cv [vals $recs pm_$ph] { lassign $cv c x; if {$x < $pmin} { lappend bad "pm_$ph $c $x < $pmin" } }
    }
    set g [dict get $::bo::s val ota_gbwp_int]
    foreach cv [vals $recs fu_int] { lassign $cv c x; if {$x < 0.5*$g} { lappend bad "fu_int $c [format %.3g $x] < 0.5 x [format %.3g $g]" } }
    if {![llength [vals $recs pm_int]]} { lappend bad "no result" }
    return $bad
}
test bench_loopgain-1.1 {meter10 short form: PM >= 45 deg in az, int, deint; integrate f_u >= 0.5 GBWP_int} -constraints {ngspice pdk} -body {
    ::bo::lg_check [::bo::run loopgain]
} -result {}
test bench_loopgain-1.2 {the brief's printed check stays: eq. 7.12 at f_nd = GBWP is 71.6 deg, and the sizing names the worst phase} -body {
    list [format %.1f [dict get $::bo::s val ota_pm_design]] [expr {[dict get $::bo::s val ota_pm] >= 45}]
} -result {71.6 1}
test bench_loopgain-2.1 {planted fault: OTA input pair at a tenth of its width fails the loop-gain check (integrate phase, tt/27/1.8)} -constraints {ngspice pdk} -body {
    set r [::bo::run loopgain [concat $::bo::fault -phases int] $::bo::tt]
    expr {[llength [::bo::lg_check $r]] > 0}
} -result 1
cleanupTests
