# 01_ref.tcl -- the reference cell's topology (devices sized in sizing/10_reference.tcl).
# Owns ::itslope::schematic::cell_ref SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_ref {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    # --- Reference: amplifier-bootstrapped dVBE/R + VBE/R2 (see sizing/10_reference.tcl) ---
    set I {}
    lappend I {*}[_dev $s ref MP1 {A1 PG VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MP2 {B1 PG VDDA VDDA} sat]
    if {[dict exists $s dev ref RSA]} {
        lappend I {*}[_dev $s ref RSA {A1 A VSSA} any]
        lappend I {*}[_dev $s ref RSB {B1 B VSSA} any]
    } else {
        ::itslope::err SCH 2 "reference without common-mode lift resistors is not supported"
    }
    lappend I {*}[_dev $s ref Q1 {VSSA VSSA A} any]
    lappend I {*}[_dev $s ref R1 {B E2 VSSA} any]
    lappend I {*}[_dev $s ref Q2 {VSSA VSSA E2} any]
    lappend I {*}[_dev $s ref R2A {A VSSA VSSA} any]
    lappend I {*}[_dev $s ref R2B {B VSSA VSSA} any]
    # Amplifier: PG rises when V_B' > V_A' (negative feedback: more current raises B' more than A').
    lappend I {*}[_dev $s ref MA1 {PG A1 T VSSA} sat]
    lappend I {*}[_dev $s ref MA2 {AD B1 T VSSA} sat]
    lappend I {*}[_dev $s ref MA3 {AD AD VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MA4 {PG AD VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MA5 {T NB VSSA VSSA} sat]
    # Bootstrap bias of the tail: a copy of the reference current into the diode MNB (= MA5).
    lappend I {*}[_dev $s ref MPC {NB PG VDDA VDDA} sat MPCB]
    lappend I {*}[_dev $s ref MA5 {NB NB VSSA VSSA} sat MNB]
    # Start-up.
    lappend I {*}[_dev $s ref MPS {X VSSA VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MNS2 {X A1 VSSA VSSA} lin]
    lappend I {*}[_dev $s ref MNS1 {PG X VSSA VSSA} off]
    # Output copies of the reference current (current-mode bias distribution).
    set nout [expr {$arch eq "dual" ? 4 : 3}]
    set ports {VDDA VSSA PG}
    for {set k 1} {$k <= $nout} {incr k} {
        lappend I {*}[_dev $s ref MPC [list IO$k PG VDDA VDDA] sat MPC$k]
        lappend ports IO$k
    }
    dict set C itslope_ref [dict create ports $ports insts $I]
    return $C
}
