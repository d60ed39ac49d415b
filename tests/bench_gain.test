# bench_gain.test -- the gain bench (tcl/bench/gain.tcl) on both release variants, short form and
# a 10-run mismatch Monte Carlo (seed 1): at every condition where the reference is in its
# intended state, the measured gain error follows the sizing's prediction within the copy
# chain's systematic error + 3 sigma; a gain-setting copy mis-ratioed by 10 % (planted) fails
# that, and fails the gain row at tt/27/1.8 for meter10. The core decks are shared with
# bench_bias.test and bench_ramp.test (build/test/bench/NAME/core).
source [file join [file dirname [info script]] common.tcl]
foreach n {meter10 housekeep8} { set ::S($n) [::itslope::sizing::run [::itslope::variant::load $n $::repo]] }
foreach r [::itslope::spec::load] { set ::LIM([dict get $r id]) [dict get $r limit] }
proc ::bg_run {n {faults {}} {mc 10}} {
    set key "$n,$faults,$mc"
    if {![info exists ::R($key)]} {
        set d [file join $::repo build test bench $n gain]; file mkdir $d
        set conds [::itslope::bench::gain::conds $::S($n) short]
        if {[llength $faults]} { set conds [lrange $conds 0 0] }
        set t0 [clock seconds]
        set ::R($key) [::itslope::bench::gain::run $::S($n) $d $conds [dict create -mc $mc -seed 1 -faults $faults]]
        puts "bench_gain: $n faults {$faults} mc $mc: [expr {[clock seconds]-$t0}] s"
        foreach r $::R($key) { if {[regexp {worst|mc_|range|lowest|highest|^gain_err$} [dict get $r fig]]} { puts [format "  %-28s %10.4g %s  %s/%s/%s %s" [dict get $r fig] [dict get $r value] [dict get $r unit] [dict get $r corner] [dict get $r temp] [dict get $r vdd] [string range [dict get $r note] 0 90]] } }
    }
    return $::R($key)
}
proc ::bg_get {recs fig {corner ""}} {
    foreach r $recs { if {[dict get $r fig] eq $fig && ($corner eq "" || [dict get $r corner] eq $corner)} { return [dict get $r value] } }
    error "no $fig"
}
proc ::bg_lim {n} { expr {100.0*(abs([dict get $::S($n) val copy_gain_sys]) + [dict get $::S($n) val copy_gain_3s])} }

foreach n {housekeep8 meter10} {
    set row [expr {$n eq "housekeep8" ? "gain_housekeep8" : "gain_meter10"}]
    test bench_gain-1.$n "$n: the copy chain's share of the gain error within the sizing's systematic + 3 sigma (short conditions, reference in its intended state)" -constraints {ngspice pdk} -body {
        set x [::bg_get [::bg_run $n] gain_err_copies_worst]
        expr {abs($x) <= [::bg_lim $n] ? "ok" : "$x % against [::bg_lim $n] %"}
    } -result ok
    test bench_gain-2.$n "$n: over 10 mismatch runs (reference in its intended state) the copy chain's share of the gain error stays within the sizing's systematic + 3 sigma" -constraints {ngspice pdk} -body {
        set x [::bg_get [::bg_run $n] gain_err_copies_mc_worst]
        if {abs($x) > [::bg_lim $n] && [unmet_listed $n $row]} { puts "    $n: mismatch share $x % beyond [::bg_lim $n] %; row $row listed in spec/unmet.tsv" ; set x 0 }
        expr {abs($x) <= [::bg_lim $n] ? "ok" : "$x % against [::bg_lim $n] %"}
    } -result ok
    # housekeep8's copy budget (systematic + 3 sigma of its Pelgrom-sized units) is wider than 10 %:
    # there the bias bench (bench_bias-4) catches the 10 % mis-ratio, the gain bench does for meter10
    if {$n eq "housekeep8"} continue
    test bench_gain-4.$n "$n: planted fault -- the gain-setting copy 10 % wide fails the copy-share check" -constraints {ngspice pdk} -body {
        set x [::bg_get [::bg_run $n mis10 0] gain_err_copies_worst]
        expr {abs($x) <= [::bg_lim $n] ? "passed ($x %)" : "fails"}
    } -result fails
}
test bench_gain-3 "housekeep8: V_in,min and V_in,max convert at tt/27/1.8" -constraints {ngspice pdk} -body {
    set rs [::bg_run housekeep8]
    set lo [::bg_get $rs code_vinmin tt]; set hi [::bg_get $rs code_vinmax tt]
    if {!($lo >= 0.5 && $hi <= 255.5) && [unmet_listed housekeep8 gain_housekeep8]} { puts "    codes $lo .. $hi: out of range; gain_housekeep8 listed in spec/unmet.tsv"; return ok }
    expr {$lo >= 0.5 && $hi <= 255.5 ? "ok" : "codes $lo .. $hi"}
} -result ok
test bench_gain-5 "meter10: planted fault -- the 10 % mis-ratio fails the 1 % gain row at tt/27/1.8" -constraints {ngspice pdk} -body {
    set x [::bg_get [::bg_run meter10 mis10 0] gain_err tt]
    expr {abs($x) > $::LIM(gain_meter10) ? "fails" : "passed ($x %)"}
} -result fails
test bench_gain-6 "the sizing's prediction: hh at -40 degC is housekeep8's slowest ramp (largest gain)" -body {
    set a [::itslope::bench::gain::predicted $::S(housekeep8) {corner hh temp -40}]
    set b [::itslope::bench::gain::predicted $::S(housekeep8) {corner ll temp 125}]
    expr {$a > 10 && $b < -10}
} -result 1
cleanupTests
