# 09_top.tcl -- the converter top: analog cells and the control block symbol.
# Owns ::itslope::schematic::cell_top SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_top {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    # --- Converter top: analog cells and the control block (transistor level from Yosys) ---
    set bits [dict get $v bits]
    set n1 [expr {$arch eq "dual" && [dict get $s val n1] < (1 << $bits) ? "n[dict get $s val n1]" : ""}]
    set az [dict get $s val az_clocks]
    set ctrl itslope_ctrl_$arch$bits$n1[expr {$az != 4 ? "a$az" : ""}]
    set dports [::itslope::digital::ports $arch $bits]
    dict set C $ctrl [dict create ports [list {*}$dports VDDD VSSD] insts {} external digital]
    set codes [lmap p $dports { if {[string match code_* $p]} { set p } else continue }]
    set I {}
    if {$arch eq "single"} {
        lappend I [list XREF itslope_ref {} {VDDA VSSA PG IO1 IO2 IO3} any]
        lappend I [list XBIAS itslope_bias {} {VDDA VSSA IO1 IO2 RIN RVB} any]
        set rp [dict get $C itslope_ramp ports]
        lappend I [list XRAMP itslope_ramp {} [lmap p $rp { switch -- $p { IN {set _ RIN} VB {set _ RVB} EN {set _ ramp_en} VBA {set _ RVB} default {set p} } }] any]
        lappend I [list XCMP itslope_cmp {} {VDDA VSSA VIN RAMP IO2 VSSA az CLK IO3 cmp} any]
        set conn {}
        foreach p $dports { lappend conn [expr {$p eq "clk" ? "CLK" : $p}] }
        lappend I [list XCTRL $ctrl {} [list {*}$conn VDDD VSSD] any]
    } else {
        lappend I [list XREF itslope_ref {} {VDDA VSSA PG IO1 IO2 IO3 IO4} any]
        lappend I [list XBIAS itslope_bias {} {VDDA VSSA PG IO2 IOFF} any]
        set mp [dict get $C itslope_mirror ports]
        lappend I [list XMIR itslope_mirror {} [lmap p $mp { switch -- $p { IN {set _ IO1} OUT {set _ IREF} VB {set _ MVB} VBA {set _ MVB} default {set p} } }] any]
        lappend I [list XINT itslope_integrator {} {VDDA VSSA VIN IO2 IO3 IOFF IREF int_in int_ref int_rst VOUT} any]
        lappend I [list XCMP itslope_cmp {} {VDDA VSSA VOUT VOUT IO2 IO2 az CLK IO4 cmp} any]
        set conn {}
        foreach p $dports { lappend conn [expr {$p eq "clk" ? "CLK" : $p}] }
        lappend I [list XCTRL $ctrl {} [list {*}$conn VDDD VSSD] any]
    }
    dict set C itslope_top [dict create ports [list VDDA VSSA VDDD VSSD VIN CLK rst_n start done {*}$codes] insts $I]
    return $C
}
