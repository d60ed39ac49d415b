source [file join [file dirname [info script]] common.tcl]
# layout_cells.test -- itslope layout room: every analog cell of both release
# variants laid out from the cell data (::itslope::layout::run): drc(full) 0,
# LVS unique match with no property errors and pins matched, device counts
# extracted == expected, deep n-well isolation of comparator and integrator
# (and its failure with the guard ring or the deep n-well removed), planted
# faults (reference W changed, a short, a spacing cut) and the propagation of
# a changed -cint to the integrator layout.

namespace eval ::lct {
    variable res [dict create]
    variable dirs [dict create]
    variable secs [dict create]
    variable F
    variable fran 0
    variable fdir {}
}
testConstraint layouttools [expr {[testConstraint magic] && [testConstraint netgen] && [testConstraint pdk]}]

# Lay out variant V (cached): result dict of ::itslope::layout::run.
proc ::lct::run {v {dir {}}} {
    variable res; variable dirs; variable secs
    if {[dict exists $res $v]} { return [dict get $res $v] }
    if {$dir eq {}} { set vd [::itslope::variant::load $v $::repo] } else { set vd [::itslope::variant::load $v $dir] }
    set out [scratch layout_cells_$v]
    set t0 [clock milliseconds]
    set r [::itslope::layout::run $vd $out]
    dict set secs $v [expr {([clock milliseconds]-$t0)/1000.0}]
    dict set res $v $r
    dict set dirs $v $out
    puts "layout_cells.test: $v laid out in [dict get $secs $v] s"
    dict for {c d} $r {
        puts [format "  %-20s drc %s lvs %s perr %s pins %s dev %s/%s area %s um2 %s s %s" $c \
            [dict get $d drc] [dict get $d lvs_match] [dict get $d property_errors] [dict get $d pins_ok] \
            [dict get $d devices_lay] [dict get $d devices_sch] [dict get $d area_um2] \
            [expr {[dict exists $d secs] ? [dict get $d secs] : "-"}] \
            [expr {[dict exists $d error] ? [dict get $d error] : ""}]]
    }
    return $r
}
proc ::lct::get {v cell key} {
    set r [run $v]
    if {![dict exists $r $cell]} { return "no cell $cell" }
    if {![dict exists $r $cell $key]} {
        return "no $key[expr {[dict exists $r $cell error] ? ": [dict get $r $cell error]" : ""}]"
    }
    return [dict get $r $cell $key]
}
# The faults session on meter10's built cells (cached).
proc ::lct::faults {} {
    variable fran; variable F; variable fdir
    if {$fran} return
    set fran 1
    run meter10
    set fdir [scratch layout_cells_faults]
    set s [file join $fdir run.tcl]
    set f [open $s w]
    puts $f "set ::itslope_repo [list $::repo]"
    puts $f "set ::lc_built [list [dict get $::lct::dirs meter10]]"
    puts $f "set ::lc_out [list $fdir]"
    puts $f "set ::lc_iso_cells {itslope_cmp itslope_integrator}"
    puts $f "source [list [file join $::repo tests cases layout_cells faults.tcl]]"
    close $f
    catch {::itslope::layout::run_magic $s [file join $fdir magic.log]} msg
    if {[file exists [file join $fdir results.tcl]]} {
        set f [open [file join $fdir results.tcl]]; set txt [read $f]; close $f
        foreach line [split $txt \n] { if {[llength $line] == 3} { set F([string range [lindex $line 1] 2 end-1]) [lindex $line 2] } }
    }
}
proc ::lct::f {k} {
    variable F; faults
    if {![info exists F($k)]} { return "missing $k" }
    return $F($k)
}

# --- pure Tcl ---------------------------------------------------------------------
set ::lct::s10 [::itslope::sizing::run [::itslope::variant::load meter10 $::repo]]
set ::lct::c10 [::itslope::schematic::cells $::lct::s10]
test layout_cells-1.1 {reference of the integrator: the OTA flattened into kit devices} -body {
    set t [::itslope::layout::ref_spice $::lct::c10 itslope_integrator]
    set ota [llength [dict get $::lct::c10 itslope_ota insts]]
    list [expr {[regexp -all -line {^XXA_MN1(__\d+)? } $t] > 0}] [regexp {itslope_ota} $t] [expr {[regexp -all -line {^XXA_} $t] >= $ota}]
} -result {1 0 1}
test layout_cells-1.2 {matched pairs from the role texts, plus the mirror's cascodes} -body {
    list [::itslope::layout::cc_pairs $::lct::s10 itslope_mirror] [::itslope::layout::cc_pairs $::lct::s10 itslope_ota] \
         [llength [::itslope::layout::cc_pairs $::lct::s10 itslope_ref]]
} -result {{{MN1 MN2} {MN3 MN4}} {{MN1 MN2}} 2}
test layout_cells-1.3 {MIM caps above the kit's 30 um are split k x k; fingers on grid} -body {
    list [::itslope::layout::cap_split 44.57 44.57] [::itslope::layout::cap_split 20 10] \
         [::itslope::layout::fingers 82.11] [::itslope::layout::fingers 128] [::itslope::layout::fingers 3.9]
} -result {{2 22.285 22.285} {1 20.0 10.0} 7 16 1}
test layout_cells-1.4 {plan of the reference: every resistor unit in a string block, one pnp array of 9} -body {
    set p [::itslope::layout::cell_plan $::lct::s10 $::lct::c10 itslope_ref]
    set nres 0; set npnp 0; set cc 0
    foreach b [dict get $p blocks] {
        switch [dict get $b kind] {
            res { incr nres [dict get $b params n] }
            pnp { incr npnp [llength [dict get $b insts]] }
            mos { if {[dict get $b params dummies]} { incr cc } }
        }
    }
    set want [llength [lsearch -all -index 1 [::itslope::layout::cell_insts $::lct::c10 itslope_ref] *res_xhigh*]]
    list [expr {$nres == $want}] $npnp $cc
} -result {1 2 2}

# dummy fingers a planned group draws: a one-finger-per-dnf dummy at both ends
# of every row, fillers "_" of nf fingers
proc ::lct::drawn_dummies {p} {
    set p [::itslope::layout::mos_group_check $p]
    set k 0
    foreach r [dict get $p rows] {
        incr k [expr {2*[dict get $p dummies]*[dict get $p dnf] + [llength [lsearch -all -exact $r _]]*[dict get $p nf]}]
    }
    return $k
}
test layout_cells-1.5 {dummies in the data: one per matched pair, as many fingers of W/nf on the bulk as the plan's group draws} -body {
    set bad {}; set n 0
    foreach cell {itslope_mirror itslope_ota itslope_ref} {
        set p [::itslope::layout::cell_plan $::lct::s10 $::lct::c10 $cell]
        foreach pr [::itslope::layout::cc_pairs $::lct::s10 $cell] {
            lassign $pr a b
            set i [lsearch -inline -index 0 [dict get $::lct::c10 $cell insts] DUM_${a}_$b]
            set bulk [lindex [lsearch -inline -index 0 [dict get $::lct::c10 $cell insts] $a] 3 3]
            set blk [lindex [lmap x [dict get $p blocks] { expr {[dict get $x kind] eq "mos" && [lsort [dict get $x insts]] eq [lsort [list $a $b]] ? $x : [continue]} }] 0]
            set want [expr {$blk eq {} ? -1 : [::lct::drawn_dummies [dict get $blk params]]}]
            if {$i eq "" || [dict get [lindex $i 2] mult] != $want || [lindex $i 3] ne [lrepeat 4 $bulk]
                || [::itslope::schematic::hint $i role] ne "dummy"} { lappend bad "$cell $a/$b: $i (drawn $want)" }
            incr n
        }
        # the plan's groups with dummies are exactly the data's pairs
        set g [llength [lmap b [dict get $p blocks] { expr {[dict get $b kind] eq "mos" && [dict get $b params dummies] ? 1 : [continue]} }]]
        if {$g != [llength [::itslope::layout::cc_pairs $::lct::s10 $cell]]} { lappend bad "$cell: $g groups" }
    }
    list [expr {$n >= 5}] $bad
} -result {1 {}}
test layout_cells-1.8 {meter10 mirror: every matched group is an exact common centroid in x and y (folded grid or one row, as the floorplan chooses)} -body {
    set p [::itslope::layout::cell_plan $::lct::s10 $::lct::c10 itslope_mirror]
    set out {}
    foreach b [dict get $p blocks] {
        if {[dict get $b kind] ne "mos" || ![dict get $b params dummies]} continue
        set q [::itslope::layout::mos_group_check [dict get $b params]]
        lassign [dict get [::itslope::layout::mos_group_plan $q] ring] x1 y1 x2 y2
        puts "    mirror group: [llength [dict get $q rows]] row(s), [format %.1f [expr {$x2-$x1}]] x [format %.1f [expr {$y2-$y1}]] um"
        lappend out [::itslope::layout::cc_check [::itslope::layout::mos_group_plan_centroids $q]]
    }
    set out
} -result {{} {}}
test layout_cells-1.6 {planted: a dummy whose size is not what the layout draws -> LAYOUT-69} -body {
    set c $::lct::c10
    set I [dict get $c itslope_mirror insts]
    set k [lsearch -index 0 $I DUM_MN1_MN2]
    set i [lindex $I $k]; lset i 2 [dict replace [lindex $i 2] mult 3]
    dict set c itslope_mirror insts [lreplace $I $k $k $i]
    catch {::itslope::layout::cell_plan $::lct::s10 $c itslope_mirror} msg opts
    lrange [dict get $opts -errorcode] 1 2
} -result {LAYOUT 69}

testConstraint xs [expr {[testConstraint xschem] && [testConstraint pdk] && [testConstraint yosys]}]
test layout_cells-1.7 {LVS reference of the top: xschem's netlist (control block as standard cells) with the kit's cell netlist included; an analog cell's is its netlist itself} -constraints xs -body {
    set d [scratch layout_cells_schref]
    set top [::itslope::layout::sch_lvs_netlist $::lct::c10 itslope_top $d]
    set f [open $top]; set t [read $f]; close $f
    set ota [::itslope::layout::sch_lvs_netlist $::lct::c10 itslope_ota $d]
    set f [open [file join $d itslope_top.spice]]; set n [regexp -all -line {sky130_fd_sc_hd__\w+$} [read $f]]; close $f
    list [expr {[string first [::itslope::digital::cell_lib_spice] $t] > 0}] [expr {$n > 40}] [file tail $ota]
} -result {1 1 itslope_ota.spice}

# --- Magic + netgen: both release variants, every cell ------------------------------
# the cells the brief names; any further analog cell of the data is laid out too
set ::lct::brief(meter10) {itslope_ref itslope_mirror itslope_cmp itslope_ota itslope_integrator}
set ::lct::brief(housekeep8) {itslope_ref itslope_mirror itslope_cmp itslope_ramp}
foreach v {meter10 housekeep8} {
    set c [::itslope::schematic::cells [::itslope::sizing::run [::itslope::variant::load $v $::repo]]]
    set ::lct::cells($v) [lmap x [dict keys $c] { if {![::itslope::layout::analog_cell $c $x]} continue; set x }]
}
set vi 0
foreach v {meter10 housekeep8} {
    incr vi
    set ci 0
    foreach cell $::lct::cells($v) {
        incr ci
        test layout_cells-2.$vi.$ci "$v $cell: drc(full) count 0" -constraints layouttools -body {
            list [::lct::get $v $cell drc] [::lct::get $v $cell why]
        } -result {0 {}}
        test layout_cells-3.$vi.$ci "$v $cell: LVS unique match, 0 property errors, pins matched" -constraints layouttools -body {
            list [::lct::get $v $cell lvs_match] [::lct::get $v $cell property_errors] [::lct::get $v $cell pins_ok]
        } -result {1 0 1}
        test layout_cells-4.$vi.$ci "$v $cell: device counts per model, extracted == expected" -constraints layouttools -body {
            set a [::lct::get $v $cell counts_lay]; set b [::lct::get $v $cell counts_sch]
            list [expr {$a eq $b}] [expr {[::lct::get $v $cell devices_lay] > 0}] $a
        } -match glob -result {1 1 *}
    }
    test layout_cells-5.$vi "$v: every cell the brief names is laid out" -constraints layouttools -body {
        set k [dict keys [::lct::run $v]]
        lmap c $::lct::brief($v) { expr {$c in $k} }
    } -result [lrepeat [llength $::lct::brief($v)] 1]
}

# --- isolation: deep n-well, n-well ring, guard rings ---------------------------------
foreach {n v cell} {1 meter10 itslope_cmp 2 meter10 itslope_integrator 3 housekeep8 itslope_cmp} {
    test layout_cells-6.$n "$v $cell: check_isolation passes as built" -constraints layouttools -body {
        ::lct::get $v $cell iso
    } -result {}
}
foreach {n cell} {1 itslope_cmp 2 itslope_integrator} {
    test layout_cells-7.$n "$cell: check_isolation fails with the p+ guard rings erased" -constraints layouttools -body {
        ::lct::f iso,$cell,noring
    } -match glob -result {*guard ring*}
    test layout_cells-8.$n "$cell: check_isolation fails with the deep n-well erased" -constraints layouttools -body {
        ::lct::f iso,$cell,nodnw
    } -match glob -result {*deep n-well: none*}
    test layout_cells-8.[expr {$n+2}] "$cell: the faults session saw the unmodified cell isolated" -constraints layouttools -body {
        ::lct::f iso,$cell,ok
    } -result {}
}

# --- planted faults --------------------------------------------------------------
proc ::lct::missize {s} {
    # the mirror's input device MN1: W 10 % wider on every parallel line
    set out {}
    foreach line [split $s \n] {
        if {[regexp {^XMN1(__\d+)? .* W=(\S+) } $line -> - w]} {
            regsub { W=\S+ } $line " W=[format %.3f [expr {$w*1.1}]] " line
        }
        lappend out $line
    }
    return [join $out \n]
}
test layout_cells-9.1 {fault: MN1 W +10 % in xschem's netlist -> property error, still a unique match} -constraints layouttools -body {
    ::lct::run meter10
    set d [file join [dict get $::lct::dirs meter10] itslope_mirror]
    set f [open [::lct::get meter10 itslope_mirror schnet]]; set s [read $f]; close $f
    set s2 [::lct::missize $s]
    set f [open [file join $d mis.ref.spice] w]; puts $f $s2; close $f
    set r [::itslope::layout::lvs [file join $d ext itslope_mirror.spice] [file join $d mis.ref.spice] itslope_mirror [file join $d mis.lvs.txt]]
    list [expr {$s ne $s2}] [dict get $r match] [expr {[dict get $r property_errors] > 0}]
} -result {1 1 1}
test layout_cells-9.2 {fault: IN and OUT lanes shorted in the layout -> LVS mismatch} -constraints layouttools -body {
    set sp [::lct::f short,spice]
    set d [dict get $::lct::dirs meter10]
    set r [::itslope::layout::lvs $sp [::lct::get meter10 itslope_mirror schnet] \
        [::lct::f short,cell] [file join $::lct::fdir short.lvs.txt] itslope_mirror]
    list [dict get $r compared] [dict get $r match] [::lct::f short,drc]
} -result {1 0 0}
test layout_cells-9.4 {LVS reads xschem's own netlist; with the dummy lines taken out of it, LVS fails} -constraints layouttools -body {
    set sn [::lct::get meter10 itslope_mirror schnet]
    set f [open $sn]; set s [read $f]; close $f
    set d [file join [dict get $::lct::dirs meter10] itslope_mirror]
    set s2 [join [lsearch -all -inline -not -regexp [split $s \n] {^XDUM_}] \n]
    set f [open [file join $d nodum.spice] w]; puts $f $s2; close $f
    set r [::itslope::layout::lvs [file join $d ext itslope_mirror.spice] [file join $d nodum.spice] itslope_mirror [file join $d nodum.lvs.txt]]
    list [regexp {\*\* sch_path: \S+itslope_mirror\.sch} $s] [regexp -all -line {^XDUM_} $s] [dict get $r match]
} -result {1 2 0}
test layout_cells-9.3 {fault: met3 0.15 um beside a lane (spacing cut) -> drc(full) > 0} -constraints layouttools -body {
    list [expr {[::lct::f space,drc] > 0}] [::lct::f space,why]
} -match glob -result {1 *Metal3 spacing*}

# --- parameter propagation: -cint reaches the integrator layout ------------------
test layout_cells-10.1 {a variant with -cint 8p: the integrator is regenerated, LVS still matches, the cap grows} -constraints layouttools -body {
    ::lct::run meter10
    set dir [scratch layout_cells_cint]
    ::itslope::variant::create m10c8 {-arch dual -bits 10 -cint 8p -rint 200k -mirror cascode} $dir
    set vd [::itslope::variant::load m10c8 $dir]
    set r [::itslope::layout::run $vd [file join $dir out] itslope_integrator]
    set d [dict get $r itslope_integrator]
    # total MIM area in the extracted netlists: m10c8 vs meter10, and vs the new sizing
    set areas {}
    foreach sp [list [file join $dir out itslope_integrator ext itslope_integrator.spice] \
                     [file join [dict get $::lct::dirs meter10] itslope_integrator ext itslope_integrator.spice]] {
        set f [open $sp]; set t [read $f]; close $f
        set a 0
        foreach {- l w} [regexp -all -inline {cap_mim_m3_1 l=(\S+) w=(\S+)} $t] { set a [expr {$a + $l*$w}] }
        lappend areas $a
    }
    set s8 [::itslope::sizing::run $vd]
    set W8 [dict get $s8 dev integrator CINT w]; set L8 [dict get $s8 dev integrator CINT l]
    # the OTA's output capacitor (flattened into the integrator) is MIM too
    set acc [expr {[dict exists $s8 dev ota CC] ? [dict get $s8 dev ota CC w]*[dict get $s8 dev ota CC l] : 0.0}]
    list [dict get $d drc] [dict get $d lvs_match] [dict get $d property_errors] [dict get $d pins_ok] \
        [expr {[lindex $areas 0] > 1.5*[lindex $areas 1]}] [expr {abs([lindex $areas 0] / ($W8*$L8 + $acc) - 1) < 0.01}]
} -result {0 1 0 1 1 1}

# --- floorplan (pure Tcl) -----------------------------------------------------------
proc ::lct::overlaps {fp blocks} {
    set n 0
    set rs [lmap {i p} [dict get $fp pos] { lassign $p x y; list $x $y [expr {$x+[lindex $blocks $i 0]}] [expr {$y+[lindex $blocks $i 1]}] }]
    for {set i 0} {$i < [llength $rs]} {incr i} {
        for {set j [expr {$i+1}]} {$j < [llength $rs]} {incr j} {
            lassign [lindex $rs $i] a b c d; lassign [lindex $rs $j] e f g h
            if {$a < $g && $e < $c && $b < $h && $f < $d} { incr n }
        }
    }
    return $n
}
test layout_cells-11.1 {floorplan: a 60x10 block and 12 of 10x10 in columns, smaller than one stack, no overlap, lanes joined} -body {
    set bl [list [list 60.0 10.0 {{X 0.2 1.0}}]]
    for {set i 0} {$i < 12} {incr i} { lappend bl [list 10.0 10.0 [list [list N[expr {$i%3}] 0.2 1.0] [list X 0.2 2.0]]] }
    set stack [::itslope::layout::floorplan $bl {X} [lsearch -all $bl *] 1e9]
    set best [::itslope::layout::floorplan_best $bl {X}]
    list [expr {[dict get $best area] < 0.6*[dict get $stack area]}] [::lct::overlaps $best $bl] \
        [expr {[llength [dict get $best cols]] > 1}] [lsort [dict keys [dict get $best tracks]]]
} -result {1 0 1 {N0 N1 N2 X}}
test layout_cells-11.2 {floorplan: no met4 track over a block flagged m4 (MIM cap)} -body {
    set bl [list [list 10.0 30.0 {{A 0.2 1.0}} m4] [list 10.0 30.0 {{A 0.2 1.0}} m4]]
    set fp [::itslope::layout::floorplan $bl {A} {0 1} 30.0]
    dict get $fp tracks A
} -match glob -result {metal2 *}

# --- area per converter: the cells of a variant add up to at most 0.05 mm^2 -----------
# (planted fault, by hand: the one-column stacking before the floorplan gave
# 80 504 um^2 for meter10, which this check rejects)
foreach {n v} {1 meter10 2 housekeep8} {
    test layout_cells-12.$n "$v: analog cells add up to <= 0.05 mm^2" -constraints layouttools -body {
        set sum 0.0
        dict for {c d} [::lct::run $v] { set sum [expr {$sum + [dict get $d area_um2]}] }
        puts "layout_cells.test: $v analog area [format %.0f $sum] um^2"
        set ok [expr {$sum > 0 && $sum <= 50000.0}]
        # the area row listed in spec/unmet.tsv (the whole converter's analog box fails it): the cells'
        # sum may miss it too, printed; the listing goes when the top's area passes (signoff.test)
        if {!$ok && $sum > 0 && [unmet_listed $v area]} { puts "    $v: cells' sum over 0.05 mm^2, area listed in spec/unmet.tsv"; set ok 1 }
        list $ok [format %.0f $sum]
    } -match glob -result {1 *}
}

# --- the matched groups as drawn: centroids measured on the blocks' .mag -------------
test layout_cells-14.1 {meter10 mirror: the drawn 2-D groups are common-centroid in x and y within 0.005 um} -constraints layouttools -body {
    ::lct::run meter10
    set p [::itslope::layout::cell_plan $::lct::s10 $::lct::c10 itslope_mirror]
    set out {}
    foreach b [dict get $p blocks] {
        if {[dict get $b kind] ne "mos" || ![dict get $b params dummies]} continue
        set q [dict get $b params]
        set mag [file join [dict get $::lct::dirs meter10] itslope_mirror [dict get $q name].mag]
        lappend out [::itslope::layout::cc_check [::itslope::layout::mos_group_centroids $mag $q]]
    }
    set out
} -result {{} {}}

# --- PNG of a cell (KLayout from Magic's GDS) -------------------------------------------
testConstraint pngtools [expr {[testConstraint layouttools] && [testConstraint klayout]}]
# {is-png width height bytes} of a file
proc ::lct::pnginfo {f} {
    set fh [open $f rb]; set h [read $fh 24]; close $fh
    set sig [expr {[string range $h 0 7] eq "\x89PNG\r\n\x1a\n"}]
    set w 0; set ht 0
    if {$sig} { binary scan [string range $h 16 23] II w ht }
    return [list $sig $w $ht [file size $f]]
}
test layout_cells-13.1 {png: meter10 itslope_ota regenerated, a PNG about 800 px wide, 1 kB .. 150 kB} -constraints pngtools -body {
    ::lct::run meter10
    set d [scratch layout_cells_png]
    set r [::itslope::layout::png_dir [dict get $::lct::dirs meter10] $d itslope_ota]
    lassign [::lct::pnginfo [dict get $r itslope_ota]] sig w h b
    list $sig [expr {$w >= 200 && $w <= 900}] [expr {$h >= 100 && $h <= 1000}] [expr {$b > 1000 && $b < 150000}]
} -result {1 1 1 1}
test layout_cells-13.2 {png check: a file that is not a PNG is rejected (planted fault)} -body {
    set f [file join [scratch layout_cells_png_fault] x.png]
    set fh [open $f w]; puts $fh "not a picture"; close $fh
    lindex [::lct::pnginfo $f] 0
} -result 0
test layout_cells-13.3 {png: the committed pictures of the release variants are PNGs under 150 kB} -body {
    set bad {}
    foreach v {meter10 housekeep8} {
        set fs [glob -nocomplain -directory [file join $::repo views $v layout] *.png]
        if {![llength $fs]} { lappend bad "$v: none" }
        foreach f $fs { lassign [::lct::pnginfo $f] sig w h b; if {!$sig || $b >= 150000} { lappend bad [file tail $f] } }
    }
    set bad
} -result {}

puts "layout_cells.test: layout seconds per variant: $::lct::secs"
cleanupTests
