# bench_ref.test -- the `ref` bench (tcl/bench/ref.tcl) in its short form on both release
# variants: one DC state at every condition, start-up within the 20 us row from every ramp,
# the intended current where the sizing predicts it; and the planted fault of issue 7: the
# start-up devices removed must make the bench fail.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] cases bench_ref limits.tcl]

namespace eval ::brt { variable R; variable S }
proc ::brt::run {v {fault ""}} {
    variable R; variable S
    set key $v,$fault
    if {[info exists R($key)]} { return $R($key) }
    set S($v) [::itslope::sizing::run [::itslope::variant::load $v $::repo]]
    set dir [scratch bench_ref_$v[expr {$fault ne "" ? "_$fault" : ""}]]
    set opts [dict create mode short]
    set conds [::itslope::bench::ref::conds $S($v) short]
    if {$fault ne ""} {
        # the fault's short form: the nominal point, DC and one 1 us ramp, no line step
        set vm [::itslope::bench::ref::vf [dict get $S($v) val] vdd]
        set conds [list [dict create corner tt temp 27 vdd $vm]]
        dict set opts fault $fault
        dict set opts tconds [list [list tt 27 $vm 1e-6]]
        dict set opts lconds {}
    }
    set t0 [clock milliseconds]
    set R($key) [::itslope::bench::ref::run $S($v) $dir $conds $opts]
    ::itslope::bench::write_tsv [file join $dir ref.tsv] $R($key)
    puts "bench_ref.test: $v [expr {$fault ne "" ? "fault $fault " : ""}]in [expr {([clock milliseconds]-$t0)/1000.0}] s"
    return $R($key)
}
# values of figure FIG (list), and the worst (max) / least
proc ::brt::vals {recs fig} { lmap r $recs { if {[dict get $r fig] ne $fig} continue; dict get $r value } }
proc ::brt::max {l} { tcl::mathfunc::max {*}$l }
proc ::brt::min {l} { tcl::mathfunc::min {*}$l }

foreach v {housekeep8 meter10} {
    test bench_ref-1.$v "$v: exactly one DC state at every condition of the short form" -constraints {ngspice pdk} -body {
        set s [::brt::vals [::brt::run $v] states]
        list [expr {[llength $s] >= 5}] [::brt::min $s] [::brt::max $s]
    } -result {1 1 1}
    test bench_ref-2.$v "$v: start-up from every ramp settles to 1 % of the intended current within the 20 us row" -constraints {ngspice pdk} -body {
        set t [::brt::vals [::brt::run $v] startup]
        set ok [expr {[::brt::max $t] <= $::brt_lim(startup_us)}]
        if {[unmet_listed $v startup]} {
            # listed in spec/unmet.tsv: the miss is accepted (printed); a pass means the line must go
            if {$ok} { set ok "listed in spec/unmet.tsv but passes: remove the line" } else { puts "    $v start-up [format %.2f [::brt::max $t]] us (listed in spec/unmet.tsv)"; set ok 1 }
        }
        list [expr {[llength $t] >= 7}] $ok [format %.2f [::brt::max $t]]
    } -match glob -result {1 1 *}
    test bench_ref-3.$v "$v: the intended current at tt/27 within $::brt_lim(i_pred_pct) % of the sizing's I_br" -constraints {ngspice pdk} -body {
        set r [::brt::run $v]
        set i [lindex [lmap x $r { if {[dict get $x fig] ne "i_ref" || [dict get $x corner] ne "tt" || [dict get $x temp] != 27} continue; dict get $x value }] 0]
        set p [dict get $::brt::S($v) val ref_ibranch]
        list [expr {abs($i/$p - 1.0)*100 <= $::brt_lim(i_pred_pct)}] [format %.2f [expr {100*($i/$p-1)}]]
    } -match glob -result {1 *}
    test bench_ref-4.$v "$v: the architecture's figure over the passive corners and temperature as the sizing predicts (within $::brt_lim(fom_pred_pts) points)" -constraints {ngspice pdk} -body {
        set r [::brt::run $v]
        set fig [expr {[dict get $::brt::S($v) variant arch] eq "dual" ? "ir_dev" : "i_dev"}]
        set bad {}
        foreach x $r {
            if {[dict get $x fig] ne $fig} continue
            set c [dict get $x corner]; set t [dict get $x temp]
            set pc [expr {$c in {ll hh hl lh} ? $c : "tt"}]
            set p [expr {100.0*[dict get $::brt::S($v) val ref_err,$pc,$t]}]
            if {abs([dict get $x value] - $p) > $::brt_lim(fom_pred_pts)} { lappend bad "$c/$t/[dict get $x vdd]: [format %.2f [dict get $x value]] vs [format %.2f $p]" }
        }
        set bad
    } -result {}
    test bench_ref-5.$v "$v: the reference's own VDDA current at 1.98 V is a small share of the 50 uA row" -constraints {ngspice pdk} -body {
        set r [::brt::run $v]
        set i [lmap x $r { if {[dict get $x fig] ne "i_total"} continue; dict get $x value }]
        set ok [expr {[::brt::max $i] <= $::brt_lim(i_total_A)}]
        if {[unmet_listed $v ref_i_total]} {
            if {$ok} { set ok "listed in spec/unmet.tsv as ref_i_total but passes: remove the line" } else { puts "    $v reference current [::itslope::units::fmt [::brt::max $i] A] (listed in spec/unmet.tsv)"; set ok 1 }
        }
        list $ok [::itslope::units::fmt [::brt::max $i] A]
    } -match glob -result {1 *}
}

# Planted fault (issue 7): without its start-up the bootstrap keeps its zero-current state:
# the bench must count a second state at DC and fail the start-up row.
foreach v {housekeep8 meter10} {
    test bench_ref-9.$v "fault: $v without its start-up devices fails the bench (no start-up: the 20 us row fails)" -constraints {ngspice pdk} -body {
        set r [::brt::run $v nostartup]
        # measured: the DC sweep still counts one crossing (the zero state is not seen at the
        # PGF = VDDA end through RBRK); the start-up transient stays at zero current: fails.
        set su [::brt::vals $r startup]
        expr {[::brt::max $su] > $::brt_lim(startup_us)}
    } -result 1
}
test bench_ref-9.0 {fault: the fault removes exactly the start-up devices of the sizing} -body {
    set s [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]]
    set t "XMP1 A\nXMNS1 PG\nXMNS2 X\nXMNS3 V\nXMPS X\nXQ1 A\n"
    ::itslope::bench::ref::fault_netlist $s $t nostartup
} -result "XMP1 A\nXQ1 A\n"
test bench_ref-9.1 {the loop break moves every MOS gate on PG (and only those) to PGF} -body {
    ::itslope::bench::ref::break_netlist ".subckt itslope_ref VDDA VSSA PG IO1\nXMP1 A1 PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=4\nXMO PG O1 OS VSSA sky130_fd_pr__nfet_01v8 L=1\n.ends"
} -result ".subckt itslope_ref VDDA VSSA PG IO1 PGF\nXMP1 A1 PGF VDDA VDDA sky130_fd_pr__pfet_01v8 L=4\nXMO PG O1 OS VSSA sky130_fd_pr__nfet_01v8 L=1\n.ends"
cleanupTests
