# 04_ramp.tcl -- the single-slope ramp cell (mirror + C_int + reset to VSSA while EN (ramp_en) is low).
# Owns ::itslope::schematic::cell_ramp SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_ramp {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    if {$arch eq "single"} {
        # --- Ramp: the mirror charging C_int, reset to V_r0 by SRST ---
        set mports [dict get $C itslope_mirror ports]
        set mconn [lmap p $mports { expr {$p eq "OUT" ? "RAMP" : $p} }]
        set I [list [list XM itslope_mirror {} $mconn any]]
        lappend I {*}[_dev $s ramp CINT {RAMP VSSA} any]
        # Held at reset whenever the ramp is not enabled (idle, auto-zero, after done): RST = not EN.
        lappend I {*}[_dev $s switches SEN_N {RST EN VSSA VSSA} any]
        lappend I {*}[_dev $s switches SEN_P {RST EN VDDA VDDA} any]
        lappend I {*}[_dev $s switches SRST {RAMP RST VSSA VSSA} any]
        set rports [list VDDA VSSA {*}[lrange $mports 2 end] EN]
        set rports [lmap p $rports { expr {$p eq "OUT" ? "RAMP" : $p} }]
        dict set C itslope_ramp [dict create ports $rports insts $I]
    }
    return $C
}
