# layout/passives.tcl -- itslope layout room: passive device cells.
# Owns: mim_cap (cap_mim_m3_1 from the kit generator, flattened and labelled)
# and its reference netlist. (pnp_array and res_array: not yet written.)

proc ::itslope::layout::mim_cap_defaults {} {
    return [dict create w 10 l 10 top C1 bot C0 name {}]
}
proc ::itslope::layout::mim_cap_check {params} {
    set p [merge_params mim_cap [mim_cap_defaults] $params]
    check_num mim_cap w [dict get $p w] 2 30
    check_num mim_cap l [dict get $p l] 2 30
    if {[dict get $p name] eq {}} {
        dict set p name "itslope_mim_w[nametok [dict get $p w]]_l[nametok [dict get $p l]]"
    }
    return $p
}
# Draw the capacitor as a flat cell with ports TOP (metal4) and BOT (metal3,
# the bottom plate). Magic only.
proc ::itslope::layout::mim_cap {params {dir .}} {
    set p [mim_cap_check $params]
    set cell [dict get $p name]
    set tmp ${cell}__h
    new_cell $tmp
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c0 w [dict get $p w] l [dict get $p l]
    magic::select top cell
    catch {magic::cellname delete $cell}
    magic::flatten $cell
    magic::load $cell
    catch {magic::cellname delete $tmp}
    # find the plates in the flat geometry
    magic::save [file join $dir $cell]
    set g [read_mag [file join $dir $cell.mag]]
    set best {}; set ba 0
    foreach r [dict get $g mimcapcontact] { lassign $r a b c d; if {($c-$a)*($d-$b) > $ba} { set ba [expr {($c-$a)*($d-$b)}]; set best $r } }
    lassign $best a b c d
    port_label [dict get $p top] metal4 [expr {($a+$c)/2-0.1}] [expr {($b+$d)/2-0.1}] [expr {($a+$c)/2+0.1}] [expr {($b+$d)/2+0.1}]
    set left {}
    foreach r [dict get $g metal3] { if {$left eq {} || [lindex $r 0] < [lindex $left 0]} { set left $r } }
    lassign $left a b c d
    set ym [expr {($b+$d)/2}]
    port_label [dict get $p bot] metal3 $a [expr {$ym-0.1}] [expr {$a+0.2}] [expr {$ym+0.1}]
    magic::select clear
    magic::save [file join $dir $cell]
    return $cell
}
proc ::itslope::layout::mim_cap_spice {params} {
    set p [mim_cap_check $params]
    set c [dict get $p name]
    return "* reference netlist of $c\n.subckt $c [dict get $p top] [dict get $p bot]\nXC [dict get $p top] [dict get $p bot] sky130_fd_pr__cap_mim_m3_1 W=[dict get $p w] L=[dict get $p l] MF=1\n.ends $c\n"
}

proc ::itslope::layout::res_array_defaults {} {
    return [dict create l 5 n 4 dummies 1 conn series pins {RA RB} bulk B dumnet DUM name {}]
}
proc ::itslope::layout::res_array_check {params} {
    set p [merge_params res_array [res_array_defaults] $params]
    check_num res_array l [dict get $p l] 0.5 100
    check_num res_array n [dict get $p n] 1 64
    check_num res_array dummies [dict get $p dummies] 0 4
    if {[dict get $p conn] ni {series parallel}} { ::itslope::err LAYOUT 40 "res_array: conn=[dict get $p conn], must be series or parallel" }
    if {[dict get $p name] eq {}} {
        dict set p name "itslope_rxh0p35_l[nametok [dict get $p l]]_n[dict get $p n]_[dict get $p conn]_d[dict get $p dummies]"
    }
    return $p
}
# res_xhigh_po_0p35 unit segments side by side (kit generator, guard ring on),
# flattened; units joined in series (alternate top/bottom met1 straps) or in
# parallel (met1 bars across all tops and all bottoms); each dummy segment
# has both ends joined by met1 and brought to the port DUMNET. Magic only.
proc ::itslope::layout::res_array {params {dir .}} {
    set p [res_array_check $params]
    set cell [dict get $p name]
    set n [dict get $p n]; set nd [dict get $p dummies]
    set tmp ${cell}__h
    new_cell $tmp
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 r0 l [dict get $p l] nx [expr {$n+2*$nd}] guard 1
    magic::select top cell
    catch {magic::cellname delete $cell}
    magic::flatten $cell
    magic::load $cell
    catch {magic::cellname delete $tmp}
    magic::save [file join $dir $cell]
    set g [read_mag [file join $dir $cell.mag]]
    # metal1 pads over the contacts: group by x, split top/bottom
    set pads [lsort -real -index 0 [lmap r [dict get $g xpolycontact] {set r}]]
    set segs {}
    foreach r $pads {
        lassign $r a b c d
        set k [format %.3f $a]
        dict lappend segs $k $r
    }
    set seglist {}
    foreach k [lsort -real [dict keys $segs]] {
        set rs [lsort -real -index 1 [dict get $segs $k]]
        lappend seglist [list [lindex $rs 0] [lindex $rs end]]   ;# bottom top
    }
    set units [lrange $seglist $nd end-$nd]
    set dums [concat [lrange $seglist 0 [expr {$nd-1}]] [lrange $seglist end-[expr {$nd-1}] end]]
    lassign [dict get $p pins] pa pb
    set conn [dict get $p conn]
    if {$conn eq "series"} {
        for {set i 0} {$i < $n-1} {incr i} {
            set end [expr {$i % 2 ? 0 : 1}]
            lassign [lindex $units $i $end] a b c d
            lassign [lindex $units [expr {$i+1}] $end] a2 b2 c2 d2
            paint_rect metal1 $a $b $c2 $d
        }
        set first [lindex $units 0 0]
        set last [lindex $units end [expr {$n % 2 ? 1 : 0}]]
    } else {
        foreach end {0 1} {
            lassign [lindex $units 0 $end] a b c d
            lassign [lindex $units end $end] a2 b2 c2 d2
            paint_rect metal1 $a $b $c2 $d
        }
        set first [lindex $units 0 0]; set last [lindex $units 0 1]
    }
    foreach dm $dums {
        lassign [lindex $dm 0] a b c d; lassign [lindex $dm 1] a2 b2 c2 d2
        paint_rect metal1 $a $b $c $d2
    }
    if {[llength $dums]} {
        lassign [lindex $dums 0 0] a b c d
        port_label [dict get $p dumnet] metal1 $a $b $c [expr {$b+0.2}]
    }
    lassign $first a b c d; port_label $pa metal1 $a $b $c [expr {$b+0.2}]
    lassign $last a b c d;  port_label $pb metal1 $a [expr {$d-0.2}] $c $d
    # substrate ring (li) label
    set ring [lindex [lsort -real -index 0 [dict get $g psubdiffcont]] 0]
    lassign $ring a b c d
    set ym [expr {($b+$d)/2}]
    port_label [dict get $p bulk] locali $a [expr {$ym-0.1}] $c [expr {$ym+0.1}]
    magic::select clear
    magic::save [file join $dir $cell]
    # reload from the file: extracting the in-memory flattened copy lost the
    # resistor devices (measured), the reloaded one extracts them
    magic::load __itslope_scratch -silent
    magic::cellname delete $cell
    magic::load [file join $dir $cell]
    return $cell
}
proc ::itslope::layout::res_array_spice {params} {
    set p [res_array_check $params]
    set c [dict get $p name]; set n [dict get $p n]; set nd [dict get $p dummies]
    lassign [dict get $p pins] pa pb
    set B [dict get $p bulk]; set D [dict get $p dumnet]
    set m sky130_fd_pr__res_xhigh_po_0p35
    set L [dict get $p l]
    set pins [list $pa $pb $B]; if {$nd} { lappend pins $D }
    set out "* reference netlist of $c\n.subckt $c [join $pins]\n"
    for {set i 0} {$i < $n} {incr i} {
        if {[dict get $p conn] eq "series"} {
            set a [expr {$i == 0 ? $pa : "n$i"}]; set b [expr {$i == $n-1 ? $pb : "n[expr {$i+1}]"}]
        } else { set a $pa; set b $pb }
        append out "XR$i $a $b $B $m L=$L mult=1\n"
    }
    # dummies: both ends joined; the first one's net is the port DUMNET, the
    # others are internal nets (not labelled in the layout)
    for {set i 0} {$i < 2*$nd} {incr i} {
        set dn [expr {$i == 0 ? $D : "dum$i"}]
        append out "XRD$i $dn $dn $B $m L=$L mult=1\n"
    }
    append out ".ends $c\n"
    return $out
}
