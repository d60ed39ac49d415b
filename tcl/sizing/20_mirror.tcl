# 20_mirror.tcl -- the ramp (single-slope) / de-integration (dual-slope) current mirror,
# in the variant's style: cascode (fig. 5.13), low-voltage cascode (fig. 5.14) or regulated
# cascode (gain-boosted; textbook form in 00_eq.tcl). Owns ::itslope::sizing::mirror.
# single: pfet mirror on VDDA sources I_ramp into C_int; the ramp runs from 0 V over the
#         input span, so the output swings and r_o sets the INL (eq. 5.26 against the INL row).
# dual:   nfet mirror sinks I_ref from the integrator's virtual ground V_x during
#         de-integration; its output voltage is held at V_x, so r_o does not set INL there;
#         matching and the V_DS equality set the gain.
proc ::itslope::sizing::mirror {v} {
    set style [dict get $v mirror]
    set arch [dict get $v arch]
    set bits [dict get $v bits]
    set tmin [getval tmin]; set tmax [getval tmax]
    set b "Current mirror ($style, [expr {$arch eq "single" ? "pfet ramp source" : "nfet de-integration sink"}])"
    if {$arch eq "single"} {
        set dev pfet_01v8
        # Ramp: one LSB per clock -> I = C dU/dt ([H] slew-rate current plan I >= C dU/dt).
        set iout [expr {[getval cint]*[getval lsb_v]/[getval tclk]}]
        # The ramp starts from VSSA (reset switch to ground, a low-impedance reset) and the
        # comparator samples V_in against V_r0 = V_in,min - m LSB during auto-zero, so it trips
        # when the ramp reaches V_in - V_r0 (see comparator): the ramp spans 0 .. V_span + 2m LSB.
        set vr0 [expr {[getval vinmin] - [getval margin_codes]*[getval lsb_v]}]
        val vr0 $vr0
        set vtop [expr {[getval vinmax] - $vr0 + 2*[getval lsb_v]}]
        set vbot 0.0
        set avail [expr {[getval vddmin] - $vtop}]
        set swing [expr {$vtop - $vbot}]
        say $b "Ramp slope 1 LSB per clock: I = C_int LSB f_clk = [eng [getval cint] F] x [eng [getval lsb_v] V] x [eng [getval fclk] Hz] = [eng $iout A] (\[H\] I >= C dU/dt)"
        say $b "Ramp from 0 V (reset to VSSA) to V_in,max - V_r0 + 2 LSB = [fmt $vtop] V (V_r0 = [fmt $vr0] V sampled by the comparator); headroom above the ramp top at VDD_min: [fmt $avail] V"
        set Lm 0.5; set Lc 0.5
        # The ramp capacitor: a square cap_mim_m3_1 plate, C = c_area W^2 + c_perim 4 W.
        set ca [T cap_mim_m3_1 c_area tt 27]; set cp [T cap_mim_m3_1 c_perim tt 27]
        set wr [expr {round((-4*$cp + sqrt(16*$cp*$cp + 4*$ca*[getval cint]))/(2*$ca)*100)/100.0}]
        dev ramp CINT cap_mim_m3_1 w $wr l $wr mf 1 role "ramp capacitor, bottom plate on VSSA side"
        say $b "Ramp capacitor on cap_mim_m3_1: W = L = [fmt $wr] um for [eng [getval cint] F]"
        set why "L=0.5 um main devices: small and fast; the cascode, not channel length, provides r_o"
    } else {
        set dev nfet_01v8
        set iout [getval iref]
        set vtop [getval vx]; set vbot [getval vx]
        set avail [getval vx]
        set swing 0.0
        say $b "De-integration current I_ref = [eng $iout A] sunk from the virtual ground V_x = [fmt [getval vx]] V; headroom below V_x: [fmt $avail] V"
        set Lm 4.0; set Lc 1.0
        set why "L=4 um main devices: the output is held at V_x, so matching (gain) matters more than speed"
    }
    set ut_hot [::itslope::eq::ut $tmax]
    # Weak inversion at these currents: saturated for V_DS >= 4 U_T (exp(-4) = 2 % of the
    # current left in the V_DS term) at the hot corner, +10 mV.
    set vds_m [expr {4.0*$ut_hot + 0.01}]
    set vth_w [T $dev vth ss -40 $Lc]
    switch -- $style {
        cascode   { set need [::itslope::eq::vmin_cascode $vth_w $vds_m]; set eqn "U_T + 2 U_DSsat (5.5.2)" }
        lvcascode { set need [::itslope::eq::vmin_lvcascode $vds_m]; set eqn "2 U_DSsat (5.5.2, fig. 5.14)" }
        regulated { set need [::itslope::eq::vmin_regulated [expr {$vth_w+0.1}] $vds_m]; set eqn "U_GS,a + U_DSsat (regulated cascode)" }
    }
    val mirror_need $need; val mirror_avail $avail
    # All three styles side by side at tt/27 (same devices), so the choice is visible.
    set Lm_ [expr {$arch eq "single" ? 0.5 : 4.0}]; set Lc_ [expr {$arch eq "single" ? 0.5 : 1.0}]
    set io_ [expr {$arch eq "single" ? [getval cint]*[getval lsb_v]/[getval tclk] : [getval iref]}]
    set r2_ [rds $dev $io_ $Lm_]; set r3_ [rds $dev $io_ $Lc_]; set g3_ [expr {[T $dev gmid_wi tt 27 $Lc_]*$io_}]
    set aa_ [expr {[T $dev gmid_wi tt 27 $Lc_]*[T $dev va tt 27 $Lc_]}]
    foreach {st ro_ nd_ src_} [list \
        cascode   [::itslope::eq::ro_cascode $r2_ $g3_ $r3_] [::itslope::eq::vmin_cascode $vth_w $vds_m] "eq. 5.26, U_T + 2 U_DSsat" \
        lvcascode [::itslope::eq::ro_cascode $r2_ $g3_ $r3_] [::itslope::eq::vmin_lvcascode $vds_m] "eq. 5.26 (fig. 5.14), 2 U_DSsat" \
        regulated [::itslope::eq::ro_regulated $r2_ $g3_ $r3_ $aa_] [::itslope::eq::vmin_regulated [expr {$vth_w+0.1}] $vds_m] "gain-boosted 5.26 x (1 + A_a), U_GS,a + U_DSsat"] {
        set fits [expr {$nd_ <= $avail ? "fits" : "does not fit"}]
        set inl_ [expr {$arch eq "single" ? "INL [fmt [::itslope::eq::inl_ro $bits $swing $io_ $ro_]] LSB" : "INL not set by r_o (output held at V_x)"}]
        say $b "  style $st: r_o = [eng $ro_ Ohm] ($src_), needs [fmt $nd_] V of [fmt $avail] V: $fits; $inl_[expr {$st eq $style ? "  <- chosen" : ""}]"
    }
    say $b "Minimum output voltage, $eqn, at ss/-40 (V_TH [fmt $vth_w]) and U_DSsat = 4U_T+10 mV at [expr {int($tmax)}] degC: [fmt $need] V; available [fmt $avail] V"
    if {$need > $avail} {
        set alt [expr {$style eq "lvcascode" ? "widen the supply or narrow the input range" : "-mirror lvcascode (needs [fmt [::itslope::eq::vmin_lvcascode $vds_m]] V)"}]
        ::itslope::err SIZING 1 "-mirror $style needs [fmt $need] V of headroom at the ramp top, only [fmt $avail] V is left at VDD_min [fmt [getval vddmin]] V; nearest: $alt"
    }
    # Sizes: weak inversion, W/L from the current density at vov = 0.1 V (square-law edge).
    set vov 0.1
    set wl [wl_for $dev $iout $vov $Lm]
    set wm [grid [expr {$wl*$Lm}]]
    # Matching sets the area (Pelgrom, per unit sigma = (g_m/I) A_VT / sqrt(2 W L)):
    # single: the 2+2-unit ramp mirror to sigma(dI/I) <= 1 % (a gain error beside the RC spread);
    # dual: the 1:m de-integration mirror (about 31 diode units against one output unit, set in
    # 35_bias.tcl) to 0.7 %: 32 units of that area are what the 0.05 mm^2 row leaves.
    if {$arch eq "dual"} {
        set need [unit_area $dev 0.007 31 1 $Lm]
    } else {
        set need [unit_area $dev 0.01 2 2 $Lm]
    }
    set wm [grid [expr {max($wm, $need/$Lm)}]]
    set wlc [wl_for $dev $iout $vov $Lc]
    set wc [grid [expr {max(4.0*$wlc*$Lc, 2.1)}]]   ;# cascode wide: lower V_GS, more headroom
    val iout $iout
    if {$arch eq "single"} {
        val mirror_sigma [copy_sigma $dev $wm $Lm 2 2 $Lm]
        say $b "Main devices sized for matching: sigma(I_out/I_in) = (g_m/I) A_VT/sqrt(2 W L) sqrt(1/2 + 1/2) = [format %.2f [expr {100*[getval mirror_sigma]}]] % (A_VT [eng [T $dev avt tt_mm 27 1] V]um, g_m/I [fmt [T $dev gmid_wi tt 27 $Lm]] /V); L stays [fmt $Lm] um: r_DS alone (cascode bypassed) must fail the INL row"
    }
    say $b "Sizes: main W/L = [fmt $wm]/[fmt $Lm] ($why); cascode W/L = [fmt $wc]/[fmt $Lc]; 1:1, common-centroid ABBA with dummies"
    set cell mirror
    set p [expr {$dev eq "pfet_01v8" ? "MP" : "MN"}]
    dev $cell ${p}1 $dev w $wm l $Lm nf 1 mult 2 role "input (diode side), CC with ${p}2"
    dev $cell ${p}2 $dev w $wm l $Lm nf 1 mult 2 role "output"
    if {$style ne "simple"} {
        dev $cell ${p}3 $dev w $wc l $Lc nf 1 mult 2 role "cascode, input side"
        dev $cell ${p}4 $dev w $wc l $Lc nf 1 mult 2 role "cascode, output side"
    }
    if {$style eq "lvcascode"} {
        # Bias diode 50x weaker than the cascode pair: in weak inversion its
        # V_GS exceeds the cascode's by n U_T ln 50 (~5.5 U_T), the V_DS the main devices get.
        dev $cell ${p}B $dev w 0.42 l [expr {round(50.0*$Lc*0.42/(2.0*$wc)*100)/100.0}] nf 1 mult 1 role "cascode bias diode, 50x weaker than the cascode pair: V_b = V_GS,3 + n U_T ln 50"
    }
    if {$style eq "regulated"} {
        dev $cell ${p}A $dev w $wc l $Lc nf 1 mult 1 role "regulating amplifier (common source)"
        dev $cell ${p}AL [expr {$dev eq "pfet_01v8" ? "nfet_01v8" : "pfet_01v8"}] w 0.42 l 4 nf 1 mult 1 role "amplifier load (current source)"
    }
    # Output resistance and INL at typical and at the worst MOS corner.
    set worst 0; set wc_txt ""
    foreach ct [mos_corners $v] {
        lassign $ct c t
        set rds2 [rds $dev $iout $Lm $c $t]
        set rds3 [rds $dev $iout $Lc $c $t]
        set gm3 [expr {[T $dev gmid_wi $c $t $Lc]*$iout}]
        switch -- $style {
            regulated { set aa [expr {[T $dev gmid_wi $c $t $Lc]*[T $dev va $c $t $Lc]}]; set ro [::itslope::eq::ro_regulated $rds2 $gm3 $rds3 $aa] }
            default   { set ro [::itslope::eq::ro_cascode $rds2 $gm3 $rds3] }
        }
        if {$c eq "tt" && $t == 27} {
            set ro_tt $ro; set rds2_tt $rds2; set gm3_tt $gm3; set rds3_tt $rds3
        }
        if {$arch eq "single"} {
            set inl [::itslope::eq::inl_ro $bits $swing $iout $ro]
            if {$inl > $worst} { set worst $inl; set wc_txt "$c/$t degC" }
        }
    }
    val mirror_ro $ro_tt
    say $b "r_o = r_DS2 + (1 + g_m3 r_DS2) r_DS3 ~ r_DS2 g_m3 r_DS3 (\[S\] eq. 5.26): r_DS2 = [eng $rds2_tt Ohm], g_m3 = [eng $gm3_tt S], r_DS3 = [eng $rds3_tt Ohm] -> r_o = [eng $ro_tt Ohm] (tt/27)"
    if {$arch eq "single"} {
        set inl_tt [::itslope::eq::inl_ro $bits $swing $iout $ro_tt]
        set inl_simple [::itslope::eq::inl_ro $bits $swing $iout $rds2_tt]
        val inl_mirror $worst; val inl_mirror_bypassed $inl_simple
        say $b "INL from r_o (ramp bows by x dV/8, x = dV/(I r_o); 00_eq.tcl): [fmt $inl_tt] LSB tt/27, [fmt $worst] LSB worst ($wc_txt)"
        say $b "Cascode bypassed (r_o = r_DS2, \[S\] eq. 5.24): INL = [fmt $inl_simple] LSB -- the cascode is what meets the INL row"
    } else {
        # Systematic ratio error from unequal V_DS of input and output: cascode holds them equal
        # within the cascodes' V_GS difference; the residual is dV_DS / V_A of the main device.
        set dvds 0.02
        set eps [expr {$dvds/[T $dev va tt 27 $Lm]}]
        val mirror_ratio_err $eps
        say $b "Systematic ratio error with the cascode holding V_DS1 = V_DS2 within [fmt $dvds] V: dV_DS/V_A = [format %.3g [expr {$eps*100}]] %"
        # Random: Pelgrom in weak inversion, sigma(dI/I) = A_VT (g_m/I) / sqrt(WL)
        set sig [expr {[T $dev avt tt 27 1]*[T $dev gmid_wi tt 27 $Lm]/sqrt($wm*$Lm*2)}]
        val mirror_sigma $sig
        say $b "Mismatch sigma(dI/I) = A_VT (g_m/I) / sqrt(W L m) = [format %.3g [expr {$sig*100}]] % (Monte Carlo bench checks)"
    }
}
