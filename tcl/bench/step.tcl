# step.tcl -- code shift from a 50 mV supply step at mid-conversion on VDDA, then on VDDD, the
# control block at transistor level, supplies through the package/rail model (conv::pkg_lines).
# Reported beside the ripple row (a square ripple can average out over a ramp; a step cannot).
# Owns ::itslope::bench::step (conds / run).
namespace eval ::itslope::bench::step {}
::itslope::bench::register step "code shift from a 50 mV supply step at mid-conversion on VDDA then VDDD, counter running"

proc ::itslope::bench::step::conds {s mode} { ::itslope::bench::conv::conds $s $mode }

proc ::itslope::bench::step::run {s dir conds opts} {
    set v [dict get $s val]
    set vin [expr {[dict exists $opts -vin] ? [dict get $opts -vin] : [dict get $v vinmin] + 0.5*([dict get $v vinmax] - [dict get $v vinmin])}]
    set o {}
    if {[dict exists $opts -faults]} { dict set o faults [dict get $opts -faults] }
    # mid-conversion: half way through the measuring phase for this input
    set az [dict get $v az_clocks]
    set code [expr {[dict get $v margin_codes] + ($vin - [dict get $v vinmin])/[dict get $v lsb_v]}]
    set ph [expr {2 + $az + ([dict get $s variant arch] eq "dual" ? [dict get $v n1] : 0)}]
    set t0 [expr {[::itslope::bench::conv::tedge $s [expr {$ph + int($code/2)}]] + 0.25*[dict get $v tclk]}]
    set cases [list [list sa [dict create step [list 0.05 $t0 a]]] [list sd [dict create step [list 0.05 $t0 d]]]]
    set recs {}
    foreach c $conds {
        set rs [::itslope::bench::shift_runs $s $dir $c [list $vin] $cases $o]
        foreach x $rs {
            lassign $x vin cn code q sh
            set rail [expr {$cn eq "sa" ? "VDDA" : "VDDD"}]
            puts [format "  %s/%s/%s: +50 mV step on %s at mid-conversion: code %d against %d, shift %d LSB" [dict get $c corner] [dict get $c temp] [dict get $c vdd] $rail $code $q $sh]
            lappend recs [::itslope::bench::record step shift_[string tolower $rail] $sh LSB $c -note "vin $vin, 50 mV step at [format %.3g $t0] s (mid-conversion)"]
        }
    }
    return $recs
}
