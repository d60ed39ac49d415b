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
    # V_x as high as the pfet I_off source and the OTA's nfet pair allow (0.5 V below VDD_min),
    # so the nfet de-integration mirror below it has the most room (cascode: V_TH + 2 U_DSsat).
    set vx [expr {floor(([getval vddmin] - 0.5)*20)/20.0}]
    val vx $vx
    # Output range of the symmetrical OTA at the worst corner: V_DSsat of MN8 + 0.1 V margin.
    set vds8 [expr {0.15}]
    set avail [expr {$vx - $vds8 - 0.1}]
    set vmaxeff [expr {[getval vspan] + 2*$m*$lsb}]
    set tau [expr {$r*$c}]
    set n1 [expr {int(floor($avail*$tau/($vmaxeff*$tclk)))}]
    set full [expr {1 << $bits}]
    say $b "V_x = [fmt $vx] V (reference current through R_x units); integrator resets to V_x and integrates downwards"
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
    # Gain referred to I_ref R_int: its error is the reference's V error plus the mirror's ratio error.
    say $b "Gain referred to I_ref R_int = (R_int/R2) x mirror ratio x V; C_int, f_clk, and the resistor TC cancel"
}

proc ::itslope::sizing::ota {v} {
    set b "Integrator OTA: symmetrical OTA (\[S\] 7.3.2)"
    set tmin [getval tmin]; set tmax [getval tmax]
    # Current plan: the output must sink the peak integrate current with margin 1.5:
    # I_out,max = B I_tail  ->  choose B = 2, I_tail = 1.5 I_pk / B.
    set B 2
    set itail [expr {max(2e-6, 1.5*[getval int_ipk]/$B)}]
    set i1 [expr {$itail/2.0}]; set i6 [expr {$B*$i1}]
    say $b "Output must sink I_pk = [eng [getval int_ipk] A]: B = $B, I_tail = [eng $itail A] -> I_out,max = B I_tail = [eng [expr {$B*$itail}] A]"
    # Input pair nfet (CM at V_x): moderate inversion for g_m/I.
    set L1 1.0; set vov1 0.12
    set w1 [grid [expr {[wl_for nfet_01v8 $i1 $vov1 $L1]*$L1}]]
    # Output devices: L chosen as the shortest table length giving DC PSRR >= 56 dB (50 dB row + 6 dB) at the worst corner.
    set L3 1.0; set vov3 0.2
    foreach Lo {0.5 1 2 4} {
        set worst 1e9
        foreach ct [mos_corners $v] {
            lassign $ct c t
            set gm1 [gm nfet_01v8 $i1 $vov1 $L1 $c $t]
            set r6 [rds pfet_01v8 $i6 $Lo $c $t]; set r8 [rds nfet_01v8 $i6 $Lo $c $t]
            set a0 [::itslope::eq::av0_sym $B $gm1 $r6 $r8]
            set add [expr {$r8/($r6+$r8)}]
            set psrr [expr {20*log10($a0/$add)}]
            if {$psrr < $worst} { set worst $psrr; set wc "$c/$t"; set a0w $a0 }
        }
        if {$worst >= 56} break
    }
    set Lout $Lo
    set w6 [grid [expr {[wl_for pfet_01v8 $i6 0.2 $Lout]*$Lout}]]
    set w8 [grid [expr {[wl_for nfet_01v8 $i6 0.2 $Lout]*$Lout}]]
    set w9 [grid [expr {[wl_for nfet_01v8 $itail 0.2 2.0]*2.0}]]
    set gm1 [gm nfet_01v8 $i1 $vov1 $L1]
    set r6 [rds pfet_01v8 $i6 $Lout]; set r8 [rds nfet_01v8 $i6 $Lout]
    set a0 [::itslope::eq::av0_sym $B $gm1 $r6 $r8]
    set psrr_tt [expr {20*log10($a0*($r6+$r8)/$r8)}]
    val ota_a0 $a0; val ota_psrr_worst $worst; val ota_itotal [expr {$itail + 2*$i6}]
    say $b "A_v0 = B g_m1 (r_DS6 || r_DS8) (eq. 7.16): g_m1 = [eng $gm1 S], r_DS6 = [eng $r6 Ohm], r_DS8 = [eng $r8 Ohm] -> [fmt [expr {20*log10($a0)}]] dB (tt/27), [fmt [expr {20*log10($a0w)}]] dB at $wc"
    say $b "DC PSRR(VDD) = A_v0 / A_dd with A_dd = r_DS8/(r_DS6 + r_DS8) (MP6's V_GS rides on VDD through the MP4 diode, so VDD reaches the output through r_DS6 against r_DS8): [fmt $psrr_tt] dB tt/27, [fmt $worst] dB at $wc; output L = $Lout um (shortest meeting 56 dB)"
    predict psrr $worst dB $wc "hand analysis"
    # Poles ([S] 7.8, 7.9). The output node carries the comparator's auto-zero capacitor during
    # auto-zero plus the drains: C_n2 = C_az + C_D6 + C_D8 + 50 fF wiring. GBWP = B g_m1/(2 pi C_n2).
    set gm1 [gm nfet_01v8 $i1 $vov1 $L1]
    set cpar [expr {[T pfet_01v8 cdb_w tt 27 $Lout]*[grid [expr {[wl_for pfet_01v8 $i6 0.2 $Lout]*$Lout}]]*$B + [T nfet_01v8 cdb_w tt 27 $Lout]*$w8 + 50e-15}]
    set cn2 [expr {$cpar + [getval cmp_caz]}]
    set gbwp [::itslope::eq::gbwp [expr {$B*$gm1}] $cn2]
    # Place f_nd at GBWP (7.13): C_n1 = g_m3/(2 pi GBWP), i.e. the diode loads MP3/MP4 (with
    # MP5 on their gates, B times) get the largest area that keeps 71.6 deg -- the best matching
    # and the lowest 1/f noise of the loads that the phase margin allows (7.15).
    set gm3 [gm pfet_01v8 $i1 $vov3 $L3]
    set cn1 [expr {$gm3/(2*acos(-1)*$gbwp)}]
    set cgp [T pfet_01v8 cgg_area tt 27 $L3]
    set wl3 [expr {[wl_for pfet_01v8 $i1 $vov3 $L3]*$L3/$L3}]  ;# W/L of MP3 from the current
    # area of MP3 (+B x MP5 at the same W/L): cgg (1+B) W L = C_n1  ->  L = sqrt(C_n1/(cgg (1+B) W/L))
    set L3 [expr {max(0.5, round(sqrt($cn1/($cgp*(1+$B)*$wl3))*10)/10.0)}]
    set w3 [grid [expr {$wl3*$L3}]]
    set cn1 [expr {$cgp*$w3*$L3*(1+$B) + [T nfet_01v8 cdb_w tt 27 $L1]*$w1}]
    set fnd [::itslope::eq::fnd $gm3 $cn1]
    set pm [::itslope::eq::pm $gbwp $fnd]
    set pm_design [::itslope::eq::pm $gbwp $gbwp]
    set cc 0.0
    val ota_gbwp $gbwp; val ota_fnd $fnd; val ota_pm $pm; val ota_pm_design $pm_design; val ota_cc $cc
    say $b "GBWP = B g_m1/(2 pi C_n2) (eq. 7.8): C_n2 = C_az [eng [getval cmp_caz] F] + drains/wiring [eng $cpar F] -> [eng $gbwp Hz]"
    say $b "f_nd = GBWP (eq. 7.13): C_n1 = g_m3/(2 pi GBWP) with g_m3 = [eng $gm3 S] -> MP3/MP4 W/L = [fmt $w3]/[fmt $L3] (eq. 7.15 ratio (W/L)_1/(W/L)_3 set by (C_n2/C_n1)^2)"
    say $b "f_nd = g_m3/(2 pi C_n1) (eq. 7.9) with the rounded sizes: [eng $fnd Hz] = [fmt [expr {$fnd/$gbwp}]] x GBWP"
    say $b "Phase margin (eq. 7.12) at f_nd = GBWP: [format %.1f $pm_design] deg (the text rounds this to 71 deg); with the rounded sizes [format %.1f $pm] deg"
    # Second non-dominant pole: MN7 diode node, g_m7 / C_7.
    set gm7 [gm nfet_01v8 $i6 0.2 $Lout]
    set c7 [expr {[T nfet_01v8 cgg_area tt 27 $Lout]*$w8*$Lout*2}]
    set fnd2 [::itslope::eq::fnd $gm7 $c7]
    say $b "Second non-dominant pole (MN7 diode node) at [eng $fnd2 Hz] = [fmt [expr {$fnd2/$gbwp}]] x GBWP -- the loop-gain bench checks the total"
    say $b "Integrator time constant 1/(2 pi R C) = [eng [expr {1/(2*acos(-1)*[::itslope::variant::num $v rint]*[getval cint])}] Hz] << GBWP"
    dev ota MN1 nfet_01v8 w $w1 l $L1 nf 1 mult 2 role "input pair (CC with MN2)"
    dev ota MN2 nfet_01v8 w $w1 l $L1 nf 1 mult 2 role "input pair"
    dev ota MP3 pfet_01v8 w $w3 l $L3 nf 1 mult 1 role "diode load"
    dev ota MP4 pfet_01v8 w $w3 l $L3 nf 1 mult 1 role "diode load"
    dev ota MP5 pfet_01v8 w [grid [expr {$w3*$Lout/$L3}]] l $Lout nf 1 mult $B role "mirror B = $B (left)"
    dev ota MP6 pfet_01v8 w [grid [expr {$w3*$Lout/$L3}]] l $Lout nf 1 mult $B role "mirror B = $B (output)"
    dev ota MN7 nfet_01v8 w $w8 l $Lout nf 1 mult 1 role "1:1 mirror diode"
    dev ota MN8 nfet_01v8 w $w8 l $Lout nf 1 mult 1 role "1:1 mirror output"
    dev ota MN9 nfet_01v8 w $w9 l 2.0 nf 1 mult 1 role "tail [eng $itail A]"
    if {$cc > 0} {
        set ca [T cap_mim_m3_1 c_area tt 27]
        set wcc [expr {max(2.0, round(sqrt($cc/$ca)*100)/100.0)}]
        dev ota CC cap_mim_m3_1 w $wcc l $wcc mf 1 role "output compensation to f_nd = GBWP"
    }
    say $b "OTA current I_tail + 2 B I_1 = [eng [getval ota_itotal] A]"
}
