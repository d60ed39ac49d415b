# 06_bias.tcl -- the bias distribution cell (sizing/35_bias.tcl).
# Owns ::itslope::schematic::cell_bias SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_bias {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    # --- Bias distribution ---
    set I {}
    if {$arch eq "single"} {
        # cascoded 1:k divider (fig. 5.13): IO1 -> MC1 (cascode diode) -> MB1 (diode, k units);
        # outputs MB2/MC2 to the ramp mirror input, MB3/MC3 to the lvcascode bias diode
        lappend I {*}[_dev $s bias MC1 {IO1 IO1 NB VSSA} sat]
        lappend I {*}[_dev $s bias MB1 {NB NB VSSA VSSA} sat]
        lappend I {*}[_dev $s bias MC2 {RIN IO1 D2 VSSA} sat]
        lappend I {*}[_dev $s bias MB2 {D2 NB VSSA VSSA} sat]
        lappend I {*}[_dev $s bias MC3 {RVB IO1 D3 VSSA} sat]
        lappend I {*}[_dev $s bias MB3 {D3 NB VSSA VSSA} sat]
        lappend I {*}[_dev $s bias RX {IO2 VSSA VSSA} any]
        dict set C itslope_bias [dict create ports {VDDA VSSA IO1 IO2 RIN RVB} insts $I]
    } else {
        # I_ref: IO1 feeds the de-integration mirror directly (cell itslope_mirror, 1:m ratio);
        # here V_x = I_br R_X (IO2) and I_off from PG (MPOFF, units of the reference's copy)
        lappend I {*}[_dev $s bias RX {IO2 VSSA VSSA} any]
        lappend I {*}[_dev $s bias MPOFF {IOFF PG VDDA VDDA} any]
        lappend I {*}[_dev $s bias MCX {VSSA IO2 VSSA VSSA} any]
        dict set C itslope_bias [dict create ports {VDDA VSSA PG IO2 IOFF} insts $I]
    }
    return $C
}
