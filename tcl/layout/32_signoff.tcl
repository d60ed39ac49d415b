# layout/32_signoff.tcl -- itslope layout room: sign-off of the whole converter.
# Owns: signoff_in_magic (one batch Magic session on itslope_top: hierarchical
# extraction for LVS, flat extraction with R and C for the benches, drc(full),
# GDS, the isolation check of the deep n-well cells in place), lvs_top (netgen
# with the kit's setup; match, pins, property errors, black boxes, standard
# cells compared as cells), klayout_drc (the kit's sky130A_mr.drc, FEOL + BEOL
# + off-grid, item count per rule), pex_write (the extracted netlist as
# .subckt itslope_top in the schematic's port order, build/NAME/extract/),
# smoke (ngspice op of the extracted top against the schematic top), signoff
# (all of it for a variant; a dict of numbers and a list of failures).
# Loading defines procs only; nothing runs on load.

namespace eval ::itslope::layout {
    variable smoke_tol 0.10   ;# extracted vs schematic supply current at the op (relative)
    # density and fill rules the block does not meet alone: they apply to a
    # finished tile (see README / signoff report)
    variable density_rules {li1.pd.1d m1.pd.1d m2.pd.1d m3.pd.1d m4.pd.1d m5.pd.1d}
}

# Inside Magic, cwd = DIR holding itslope_top.mag: everything that needs Magic.
# Returns a dict {lvs_spice F pex_spice F drc N why {..} gds F iso {cell fails ..} secs {..}}.
proc ::itslope::layout::signoff_in_magic {dir isocells} {
    set res [dict create]
    set t0 [exec date +%s%3N]
    magic::load itslope_top
    magic::select top cell
    # 1. hierarchical extraction for LVS (before any DRC: see drc_count)
    file mkdir [file join $dir lvs]
    magic::extract path [file join $dir lvs]
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -p [file join $dir lvs] -o [file join $dir lvs itslope_top.spice] itslope_top
    dict set res lvs_spice [file join $dir lvs itslope_top.spice]
    set t1 [exec date +%s%3N]; dict set res secs lvs_extract [expr {($t1-$t0)/1000.0}]
    # 2. flat extraction with parasitics: C to substrate and coupling, R by extresist
    magic::load itslope_top
    magic::select top cell
    catch {magic::cellname delete itslope_top_pex}
    magic::flatten itslope_top_pex
    magic::load itslope_top_pex
    magic::select top cell
    file mkdir [file join $dir pex]
    magic::extract path [file join $dir pex]
    magic::extract do resistance
    magic::extract all
    magic::extresist tolerance 10
    magic::extresist all
    magic::ext2spice lvs
    magic::ext2spice cthresh 0
    magic::ext2spice rthresh 0
    magic::ext2spice extresist on
    magic::ext2spice -p [file join $dir pex] -o [file join $dir pex itslope_top_pex.spice] itslope_top_pex
    magic::extract no resistance
    magic::ext2spice extresist off
    dict set res pex_spice [file join $dir pex itslope_top_pex.spice]
    # the flat copy also serves the isolation check
    magic::save [file join $dir itslope_top_pex]
    set t2 [exec date +%s%3N]; dict set res secs pex [expr {($t2-$t1)/1000.0}]
    # 3. isolation of the deep n-well cells where they sit in the top
    set flat [read_mag [file join $dir itslope_top_pex.mag]]
    set iso [dict create]
    foreach {inst box} $isocells { dict set iso $inst [check_isolation_region $flat $box] }
    dict set res iso $iso
    # 4. drc(full) of the top, hierarchical
    magic::load itslope_top
    dict set res drc [drc_count itslope_top]
    set boxes {}
    foreach {w bx} [magic::drc listall why] { lappend boxes [list $w [llength $bx] [lmap v [lindex $bx 0] {expr {$v/200.0}}]] }
    dict set res why $boxes
    set t3 [exec date +%s%3N]; dict set res secs drc [expr {($t3-$t2)/1000.0}]
    # 5. GDS for KLayout
    magic::load itslope_top
    magic::gds write [file join $dir itslope_top.gds]
    dict set res gds [file join $dir itslope_top.gds]
    return $res
}

# Write and run the Magic session; returns its dict.
proc ::itslope::layout::run_signoff_magic {dir isocells} {
    set sc [file join $dir signoff.tcl]
    set f [open $sc w]
    puts $f [magic_preamble]
    puts $f "cd [list $dir]"
    puts $f "if {\[catch {set _r \[::itslope::layout::signoff_in_magic [list $dir] [list $isocells]\]} _e\]} { puts \"ITSLOPE-FAIL \$_e\"; puts \$::errorInfo } else {"
    puts $f "  set _f \[open [list [file join $dir signoff.result]] w\]; puts \$_f \$_r; close \$_f }"
    puts $f "quit -noprompt"
    close $f
    file delete [file join $dir signoff.result]
    run_magic $sc
    set f [open [file join $dir signoff.result]]; set r [read $f]; close $f
    return $r
}

# netgen LVS of the top; dict {match pins_ok property_errors black_boxes {..}
# stdcells_matched N report F}.
proc ::itslope::layout::lvs_top {laynet refnet report} {
    set r [lvs $laynet $refnet itslope_top $report]
    set f [open $report]; set t [read $f]; close $f
    set bb {}
    foreach {- c} [regexp -all -inline {cell (\S+) (?:and Circuit 2 cell \S+ are black boxes|is a placeholder, treated as a black box)} $t] {
        if {![string match sky130_fd_pr__* $c] && $c ni $bb} { lappend bb $c }
    }
    set sc {}
    foreach {- c} [regexp -all -inline {Device classes (sky130_fd_sc_hd__\S+) and \S+ are equivalent} $t] {
        if {$c ni $sc} { lappend sc $c }
    }
    # pins: the last "Subcircuit pins" table (the top) without a mismatch
    set last [string last "Subcircuit pins:" $t]
    set pt [string range $t $last end]
    set sect [string range $pt 0 [string first "Cell pin lists" $pt]]
    set pins_ok [expr {$last >= 0 && ![regexp {\*\*Mismatch\*\*|no pin, node} $sect] && ![regexp {failed pin matching} $t]}]
    dict set r pins_ok $pins_ok
    dict set r black_boxes $bb
    dict set r stdcells_matched [llength $sc]
    return $r
}

# KLayout with the kit's deck; dict {count N rules {rule n ...} report F secs S}.
proc ::itslope::layout::klayout_drc {gds report} {
    set deck [file join [pdk_root] sky130A libs.tech klayout drc sky130A_mr.drc]
    set t0 [clock milliseconds]
    file delete $report
    catch {exec klayout -b -rd input=$gds -rd top_cell=itslope_top -rd report=$report \
               -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 -r $deck < /dev/null >& $report.log} msg
    if {![file exists $report]} { ::itslope::err LAYOUT 120 "KLayout wrote no report $report (see $report.log)" }
    set f [open $report]; set t [read $f]; close $f
    set rules [dict create]
    foreach {- c} [regexp -all -inline {<item>\s*<tags/>\s*<category>'?([^<']+)'?</category>} $t] { dict incr rules $c }
    set n [regexp -all {<item>} $t]
    return [dict create count $n rules $rules report $report secs [expr {([clock milliseconds]-$t0)/1000.0}]]
}

# The extracted netlist as the benches read it: .subckt itslope_top with the
# schematic's ports in order. Returns the file written.
proc ::itslope::layout::pex_write {pex ports file} {
    set f [open $pex]; set t [read $f]; close $f
    regsub -all {\n\+} $t { } t
    if {![regexp -line {^\.subckt itslope_top_pex (.*)$} $t -> have]} { ::itslope::err LAYOUT 121 "$pex: no .subckt itslope_top_pex" }
    set have [string trim $have]
    if {[lsort $have] ne [lsort $ports]} {
        ::itslope::err LAYOUT 122 "extracted top has ports {$have}, the schematic {$ports}"
    }
    regsub -line {^\.subckt itslope_top_pex .*$} $t ".subckt itslope_top [join $ports]" t
    regsub -line {^\.ends.*$} $t ".ends itslope_top" t
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f "* itslope_top extracted by Magic (flat; C to substrate and coupling, R by extresist): itslope signoff"
    puts -nonewline $f $t
    close $f
    return $file
}

# Operating point of the schematic top and of the extracted one at tt, 27 C,
# 1.8 V, VIN = 0.5 V, clock low, reset held: the supply currents must agree
# within smoke_tol. Returns dict {sch {IA ID} ext {IA ID} ok 0/1 secs S}.
proc ::itslope::layout::smoke {s ext dir} {
    variable smoke_tol
    set t0 [clock milliseconds]
    file mkdir $dir
    set cells [::itslope::schematic::cells $s]
    set ports [dict get $cells itslope_top ports]
    set inc [::itslope::bench::top_netlist $s [file join $dir sch]]
    set src {}
    foreach p $ports {
        switch -- $p {
            VDDA - VDDD { lappend src "V$p $p 0 1.8" }
            VSSA - VSSD { lappend src "V$p $p 0 0" }
            VIN { lappend src "VVIN VIN 0 0.5" }
            CLK - rst_n - start { lappend src "V$p $p 0 0" }
        }
    }
    set jobs {}
    foreach {k files} [list sch $inc ext [list $ext]] {
        set d [list "* itslope smoke: op of the $k top" [::itslope::bench::lib_line tt]]
        foreach i $files { lappend d ".include $i" }
        lappend d "X1 [join $ports] itslope_top" {*}$src ".option klu" ".control" "op" \
            "print i(VVDDA) i(VVDDD)" ".endc" ".end"
        lappend jobs [list smoke_$k [join $d \n]]
    }
    set out [::itslope::bench::run_parallel $dir $jobs]
    set res [dict create]
    foreach k {sch ext} {
        set o [dict get $out smoke_$k]
        set ia {}; set id {}
        regexp {i\(vvdda\) = (\S+)} $o -> ia
        regexp {i\(vvddd\) = (\S+)} $o -> id
        if {$ia eq {} || $id eq {}} { ::itslope::err LAYOUT 123 "smoke: the $k op did not run (see $dir/smoke_$k.*)" }
        dict set res $k [list [expr {-$ia}] [expr {-$id}]]
    }
    set ok 1
    foreach a [dict get $res sch] b [dict get $res ext] {
        if {abs($b - $a) > $smoke_tol * abs($a)} { set ok 0 }
    }
    dict set res ok $ok
    dict set res secs [expr {([clock milliseconds]-$t0)/1000.0}]
    return $res
}

# Sign-off of variant VD: build the top (top_run), then Magic, netgen,
# KLayout, extraction and the smoke test. Returns dict {top .. drc N klayout
# {..} lvs {..} iso {..} pex F smoke {..} fails {..} secs S}; fails lists
# every check that did not pass.
proc ::itslope::layout::signoff {vd {outdir {}} {top {}}} {
    variable dnw_cells
    set t0 [clock milliseconds]
    set name [dict get $vd name]
    if {$outdir eq {}} { set outdir [file join [pwd] build $name layout] }
    if {$top eq {}} { set top [top_run $vd $outdir] }
    set dir [dict get $top dir]
    set s [::itslope::sizing::run $vd]
    set cells [::itslope::schematic::cells $s]
    # boxes of the deep n-well cells in the top
    set isocells {}
    foreach c [dict get $top plan cells] {
        lassign $c inst cell mag ox oy
        if {$cell ni $dnw_cells} continue
        set bb [dict get [cell_pins_mag $mag [dict get $cells $cell ports]] bbox]
        lassign $bb a b cc d
        lappend isocells $inst [list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$cc+$ox}] [expr {$d+$oy}]]
    }
    set m [run_signoff_magic $dir $isocells]
    set res [dict create top [dict remove $top plan ctrl cells] drc [dict get $m drc] why [dict get $m why] iso [dict get $m iso]]
    set l [lvs_top [dict get $m lvs_spice] [file join $dir itslope_top.ref.spice] [file join $dir itslope_top.lvs.txt]]
    dict set res lvs $l
    dict set res klayout [klayout_drc [dict get $m gds] [file join $dir itslope_top.lyrdb]]
    set pex [pex_write [dict get $m pex_spice] [dict get $cells itslope_top ports] \
                 [file join [file dirname [file dirname $outdir]] $name extract itslope_top.spice]]
    dict set res pex $pex
    dict set res smoke [smoke $s $pex [file join $dir smoke]]
    set fails {}
    if {[dict get $res drc] != 0} { lappend fails "Magic drc(full): [dict get $res drc] errors" }
    if {[dict get $res klayout count] != 0} { lappend fails "KLayout sky130A_mr.drc: [dict get $res klayout count] items ([dict get $res klayout rules])" }
    if {![dict get $l match]} { lappend fails "LVS: circuits do not match uniquely" }
    if {![dict get $l pins_ok]} { lappend fails "LVS: pins not matched" }
    if {[dict get $l property_errors] != 0} { lappend fails "LVS: [dict get $l property_errors] property errors" }
    if {[llength [dict get $l black_boxes]]} { lappend fails "LVS: black boxes [dict get $l black_boxes]" }
    set ntypes [dict size [dict get $top ctrl celltypes]]
    if {[dict get $l stdcells_matched] < $ntypes} { lappend fails "LVS: [dict get $l stdcells_matched] of $ntypes standard cells compared as cells" }
    dict for {i f} [dict get $res iso] { if {[llength $f]} { lappend fails "isolation $i: [join $f {; }]" } }
    if {![dict get $res smoke ok]} { lappend fails "smoke: extracted supply currents [dict get $res smoke ext] vs schematic [dict get $res smoke sch]" }
    dict set res fails $fails
    dict set res secs [expr {([clock milliseconds]-$t0)/1000.0}]
    return $res
}
