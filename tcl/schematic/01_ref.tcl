# 01_ref.tcl -- the reference cell's topology (devices sized in sizing/10_reference.tcl).
# Owns ::itslope::schematic::cell_ref SIZING CELLS -> CELLS with its cell(s) added (called by cells in 00_cells.tcl).
# Ports: VDDA VSSA PG IO1..IOn (IOk: pfet copies of the reference current sourced out of the
# cell; PG: the pfet gate line, also used by the dual variant's bias cell for a copy).
namespace eval ::itslope::schematic {}

proc ::itslope::schematic::cell_ref {s C} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    # --- Core: current-mode dVBE/R bootstrap with ratioed sources (sizing/10_reference.tcl) ---
    set I {}
    lappend I {*}[_dev $s ref MP1 {A1 PG VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MP2 {B1 PG VDDA VDDA} sat]
    lappend I {*}[_dev $s ref RSA {A1 A VSSA} any]
    lappend I {*}[_dev $s ref RSB {B1 B VSSA} any]
    lappend I {*}[_dev $s ref Q1 {VSSA VSSA A} any]
    lappend I {*}[_dev $s ref R1 {B E2 VSSA} any]
    lappend I {*}[_dev $s ref Q2 {VSSA VSSA E2} any]
    lappend I {*}[_dev $s ref R2A {A VSSA VSSA} any]
    lappend I {*}[_dev $s ref R2B {B VSSA VSSA} any]
    # Amplifier, first stage: nfet pair, mirror load with the diode on the A' side; output O1
    # falls when V_B' > V_A'.
    lappend I {*}[_dev $s ref MA1 {AD A1 T VSSA} sat]
    lappend I {*}[_dev $s ref MA2 {O1 B1 T VSSA} sat]
    lappend I {*}[_dev $s ref MA3 {AD AD VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MA4 {O1 AD VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MA5 {T NB VSSA VSSA} sat]
    lappend I {*}[_dev $s ref CC {O1 VSSA} any]
    # Second stage: degenerated nfet MO sinks the current of the pfet diode MPD, which sets PG
    # (more O1 -> more current -> PG lower -> more core current; RO caps that current).
    lappend I {*}[_dev $s ref MO {PG O1 OS VSSA} sat]
    lappend I {*}[_dev $s ref RO {OS VSSA VSSA} any]
    lappend I {*}[_dev $s ref MPD {PG PG VDDA VDDA} sat]
    # Bootstrap bias of the tail: one source unit of the reference through the limiter R_T into the diode MNB.
    lappend I {*}[_dev $s ref MPT {NB1 PG VDDA VDDA} sat]
    lappend I {*}[_dev $s ref RT {NB1 NB VSSA} any]
    lappend I {*}[_dev $s ref MNB {NB NB VSSA VSSA} sat]
    # Start-up: MPS charges X; MNS1 pulls PG low while X is high; MNS2 (gate A') releases it.
    lappend I {*}[_dev $s ref MPS {X VSSA VDDA VDDA} sat]
    lappend I {*}[_dev $s ref MNS2 {X A1 VSSA VSSA} lin]
    lappend I {*}[_dev $s ref MNS1 {PG X VSSA VSSA} off]
    lappend I {*}[_dev $s ref MNS3 {VDDA X O1 VSSA} off]
    # Output copies of the reference current (current-mode bias distribution).
    set nout [expr {$arch eq "dual" ? 4 : 3}]
    set ports {VDDA VSSA PG}
    for {set k 1} {$k <= $nout} {incr k} {
        lappend I {*}[_dev $s ref [expr {[dict exists $s dev ref MPC$k] ? "MPC$k" : "MPC"}] [list IO$k PG VDDA VDDA] sat MPC$k]
        lappend ports IO$k
    }
    dict set C itslope_ref [dict create ports $ports insts $I]
    return $C
}
