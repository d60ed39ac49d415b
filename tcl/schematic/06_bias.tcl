# 06_bias.tcl -- the bias distribution cell (sizing/35_bias.tcl).
# Owns ::itslope::schematic::cell_bias SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_bias {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    # --- Bias distribution ---
    set I {}
    if {$arch eq "single"} {
        lappend I {*}[_dev $s bias MB1 {IO1 IO1 VSSA VSSA} sat]
        lappend I {*}[_dev $s bias MB2 {RIN IO1 VSSA VSSA} sat]
        lappend I {*}[_dev $s bias MB3 {RVB IO1 VSSA VSSA} sat]
        lappend I {*}[_dev $s bias RX {IO2 VSSA VSSA} any]
        dict set C itslope_bias [dict create ports {VDDA VSSA IO1 IO2 RIN RVB} insts $I]
    } else {
        lappend I {*}[_dev $s bias MB1 {IO1 IO1 VSSA VSSA} sat]
        lappend I {*}[_dev $s bias MB2 {T1 IO1 VSSA VSSA} sat]
        lappend I {*}[_dev $s bias MB4 {T1 T1 VDDA VDDA} sat]
        lappend I {*}[_dev $s bias MB5 {MIN T1 VDDA VDDA} sat]
        lappend I {*}[_dev $s bias RX {IO2 VSSA VSSA} any]
        lappend I {*}[_dev $s bias MPOFF {IOFF PG VDDA VDDA} any]
        dict set C itslope_bias [dict create ports {VDDA VSSA PG IO1 IO2 MIN IOFF} insts $I]
    }
    return $C
}
