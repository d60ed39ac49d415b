# bench_psrr.test -- the integrator OTA's DC PSRR (tcl/bench/psrr.tcl), short form, meter10, against
# row psrr (>= 50 dB): passes, or is listed in spec/unmet.tsv and has not got worse than listed by
# more than 3 dB; the OTA's DC gain beside it within 4 dB of the hand A_v0; the balanced (auto-zero) phase >= 50 dB; the planted fault (input pair at a tenth
# of its width) caught.
source [file join [file dirname [info script]] common.tcl]
namespace eval ::bo {}
source [file join $::repo tests cases bench_ota common.tcl]

# Row psrr: >= 50 dB, or (row listed in spec/unmet.tsv) not more than 3 dB below the listed value.
# DC gain beside it: the de-integrate phase (output loaded by C_int only) within 4 dB of the hand
# A_v0 = B g_m1 (r_out6 || r_DS8) at the same corner set's worst (tt value for tt).
proc ::bo::ps_check {recs} {
    set bad {}
    set listed [unmet meter10 psrr]
    set floor [expr {$listed eq "" ? 50.0 : min(50.0, $listed - 3.0)}]
    foreach cv [vals $recs psrr] { lassign $cv c x; if {$x < $floor} { lappend bad "psrr $c $x < $floor" } }
    set a0 [expr {20*log10([dict get $::bo::s val ota_a0_worst])}]
    foreach cv [vals $recs gain_deint] { lassign $cv c x; if {$x < $a0 - 4.0} { lappend bad "gain_deint $c $x < hand [format %.1f $a0] - 4" } }
    if {![llength [vals $recs psrr]]} { lappend bad "no result" }
    return $bad
}
test bench_psrr-1.1 {meter10 short form: worst-phase VDDA PSRR >= 50 dB, or the listed unmet value - 3 dB} -constraints {ngspice pdk} -body {
    ::bo::ps_check [::bo::run psrr]
} -result {}
test bench_psrr-1.2 {meter10 short form: balanced (auto-zero phase) VDDA PSRR >= 50 dB at every short-form condition} -constraints {ngspice pdk} -body {
    set bad {}
    foreach cv [::bo::vals [::bo::run psrr] psrr_vdda_az] { lassign $cv c x; if {$x < 50} { lappend bad "$c $x" } }
    set bad
} -result {}
test bench_psrr-1.3 {the row record carries the spec id psrr and the hand prediction} -constraints {ngspice pdk} -body {
    set r [lindex [lmap x [::bo::run psrr] { if {[dict get $x fig] eq "psrr"} { set x } else continue }] 0]
    list [dict get $r row] [string match "*hand*" [dict get $r note]]
} -result {psrr 1}
test bench_psrr-2.1 {planted fault: OTA input pair at a tenth of its width fails the psrr check (de-integrate phase, tt/27/1.8)} -constraints {ngspice pdk} -body {
    set r [::bo::run psrr [concat $::bo::fault -phases deint] $::bo::tt]
    expr {[llength [::bo::ps_check $r]] > 0}
} -result 1
cleanupTests
