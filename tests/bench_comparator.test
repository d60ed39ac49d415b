# bench_comparator.test -- the comparator bench (tcl/bench/comparator.tcl): the fast model section
# gives the full library's numbers; the auto-zero defeat rewrites the netlist; offset in a fixed-seed
# Monte Carlo (10 runs, housekeep8, tt/27/1.8) with auto-zero against the converter's offset
# budget, and the planted fault (auto-zero defeated) exceeding it.
# Limit: 3 x the spread (sample sigma of the 10 offsets) inside the margin codes (margin_codes x
# LSB), so that 0.3 V and 1.3 V still land in the code range. The mean is a constant converter
# offset (reported, not held here). The sizing's residual (cmp_vres) is printed beside the limit.
source [file join [file dirname [info script]] common.tcl]
set ::s8 [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]]
# Limit (mV): the converter's offset budget -- 3 sigma of the spread inside the margin codes
# (margin_codes x LSB), so 0.3 V and 1.3 V still convert. The sizing's residual (cmp_vres) is
# printed beside it: the measured spread is several times that prediction (noted in the issue).
set ::lim [expr {1e3*[dict get $::s8 val margin_codes]*[dict get $::s8 val lsb_v]/3.0}]
puts "    comparator spread limit $::lim mV (margin codes / 3 sigma); sizing residual sigma [expr {1e3*[dict get $::s8 val cmp_vres]}] mV"
set ::c0 [list [dict create corner tt temp 27 vdd 1.8]]
proc offs {name opts} {
    if {![info exists ::R($name)]} {
        set d [scratch bench_comparator/$name]
        set old [pwd]; cd $d
        try {
            set ::R($name) [::itslope::bench::comparator::run $::s8 [file join $d out] $::c0 [dict merge {mode short mc 10 seed 11 only az} $opts]]
        } finally { cd $old }
    }
    foreach r $::R($name) { if {[dict get $r fig] eq "offset_az_sigma"} { return [dict get $r value] } }
    error "no offset_az_sigma in $::R($name)"
}

test bench_comparator-1.1 {the fast model section equals the full library (ss_mm-free: hh resistor, ss fets, ll pnp)} -constraints {ngspice pdk} -body {
    set d [scratch bench_comparator/lib]
    set out {}
    set old [pwd]; cd $d
    try {
        foreach {c} {hh ss ll} {
            foreach kind {full fast} {
                set lib [expr {$kind eq "full" ? [::itslope::bench::lib_line $c] : [::itslope::bench::fast_lib_line $c]}]
                set deck "* lib check\n$lib\n.temp 85\nV1 a 0 1\nXR a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10 m=1\nV2 d 0 1.2\nV3 g 0 0.8\n"
                append deck "XN d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1\nXP 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\nI1 0 e 1u\n"
                append deck ".control\nop\necho \"LIB \$&v1#branch \$&v2#branch \$&v(e)\"\n.endc\n.end\n"
                lappend jobs [list ${c}_$kind $deck]
            }
        }
        set o [::itslope::bench::run_parallel $d $jobs]
    } finally { cd $old }
    set bad {}
    foreach c {hh ss ll} {
        regexp {LIB (\S+) (\S+) (\S+)} [dict get $o ${c}_full] -> a b e
        regexp {LIB (\S+) (\S+) (\S+)} [dict get $o ${c}_fast] -> a2 b2 e2
        foreach x [list $a $b $e] y [list $a2 $b2 $e2] { if {abs($x-$y) > 1e-6*abs($x)} { lappend bad "$c $x $y" } }
    }
    set bad
} -result {}
test bench_comparator-1.2 {auto-zero defeat: every SAZ switch gets the first one's output node; no SAZ is an error} -body {
    set t "XSAZ1 GP AZ OM VSSA sky130_fd_pr__nfet_01v8 W=1\nXSAZ2 GM AZ OP VSSA sky130_fd_pr__nfet_01v8 W=1\nXMN1 OM GP TP VSSA x"
    list [::itslope::bench::comparator::no_az $t] [catch {::itslope::bench::comparator::no_az "XMN1 a b c d x"} m] $m
} -result {{XSAZ1 GP AZ OM VSSA sky130_fd_pr__nfet_01v8 W=1
XSAZ2 GM AZ OM VSSA sky130_fd_pr__nfet_01v8 W=1
XMN1 OM GP TP VSSA x} 1 {itslope BENCH-40: comparator: no auto-zero feedback switches (instances named *SAZ*) to defeat in the comparator netlist}}
test bench_comparator-2.1 {housekeep8: offset spread after auto-zero, 10 Monte Carlo runs, 3 sigma inside the margin codes} -constraints {ngspice pdk} -body {
    set x [offs healthy {}]
    expr {$x <= $::lim ? "ok" : "sigma $x mV over $::lim mV"}
} -result ok
test bench_comparator-2.2 {planted fault: auto-zero defeated, the spread of the same runs exceeds the limit} -constraints {ngspice pdk} -body {
    set x [offs planted {noaz 1}]
    expr {$x > $::lim ? "fails" : "sigma $x mV under $::lim mV"}
} -result fails
cleanupTests
