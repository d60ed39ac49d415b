# 05_integrator.tcl -- the dual-slope integrator and its symmetrical OTA (sizing/30_integrator.tcl).
# Switches into the summing node are transmission gates (pfet halves and their inverters in the cell).
# Owns ::itslope::schematic::cell_integrator SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_integrator {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    if {$arch eq "dual"} {
        # --- Integrator: OTA, R_int (input TG / park TG), C_int, I_ref and I_off steering, reset ---
        set I [list [list XA itslope_ota {} {VDDA VSSA VX SUM OUT IB} any]]
        lappend I {*}[_dev $s integrator RINT {RIN SUM VSSA} any]
        lappend I {*}[_dev $s integrator CINT {SUM OUT} any]
        lappend I {*}[_dev $s switches SIN_N {VIN PHI1 RIN VSSA} any]
        lappend I {*}[_dev $s switches SIN_P {VIN PHI1B RIN VDDA} any]
        lappend I {*}[_dev $s switches SPK_N {VX PHI1B RIN VSSA} any]
        lappend I {*}[_dev $s switches SPK_P {VX PHI1 RIN VDDA} any]
        lappend I {*}[_dev $s switches SOFF {SUM PHI1 IOFF VSSA} any]
        lappend I {*}[_dev $s integrator SOFF_P {SUM PHI1B IOFF VDDA} any]
        lappend I {*}[_dev $s switches SREF {SUM PHI2 IREF VSSA} any]
        lappend I {*}[_dev $s integrator SREF_P {SUM PHI2B IREF VDDA} any]
        lappend I {*}[_dev $s switches SRST {SUM RST OUT VSSA} any]
        lappend I {*}[_dev $s integrator SRST_P {SUM RSTB OUT VDDA} any]
        lappend I {*}[_dev $s switches SINV_N {PHI1B PHI1 VSSA VSSA} any]
        lappend I {*}[_dev $s switches SINV_P {PHI1B PHI1 VDDA VDDA} any]
        lappend I {*}[_dev $s integrator SINV2_N {PHI2B PHI2 VSSA VSSA} any]
        lappend I {*}[_dev $s integrator SINV2_P {PHI2B PHI2 VDDA VDDA} any]
        lappend I {*}[_dev $s integrator SINV3_N {RSTB RST VSSA VSSA} any]
        lappend I {*}[_dev $s integrator SINV3_P {RSTB RST VDDA VDDA} any]
        set ip {VDDA VSSA VIN VX IB IOFF IREF PHI1 PHI2 RST OUT}
        set integ [dict create ports $ip insts $I]
        # --- Symmetrical OTA ([S] fig. 7.9) ---
        set I {}
        lappend I {*}[_dev $s ota MN1 {N1 INM T VSSA} sat]
        lappend I {*}[_dev $s ota MN2 {N2 INP T VSSA} sat]
        lappend I {*}[_dev $s ota MP3 {N1 N1 VDDA VDDA} sat]
        lappend I {*}[_dev $s ota MP4 {N2 N2 VDDA VDDA} sat]
        if {[dict exists $s dev ota MP5C]} {
            # pfet cascodes on the B mirrors, gate V_BP from the weak diode MPB fed by MN11
            lappend I {*}[_dev $s ota MP5 {N5C N1 VDDA VDDA} sat]
            lappend I {*}[_dev $s ota MP5C {N3 VBP N5C VDDA} sat]
            lappend I {*}[_dev $s ota MP6 {N6C N2 VDDA VDDA} sat]
            lappend I {*}[_dev $s ota MP6C {OUT VBP N6C VDDA} sat]
            lappend I {*}[_dev $s ota MPB {VBP VBP VDDA VDDA} sat]
            lappend I {*}[_dev $s ota MN11 {VBP IB VSSA VSSA} sat]
        } else {
            lappend I {*}[_dev $s ota MP5 {N3 N1 VDDA VDDA} sat]
            lappend I {*}[_dev $s ota MP6 {OUT N2 VDDA VDDA} sat]
        }
        lappend I {*}[_dev $s ota MN7 {N3 N3 VSSA VSSA} sat]
        lappend I {*}[_dev $s ota MN8 {OUT N3 VSSA VSSA} sat]
        lappend I {*}[_dev $s ota MN9 {T IB VSSA VSSA} sat]
        lappend I {*}[_dev $s ota MN10 {IB IB VSSA VSSA} sat]
        # output capacitor (GBWP in the lightest-loaded phase, sizing/30_integrator.tcl)
        if {[dict exists $s dev ota CC]} { lappend I {*}[_dev $s ota CC {OUT VSSA} any] }
        dict set C itslope_ota [dict create ports {VDDA VSSA INP INM OUT IB} insts $I]
        dict set C itslope_integrator $integ
    }
    return $C
}
