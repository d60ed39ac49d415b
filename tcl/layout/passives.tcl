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
