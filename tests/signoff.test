source [file join [file dirname [info script]] common.tcl]
# signoff.test -- sign-off of the whole converter (tcl/layout/32_signoff.tcl) for
# both release variants: the top built (cells, OpenROAD control block, Magic
# top), Magic drc(full) 0, KLayout sky130A_mr.drc 0 items, netgen LVS against
# the reference (unique match, pins, no property error, no own black box,
# standard cells compared as cells), isolation of the deep n-well cells in
# place, the extracted netlist written and simulated against the schematic;
# then the planted faults, each on a flat copy, each caught: a short and an
# open (LVS), a standard cell removed (LVS), a met4 spacing cut (DRC), a
# device mis-sized (LVS property error), the comparator's deep n-well and its
# guard ring removed (isolation check), a leak in the extracted netlist (the
# smoke comparison). Variants: ITSLOPE_SIGNOFF_VARIANTS (default housekeep8:
# the CI budget holds one; make signoff V=meter10 does the other).

namespace eval ::so {
    variable res [dict create]
    variable top [dict create]
    variable dirs [dict create]
    variable faults [dict create]
    variable secs [dict create]
}
testConstraint sotools [expr {[testConstraint magic] && [testConstraint netgen] && [testConstraint klayout] \
    && [testConstraint ngspice] && [testConstraint yosys] && [testConstraint pdk] && [auto_execok openroad] ne ""}]
# make test signs off housekeep8 only (CI budget); both: make signoff V=..., or
# ITSLOPE_SIGNOFF_VARIANTS="meter10 housekeep8"
set ::so::variants {housekeep8}
if {[info exists ::env(ITSLOPE_SIGNOFF_VARIANTS)]} { set ::so::variants $::env(ITSLOPE_SIGNOFF_VARIANTS) }

# Sign-off of V (cached): the signoff dict.
proc ::so::run {v} {
    variable res; variable top; variable dirs; variable secs
    if {[dict exists $res $v]} { return [dict get $res $v] }
    set t0 [clock milliseconds]
    set vd [::itslope::variant::load $v $::repo]
    set out [file join [scratch signoff_$v] $v layout]
    if {[catch {
        set t [::itslope::layout::top_run $vd $out]
        set r [::itslope::layout::signoff $vd $out $t]
    } e]} {
        set r [dict create error $e]; set t {}
        puts "signoff.test: $v failed: $e\n$::errorInfo"
    } else {
        puts [::itslope::layout::signoff_report $v $r]
    }
    dict set secs $v [expr {([clock milliseconds]-$t0)/1000.0}]
    puts "signoff.test: $v signed off in [dict get $secs $v] s"
    dict set res $v $r; dict set top $v $t; dict set dirs $v $out
    return $r
}
proc ::so::get {v args} {
    set r [run $v]
    if {[dict exists $r error]} { return "error: [dict get $r error]" }
    return [dict get $r {*}$args]
}
# The planted faults of V (cached).
proc ::so::faults {v} {
    variable faults; variable top
    if {[dict exists $faults $v]} { return [dict get $faults $v] }
    run $v
    set t [dict get $top $v]
    if {$t eq {}} { return {} }
    set t0 [clock milliseconds]
    if {[catch {::itslope::layout::faults [dict get $t dir] [dict get $t plan] [dict get $t ctrl]} f]} {
        puts "signoff.test: faults of $v failed: $f"; set f {}
    }
    dict for {k d} $f { puts "signoff.test: $v fault $k: $d" }
    puts "signoff.test: $v faults in [expr {([clock milliseconds]-$t0)/1000.0}] s"
    dict set faults $v $f
    return $f
}
proc ::so::fault {v name key} {
    set f [faults $v]
    if {![dict exists $f $name $key]} { return "no $name $key" }
    return [dict get $f $name $key]
}

set vi 0
foreach v $::so::variants {
    incr vi
    test signoff-1.$vi "$v: Magic drc(full) on itslope_top = 0" -constraints sotools -body {
        list [::so::get $v drc] [::so::get $v why]
    } -result {0 {}}
    test signoff-2.$vi "$v: KLayout sky130A_mr.drc (feol, beol, offgrid) = 0 items" -constraints sotools -body {
        list [::so::get $v klayout count] [::so::get $v klayout rules]
    } -result {0 {}}
    test signoff-3.$vi "$v: LVS matches uniquely, pins matched, 0 property errors" -constraints sotools -body {
        list [::so::get $v lvs match] [::so::get $v lvs pins_ok] [::so::get $v lvs property_errors]
    } -result {1 1 0}
    test signoff-4.$vi "$v: LVS: no own cell a black box; every standard cell type compared as a cell" -constraints sotools -body {
        set n [dict size [dict get $::so::top $v ctrl celltypes]]
        list [::so::get $v lvs black_boxes] [expr {[::so::get $v lvs stdcells_matched] >= $n}] [expr {$n > 5}]
    } -result {{} 1 1}
    test signoff-5.$vi "$v: comparator (and integrator) isolated in place" -constraints sotools -body {
        set iso [::so::get $v iso]
        list [expr {"XCMP" in [dict keys $iso]}] [lsort -unique [dict values $iso]]
    } -result {1 {{}}}
    test signoff-6.$vi "$v: extracted netlist .subckt itslope_top with the schematic's ports, R and C in it" -constraints sotools -body {
        set f [open [::so::get $v pex]]; set t [read $f]; close $f
        regsub -all {\n\+} $t { } t
        regexp -line {^\.subckt itslope_top (.*)$} $t -> ports
        set s [::itslope::sizing::run [::itslope::variant::load $v $::repo]]
        set want [dict get [::itslope::schematic::cells $s] itslope_top ports]
        list [expr {[string trim $ports] eq [join $want]}] [expr {[regexp -all -line {^R} $t] > 100}] [expr {[regexp -all -line {^C} $t] > 100}]
    } -result {1 1 1}
    test signoff-7.$vi "$v: extracted top simulates: power-up supply currents within 10 % of the schematic's" -constraints sotools -body {
        set sm [::so::get $v smoke]
        set ok [dict get $sm ok]
        if {[unmet_listed $v signoff_smoke]} {
            if {$ok} { set ok "listed in spec/unmet.tsv as signoff_smoke but agrees: remove the line" } else { puts "    $v smoke: schematic [dict get $sm sch] extracted [dict get $sm ext] (listed in spec/unmet.tsv)"; set ok 1 }
        }
        list $ok [expr {[lindex [dict get $sm sch] 0] > 1e-6}]
    } -result {1 1}
    test signoff-8.$vi "$v: analog and digital areas measured (analog held against row area in the report)" -constraints sotools -body {
        set t [::so::get $v top]
        list [expr {[dict get $t analog_um2] > 5000}] [expr {[dict get $t digital_um2] > 500}] \
             [expr {[dict get $t total_um2] >= [dict get $t analog_um2] + [dict get $t digital_um2] - 1}]
    } -result {1 1 1}
    test signoff-9.$vi "$v: no failure listed" -constraints sotools -body {
        set f [::so::get $v fails]
        if {[unmet_listed $v signoff_smoke]} { set f [lmap x $f { if {[string match smoke:* $x]} continue; set x }] }
        set f
    } -result {}
}

# --- planted faults, on the first variant -------------------------------------------
set ::so::fv [lindex $::so::variants 0]
test signoff-10.1 "faults: the unmodified flat copy passes the same LVS (the control)" -constraints sotools -body {
    list [::so::fault $::so::fv none match] [::so::fault $::so::fv none property_errors]
} -result {1 0}
test signoff-10.2 "faults: a short between two channel tracks is caught by LVS" -constraints sotools -body {
    ::so::fault $::so::fv short match
} -result 0
test signoff-10.3 "faults: an open in a cell's drop to its track is caught by LVS" -constraints sotools -body {
    ::so::fault $::so::fv open match
} -result 0
test signoff-10.4 "faults: a standard cell removed from the control block is caught by LVS" -constraints sotools -body {
    ::so::fault $::so::fv stdcell match
} -result 0
test signoff-10.5 "faults: a met4 sliver 0.15 um from a track is caught by drc(full)" -constraints sotools -body {
    expr {[::so::fault $::so::fv spacing drc] > 0}
} -result 1
test signoff-10.5k "faults: the same sliver is caught by the kit's KLayout deck" -constraints sotools -body {
    list [expr {[::so::fault $::so::fv spacing klayout] > 0}] [::so::fault $::so::fv spacing klayout_rules]
} -match glob -result {1 *m4.2*}
test signoff-10.6 "faults: a reference device 1.5 x wider gives an LVS property error" -constraints sotools -body {
    list [::so::fault $::so::fv missized match] [expr {[::so::fault $::so::fv missized property_errors] > 0}]
} -result {1 1}
proc ::so::isofault {v drop} {
    set t [dict get $::so::top $v]
    set g [::itslope::layout::read_mag [file join [dict get $t dir] itslope_top_pex.mag]]
    set s [::itslope::sizing::run [::itslope::variant::load $v $::repo]]
    set cells [::itslope::schematic::cells $s]
    set c [lsearch -inline -index 0 [dict get $t plan cells] XCMP]
    lassign $c inst cell mag ox oy
    lassign [dict get [::itslope::layout::cell_pins_mag $mag [dict get $cells $cell ports]] bbox] a b cc d
    set box [list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$cc+$ox}] [expr {$d+$oy}]]
    foreach ly $drop {
        if {![dict exists $g $ly]} continue
        # erase LY inside the comparator's box only
        dict set g $ly [lmap r [dict get $g $ly] {
            lassign $r p q s u
            if {$p >= [lindex $box 0] && $s <= [lindex $box 2] && $q >= [lindex $box 1] && $u <= [lindex $box 3]} continue
            set r }]
    }
    ::itslope::layout::check_isolation_region $g $box
}
test signoff-11.1 "faults: the comparator in place without its deep n-well fails the isolation check" -constraints sotools -body {
    ::so::run $::so::fv
    list [::so::isofault $::so::fv {}] [::so::isofault $::so::fv dnwell]
} -match glob -result {{} *deep n-well: none*}
test signoff-11.2 "faults: the comparator in place without its p+ guard rings fails the isolation check" -constraints sotools -body {
    ::so::isofault $::so::fv {psubdiff psubdiffcont}
} -match glob -result {*guard ring*}

test signoff-12.1 "faults: an extracted netlist with a 20 kOhm leak VDDA-VSSA fails the smoke comparison" -constraints sotools -body {
    set f [open [::so::get $::so::fv pex]]; set t [read $f]; close $f
    regsub -line {^(\.subckt itslope_top .*)$} $t "\\1\nRLEAK VDDA VSSA 20k" t
    set d [file join [dict get $::so::top $::so::fv dir] smoke_fault]
    file mkdir $d
    set bad [file join $d itslope_top.spice]
    set f [open $bad w]; puts -nonewline $f $t; close $f
    set s [::itslope::sizing::run [::itslope::variant::load $::so::fv $::repo]]
    set r [::itslope::layout::smoke $s $bad $d {} [::so::get $::so::fv smoke sch]]
    list [dict get $r ok] [expr {[lindex [dict get $r ext] 0] - [lindex [dict get $r sch] 0] > 50e-6}]
} -result {0 1}

cleanupTests
