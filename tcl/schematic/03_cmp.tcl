# 03_cmp.tcl -- the comparator: plate switches, preamp with offset storage, latch (sizing/40_comparator.tcl).
# Owns ::itslope::schematic::cell_cmp SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_cmp {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    # --- Comparator: plate switches, preamp with input offset storage, StrongARM latch, SR latch ---
    # Auto-zero (AZ high): plate P <- PA, plate M <- MA, each preamp input shorted to its output.
    # Compare: P <- PB, M <- MB; the preamp amplifies (P - M) relative to what was sampled.
    # OUT = 1 while (P - M) is below its sampled value (ramp not yet across / integrator below start).
    set I {}
    foreach {sw from gn gp} {SPA PA AZ AZB SPB PB AZB AZ} {
        lappend I {*}[_dev $s switches ${sw}_N [list $from $gn INP VSSA] any]
        lappend I {*}[_dev $s switches ${sw}_P [list $from $gp INP VDDA] any]
    }
    foreach {sw from gn gp} {SMA MA AZ AZB SMB MB AZB AZ} {
        lappend I {*}[_dev $s switches ${sw}_N [list $from $gn INM VSSA] any]
        lappend I {*}[_dev $s switches ${sw}_P [list $from $gp INM VDDA] any]
    }
    lappend I {*}[_dev $s comparator MI1 {AZB AZ VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MI2 {AZB AZ VDDA VDDA} any]
    lappend I {*}[_dev $s comparator CAZ1 {INP GP} any]
    lappend I {*}[_dev $s comparator CAZ2 {INM GM} any]
    lappend I {*}[_dev $s comparator MN1 {OM GP TP VSSA} sat]
    lappend I {*}[_dev $s comparator MN2 {OP GM TP VSSA} sat]
    lappend I {*}[_dev $s comparator RL1 {VDDA OM VSSA} any]
    lappend I {*}[_dev $s comparator RL2 {VDDA OP VSSA} any]
    lappend I {*}[_dev $s comparator MN5 {TP IB VSSA VSSA} sat]
    lappend I {*}[_dev $s comparator MN6 {IB IB VSSA VSSA} sat]
    lappend I {*}[_dev $s comparator CL1 {OM VSSA} any]
    lappend I {*}[_dev $s comparator CL2 {OP VSSA} any]
    lappend I {*}[_dev $s switches SAZ {GP AZ OM VSSA} any SAZ1]
    lappend I {*}[_dev $s switches SAZ {GM AZ OP VSSA} any SAZ2]
    lappend I {*}[_dev $s switches SAZP {GP AZB OM VDDA} any SAZP1]
    lappend I {*}[_dev $s switches SAZP {GM AZB OP VDDA} any SAZP2]
    # StrongARM latch clocked by CLKL = not CLK (CLKL high = evaluate, i.e. it decides at the
    # falling edge of CLK; CLKL low = both outputs precharged high, the SR latch holds).
    # (Gating CLKL with AZ -- a NOR2 -- kept the latch's kickback off the plates during auto-zero
    # but made ngspice take 30 Newton iterations per time point there; see the sizing notes.)
    lappend I {*}[_dev $s comparator MC1 {CLKL CLK VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MC2 {CLKL CLK VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML9 {TL CLKL VSSA VSSA} any]
    lappend I {*}[_dev $s comparator ML1 {XM OM TL VSSA} any]
    lappend I {*}[_dev $s comparator ML2 {XP OP TL VSSA} any]
    lappend I {*}[_dev $s comparator ML3 {QM QP XM VSSA} any]
    lappend I {*}[_dev $s comparator ML4 {QP QM XP VSSA} any]
    lappend I {*}[_dev $s comparator ML5 {QM QP VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML6 {QP QM VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML7 {QM CLKL VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML8 {QP CLKL VDDA VDDA} any]
    # SR latch: OUT = NAND(QM, QB), QB = NAND(QP, OUT)
    # equal loads on QM and QP: each drives one two-inverter buffer (the SR latch's load depends on its state)
    lappend I {*}[_dev $s comparator MBM1 {QMI QM VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MBM2 {QMI QM VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MBM3 {QMB QMI VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MBM4 {QMB QMI VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MBP1 {QPI QP VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MBP2 {QPI QP VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MBP3 {QPB QPI VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MBP4 {QPB QPI VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MS1 {OUT QMB NS1 VSSA} any]
    lappend I {*}[_dev $s comparator MS2 {NS1 QB VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MS3 {OUT QMB VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MS4 {OUT QB VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MS5 {QB QPB NS2 VSSA} any]
    lappend I {*}[_dev $s comparator MS6 {NS2 OUT VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MS7 {QB QPB VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MS8 {QB OUT VDDA VDDA} any]
    dict set C itslope_cmp [dict create ports {VDDA VSSA PA PB MA MB AZ CLK IB OUT} insts $I]
    return $C
}
