source [file join [file dirname [info script]] common.tcl]
# layout_top.test -- itslope layout room, the whole converter (tcl/layout/30_top.tcl,
# 31_digital.tcl, the parsers of 32_signoff.tcl) in pure Tcl, on fake cells
# (tests/cases/layout_top/fake.tcl): port lanes read from a .mag, the plan of
# rows, channel tracks and drops, control block pins on its met3 grid, the
# control block's die, the Verilog bus renaming, the extracted netlist's port
# order, the LVS report parser (an own cell as a black box is caught), the
# fault plan. The built top and its sign-off: signoff.test.
source [file join $::repo tests cases layout_top fake.tcl]
namespace eval ::lt {}
set ::lt::dir [scratch layout_top]
set ::lt::C [::ltfake::write $::lt::dir]
set ::lt::dig [dict create W 40.0 H 60.0]
set ::lt::plan [::itslope::layout::top_plan $::lt::C $::lt::dir $::lt::dig]

test layout_top-1.1 {port lanes: centre of the met3 under each port label} -body {
    set p [::itslope::layout::cell_pins_mag [file join $::lt::dir fake_b fake_b.mag] {VDDA VSSA X Z W}]
    list [dict get $p bbox] [lmap n {VDDA X W} { lindex [dict get $p ports $n] 0 }]
} -result {{0.0 0.0 25.0 30.0} {0.5 2.3 4.1}}
test layout_top-1.2 {port lanes: a port without a met3 label is an error} -body {
    ::itslope::layout::cell_pins_mag [file join $::lt::dir fake_a fake_a.mag] {VDDA Q}
} -returnCodes error -result {itslope LAYOUT-112: fake_a.mag: port Q has no met3 label}
test layout_top-1.3 {instances of the top: analog cells and the control block} -body {
    lmap i [::itslope::layout::top_insts $::lt::C] { list [lindex $i 0] [lindex $i 3] }
} -result {{XA analog} {XB analog} {XC digital}}

test layout_top-2.1 {plan: every net with two points or more has a channel track; rails for VDDA and VSSA} -body {
    set nets [lsort -unique [lmap t [dict get $::lt::plan tracks] {lindex $t 0}]]
} -result {CLK VDDA VIN VSSA az cmp}
# overlaps of tracks sharing a row (1 um apart at least)
proc ::lt::overlaps {plan} {
    set bad 0
    foreach a [dict get $plan tracks] {
        foreach b [dict get $plan tracks] {
            lassign $a na ya xa1 xa2; lassign $b nb yb xb1 xb2
            if {$na ne $nb && abs($ya-$yb) < 1e-6 && $xa1 < $xb2 + 1.0 && $xb1 < $xa2 + 1.0} { incr bad }
        }
    }
    return $bad
}
# drops of different nets from both rows closer than top_dmin; drops not ending on their track
proc ::lt::drops {plan} {
    set close 0; set wrong 0
    set ys [dict create]
    foreach t [dict get $plan tracks] { dict set ys [lindex $t 0] [lindex $t 1] }
    foreach a [dict get $plan drops] {
        lassign $a na xa pa ta
        if {abs($ta - [dict get $ys $na]) > 1e-6} { incr wrong }
        foreach b [dict get $plan drops] {
            lassign $b nb xb pb tb
            if {$na ne $nb && abs($xa-$xb) < $::itslope::layout::top_dmin - 1e-6 && ($pa > $ta) != ($pb > $tb)} { incr close }
        }
    }
    list $close $wrong [llength [dict get $plan drops]]
}
test layout_top-2.2 {plan: tracks sharing a row do not overlap (1 um apart at least)} -body {
    ::lt::overlaps $::lt::plan
} -result 0
test layout_top-2.2f {plan check, planted fault: a track moved onto another's row is seen} -body {
    set p $::lt::plan
    set tr [dict get $p tracks]
    set i [lsearch -index 0 $tr VIN]; set j [lsearch -index 0 $tr cmp]
    lset tr $i 1 [lindex $tr $j 1]
    dict set p tracks $tr
    expr {[::lt::overlaps $p] > 0}
} -result 1
test layout_top-2.3 {plan: drops of different nets keep top_dmin apart, each ends on its own net's track} -body {
    ::lt::drops $::lt::plan
} -result {0 0 9}
test layout_top-2.3f {plan check, planted fault: a drop moved next to another net's drop, one ending off its track} -body {
    set p $::lt::plan
    set dr [dict get $p drops]
    # a bottom-row and a top-row drop of different nets
    set a {}; set b {}
    foreach d $dr { if {[lindex $d 2] < [lindex $d 3]} { set a $d } else { set b $d } }
    set i [lsearch -exact $dr $a]; set j [lsearch -exact $dr $b]
    if {[lindex $a 0] eq [lindex $b 0]} { return "same net" }
    lset dr $i 1 [expr {[lindex $b 1] + 0.5}]
    lset dr $j 3 [expr {[lindex $b 3] + 0.68}]
    dict set p drops $dr
    lrange [::lt::drops $p] 0 1
} -result {2 1}
test layout_top-2.4 {plan: the two cells sit in two rows around the channel} -body {
    lassign [dict get $::lt::plan channel] y0 y1
    set rows [dict get $::lt::plan rows]
    list [expr {$y1 > $y0}] [lsort [concat {*}$rows]] [expr {[llength [lindex $rows 0]] == 1}]
} -result {1 {XA XB} 1}
test layout_top-2.5 {plan: control block pins on its met3 grid, inside its core rows, on their nets' tracks} -body {
    set c [dict get $::lt::plan ctrl]
    set ys [dict create]
    foreach t [dict get $::lt::plan tracks] { dict set ys [lindex $t 0] [lindex $t 1] }
    set out {}
    foreach {p net} [dict get $c nets] {
        set y [dict get $c left $p]
        set k [expr {($y - 0.34)/0.68}]
        lappend out $p [expr {abs($k - round($k)) < 1e-6}] [expr {$y > 5.44 && $y < 60.0-5.44}] \
            [expr {abs($y + [dict get $c y] - [dict get $ys $net]) < 1e-6}]
    }
    set out
} -result {clk 1 1 1 cmp 1 1 1 az 1 1 1}
test layout_top-2.6 {plan: top pins of the analog nets at the channel's left end; guard ring beyond the analog box} -body {
    lassign [dict get $::lt::plan analog_bbox] a b c d
    lassign [dict get $::lt::plan guard] g1
    list [lsort [lmap p [dict get $::lt::plan pins_left] {lindex $p 0}]] [expr {$g1 - $c >= 4.0}] \
         [expr {[dict get $::lt::plan ctrl x] > $g1}]
} -result {{CLK VDDA VIN VSSA} 1 1}

test layout_top-2.7 {row gaps: deep n-well cells 6.3 um apart (dnwell.3), 3.75 um from another cell's n-well (nwell.7)} -body {
    set d [dict create dnw 1]; set n [dict create dnw 0]
    list [expr {[::itslope::layout::_pair_gap $d $d] >= 6.3 - 2*0.75 + 1.5}] \
         [expr {[::itslope::layout::_pair_gap $d $n] >= 4.5 - 0.75}] [expr {[::itslope::layout::_pair_gap $n $n] >= 2.0}]
} -result {1 1 1}
test layout_top-3.1 {control block die: cells at the utilisation, rows of 2.72 um, at least HMIN high} -body {
    set f [::itslope::layout::digital_floor {sky130_fd_sc_hd__dfrtp_1 10 sky130_fd_sc_hd__nand2_1 20} 80.0]
    set a [expr {10*9.2*2.72 + 20*1.38*2.72}]
    list [expr {abs([dict get $f cell_area] - $a) < 0.01}] [expr {[dict get $f H] >= 80.0}] \
         [expr {abs(([dict get $f H] - 2*5.44)/2.72 - [dict get $f rows]) < 1e-6}]
} -result {1 1 1}
test layout_top-3.2 {control block die: a cell not in the kit LEF is an error} -body {
    ::itslope::layout::digital_floor {sky130_fd_sc_hd__nosuch_1 1}
} -returnCodes error -result {itslope LAYOUT-100: control block: cell sky130_fd_sc_hd__nosuch_1 not in the kit LEF}
test layout_top-3.3 {Verilog for OpenROAD: bus bits named as in the SPICE netlists} -body {
    set f [open [file join $::lt::dir a.v] w]
    puts $f "module m(clk, \\code\[0\] , \\code\[1\] );\n  output \\code\[0\] ;\n  x u1 (.Y(\\code\[1\] ));\nendmodule"
    close $f
    ::itslope::layout::digital_flat_verilog [file join $::lt::dir a.v] [file join $::lt::dir b.v]
    set f [open [file join $::lt::dir b.v]]; set t [read $f]; close $f
    list [regexp -all {code_0 } $t] [regexp -all {code_1 } $t] [regexp {\\} $t]
} -result {2 2 0}

test layout_top-4.1 {extracted netlist: .subckt itslope_top in the schematic's port order} -body {
    set f [open [file join $::lt::dir pex.spice] w]
    puts $f "* x\n.subckt itslope_top_pex VSSA VDDA\n+ CLK VIN\nR1 VIN CLK 10\n.ends"
    close $f
    set o [::itslope::layout::pex_write [file join $::lt::dir pex.spice] {VDDA VSSA VIN CLK} [file join $::lt::dir ex itslope_top.spice]]
    set f [open $o]; set t [read $f]; close $f
    list [regexp -line {^\.subckt itslope_top VDDA VSSA VIN CLK$} $t] [regexp -line {^\.ends itslope_top$} $t] [regexp -line {^R1 VIN CLK 10$} $t]
} -result {1 1 1}
test layout_top-4.2 {extracted netlist: a port missing from the layout is an error} -body {
    ::itslope::layout::pex_write [file join $::lt::dir pex.spice] {VDDA VSSA VIN CLK start} [file join $::lt::dir ex x.spice]
} -returnCodes error -match glob -result {itslope LAYOUT-122: *}

proc ::lt::report {file lines} {
    set f [open $file w]; puts $f [join $lines \n]; close $f
    return $file
}
test layout_top-5.1 {LVS report: a clean top with standard cells compared as cells} -body {
    set r [::itslope::layout::parse_lvs_top [::lt::report [file join $::lt::dir ok.txt] {
        "Circuit 1 cell sky130_fd_pr__nfet_01v8 and Circuit 2 cell sky130_fd_pr__nfet_01v8 are black boxes."
        "Device classes sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__nand2_1 are equivalent."
        "Device classes sky130_fd_sc_hd__dfrtp_1 and sky130_fd_sc_hd__dfrtp_1 are equivalent."
        "Subcircuit pins:" "VDDA   |VDDA" "Cell pin lists are equivalent."
        "Final result: Circuits match uniquely."}]]
    list [dict get $r black_boxes] [dict get $r stdcells_matched] [dict get $r pins_ok]
} -result {{} 2 1}
test layout_top-5.2 {LVS report: an own cell treated as a black box is caught; a pin mismatch too} -body {
    set r [::itslope::layout::parse_lvs_top [::lt::report [file join $::lt::dir bb.txt] {
        "Circuit 1 cell itslope_cmp and Circuit 2 cell itslope_cmp are black boxes."
        "Subcircuit pins:" "VDDD   |code_7 **Mismatch**" "Cell pin lists for itslope_top and itslope_top altered to match."
        "Final result: Top level cell failed pin matching."}]]
    list [dict get $r black_boxes] [dict get $r pins_ok]
} -result {itslope_cmp 0}

test layout_top-6.1 {fault plan: short between two nets, open on a drop, a spacing sliver, a cell removed} -body {
    set def [file join $::lt::dir c.def]
    set f [open $def w]; puts $f "COMPONENTS 2 ;\n    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 0 0 ) N ;\n    - _001_ sky130_fd_sc_hd__nand2_1 + PLACED ( 0 0 ) N ;"; close $f
    set fp [::itslope::layout::fault_plan $::lt::plan [dict create def $def]]
    set sh [lsearch -inline -index 0 $fp short]
    lassign [lindex $sh 3] n1 - n2
    list [lmap x $fp {lindex $x 0}] [expr {$n1 ne $n2}] [lindex [lsearch -inline -index 0 $fp stdcell] 2] \
         [lindex [lsearch -inline -index 0 $fp open] 2 0]
} -result {{none short open stdcell spacing} 1 _001_ erase}

cleanupTests
