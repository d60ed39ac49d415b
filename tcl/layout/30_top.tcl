# layout/30_top.tcl -- itslope layout room: the whole converter, itslope_top.
# Owns: top_insts (the instances of the schematic top, analog and control),
# cell_pins_mag (each laid-out cell's port lanes read from its .mag),
# top_plan (pure Tcl: analog cells in two rows around one routing channel;
# every port lane of a cell runs straight on met3 into the channel, one met4
# track per net there, shared left to right; VSSA and VDDA wide rails at the
# channel's edges; the control block to the right behind a p+ guard ring tied
# to VSSA, in its own deep n-well (VDDD ring), so VSSD and VDDD stay apart from
# VSSA and VDDA down to the pins; pins of every top port), build_top (Magic:
# draws the plan; the control block read from OpenROAD's DEF with the kit's
# cells referenced where they lie), top_ref_spice (the LVS reference: xschem's
# netlist of the top, the control block an xschem view of standard cells),
# top_run (cells -> plan -> control P&R -> Magic top -> area).
# Loading defines procs only; nothing runs on load.

namespace eval ::itslope::layout {
    variable top_gap 2.5        ;# cells side by side in a row (um)
    variable top_gap_dnw 6.5    ;# two deep n-well cells side by side (dnwell.3: 6.3 between dnwells)
    variable top_gap_dnw1 4.0   ;# a deep n-well cell beside another (nwell.7: 4.5 from dnwell to n-well; its ring is 0.75 outside)
    variable top_ch_margin 1.0  ;# cell box to the nearest channel metal (um)
    variable top_pitch 1.36     ;# signal track pitch in the channel (2 met3 pitches of the block)
    variable top_tw 0.6         ;# signal track width (met4)
    variable top_pw 2.0         ;# VDDA / VSSA rail width (met4)
    variable top_dw 0.4         ;# met3 drop width (as the cells' lanes)
    variable top_dmin 1.0       ;# least distance of two drops of different nets from both rows
    variable top_guard 4.0      ;# analog core to the guard ring (um)
    variable top_guard_w 0.34   ;# p+ guard ring band (as the cells' tap rings)
    variable top_guard_in 3.0   ;# guard ring to the control block's n-well ring
    variable top_dnw_gap 1.5    ;# control block box to its n-well ring (dnwell_wrap gap)
    variable top_stub 1.5       ;# pin stubs beyond the guard ring
}

# Instances of itslope_top: list of {inst cell conns kind} (kind analog|digital).
proc ::itslope::layout::top_insts {cells} {
    set out {}
    foreach i [dict get $cells itslope_top insts] {
        lassign $i n m p conns
        if {![dict exists $cells $m]} { ::itslope::err LAYOUT 110 "top instance $n: $m is not a cell of this variant" }
        set kind [expr {[dict exists $cells $m external] ? "digital" : "analog"}]
        lappend out [list $n $m $conns $kind]
    }
    return $out
}

# Gap between two neighbour cells A, B of a row (cell dicts of top_plan).
proc ::itslope::layout::_pair_gap {a b} {
    variable top_gap; variable top_gap_dnw; variable top_gap_dnw1
    set n [expr {[dict get $a dnw] + [dict get $b dnw]}]
    return [lindex [list $top_gap $top_gap_dnw1 $top_gap_dnw] $n]
}

# Port lanes of a laid-out cell read from its flat .mag: dict with
#   bbox {x1 y1 x2 y2}  ports {PORT {x ylab}}  (x: lane centre; ylab: label centre)
proc ::itslope::layout::cell_pins_mag {magfile ports} {
    set g [read_mag $magfile]
    set all {}
    dict for {l rs} $g { if {$l ne "_labels" && $l ne "checkpaint"} { lappend all {*}$rs } }
    set m3 {}
    foreach l {metal3 via2 via3} { if {[dict exists $g $l]} { lappend m3 {*}[dict get $g $l] } }
    set res [dict create bbox [_bbox $all] ports [dict create]]
    foreach lab [dict get $g _labels] {
        lassign $lab text ly a b c d
        if {$ly ne "metal3" || $text ni $ports || [dict exists $res ports $text]} continue
        set cx [expr {($a+$c)/2.0}]; set cy [expr {($b+$d)/2.0}]
        # the lane: the met3 pieces under the label centre, joined in x
        set x1 1e9; set x2 -1e9
        foreach r $m3 {
            lassign $r p q s t
            if {$p <= $cx && $cx <= $s && $q <= $cy && $cy <= $t} { set x1 [expr {min($x1,$p)}]; set x2 [expr {max($x2,$s)}] }
        }
        if {$x2 < $x1} { ::itslope::err LAYOUT 111 "[file tail $magfile]: port $text label has no met3 under it" }
        # lanes are 0.4 um wide; a wider piece (a via pad) is centred on the lane
        dict set res ports $text [list [snapum [expr {($x1+$x2)/2.0}]] $cy]
    }
    foreach p $ports {
        if {![dict exists $res ports $p]} { ::itslope::err LAYOUT 112 "[file tail $magfile]: port $p has no met3 label" }
    }
    return $res
}

# Plan of the top (pure Tcl). CELLS: the schematic data; LAYDIR: where
# LAYDIR/CELL/CELL.mag lie; DIG: digital_floor of the control block (W H).
proc ::itslope::layout::top_plan {cells laydir dig} {
    variable top_gap; variable top_gap_dnw; variable top_ch_margin; variable top_pitch
    variable top_tw; variable top_pw; variable top_dw; variable top_dmin
    variable top_guard; variable top_guard_w; variable top_guard_in; variable top_dnw_gap; variable dnw_cells
    variable dig_margin; variable dig_m3
    set insts [top_insts $cells]
    set toports [dict get $cells itslope_top ports]
    # analog cells with their boxes and pins
    set A {}
    set ctrl {}
    foreach i $insts {
        lassign $i n m conns kind
        if {$kind eq "digital"} { set ctrl $i; continue }
        set mag [file join $laydir $m $m.mag]
        if {![file exists $mag]} { ::itslope::err LAYOUT 113 "top: cell $m is not laid out ($mag missing)" }
        set cp [cell_pins_mag $mag [dict get $cells $m ports]]
        lassign [dict get $cp bbox] x1 y1 x2 y2
        set pmap {}
        foreach p [dict get $cells $m ports] net $conns { lappend pmap [list $p $net {*}[dict get $cp ports $p]] }
        lappend A [dict create inst $n cell $m mag $mag bbox [list $x1 $y1 $x2 $y2] w [expr {$x2-$x1}] h [expr {$y2-$y1}] \
                       dnw [expr {$m in $dnw_cells}] pins $pmap]
    }
    if {$ctrl eq {}} { ::itslope::err LAYOUT 114 "top: no control block instance" }
    # nets: count the points (cell pins, top pin, control pin) to know which need a track
    set npts [dict create]
    foreach a $A { foreach p [dict get $a pins] { dict incr npts [lindex $p 1] } }
    lassign $ctrl cn cm cconns
    set cports [dict get $cells $cm ports]
    set ctrl_left {}
    foreach p $cports net $cconns {
        if {$p in {VDDD VSSD}} continue
        if {[dict exists $npts $net]} { lappend ctrl_left $p $net; dict incr npts $net }
    }
    set analog_top {}
    foreach p $toports {
        if {$p in {VDDD VSSD}} continue
        if {[dict exists $npts $p]} { lappend analog_top $p; dict incr npts $p }
    }
    set signets [lsort [lmap {n k} $npts { if {$k < 2 || $n in {VDDA VSSA}} continue; set n }]]
    # rows: every split of the cells into bottom and top row; the smallest box
    set n [llength $A]
    set chest [expr {2*$top_pw + 4*$top_ch_margin + ([llength $signets]*0.7 + 1)*$top_pitch}]
    set best {}; set ba 1e18
    for {set mask 0} {$mask < (1 << $n)} {incr mask} {
        set rows {{} {}}
        for {set k 0} {$k < $n} {incr k} { lset rows [expr {($mask >> $k) & 1}] end+1 $k }
        set W 0.0; set H $chest
        foreach r $rows {
            set w 0.0; set h 0.0; set prev {}
            foreach k $r {
                set a [lindex $A $k]
                if {$prev ne {}} { set w [expr {$w + [_pair_gap $prev $a]}] }
                set w [expr {$w + [dict get $a w]}]; set h [expr {max($h, [dict get $a h])}]
                set prev $a
            }
            set W [expr {max($W,$w)}]; set H [expr {$H + $h}]
        }
        if {$W*$H < $ba - 1e-6} { set ba [expr {$W*$H}]; set best $rows }
    }
    lassign $best rowB rowT
    # x positions: top row from x=0; bottom row cells shifted right until no
    # drop of theirs comes within top_dmin of a top-row drop of another net
    set place [dict create]
    set topdrops {}
    set x 0.0; set prev {}
    foreach k $rowT {
        set a [lindex $A $k]
        if {$prev ne {}} { set x [expr {$x + [_pair_gap $prev $a]}] }
        lassign [dict get $a bbox] x1
        set ox [snapum [expr {$x - $x1}]]
        dict set place $k $ox
        foreach p [dict get $a pins] { lappend topdrops [list [lindex $p 1] [expr {[lindex $p 2] + $ox}]] }
        set x [expr {$x + [dict get $a w]}]; set prev $a
    }
    set x 0.0; set prev {}
    foreach k $rowB {
        set a [lindex $A $k]
        if {$prev ne {}} { set x [expr {$x + [_pair_gap $prev $a]}] }
        lassign [dict get $a bbox] x1
        for {set sh 0} {$sh < 400} {incr sh} {
            set ox [snapum [expr {$x + $sh*0.05 - $x1}]]
            set ok 1
            foreach p [dict get $a pins] {
                set px [expr {[lindex $p 2] + $ox}]
                foreach t $topdrops {
                    if {[lindex $t 0] ne [lindex $p 1] && abs([lindex $t 1] - $px) < $top_dmin} { set ok 0; break }
                }
                if {!$ok} break
            }
            if {$ok} break
        }
        if {!$ok} { ::itslope::err LAYOUT 115 "top: no free column for the drops of [dict get $a inst]" }
        dict set place $k $ox
        set x [expr {$x + $sh*0.05 + [dict get $a w]}]; set prev $a
    }
    # horizontal extent of each net (drops, left pin, control pin)
    set hB 0.0; set hT 0.0
    foreach k $rowB { set hB [expr {max($hB, [dict get [lindex $A $k] h])}] }
    foreach k $rowT { set hT [expr {max($hT, [dict get [lindex $A $k] h])}] }
    set xa2 0.0
    dict for {k ox} $place { lassign [dict get [lindex $A $k] bbox] x1 y1 x2 y2; set xa2 [expr {max($xa2, $x2+$ox)}] }
    set xL -3.0
    set xctrl [snapum [expr {$xa2 + $top_guard + $top_guard_w + $top_guard_in + 2.0 + $top_dnw_gap + 1.0}]]
    set span [dict create]
    dict for {k ox} $place {
        foreach p [dict get [lindex $A $k] pins] {
            set net [lindex $p 1]; set px [expr {[lindex $p 2] + $ox}]
            dict lappend span $net $px
        }
    }
    foreach net $analog_top { dict lappend span $net [expr {$xL + 1.0}] }
    foreach {p net} $ctrl_left { dict lappend span $net [expr {$xctrl + 0.5}] }
    # left-edge track assignment of the signal nets
    set items [lsort -real -index 1 [lmap net $signets {
        set xs [dict get $span $net]
        list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] }]]
    set tends {}; set tr [dict create]
    foreach it $items {
        lassign $it net a b
        set got -1
        for {set t 0} {$t < [llength $tends]} {incr t} { if {[lindex $tends $t] + 1.0 < $a} { set got $t; break } }
        if {$got < 0} { lappend tends $b; set got [expr {[llength $tends]-1}] } else { lset tends $got $b }
        dict set tr $net [list $got $a $b]
    }
    set nt [llength $tends]
    # channel: y from the bottom row's top; track y values on the block's met3 grid
    set yc0 [expr {$hB + $top_ch_margin}]
    set yVSSA [expr {$yc0 + $top_pw/2.0}]
    set ys0 [snapum [expr {$yc0 + $top_pw + 0.6 + $top_tw/2.0}]]
    set yVDDA [snapum [expr {$ys0 + ($nt-1)*$top_pitch + $top_tw/2.0 + 0.6 + $top_pw/2.0}]]
    set yc1 [expr {$yVDDA + $top_pw/2.0 + $top_ch_margin}]
    # cells' y offsets: bottom row boxes end at 0..hB, top row from yc1
    set cellpos {}
    dict for {k ox} $place {
        set a [lindex $A $k]
        lassign [dict get $a bbox] x1 y1 x2 y2
        if {$k in $rowB} { set oy [snapum [expr {$hB - $y2}]] } else { set oy [snapum [expr {$yc1 - $y1}]] }
        lappend cellpos [list [dict get $a inst] [dict get $a cell] [dict get $a mag] $ox $oy [expr {$k in $rowB ? "B" : "T"}]]
        dict set place $k [list $ox $oy]
    }
    # drops and vias
    set drops {}; set vias {}
    set ytr [dict create VSSA $yVSSA VDDA $yVDDA]
    dict for {net t} $tr { dict set ytr $net [expr {$ys0 + [lindex $t 0]*$top_pitch}] }
    dict for {k o} $place {
        lassign $o ox oy
        foreach p [dict get [lindex $A $k] pins] {
            lassign $p port net px py
            set px [expr {$px+$ox}]; set py [expr {$py+$oy}]
            if {![dict exists $ytr $net]} continue
            set ty [dict get $ytr $net]
            lappend drops [list $net $px $py $ty]
            lappend vias [list $px $ty]
        }
    }
    # tracks: {net y x1 x2 w}
    set tracks {}
    set xr [expr {$xa2 + $top_guard + $top_guard_w/2.0}]
    lappend tracks [list VSSA $yVSSA $xL [expr {$xr + 0.5}] $top_pw]
    lappend tracks [list VDDA $yVDDA $xL $xa2 $top_pw]
    dict for {net t} $tr {
        lassign $t slot a b
        if {$net in $analog_top} { set a $xL }
        lappend tracks [list $net [dict get $ytr $net] $a $b $top_tw]
    }
    # control block: die origin so that its left pins sit on the tracks and on its met3 grid
    lassign $dig_margin mx my
    lassign $dig_m3 m3o m3p
    set W [dict get $dig W]; set H [dict get $dig H]
    set ymid [expr {($yVSSA + $yVDDA)/2.0}]
    set k0 [expr {round((($ys0 - ($ymid - $H/2.0)) - $m3o)/$m3p)}]
    set yctrl [snapum [expr {$ys0 - $m3o - $k0*$m3p}]]
    set left [dict create]
    foreach {p net} $ctrl_left {
        set y [snapum [expr {[dict get $ytr $net] - $yctrl}]]
        dict set left $p $y
    }
    set ya1 0.0; set ya2 [expr {$yc1 + $hT}]
    set analog_bbox [list $xL 0.0 $xa2 $ya2]
    # the guard ring (outer box) around the control block and its n-well ring
    set gx1 [expr {$xa2 + $top_guard}]
    set ring_out [expr {$top_dnw_gap + 2.0}]
    set gx2 [expr {$xctrl + $W + $ring_out + $top_guard_in + $top_guard_w}]
    set gy1 [expr {min($ya1, $yctrl - $ring_out - $top_guard_in - $top_guard_w)}]
    set gy2 [expr {max($ya2, $yctrl + $H + $ring_out + $top_guard_in + $top_guard_w)}]
    return [dict create cells $cellpos drops $drops vias $vias tracks $tracks \
                pins_left [lmap net $analog_top {list $net [dict get $ytr $net]}] \
                ctrl [dict create inst $cn cell $cm conns $cconns ports $cports x $xctrl y $yctrl W $W H $H left $left nets $ctrl_left] \
                guard [list $gx1 $gy1 $gx2 $gy2] analog_bbox $analog_bbox xL $xL \
                channel [list $yc0 $yc1] rows [list [lmap k $rowB {dict get [lindex $A $k] inst}] [lmap k $rowT {dict get [lindex $A $k] inst}]] \
                ntracks $nt top_ports $toports]
}

# Stacked met1..met4 vias along the segment (x1,y1)-(x2,y2) (horizontal or
# vertical, on met1 below), each 0.6 um apart, with met2/met3 pads over all.
proc ::itslope::layout::_stack {x1 y1 x2 y2} {
    paint_rect metal2 [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    paint_rect metal3 [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    set n [expr {max(1, int(round(hypot($x2-$x1, $y2-$y1)/0.6)) + 1)}]
    for {set k 0} {$k < $n} {incr k} {
        set f [expr {$n > 1 ? $k/double($n-1) : 0.0}]
        set x [snapum [expr {$x1 + $f*($x2-$x1)}]]; set y [snapum [expr {$y1 + $f*($y2-$y1)}]]
        _via1 $x $y; _via2 $x $y; _via3 $x $y
    }
}

# Inside Magic: draw the top of PLAN in DIR. CTRL: the digital_pnr dict.
# Writes DIR/itslope_top.mag (and the control block's cells); returns a dict
# {cell itslope_top bbox {..} analog_um2 A digital_um2 D}.
proc ::itslope::layout::build_top {plan ctrl dir} {
    variable top_dw; variable top_guard_w; variable top_dnw_gap; variable top_stub
    file mkdir $dir
    # the control block from the DEF; the kit's cells come from the magicrc's path
    set cm [dict get $plan ctrl cell]
    lef read [file join [sc_hd] techlef sky130_fd_sc_hd__nom.tlef]
    # the DEF is read as CELL__pr (its DESIGN line renamed), wrapped as CELL
    set f [open [dict get $ctrl def]]; set t [read $f]; close $f
    regsub -line {^DESIGN\s+\S+\s*;} $t "DESIGN ${cm}__pr ;" t
    set def [file join $dir ${cm}__pr.def]
    set f [open $def w]; puts -nonewline $f $t; close $f
    catch {magic::cellname delete ${cm}__pr}
    set cwd [pwd]; cd $dir
    def read $def
    cd $cwd
    magic::load ${cm}__pr
    magic::save [file join $dir ${cm}__pr]
    set cg [read_mag [file join $dir ${cm}__pr.mag]]
    dnwell_wrap ${cm}__pr [dict create net VDDD name $cm gap $top_dnw_gap]
    magic::load $cm
    magic::save [file join $dir $cm]
    # the top
    new_cell itslope_top
    foreach c [dict get $plan cells] {
        lassign $c inst cell mag ox oy
        magic::load $mag
        magic::load itslope_top
        catch {magic::snap internal}
        magic::box [iu $ox]i [iu $oy]i [iu $ox]i [iu $oy]i
        magic::getcell $cell child 0 0
        catch {magic::identify $inst}
    }
    set cx [dict get $plan ctrl x]; set cy [dict get $plan ctrl y]
    magic::box [iu $cx]i [iu $cy]i [iu $cx]i [iu $cy]i
    magic::getcell $cm child 0 0
    catch {magic::identify [dict get $plan ctrl inst]}
    set h [expr {$top_dw/2.0}]
    foreach d [dict get $plan drops] {
        lassign $d net x y1 y2
        paint_rect metal3 [expr {$x-$h}] [expr {min($y1,$y2)-0.3}] [expr {$x+$h}] [expr {max($y1,$y2)+0.3}]
    }
    foreach t [dict get $plan tracks] {
        lassign $t net y x1 x2 w
        paint_rect metal4 $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
    }
    foreach v [dict get $plan vias] { _via3 {*}$v }
    # control block pins on the tracks (its met3 pins at x 0..1)
    dict for {p y} [dict get $plan ctrl left] { _via3 [expr {$cx + 0.5}] [expr {$cy + $y}] }
    # guard ring, tied to the VSSA rail by a via stack where the rail crosses it
    lassign [dict get $plan guard] gx1 gy1 gx2 gy2
    _tap_ring psubdiff psubdiffcont [list $gx1 $gy1 $gx2 $gy2] $top_guard_w VSSA
    set vy [lindex [lsearch -inline -index 0 [dict get $plan tracks] VSSA] 1]
    set vx [expr {$gx1 + $top_guard_w/2.0}]
    _stack $vx [expr {$vy-0.6}] $vx [expr {$vy+0.6}]
    # top-level pins of the analog nets at the channel's left end
    set xL [dict get $plan xL]
    foreach pl [dict get $plan pins_left] {
        lassign $pl net y
        set w [lindex [lsearch -inline -index 0 [dict get $plan tracks] $net] 4]
        port_label $net metal4 $xL [expr {$y-$w/2.0}] [expr {$xL+1.0}] [expr {$y+$w/2.0}]
    }
    # control block: power straps and the top-edge pins leave the rings as stubs
    set ytop [expr {$gy2 + $top_stub}]; set ybot [expr {$gy1 - $top_stub}]
    set H [dict get $plan ctrl H]
    set seen {}
    set ringy [expr {$top_dnw_gap + 1.0}]
    set vddd {}; set vssd {}; set m2 {}
    foreach lab [dict get $cg _labels] {
        lassign $lab text ly a b c d
        if {$text eq "VDDD" && $ly eq "metal4" && $d >= $H - 0.01} { lappend vddd [list $a $b $c $d] }
        if {$text eq "VSSD" && $ly eq "metal4" && $b <= 0.01} { lappend vssd [list $a $b $c $d] }
        if {$ly eq "metal2" && $d >= $H - 0.01 && $text ni [dict keys [dict get $plan ctrl left]] && $text ni $seen} {
            set net [lindex [dict get $plan ctrl conns] [lsearch -exact [dict get $plan ctrl ports] $text]]
            if {$net ni [dict get $plan top_ports]} continue
            set xm [expr {$cx + ($a+$c)/2.0}]
            paint_rect metal2 [expr {$xm-0.15}] [expr {$cy+$b}] [expr {$xm+0.15}] $ytop
            port_label $net metal2 [expr {$xm-0.15}] [expr {$ytop-1.0}] [expr {$xm+0.15}] $ytop
            lappend seen $text
            lappend m2 $xm
        }
    }
    # VDDD: a strap carries the pin at the top and, at its lower end, ties
    # the block's n-well ring (a via stack on the ring's bottom band, where
    # no met2 stub runs)
    foreach r [lrange $vddd 0 0] {
        lassign $r a b c d
        set x1 [expr {$cx+$a}]; set x2 [expr {$cx+$c}]
        paint_rect metal4 $x1 [expr {$cy+$b}] $x2 $ytop
        port_label VDDD metal4 $x1 [expr {$ytop-1.0}] $x2 $ytop
        set ry [expr {$cy - $ringy}]
        paint_rect metal4 $x1 [expr {$ry-0.6}] $x2 [expr {$cy+1.0}]
        set xm [expr {($x1+$x2)/2.0}]
        _stack [expr {$xm-0.4}] $ry [expr {$xm+0.4}] $ry
        lappend seen VDDD
    }
    foreach r [lrange $vssd 0 0] {
        lassign $r a b c d
        set x1 [expr {$cx+$a}]; set x2 [expr {$cx+$c}]
        paint_rect metal4 $x1 $ybot $x2 [expr {$cy+$d}]
        port_label VSSD metal4 $x1 $ybot $x2 [expr {$ybot+1.0}]
        lappend seen VSSD
    }
    magic::select clear
    magic::save [file join $dir itslope_top]
    set bb [_bbox_um itslope_top]
    return [dict create cell itslope_top bbox $bb seen $seen]
}

# The LVS reference of the top: xschem's netlist of itslope_top (the cells'
# schematics with their layout-only devices, the control block as an xschem
# view of sky130_fd_sc_hd instances; written and netlisted by
# ::itslope::layout::sch_netlist, cross-checked against the data), after the
# kit's cell netlists. Returns the file written (DIR/itslope_top.ref.spice).
proc ::itslope::layout::top_ref_spice {cells xdir file} {
    set nl [sch_netlist $cells itslope_top $xdir]
    set f [open $nl]; set t [read $f]; close $f
    if {[regexp {IS MISSING} $t]} { ::itslope::err LAYOUT 118 "xschem netlist $nl has a missing symbol" }
    set out "* LVS reference of itslope_top: the kit's standard cells, then xschem's netlist ($nl)\n"
    append out ".include [file join [sc_hd] spice sky130_fd_sc_hd.spice]\n"
    append out $t
    set f [open $file w]; puts -nonewline $f $out; close $f
    return $file
}

# Build the whole converter of variant VD under OUTDIR (default
# [pwd]/build/NAME/layout): the analog cells (run, unless CELLS_DONE says they
# are there), the plan, the control block P&R, the Magic top. Returns a dict
# {dir mag plan ctrl analog_um2 digital_um2 total_um2 cells CELLRESULTS secs}.
proc ::itslope::layout::top_run {vd {outdir {}} {cellres {}}} {
    set t0 [clock milliseconds]
    set name [dict get $vd name]
    if {$outdir eq {}} { set outdir [file join [pwd] build $name layout] }
    set outdir [file normalize $outdir]
    set s [::itslope::sizing::run $vd]
    set cells [::itslope::schematic::cells $s]
    set need {}
    foreach i [top_insts $cells] { lassign $i n m c kind; if {$kind eq "analog" && $m ni $need} { lappend need $m } }
    if {$cellres eq {}} {
        set cellres [run $vd $outdir $need]
        dict for {c d} $cellres {
            if {[dict exists $d error]} { ::itslope::err LAYOUT 116 "top: cell $c failed: [dict get $d error]" }
        }
    }
    set tdir [file join $outdir itslope_top]
    file delete -force $tdir
    file mkdir $tdir
    set syn [digital_synth $s [file join $outdir itslope_ctrl synth]]
    variable top_ch_margin
    set dig0 [digital_floor [dict get $syn celltypes]]
    set plan [top_plan $cells $outdir $dig0]
    # the block must span the channel with its pins inside its core rows
    lassign [dict get $plan channel] yc0 yc1
    set dig [digital_floor [dict get $syn celltypes] [expr {$yc1 - $yc0 + 2*[lindex $::itslope::layout::dig_margin 1] + 2.0}]]
    set plan [top_plan $cells $outdir $dig]
    set ctrl [digital_pnr $s [file join $outdir itslope_ctrl] [dict get $plan ctrl left]]
    set f [open [file join $tdir top.plan] w]; puts $f $plan; close $f
    set f [open [file join $tdir ctrl.dict] w]; puts $f $ctrl; close $f
    set cm [dict get $plan ctrl cell]
    # Magic
    set sc [file join $tdir build_top.tcl]
    set f [open $sc w]
    puts $f [magic_preamble]
    puts $f "set _f \[open [list [file join $tdir top.plan]]\]; set _p \[read \$_f\]; close \$_f"
    puts $f "set _f \[open [list [file join $tdir ctrl.dict]]\]; set _c \[read \$_f\]; close \$_f"
    puts $f "if {\[catch {set _r \[::itslope::layout::build_top \$_p \$_c [list $tdir]\]} _e\]} { puts \"ITSLOPE-FAIL \$_e\"; puts \$::errorInfo } else {"
    puts $f "  set _f \[open [list [file join $tdir top.result]] w\]; puts \$_f \$_r; close \$_f }"
    puts $f "quit -noprompt"
    close $f
    file delete [file join $tdir top.result]
    run_magic $sc
    set f [open [file join $tdir top.result]]; set mres [read $f]; close $f
    # the analog cells are used where they lie: absolute paths in the use lines
    set mf [file join $tdir itslope_top.mag]
    set f [open $mf]; set t [read $f]; close $f
    foreach c [dict get $plan cells] {
        lassign $c inst cell mag
        regsub -line "^use $cell +(\\S+)( .*)?\$" $t "use $cell \\1 [file dirname $mag]" t
    }
    set f [open $mf w]; puts -nonewline $f $t; close $f
    set missing {}
    foreach p [dict get $cells itslope_top ports] {
        if {$p ni [dict get $mres seen] && $p ni [lmap x [dict get $plan pins_left] {lindex $x 0}]} { lappend missing $p }
    }
    if {[llength $missing]} { ::itslope::err LAYOUT 117 "top: no pin drawn for [join $missing {, }]" }
    lassign [dict get $plan analog_bbox] a b c d
    set aa [expr {($c-$a)*($d-$b)}]
    lassign [dict get $plan guard] a b c d
    set da [expr {($c-$a)*($d-$b)}]
    lassign [dict get $mres bbox] a b c d
    set ta [expr {($c-$a)*($d-$b)}]
    top_ref_spice $cells [file join $outdir xschem] [file join $tdir itslope_top.ref.spice]
    return [dict create dir $tdir mag [file join $tdir itslope_top.mag] plan $plan ctrl $ctrl \
                analog_um2 [format %.0f $aa] digital_um2 [format %.0f $da] total_um2 [format %.0f $ta] \
                bbox [dict get $mres bbox] cells $cellres secs [expr {([clock milliseconds]-$t0)/1000.0}]]
}
