# 02_mirror.tcl -- the ramp / de-integration mirror in the variant's style (sizing/20_mirror.tcl).
# Owns ::itslope::schematic::cell_mirror SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_mirror {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    # --- Ramp / de-integration mirror, in the variant's style ---
    set style [dict get $v mirror]
    set I {}
    if {$arch eq "single"} {
        # pfet source: IN is the input (current drawn out of it by the bias), OUT feeds the ramp.
        set p MP; set rail VDDA
    } else {
        set p MN; set rail VSSA
    }
    # main devices 1 (input) and 2 (output); cascodes 3 (input) and 4 (output)
    switch -- $style {
        cascode {
            lappend I {*}[_dev $s mirror ${p}3 [list IN IN M1 $rail] sat]
            lappend I {*}[_dev $s mirror ${p}1 [list M1 M1 $rail $rail] sat]
            lappend I {*}[_dev $s mirror ${p}4 [list OUT IN M2 $rail] sat]
            lappend I {*}[_dev $s mirror ${p}2 [list M2 M1 $rail $rail] sat]
            set ports [list VDDA VSSA IN OUT]
        }
        lvcascode {
            # V_b from the bias diode ${p}B fed by IB; main gates on IN (input drain after the cascode).
            lappend I {*}[_dev $s mirror ${p}B [list VB VB $rail $rail] sat]
            lappend I {*}[_dev $s mirror ${p}3 [list IN VB M1 $rail] sat]
            lappend I {*}[_dev $s mirror ${p}1 [list M1 IN $rail $rail] sat]
            lappend I {*}[_dev $s mirror ${p}4 [list OUT VB M2 $rail] sat]
            lappend I {*}[_dev $s mirror ${p}2 [list M2 IN $rail $rail] sat]
            set ports [list VDDA VSSA IN OUT VB]
        }
        regulated {
            lappend I {*}[_dev $s mirror ${p}3 [list IN IN M1 $rail] sat]
            lappend I {*}[_dev $s mirror ${p}1 [list M1 M1 $rail $rail] sat]
            lappend I {*}[_dev $s mirror ${p}4 [list OUT GA M2 $rail] sat]
            lappend I {*}[_dev $s mirror ${p}2 [list M2 M1 $rail $rail] sat]
            lappend I {*}[_dev $s mirror ${p}A [list GA M2 $rail $rail] sat]
            set other [expr {$rail eq "VDDA" ? "VSSA" : "VDDA"}]
            lappend I {*}[_dev $s mirror ${p}AL [list GA VBA $other $other] sat]
            set ports [list VDDA VSSA IN OUT VBA]
        }
    }
    dict set C itslope_mirror [dict create ports $ports insts $I]
    return $C
}
