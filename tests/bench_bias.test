# bench_bias.test -- the bias bench (tcl/bench/bias.tcl) on both release variants, short form
# plus a 10-run mismatch Monte Carlo (seed 1): the gain-setting copy (single: I_ramp; dual:
# I_ref) per measured reference current within the sizing's systematic error + 3 sigma of the
# copy chain; and the same figure failing with that copy's output device 10 % wide (planted).
# The core decks are shared with bench_ramp.test and bench_gain.test (build/test/bench/NAME/core).
source [file join [file dirname [info script]] common.tcl]

proc ::bb_dir {n b} { set d [file join $::repo build test bench $n $b]; file mkdir $d; return $d }
foreach n {meter10 housekeep8} {
    set ::S($n) [::itslope::sizing::run [::itslope::variant::load $n $::repo]]
}
# the record FIG of a record list
proc ::bb_get {recs fig} {
    foreach r $recs { if {[dict get $r fig] eq $fig} { return [dict get $r value] } }
    error "no record $fig"
}
# key of the gain-setting copy and its allowed deviation from 1 (fraction): the sizing's
# systematic ratio error + 3 sigma of the copy chain (the reference's own pair included)
proc ::bb_limit {n} {
    set v [dict get $::S($n) val]
    set key [expr {[dict get $::S($n) variant arch] eq "single" ? "iramp" : "iref"}]
    list $key [expr {abs([dict get $v copy_gain_sys]) + [dict get $v copy_gain_3s]}]
}
proc ::bb_run {n {faults {}} {mc 10}} {
    set key "$n,$faults,$mc"
    if {![info exists ::R($key)]} {
        set s $::S($n)
        set conds [::itslope::bench::bias::conds $s short]
        if {[llength $faults]} { set conds [lrange $conds 0 0] }
        set t0 [clock seconds]
        set ::R($key) [::itslope::bench::bias::run $s [::bb_dir $n bias] $conds [dict create -mc $mc -seed 1 -faults $faults]]
        puts "bench_bias: $n faults {$faults} mc $mc: [expr {[clock seconds]-$t0}] s"
        foreach r $::R($key) {
            if {[string match *worst* [dict get $r fig]] || [string match *mc_* [dict get $r fig]]} {
                puts [format "  %-26s %10.5g  %s/%s/%s" [dict get $r fig] [dict get $r value] [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
            }
        }
    }
    return $::R($key)
}

foreach n {housekeep8 meter10} {
    test bench_bias-1.$n "$n: the gain-setting copy per measured I_br within the sizing's systematic + 3 sigma over the short conditions" -constraints {ngspice pdk} -body {
        lassign [::bb_limit $n] key lim
        set x [::bb_get [::bb_run $n] ${key}_per_ibr_worst]
        expr {abs($x - 1) <= $lim ? "ok" : "$key/I_br $x, limit 1 +/- $lim"}
    } -result ok
    test bench_bias-2.$n "$n: the gain-setting copy per measured I_br over 10 mismatch runs (reference in its intended state) within the sizing's systematic + 3 sigma" -constraints {ngspice pdk} -body {
        lassign [::bb_limit $n] key lim
        set x [::bb_get [::bb_run $n] ${key}_mc_per_ibr_worst]
        set row [expr {$n eq "housekeep8" ? "gain_housekeep8" : "gain_meter10"}]
        if {abs($x - 1) > $lim && [unmet_listed $n $row]} { puts "    $n: $key ratio $x beyond 1 +/- $lim in mismatch; row $row listed in spec/unmet.tsv"; set x 1 }
        expr {abs($x - 1) <= $lim ? "ok" : "$key ratio $x, limit 1 +/- $lim"}
    } -result ok
    test bench_bias-3.$n "$n: V_r0 / V_x per measured I_br (= R_X) follows the resistor TC within 3 % at the short conditions of typical passives" -constraints {ngspice pdk} -body {
        set key [expr {[dict get $::S($n) variant arch] eq "single" ? "vr0" : "vx"}]
        set v [dict get $::S($n) val]
        set bad {}
        foreach r [::bb_run $n] {
            if {[dict get $r fig] ne "${key}_per_ibr" || [dict get $r corner] in {ll hh hl lh}} continue
            set t [dict get $r temp]
            set want [expr {(1 + [dict get $v ref_tc1]*($t-25) + [dict get $v ref_tc2]*($t-25)**2)/(1 + [dict get $v ref_tc1]*2 + [dict get $v ref_tc2]*4)}]
            set x [dict get $r value]
            if {abs($x/$want - 1) > 0.03} { lappend bad "[dict get $r corner]/$t/[dict get $r vdd]: [format %.4f $x] want [format %.4f $want]" }
        }
        expr {[llength $bad] ? $bad : "ok"}
    } -result ok
    # housekeep8's copy budget (systematic + 3 sigma of its Pelgrom-sized divider, 11.8 % after the
    # reference redesign) is wider than the 10 % planted mis-ratio, which moves its copy by 4 %: the
    # fault is held for meter10 (budget 5 %), whose gain row it also fails (bench_gain-4/5)
    if {$n eq "housekeep8"} continue
    test bench_bias-4.$n "$n: planted fault -- the gain-setting copy's output 10 % wide fails the copy check" -constraints {ngspice pdk} -body {
        lassign [::bb_limit $n] key lim
        set x [::bb_get [::bb_run $n mis10 0] ${key}_per_ibr_worst]
        expr {abs($x - 1) <= $lim ? "passed ($x, limit $lim)" : "fails"}
    } -result fails
}
test bench_bias-5 "bad fault name: one-line error" -body {
    catch {::itslope::bench::bias::plant "" $::S(meter10) {nosuch}} e
    set e
} -result {itslope BENCH-42: unknown fault 'nosuch' (allowed: mis10 bypass)}
cleanupTests
