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
    variable smoke_tol 0.10   ;# extracted vs schematic supply current after power-up (relative)
    variable smoke_floor 1e-7 ;# ... plus this (A): the digital supply's leakage
    variable smoke_t 6        ;# power-up transient length (us); currents averaged over its last us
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
    lvs $laynet $refnet itslope_top $report
    return [parse_lvs_top $report]
}
# The same from a netgen report file.
proc ::itslope::layout::parse_lvs_top {report} {
    set r [parse_lvs $report]
    set t {}
    if {[file exists $report]} { set f [open $report]; set t [read $f]; close $f }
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
proc ::itslope::layout::klayout_drc {gds report {top itslope_top}} {
    set deck [file join [pdk_root] sky130A libs.tech klayout drc sky130A_mr.drc]
    set t0 [clock milliseconds]
    file delete $report
    catch {exec klayout -b -rd input=$gds -rd top_cell=$top -rd report=$report \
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

# Power-up of the schematic top (SCHREF: xschem's netlist of the top after
# the kit's cells, the LVS reference) and of the extracted one at tt, 27 C, 1.8 V
# (supplies ramped 0 -> 1.8 V in 200 ns from every node at 0 V; the reference comes up through its start-up circuit), VIN =
# 0.5 V, clock held high (the comparator's latch in precharge), reset held: the average supply currents over the last
# microsecond must agree within smoke_tol (+ smoke_floor). A plain .op is not
# used: the DC solver may land the bootstrap reference in another state. The clock
# is held high because with it low the StrongARM latch evaluates two equal inputs
# (the preamp is off, its gates at 0 V): a metastable balance that a simulator may
# hold for microseconds with the latch's buffers at mid-rail (48 uA of shoot-through
# in the schematic, none in the extracted netlist whose parasitics tip it), which
# is a property of the bench's symmetry, not of the layout. Returns dict {sch {IA ID} ext {IA ID} ok 0/1 secs S}.
proc ::itslope::layout::smoke {s ext dir schref {schres {}}} {
    variable smoke_tol; variable smoke_floor; variable smoke_t
    set t0 [clock milliseconds]
    file mkdir $dir
    set cells [::itslope::schematic::cells $s]
    set ports [dict get $cells itslope_top ports]
    set inc [list $schref]
    set src {}
    foreach p $ports {
        switch -- $p {
            VDDA - VDDD { lappend src "V$p $p 0 PWL(0 0 200n 1.8)" }
            VSSA - VSSD { lappend src "V$p $p 0 0" }
            VIN { lappend src "VVIN VIN 0 0.5" }
            CLK { lappend src "V$p $p 0 PWL(0 0 200n 1.8)" }
            rst_n - start { lappend src "V$p $p 0 0" }
        }
    }
    set jobs {}
    set runs [list ext [list $ext]]
    if {$schres eq {}} { set runs [list sch $inc {*}$runs] }
    foreach {k files} $runs {
        set d [list "* itslope smoke: op of the $k top" [::itslope::bench::lib_line tt]]
        foreach i $files { lappend d ".include $i" }
        lappend d "X1 [join $ports] itslope_top" {*}$src ".option [::itslope::bench::solver [expr {$k eq "sch" ? "schematic_top" : "extracted_top"}]] method=gear" ".control" \
            "tran 2n ${smoke_t}u 0 10n uic" \
            "meas tran ia avg i(VVDDA) from=[expr {$smoke_t-1}]u to=${smoke_t}u" \
            "meas tran id avg i(VVDDD) from=[expr {$smoke_t-1}]u to=${smoke_t}u" \
            "echo \"SMOKE ia=\$&ia id=\$&id\"" ".endc" ".end"
        lappend jobs [list smoke_$k [join $d \n]]
    }
    set out [::itslope::bench::run_parallel $dir $jobs]
    set res [dict create]
    if {$schres ne {}} { dict set res sch $schres }
    foreach k [dict keys $runs] {
        set o [dict get $out smoke_$k]
        set ia {}; set id {}
        regexp {SMOKE ia=(\S+) id=(\S+)} $o -> ia id
        if {$ia eq {} || $id eq {}} { ::itslope::err LAYOUT 123 "smoke: the $k op did not run (see $dir/smoke_$k.*)" }
        dict set res $k [list [expr {-$ia}] [expr {-$id}]]
    }
    set ok 1
    foreach a [dict get $res sch] b [dict get $res ext] {
        if {abs($b - $a) > $smoke_tol * abs($a) + $smoke_floor} { set ok 0 }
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
    dict set res smoke [smoke $s $pex [file join $dir smoke] [file join $dir itslope_top.ref.spice]]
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

# ------------------------------------------------------------ planted faults
# Faults planted in flat copies of the top (the built cells stay as they are),
# chosen from the top's PLAN: a short between two neighbouring channel tracks
# of different nets, an open in one cell's drop to its track, a metal4 sliver
# 0.15 um from a track (spacing), a standard cell taken out of the control
# block; "none" is the unmodified copy the others are held against.
# Returns a list of {name kind what}: kind lvs (paint/erase then extract) or
# drc (paint, then drc(full) in BOX) or cell (delete use INST of the block).
proc ::itslope::layout::fault_plan {plan ctrl} {
    variable top_tw; variable top_pitch; variable top_dw
    set sig [lmap t [dict get $plan tracks] { if {[lindex $t 4] != $top_tw} continue; set t }]
    set out [list [list none lvs {}]]
    # short: two tracks one pitch apart that overlap by 2 um or more
    set got {}
    foreach a $sig {
        foreach b $sig {
            lassign $a na ya xa1 xa2; lassign $b nb yb xb1 xb2
            if {$na eq $nb || abs($yb - $ya - $top_pitch) > 1e-6} continue
            set x1 [expr {max($xa1,$xb1)}]; set x2 [expr {min($xa2,$xb2)}]
            if {$x2 - $x1 >= 2.0} { set got [list $na $nb [snapum [expr {($x1+$x2)/2.0}]] $ya $yb]; break }
        }
        if {$got ne {}} break
    }
    if {$got eq {}} { ::itslope::err LAYOUT 130 "faults: no two overlapping neighbour tracks for a short" }
    lassign $got na nb x ya yb
    lappend out [list short lvs [list paint metal4 [expr {$x-0.3}] $ya [expr {$x+0.3}] $yb] "$na to $nb"]
    # open: the first drop of a net with drops from two cells or more, cut in the channel
    lassign [dict get $plan channel] yc0 yc1
    set cnt [dict create]
    foreach d [dict get $plan drops] { dict incr cnt [lindex $d 0] }
    set got {}
    foreach d [dict get $plan drops] {
        lassign $d net x py ty
        if {$net in {VDDA VSSA} || [dict get $cnt $net] < 2} continue
        set got $d; break
    }
    if {$got eq {}} { ::itslope::err LAYOUT 131 "faults: no drop to open" }
    lassign $got net x py ty
    set h [expr {$top_dw/2.0 + 0.05}]
    if {$py < $ty} { set y1 [expr {$yc0+0.2}] } else { set y1 [expr {$yc1-0.7}] }
    lappend out [list open lvs [list erase metal3 [expr {$x-$h}] $y1 [expr {$x+$h}] [expr {$y1+0.5}]] "$net drop at x=[format %.3f $x]"]
    # a standard cell out of the control block: the first logic cell of the DEF
    set f [open [dict get $ctrl def]]; set t [read $f]; close $f
    set inst {}
    foreach {- i c} [regexp -all -inline -line {^\s*-\s+(\S+)\s+(sky130_fd_sc_hd__\S+)} $t] {
        if {![regexp {__(fill|tapvpwrvgnd)_} $c]} { set inst $i; break }
    }
    lappend out [list stdcell cell $inst "$inst removed"]
    # spacing: a 0.3 um met4 sliver 0.15 um above the first signal track
    lassign [lindex $sig 0] n y x1 x2
    set xm [expr {($x1+$x2)/2.0}]
    set yb [expr {$y + $top_tw/2.0 + 0.15}]
    lappend out [list spacing drc [list paint metal4 [expr {$xm-1.0}] $yb [expr {$xm+1.0}] [expr {$yb+0.3}]] "met4 0.15 um from $n"]
    return $out
}

# Inside Magic, cwd = DIR: plant each fault of FAULTS (fault_plan) in a flat
# copy F_<name> of itslope_top; lvs/cell faults are extracted flat into
# DIR/faults/<name>.spice, drc faults give their drc(full) count in a box
# around the fault. Returns dict name -> {spice F} or {drc N}.
proc ::itslope::layout::faults_in_magic {dir faults cm} {
    set fd [file join $dir faults]
    file mkdir $fd
    set res [dict create]
    foreach f [lsort -command {apply {{a b} {expr {([lindex $a 1] eq "drc") - ([lindex $b 1] eq "drc")}}}} $faults] {
        lassign $f name kind what
        if {$kind eq "cell"} {
            magic::load $cm
            magic::select clear
            magic::select cell $what
            magic::delete
        }
        magic::load itslope_top
        magic::select top cell
        catch {magic::cellname delete F_$name}
        magic::flatten F_$name
        magic::load F_$name
        catch {magic::snap internal}
        if {$kind in {lvs drc} && $what ne {}} {
            lassign $what op layer x1 y1 x2 y2
            if {$op eq "paint"} { paint_rect $layer $x1 $y1 $x2 $y2 } else { erase_rect $layer $x1 $y1 $x2 $y2 }
        }
        if {$kind eq "drc"} {
            lassign $what op layer x1 y1 x2 y2
            magic::drc style drc(full)
            magic::box [iu [snapum [expr {$x1-3}]]]i [iu [snapum [expr {$y1-3}]]]i [iu [snapum [expr {$x2+3}]]]i [iu [snapum [expr {$y2+3}]]]i
            magic::drc check
            magic::drc catchup
            set n 0
            foreach {w bx} [magic::drc listall why] { incr n [llength $bx] }
            dict set res $name drc $n
            magic::gds write [file join $fd F_$name.gds]
            dict set res $name gds [file join $fd F_$name.gds]
        } else {
            magic::extract path $fd
            magic::extract all
            magic::ext2spice lvs
            magic::ext2spice -p $fd -o [file join $fd $name.spice] F_$name
            dict set res $name spice [file join $fd $name.spice]
        }
        magic::load itslope_top
        catch {magic::cellname delete F_$name}
    }
    return $res
}

# Plant the faults of the built top in DIR (signoff first) and run the same
# checks: LVS against the top's reference (flat), drc(full) near the fault;
# REFFAULT: a copy of the reference with one device mis-sized (property
# error). Returns dict name -> {what W match M property_errors P drc N}.
proc ::itslope::layout::faults {dir plan ctrl} {
    set fl [fault_plan $plan $ctrl]
    set sc [file join $dir faults.tcl]
    set f [open $sc w]
    puts $f [magic_preamble]
    puts $f "cd [list $dir]"
    puts $f "if {\[catch {set _r \[::itslope::layout::faults_in_magic [list $dir] [list $fl] [list [dict get $plan ctrl cell]]\]} _e\]} { puts \"ITSLOPE-FAIL \$_e\"; puts \$::errorInfo } else {"
    puts $f "  set _f \[open [list [file join $dir faults.result]] w\]; puts \$_f \$_r; close \$_f }"
    puts $f "quit -noprompt"
    close $f
    file delete [file join $dir faults.result]
    run_magic $sc
    set f [open [file join $dir faults.result]]; set m [read $f]; close $f
    set ref [file join $dir itslope_top.ref.spice]
    set res [dict create]
    foreach fx $fl {
        lassign $fx name kind what text
        set r [dict create what $text]
        if {[dict exists $m $name spice]} {
            set l [lvs [dict get $m $name spice] $ref F_$name [file join $dir faults $name.lvs.txt] itslope_top]
            dict set r match [dict get $l match]; dict set r property_errors [dict get $l property_errors]; dict set r pins_ok [dict get $l pins_ok]
        }
        if {[dict exists $m $name drc]} {
            dict set r drc [dict get $m $name drc]
            set k [klayout_drc [dict get $m $name gds] [file join $dir faults $name.lyrdb] F_$name]
            dict set r klayout [dict get $k count]; dict set r klayout_rules [dict get $k rules]
        }
        dict set res $name $r
    }
    # a key device mis-sized: the reference's first MOS line of itslope_ref at 1.5 x W
    set f [open $ref]; set t [read $f]; close $f
    set in 0; set out {}; set done 0; set dev {}
    foreach line [split $t \n] {
        if {[regexp {^\.subckt itslope_ref } $line]} { set in 1 }
        if {$in && !$done && [regexp {^(X\S+) .*fet_01v8 .*W=(\S+)} $line -> dev w]} {
            regsub {W=\S+} $line "W=[expr {1.5*$w}]" line; set done 1
        }
        if {[regexp {^\.ends} $line]} { set in 0 }
        lappend out $line
    }
    set mref [file join $dir faults missized.ref.spice]
    set f [open $mref w]; puts $f [join $out \n]; close $f
    set l [lvs [dict get $m none spice] $mref F_none [file join $dir faults missized.lvs.txt] itslope_top]
    dict set res missized [dict create what "itslope_ref $dev W x1.5 in the reference" match [dict get $l match] \
        property_errors [dict get $l property_errors] pins_ok [dict get $l pins_ok]]
    return $res
}

# ------------------------------------------------------------ make signoff
# The report of a signoff dict R for variant NAME (text).
proc ::itslope::layout::signoff_report {name r} {
    variable density_rules
    set t [dict get $r top]
    set l [dict get $r lvs]
    set k [dict get $r klayout]
    set o {}
    lappend o "itslope signoff $name: itslope_top"
    lappend o [format "  area        analog %.4f mm2 (spec row area: 0.05 max, %s), digital %.4f mm2, whole %.4f mm2" \
        [expr {[dict get $t analog_um2]*1e-6}] [expr {[dict get $t analog_um2]*1e-6 <= 0.05 ? "met" : "NOT met"}] \
        [expr {[dict get $t digital_um2]*1e-6}] [expr {[dict get $t total_um2]*1e-6}]]
    lappend o "  Magic       drc(full) on itslope_top: [dict get $r drc] errors"
    lappend o "  KLayout     sky130A_mr.drc feol beol offgrid: [dict get $k count] items [expr {[dict size [dict get $k rules]] ? [dict get $k rules] : {}}] ([dict get $k secs] s)"
    lappend o "              left to a finished tile: the pattern-density rules [join $density_rules {, }] (met_min_ca_density.lydrc)"
    lappend o "              and the kit's fill: densities are taken over windows of the whole die with its fill, which a block"
    lappend o "              without neighbours cannot have; the mr deck holds no density rule, so its count above is complete."
    lappend o "  LVS         netgen (sky130A_setup.tcl) vs [file tail [dict get $l report]]: match [dict get $l match], pins [dict get $l pins_ok],\
property errors [dict get $l property_errors], own black boxes {[dict get $l black_boxes]}, standard cells compared as cells [dict get $l stdcells_matched]"
    dict for {i f} [dict get $r iso] { lappend o "  isolation   $i in place: [expr {[llength $f] ? [join $f {; }] : {deep n-well, n-well ring, guard rings closed}}]" }
    lappend o "  extraction  [dict get $r pex] (C to substrate and coupling, R by extresist)"
    set sm [dict get $r smoke]
    lappend o [format "  smoke       power-up 6 us tt/27/1.8: I(VDDA) %.2f uA extracted vs %.2f uA schematic, I(VDDD) %.3g vs %.3g A: %s" \
        [expr {[lindex [dict get $sm ext] 0]*1e6}] [expr {[lindex [dict get $sm sch] 0]*1e6}] \
        [lindex [dict get $sm ext] 1] [lindex [dict get $sm sch] 1] [expr {[dict get $sm ok] ? "agree" : "DIFFER"}]]
    lappend o "  time        [dict get $r secs] s (top build [dict get $t secs] s)"
    if {[llength [dict get $r fails]]} {
        lappend o "  FAILED: [join [dict get $r fails] "\n  FAILED: "]"
    } else {
        lappend o "  sign-off clean"
    }
    return [join $o \n]
}

# make signoff V=NAME: cells, top, sign-off; prints and writes
# build/NAME/signoff.txt; returns 0 if clean, 1 otherwise.
proc ::itslope::layout::signoff_main {name} {
    set vd [::itslope::variant::load $name [pwd]]
    set out [file join [pwd] build $name layout]
    set cr [run $vd $out]
    set bad {}
    dict for {c d} $cr {
        if {[dict get $d drc] != 0 || ![dict get $d lvs_match] || [dict get $d property_errors] != 0 || ![dict get $d pins_ok]} { lappend bad $c }
    }
    if {[llength $bad]} { puts "itslope signoff $name: cells not clean: [join $bad {, }]"; return 1 }
    set top [top_run $vd $out $cr]
    set r [signoff $vd $out $top]
    set txt [signoff_report $name $r]
    puts $txt
    set f [open [file join [pwd] build $name signoff.txt] w]; puts $f $txt; close $f
    return [expr {[llength [dict get $r fails]] ? 1 : 0}]
}
