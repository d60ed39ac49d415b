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
    set ports {VDDA VSSA PG}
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
    # StrongARM latch clocked by CLK (high = evaluate, low = both outputs precharged high)
    lappend I {*}[_dev $s comparator ML9 {TL CLK VSSA VSSA} any]
    lappend I {*}[_dev $s comparator ML1 {XM OM TL VSSA} any]
    lappend I {*}[_dev $s comparator ML2 {XP OP TL VSSA} any]
    lappend I {*}[_dev $s comparator ML3 {QM QP XM VSSA} any]
    lappend I {*}[_dev $s comparator ML4 {QP QM XP VSSA} any]
    lappend I {*}[_dev $s comparator ML5 {QM QP VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML6 {QP QM VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML7 {QM CLK VDDA VDDA} any]
    lappend I {*}[_dev $s comparator ML8 {QP CLK VDDA VDDA} any]
    # SR latch: OUT = NAND(QM, QB), QB = NAND(QP, OUT)
    lappend I {*}[_dev $s comparator MS1 {OUT QM NS1 VSSA} any]
    lappend I {*}[_dev $s comparator MS2 {NS1 QB VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MS3 {OUT QM VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MS4 {OUT QB VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MS5 {QB QP NS2 VSSA} any]
    lappend I {*}[_dev $s comparator MS6 {NS2 OUT VSSA VSSA} any]
    lappend I {*}[_dev $s comparator MS7 {QB QP VDDA VDDA} any]
    lappend I {*}[_dev $s comparator MS8 {QB OUT VDDA VDDA} any]
    dict set C itslope_cmp [dict create ports {VDDA VSSA PA PB MA MB AZ CLK IB OUT} insts $I]

    if {$arch eq "single"} {
        # --- Ramp: the mirror charging C_int, reset to V_r0 by SRST ---
        set mports [dict get $C itslope_mirror ports]
        set mconn [lmap p $mports { expr {$p eq "OUT" ? "RAMP" : $p} }]
        set I [list [list XM itslope_mirror {} $mconn any]]
        lappend I {*}[_dev $s ramp CINT {RAMP VSSA} any]
        lappend I {*}[_dev $s switches SRST {RAMP RST VSSA VSSA} any]
        set rports [list VDDA VSSA {*}[lrange $mports 2 end] RST]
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
        lappend I {*}[_dev $s switches SINV_N {PHI1B PHI1 VSSA VSSA} any]
        lappend I {*}[_dev $s switches SINV_P {PHI1B PHI1 VDDA VDDA} any]
        set ip {VDDA VSSA VIN VX IB IOFF IREF PHI1 PHI2 RST OUT}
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
        lappend I {*}[_dev $s ota MN10 {IB IB VSSA VSSA} sat]
        dict set C itslope_ota [dict create ports {VDDA VSSA INP INM OUT IB} insts $I]
        dict set C itslope_integrator $integ
    }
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
        lappend I [list XRAMP itslope_ramp {} [lmap p $rp { switch -- $p { IN {set _ RIN} VB {set _ RVB} RST {set _ ramp_rst} VBA {set _ RVB} default {set p} } }] any]
        lappend I [list XCMP itslope_cmp {} {VDDA VSSA VIN RAMP IO2 VSSA az CLK IO3 cmp} any]
        set conn {}
        foreach p $dports { lappend conn [expr {$p eq "clk" ? "CLK" : $p}] }
        lappend I [list XCTRL $ctrl {} [list {*}$conn VDDD VSSD] any]
    } else {
        lappend I [list XREF itslope_ref {} {VDDA VSSA PG IO1 IO2 IO3 IO4} any]
        lappend I [list XBIAS itslope_bias {} {VDDA VSSA PG IO1 IO2 MIN IOFF} any]
        set mp [dict get $C itslope_mirror ports]
        lappend I [list XMIR itslope_mirror {} [lmap p $mp { switch -- $p { IN {set _ MIN} OUT {set _ IREF} VB {set _ MVB} VBA {set _ MVB} default {set p} } }] any]
        lappend I [list XINT itslope_integrator {} {VDDA VSSA VIN IO2 IO3 IOFF IREF int_in int_ref int_rst VOUT} any]
        lappend I [list XCMP itslope_cmp {} {VDDA VSSA VOUT VOUT IO2 IO2 az CLK IO4 cmp} any]
        set conn {}
        foreach p $dports { lappend conn [expr {$p eq "clk" ? "CLK" : $p}] }
        lappend I [list XCTRL $ctrl {} [list {*}$conn VDDD VSSD] any]
    }
    dict set C itslope_top [dict create ports [list VDDA VSSA VDDD VSSD VIN CLK rst_n start done {*}$codes] insts $I]
    return $C
}

# Instance parameters as SPICE text. ngspice ignores `mult=` and `MF=` on the kit's subckts
# (measured: a mult=7 nfet carries the current of one); only `m=` multiplies, so the multiplier
# is written as m= (xschem's kit symbols do the same: m=@mult, m=@MF).
proc ::itslope::schematic::spice_params {p} {
    set ps {}
    dict for {k x} $p {
        if {$k in {mult MF}} { set k m }
        lappend ps "$k=$x"
    }
    join $ps { }
}

# SPICE text of one cell (a .subckt), for benches and LVS.
proc ::itslope::schematic::spice {cells name} {
    set c [dict get $cells $name]
    if {[dict exists $c external]} { return "* $name: transistor-level netlist from tcl/digital (Yosys + sky130_fd_sc_hd)\n" }
    set out ".subckt $name [join [dict get $c ports] { }]\n"
    foreach i [dict get $c insts] {
        lassign $i n m p conns
        append out "X$n [join $conns { }] $m [spice_params $p]\n"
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
