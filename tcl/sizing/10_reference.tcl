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
    variable _Tt
    set key [list $dev $param $corner $temp $L]
    if {[info exists _Tt($key)]} { return $_Tt($key) }
    set _Tt($key) [_Tt $dev $param $corner $temp $L]
}
proc ::itslope::sizing::_Tt {dev param corner temp {L ""}} {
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

# --- Circuit model of the reference (used for the choice of R1, R2 and for the predictions) ---
# pnp emitter law, table-anchored: V_BE(I) = V_BE(1 uA, corner, T) + U_T ln(I / 1 uA);
# dV_BE of Q1 (unit, I1) against Q2 (8 units, I2 in total) = dvbe8(T) + U_T ln(I1/I2).
proc ::itslope::sizing::ref_vbe {c t i} { expr {[Tt pnp_05v5 vbe $c $t] + [::itslope::eq::ut $t]*log($i/1e-6)} }
# Resistor factor against 27 degC from the model card's tc1/tc2 (tnom 25, as the benches apply it).
proc ::itslope::sizing::ref_rho {t} {
    variable _rho
    if {![info exists _rho($t)]} { set _rho($t) [expr {[::itslope::bench::rtc_factor $t]/[::itslope::bench::rtc_factor 27]}] }
    return $_rho($t)
}
# ref_op C T R1 R2 ALPHA -> {I IQ1 IQ2 V}: the intended state. Branch B carries I = I_Q2 + V/R2,
# branch A (1+alpha) I = I_Q1 + V/R2 (same V: the amplifier holds V_A = V_B), so
# I_Q1 = I_Q2 + alpha I, and the dV_BE loop: I_Q2 R1 = dvbe8 + U_T ln(I_Q1/I_Q2).
# Solved for I_Q2 by bisection (the left side rises, the right side falls: one root).
proc ::itslope::sizing::ref_op {c t r1 r2 alpha} {
    set ut [::itslope::eq::ut $t]
    set d8 [Tt pnp_05v5 dvbe8 $c $t]
    set vb0 [Tt pnp_05v5 vbe $c $t]   ;# V_BE at 1 uA: ref_vbe inlined (this loop runs ~10^6 times)
    set lo [expr {log(1e-11)}]; set hi [expr {log(1e-4)}]
    for {set k 0} {$k < 36} {incr k} {
        set x [expr {exp(($lo+$hi)/2.0)}]
        set i [expr {$x + 0.6/$r2}]
        for {set j 0} {$j < 40} {incr j} {
            set i0 $i
            set i [expr {$x + ($vb0 + $ut*log(($x + $alpha*$i)/1e-6))/$r2}]
            if {abs($i - $i0) <= 1e-13*$i} break
        }
        set h [expr {$x*$r1 - $d8 - $ut*log(($x + $alpha*$i)/$x)}]
        if {$h > 0} { set hi [expr {($lo+$hi)/2.0}] } else { set lo [expr {($lo+$hi)/2.0}] }
    }
    list $i [expr {$x + $alpha*$i}] $x [ref_vbe $c $t [expr {$x + $alpha*$i}]]
}
# Figure of merit the architecture keeps flat: I (single) or I*R (dual), at corner C (R scaled by RC).
proc ::itslope::sizing::ref_fom {arch c t r1 r2 alpha {rc 1.0}} {
    set f [expr {$rc*[ref_rho $t]}]
    set i [lindex [ref_op $c $t [expr {$r1*$f}] [expr {$r2*$f}] $alpha] 0]
    expr {$arch eq "dual" ? $i*$f : $i}
}
# R2 for a flat figure of merit at the two temperature ends (bisection on R2/R1).
proc ::itslope::sizing::ref_r2_flat {arch r1 alpha tmin tmax} {
    set lo 1.0; set hi 60.0
    for {set k 0} {$k < 24} {incr k} {
        set m [expr {($lo+$hi)/2.0}]
        set g [expr {[ref_fom $arch tt $tmin $r1 [expr {$m*$r1}] $alpha] - [ref_fom $arch tt $tmax $r1 [expr {$m*$r1}] $alpha]}]
        # more R2 = less V_BE/R2 (CTAT) share: the cold end falls against the hot end
        if {$g > 0} { set lo $m } else { set hi $m }
    }
    expr {$r1*($lo+$hi)/2.0}
}
# EKV-interpolated |V_GS| at current I (n = 1.3; V_TH and K' from the table): spans weak and
# strong inversion, V_GS = V_TH + 2 n U_T ln(exp(sqrt(I/I_S)) - 1), I_S = 2 n K' (W/L) U_T^2.
proc ::itslope::sizing::ref_vgs {dev c t w l i} {
    set ut [::itslope::eq::ut $t]; set n 1.3
    set is [expr {2.0*$n*[Tt $dev kp $c $t $l]*$w/$l*$ut*$ut}]
    expr {[Tt $dev vth $c $t $l] + 2.0*$n*$ut*log(exp(sqrt($i/$is)) - 1.0)}
}

proc ::itslope::sizing::reference {v} {
    set b "Bootstrap reference: dVBE/R (pnp_05v5, res_xhigh_po) with start-up"
    set arch [dict get $v arch]
    set tmin [getval tmin]; set tmax [getval tmax]
    set vmin [getval vddmin]
    set n 8                     ;# emitter ratio: 1:8, laid out 3x3 with the unit in the centre
    set ma 3; set mb 2          ;# source units: MP1 (branch A) 3, MP2 (branch B) 2 = one copy (MPC)
    set alpha [expr {double($ma)/$mb - 1.0}]
    set dv27 [Tt pnp_05v5 dvbe8 tt 27]
    set rpu [T res_xhigh_po_0p35 r_per_um tt 27]
    set rend [T res_xhigh_po_0p35 r_end tt 27]
    set tc1 [T res_xhigh_po_0p35 tc1]; set tc2 [T res_xhigh_po_0p35 tc2]
    # Branch current target: low (the whole analog core has 50 uA), high enough that the
    # resistors stay a few MOhm. dual: R_int's unit (8 units = R_int) fixes the unit resistor.
    set itarget [expr {$arch eq "dual" ? 0.9e-6 : 0.6e-6}]
    # R1 (continuous) for I(tt,27) = itarget with R2 placed for flatness: bisection on R1.
    set lo 20e3; set hi 5e6
    for {set k 0} {$k < 20} {incr k} {
        set r1 [expr {sqrt($lo*$hi)}]
        set r2 [ref_r2_flat $arch $r1 $alpha $tmin $tmax]
        if {[lindex [ref_op tt 27 $r1 $r2 $alpha] 0] > $itarget} { set lo $r1 } else { set hi $r1 }
    }
    if {$arch eq "dual"} {
        set ru [expr {[::itslope::variant::num $v rint]/8.0}]
    } else {
        set ru [expr {$r1/16.0}]         ;# R1 = 16 units: fine steps for R2 and the lift
    }
    set lu [grid [expr {($ru - $rend)/$rpu}] 0.5]
    set ru [expr {$rend + $lu*$rpu}]
    set n1 [expr {max(1, round($r1/$ru))}]
    set r1 [expr {$n1*$ru}]
    set n2 [expr {max(1, round([ref_r2_flat $arch $r1 $alpha $tmin $tmax]/$ru))}]
    set r2 [expr {$n2*$ru}]
    set kq [expr {double($n2)/$n1}]
    lassign [ref_op tt 27 $r1 $r2 $alpha] ibr iq1 iq2 vbe27
    set vref [expr {$ibr*$r2}]
    if {$arch eq "dual"} {
        set target "I*R flat: V = I R2 of a bandgap (dual-slope gain is referred to I_ref R_int, same resistor material: the resistor TC cancels in the product)"
    } else {
        set target "I flat including the resistor's model-card TC (single-slope ramp slope is I/C; the R TC is compensated in I itself)"
    }
    val ref_ibranch $ibr; val ref_r1 $r1; val ref_r2 $r2; val ref_k $kq; val ref_v $vref; val ref_alpha $alpha
    val ru $ru; val ru_l $lu; val ref_n1 $n1; val ref_n2 $n2; val ref_tc1 $tc1; val ref_tc2 $tc2
    val ref_iq1 $iq1; val ref_iq2 $iq2
    say $b "Topology: current-mode dV_BE/R bootstrap (Banba) with ratioed sources. MP1 ($ma units) feeds branch A: RsA, node A = Q1 (1x) with R2A to VSSA; MP2 ($mb units) feeds branch B: RsB, node B = R1 + Q2 (${n}x) with R2B to VSSA. An nfet amplifier holds V_A' = V_B' by driving the common gate line PG; its tail is a copy of the reference (the bootstrap), limited by R_T."
    say $b "Unit resistor res_xhigh_po_0p35 L=[fmt $lu] um: [eng $ru Ohm] ([fmt $rpu] Ohm/um + [eng $rend Ohm] ends, tech table tt/27)"
    say $b "Equations (alpha = $ma/$mb - 1 = [fmt $alpha]): branch B I = I_Q2 + V/R2, branch A (1+alpha) I = I_Q1 + V/R2 -> I_Q1 = I_Q2 + alpha I; loop: I_Q2 R1 = dV_BE8(T) + U_T ln(I_Q1/I_Q2); V = V_BE(I_Q1) = V_BE(1uA) + U_T ln(I_Q1/1uA)"
    say $b "R1 = $n1 units = [eng $r1 Ohm], R2 = $n2 units = [eng $r2 Ohm] (R2/R1 = [fmt $kq 4]); solved at tt/27: I_Q2 = [eng $iq2 A], I_Q1 = [eng $iq1 A], V_BE = [eng $vbe27 V], I = I_br = [eng $ibr A] (target [eng $itarget A]), I R2 = [eng $vref V]"
    say $b "Target: $target"
    say $b "Temperature behaviour intended: [expr {$arch eq "dual" ? "I*R flat over -40..125 degC (I itself falls with the resistor's negative TC)" : "I flat over -40..125 degC with the resistor's TC (I*R is not flat)"}]; R2 placed so the figure is equal at [expr {int($tmin)}] and [expr {int($tmax)}] degC"
    say $b "Resistor TC from the model card (not simulated by ngspice; the benches lengthen each resistor body): tc1 = [fmt $tc1] /K, tc2 = [fmt $tc2] /K^2"
    # Spread over passive corners and temperature, from the same circuit equations.
    set worst 0; set wc ""; set rows {}
    set f0 [ref_fom $arch tt 27 $r1 $r2 $alpha]
    foreach c {tt ll hh hl lh} {
        set rc [expr {[T res_xhigh_po_0p35 r_per_um $c 27]/$rpu}]
        foreach t [list $tmin 27 $tmax] {
            set e [expr {[ref_fom $arch $c $t $r1 $r2 $alpha $rc]/$f0 - 1.0}]
            val ref_err,$c,[expr {int($t)}] $e
            lappend rows "$c/[expr {int($t)}]:[format %+.2f [expr {100*$e}]]%"
            if {abs($e) > abs($worst)} { set worst $e; set wc "$c/[expr {int($t)}] degC" }
        }
    }
    val ref_err_worst $worst; val ref_err_corner $wc
    say $b "[expr {$arch eq "dual" ? "I*R" : "I"}] over corners (pnp/resistor sections) and temperature: [join $rows { }]"
    say $b "Worst [format %+.2f [expr {100*$worst}]] % at $wc"
    # --- MOS sizes ---
    set Lp 4.0
    set wp [grid [expr {[wl_for pfet_01v8 [expr {$ibr/$mb}] 0.1 $Lp]*$Lp}]]
    # Amplifier: tail I/4 (one source unit I/$mb into the diode MNB of 2 tail units): enough
    # slew for C_C at start-up, g_m small enough that C_C stays below 1 pF.
    set nbt 2
    set itail [expr {$ibr/$mb/$nbt}]
    set La 4.0; set wa 1.0                        ;# pair: area for offset (Pelgrom), weak inversion
    # Loads wide (W/L = 4, deep weak inversion): V_SG ~ V_TH - 0.09 V leaves AD room above the
    # pair's tail node at -40 degC / VDD_min; area 16 um^2 for a 2 mV sigma.
    set Ll 2.0; set wal 8.0
    set Lt 2.0; set wt 0.42
    # Second stage: MO (nfet) with R_O in its source sinks the current of the diode MPD ($mb units
    # = I): I_MO ~ (V_O1 - V_GS)/R_O beyond g_m R_O >> 1, so R_O sets the stage's transconductance
    # and caps the current the loop can ask for (no high-current state). I R_O ~ 0.2 V.
    # MO wide (weak inversion): O1 = V_GS(MO) + I R_O ~ 0.8 V, the level MNS3 precharges O1 to.
    set no [expr {max(1, round(0.2/($ibr*$ru)))}]
    set ro [expr {$no*$ru}]
    set Lo 1.0; set wo 2.0
    # --- Common-mode lift and headroom. RsA:RsB = $mb:$ma units x j so both lifts are I RsB. ---
    set best -1e9; set bj 1
    for {set j 1} {$j <= 12} {incr j} {
        set rs [expr {$ma*$j*$ru}]
        set m [ref_margins $rs $r1 $r2 $alpha $ibr $wp $Lp $mb $wa $La $itail $wal $Ll $wo $Lo $ro $tmin $tmax $vmin]
        if {[lindex $m 0] > $best} { set best [lindex $m 0]; set bj $j; set bm $m }
    }
    set nsa [expr {$mb*$bj}]; set nsb [expr {$ma*$bj}]
    set rs [expr {$nsb*$ru}]
    lassign $bm mworst amp_c src_c tail_h wcc wch pg_c a1_c t_c o1_c ad_c a1_h t_h
    val ref_headroom $mworst; val ref_irs [expr {$ibr*$rs}]
    say $b "Common-mode lift: RsA = $nsa units, RsB = $nsb units (MP1:MP2 = $ma:$mb, so both lift I RsB = [fmt [expr {$ibr*$rs}]] V at tt/27); chosen to maximise the smallest margin below"
    say $b "Headroom at [expr {int($tmin)}] degC, [fmt $vmin] V (worst FET corner $wcc): PG = VDD - V_SG(MP) = [fmt $pg_c] V (MO needs 4U_T); A' = V_BE + lift = [fmt $a1_c] V; tail node T = A' - V_GS(MA1) = [fmt $t_c] V; O1 = V_GS(MO) + I R_O = [fmt $o1_c] V, AD = VDD - V_SG(MA3) = [fmt $ad_c] V: pair margin min(O1, AD) - T - 4U_T = [fmt $amp_c] V; source margin VDD - A' - 4U_T = [fmt $src_c] V"
    say $b "Headroom at [expr {int($tmax)}] degC (worst $wch): A' = [fmt $a1_h] V, T = [fmt $t_h] V; tail margin T - 4U_T = [fmt $tail_h] V (V_GS, V_SG: EKV interpolation on the table's V_TH and K')"
    if {$mworst < 0} {
        note "reference: headroom margin [fmt $mworst] V < 0 at VDD_min [fmt $vmin] V (see the headroom lines): the amplifier leaves saturation there"
    }
    # --- Operating states and start-up ---
    set avn [T nfet_01v8 avt tt_mm 27 1]
    set sos [expr {sqrt(2.0)*[::itslope::eq::pelgrom $avn [expr {2*$wa}] $La]}]
    set vrel_lo 1e9
    foreach c {tt ss ff sf fs} { foreach t [list $tmin 27 $tmax] {
        set vrel_lo [expr {min($vrel_lo, [ref_vgs nfet_01v8 $c $t 4.0 1.0 1e-6])}]
    } }
    set esc [expr {$alpha*max(0.0, $vrel_lo - $ibr*$rs*[ref_rho $tmax])/(1.0+$alpha)}]
    val ref_offset_sigma $sos; val ref_escape $esc
    say $b "States (loop broken at PG; f = V_A' - V_B' against the branch current I): (1) I ~ 0: nothing conducts and the amplifier's bootstrapped tail is off -- the start-up holds PG low (MPS charges X, MNS1 pulls PG, MNS3 lifts O1 so MO conducts) until A' passes V_GS of MNS2, which then discharges X: release only once the core's A' node is up"
    say $b "(2) pnps not yet conducting (V < V_BE): both branches are resistors, f = V_A - V_B = alpha I R2 > 0: the amplifier raises I. (With MP1 = MP2 this was f = 0, a continuum decided by the amplifier's offset: the landed design's low states.) At release V_A >= V_GS(MNS2, 1 uA) - lift >= [fmt [expr {$vrel_lo - $ibr*$rs*[ref_rho $tmax]}]] V, so f >= alpha/(1+alpha) V_A = [eng $esc V] against the pair's offset sigma [eng $sos V] (Pelgrom, A_VT from the table)"
    say $b "(3) pnps conducting: f = dV_BE8 + U_T ln(I_Q1/I_Q2) - I_Q2 R1 falls monotonically through zero once: the one intended state. (4) I large: B' rises first (the R1 + Q2 path is the higher impedance), f < 0, O1 falls, MO lets PG rise; MO's current is capped near (V_O1 - V_GS)/R_O, so the loop never asks for the current that would saturate MP2 (the landed design's high state: a starved amplifier with its inputs at VDDA). Hence one state; the ref bench counts them."
    # Line sensitivity: A' = B' by the loop; the sources' r_DS mismatch and the pair's CMRR remain.
    set vap [T pfet_01v8 va tt 27 $Lp]
    set sl [expr {0.1/$vap}]
    val ref_line $sl
    say $b "Line sensitivity (1/I) dI/dVDD ~ 0.1/V_Ap = [format %.3g [expr {$sl*100}]] %/V (A' = B' by the loop; 10 % r_DS mismatch of MP1/MP2, V_A at L=$Lp); an output copy adds its own 1/V_Ap = [format %.3g [expr {100.0/$vap}]] %/V of its drain voltage"
    # Loop: first stage g_m1 (weak inversion, I/32 per side), core transimpedance r_B - r_A
    # (branch B: R2 || (R1 + U_T/I_Q2); branch A: (1+alpha)(R2 || U_T/I_Q1)), second stage 1/R_O.
    set ut27 [::itslope::eq::ut 27]
    set zb [expr {1.0/(1.0/$r2 + 1.0/($r1 + $ut27/$iq2))}]
    set za [expr {(1.0+$alpha)/(1.0/$r2 + $iq1/$ut27)}]
    set gm1 [expr {($itail/2)/(1.3*$ut27)}]
    set cc_f [expr {$gm1*($zb-$za)/$ro/(2*3.14159265*1e6)}]
    set ccw [expr {max(5.0, round(sqrt($cc_f/2.0e-15)*2)/2.0)}]
    set ccv [expr {2.0e-15*$ccw*$ccw}]
    set gbw [expr {$gm1*($zb-$za)/$ro/(2*3.14159265*$ccv)}]
    val ref_gbw $gbw
    say $b "Loop: g_m1 = [eng $gm1 S] (tail I/[expr {$mb*$nbt}] = [eng $itail A]) x core r_B - r_A = [eng [expr {$zb-$za}] Ohm] / R_O [eng $ro Ohm] over C_C [eng $ccv F] at O1: unity gain ~ [eng $gbw Hz], below the core's slow node B (~R2 || R1 x the pnp x8 capacitance)"
    # Start-up time: the kick pulls PG down; then the loop settles (slew of O1 by the tail into C_C).
    set cox [T pfet_01v8 cgg_area tt 27 $Lp]
    set cgp [expr {$cox*$wp*$Lp*($ma + $mb + 1 + $mb + $mb*5)}]
    set vtp [T pfet_01v8 vth ss $tmin $Lp]
    set ist [expr {0.5*[T nfet_01v8 kp ss $tmin 8]*0.42/8*pow($vmin - [T nfet_01v8 vth ss $tmin 8], 2)}]
    set tsu [expr {$cgp*$vtp/$ist + log(100.0)/(2*3.14159265*$gbw)}]
    val ref_tsu $tsu; val ref_cgate $cgp
    say $b "Start-up: PG line [eng $cgp F] pulled [fmt $vtp] V by MNS1 ([eng $ist A] at ss/[expr {int($tmin)}] degC/[fmt $vmin] V), O1 precharged by MNS3 meanwhile (no slew of C_C by the small tail), then ln(100) loop time constants 1/(2 pi f_u) for 1 %: t_su ~ [eng $tsu s] (20 us row; the ref bench measures every ramp)"
    predict startup $tsu s "ss/[expr {int($tmin)}] degC, VDD ramp 0->[fmt $vmin] V" "hand estimate; bench checks"
    set icore [expr {(($ma + $mb)/double($mb) + 1.0 + 0.5)*$ibr + 0.05e-6}]
    val ref_icore $icore
    say $b "Reference core current: branches (1 + [fmt [expr {1+$alpha}]]) I + second stage I + tail bias I/2 + start-up leak ~50 nA = [eng $icore A] at tt/27 (each output copy adds I)"
    # --- Devices ---
    dev ref MP1 pfet_01v8 w $wp l $Lp nf 1 mult $ma role "current source, branch A ($ma units), CC with MP2"
    dev ref MP2 pfet_01v8 w $wp l $Lp nf 1 mult $mb role "current source, branch B ($mb units)"
    dev ref MPC pfet_01v8 w $wp l $Lp nf 1 mult $mb role "copy: outputs (per copy, = I)"
    dev ref MPD pfet_01v8 w $wp l $Lp nf 1 mult $mb role "diode setting PG, fed by MO"
    dev ref MPT pfet_01v8 w $wp l $Lp nf 1 mult 1 role "tail bias copy (one unit, I/$mb)"
    dev ref MA1 nfet_01v8 w $wa l $La nf 1 mult 2 role "amplifier input (A'), CC with MA2"
    dev ref MA2 nfet_01v8 w $wa l $La nf 1 mult 2 role "amplifier input (B')"
    dev ref MA3 pfet_01v8 w $wal l $Ll nf 1 mult 1 role "amplifier load (diode)"
    dev ref MA4 pfet_01v8 w $wal l $Ll nf 1 mult 1 role "amplifier load, output O1"
    dev ref MA5 nfet_01v8 w $wt l $Lt nf 1 mult 1 role "amplifier tail (bootstrap bias, 1/$nbt of MNB)"
    dev ref MNB nfet_01v8 w $wt l $Lt nf 1 mult $nbt role "tail bias diode ($nbt units)"
    dev ref RT res_xhigh_po_0p35 l $lu mult 1 series $nsb role "tail-bias limiter"
    dev ref MO nfet_01v8 w $wo l $Lo nf 1 mult 1 role "second stage: sinks the PG diode's current"
    dev ref RO res_xhigh_po_0p35 l $lu mult 1 series $no role "second-stage degeneration R_O (caps the loop's current)"
    dev ref CC cap_mim_m3_1 w $ccw l $ccw mf 1 role "compensation at O1"
    dev ref Q1 pnp_05v5_W3p40L3p40 m 1 role "unit pnp"
    dev ref Q2 pnp_05v5_W3p40L3p40 m $n role "pnp x$n (3x3 around Q1)"
    dev ref R1 res_xhigh_po_0p35 l $lu mult 1 series $n1 role "dVBE resistor, $n1 units in series"
    dev ref R2A res_xhigh_po_0p35 l $lu mult 1 series $n2 role "VBE/R2 branch A"
    dev ref R2B res_xhigh_po_0p35 l $lu mult 1 series $n2 role "VBE/R2 branch B"
    dev ref RSA res_xhigh_po_0p35 l $lu mult 1 series $nsa role "common-mode lift, branch A"
    dev ref RSB res_xhigh_po_0p35 l $lu mult 1 series $nsb role "common-mode lift, branch B"
    dev ref MPS pfet_01v8 w 0.42 l 20 nf 1 mult 1 role "start-up pull-up (always on, tens of nA)"
    dev ref MNS1 nfet_01v8 w 0.42 l 8 nf 1 mult 1 role "start-up kick: pulls PG low while X is high"
    dev ref MNS2 nfet_01v8 w 4 l 1 nf 1 mult 1 role "start-up release: on once the amplifier input A' is above V_GS (core running)"
    dev ref MNS3 nfet_01v8 w 0.42 l 1 nf 1 mult 1 role "start-up precharge of O1 (follower from VDDA, gate X): C_C is not slewed by the small tail"
    say $b "Sources pfet W/L = [fmt $wp]/[fmt $Lp] per unit (I/$mb each, V_ov 0.1 V); pair nfet [fmt $wa]/[fmt $La] x2, loads [fmt $wal]/[fmt $Ll], tail [fmt $wt]/[fmt $Lt] (MNB x$nbt); MO [fmt $wo]/[fmt $Lo], R_O = $no units, R_T = $nsb units, C_C [fmt $ccw] x [fmt $ccw] um MIM"
}

# ref_margins -> {worst pair_cold src_cold tail_hot corner_cold corner_hot pg a1 t o1 ad a1hot thot}
proc ::itslope::sizing::ref_margins {rs r1 r2 alpha ibr wp Lp mb wa La itail wal Ll wo Lo ro tmin tmax vmin} {
    set amp 1e9; set src 1e9; set tail 1e9
    foreach c {tt ss ff sf fs} {
        set t $tmin; set ut [::itslope::eq::ut $t]
        set f [ref_rho $t]
        lassign [ref_op tt $t [expr {$r1*$f}] [expr {$r2*$f}] $alpha] i iq1
        set pg [expr {$vmin - [ref_vgs pfet_01v8 $c $t $wp $Lp [expr {$i/$mb}]]}]
        set a1 [expr {[ref_vbe tt $t $iq1] + $i*$rs*$f}]
        set tn [expr {$a1 - [ref_vgs nfet_01v8 $c $t [expr {2*$wa}] $La [expr {$itail/2}]]}]
        set o1 [expr {[ref_vgs nfet_01v8 $c $t $wo $Lo $i] + $i*$ro*$f}]
        set ad [expr {$vmin - [ref_vgs pfet_01v8 $c $t $wal $Ll [expr {$itail/2}]]}]
        set ma [expr {min($o1, $ad) - $tn - 4*$ut}]
        set ms [expr {min($vmin - $a1 - 4*$ut, $pg - 4*$ut)}]
        if {min($ma,$ms) < min($amp,$src)} { set amp $ma; set src $ms; set wcc $c; set pgc $pg; set a1c $a1; set tc $tn; set o1c $o1; set adc $ad }
        set t $tmax; set ut [::itslope::eq::ut $t]
        set f [ref_rho $t]
        lassign [ref_op tt $t [expr {$r1*$f}] [expr {$r2*$f}] $alpha] i iq1
        set a1 [expr {[ref_vbe tt $t $iq1] + $i*$rs*$f}]
        set tn [expr {$a1 - [ref_vgs nfet_01v8 $c $t [expr {2*$wa}] $La [expr {$itail/2}]]}]
        set mt [expr {$tn - 4*$ut}]
        if {$mt < $tail} { set tail $mt; set wch $c; set a1h $a1; set th $tn }
    }
    list [expr {min($amp, $src, $tail)}] $amp $src $tail $wcc $wch $pgc $a1c $tc $o1c $adc $a1h $th
}
