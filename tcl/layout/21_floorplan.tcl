# layout/21_floorplan.tcl -- itslope layout room: compact floorplan of a cell.
# Owns: floorplan (blocks in columns of a chosen height, each column with its
# own vertical met3 lanes on its left, lanes of one net in several columns
# joined by met2 tracks under the cell; the column height that gives the
# smallest bounding box), fold_plan (long resistor strings and wide single
# MOS devices split into several blocks before drawing). Pure Tcl.
# Loading defines procs only; nothing runs on load.

namespace eval ::itslope::layout {
    variable fold_width 30.0   ;# a single MOS row / resistor string wider than this (um) is split
    variable lane_pitch 0.9    ;# met3 lane pitch (um): the top lands via stacks on the lanes (30_top.tcl)
    variable lane_gap 0.9      ;# lane centre nearest the blocks to the block edge (um)
    variable col_gap 1.0       ;# previous column's blocks to the next column's first lane edge (um)
    variable block_gap 1.6     ;# blocks stacked in a column (um)
    variable track_y0 -2.0     ;# first met2 joining track under the cell (um)
    variable track_pitch 0.6
}

# Floorplan of blocks. BLOCKS: list of {w h pins} with pins {net x y} relative
# to the block's lower left corner (um), and an optional 4th field "m4" for
# a block with metal3/metal4 of its own (MIM cap: no track over it). PORTS: the cell's ports. ORDER: block
# indices in filling order; H: column height limit (um). Returns a dict:
#   pos   {index {x y}}  lower left corner of each block
#   lanes {col {net x ...}}, lanex {net {x ...}}, laney {net {col x lo hi}}
#   tracks {net y}, bbox {x1 y1 x2 y2}, area, cols
proc ::itslope::layout::floorplan {blocks ports order H {mode full}} {
    variable lane_pitch; variable lane_gap; variable col_gap; variable block_gap
    variable track_y0; variable track_pitch
    # columns
    set cols {}; set cur {}; set ch 0.0
    foreach i $order {
        set h [lindex $blocks $i 1]
        if {[llength $cur] && $ch + $block_gap + $h > $H + 1e-9} { lappend cols $cur; set cur {}; set ch 0.0 }
        set ch [expr {[llength $cur] ? $ch + $block_gap + $h : $h}]
        lappend cur $i
    }
    if {[llength $cur]} { lappend cols $cur }
    # nets that need lanes: ports and nets with two or more pins
    set cnt [dict create]
    foreach b $blocks { foreach pn [lindex $b 2] { dict incr cnt [lindex $pn 0] } }
    set global $ports
    dict for {n k} $cnt { if {$n ni $global && $k > 1} { lappend global $n } }
    # lanes per column, ports first
    set colnets {}
    set ci 0
    foreach col $cols {
        set ns {}
        foreach i $col { foreach pn [lindex $blocks $i 2] { set n [lindex $pn 0]; if {$n in $global && $n ni $ns} { lappend ns $n } } }
        set ln {}
        foreach n $global { if {$n in $ns || ($ci == 0 && ![dict exists $cnt $n])} { lappend ln $n } }
        lappend colnets $ln
        incr ci
    }
    # x positions
    set pos [dict create]; set lanes [dict create]
    set x 0.0; set ci 0; set xmax 0.0
    foreach col $cols ln $colnets {
        set nl [llength $ln]
        set xb [expr {$nl ? $x + 0.2 + ($nl-1)*$lane_pitch + $lane_gap : $x}]
        set k 0
        foreach n $ln { dict set lanes $ci $n [expr {$xb - $lane_gap - $k*$lane_pitch}]; incr k }
        set y 0.0; set wmax 0.0
        foreach i $col {
            lassign [lindex $blocks $i] w h
            dict set pos $i [list $xb $y]
            set y [expr {$y + $h + $block_gap}]
            set wmax [expr {max($wmax, $w)}]
        }
        set xmax [expr {$xb + $wmax}]
        set x [expr {$xmax + ($ci+1 < [llength $cols] && [llength [lindex $colnets $ci+1]] ? $col_gap : $block_gap)}]
        incr ci
    }
    # nets with lanes in two or more columns are joined: by a met4 track over
    # the blocks (not over MIM caps, flag 4th field of a block) or, where no
    # free height is found, a met2 track under the cell
    set ncols [dict create]
    dict for {c d} $lanes { foreach n [dict keys $d] { dict incr ncols $n } }
    set cross [lmap n $global { if {![dict exists $ncols $n] || [dict get $ncols $n] < 2} continue; set n }]
    set ytop 0.0
    dict for {i p} $pos { set ytop [expr {max($ytop, [lindex $p 1] + [lindex $blocks $i 1])}] }
    # lane pin extents per column
    set span [dict create]
    dict for {c d} $lanes {
        dict for {n lx} $d {
            set lo 1e9; set hi -1e9
            foreach i [lindex $cols $c] {
                lassign [dict get $pos $i] bx by
                foreach pn [lindex $blocks $i 2] {
                    if {[lindex $pn 0] ne $n} continue
                    set py [expr {$by + [lindex $pn 2]}]
                    set lo [expr {min($lo,$py)}]; set hi [expr {max($hi,$py)}]
                }
            }
            if {$hi < $lo} { set lo 0.0; set hi 1.0 }
            dict set span $c $n [list $lx $lo $hi]
        }
    }
    set tracks [dict create]; set t 0
    set forbid {}
    dict for {i p} $pos {
        if {[lindex $blocks $i 3] ne "m4"} continue
        lassign $p bx by
        lappend forbid [list [expr {$bx-0.6}] [expr {$by-0.6}] [expr {$bx+[lindex $blocks $i 0]+0.6}] [expr {$by+[lindex $blocks $i 1]+0.6}]]
    }
    foreach n $cross {
        set ls {}
        dict for {c d} $span { if {[dict exists $d $n]} { lappend ls [dict get $d $n] } }
        set xs [lmap l $ls {lindex $l 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]; set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        set got {}
        if {$mode eq "full"} {
            set cands {}
            for {set y 0.5} {$y <= $ytop - 0.5} {set y [expr {$y + 0.5}]} {
                set cost 0.0
                foreach l $ls { lassign $l lx lo hi; set cost [expr {$cost + max(0.0, $lo-$y) + max(0.0, $y-$hi)}] }
                lappend cands [list $y $cost]
            }
            foreach cy [lsort -real -index 1 $cands] {
                set y [lindex $cy 0]; set ok 1
                foreach r $forbid {
                    lassign $r a b c d
                    if {$x2 > $a && $x1 < $c && $y + 0.2 > $b && $y - 0.2 < $d} { set ok 0; break }
                }
                if {$ok} { set got $y; break }
            }
        } else {
            set got 0.0
        }
        if {$got ne {}} {
            dict set tracks $n [list metal4 $got]
            lappend forbid [list $x1 [expr {$got-0.6}] $x2 [expr {$got+0.6}]]
        } else {
            dict set tracks $n [list metal2 [expr {$track_y0 - $t*$track_pitch}]]; incr t
        }
    }
    # lane extents
    set laney [dict create]
    set ybot 0.0
    dict for {c d} $span {
        dict for {n l} $d {
            lassign $l lx lo hi
            if {[dict exists $tracks $n] && $mode eq "full"} {
                set ty [lindex [dict get $tracks $n] 1]
                set lo [expr {min($lo, $ty)}]; set hi [expr {max($hi, $ty)}]
            }
            dict lappend laney $n [list $c $lx $lo $hi]
            set ybot [expr {min($ybot, $lo - 0.3)}]
        }
    }
    set area [expr {$xmax * ($ytop - $ybot)}]
    return [dict create pos $pos lanes $lanes laney $laney tracks $tracks cols $cols \
                bbox [list 0.0 $ybot $xmax $ytop] area $area]
}

# The floorplan of BLOCKS with the smallest bounding box (plus MARGIN on
# every side, e.g. a deep n-well ring) over column heights from the tallest
# block to the whole stack, for the plan order and for blocks by width.
proc ::itslope::layout::floorplan_best {blocks ports {margin 0.0}} {
    variable block_gap
    set n [llength $blocks]
    set idx [lsearch -all [lrepeat $n x] x]
    set hmax 0.0; set hsum 0.0
    foreach b $blocks { set hmax [expr {max($hmax,[lindex $b 1])}]; set hsum [expr {$hsum + [lindex $b 1] + $block_gap}] }
    set bywidth [lmap i [lsort -decreasing -real -index 1 [lmap i $idx {list $i [lindex $blocks $i 0]}]] {lindex $i 0}]
    set best {}; set ba 1e18
    foreach order [list $idx $bywidth] {
        lassign [_fp_sweep $blocks $ports $order $hmax $hsum $margin 40] a H
        if {$a < $ba - 1e-6} { set ba $a; set best [list $order $H] }
    }
    # local search: swap two blocks of the filling order, keep a swap that
    # gives a smaller box (over a coarser sweep of column heights); at most
    # two passes over all pairs
    if {$n > 2} {
        set order [lindex $best 0]
        for {set pass 0} {$pass < 2} {incr pass} {
            set better 0
            for {set i 0} {$i < $n-1} {incr i} {
                for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                    set o $order
                    lset o $i [lindex $order $j]; lset o $j [lindex $order $i]
                    lassign [_fp_sweep $blocks $ports $o $hmax $hsum $margin 12] a H
                    if {$a < $ba - 1e-6} { set ba $a; set order $o; set best [list $o $H]; set better 1 }
                }
            }
            if {!$better} break
        }
    }
    return [floorplan $blocks $ports {*}$best full]
}

# Score of a filling ORDER: the best box over STEPS+1 column heights from
# the tallest block to the whole stack. Returns {score H}.
proc ::itslope::layout::_fp_sweep {blocks ports order hmax hsum margin steps} {
    set ba 1e18; set bh $hsum
    for {set s 0} {$s <= $steps} {incr s} {
        set H [expr {$hmax + ($hsum - $hmax) * $s / double($steps)}]
        set fp [floorplan $blocks $ports $order $H est]
        lassign [dict get $fp bbox] x1 y1 x2 y2
        set w [expr {$x2-$x1+2*$margin}]; set h [expr {$y2-$y1+2*$margin}]
        # a mild preference for a near-square box: 2 % per unit of aspect above 2
        set asp [expr {max($w,$h) / max(min($w,$h), 1e-3)}]
        set a [expr {$w * $h * (1.0 + 0.02*max(0.0, $asp - 2.0))}]
        if {$a < $ba - 1e-6} { set ba $a; set bh $H }
    }
    return [list $ba $bh]
}

# Split a unit list into K nearly equal consecutive pieces of at most MAXN.
proc ::itslope::layout::_pieces {items maxn} {
    set n [llength $items]
    set k [expr {max(1, int(ceil($n / double(max(1,$maxn)))))}]
    set out {}; set a 0
    for {set j 0} {$j < $k} {incr j} {
        set b [expr {int(round(($j+1) * $n / double($k)))}]
        lappend out [lrange $items $a [expr {$b-1}]]
        set a $b
    }
    return $out
}

# Fold the blocks of PLAN: a resistor string longer than fold_width becomes
# consecutive series pieces (the joint nets come from the units' own
# connections); a single MOS device (no dummies) of many units becomes
# several parallel blocks. INSTS: cell_insts of the cell (for the joints).
proc ::itslope::layout::fold_plan {plan insts} {
    variable fold_width
    set byname [dict create]
    foreach i $insts { dict set byname [lindex $i 0] $i }
    set out {}
    foreach b [merge_singles [dict get $plan blocks] [_safe [dict get $plan cell]]] {
        switch -- [dict get $b kind] {
            res {
                set p [dict get $b params]
                set units [dict get $b insts]
                # res_xhigh_po_0p35 segment pitch about 0.85 um plus the ring
                set maxn [expr {max(2, int(($fold_width - 3.0) / 0.85))}]
                set pcs [_pieces $units $maxn]
                if {[llength $pcs] == 1} { lappend out $b; continue }
                set j 0
                foreach pc $pcs {
                    incr j
                    set ra [lindex [dict get $byname [lindex $pc 0]] 3 0]
                    set rb [lindex [dict get $byname [lindex $pc end]] 3 1]
                    set q $p
                    dict set q n [llength $pc]; dict set q name [dict get $p name]_p$j
                    lappend out [dict create kind res insts $pc \
                        nets [dict create RA $ra RB $rb B [dict get $b nets B]] params $q]
                }
            }
            mos {
                set p [dict get $b params]
                set pat [dict get $p pattern]
                if {[dict get $p dummies] || [llength [dict keys [dict get $p devices]]] != 1} { lappend out $b; continue }
                set nf [dict get $p nf]
                set pitch [expr {($nf+1)*0.29 + $nf*[dict get $p l] + 0.5}]
                set maxn [expr {max(1, int(($fold_width - 2.0) / $pitch))}]
                set pcs [_pieces [split $pat {}] $maxn]
                if {[llength $pcs] == 1} { lappend out $b; continue }
                set j 0
                foreach pc $pcs {
                    incr j
                    set q $p
                    dict set q pattern [join $pc {}]
                    dict set q devices [dict create A [llength $pc]]
                    dict set q name [dict get $p name]_p$j
                    lappend out [dict replace $b params $q]
                }
            }
            default { lappend out $b }
        }
    }
    dict set plan blocks $out
    return $plan
}

# Single MOS devices (blocks without dummies) of one type, W, L, fingers and
# bulk share one block (one tap ring, one set of tracks): devices A, B, C ...
# side by side, up to the units that fit in fold_width. The merged block sits
# where its first member was. TAG names the merged cells.
proc ::itslope::layout::merge_singles {blocks tag} {
    variable fold_width
    set letters {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z}
    set groups [dict create]   ;# key -> list of open groups {first-index units members}
    set out {}
    set slot [dict create]     ;# out index of a group -> list of members
    foreach b $blocks {
        if {[dict get $b kind] ne "mos"} { lappend out $b; continue }
        set p [dict get $b params]
        if {[dict get $p dummies] || [llength [dict keys [dict get $p devices]]] != 1} { lappend out $b; continue }
        set nf [dict get $p nf]
        set pitch [expr {($nf+1)*0.29 + $nf*[dict get $p l] + 0.5}]
        set maxn [expr {max(1, int(($fold_width - 2.0) / $pitch))}]
        set u [string length [dict get $p pattern]]
        set key [list [dict get $p type] [dict get $p w] [dict get $p l] $nf [dict get $p bulk]]
        set placed 0
        if {$u < $maxn && [dict exists $groups $key]} {
            set gi [dict get $groups $key]
            set g [dict get $slot $gi]
            set have 0; foreach m $g { incr have [string length [dict get $m params pattern]] }
            if {$have + $u <= $maxn && [llength $g] < 26} {
                dict lappend slot $gi $b; set placed 1
            }
        }
        if {!$placed} {
            set gi [llength $out]
            lappend out [list __group $gi]
            dict set slot $gi [list $b]
            if {$u < $maxn} { dict set groups $key $gi }
        }
    }
    set res {}
    foreach b $out {
        if {[lindex $b 0] ne "__group"} { lappend res $b; continue }
        set ms [dict get $slot [lindex $b 1]]
        if {[llength $ms] == 1} { lappend res [lindex $ms 0]; continue }
        set p [dict get [lindex $ms 0] params]
        set names {}; set nets {}; set devs {}; set pat {}; set insts {}
        set k 0
        foreach m $ms {
            set L [lindex $letters $k]; incr k
            set q [dict get $m params]
            set d0 [lindex [dict keys [dict get $q devices]] 0]
            dict set names $L [dict get $q names $d0]
            dict set nets $L [dict get $q nets $d0]
            set n [string length [dict get $q pattern]]
            dict set devs $L $n
            append pat [string repeat $L $n]
            lappend insts {*}[dict get $m insts]
        }
        dict set p names $names; dict set p nets $nets; dict set p devices $devs; dict set p pattern $pat
        dict set p name ${tag}__[join [lmap {l v} $names {_safe $v}] _]
        lappend res [dict create kind mos insts $insts params $p]
    }
    return $res
}

# Arrangement of a matched pair (common centroid with dummies) of NA and NB
# units of nf fingers of W x L: one row (cc_pattern) or a 2-D grid (cc_grid)
# of R rows, the one whose group box (mos_group_plan, generic nets) is the
# smallest with a penalty for an aspect above 2 (a near-square block packs
# in the cell's columns and the top's rows). An exact grid beats an inexact
# row (two odd counts in one row are half a unit apart). Edge dummies are one
# finger (dnf 1): they give the outer fingers the same neighbourhood.
# Returns dict rows, dnf, exact, dummy_fingers (what 07_dummies netlists).
# Pure Tcl; the same inputs give the same choice (07_dummies and cell_plan).
proc ::itslope::layout::cc_layout {type w l nf na nb} {
    set key [list $type $w $l $nf $na $nb]
    variable cc_cache
    if {[info exists cc_cache($key)]} { return $cc_cache($key) }
    set best {}; set bs 1e18
    foreach c [cc_candidates $type $w $l $nf $na $nb] {
        set sc [expr {[dict get $c area]*(1.0 + 0.1*max(0.0, [dict get $c aspect]-2.0)) * ([dict get $c exact] ? 1.0 : 10.0)}]
        if {$sc < $bs - 1e-9} { set bs $sc; set best $c }
    }
    set cc_cache($key) $best
    return $best
}

# The arrangements cc_layout chooses from: the one-row pattern and, per row
# count R = 2..9, the narrowest exact cc_grid. Each a dict rows, dnf, exact,
# dummy_fingers, w, h (group box, um), area, aspect.
proc ::itslope::layout::cc_candidates {type w l nf na nb} {
    set n [expr {$na + $nb}]
    set cands [list [list [split [cc_pattern $na $nb] {}]]]
    for {set R 2} {$R <= min(9, $n)} {incr R} {
        set C0 [expr {int(ceil($n / double($R)))}]
        for {set C $C0} {$C <= $C0 + 4} {incr C} {
            set rows [cc_grid $na $nb $R $C]
            if {$rows ne {}} { lappend cands $rows; break }
        }
    }
    set out {}
    foreach rows $cands {
        set p [dict create type $type w $w l $l nf $nf dnf 1 devices [dict create A $na B $nb] rows $rows \
                   nets {A {d DA g G s S} B {d DB g G s S}}]
        set cents [mos_group_plan_centroids $p]
        set exact [expr {[cc_check $cents] eq {}}]
        lassign [dict get [mos_group_plan [mos_group_check $p]] ring] x1 y1 x2 y2
        set bw [expr {$x2-$x1}]; set bh [expr {$y2-$y1}]
        set fill 0; foreach r $rows { incr fill [llength [lsearch -all -exact $r _]] }
        lappend out [dict create rows $rows dnf 1 exact $exact dummy_fingers [expr {2*[llength $rows] + $fill*$nf}] \
                         w $bw h $bh area [expr {$bw*$bh}] aspect [expr {max($bw,$bh)/min($bw,$bh)}] \
                         pins [_mos_pins $p] x1 $x1 y1 $y1]
    }
    return $out
}

# Arrangements of all matched pairs of one cell, chosen together. KEYS: the
# cell's pairs as {type w l nf na nb} (cc_key). Pairs of 8 units or more
# (the mirror's 31:1 pairs) are chosen jointly: every combination of their
# exact candidates is floorplanned (floorplan_best on the groups alone, as
# the cell will stack them) and the smallest box wins; smaller pairs take
# cc_layout. Returns dict key -> arrangement. Pure Tcl and deterministic, so
# 07_dummies (dummy count) and cell_plan (drawing) agree.
proc ::itslope::layout::cc_cell_layouts {keys} {
    variable cc_cell_cache
    set keys [lsort -unique $keys]
    if {[info exists cc_cell_cache($keys)]} { return $cc_cell_cache($keys) }
    set res [dict create]
    set big {}
    foreach k $keys {
        lassign $k type w l nf na nb
        if {$na + $nb >= 8} { lappend big $k } else { dict set res $k [cc_layout {*}$k] }
    }
    if {[llength $big] == 1} { dict set res [lindex $big 0] [cc_layout {*}[lindex $big 0]] }
    if {[llength $big] > 1} {
        set opts {}
        foreach k $big {
            set cs [lmap c [cc_candidates {*}$k] { if {![dict get $c exact]} continue; set c }]
            if {![llength $cs]} { set cs [list [cc_layout {*}$k]] }
            lappend opts [lrange [lsort -real -index 0 [lmap c $cs {list [dict get $c area] $c}]] 0 5]
        }
        set combos {{}}
        foreach o $opts { set combos [concat {*}[lmap cb $combos { lmap c $o { concat $cb [list [lindex $c 1]] } }]] }
        set ba 1e18; set bc {}
        foreach cb $combos {
            set bl {}; set j 0
            foreach c $cb {
                lappend bl [list [dict get $c w] [dict get $c h] [lmap pn [dict get $c pins] {
                    lassign $pn n x y
                    list $n$j [expr {$x - [dict get $c x1]}] [expr {$y - [dict get $c y1]}] }]]
                incr j
            }
            set fp [floorplan_best $bl {}]
            lassign [dict get $fp bbox] x1 y1 x2 y2
            set a [expr {($x2-$x1)*($y2-$y1)}]
            if {$a < $ba - 1e-6} { set ba $a; set bc $cb }
        }
        foreach k $big c $bc { dict set res $k $c }
    }
    set cc_cell_cache($keys) $res
    return $res
}
