# layout/20_cells.tcl -- itslope layout room: whole analog cells from the cell data.
# Owns: cell_insts / ref_spice (the schematic cell flattened to kit devices, the
# LVS reference), cell_plan (blocks: common-centroid MOS pairs, single MOS
# groups, resistor strings, MIM caps, pnp array; the cell's ports; deep n-well
# or not), build_cell (Magic: draw blocks, stack them, route on met2/met3
# lanes, label ports, wrap in deep n-well), run (batch Magic per cell, netgen
# LVS against xschem's netlist of the cell (sch_netlist; sch_lvs_netlist for
# a cell with standard cells, the top), drc(full), device counts -> dict per cell).
# Loading defines procs only; nothing runs on load.

namespace eval ::itslope::layout {
    # sizing dict key of each cell (for the role texts that mark CC pairs)
    variable sizing_key {itslope_ref ref itslope_mirror mirror itslope_cmp comparator itslope_ota ota
        itslope_integrator integrator itslope_ramp ramp}
    # cells laid out inside a deep n-well with n-well ring and tap guard rings
    variable dnw_cells {itslope_cmp itslope_integrator}
    variable finger_max 12.0   ;# widest finger (um) before a device is split into fingers
}

# ------------------------------------------------------------------ pure Tcl
# The instances of CELL expanded down to kit devices. Subcell instances
# (model = another cell) are expanded with names PREFIX_name and internal nets
# PREFIX_net. Returns a list of {name model params conns origcell orig hints}.
proc ::itslope::layout::cell_insts {cells name {prefix {}} {map {}}} {
    set c [dict get $cells $name]
    set out {}
    foreach i [dict get $c insts] {
        lassign $i n m p conns
        set nn [expr {$prefix eq {} ? $n : "${prefix}_$n"}]
        set cc {}
        foreach x $conns {
            if {[dict exists $map $x]} { lappend cc [dict get $map $x] } elseif {$prefix eq {}} {
                lappend cc $x } else { lappend cc ${prefix}_$x }
        }
        if {[dict exists $cells $m]} {
            set sub [dict create]
            foreach port [dict get $cells $m ports] x $cc { dict set sub $port $x }
            lappend out {*}[cell_insts $cells $m $nn $sub]
        } else {
            # hints (07_dummies.tcl), the group's instance names prefixed like the names
            set h [::itslope::schematic::hints $i]
            if {[dict exists $h group] && $prefix ne {}} {
                dict set h group [lmap g [dict get $h group] { set _ ${prefix}_$g }]
            }
            lappend out [list $nn $m $p $cc $name $n $h]
        }
    }
    return $out
}

# CELL flattened to kit devices, same ports as the schematic (a flat view of
# the data; LVS itself compares with xschem's netlist, see check_cell). The
# dummies are instances of the data (07_dummies.tcl). PLAN: unused, kept for
# callers of the old signature.
proc ::itslope::layout::ref_spice {cells name {plan {}}} {
    set out "* LVS reference of $name (itslope ref_spice: schematic cell flattened)\n"
    append out ".subckt $name [join [dict get $cells $name ports]]\n"
    foreach i [cell_insts $cells $name] {
        lassign $i n m p conns
        # netgen's sky130 setup drops the mult property: a MOS with mult=N
        # is written as N parallel lines (what mult means to ngspice)
        set k 1
        if {[string match *fet_01v8 $m] && [dict exists $p mult]} { set k [dict get $p mult]; dict set p mult 1 }
        # a MIM cap beyond the kit's 30 um side is drawn (and compared) as
        # k x k parallel pieces of W/k x L/k
        if {[string match *cap_mim_m3_1 $m]} {
            lassign [cap_split [dict get $p W] [dict get $p L]] kk w l
            set k [expr {$kk*$kk*[dict get $p MF]}]
            dict set p W $w; dict set p L $l; dict set p MF 1
        }
        set ps {}
        dict for {kk x} $p { lappend ps "$kk=$x" }
        for {set j 1} {$j <= $k} {incr j} {
            append out "X$n[expr {$k > 1 ? "__$j" : ""}] [join $conns] $m [join $ps]\n"
        }
    }
    append out ".ends $name\n"
    return $out
}

# Matched pairs of a cell: {inst1 inst2} per pair, from the sizing role texts
# ("CC with X"); in the mirror the cascode pair (3/4) is matched as well.
proc ::itslope::layout::cc_pairs {s cell} {
    variable sizing_key
    set pairs {}
    if {![dict exists $sizing_key $cell]} { return {} }
    set key [dict get $sizing_key $cell]
    if {![dict exists $s dev $key]} { return {} }
    dict for {inst d} [dict get $s dev $key] {
        if {[dict exists $d role] && [regexp {CC with (\w+)} [dict get $d role] -> other]} {
            lappend pairs [list $inst $other]
        }
    }
    if {$cell eq "itslope_mirror"} {
        foreach p {MN MP} { if {[dict exists $s dev mirror ${p}3]} { lappend pairs [list ${p}3 ${p}4] } }
    }
    return $pairs
}

# Devices the layout of CELL must contain, per model: the schematic's
# instances with MOS split into their fingers (mult x fingers(W)), each
# resistor unit, each MIM cap (MF), each pnp (m); the groups' dummies are
# instances of the data. PLAN: unused.
proc ::itslope::layout::expected_counts {cells cell plan} {
    set c [dict create]
    foreach i [cell_insts $cells $cell] {
        lassign $i n m p
        set m [string tolower $m]
        switch -glob -- $m {
            *fet_01v8 { dict incr c $m [expr {[dict get $p mult] * [fingers [dict get $p W]]}] }
            *cap_mim* { dict incr c $m [expr {[dict get $p MF] * [lindex [cap_split [dict get $p W] [dict get $p L]] 0]**2}] }
            *pnp* { dict incr c $m [dict get $p m] }
            default { dict incr c $m [expr {[dict exists $p mult] ? [dict get $p mult] : 1}] }
        }
    }
    return $c
}

# A MIM cap W x L split into k x k pieces no side above the kit's 30 um:
# returns {k w l} (w, l on the 0.005 um grid).
proc ::itslope::layout::cap_split {W L} {
    set k [expr {int(ceil(max($W,$L)/30.0 - 1e-9))}]
    if {$k < 1} { set k 1 }
    return [list $k [snapum [expr {double($W)/$k}]] [snapum [expr {double($L)/$k}]]]
}

# One-row common-centroid pattern of NA units A and NB units B: a palindrome
# of the halves, interleaved; odd leftovers sit in the middle (for two odd
# counts the centroids then differ by half a unit pitch).
proc ::itslope::layout::cc_pattern {na nb} {
    set ha [expr {$na/2}]; set hb [expr {$nb/2}]
    set half {}
    # spread the B units evenly among the A units of one half, starting outside
    set n [expr {$ha+$hb}]
    set ia 0; set ib 0
    for {set k 0} {$k < $n} {incr k} {
        # place A while A is ahead of its share, else B
        if {$ib >= $hb || ($ia < $ha && $ia*($hb+0.5) <= $ib*($ha+0.5))} { append half A; incr ia } else { append half B; incr ib }
    }
    set mid [string repeat A [expr {$na%2}]][string repeat B [expr {$nb%2}]]
    return $half$mid[string reverse $half]
}

# 2-D common-centroid grid of NA units A and NB units B in R rows of C units
# ("_" = filler dummy). Exact: positions are paired by point symmetry about the
# grid centre and each pair goes to one device, so both centroids sit on the
# centre in x and y. An odd count takes the centre cell (R, C odd); two odd
# counts: the smaller takes the centre, the larger a triple of cells around it
# whose offsets add to zero ((1,1) (-1,1) (0,-2)), the mirrored triple are
# fillers (R >= 3, C >= 5). The smaller device's pairs are spread among the
# larger's (inner pairs first); fillers take the outermost pairs. Returns the
# rows, or {} when no exact grid of R x C exists.
proc ::itslope::layout::cc_grid {na nb R C} {
    set N [expr {$R*$C}]
    set F [expr {$N - $na - $nb}]
    if {$F < 0 || $na < 1 || $nb < 1} { return {} }
    set centre [expr {$R % 2 == 1 && $C % 2 == 1}]
    # half of the positions (doubled offsets from the centre), inner first
    set half {}
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set dr [expr {2*$r-($R-1)}]; set dc [expr {2*$c-($C-1)}]
            if {$dr > 0 || ($dr == 0 && $dc > 0)} { lappend half [list $dr $dc [expr {$dr*$dr+$dc*$dc}]] }
        }
    }
    set half [lsort -integer -index 2 [lsort -integer -index 1 [lsort -integer -index 0 $half]]]
    set g [dict create]
    set a $na; set b $nb
    # big/small: the device with more units and the other
    if {$na >= $nb} { set big A; set small B } else { set big B; set small A }
    set oddA [expr {$na % 2}]; set oddB [expr {$nb % 2}]
    if {!$centre} {
        if {$oddA || $oddB} { return {} }
    } elseif {$oddA && $oddB} {
        if {$R < 3 || $C < 5 || $F < 3} { return {} }
        dict set g {0 0} $small
        foreach t {{2 2} {-2 2} {0 -4}} {
            lassign $t dr dc
            dict set g [list $dr $dc] $big
            dict set g [list [expr {-$dr}] [expr {-$dc}]] _
        }
        set half [lmap h $half { if {[dict exists $g [lrange $h 0 1]]} continue; set h }]
        if {$big eq "A"} { incr a -3; incr b -1 } else { incr a -1; incr b -3 }
    } elseif {$oddA} {
        dict set g {0 0} A; incr a -1
    } elseif {$oddB} {
        dict set g {0 0} B; incr b -1
    } else {
        dict set g {0 0} _
    }
    set pa [expr {$a/2}]; set pb [expr {$b/2}]
    if {$pa + $pb > [llength $half]} { return {} }
    # spread the smaller device's pairs among the larger's, inner pairs first
    if {$pa >= $pb} { set nbg $pa; set nsm $pb; set lbg A; set lsm B } else { set nbg $pb; set nsm $pa; set lbg B; set lsm A }
    set ib 0; set is 0; set k 0
    foreach h $half {
        lassign $h dr dc
        if {$ib + $is >= $nbg + $nsm} { set d _ } elseif {$is < $nsm && ($ib >= $nbg || ($is+0.5)*$nbg <= ($ib+0.5)*$nsm)} {
            set d $lsm; incr is } else { set d $lbg; incr ib }
        dict set g [list $dr $dc] $d
        dict set g [list [expr {-$dr}] [expr {-$dc}]] $d
    }
    set rows {}
    for {set r 0} {$r < $R} {incr r} {
        set row {}
        for {set c 0} {$c < $C} {incr c} { lappend row [dict get $g [list [expr {2*$r-($R-1)}] [expr {2*$c-($C-1)}]]] }
        lappend rows $row
    }
    return $rows
}

# Fingers for a device of total width W: the fewest nf with W/nf <= finger_max
# and W/nf on the 0.005 um grid.
proc ::itslope::layout::fingers {W} {
    variable finger_max
    set n200 [expr {round($W * 200.0)}]
    for {set nf 1} {$nf <= 64} {incr nf} {
        if {$n200 % $nf == 0 && double($W) / $nf <= $finger_max + 1e-9 && $n200 / $nf >= 84} { return $nf }
    }
    return 1
}

proc ::itslope::layout::_safe {s} { return [regsub -all {[^A-Za-z0-9_]} $s _] }

# Plan of CELL: dict cell, ports, dnw, blocks. A block is
#   {kind mos params MOS_GROUP_PARAMS insts {...}}
#   {kind res params RES_ARRAY_PARAMS nets {RA net RB net B net} insts {...}}
#   {kind cap params MIM_CAP_PARAMS insts {...}}
#   {kind pnp unit {..} insts ...}
proc ::itslope::layout::cell_plan {s cells cell} {
    variable dnw_cells
    set insts [cell_insts $cells $cell]
    set byname [dict create]
    foreach i $insts { dict set byname [lindex $i 0] $i }
    # matched pairs: the groups of the data's dummies (07_dummies.tcl); the
    # dummies themselves are drawn by their group's block
    set pairs {}
    set used {}
    # the cell's pairs, for the joint choice of their arrangements
    set ctx {}
    foreach i $insts {
        lassign $i n m p conns oc on h
        if {![dict exists $h role] || [dict get $h role] ne "dummy" || ![dict exists $h group]} continue
        lassign [dict get $h group] a b
        if {![dict exists $byname $a] || ![dict exists $byname $b]} continue
        lappend ctx [cc_key [lindex [dict get $byname $a] 1] [lindex [dict get $byname $a] 2] [lindex [dict get $byname $b] 2]]
    }
    foreach i $insts {
        lassign $i n m p conns oc on h
        if {![dict exists $h role] || [dict get $h role] ne "dummy"} continue
        lappend used $n
        if {![dict exists $h group]} { ::itslope::err LAYOUT 68 "$cell: dummy $n names no group" }
        lassign [dict get $h group] a b
        if {![dict exists $byname $a] || ![dict exists $byname $b]} {
            ::itslope::err LAYOUT 68 "$cell: dummy $n of group $a/$b: no such instances"
        }
        set pa [lindex [dict get $byname $a] 2]
        set pb [lindex [dict get $byname $b] 2]
        set nf [fingers [dict get $pa W]]
        set w [expr {round([dict get $pa W]*200.0/$nf)/200.0}]
        set md [cc_dummy_fingers $m $pa $pb $ctx]
        if {[dict get $p mult] != $md || abs([dict get $p W] - $w) > 1e-6 || [dict get $p L] != [dict get $pa L]} {
            ::itslope::err LAYOUT 69 "$cell: dummy $n (W=[dict get $p W] L=[dict get $p L] mult=[dict get $p mult]) is not what the layout draws for $a/$b (W=$w L=[dict get $pa L] mult=$md)"
        }
        lappend pairs [list $a $b]
    }
    set blocks {}
    set tag [_safe $cell]
    # matched pairs first
    foreach pr $pairs {
        lassign $pr a b
        lassign [dict get $byname $a] na ma pa ca
        lassign [dict get $byname $b] nb mb pb cb
        if {$ma ne $mb || [dict get $pa W] != [dict get $pb W] || [dict get $pa L] != [dict get $pb L]
            || [lindex $ca 3] ne [lindex $cb 3]} {
            ::itslope::err LAYOUT 60 "$cell: matched pair $a/$b differs in model, W, L or bulk"
        }
        set cl [cc_layout_of $ma $pa $pb $ctx]
        set blk [_mos_block $tag $ma $pa [list A $ca B $cb] [list A $na B $nb] \
            [join [join [dict get $cl rows]] {}] 1]
        dict set blk params pattern {}
        dict set blk params rows [dict get $cl rows]
        dict set blk params dnf [dict get $cl dnf]
        lappend blocks $blk
        lappend used $a $b
    }
    foreach i $insts {
        lassign $i n m p conns
        if {$n in $used} continue
        switch -glob -- $m {
            *fet_01v8 {
                set mult [dict get $p mult]
                lappend blocks [_mos_block $tag $m $p [list A $conns] [list A $n] [string repeat A $mult] 0]
            }
            *res_xhigh_po* {
                # series units NAME_1..NAME_n form one string
                if {![regexp {^(.*)_(\d+)$} $n -> base k]} { set base $n; set k 1 }
                if {$base in $used} continue
                set units [lsort -dictionary [lmap j $insts {
                    if {![regexp "^[string map {. \\.} $base]_\\d+\$" [lindex $j 0]] || ![string match *res_xhigh* [lindex $j 1]]} continue
                    lindex $j 0 }]]
                if {![llength $units]} { set units [list $n] }
                set first [dict get $byname [lindex $units 0]]
                set last [dict get $byname [lindex $units end]]
                set L [dict get $p L]
                foreach u $units { if {[dict get [lindex [dict get $byname $u] 2] L] != $L} {
                    ::itslope::err LAYOUT 61 "$cell: resistor string $base has units of different L" } }
                set ra [lindex $first 3 0]; set rb [lindex $last 3 1]; set sub [lindex $first 3 2]
                set name ${tag}__[_safe $base]
                lappend blocks [dict create kind res insts $units nets [dict create RA $ra RB $rb B $sub] \
                    params [dict create l $L n [llength $units] dummies 0 conn series pins {RA RB} bulk B name $name]]
                lappend used $base {*}$units
            }
            *cap_mim_m3_1 {
                lassign $conns top bot
                # MF parallel pieces (07_dummies.tcl splits caps beyond 30 um)
                lassign [cap_split [dict get $p W] [dict get $p L]] k w l
                set np [expr {$k*$k*[dict get $p MF]}]
                for {set j 1} {$j <= $np} {incr j} {
                    set nm ${tag}__[_safe $n][expr {$np > 1 ? "_$j" : ""}]
                    lappend blocks [dict create kind cap insts [list $n] nets [dict create C1 $top C0 $bot] \
                        params [dict create w $w l $l top C1 bot C0 name $nm]]
                }
            }
            *pnp_05v5* {
                lappend blocks [dict create kind pnp insts [list $n] model $m m [dict get $p m] conns $conns]
            }
            default { ::itslope::err LAYOUT 63 "$cell: instance $n of model $m has no layout generator" }
        }
    }
    # pnp: one array block for all pnps of the cell (unit first, then the x8 around it)
    set pn [lsearch -all -inline -index 0 $blocks pnp]
    set pnps {}
    set rest {}
    foreach b $blocks { if {[dict get $b kind] eq "pnp"} { lappend pnps $b } else { lappend rest $b } }
    if {[llength $pnps]} {
        lappend rest [dict create kind pnp insts [concat {*}[lmap b $pnps {dict get $b insts}]] \
            devs [lmap b $pnps {list [dict get $b model] [dict get $b m] [dict get $b conns]}] name ${tag}__pnp]
    }
    set plan [dict create cell $cell ports [dict get $cells $cell ports] dnw [expr {$cell in $dnw_cells}] blocks $rest]
    return [fold_plan $plan $insts]
}

# The common-centroid arrangement (cc_layout) of the matched pair of kit
# devices with params PA / PB (model MODEL), and the dummy fingers it draws
# (one dummy instance DUM_A_B of that mult in the data, 07_dummies.tcl).
# CTX: the cc_key of every matched pair of the cell (cc_cell_layouts chooses
# the large pairs together); empty: the pair alone.
proc ::itslope::layout::cc_key {model pa pb} {
    set type [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
    set W [dict get $pa W]
    set nf [fingers $W]
    set w [expr {round($W*200.0/$nf)/200.0}]
    return [list $type $w [dict get $pa L] $nf [dict get $pa mult] [dict get $pb mult]]
}
proc ::itslope::layout::cc_layout_of {model pa pb {ctx {}}} {
    set k [cc_key $model $pa $pb]
    if {$k ni $ctx} { lappend ctx $k }
    return [dict get [cc_cell_layouts $ctx] $k]
}
proc ::itslope::layout::cc_dummy_fingers {model pa pb {ctx {}}} {
    return [dict get [cc_layout_of $model $pa $pb $ctx] dummy_fingers]
}

proc ::itslope::layout::_mos_block {tag model p nets names pat cc} {
    set type [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
    set W [dict get $p W]; set L [dict get $p L]
    set nf [fingers $W]
    set w [expr {round($W*200.0/$nf)/200.0}]
    set bulk {}
    set nd [dict create]
    dict for {k c} $nets {
        lassign $c d g s b
        if {$bulk ne {} && $b ne $bulk} { ::itslope::err LAYOUT 64 "$tag: group $names has two bulk nets" }
        set bulk $b
        dict set nd $k [dict create d $d g $g s $s]
    }
    set devs [dict create]
    foreach u [split $pat {}] { if {$u ne "_"} { dict incr devs $u } }
    set name ${tag}__[join [lmap {k v} $names {_safe $v}] _]
    return [dict create kind mos insts [dict values $names] \
        params [dict create type $type w $w l $L nf $nf devices $devs pattern $pat dummies $cc guard 1 \
                    names $names nets $nd bulk $bulk name $name]]
}

# Pins of a mos block from its plan: list of {net x y} (um, cell coordinates)
# where met2 already lies; a met2 run from the left ends there.
proc ::itslope::layout::_mos_pins {p} {
    set p [mos_group_check $p]
    set plan [mos_group_plan $p]
    set bulk [dict get $p bulk]
    set ring [dict get $plan ring]; set rw [dict get $plan rw]
    set pins {}; set done {}
    foreach t [lsort -real -index 1 [dict get $plan tracks]] {
        lassign $t n y
        if {$n in $done} continue
        lappend done $n
        if {$n eq $bulk} { set x [expr {[lindex $ring 0] + $rw/2.0}] } else { set x [expr {[dict get $plan xl] + 0.15}] }
        lappend pins [list $n $x $y]
    }
    if {$bulk ni $done} {
        # no bulk track: a via on the ring's lower left corner (drawn by _draw_block)
        lappend pins [list $bulk [expr {[lindex $ring 0] + $rw/2.0}] [expr {[lindex $ring 1] + $rw/2.0}] corner]
    }
    return $pins
}

# --------------------------------------------------------------- Magic only
proc ::itslope::layout::_bbox_um {cell} {
    magic::load $cell
    magic::select top cell
    lassign [magic::box values] a b c d
    magic::select clear
    return [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]]
}
# Magic draws a via as the cut plus its minimum enclosure.
proc ::itslope::layout::_via2 {x y} {
    paint_rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc ::itslope::layout::_via3 {x y} {
    paint_rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Draw one block as its own flat cell; returns {cell pins} with pins {net x y}
# in the block cell's coordinates (met2 under each pin point).
proc ::itslope::layout::_draw_block {b dir} {
    switch -- [dict get $b kind] {
        mos {
            set p [dict get $b params]
            set c [mos_group $p]
            set pins {}
            foreach pn [_mos_pins $p] {
                lassign $pn n x y how
                if {$how eq "corner"} {
                    set x [snapum $x]; set y [snapum $y]
                    _via1 $x $y
                    paint_rect metal2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
                }
                lappend pins [list $n $x $y]
            }
            magic::select clear
            magic::save [file join $dir $c]
            return [list $c $pins]
        }
        res {
            set p [dict get $b params]
            set c [res_array $p $dir]
            set g [read_mag [file join $dir $c.mag]]
            set nets [dict get $b nets]
            magic::load $c
            set pins {}
            set pads {}
            foreach lb [dict get $g _labels] {
                lassign $lb text ly a bb cc d
                dict set pads $text [list $a $bb $cc $d]
            }
            # the unit pads (xpolycontact) the labels sit on
            set xp [dict get $g xpolycontact]
            foreach k {RA RB} {
                lassign [dict get $pads $k] a bb cc d
                set x [expr {($a+$cc)/2.0}]
                set pad {}
                foreach r $xp { lassign $r p1 p2 p3 p4; if {$p1 <= $x && $p3 >= $x && $p2 <= $bb+0.01 && $p4 >= $d-0.01} { set pad $r } }
                lassign $pad p1 p2 p3 p4
                # RA low on its pad, RB high on its pad (both may be bottom pads)
                set y [expr {$k eq "RA" ? $p2 + 0.4 : $p4 - 0.4}]
                set x [snapum $x]; set y [snapum $y]
                _via1 $x $y
                paint_rect metal1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
                paint_rect metal2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
                lappend pins [list [dict get $nets $k] $x $y]
            }
            # substrate ring: left side, middle
            set ring [lindex [lsort -real -index 0 [dict get $g psubdiffcont]] 0]
            lassign $ring a bb cc d
            set x [snapum [expr {($a+$cc)/2.0}]]; set y [snapum [expr {($bb+$d)/2.0}]]
            _via1 $x $y
            paint_rect metal1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
            paint_rect metal2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
            lappend pins [list [dict get $nets B] $x $y]
            magic::select clear
            magic::save [file join $dir $c]
            return [list $c $pins]
        }
        cap {
            set p [dict get $b params]
            set c [mim_cap $p $dir]
            set g [read_mag [file join $dir $c.mag]]
            set nets [dict get $b nets]
            magic::load $c
            set top {}; set ba 0
            foreach r [dict get $g mimcapcontact] { lassign $r a bb cc d; if {($cc-$a)*($d-$bb) > $ba} { set ba [expr {($cc-$a)*($d-$bb)}]; set top $r } }
            lassign [_bbox [dict get $g metal3]] A B C D
            lassign $top a bb cc d
            # top plate: met4 strap up past the bottom plate, via3/via2 to a met2 pad
            set x [snapum [expr {$a + 1.0}]]
            set yp [snapum [expr {$D + 1.8}]]
            paint_rect metal4 [expr {$x-0.5}] [expr {$d-1.0}] [expr {$x+0.5}] [expr {$yp+0.4}]
            paint_rect metal3 [expr {$x-0.4}] [expr {$yp-0.4}] [expr {$x+0.4}] [expr {$yp+0.4}]
            _via3 $x $yp; _via2 $x $yp
            paint_rect metal2 [expr {$x-0.2}] [expr {$yp-0.2}] [expr {$x+0.2}] [expr {$yp+0.2}]
            set pins [list [list [dict get $nets C1] $x $yp]]
            # bottom plate: met3 tab out of its left edge, via2 on the tab
            set y [snapum [expr {($B+$D)/2.0}]]
            paint_rect metal3 [expr {$A-1.4}] [expr {$y-0.4}] [expr {$A+0.1}] [expr {$y+0.4}]
            set x [snapum [expr {$A - 1.0}]]
            _via2 $x $y
            paint_rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
            lappend pins [list [dict get $nets C0] $x $y]
            magic::select clear
            magic::save [file join $dir $c]
            return [list $c $pins]
        }
        pnp { return [_draw_pnp $b $dir] }
    }
}

# Build the whole cell described by PLAN in DIR; returns the flat cell name.
# Blocks are stacked bottom to top, left edges aligned at x=0; every block pin
# runs on met2 to the left into the vertical met3 lane of its net; ports are
# labelled on their lanes. dnw cells are wrapped in deep n-well (n-well ring
# and taps on VDDA, joined to the VDDA lane). Magic only.
proc ::itslope::layout::build_cell {plan dir} {
    set cell [dict get $plan cell]
    set placed {}
    foreach b [dict get $plan blocks] {
        lassign [_draw_block $b $dir] c pins
        lappend placed [list $c $pins [_bbox_um $c]]
    }
    # floorplan: blocks in columns, the column height giving the smallest box
    set fb {}
    foreach pl $placed blk [dict get $plan blocks] {
        lassign $pl c pins bb
        lassign $bb a b cc d
        lappend fb [list [expr {$cc-$a}] [expr {$d-$b}] [lmap pn $pins {
            lassign $pn n px py; list $n [expr {$px-$a}] [expr {$py-$b}] }] \
            [expr {[dict get $blk kind] eq "cap" ? "m4" : ""}]]
    }
    set ports [dict get $plan ports]
    # the floorplan's input, kept beside the build for inspection
    set fh [open [file join $dir $cell.blocks.tcl] w]
    puts $fh [list set blocks $fb]; puts $fh [list set ports $ports]; puts $fh [list set margin [expr {[dict get $plan dnw] ? 4.0 : 0.0}]]
    close $fh
    set fp [floorplan_best $fb $ports [expr {[dict get $plan dnw] ? 4.0 : 0.0}]]
    set hier ${cell}__hier
    new_cell $hier
    set k 0
    foreach pl $placed {
        lassign $pl c pins bb
        lassign $bb a b cc d
        lassign [dict get $fp pos $k] bx by
        set ox [snapum [expr {$bx - $a}]]; set oy [snapum [expr {$by - $b}]]
        magic::box [iu $ox]i [iu $oy]i [iu $ox]i [iu $oy]i
        magic::getcell $c child 0 0
        set ci 0
        foreach col [dict get $fp cols] { if {$k in $col} break; incr ci }
        # pins run on met2 to the left into their lane of this column
        foreach pn $pins {
            lassign $pn n px py
            if {![dict exists $fp lanes $ci $n]} continue
            set x [dict get $fp lanes $ci $n]
            set px [expr {$px+$ox}]; set py [expr {$py+$oy}]
            paint_rect metal2 [expr {$x-0.2}] [expr {$py-0.15}] [expr {$px+0.15}] [expr {$py+0.15}]
            _via2 $x $py
        }
        incr k
    }
    set ystrap -1.2
    set laney [dict get $fp laney]
    if {[dict get $plan dnw]} {
        # the VDDA strap to the n-well ring joins the first VDDA lane
        set l0 [lindex [dict get $laney VDDA] 0]
        lassign $l0 c0 x0 lo hi
        dict set laney VDDA [lreplace [dict get $laney VDDA] 0 0 [list $c0 $x0 [expr {min($lo,$ystrap)}] $hi]]
    }
    dict for {n ls} $laney {
        foreach l $ls {
            lassign $l c x lo hi
            paint_rect metal3 [expr {$x-0.2}] [expr {$lo-0.3}] [expr {$x+0.2}] [expr {$hi+0.3}]
        }
    }
    # tracks join the lanes of one net in several columns: met4 over the
    # blocks (via3 on the lanes) or met2 under the cell (via2)
    dict for {n tr} [dict get $fp tracks] {
        lassign $tr layer ty
        set xs [lmap l [dict get $laney $n] {lindex $l 1}]
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        if {$layer eq "metal4"} {
            paint_rect metal4 [expr {$x1-0.25}] [expr {$ty-0.2}] [expr {$x2+0.25}] [expr {$ty+0.2}]
            foreach x $xs { _via3 $x $ty }
        } else {
            paint_rect metal2 [expr {$x1-0.2}] [expr {$ty-0.15}] [expr {$x2+0.2}] [expr {$ty+0.15}]
            foreach x $xs { _via2 $x $ty }
        }
    }
    magic::select clear
    magic::save [file join $dir $hier]
    # flatten without the blocks' labels, then label the ports on the lanes
    set core [expr {[dict get $plan dnw] ? "${cell}__core" : $cell}]
    catch {magic::cellname delete $core}
    magic::flatten -nolabels $core
    magic::load $core
    catch {magic::snap internal}
    foreach n $ports {
        # on its lane in the first column that has one
        lassign [lindex [lsort -integer -index 0 [dict get $laney $n]] 0] c x lo hi
        port_label $n metal3 [expr {$x-0.2}] [expr {$lo-0.3}] [expr {$x+0.2}] [expr {$lo+0.1}]
    }
    magic::select clear
    magic::save [file join $dir $core]
    if {[dict get $plan dnw]} {
        lassign [_bbox_um $core] bx1 by1 bx2 by2
        dnwell_wrap $core [dict create net VDDA name $cell gap 1.5]
        magic::load $cell
        catch {magic::snap internal}
        # ring centre line on the left (dnwell_wrap: gap 1.5, band 2.0, ring 0.34 in its middle)
        set rx [expr {$bx1 - 1.5 - 1.0}]
        set x [lindex [dict get $laney VDDA] 0 1]
        paint_rect metal2 [expr {$rx-0.2}] [expr {$ystrap-0.15}] [expr {$x+0.2}] [expr {$ystrap+0.15}]
        _via2 $x $ystrap
        _via1 $rx $ystrap
        magic::select clear
        magic::save [file join $dir $cell]
    }
    # reload from the file (extraction of an in-memory flattened copy loses
    # the resistors)
    magic::load __itslope_scratch -silent
    foreach c [list $cell $core $hier] { catch {magic::cellname delete $c} }
    magic::load [file join $dir $cell]
    return $cell
}

# Draw the pnp array from the kit's fixed pnp_05v5_W3p40L3p40 (gencell array,
# pitch 6.44 um, flattened). A unit device with an x8 one becomes a 3x3 array
# with the unit in the centre (common centroid); other sets fill one row.
# Per row: emitters on met2 lines (one per emitter net, via1 on each emitter
# met1), bases on a met1 strap over mcons on the base li ring with a met2
# line, and a collector tap (mcon/met1/via1) on the left substrate ring.
proc ::itslope::layout::_draw_pnp {b dir} {
    set devs [dict get $b devs]
    set cell [dict get $b name]
    # one entry per physical device: {C B E}
    set ms [lmap d $devs {lindex $d 1}]
    if {[llength $devs] == 2 && [lsort -integer $ms] eq {1 8}} {
        set unit [lindex $devs [lsearch -exact $ms 1]]; set big [lindex $devs [lsearch -exact $ms 8]]
        set nx 3; set ny 3
        set grid {}
        for {set k 0} {$k < 9} {incr k} { lappend grid [expr {$k == 4 ? [lindex $unit 2] : [lindex $big 2]}] }
    } else {
        set grid {}
        foreach d $devs { for {set j 0} {$j < [lindex $d 1]} {incr j} { lappend grid [lindex $d 2] } }
        set nx [llength $grid]; set ny 1
    }
    set model [lindex $devs 0 0]
    if {$model ne "sky130_fd_pr__pnp_05v5_W3p40L3p40"} { ::itslope::err LAYOUT 66 "pnp model $model has no array generator" }
    set tmp ${cell}__h
    new_cell $tmp
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q0 nx $nx ny $ny
    magic::select top cell
    catch {magic::cellname delete $cell}
    magic::flatten -nolabels $cell
    magic::load $cell
    catch {magic::snap internal}
    catch {magic::cellname delete $tmp}
    set P 6.44
    set pins {}
    set xr [expr {($nx-1)*$P + 6.2}]
    for {set j 0} {$j < $ny} {incr j} {
        set y0 [expr {$j*$P}]
        set row [lrange $grid [expr {$j*$nx}] [expr {$j*$nx+$nx-1}]]
        set enets [lsort -unique [lmap c $row {lindex $c 2}]]
        set bnets [lsort -unique [lmap c $row {lindex $c 1}]]
        set cnets [lsort -unique [lmap c $row {lindex $c 0}]]
        if {[llength $bnets] > 1 || [llength $cnets] > 1 || [llength $enets] > 4} {
            ::itslope::err LAYOUT 67 "pnp array: row $j mixes base or collector nets, or has more than 4 emitter nets"
        }
        # emitter lines
        set k 0
        foreach en $enets {
            set y [expr {$y0 + 2.3 + $k*0.75}]
            paint_rect metal2 0.2 [expr {$y-0.15}] $xr [expr {$y+0.15}]
            set i 0
            foreach c $row {
                if {[lindex $c 2] eq $en} { _via1 [expr {$i*$P + 3.35}] $y }
                incr i
            }
            lappend pins [list $en 0.35 $y]
            incr k
        }
        # base strap per device, one met2 line
        set yb [expr {$y0 + 5.575}]
        for {set i 0} {$i < $nx} {incr i} {
            set x0 [expr {$i*$P}]
            paint_rect metal1 [expr {$x0+1.5}] [expr {$yb-0.145}] [expr {$x0+5.46}] [expr {$yb+0.145}]
            for {set q 0} {$q < 9} {incr q} {
                set cx [expr {$x0 + 1.685 + $q*0.45}]
                paint_rect viali [expr {$cx-0.085}] [expr {$yb-0.085}] [expr {$cx+0.085}] [expr {$yb+0.085}]
            }
            _via1 [expr {$x0 + 3.35}] $yb
        }
        paint_rect metal2 0.2 [expr {$yb-0.15}] $xr [expr {$yb+0.15}]
        lappend pins [list [lindex $bnets 0] 0.35 $yb]
        # collector (substrate ring) tap on the left band
        set yc [expr {$y0 + 1.2}]
        set cx 0.375
        paint_rect viali [expr {$cx-0.085}] [expr {$yc-0.085}] [expr {$cx+0.085}] [expr {$yc+0.085}]
        paint_rect metal1 [expr {$cx-0.15}] [expr {$yc-0.25}] [expr {$cx+0.15}] [expr {$yc+0.25}]
        _via1 $cx $yc
        paint_rect metal2 [expr {$cx-0.2}] [expr {$yc-0.15}] [expr {$cx+0.2}] [expr {$yc+0.15}]
        lappend pins [list [lindex $cnets 0] $cx $yc]
    }
    magic::select clear
    magic::save [file join $dir $cell]
    return [list $cell $pins]
}

# Inside Magic: build the cell of PLAN in DIR, extract it flat (before any
# DRC), run drc(full), the isolation check for dnw cells; returns a dict
# {cell spice drc why iso area_um2}.
proc ::itslope::layout::cell_in_magic {plan dir} {
    set cell [build_cell $plan $dir]
    set ext [file join $dir ext]
    set sp [extract $cell $ext]
    lassign [_bbox_um $cell] a b c d
    set res [dict create cell $cell spice $sp area_um2 [format %.1f [expr {($c-$a)*($d-$b)}]]]
    dict set res drc [drc_count $cell]
    dict set res why [drc_why $cell]
    set boxes {}
    foreach {w bx} [magic::drc listall why] { lappend boxes [list $w [lmap v [lindex $bx 0] {expr {$v/200.0}}]] }
    dict set res whybox $boxes
    if {[dict get $plan dnw]} {
        dict set res iso [check_isolation $cell [file join $dir iso]]
    }
    return $res
}

# Write and run one batch Magic session for PLAN; returns the cell_in_magic dict.
proc ::itslope::layout::run_cell_magic {plan dir} {
    variable tcldir
    file mkdir $dir
    set cell [dict get $plan cell]
    set f [open [file join $dir $cell.plan] w]; puts $f $plan; close $f
    set s [file join $dir $cell.magic.tcl]
    set f [open $s w]
    puts $f [magic_preamble]
    puts $f "set _f \[open [list [file join $dir $cell.plan]]\]; set _p \[read \$_f\]; close \$_f"
    puts $f "if {\[catch {set _r \[::itslope::layout::cell_in_magic \$_p [list $dir]\]} _e\]} { puts \"ITSLOPE-FAIL \$_e\"; puts \$::errorInfo } else {"
    puts $f "  set _f \[open [list [file join $dir $cell.result]] w\]; puts \$_f \$_r; close \$_f }"
    puts $f "quit -noprompt"
    close $f
    file delete [file join $dir $cell.result]
    run_magic $s
    set f [open [file join $dir $cell.result]]; set r [read $f]; close $f
    return $r
}

# LVS and device counts of one built cell against xschem's netlist of it
# (SCHNET: the CELL.spice `itslope schematic` writes, dummies included).
# Returns the per-cell result dict.
proc ::itslope::layout::check_cell {cells cell plan mres dir {schnet {}}} {
    if {$schnet eq {}} { set schnet [sch_netlist $cells $cell [file join $dir xschem]] }
    set ref $schnet
    set lay [dict get $mres spice]
    set l [lvs $lay $ref $cell [file join $dir $cell.lvs.txt]]
    set a [device_counts $lay $cell]
    set b [expected_counts $cells $cell $plan]
    set na 0; set nb 0
    dict for {k v} $a { incr na $v }
    dict for {k v} $b { incr nb $v }
    set r [dict create drc [dict get $mres drc] lvs_match [dict get $l match] \
               property_errors [dict get $l property_errors] pins_ok [dict get $l pins_ok] \
               devices_lay $na devices_sch $nb area_um2 [dict get $mres area_um2]]
    dict set r counts_lay [lsort -stride 2 $a]
    dict set r counts_sch [lsort -stride 2 $b]
    if {[dict exists $mres iso]} { dict set r iso [dict get $mres iso] }
    dict set r why [dict get $mres why]
    dict set r report [dict get $l report]
    dict set r schnet $schnet
    return $r
}

# xschem's netlist of CELL: the cells' .sch/.sym written into XDIR (once per
# XDIR and data), CELL netlisted by xschem in batch and cross-checked against
# the data. Returns the path of XDIR/CELL.spice.
proc ::itslope::layout::sch_netlist {cells cell xdir} {
    variable sch_written
    set key [list $xdir $cells]
    if {![info exists sch_written] || $sch_written ne $key || ![file exists [file join $xdir $cell.sch]]} {
        ::itslope::schematic::write $cells $xdir
        set sch_written $key
    }
    set nl [::itslope::schematic::netlist $cell $xdir]
    if {[dict exists $cells $cell external]} {
        set syn [::itslope::schematic::ctrl_synth_result $cell [file join $xdir digital]]
        ::itslope::schematic::ctrl_crosscheck $cell $nl [dict get $syn spice]
    } else {
        ::itslope::schematic::crosscheck $cells $cell $nl $xdir
    }
    return $nl
}

# The LVS reference of any cell, the top included: xschem's netlist of it
# (sch_netlist), wrapped with an .include of the kit's sky130_fd_sc_hd.spice
# when the control block's standard cells are in it (they are matched as
# cells). Returns the file netgen reads. (Measured: housekeep8's signed-off
# top layout against it: unique match, no property errors, pins matched, 24
# standard cell classes matched, no black box.)
proc ::itslope::layout::sch_lvs_netlist {cells cell xdir} {
    set nl [sch_netlist $cells $cell $xdir]
    set f [open $nl]; set t [read $f]; close $f
    if {![regexp -line {sky130_fd_sc_hd__\w+\s*$} $t]} { return $nl }
    set w [file join $xdir $cell.lvs.spice]
    set f [open $w w]
    puts $f "* LVS reference of $cell: xschem's netlist with the kit's standard cells (itslope sch_lvs_netlist)"
    puts $f ".include [::itslope::digital::cell_lib_spice]"
    puts $f ".include [file normalize $nl]"
    close $f
    return $w
}

# True for a cell this room lays out by default: made of sky130_fd_pr devices
# only (after flattening its subcells), and not the top assembly.
proc ::itslope::layout::analog_cell {cells cell} {
    if {$cell eq "itslope_top"} { return 0 }
    set insts [cell_insts $cells $cell]
    if {![llength $insts]} { return 0 }
    foreach i $insts { if {![string match sky130_fd_pr__* [lindex $i 1]]} { return 0 } }
    return 1
}

# Lay out every analog cell of the variant VD (a variant dict) in OUTDIR
# (default [pwd]/build/NAME/layout). ONLY, if given, is the list of cells to
# lay out (any cell, the top assembly included); by default every analog_cell.
# Returns dict cell -> {drc N lvs_match 0/1 property_errors N pins_ok 0/1
# devices_lay N devices_sch N area_um2 A secs S ...}.
proc ::itslope::layout::run {vd {outdir {}} {only {}}} {
    set name [dict get $vd name]
    if {$outdir eq {}} { set outdir [file join [pwd] build $name layout] }
    file mkdir $outdir
    set s [::itslope::sizing::run $vd]
    set cells [::itslope::schematic::cells $s]
    set res [dict create]
    set xdir [file join $outdir xschem]
    foreach cell [dict keys $cells] {
        if {$only ne {} && $cell ni $only} continue
        if {$only eq {} && ![analog_cell $cells $cell]} continue
        set t0 [clock milliseconds]
        set plan [cell_plan $s $cells $cell]
        set dir [file join $outdir $cell]
        file delete -force $dir
        if {[catch {
            set m [run_cell_magic $plan $dir]
            set r [check_cell $cells $cell $plan $m $dir [sch_netlist $cells $cell $xdir]]
        } e]} {
            set r [dict create drc -1 lvs_match 0 property_errors -1 pins_ok 0 devices_lay 0 \
                       devices_sch 0 area_um2 0 error $e]
        }
        dict set r secs [expr {([clock milliseconds]-$t0)/1000.0}]
        dict set res $cell $r
    }
    return $res
}
