source [file join [file dirname [info script]] common.tcl]
# layout.test -- itslope layout room: matched MOS groups, rings, deep n-well,
# MIM cap: Magic drc(full) == 0, netgen LVS unique match without property
# errors, centroids, isolation check, and planted faults (spacing cut, W
# changed in the reference, a short in the layout, ring/dnwell removed).
# Magic runs once (tests/cases/layout/build.tcl) for every check here.

namespace eval ::layouttest {
    variable dir {}
    variable R
    variable ran 0
    variable secs 0
}
testConstraint layouttools [expr {[testConstraint magic] && [testConstraint netgen] && [testConstraint pdk]}]

proc ::layouttest::build {} {
    variable dir; variable ran; variable R; variable secs
    if {$ran} return
    set ran 1
    set dir [scratch layout]
    set s [file join $dir run.tcl]
    set f [open $s w]
    puts $f "set ::itslope_repo [list $::repo]"
    puts $f "source [list [file join $::repo tests cases layout build.tcl]]"
    close $f
    set t0 [clock milliseconds]
    catch {::itslope::layout::run_magic $s [file join $dir magic.log]} msg
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    if {[file exists [file join $dir results.tcl]]} { source [file join $dir results.tcl] }
    puts "layout.test: magic build $secs s"
}
proc ::layouttest::r {k} {
    variable R; build
    if {![info exists R($k)]} { return "missing $k" }
    return $R($k)
}
proc ::layouttest::lvs {key {refmod {}}} {
    variable dir; build
    set c [r $key,cell]
    set ref [file join $dir $c.ref.spice]
    if {$refmod ne {}} {
        set f [open $ref]; set s [read $f]; close $f
        set s [{*}$refmod $s]
        set ref [file join $dir $c.mod.spice]
        set f [open $ref w]; puts $f $s; close $f
    }
    set res [::itslope::layout::lvs [file join $dir ext $c.spice] $ref $c [file join $dir $c[expr {$refmod eq {} ? {} : {.mod}}].lvs.txt]]
    return [list [dict get $res match] [dict get $res property_errors] [dict get $res pins_ok]]
}
proc ::layouttest::counts {key} {
    variable dir
    set c [r $key,cell]
    set a [::itslope::layout::device_counts [file join $dir ext $c.spice]]
    set b [::itslope::layout::device_counts [file join $dir $c.ref.spice]]
    return [list [lsort -stride 2 $a] [lsort -stride 2 $b]]
}
# 1 when A and B coincide in x and y within 0.005 um (cc_check on the
# centroids measured from the drawn .mag)
proc ::layouttest::cdist {key} {
    return [expr {[::itslope::layout::cc_check [r $key,cent]] eq {}}]
}

# --- pure-Tcl parts (no tools) ---------------------------------------------
test layout-1.1 {cell name carries the parameters} -body {
    ::itslope::layout::mos_group_name [::itslope::layout::mos_group_check {type nfet w 2 l 1 nf 1 devices {A 2 B 2} pattern ABBA}]
} -result itslope_nmos_cc_w2_l1_nf1_A2B2_ABBA_d1_g1
test layout-1.2 {unit count must match the declared devices} -body {
    ::itslope::layout::mos_group_check {type nfet devices {A 2 B 2} pattern ABB}
} -returnCodes error -match glob -result {*device A placed 1 times, declared 2*}
test layout-1.3 {reference netlist has every unit and dummy} -body {
    set s [::itslope::layout::mos_group_spice {type nfet w 2 l 1 nf 2 devices {A 2 B 2} pattern ABBA dummies 1}]
    regexp -all {sky130_fd_pr__nfet_01v8 W=2 L=1} $s
} -result 12
test layout-1.4 {isolation core: a bare ring-less cell fails (pure Tcl)} -body {
    set d [scratch layout_iso]
    set f [open $d/x.mag w]
    puts $f "magic\ntech sky130A\nmagscale 1 2\n<< nmos >>\nrect 0 0 100 100\n<< end >>"
    close $f
    set f [::itslope::layout::check_isolation_mag $d/x.mag]
    list [llength [lsearch -all $f {guard ring*}]] [llength [lsearch -all $f {deep n-well*}]]
} -result {2 1}

# 2-D common centroid (pure Tcl)
test layout-1.5 {cc_grid 31:1 in 5 x 7: B in the centre, 3 fillers, exact in x and y from the plan} -body {
    set rows [::itslope::layout::cc_grid 31 1 5 7]
    set p [list type nfet w 2 l 1 nf 2 dnf 1 devices {A 31 B 1} rows $rows nets {A {d DA g G s S} B {d DB g G s S}}]
    list [lindex $rows 2 3] [llength [lsearch -all [join $rows] _]] [::itslope::layout::cc_check [::itslope::layout::mos_group_plan_centroids $p]]
} -result {B 3 {}}
test layout-1.6 {cc_grid: no exact grid for two odd counts in an even grid, or when the units do not fit} -body {
    list [::itslope::layout::cc_grid 31 1 4 8] [::itslope::layout::cc_grid 2 2 1 3] [llength [::itslope::layout::cc_grid 4 4 2 4]]
} -result {{} {} 2}
test layout-1.7 {planted: a 2-D group that is not common-centroid is rejected, in x and in y} -body {
    set n {A {d DA g G s S} B {d DB g G s S}}
    set x [::itslope::layout::cc_check [::itslope::layout::mos_group_plan_centroids [list type nfet devices {A 4 B 4} rows {{A B A B} {A B A B}} nets $n]]]
    set y [::itslope::layout::cc_check [::itslope::layout::mos_group_plan_centroids [list type nfet devices {A 6 B 6} rows {{A B B A} {A A A A} {B B B B}} nets $n]]]
    list [regexp {apart in x} $x] [regexp {apart in y} $x] [regexp {apart in x} $y] [regexp {apart in y} $y]
} -result {1 0 0 1}
test layout-1.8 {cc_check: the tolerance is a limit (1 um apart passes 1.5, fails 0.5)} -body {
    set c {A {0 0} B {0 1.0} _ {5 5}}
    list [::itslope::layout::cc_check $c 1.5] [expr {[::itslope::layout::cc_check $c 0.5] ne {}}]
} -result {{} 1}
test layout-1.9 {rows of a grid share one pitch: the row with an extra net's track sets every row's height} -body {
    set p [::itslope::layout::mos_group_check {type nfet w 1 l 0.5 devices {A 4 B 4} rows {{A A B B} {B B A A}} nets {A {d DA g G s S} B {d DB g G s S}}}]
    set u [dict get [::itslope::layout::mos_group_plan $p] units]
    set ys [lsort -unique -real [lmap x $u {dict get $x yd}]]
    list [llength $ys] [llength [dict get [::itslope::layout::mos_group_plan $p] taps]]
} -result {2 1}

# --- Magic + netgen ------------------------------------------------------------
foreach {n key} {1 nm_s 2 nm_m 3 nm_l 4 pm 5 row2 10 grid2d} {
    test layout-2.$n "$key: drc(full) count is 0" -constraints layouttools -body {
        list [::layouttest::r $key,drc] [::layouttest::r $key,why]
    } -result {0 {}}
    test layout-3.$n "$key: LVS unique match, no property errors, pins matched" -constraints layouttools -body {
        ::layouttest::lvs $key
    } -result {1 0 1}
    test layout-4.$n "$key: centroid of A equals centroid of B within 0.005 um" -constraints layouttools -body {
        ::layouttest::cdist $key
    } -result 1
    test layout-5.$n "$key: device counts, extracted == reference" -constraints layouttools -body {
        lassign [::layouttest::counts $key] a b
        expr {$a eq $b && [llength $a] > 0}
    } -result 1
}
test layout-2.6 {mim cap: drc(full) 0} -constraints layouttools -body {
    list [::layouttest::r cap,drc] [::layouttest::r cap,why]
} -result {0 {}}
test layout-3.6 {mim cap: LVS match} -constraints layouttools -body { ::layouttest::lvs cap } -result {1 0 1}
foreach {n key} {8 rser 9 rpar} {
    test layout-2.$n "$key res array: drc(full) 0" -constraints layouttools -body {
        list [::layouttest::r $key,drc] [::layouttest::r $key,why]
    } -result {0 {}}
    test layout-3.$n "$key res array: LVS match" -constraints layouttools -body { ::layouttest::lvs $key } -result {1 0 1}
    test layout-5.$n "$key res array: device counts, extracted == reference" -constraints layouttools -body {
        lassign [::layouttest::counts $key] a b
        list [expr {$a eq $b}] [lindex $a 0] [expr {[lindex $a 1] > 0}]
    } -result {1 sky130_fd_pr__res_xhigh_po_0p35 1}
}
test layout-2.7 {dnwell-wrapped group: drc(full) 0} -constraints layouttools -body {
    list [::layouttest::r dnw,drc] [::layouttest::r dnw,why]
} -result {0 {}}
test layout-3.7 {dnwell-wrapped group: LVS match} -constraints layouttools -body { ::layouttest::lvs dnw } -result {1 0 1}

test layout-6.1 {check_isolation passes on the wrapped group} -constraints layouttools -body {
    ::layouttest::r iso,ok
} -result {}
test layout-6.2 {check_isolation fails with the guard ring removed} -constraints layouttools -body {
    ::layouttest::r iso,noring
} -match glob -result {*guard ring*}
test layout-6.3 {check_isolation fails with the deep n-well removed} -constraints layouttools -body {
    ::layouttest::r iso,nodnw
} -match glob -result {*deep n-well: none*}
test layout-6.4 {check_isolation fails on the unwrapped group} -constraints layouttools -body {
    ::layouttest::r iso,bare
} -match glob -result {*deep n-well*}

# --- planted faults ------------------------------------------------------------
test layout-7.1 {fault: units 0.2 um apart (spacing cut) -> DRC > 0} -constraints layouttools -body {
    expr {[::layouttest::r bad_gap,drc] > 0}
} -result 1
proc ::layouttest::widen {s} {
    # one device line of the reference: W=2 -> W=2.5
    regsub {(\nXMA_1_0 [^\n]*) W=2 } $s "\\1 W=2.5 " s
    return $s
}
test layout-7.2 {fault: W changed in the reference -> property error} -constraints layouttools -body {
    lassign [::layouttest::lvs nm_m ::layouttest::widen] m pe
    list $m [expr {$pe > 0}]
} -result {1 1}
test layout-7.3 {fault: metal2 short between two nets -> LVS mismatch} -constraints layouttools -body {
    variable ::layouttest::dir
    set c [::layouttest::r short,cell]
    set base [string map {_short {}} $c]
    set res [::itslope::layout::lvs [file join $::layouttest::dir ext $c.spice] \
        [file join $::layouttest::dir $base.ref.spice] $c [file join $::layouttest::dir short.lvs.txt] $base]
    list [dict get $res compared] [dict get $res match]
} -result {1 0}
test layout-7.4 {fault: AABB placement -> centroids differ} -constraints layouttools -body {
    ::layouttest::cdist bad_cc
} -result 0
test layout-7.5 {fault: 2-D rows ABAB/ABAB drawn -> measured centroids differ in x} -constraints layouttools -body {
    regexp {apart in x} [::itslope::layout::cc_check [::layouttest::r bad_cc2x,cent]]
} -result 1
test layout-7.6 {fault: 2-D rows ABBA/AAAA/BBBB drawn -> measured centroids differ in y only} -constraints layouttools -body {
    set m [::itslope::layout::cc_check [::layouttest::r bad_cc2y,cent]]
    list [regexp {apart in y} $m] [regexp {apart in x} $m]
} -result {1 0}
test layout-7.7 {the 2-D grid: one-finger edge dummies and the 3 fillers are in the reference, tap strips between the rows} -constraints layouttools -body {
    source [file join $::repo tests cases layout groups.tcl]
    set p [dict get $::groups grid2d]
    set s [::itslope::layout::mos_group_spice $p]
    list [regexp -all -line {^XDUM} $s] [llength [dict get [::itslope::layout::mos_group_plan [::itslope::layout::mos_group_check $p]] taps]]
} -result {16 4}

puts "layout.test: magic build took $::layouttest::secs s"
cleanupTests
