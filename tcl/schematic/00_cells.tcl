# 00_cells.tcl -- the topology of every analog cell, as data: ports and instances whose sizes
# are read from the sizing dict (never typed here). Schematic (xschem) writers, the SPICE
# writer below, the benches and LVS all read this one description.
# Owns: ::itslope::schematic::cells SIZING -> dict cell -> {ports P insts I}
#   inst = {name model params conns region}
#   model: sky130_fd_pr device (pin order: fet D G S B; pnp C B E; res_xhigh_po P M B; cap_mim c0 c1)
#          or another cell's name (conns in its port order)
#   region: what the sizing expects at the operating point: sat | lin | off | any
namespace eval ::itslope::schematic {}

# Expand a sizing record into instance(s). Series resistors become unit segments R_1..R_n.
proc ::itslope::schematic::_dev {s cell inst conns region {alias ""}} {
    set d [dict get $s dev $cell $inst]
    set m [dict get $d model]
    set name [expr {$alias eq "" ? $inst : $alias}]
    switch -glob -- $m {
        nfet_01v8 - pfet_01v8 {
            return [list [list $name sky130_fd_pr__$m [dict create W [dict get $d w] L [dict get $d l] nf [dict get $d nf] mult [dict get $d mult]] $conns $region]]
        }
        pnp_* {
            return [list [list $name sky130_fd_pr__$m [dict create m [dict get $d m]] $conns $region]]
        }
        cap_mim_m3_1 {
            return [list [list $name sky130_fd_pr__$m [dict create W [dict get $d w] L [dict get $d l] MF [dict get $d mf]] $conns $region]]
        }
        res_xhigh_po_* {
            lassign $conns a b sub
            set n [dict get $d series]
            set out {}
            for {set i 1} {$i <= $n} {incr i} {
                set na [expr {$i == 1 ? $a : "${name}_n[expr {$i-1}]"}]
                set nb [expr {$i == $n ? $b : "${name}_n$i"}]
                lappend out [list ${name}_$i sky130_fd_pr__$m [dict create L [dict get $d l] mult 1] [list $na $nb $sub] $region]
            }
            return $out
        }
    }
    ::itslope::err SCH 1 "cell $cell instance $inst: model '$m' has no schematic mapping"
}

proc ::itslope::schematic::cells {s} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    set C [dict create]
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
    set ports {VDDA VSSA}
    for {set k 1} {$k <= $nout} {incr k} {
        lappend I {*}[_dev $s ref MPC [list IO$k PG VDDA VDDA] sat MPC$k]
        lappend ports IO$k
    }
    dict set C itslope_ref [dict create ports $ports insts $I]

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

    # --- Comparator: preamp with input offset storage, StrongARM latch ---
    set I {}
    lappend I {*}[_dev $s comparator CAZ1 {INP GP} any]
    lappend I {*}[_dev $s comparator CAZ2 {INM GM} any]
    lappend I {*}[_dev $s comparator MN1 {OM GP TP VSSA} sat]
    lappend I {*}[_dev $s comparator MN2 {OP GM TP VSSA} sat]
    lappend I {*}[_dev $s comparator RL1 {VDDA OM VSSA} any]
    lappend I {*}[_dev $s comparator RL2 {VDDA OP VSSA} any]
    lappend I {*}[_dev $s comparator MN5 {TP IB VSSA VSSA} sat]
    lappend I {*}[_dev $s comparator MN5 {IB IB VSSA VSSA} sat MN6]
    lappend I {*}[_dev $s comparator CL1 {OM VSSA} any]
    lappend I {*}[_dev $s comparator CL2 {OP VSSA} any]
    # auto-zero: each preamp input shorted to its own output (unity feedback) while AZ is high
    lappend I {*}[_dev $s switches SAZ {GP AZ OM VSSA} any SAZ1]
    lappend I {*}[_dev $s switches SAZ {GM AZ OP VSSA} any SAZ2]
    # StrongARM latch clocked by CLK (high = evaluate)
    lappend I {*}[_dev $s comparator ML9 {TL CLK VSSA VSSA} any]
    lappend I {*}[_dev $s comparator ML1 {XM OM TL VSSA} any]
    lappend I {*}[_dev $s comparator ML2 {XP OP TL VSSA} any]
    lappend I {*}[_dev $s comparator ML3 {QM QP XM VSSA} any]
    lappend I {*}[_dev $s comparator ML4 {QP QM XP VSSA} any]
    lappend I {*}[_dev $s comparator ML5 {QM QP VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML6 {QP QM VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML7 {QM CLK VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML8 {QP CLK VDDA VDDA} any]
    dict set C itslope_cmp [dict create ports {VDDA VSSA INP INM AZ CLK IB QP QM} insts $I]

    if {$arch eq "single"} {
        # --- Ramp: the mirror charging C_int, reset to V_r0 by SRST ---
        set mports [dict get $C itslope_mirror ports]
        set mconn [lmap p $mports { expr {$p eq "OUT" ? "RAMP" : $p} }]
        set I [list [list XM itslope_mirror {} $mconn any]]
        lappend I {*}[_dev $s ramp CINT {RAMP VSSA} any]
        lappend I {*}[_dev $s switches SRST {RAMP RST VR0 VSSA} any]
        set rports [list VDDA VSSA {*}[lrange $mports 2 end] RST VR0]
        set rports [lmap p $rports { expr {$p eq "OUT" ? "RAMP" : $p} }]
        dict set C itslope_ramp [dict create ports $rports insts $I]
    }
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
        lappend I {*}[_dev $s switches SREF {SUM PHI2 IREF VSSA} any]
        lappend I {*}[_dev $s switches SRST {SUM RST OUT VSSA} any]
        set ip {VDDA VSSA VIN VX IB IOFF IREF PHI1 PHI1B PHI2 RST OUT}
        set integ [dict create ports $ip insts $I]
        # --- Symmetrical OTA ([S] fig. 7.9) ---
        set I {}
        lappend I {*}[_dev $s ota MN1 {N1 INM T VSSA} sat]
        lappend I {*}[_dev $s ota MN2 {N2 INP T VSSA} sat]
        lappend I {*}[_dev $s ota MP3 {N1 N1 VDDA VDDA} sat]
        lappend I {*}[_dev $s ota MP4 {N2 N2 VDDA VDDA} sat]
        lappend I {*}[_dev $s ota MP5 {N3 N1 VDDA VDDA} sat]
        lappend I {*}[_dev $s ota MP6 {OUT N2 VDDA VDDA} sat]
        lappend I {*}[_dev $s ota MN7 {N3 N3 VSSA VSSA} sat]
        lappend I {*}[_dev $s ota MN8 {OUT N3 VSSA VSSA} sat]
        lappend I {*}[_dev $s ota MN9 {T IB VSSA VSSA} sat]
        lappend I {*}[_dev $s ota MN9 {IB IB VSSA VSSA} sat MN10]
        dict set C itslope_ota [dict create ports {VDDA VSSA INP INM OUT IB} insts $I]
        dict set C itslope_integrator $integ
    }
    return $C
}

# SPICE text of one cell (a .subckt), for benches and LVS.
proc ::itslope::schematic::spice {cells name} {
    set c [dict get $cells $name]
    set out ".subckt $name [join [dict get $c ports] { }]\n"
    foreach i [dict get $c insts] {
        lassign $i n m p conns
        set ps {}
        dict for {k x} $p { lappend ps "$k=$x" }
        append out "X$n [join $conns { }] $m [join $ps { }]\n"
    }
    append out ".ends $name\n"
}

# Region check from an ngspice op: given vectors per device, classify.
proc ::itslope::schematic::region {type vgs vds vth vdsat} {
    # magnitudes for pfet handled by the caller
    if {$vgs < $vth - 0.1} { return off }
    if {$vds >= $vdsat - 0.01} { return sat }
    return lin
}
