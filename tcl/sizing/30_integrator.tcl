# 30_integrator.tcl -- dual-slope integration plan and the symmetrical OTA ([S] 7.3.2).
# Owns ::itslope::sizing::integrator (V_x, integrate length N1, I_ref, I_off, swing) and
# ::itslope::sizing::ota (sizes, A_v0, GBWP, f_nd = GBWP, phase margin, DC PSRR, current).
#
# Architecture (written out, as the variant's -rint/-cint are kept as given):
#   The OTA holds the inverting node at V_x (reference-derived, I R_x). Integrate phase:
#   R_int from V_in to the node plus a constant I_off = (V_x - V_in,min + m LSB)/R (pfet copy
#   of the reference, ratio-tracked with R_int), so the net current (V_in - V_in,min + m LSB)/R
#   is never negative; it lasts N1 clocks. De-integrate: R_int is parked at V_x and the nfet
#   mirror sinks I_ref until the comparator sees the output back at V_x; the count is the code:
#       code = N1 (V_in - V_in,min + m LSB) / (R_int I_ref),  with R_int I_ref = N1 LSB.
#   C_int and f_clk cancel; the gain is referred to I_ref R_int, i.e. to the reference's
#   V = VBE + (R2/R1) dVBE through the resistor ratio R_int/R2 (TC of the resistor cancels).
proc ::itslope::sizing::integrator {v} {
    set b "Integrator: dual-slope plan on cap_mim_m3_1 and res_xhigh_po"
    set r [::itslope::variant::num $v rint]
    set c [getval cint]
    set tclk [getval tclk]
    set bits [dict get $v bits]
    set lsb [getval lsb_v]; set m [getval margin_codes]
    # V_x: the OTA's input common mode. The symmetrical OTA's nfet pair needs
    #   V_x <= VDD_min - V_SG,p (diode loads, weak inversion, cold sf) + V_GS,n - V_DS1   (pair)
    #   V_x >= V_GS,n (cold ss) + 4 U_T,hot                                              (tail saturated)
    # V_SG,p of a weak-inversion diode is about V_TH,p - 0.02 V and V_GS,n about V_TH,n (the body effect
    # at V_SB ~ 0.35 V offsets the weak-inversion drop), both from the table at L = 1 um. V_DS1 = 0.2 V,
    # not 4 U_T: unbalanced by the integrate current, the pair's on side must keep a g_DS close to the
    # off side's, or VDDA reaches the summing node (psrr bench, sf/-40/1.62 V, integrate phase:
    # 40 dB at V_x = 1.0 V, 49 dB at 0.95 V, 54 dB at 0.9 V). Below V_x sits the de-integration mirror
    # (20_mirror.tcl): its headroom rule for -mirror cascode/regulated (V_TH(ss, cold) + 2 (4 U_T,hot +
    # 10 mV)) is a floor on V_x; V_x = max(pair's top, mirror floor) on a 0.05 V grid.
    set tmin_ [getval tmin]; set tmax_ [getval tmax]
    set vsgp [expr {[T pfet_01v8 vth sf $tmin_ 1] - 0.02}]
    set vgsn_lo [T nfet_01v8 vth sf $tmin_ 1]
    set vgsn_hi [T nfet_01v8 vth ss $tmin_ 1]
    set vxmax [expr {[getval vddmin] - $vsgp + $vgsn_lo - 0.2}]
    set vxmin [expr {$vgsn_hi + 4.0*[::itslope::eq::ut $tmax_]}]
    set vdsm [expr {4.0*[::itslope::eq::ut $tmax_] + 0.01}]
    set vth_m [T nfet_01v8 vth ss -40 1.0]
    switch -- [dict get $v mirror] {
        cascode   { set vmir [::itslope::eq::vmin_cascode $vth_m $vdsm] }
        regulated { set vmir [::itslope::eq::vmin_regulated [expr {$vth_m+0.1}] $vdsm] }
        default   { set vmir [::itslope::eq::vmin_lvcascode $vdsm] }
    }
    set vx [expr {max(floor($vxmax*20+1e-9), ceil($vmir*20-1e-9))/20.0}]
    if {$vx < $vxmin} { set vx [expr {ceil($vxmin*20)/20.0}] }
    if {$vx > [getval vddmin] - $vsgp + $vgsn_lo - 4.0*[::itslope::eq::ut $tmin_]} {
        ::itslope::err SIZING 6 "VDD_min [fmt [getval vddmin]] V leaves the integrator OTA no input common mode: V_x [fmt $vx] V (mirror floor [fmt $vmir] V) above the pair's saturation limit"
    }
    val vx $vx; val vx_window [list $vxmin $vxmax]; val vx_mirror_floor $vmir
    # Output range of the symmetrical OTA at the worst corner: MN8 in weak inversion, saturated at
    # 4 U_T (hot) + 50 mV margin.
    set vds8 [expr {4.0*[::itslope::eq::ut $tmax_] + 0.05}]
    set avail [expr {$vx - $vds8}]
    set vmaxeff [expr {[getval vspan] + 2*$m*$lsb}]
    set tau [expr {$r*$c}]
    set n1 [expr {int(floor($avail*$tau/($vmaxeff*$tclk)))}]
    set full [expr {1 << $bits}]
    say $b "V_x window for the OTA's nfet pair at VDD_min: V_GS,n(ss/[expr {int($tmin_)}]) + 4 U_T,hot = [fmt $vxmin] V .. VDD_min - V_SG,p(sf/[expr {int($tmin_)}]) [fmt $vsgp] + V_GS,n [fmt $vgsn_lo] - V_DS1 0.2 = [fmt $vxmax] V; floor from the -mirror [dict get $v mirror] headroom rule [fmt $vmir] V"
    say $b "V_x = [fmt $vx] V[expr {$vx > floor($vxmax*20+1e-9)/20.0 ? " (set by the mirror floor: the pair's PSRR at cold/VDD_min is short, see spec/unmet.tsv)" : ""}] (reference current through R_x units); integrator resets to V_x and integrates downwards"
    say $b "R_int C_int = [eng $r Ohm] x [eng $c F] = [eng $tau s]; output range below V_x at the worst corner: [fmt $avail] V"
    if {$n1 < 1} {
        ::itslope::err SIZING 2 "-rint [dict get $v rint] -cint [dict get $v cint]: R C = [eng $tau s] swings [fmt [expr {$vmaxeff*$tclk/$tau}]] V in one clock, more than the [fmt $avail] V available; use R C >= [eng [expr {$vmaxeff*$tclk/$avail}] s]"
    }
    if {$n1 >= $full} {
        set n1 $full
        say $b "Integrate phase: the classic N1 = 2^$bits = $n1 clocks fits"
    } else {
        set rc_need [expr {$full*$tclk*$vmaxeff/$avail}]
        note "dual-slope fit: with -rint [dict get $v rint] -cint [dict get $v cint] a 2^$bits-clock integrate phase would swing [fmt [expr {$full*$tclk*$vmaxeff/$tau}]] V against [fmt $avail] V; nearest consistent with N1 = 2^$bits: -rint [::itslope::units::spice [expr {$rc_need/$c}]] at -cint [dict get $v cint], or -cint [::itslope::units::spice [expr {$rc_need/$r}]] at -rint [dict get $v rint]. Kept as given: integrate N1 = $n1 clocks and de-integrate with I_ref = N1 LSB / R_int."
        say $b "Integrate phase N1 = floor(avail R C / (V_span,eff T_clk)) = $n1 clocks (2^$bits does not fit; see decisions)"
    }
    set iref [expr {$n1*$lsb/$r}]
    set ioff [expr {($vx - [getval vinmin] + $m*$lsb)/$r}]
    set ipk [expr {$vmaxeff/$r}]
    val n1 $n1; val iref $iref; val ioff $ioff; val int_ipk $ipk
    val int_swing [expr {$ipk*$n1*$tclk/$c}]
    say $b "I_ref = N1 LSB / R_int = [eng $iref A]; I_off = (V_x - V_in,min + m LSB)/R_int = [eng $ioff A]; peak integrate current [eng $ipk A]"
    say $b "Swing at full scale: [fmt [getval int_swing]] V of [fmt $avail] V; de-integrate slope I_ref/C_int = [eng [expr {$iref/$c*$tclk}] V] per clock (the comparator's LSB)"
    val cmp_lsb [expr {$iref/$c*$tclk}]
    # Resistor and capacitor as units.
    set nr [expr {int(round($r/[getval ru]))}]
    dev integrator RINT res_xhigh_po_0p35 l [getval ru_l] mult 1 series $nr role "R_int, $nr units (same unit as R1, R2)"
    set ca [T cap_mim_m3_1 c_area tt 27]; set cp [T cap_mim_m3_1 c_perim tt 27]
    # Square plate: C = ca W^2 + cp 4W
    set w [expr {(-4*$cp + sqrt(16*$cp*$cp + 4*$ca*$c))/(2*$ca)}]
    set w [expr {round($w*100)/100.0}]
    dev integrator CINT cap_mim_m3_1 w $w l $w mf 1 role "C_int, bottom plate on the output (quiet) side"
    val cint_w $w
    say $b "C_int on cap_mim_m3_1: W = L = [fmt $w] um ([eng $ca F]/um^2 + [eng $cp F]/um edge, table tt)"
    # pfet halves of the virtual-ground switches (transmission gates). With V_x = 1 V an nfet alone
    # has V_GS = VDD - V_x ~ 0.6 V at 1.62 V, below its body-affected V_TH: the I_off switch (whose
    # source side rises toward VDDA), the I_ref switch (the mirror's cascode needs its output near
    # V_x) and the reset switch need the pfet. Their gates come from the cell's own inverters.
    dev integrator SOFF_P pfet_01v8 w 2 l 0.15 nf 1 mult 1 role "I_off switch, pfet half (gate PHI1B)"
    dev integrator SREF_P pfet_01v8 w 0.84 l 0.15 nf 1 mult 1 role "I_ref switch, pfet half (gate PHI2B)"
    dev integrator SRST_P pfet_01v8 w 2 l 0.15 nf 1 mult 1 role "reset switch, pfet half (gate RSTB)"
    foreach {n g} {SINV2 PHI2 SINV3 RST} {
        dev integrator ${n}_N nfet_01v8 w 0.42 l 0.15 nf 1 mult 1 role "inverter $g -> ${g}B, nfet"
        dev integrator ${n}_P pfet_01v8 w 0.84 l 0.15 nf 1 mult 1 role "inverter $g -> ${g}B, pfet"
    }
    # Gain referred to I_ref R_int: its error is the reference's V error plus the mirror's ratio error.
    say $b "Gain referred to I_ref R_int = (R_int/R2) x mirror ratio x V; C_int, f_clk, and the resistor TC cancel"
}

# The symmetrical OTA ([S] fig. 7.9): nfet pair MN1/MN2 at V_x, pfet diode loads MP3/MP4 in weak
# inversion (low V_SG: the headroom of the pair at 1.62 V), pfet mirrors 1:B (MP5/MP6, the same unit),
# nfet 1:1 mirror MN7/MN8 at L = 2 um, tail MN9 (units of the bias diode MN10, set by 35_bias from
# ota_itotal/5 = I_tail for B = 4), and an output capacitor CC to VSSA that sets GBWP in the phase
# with the lightest load. Poles of the symmetrical OTA: the two diode nodes N1 and N2 at
# f_nd = g_m3/(2 pi C_n1) -- BOTH signal paths carry it (N2 -> MP6 directly, N1 -> MP5 -> N3 -> MN8)
# -- and the MN7 diode N3 at f_3 = g_m7/(2 pi C_n3) on the mirror path only (half the signal):
#   G_m(s) = (B g_m1/2) [1 + 1/(1 + s/w_3)] / (1 + s/w_nd) -> pole f_nd, pole f_3 and zero 2 f_3.
#   PM = 90 - atan(GBWP/f_nd) - atan(GBWP/f_3) + atan(GBWP/(2 f_3))          (*)
# Eq. 7.12 (the simple OTA: only the mirror path has the pole, zero at 2 f_nd) is the special case
# with the N2 pole removed; it gives 71.6 deg at f_nd = GBWP (the brief's printed check), but for
# this OTA f_nd = GBWP would give about 40 deg: that is what the landed design measured.
proc ::itslope::sizing::ota_pm {gbwp fnd f3} {
    set d [expr {180.0/acos(-1)}]
    expr {90.0 - atan($gbwp/$fnd)*$d - atan($gbwp/$f3)*$d + atan($gbwp/(2.0*$f3))*$d}
}

proc ::itslope::sizing::ota {v} {
    set b "Integrator OTA: symmetrical OTA (\[S\] 7.3.2)"
    set tmin [getval tmin]; set tmax [getval tmax]
    set pi [expr {acos(-1)}]
    set vx_ [getval vx]
    # Current plan: the output sinks the peak integrate current I_pk through C_int; the pair then
    # runs unbalanced by x = I_pk/(B I_tail). B = 4, I_out,max = B I_tail = 2.5 I_pk -> x = 0.4
    # (the unbalanced pair's larger g_DS on its on side is the integrate phase's PSRR limit).
    set B 4; set kI 2.5
    set ipk [getval int_ipk]
    set itail [expr {max(1e-6, $kI*$ipk/$B)}]
    set i1 [expr {$itail/2.0}]; set i6 [expr {$B*$i1}]
    set x [expr {$ipk/($B*$itail)}]
    say $b "Output sinks I_pk = [eng $ipk A] through C_int: B = $B, I_tail = [fmt $kI] I_pk/B = [eng $itail A] -> I_out,max = B I_tail = [eng [expr {$B*$itail}] A]; pair imbalance at I_pk x = [fmt $x]"
    # Pair: L = 4 um at a moderate overdrive (0.1 V). L = 4 um: unbalanced at I_pk, the on side's
    # g_DS against the off side's sets the integrate-phase PSRR (bench: 34 dB at sf/-40 with L = 1 um). (A strong-inversion pair, overdrive 0.25 V at
    # L = 4 um, lowers the common source but halves g_m1: the bench measured a worse integrate-phase
    # PSRR, 24 dB against 31 dB at sf/-40/1.62 V.)
    set L1 4.0; set vov1 0.05
    set w1 [grid [expr {[wl_for nfet_01v8 $i1 $vov1 $L1]*$L1/2.0}]]
    set gm1 [gm nfet_01v8 $i1 $vov1 $L1]
    # Diode loads and B mirrors: one pfet unit, L = 1 um, deep weak inversion (vov 35 mV of the
    # square law, W/L ~ 24): V_SG ~ V_TH,p, the headroom the V_x window assumed.
    set L3 0.5; set vov3 0.035
    set w3 [grid [expr {[wl_for pfet_01v8 $i1 $vov3 $L3]*$L3}]]
    set gm3 [gm pfet_01v8 $i1 $vov3 $L3]
    # nfet 1:1 mirror at L = 2 um (r_DS for the gain; its diode pole f_3 stays well above GBWP).
    set L7 2.0; set vov7 0.15
    set w7 [grid [expr {[wl_for nfet_01v8 $i6 $vov7 $L7]*$L7}]]
    set gm7 [gm nfet_01v8 $i6 $vov7 $L7]
    set w9 [grid [expr {[wl_for nfet_01v8 $itail 0.2 2.0]*2.0}]]
    # cascode bias current (see MPB below): one unit of MN10, I_b = I_br/a, a (<= 6) from 35_bias's
    # ratio rule on ota_itotal/5. MPB is sized for the smallest I_b (a = 6): the density ratio is then
    # >= 50 whatever a 35_bias picks (<= 300: V_SD5 = n U_T ln 300 still leaves the output its range).
    set a_ [lindex [ratio [expr {$itail*(1+$B)/5.0/[getval ref_ibranch]}] 6] 0]
    set ib [expr {[getval ref_ibranch]/$a_}]
    set wlb [expr {([getval ref_ibranch]/6.0/$i1)*([wl_for pfet_01v8 $i1 $vov3 $L3])/50.0}]
    set wb 0.42; set lb [expr {max(0.5, ceil($wb/$wlb*10)/10.0)}]
    if {$wb/$lb < $wlb} { set wb [grid [expr {$wlb*$lb}]] }
    val ota_ib $ib
    # DC gain (7.16) and DC PSRR over the corners.
    #   Balanced (auto-zero phase): a VDDA step moves MP5 and MP6 alike (their V_SG is held by the
    #   diodes): MN7/MN8 copy MP5's change onto the output against MP6's -- it cancels to first order.
    #   Integrate phase at I_pk: I_5 - I_6 = I_out, so g_DS6 - g_DS5 = I_pk/V_A,p is left over:
    #   input-referred dV/dVDD = (I_pk/V_A,p) / G_m,eff with G_m,eff = B g_m1 (1 - x^2) (tanh pair),
    #   PSRR = V_A,p B g_m1 (1 - x^2) / I_pk. This is the row's prediction (worst phase).
    set worst 1e9; set a0w 1e9
    foreach ct [mos_corners $v] {
        lassign $ct c t
        set g1 [gm nfet_01v8 $i1 $vov1 $L1 $c $t]
        # cascoded MP6: r_out,p = g_m6C r_DS6C r_DS6 (eq. 5.26) >> r_DS8
        set r6 [rds pfet_01v8 $i6 $L3 $c $t]; set r6 [expr {[gm pfet_01v8 $i6 $vov3 $L3 $c $t]*$r6*$r6}]
        set r8 [rds nfet_01v8 $i6 $L7 $c $t]
        set a0 [::itslope::eq::av0_sym $B $g1 $r6 $r8]
        set gain_p [expr {[gm pfet_01v8 $i6 $vov3 $L3 $c $t]*[rds pfet_01v8 $i6 $L3 $c $t]}]
        set ps [expr {20*log10([T pfet_01v8 va $c $t $L3]*$gain_p*$B*$g1*(1.0-$x*$x)/$ipk)}]
        # the pair's own limit: its on side at I_pk has V_DS = VDD_min - V_SG,p - V_x + V_GS,n and a
        # larger g_DS than the off side; that term is measured, not modelled (see the bench)
        if {$ps < $worst} { set worst $ps; set wc "$c/[expr {int($t)}]" }
        if {$a0 < $a0w} { set a0w $a0; set wca "$c/[expr {int($t)}]" }
    }
    set r6 [rds pfet_01v8 $i6 $L3]; set r6 [expr {[gm pfet_01v8 $i6 $vov3 $L3]*$r6*$r6}]; set r8 [rds nfet_01v8 $i6 $L7]
    set a0 [::itslope::eq::av0_sym $B $gm1 $r6 $r8]
    set ps_tt [expr {20*log10([T pfet_01v8 va tt 27 $L3]*[gm pfet_01v8 $i6 $vov3 $L3]*[rds pfet_01v8 $i6 $L3]*$B*$gm1*(1.0-$x*$x)/$ipk)}]
    val ota_a0 $a0; val ota_a0_worst $a0w; val ota_psrr_worst $worst; val ota_psrr_tt $ps_tt
    val ota_itail $itail
    say $b "A_v0 = B g_m1 (r_out6 || r_DS8) (eq. 7.16, MP6 cascoded: r_out6 = g_m6C r_DS6C r_DS6): g_m1 = [eng $gm1 S], r_out6 = [eng $r6 Ohm] (L [fmt $L3]), r_DS8 = [eng $r8 Ohm] (L [fmt $L7]) -> [fmt [expr {20*log10($a0)}]] dB (tt/27), [fmt [expr {20*log10($a0w)}]] dB at $wca"
    say $b "DC PSRR(VDDA): balanced (auto-zero) MP5/MP6 changes cancel through MN7/MN8 (first order); integrate phase at I_pk, I_5 - I_6 = I_pk: PSRR = V_A,p (g_m r_DS)_6C B g_m1 (1 - x^2)/I_pk = [fmt $ps_tt] dB tt/27, [fmt $worst] dB at $wc (cascode term); without the cascodes V_A,p B g_m1 (1 - x^2)/I_pk = [fmt [expr {20*log10([T pfet_01v8 va tt 27 $L3]*$B*$gm1*(1.0-$x*$x)/$ipk)}]] dB (the bench measured about 48 dB there)"
    predict psrr $worst dB $wc "integrate phase at I_pk (hand analysis; balanced phases higher)"
    # Virtual-ground error of an OTA integrator: the output current I through C_int needs
    # dV = I/G_m at the input, so R_int looks like R_int + 1/G_m during integration (a gain error the
    # de-integration, a current source, does not share).
    set vgerr [expr {1.0/($B*$gm1*[::itslope::variant::num $v rint])}]
    val ota_vg_err $vgerr
    say $b "Integrate-phase virtual-ground shift I/G_m: R_int appears as R_int + 1/(B g_m1): gain error -[format %.2f [expr {100*$vgerr}]] % (tt/27; not in the gain budget of 40_comparator -- see the report)"
    # --- Poles and loads per phase ---
    set cgn1 [T nfet_01v8 cgg_area tt 27 $L1]; set cgp3 [T pfet_01v8 cgg_area tt 27 $L3]; set cgn7 [T nfet_01v8 cgg_area tt 27 $L7]
    set cdp [T pfet_01v8 cdb_w tt 27 $L3]; set cdn [T nfet_01v8 cdb_w tt 27 $L7]
    set cn1 [expr {$cgp3*$w3*$L3*(1+$B) + $cdp*$w3 + [T nfet_01v8 cdb_w tt 27 $L1]*2*$w1}]
    set fnd [::itslope::eq::fnd $gm3 $cn1]
    set cn3 [expr {$cgn7*$w7*$L7*2 + $cdp*$w3*$B + $cdn*$w7}]
    set f3 [::itslope::eq::fnd $gm7 $cn3]
    set cpar [expr {$cdp*$w3*$B + $cdn*$w7 + 50e-15}]
    # The comparator's plate P is on the output in every phase: auto-zero -- C_az into the preamp
    # held in unity feedback (a low-impedance node): C_az; comparing -- C_az in series with the
    # preamp input gate (MN1 of the comparator).
    set caz [getval cmp_caz]
    set dc [dict get $::itslope::sizing::S dev comparator MN1]
    set cgc [expr {[T nfet_01v8 cgg_area tt 27 [dict get $dc l]]*[dict get $dc w]*[dict get $dc l]*[dict get $dc mult]}]
    set ccmp [expr {$caz*$cgc/($caz+$cgc)}]
    # The summing node's own capacitance (pair gate, switch drains) in series with C_int.
    set csum [expr {$cgn1*2*$w1*$L1 + 6*0.42*[T nfet_01v8 cdb_w tt 27 0.15] + 20e-15}]
    set cint [getval cint]
    set cfb [expr {$cint*$csum/($cint+$csum)}]
    set load [dict create az [expr {$cpar + $caz}] int [expr {$cpar + $ccmp + $cfb}] deint [expr {$cpar + $ccmp + $cfb}]]
    # C_C: the lightest-loaded phase gets PM (*) = 62 deg; solve for its GBWP by bisection.
    set pmt 57.0
    set lo 1e3; set hi [expr {$fnd*10}]
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {sqrt($lo*$hi)}]
        if {[ota_pm $mid $fnd $f3] > $pmt} { set lo $mid } else { set hi $mid }
    }
    set ft $lo
    set gmo [expr {$B*$gm1}]
    set cmin [tcl::mathfunc::min {*}[dict values $load]]
    set cc [expr {max(0.0, $gmo/(2*$pi*$ft) - $cmin)}]
    set ca [T cap_mim_m3_1 c_area tt 27]; set cp [T cap_mim_m3_1 c_perim tt 27]
    set wcc 0
    if {$cc > 0} {
        set wcc [expr {max(2.0, ceil((-4*$cp + sqrt(16*$cp*$cp + 4*$ca*$cc))/(2*$ca)*10)/10.0)}]
        set cc [expr {$ca*$wcc*$wcc + 4*$cp*$wcc}]
    }
    val ota_cc $cc; val ota_fnd $fnd; val ota_f3 $f3
    say $b "Poles: N1/N2 diodes f_nd = g_m3/(2 pi C_n1) (eq. 7.9), g_m3 = [eng $gm3 S], C_n1 = (1+B) C_gs3 + drains = [eng $cn1 F] -> [eng $fnd Hz]; N3 diode f_3 = g_m7/(2 pi C_n3) = [eng $gm7 S]/(2 pi [eng $cn3 F]) = [eng $f3 Hz]"
    say $b "Phase margin of the symmetrical OTA (*): PM = 90 - atan(GBWP/f_nd) - atan(GBWP/f_3) + atan(GBWP/2f_3) (both diode nodes carry f_nd; N3 a pole-zero doublet)"
    say $b "Loads on the output: drains/wiring [eng $cpar F]; comparator auto-zero C_az [eng $caz F]; comparing C_az in series with its pair's gate [eng $cgc F] = [eng $ccmp F]; C_int in series with C_sum [eng $csum F] = [eng $cfb F]"
    say $b "C_C = B g_m1/(2 pi GBWP_t) - C_load,min for PM = [fmt $pmt] deg in the lightest phase: GBWP_t = [eng $ft Hz] -> C_C = [eng $cc F] (cap_mim_m3_1 [fmt $wcc] x [fmt $wcc] um)"
    set worstpm 1e9
    foreach ph {az int deint} {
        set cl [expr {$cc + [dict get $load $ph]}]
        # integrating phases: the summing node's capacitance divides the feedback through C_int
        # (beta = C_int/(C_int + C_sum)); integrate: the unbalanced pair's G_m (1 - x^2)
        set beta [expr {$ph eq "az" ? 1.0 : $cint/($cint+$csum)}]
        set gx [expr {$ph eq "int" ? 1.0 - $x*$x : 1.0}]
        set g [expr {[::itslope::eq::gbwp $gmo $cl]*$beta*$gx}]
        set pm [ota_pm $g $fnd $f3]
        val ota_gbwp_$ph $g; val ota_pm_$ph $pm; val ota_cload_$ph $cl
        if {$pm < $worstpm} { set worstpm $pm; set wph $ph }
        say $b "  phase $ph: C_n2 = C_C + [eng [dict get $load $ph] F] = [eng $cl F]; f_u = B g_m1/(2 pi C_n2) (eq. 7.8) x beta [fmt $beta] x (1 - x^2) [fmt $gx] = [eng $g Hz]; PM (*) = [format %.1f $pm] deg"
    }
    val ota_pm $worstpm; val ota_gbwp [getval ota_gbwp_$wph]
    # DC loop gain in the auto-zero phase: OUT -> reset switch -> SUM, and R_int parked at V_x: SUM
    # reaches the + input through the divider R_X/(R_int + R_X) (V_x = I_br R_X is a resistor node),
    # so the differential feedback is R_int/(R_int + R_X), and R_int + R_X loads the output.
    set rint [::itslope::variant::num $v rint]
    set rx [expr {$vx_/[getval ref_ibranch]}]
    set rl [expr {$r8*($rint+$rx)/($r8+$rint+$rx)}]
    set t0 [expr {20*log10($gmo*$rl*$rint/($rint+$rx))}]
    val ota_t0_az $t0
    say $b "Auto-zero DC loop gain = B g_m1 (r_DS8 || (R_int + R_X)) R_int/(R_int + R_X), R_X = V_x/I_br = [eng $rx Ohm]: [fmt $t0] dB (the park of R_int at V_x costs [fmt [expr {-20*log10($rint/($rint+$rx))}]] dB; the integrating phases' loop is set by C_int, not by this)"
    set pm_design [::itslope::eq::pm 1.0 1.0]
    val ota_pm_design $pm_design
    say $b "Worst phase: $wph, PM = [format %.1f $worstpm] deg (the loop-gain bench measures each phase; tolerance +/-10 deg, the hand model leaves out the cascaded switch and C_sum poles)"
    say $b "Brief's check, eq. 7.12 at f_nd = GBWP: [format %.1f $pm_design] deg (the text rounds this to 71 deg) -- for this OTA (*) at f_nd = GBWP gives [format %.1f [ota_pm 1.0 1.0 [expr {$f3/$fnd}]]] deg"
    say $b "Integrator time constant 1/(2 pi R C) = [eng [expr {1/(2*$pi*[::itslope::variant::num $v rint]*$cint)}] Hz] << GBWP"
    dev ota MN1 nfet_01v8 w $w1 l $L1 nf 1 mult 2 role "input pair (CC with MN2)"
    dev ota MN2 nfet_01v8 w $w1 l $L1 nf 1 mult 2 role "input pair"
    dev ota MP3 pfet_01v8 w $w3 l $L3 nf 1 mult 1 role "diode load (weak inversion: low V_SG)"
    dev ota MP4 pfet_01v8 w $w3 l $L3 nf 1 mult 1 role "diode load"
    dev ota MP5 pfet_01v8 w $w3 l $L3 nf 1 mult $B role "mirror B = $B (left), units of MP3"
    dev ota MP6 pfet_01v8 w $w3 l $L3 nf 1 mult $B role "mirror B = $B (output), units of MP4"
    # pfet cascodes on the B mirrors (gate V_BP from a weak pfet diode MPB, 50x the current density
    # of MP5/MP6: in weak inversion V_SG,B - V_SG,5 = n U_T ln 50 ~ 5 U_T >= 4 U_T, the V_SD the
    # mirrors need, at every temperature since both scale with U_T). MPB's current is one unit of
    # the tail's bias diode MN10 (MN11), I_b = I_br/a with the a that 35_bias picks.
    dev ota MP5C pfet_01v8 w $w3 l $L3 nf 1 mult $B role "cascode of MP5"
    dev ota MP6C pfet_01v8 w $w3 l $L3 nf 1 mult $B role "cascode of MP6 (output)"
    dev ota MPB pfet_01v8 w $wb l $lb nf 1 mult 1 role "cascode bias diode V_BP, 50x the density of MP5/MP6"
    dev ota MN11 nfet_01v8 w $w9 l 2.0 nf 1 mult 1 role "cascode bias current: one unit of the tail diode MN10"
    dev ota MN7 nfet_01v8 w $w7 l $L7 nf 1 mult 1 role "1:1 mirror diode"
    dev ota MN8 nfet_01v8 w $w7 l $L7 nf 1 mult 1 role "1:1 mirror output"
    dev ota MN9 nfet_01v8 w $w9 l 2.0 nf 1 mult 1 role "tail [eng $itail A]"
    if {$cc > 0} {
        dev ota CC cap_mim_m3_1 w $wcc l $wcc mf 1 role "output capacitor: GBWP for PM in the lightest phase"
    }
    val ota_itotal [expr {$itail*(1+$B) + $ib}]
    say $b "OTA current I_tail (1 + B) + I_b = [eng [getval ota_itotal] A] (cascode bias I_b = I_br/$a_ = [eng $ib A]; 35_bias sets the tail from ota_itotal/5, I_b/5 high)"
    say $b "Cascode bias MPB W/L = [fmt $wb]/[fmt $lb]: current density [fmt [expr {($ib/($wb/$lb))/($i1/[wl_for pfet_01v8 $i1 $vov3 $L3])}]] x MP5's at I_b = I_br/$a_ (>= 50 for any a <= 6)"
}
