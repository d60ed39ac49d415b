# 10_reference.tcl -- common operating figures and the dVBE/R bootstrap current reference.
# Owns: ::itslope::sizing::common, ::itslope::sizing::reference, ::itslope::sizing::Tt.
#
# Reference topology (drawn in schematic/layout from the devices recorded here):
#   MP1/MP2 (and copies MPC*) pfet current sources on VDDA, gates on line PG. Branch A:
#   MP1 -> node A' -> RsA -> node A = emitter of Q1 (pnp_05v5 x1); branch B: MP2 -> B' -> RsB
#   -> B -> R1 -> emitter of Q2 (pnp_05v5 x n). R2 from A and from B to VSSA (current-mode
#   bandgap, Banba et al., JSSC 1999): I = dVBE/R1 + V_BE/R2 = V/R2, V = V_BE + (R2/R1) dVBE.
#   An nfet-input amplifier (MA1/MA2, pfet loads MA3/MA4, tail MA5 biased by a copy of the
#   reference itself: the bootstrap) forces V_A' = V_B', hence V_A = V_B. RsA = RsB lift the
#   amplifier's common mode by I Rs, because sky130's nfet V_GS (table) does not fit under a
#   bare V_BE at 125 degC, and a MOS-pair bootstrap (V_BE + V_GS + V_SG) does not fit in 1.62 V.
#   Start-up: MPS (long, always on) charges node X; MNS1 pulls PG low while X is high;
#   MNS2, gated by A' (the amplifier's input), pulls X low once the core
#   carries enough current for the amplifier to work (a bootstrap has a second, near-zero state
#   with the amplifier off; sensing A' rather than the bias copy catches it).
# The excerpt lists 9.2.3 (U_T bootstrap) and 9.3 (bandgap) but has no body; the forms
# used are the textbook ones (Gray/Meyer 4.4.3; Razavi 11.1-11.3), derived in comments.

# Table value at any temperature: linear interpolation between the table's -40/27/125 points.
proc ::itslope::sizing::Tt {dev param corner temp {L ""}} {
    set pts {-40 27 125}
    if {$temp <= -40} { return [T $dev $param $corner -40 $L] }
    if {$temp >= 125} { return [T $dev $param $corner 125 $L] }
    if {$temp in $pts} { return [T $dev $param $corner [expr {int($temp)}] $L] }
    set lo [expr {$temp < 27 ? -40 : 27}]; set hi [expr {$temp < 27 ? 27 : 125}]
    set a [T $dev $param $corner $lo $L]; set b [T $dev $param $corner $hi $L]
    expr {$a + ($b-$a)*($temp-$lo)/double($hi-$lo)}
}

proc ::itslope::sizing::common {v} {
    set vdd  [::itslope::variant::num $v vdd]
    set tol  [::itslope::variant::num $v vddtol]
    set bits [dict get $v bits]
    set lo [::itslope::variant::num $v vinmin]; set hi [::itslope::variant::num $v vinmax]
    set fclk [::itslope::variant::num $v fclk]
    # Margin codes at each end of the range so offsets never clip: 2^(N-6) (1/64 of full scale).
    set m [expr {1 << ($bits - 6)}]
    set cfs [expr {(1 << $bits) - 2*$m}]
    val vdd $vdd; val vddmin [expr {$vdd*(1-$tol)}]; val vddmax [expr {$vdd*(1+$tol)}]
    val vspan [expr {$hi-$lo}]; val vinmin $lo; val vinmax $hi
    val margin_codes $m; val codes_fs $cfs; val lsb_v [expr {($hi-$lo)/$cfs}]
    val tclk [expr {1.0/$fclk}]; val fclk $fclk
    val tmin [::itslope::variant::num $v tmin]; val tmax [::itslope::variant::num $v tmax]
    val cint [::itslope::variant::num $v cint]
    set b "Operating point and code map"
    say $b "Supply [fmt $vdd] V +/-[fmt [expr {$tol*100}]] % (VDDA and VDDD separate rails): [fmt [getval vddmin]] .. [fmt [getval vddmax]] V"
    say $b "Input [fmt $lo] .. [fmt $hi] V, clock [eng $fclk Hz], [getval tmin] .. [getval tmax] degC"
    say $b "Code map: $m margin codes at each end, so [fmt $lo] V -> code $m and [fmt $hi] V -> code [expr {$m+$cfs}]; ideal slope $cfs codes / [fmt [expr {$hi-$lo}]] V, LSB = [eng [getval lsb_v] V]"
    say $b "Gain error is the measured end-point slope against this ideal slope; INL and DNL are end-point referred."
}

proc ::itslope::sizing::reference {v} {
    set b "Bootstrap reference: dVBE/R (pnp_05v5, res_xhigh_po) with start-up"
    set arch [dict get $v arch]
    set tmin [getval tmin]; set tmax [getval tmax]
    set n 8                     ;# emitter ratio: 1:8, laid out 3x3 with the unit in the centre
        set dv27 [Tt pnp_05v5 dvbe8 tt 27]
    # Unit resistor: every resistor of the converter is built of the same res_xhigh_po_0p35
    # segment, so ratios (R1:R2:Rint:Rx) track over process and temperature.
    set rpu [T res_xhigh_po_0p35 r_per_um tt 27]
    set rend [T res_xhigh_po_0p35 r_end tt 27]
    # Resistor TC from the model card (ngspice drops tc1/tc2; TOOLCHAIN.md).
    set tc1 [T res_xhigh_po_0p35 tc1]; set tc2 [T res_xhigh_po_0p35 tc2]
    set rho {{t} { upvar 1 tc1 tc1 tc2 tc2; set dt [expr {$t-27.0}]; expr {1.0 + $tc1*$dt + $tc2*$dt*$dt} }}
    set r1t [apply $rho $tmin]; set r2t [apply $rho $tmax]
    # V(T) = k dVBE(T) + VBE(T, I_Q(T)),  k = R2/R1.  VBE at the PTAT current:
    # VBE(I) = VBE(1uA) + U_T ln(I / 1uA)  (diode law).
    set Vb {{c t} {
        upvar 1 r1 r1
        set dv [::itslope::sizing::Tt pnp_05v5 dvbe8 $c $t]
        list $dv [expr {[::itslope::sizing::Tt pnp_05v5 vbe $c $t] + [::itslope::eq::ut $t]*log(($dv/$r1)/1e-6)}]
    }}
    set solve {{} {
        upvar 1 Vb Vb tmin tmin tmax tmax arch arch r1t r1t r2t r2t r1 r1
        lassign [apply $Vb tt $tmin] d1 b1
        lassign [apply $Vb tt $tmax] d2 b2
        if {$arch eq "dual"} {
            # meter10's gain is referred to I*R of the same material: make V = I R2 flat.
            expr {($b1-$b2)/($d2-$d1)}
        } else {
            # housekeep8's ramp is I/C: make I = V/(R2 rho(T)) flat: V1/rho1 = V2/rho2.
            expr {($b1*$r2t - $b2*$r1t)/($d2*$r1t - $d1*$r2t)}
        }
    }}
    # Branch current target 1 uA: I = (dVBE/R1)(1 + VBE/(k dVBE))  ->  R1.
    set itarget 1.0e-6
    set r1 100e3
    set k [apply $solve]
    set b27 [lindex [apply $Vb tt 27] 1]
    set r1want [expr {$dv27*(1.0 + $b27/($k*$dv27))/$itarget}]
    if {$arch eq "dual"} {
        # R_int is 8 units, so every resistor shares R_int's unit.
        set ru [expr {[::itslope::variant::num $v rint]/8.0}]
    } else {
        set ru [expr {$r1want/4.0}]
    }
    set lu [grid [expr {($ru - $rend)/$rpu}] 0.5]
    set ru [expr {$rend + $lu*$rpu}]
    set n1 [expr {max(1, round($r1want/$ru))}]
    set r1 [expr {$n1*$ru}]
    set iq [expr {$dv27/$r1}]
    set k [apply $solve]
    if {$arch eq "dual"} {
        set target "I*R flat (dual-slope gain is referred to I_ref*R_int, resistor TC cancels in the ratio)"
    } else {
        set target "I flat including the resistor's model-card TC (single-slope ramp slope is I/C)"
    }
    set n2 [expr {round($k*$n1)}]
    set kq [expr {double($n2)/$n1}]
    set r2 [expr {$n2*$ru}]
    set vref [expr {$kq*$dv27 + [lindex [apply $Vb tt 27] 1]}]
    set ibr [expr {$vref/$r2}]
    val ref_ibranch $ibr; val ref_r1 $r1; val ref_r2 $r2; val ref_k $kq; val ref_v $vref
    val ru $ru; val ru_l $lu; val ref_n1 $n1; val ref_n2 $n2; val ref_tc1 $tc1; val ref_tc2 $tc2
    say $b "Unit resistor res_xhigh_po_0p35 L=[fmt $lu] um: [eng $ru Ohm] ([fmt $rpu] Ohm/um + [eng $rend Ohm] ends, tech table tt/27)"
    say $b "dVBE = U_T ln(8) = [eng $dv27 V] at 27 degC (table, pnp 1:$n at 1 uA); R1 = $n1 units = [eng $r1 Ohm] -> I_Q = dVBE/R1 = [eng $iq A] per pnp"
    say $b "Target: $target"
    say $b "R2/R1 = k from V(tmin) and V(tmax) with V = k dVBE + VBE(I_Q): k = [fmt $k 4] -> $n2:$n1 units = [fmt $kq 4]; R2 = [eng $r2 Ohm]"
    say $b "Resistor TC from the model card (not simulated by ngspice): tc1 = [fmt $tc1] /K, tc2 = [fmt $tc2] /K^2 -- applied here explicitly"
    say $b "V = I R2 = [eng $vref V] at tt/27; branch current I = V/R2 = [eng $ibr A] (two branches)"
    # Spread over passive corners and temperature.
    set worst 0; set wc ""; set rows {}
    foreach c {tt ll hh hl lh} {
        set rc [expr {[T res_xhigh_po_0p35 r_per_um $c 27]/$rpu}]
        foreach t [list $tmin 27 $tmax] {
            lassign [apply $Vb $c $t] d bb
            set V [expr {$kq*$d + $bb}]
            if {$arch eq "dual"} {
                set e [expr {$V/$vref - 1.0}]       ;# I*R relative error
            } else {
                set e [expr {$V/($rc*[apply $rho $t])/$vref - 1.0}]  ;# I relative error
            }
            val ref_err,$c,[expr {int($t)}] $e
            lappend rows "$c/$t:[format %+.2f [expr {100*$e}]]%"
            if {abs($e) > abs($worst)} { set worst $e; set wc "$c/$t degC" }
        }
    }
    val ref_err_worst $worst; val ref_err_corner $wc
    say $b "[expr {$arch eq "dual" ? "I*R" : "I"}] over corners (pnp/resistor sections) and temperature: [join $rows { }]"
    say $b "Worst [format %+.2f [expr {100*$worst}]] % at $wc"
    # MOS devices. pfet sources long (V_A, matching); amplifier nfet pair in weak inversion.
    set Lp 4.0; set vovp 0.15
    set wp [grid [expr {[wl_for pfet_01v8 $ibr $vovp $Lp]*$Lp}]]
    set ia [expr {$ibr}]                 ;# amplifier tail = one reference copy
    set La 2.0
    set wa [grid [expr {[wl_for nfet_01v8 [expr {$ia/2}] 0.1 $La]*$La}]]
    set wal [grid [expr {[wl_for pfet_01v8 [expr {$ia/2}] 0.15 $La]*$La}]]
    # Level shift Rs. The amplifier's input common mode V_BE(T, I_Q) + I Rs must leave the nfet
    # pair's V_GS (weak inversion: V_TH - 0.05 + body) plus 0.15 V for the tail, at every
    # temperature: lower bound. The pfet sources need U_DSsat + 0.1 V under VDD_min at the cold,
    # high-V_BE end: upper bound. I Rs is put in the middle of the window.
    set lo -1; set hi 9
    foreach t [list $tmin 27 $tmax] {
        foreach c {tt ll hh} {
            set vbe_t [expr {[Tt pnp_05v5 vbe $c $t] + [::itslope::eq::ut $t]*log($iq/1e-6)}]
            set need [expr {[Tt nfet_01v8 vth ss $t $La] + 0.25 - $vbe_t}]
            set room [expr {[getval vddmin] - 4*[::itslope::eq::ut $t] - 0.1 - $vbe_t}]
            set lo [expr {max($lo, $need)}]; set hi [expr {min($hi, $room)}]
        }
    }
    if {$lo > $hi} {
        ::itslope::err SIZING 3 "reference: the amplifier needs I Rs >= [fmt $lo] V, the pfet sources allow <= [fmt $hi] V at VDD_min [fmt [getval vddmin]] V; raise -vdd"
    }
    set ns [expr {max(1, int(round(($lo+$hi)/2.0/($ibr*$ru))))}]
    set rs [expr {$ns*$ru}]
    set vbe_h [expr {[Tt pnp_05v5 vbe tt $tmax] + [::itslope::eq::ut $tmax]*log($iq/1e-6)}]
    set vgs_h [T nfet_01v8 vth ss $tmax $La]
    set vbe_c [expr {[Tt pnp_05v5 vbe tt $tmin] + [::itslope::eq::ut $tmin]*log($iq/1e-6)}]
    set vtop [expr {$vbe_c + $ibr*$rs + 4*[::itslope::eq::ut $tmin] + 0.1}]
    val ref_headroom [expr {[getval vddmin] - $vtop}]
    val ref_irs [expr {$ibr*$rs}]
    dev ref MP1 pfet_01v8 w $wp l $Lp nf 1 mult 2 role "current source, branch A (CC with MP2)"
    dev ref MP2 pfet_01v8 w $wp l $Lp nf 1 mult 2 role "current source, branch B"
    dev ref MPC pfet_01v8 w $wp l $Lp nf 1 mult 2 role "copy: amplifier tail bias and outputs (per copy)"
    dev ref MA1 nfet_01v8 w $wa l $La nf 1 mult 2 role "amplifier input (A'), CC with MA2"
    dev ref MA2 nfet_01v8 w $wa l $La nf 1 mult 2 role "amplifier input (B')"
    dev ref MA3 pfet_01v8 w $wal l $La nf 1 mult 1 role "amplifier load (diode)"
    dev ref MA4 pfet_01v8 w $wal l $La nf 1 mult 1 role "amplifier load, output to PG"
    dev ref MA5 nfet_01v8 w [grid [expr {[wl_for nfet_01v8 $ia 0.15 $La]*$La}]] l $La nf 1 mult 1 role "amplifier tail (bootstrap bias)"
    dev ref Q1 pnp_05v5_W3p40L3p40 m 1 role "unit pnp"
    dev ref Q2 pnp_05v5_W3p40L3p40 m $n role "pnp x$n (3x3 around Q1)"
    dev ref R1 res_xhigh_po_0p35 l $lu mult 1 series $n1 role "dVBE resistor, $n1 units in series"
    dev ref R2A res_xhigh_po_0p35 l $lu mult 1 series $n2 role "VBE/R2 branch A"
    dev ref R2B res_xhigh_po_0p35 l $lu mult 1 series $n2 role "VBE/R2 branch B"
    if {$ns > 0} {
        dev ref RSA res_xhigh_po_0p35 l $lu mult 1 series $ns role "common-mode lift, branch A"
        dev ref RSB res_xhigh_po_0p35 l $lu mult 1 series $ns role "common-mode lift, branch B"
    }
    dev ref MPS pfet_01v8 w 0.42 l 20 nf 1 mult 1 role "start-up pull-up (always on, tens of nA)"
    dev ref MNS1 nfet_01v8 w 0.42 l 8 nf 1 mult 1 role "start-up: pulls PG low while X is high (weak: a strong kick overshoots into the bootstrap's high-current state)"
    dev ref MNS2 nfet_01v8 w 4 l 1 nf 1 mult 1 role "start-up disable: on once the amplifier input A' is above V_TH (core running)"
    say $b "Current sources pfet W/L = [fmt $wp]/[fmt $Lp] (V_ov [fmt $vovp] V, K' from table); amplifier nfet [fmt $wa]/[fmt $La], loads [fmt $wal]/[fmt $La]"
    say $b "Common-mode lift: I Rs must lie in [fmt $lo] .. [fmt $hi] V (amplifier V_GS + tail below, pfet U_DSsat + 0.1 V above, over temperature and pnp sections); Rs = $ns units = [eng $rs Ohm], I Rs = [fmt [expr {$ibr*$rs}]] V"
    say $b "Headroom at [expr {int($tmin)}] degC: V_BE + I Rs + 4U_T + 0.1 = [fmt $vtop] V against VDD_min [fmt [getval vddmin]] V: margin [fmt [getval ref_headroom]] V"
    if {[getval ref_headroom] < 0} {
        ::itslope::err SIZING 3 "reference needs [fmt $vtop] V at hh/[expr {int($tmin)}] degC, VDD_min is [fmt [getval vddmin]] V; raise -vdd or narrow -vddtol"
    }
    # Line sensitivity: when VDD moves, V_DS of MP1 and MN2 (the non-diode devices) move with it;
    # their currents change by dV/V_A, which the loop sees as a current-ratio error in
    # dVBE = U_T ln(n I1/I2): dI/I = (1/V_Ap + 1/V_An) U_T/dVBE per volt, on the PTAT share.
    set vap [T pfet_01v8 va tt 27 $Lp]
    set share [expr {$iq/$ibr}]
    # VDD reaches the branches through r_DS of MP1/MP2 (equal, so it cancels to first order) and
    # through the amplifier's finite CMRR; bound it by the unmatched part, 10 % of 1/V_A.
    set sl [expr {0.1/$vap * [::itslope::eq::ut 27]/$dv27 * $share + 0.1/$vap}]
    val ref_line $sl
    say $b "Line sensitivity (1/I) dI/dVDD ~ 0.1/V_Ap (1 + U_T/dVBE x PTAT share) = [format %.3g [expr {$sl*100}]] %/V (10 % mismatch of MP1/MP2 r_DS, V_A at L=$Lp)"
    # Start-up time: the start-up current charges the gate lines; then the loop settles.
    set cox [T pfet_01v8 cgg_area tt 27 $Lp]
    set cgp [expr {$cox*$wp*$Lp*2*8}]     ;# MP1, MP2 and about six copies on the PG line
    set vtp [T pfet_01v8 vth ss $tmin $Lp]
    set cgn 0.0
    set ist 0.5e-6
    set tsu [expr {$cgp*($vtp+$vovp)/$ist + 10.0*$cgp/([gm pfet_01v8 $ibr $vovp $Lp])}]
    val ref_tsu $tsu; val ref_cgate [expr {$cgp+$cgn}]
    say $b "Start-up: PG line [eng $cgp F] pulled [fmt [expr {$vtp+$vovp}]] V by [eng $ist A] (MNS1), then 10 tau of C/g_m: t_su ~ [eng $tsu s] (20 us row)"
    predict startup $tsu s "ss/[expr {int($tmin)}] degC, VDD ramp 0->[fmt [getval vddmin]] V" "hand estimate; bench checks"
}
