# layout/mos.tcl -- itslope layout room: matched MOS groups.
# Owns: mos_group (common-centroid rows of nfet/pfet units with dummies,
# strapped gates/sources, met2 track routing and a tap guard ring), its cell
# name, its reference SPICE netlist and the placement record used for centroids.

namespace eval ::itslope::layout {
    variable placed [dict create]   ;# cell -> list of {device unit x1 y1 x2 y2} gate boxes
}

proc ::itslope::layout::mos_group_defaults {} {
    return [dict create type nfet w 1 l 0.5 nf 1 devices {A 2 B 2} pattern {} rows {} \
                dummies 1 dnf {} guard 1 names {} nets {} bulk B name {} gap 0.5]
}

# Normalised params: rows filled from pattern, nets completed, names completed.
proc ::itslope::layout::mos_group_check {params} {
    set p [merge_params mos_group [mos_group_defaults] $params]
    set what mos_group
    if {[dict get $p type] ni {nfet pfet}} { ::itslope::err LAYOUT 20 "$what: type=[dict get $p type], must be nfet or pfet" }
    check_num $what w [dict get $p w] 0.42 100
    check_num $what l [dict get $p l] 0.15 20
    check_num $what nf [dict get $p nf] 1 32
    check_num $what dummies [dict get $p dummies] 0 4
    check_num $what gap [dict get $p gap] 0.1 10
    foreach k {w l} { if {abs([snapum [dict get $p $k]] - [dict get $p $k]) > 1e-9} {
        ::itslope::err LAYOUT 21 "$what: $k=[dict get $p $k] not on the 0.005 um grid" } }
    set rows [dict get $p rows]
    if {$rows eq {}} {
        set pat [dict get $p pattern]
        if {$pat eq {}} { ::itslope::err LAYOUT 22 "$what: give pattern (e.g. ABBA) or rows" }
        set rows [list [split $pat {}]]
    }
    dict set p rows $rows
    # edge dummies: dnf fingers each (default nf); '_' inside a row is a filler
    # dummy of nf fingers (a 2-D common-centroid grid may need holes)
    if {[dict get $p dnf] eq {}} { dict set p dnf [dict get $p nf] }
    check_num $what dnf [dict get $p dnf] 1 [dict get $p nf]
    # unit counts must equal the declared devices
    set cnt [dict create]
    foreach r $rows { foreach u $r { if {$u ne "_"} { dict incr cnt $u } } }
    dict for {d n} [dict get $p devices] {
        set have [expr {[dict exists $cnt $d] ? [dict get $cnt $d] : 0}]
        if {$have != $n} { ::itslope::err LAYOUT 23 "$what: device $d placed $have times, declared $n" }
    }
    dict for {d n} $cnt { if {![dict exists [dict get $p devices] $d]} {
        ::itslope::err LAYOUT 24 "$what: unit '$d' in the rows is not a declared device" } }
    set nets [dict get $p nets]
    foreach d [dict keys [dict get $p devices]] {
        set def [dict create d D$d g G$d s S]
        if {[dict exists $nets $d]} { set def [dict merge $def [dict get $nets $d]] }
        dict set nets $d $def
        if {![dict exists [dict get $p names] $d]} { dict set p names $d M$d }
    }
    dict set p nets $nets
    if {[dict get $p name] eq {}} { dict set p name [mos_group_name $p] }
    return $p
}

proc ::itslope::layout::mos_group_name {p} {
    set t [expr {[dict get $p type] eq "nfet" ? "nmos" : "pmos"}]
    set dev {}
    dict for {d n} [dict get $p devices] { append dev $d$n }
    set pat [join [lmap r [dict get $p rows] {string map {_ x} [join $r {}]}] _]
    set gtag [expr {[dict get $p gap] == 0.5 ? "" : "_gap[nametok [dict get $p gap]]"}]
    set dtag [expr {[dict get $p dnf] == [dict get $p nf] ? "" : "_dn[dict get $p dnf]"}]
    return "itslope_${t}_cc_w[nametok [dict get $p w]]_l[nametok [dict get $p l]]_nf[dict get $p nf]_${dev}_${pat}_d[dict get $p dummies]${dtag}_g[dict get $p guard]$gtag"
}

# Pure geometry plan (no Magic): returns dict with units, tracks, lanes, ring.
# All lengths in um.
proc ::itslope::layout::mos_group_plan {p} {
    set W [dict get $p w]; set L [dict get $p l]; set nf [dict get $p nf]
    set cw 0.29                              ;# contact column diffusion width
    set uw [snapum [expr {($nf+1)*$cw + $nf*$L}]]
    set dnf [dict get $p dnf]
    set uwd [snapum [expr {($dnf+1)*$cw + $dnf*$L}]]
    set gap [dict get $p gap]
    set pitch [expr {$uw + $gap}]
    set bulk [dict get $p bulk]
    set nd [dict get $p dummies]
    set units {}; set tracks {}; set y 0.0; set taps {}
    set rowsfull {}
    foreach r [dict get $p rows] {
        set full [concat [lrepeat $nd _] $r [lrepeat $nd _]]
        lappend rowsfull $full
    }
    set ncols [llength [lindex $rowsfull 0]]
    foreach full $rowsfull { if {[llength $full] != $ncols} {
        ::itslope::err LAYOUT 25 "mos_group: rows differ in length ([llength $full] vs $ncols)" } }
    # column x positions: the nd edge columns on each side hold dnf-finger dummies
    set xs {}; set cnf {}; set cuw {}; set x 0.0
    for {set i 0} {$i < $ncols} {incr i} {
        set edge [expr {$i < $nd || $i >= $ncols - $nd}]
        lappend xs $x; lappend cnf [expr {$edge ? $dnf : $nf}]; lappend cuw [expr {$edge ? $uwd : $uw}]
        set x [expr {$x + [lindex $cuw end] + $gap}]
    }
    # nets used per row; every row gets the height of the row with the most
    # tracks, so the rows sit on one pitch (a 2-D common centroid stays exact)
    set rb {}; set ra {}; set nbm 0; set nam 0
    foreach full $rowsfull {
        set below {}; set above {}
        foreach u $full {
            if {$u eq "_"} { lappend below $bulk; lappend above $bulk; continue }
            set n [dict get $p nets $u]
            lappend below [dict get $n s] [dict get $n d]; lappend above [dict get $n g]
        }
        lappend rb [lsort -unique $below]; lappend ra [lsort -unique $above]
        set nbm [expr {max($nbm, [llength [lindex $rb end]])}]
        set nam [expr {max($nam, [llength [lindex $ra end]])}]
    }
    set ri 0
    foreach full $rowsfull below $rb above $ra {
        set nb $nbm; set na $nam
        set yd [expr {$y + $nb*0.6 + 0.4}]
        set k 0
        foreach n $below { lappend tracks [list $n [expr {$y + 0.3 + $k*0.6}] $ri below]; incr k }
        set ycont [expr {$yd + $W + 0.375}]
        set ya0 [expr {$yd + $W + 1.25}]
        set k 0
        foreach n $above { lappend tracks [list $n [expr {$ya0 + $k*0.6}] $ri above]; incr k }
        set i 0
        foreach u $full {
            set x0 [lindex $xs $i]
            if {$u eq "_"} { set nn [dict create d $bulk g $bulk s $bulk] } else { set nn [dict get $p nets $u] }
            lappend units [dict create dev $u row $ri col $i x0 $x0 yd $yd ycont $ycont nets $nn \
                nf [lindex $cnf $i] uw [lindex $cuw $i]]
            incr i
        }
        set y [expr {$ya0 + ($na-1)*0.6 + 0.45}]
        incr ri
        # between rows a tap strip (diffusion, contacts, li) joined to the guard
        # ring at both ends: no diffusion of a tall grid is beyond the latch-up
        # distance (LU.2, 15 um) of a tap
        if {$ri < [llength $rowsfull] && [dict get $p guard]} {
            lappend taps [list [expr {$y + 0.2}] [expr {$y + 0.54}]]
            set y [expr {$y + 0.75}]
        }
    }
    set X [expr {$x - $gap}]
    # nets needing lanes: more than one track, not the bulk
    set tc [dict create]
    foreach t $tracks { dict incr tc [lindex $t 0] }
    set lanes {}
    dict for {n c} $tc { if {$c > 1 && $n ne $bulk} { lappend lanes $n } }
    set K [llength $lanes]
    set xl [expr {$K ? -0.6 - ($K-1)*0.6 - 0.2 : -0.2}]
    set xr [expr {$X - $xl}]
    # ring just outside the content
    set m 0.6; set rw 0.34
    set ring [list [expr {$xl - $m - $rw}] [expr {-$m - $rw}] [expr {$xr + $m + $rw}] [expr {$y + $m + $rw}]]
    return [dict create units $units tracks $tracks lanes $lanes X $X xl $xl xr $xr H $y taps $taps \
                uw $uw pitch $pitch ring $ring rw $rw W $W L $L nf $nf]
}

# Draw a MOS unit with nf fingers at x0 (diffusion bottom yd). Returns gate boxes.
proc ::itslope::layout::_draw_unit {type u W L nf} {
    set x0 [dict get $u x0]; set yd [dict get $u yd]; set yc [dict get $u ycont]
    set cw 0.29
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set uw [expr {($nf+1)*$cw + $nf*$L}]
    paint_rect $diff $x0 $yd [expr {$x0+$uw}] [expr {$yd+$W}]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x0 + $j*($cw+$L) + $cw/2.0}]
        lappend cols $cx
        paint_rect $dc [expr {$cx-0.085}] [expr {$yd+0.06}] [expr {$cx+0.085}] [expr {$yd+$W-0.06}]
        paint_rect locali [expr {$cx-0.085}] [expr {$yd-0.02}] [expr {$cx+0.085}] [expr {$yd+$W+0.02}]
        paint_rect viali [expr {$cx-0.085}] [expr {$yd+0.06}] [expr {$cx+0.085}] [expr {$yd+$W-0.06}]
        paint_rect metal1 [expr {$cx-0.115}] $yd [expr {$cx+0.115}] [expr {$yd+$W}]
    }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x0 + $cw + $j*($cw+$L)}]
        paint_rect poly $gx [expr {$yd-0.13}] [expr {$gx+$L}] [expr {$yd+$W+0.3}]
        lappend gates [list $gx $yd [expr {$gx+$L}] [expr {$yd+$W}]]
    }
    # gate strap and contact at the unit centre
    set cx [expr {$x0 + $uw/2.0}]
    set sx1 [expr {min($x0+$cw, $cx-0.2)}]; set sx2 [expr {max($x0+$uw-$cw, $cx+0.2)}]
    paint_rect poly $sx1 [expr {$yd+$W+0.2}] $sx2 [expr {$yd+$W+0.55}]
    paint_rect polycont [expr {$cx-0.085}] [expr {$yc-0.085}] [expr {$cx+0.085}] [expr {$yc+0.085}]
    paint_rect locali [expr {$cx-0.165}] [expr {$yc-0.085}] [expr {$cx+0.165}] [expr {$yc+0.085}]
    paint_rect viali [expr {$cx-0.085}] [expr {$yc-0.085}] [expr {$cx+0.085}] [expr {$yc+0.085}]
    paint_rect metal1 [expr {$cx-0.145}] [expr {$yc-0.145}] [expr {$cx+0.145}] [expr {$yc+0.145}]
    return [list $cols $cx $gates]
}

proc ::itslope::layout::_via1 {x y} {
    paint_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# Vertical met1 stub (0.26 wide) from y1 to y2 at x.
proc ::itslope::layout::_vstub {x y1 y2} {
    paint_rect metal1 [expr {$x-0.13}] [expr {min($y1,$y2)-0.16}] [expr {$x+0.13}] [expr {max($y1,$y2)+0.16}]
}

# Draw the group into a new flat cell; returns the cell name. Magic only.
proc ::itslope::layout::mos_group {params} {
    variable placed
    set p [mos_group_check $params]
    set cell [dict get $p name]
    set plan [mos_group_plan $p]
    new_cell $cell
    set W [dict get $p w]; set L [dict get $p l]; set nf [dict get $p nf]
    set type [dict get $p type]; set bulk [dict get $p bulk]
    set tracks [dict get $plan tracks]
    set xl [dict get $plan xl]; set xr [dict get $plan xr]
    set rec {}
    foreach u [dict get $plan units] {
        lassign [_draw_unit $type $u $W $L [dict get $u nf]] cols cx gates
        set nets [dict get $u nets]; set ri [dict get $u row]
        foreach g $gates { lappend rec [concat [list [dict get $u dev] [dict get $u col] $ri] $g] }
        # source/drain columns down to their below tracks
        set j 0
        foreach c $cols {
            set n [dict get $nets [expr {$j % 2 ? "d" : "s"}]]
            set ty [_track_y $tracks $n $ri below]
            _vstub $c $ty [expr {[dict get $u yd] + $W/2.0}]
            _via1 $c $ty
            incr j
        }
        set ty [_track_y $tracks [dict get $nets g] $ri above]
        _vstub $cx [dict get $u ycont] $ty
        _via1 $cx $ty
    }
    # tracks: full width, bulk tracks reach the ring
    set ring [dict get $plan ring]; set rw [dict get $plan rw]
    set rxl [expr {[lindex $ring 0] + $rw/2.0}]; set rxr [expr {[lindex $ring 2] - $rw/2.0}]
    foreach t $tracks {
        lassign $t n ty
        if {$n eq $bulk && [dict get $p guard]} {
            paint_rect metal2 [expr {$rxl-0.2}] [expr {$ty-0.15}] [expr {$rxr+0.2}] [expr {$ty+0.15}]
            _via1 $rxl $ty; _via1 $rxr $ty
        } else {
            paint_rect metal2 $xl [expr {$ty-0.15}] $xr [expr {$ty+0.15}]
        }
    }
    # lanes on both sides join the tracks of one net
    set k 0
    foreach n [dict get $plan lanes] {
        set ys [lmap t $tracks {if {[lindex $t 0] ne $n} continue; lindex $t 1}]
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        foreach x [list [expr {-0.6 - $k*0.6}] [expr {[dict get $plan X] + 0.6 + $k*0.6}]] {
            _vstub $x $y1 $y2
            foreach y $ys { _via1 $x $y }
        }
        incr k
    }
    # ports: one label per net on its first track, at the left end
    set done {}
    foreach t $tracks {
        lassign $t n ty
        if {$n in $done || ($n eq $bulk && [dict get $p guard])} continue
        lappend done $n
        port_label $n metal2 $xl [expr {$ty-0.15}] [expr {$xl+0.3}] [expr {$ty+0.15}]
    }
    if {[dict get $p guard]} {
        guard_ring $type $ring $rw $bulk
        set tap [expr {$type eq "nfet" ? "psubdiff" : "nsubdiff"}]
        set tc [expr {$type eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
        lassign $ring rx1 - rx2
        foreach t [dict get $plan taps] {
            lassign $t ty1 ty2
            set tm [expr {($ty1+$ty2)/2.0}]
            paint_rect $tap $rx1 $ty1 $rx2 $ty2
            paint_rect locali $rx1 $ty1 $rx2 $ty2
            paint_rect $tc [expr {$rx1+0.5}] [expr {$tm-0.085}] [expr {$rx2-0.5}] [expr {$tm+0.085}]
        }
    } elseif {$type eq "pfet"} {
        paint_rect nwell [expr {$xl-0.5}] -0.5 [expr {$xr+0.5}] [expr {[dict get $plan H]+0.5}]
    }
    dict set placed $cell $rec
    magic::select clear
    magic::save $cell
    return $cell
}

proc ::itslope::layout::_track_y {tracks n ri side} {
    foreach t $tracks {
        if {[lindex $t 0] eq $n && [lindex $t 2] == $ri && [lindex $t 3] eq $side} { return [lindex $t 1] }
    }
    ::itslope::err LAYOUT 26 "mos_group: no $side track for net $n in row $ri"
}

# Centroid (x y) of each device from the gate boxes recorded at drawing time.
proc ::itslope::layout::centroids {gateboxes} {
    set acc [dict create]
    foreach g $gateboxes {
        lassign $g dev col row x1 y1 x2 y2
        set a [expr {($x2-$x1)*($y2-$y1)}]
        dict set acc $dev [list \
            {*}[lmap v [expr {[dict exists $acc $dev] ? [dict get $acc $dev] : {0 0 0}}] {set v}]]
        lassign [dict get $acc $dev] sa sx sy
        dict set acc $dev [list [expr {$sa+$a}] [expr {$sx+$a*($x1+$x2)/2.0}] [expr {$sy+$a*($y1+$y2)/2.0}]]
    }
    set res [dict create]
    dict for {d v} $acc { lassign $v sa sx sy; dict set res $d [list [expr {$sx/$sa}] [expr {$sy/$sa}]] }
    return $res
}

# Reference SPICE netlist of the group (same pins as the layout).
proc ::itslope::layout::mos_group_spice {params} {
    set p [mos_group_check $params]
    set cell [dict get $p name]
    set model [expr {[dict get $p type] eq "nfet" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set bulk [dict get $p bulk]
    set pins [list $bulk]
    dict for {d n} [dict get $p nets] { lappend pins {*}[dict values $n] }
    set pins [lsort -unique $pins]
    set W [dict get $p w]; set L [dict get $p l]; set nf [dict get $p nf]
    set out "* reference netlist of $cell (itslope layout mos_group)\n.subckt $cell [join $pins]\n"
    set k 0
    set nd [dict get $p dummies]
    set dnf [dict get $p dnf]
    foreach r [dict get $p rows] {
        set full [concat [lrepeat $nd _] $r [lrepeat $nd _]]
        set ci 0
        foreach u $full {
            set ufn [expr {$ci < $nd || $ci >= [llength $full] - $nd ? $dnf : $nf}]
            incr ci
            if {$u eq "_"} {
                set nm XDUM$k; set nn [dict create d $bulk g $bulk s $bulk]
            } else {
                set nm X[dict get $p names $u]_$k; set nn [dict get $p nets $u]
            }
            # one line per finger: fingers alternate source/drain sides
            for {set j 0} {$j < $ufn} {incr j} {
                set a [dict get $nn [expr {$j % 2 ? "d" : "s"}]]
                set b [dict get $nn [expr {$j % 2 ? "s" : "d"}]]
                append out "${nm}_$j $b [dict get $nn g] $a $bulk $model W=$W L=$L nf=1 mult=1\n"
            }
            incr k
        }
    }
    append out ".ends $cell\n"
    return $out
}

# Centroids measured on a saved flat .mag: every transistor channel rectangle
# (nmos/pmos tiles) is assigned to the unit whose column/row holds it.
# Returns dict device -> {x y} (um); dummies under the key "_".
proc ::itslope::layout::mos_group_centroids {magfile params} {
    set p [mos_group_check $params]
    set plan [mos_group_plan $p]
    set g [read_mag $magfile]
    set rects {}
    dict for {ly rs} $g { if {[regexp {^[np]mos} $ly]} { lappend rects {*}$rs } }
    set units [dict get $plan units]
    set boxes {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
        set hit {}
        foreach u $units {
            set ux [dict get $u x0]
            if {$cx < $ux || $cx > $ux + [dict get $u uw]} continue
            set col [dict get $u col]
            set yd [dict get $u yd]
            if {$cy >= $yd && $cy <= $yd + [dict get $plan W]} { set hit $u; break }
        }
        if {$hit eq {}} { ::itslope::err LAYOUT 27 "mos_group_centroids: channel at ($cx,$cy) belongs to no unit" }
        lappend boxes [list [dict get $hit dev] $col [dict get $hit row] $x1 $y1 $x2 $y2]
    }
    return [centroids $boxes]
}

# Centroids (x y) of each device from the plan alone (pure Tcl): unit centres
# weighted by their gate area. Dummies ("_") are left out.
proc ::itslope::layout::mos_group_plan_centroids {params} {
    set p [mos_group_check $params]
    set plan [mos_group_plan $p]
    set W [dict get $plan W]; set L [dict get $plan L]
    set acc [dict create]
    foreach u [dict get $plan units] {
        set d [dict get $u dev]
        if {$d eq "_"} continue
        set a [expr {[dict get $u nf]*$W*$L}]
        set x [expr {[dict get $u x0] + [dict get $u uw]/2.0}]; set y [expr {[dict get $u yd] + $W/2.0}]
        if {![dict exists $acc $d]} { dict set acc $d {0 0 0} }
        lassign [dict get $acc $d] sa sx sy
        dict set acc $d [list [expr {$sa+$a}] [expr {$sx+$a*$x}] [expr {$sy+$a*$y}]]
    }
    set res [dict create]
    dict for {d v} $acc { lassign $v sa sx sy; dict set res $d [list [expr {$sx/$sa}] [expr {$sy/$sa}]] }
    return $res
}

# Common-centroid check of a group, 2-D: every device's centroid must lie
# within TOL (um) of the first device's in x AND in y. CENTS: dict dev -> {x y}
# (mos_group_centroids or mos_group_plan_centroids; the dummies "_" are left
# out). Returns {} when met, else one line naming the axis, the offset and TOL.
proc ::itslope::layout::cc_check {cents {tol 0.005}} {
    set devs [lsearch -all -inline -not -exact [dict keys $cents] _]
    if {[llength $devs] < 2} { return "fewer than two devices in the group" }
    lassign [dict get $cents [lindex $devs 0]] x0 y0
    set bad {}
    foreach d [lrange $devs 1 end] {
        lassign [dict get $cents $d] x y
        foreach ax {x y} a [list $x0 $y0] b [list $x $y] {
            if {abs($a-$b) > $tol} {
                lappend bad [format "%s-%s centroids %.3f um apart in %s (limit %.3f um)" [lindex $devs 0] $d [expr {abs($a-$b)}] $ax $tol]
            }
        }
    }
    return [join $bad "; "]
}
