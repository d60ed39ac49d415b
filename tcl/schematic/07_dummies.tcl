# 07_dummies.tcl -- layout-only devices into the cell data: the dummy fingers the layout draws at
# both ends of every matched (common-centroid) MOS group become instances of the schematic, so
# that xschem's netlist is the LVS reference as it stands and the benches simulate them too.
# Owns ::itslope::schematic::cell_dummies SIZING CELLS -> CELLS (the post-pass called last by
#      `cells` in 00_cells.tcl), ::itslope::schematic::hints INST, ::itslope::schematic::hint INST KEY
#
# Instance hints: an instance may carry an optional 6th field, a dict of hints read by the
# writers and the layout (helpers that read only the first five fields see no change):
#   role  dummy                 a layout-only device (all terminals on the group's bulk)
#   group {A B}                 the matched pair a dummy belongs to (instance names of its cell)
#   col N / row N / flip 0|1    placement hints for the schematic drawing (10_xschem.tcl)
# Dummies of a pair A/B of width W, length L: the layout (layout/20_cells.tcl cell_plan) draws the
# pair as one row or a 2-D common-centroid grid (21_floorplan.tcl cc_layout) of units of
# nf = fingers(W) fingers each, with a one-finger dummy at each end of every row and filler units
# of nf fingers where the grid needs holes: cc_dummy_fingers fingers of W/nf in all.
# Here: one instance DUM_A_B, W=W/nf L=L nf=1 mult=cc_dummy_fingers, D G S B on
# the bulk of A (which must equal B's). The pairs are the layout's own (cc_pairs: sizing role
# texts "CC with X" and the mirror's cascodes), so what is drawn and what is netlisted agree.
# Likewise a MIM cap with a side beyond the kit's 30 um is drawn as k x k pieces (cap_split): it
# becomes W/k x L/k with MF*k^2 here (what the layout is, edge capacitance included).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::hints {inst} {
    if {[llength $inst] > 5} { return [lindex $inst 5] }
    return {}
}
proc ::itslope::schematic::hint {inst key {default {}}} {
    set h [hints $inst]
    if {[dict exists $h $key]} { return [dict get $h $key] }
    return $default
}

proc ::itslope::schematic::cell_dummies {s C} {
    dict for {cell c} $C {
        if {[dict exists $c external]} continue
        # MIM caps beyond the kit's 30 um side: k x k parallel pieces, as drawn
        set insts {}
        foreach i [dict get $c insts] {
            lassign $i n m p
            if {[string match *cap_mim_m3_1 $m]} {
                lassign [::itslope::layout::cap_split [dict get $p W] [dict get $p L]] k w l
                if {$k > 1} {
                    dict set p W [_wnum $w]; dict set p L [_wnum $l]
                    dict set p MF [expr {[dict get $p MF]*$k*$k}]
                    lset i 2 $p
                }
            }
            lappend insts $i
        }
        dict set C $cell insts $insts
        set c [dict get $C $cell]
        set pairs [::itslope::layout::cc_pairs $s $cell]
        if {![llength $pairs]} continue
        set insts [dict get $c insts]
        set byname [dict create]
        foreach i $insts { dict set byname [lindex $i 0] $i }
        # the cell's pairs together: the layout chooses their arrangements jointly
        set ctx {}
        foreach pr $pairs {
            lassign $pr a b
            if {![dict exists $byname $a] || ![dict exists $byname $b]} continue
            set ma [lindex [dict get $byname $a] 1]
            if {![string match *fet_01v8 $ma]} continue
            lappend ctx [::itslope::layout::cc_key $ma [lindex [dict get $byname $a] 2] [lindex [dict get $byname $b] 2]]
        }
        foreach pr $pairs {
            lassign $pr a b
            if {![dict exists $byname $a] || ![dict exists $byname $b]} continue
            lassign [dict get $byname $a] - ma pa ca
            lassign [dict get $byname $b] - mb pb cb
            if {![string match *fet_01v8 $ma]} continue
            set bulk [lindex $ca 3]
            if {$ma ne $mb || [lindex $cb 3] ne $bulk} {
                ::itslope::err SCH 3 "cell $cell: matched pair $a/$b differs in model or bulk ($ma $bulk, $mb [lindex $cb 3])"
            }
            set W [dict get $pa W]
            set nf [::itslope::layout::fingers $W]
            set w [expr {round($W*200.0/$nf)/200.0}]
            set p [dict create W [_wnum $w] L [dict get $pa L] nf 1 mult [::itslope::layout::cc_dummy_fingers $ma $pa $pb $ctx]]
            lappend insts [list DUM_${a}_$b $ma $p [list $bulk $bulk $bulk $bulk] off \
                [dict create role dummy group [list $a $b]]]
        }
        dict set C $cell insts $insts
    }
    return $C
}

proc ::itslope::schematic::_wnum {x} {
    if {$x == round($x)} { return [expr {int(round($x))}] }
    return [string trimright [format %.3f $x] 0]
}
