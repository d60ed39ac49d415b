# 35_bias.tcl -- bias distribution: the reference's unit current copies (IO ports of the
# reference cell, pfets on PG) converted to every consumer's current by integer-ratio cascoded
# mirrors of units of adequate area, and resistor-unit voltages. Owns ::itslope::sizing::bias,
# ::itslope::sizing::ratio and ::itslope::sizing::copy_sigma.
#
# Rules the bias bench (tcl/bench/bias.tcl) holds the design to:
#  - a ratio is made of identical units (common centroid in layout); its rounding is a
#    systematic error printed here and carried into the gain prediction;
#  - input and output of every gain-setting ratio sit at equal drain voltages (cascode mirror,
#    fig. 5.13: the output's cascode gate is the input's cascode diode), so the ratio holds
#    over supply and corners; the pfet copies of the reference see about the drain voltage
#    of the reference's own current sources (V_BE + I R_s, about VDD - 0.65 V);
#  - unit area from Pelgrom: sigma(dI/I) = (g_m/I) A_VT / sqrt(2 W L) per unit, A_VT from the
#    tech table (tt_mm pairs), g_m/I of weak inversion at these currents.
# The gain budget (systematic and 3 sigma share of each error) is printed at the end.

# Best a:b (a, b <= nmax) for a target ratio b/a.
proc ::itslope::sizing::ratio {r {nmax 12}} {
    set best {1 1}; set be 1e9
    for {set a 1} {$a <= $nmax} {incr a} {
        for {set b 1} {$b <= 4*$nmax} {incr b} {
            set e [expr {abs(double($b)/$a/$r - 1.0)}]
            if {$e < $be - 1e-12} { set be $e; set best [list $a $b] }
        }
    }
    return $best
}

# sigma of the ratio of an n_in-unit diode to an n_out-unit output (Pelgrom, weak inversion):
# sigma = (g_m/I) A_VT/sqrt(2 W L) sqrt(1/n_in + 1/n_out)
proc ::itslope::sizing::copy_sigma {dev w l nin nout {L 4}} {
    expr {[T $dev gmid_wi tt 27 $L]*[T $dev avt tt_mm 27 1]/sqrt(2.0*$w*$l)*sqrt(1.0/$nin + 1.0/$nout)}
}
# unit area for a target sigma
proc ::itslope::sizing::unit_area {dev sig nin nout {L 4}} {
    expr {pow([T $dev gmid_wi tt 27 $L]*[T $dev avt tt_mm 27 1]/$sig, 2)/2.0*(1.0/$nin + 1.0/$nout)}
}

# _keyless A B -> 1 if the number list A sorts before B (lexicographic; ties keep B)
proc ::itslope::sizing::_keyless {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-12} { return 1 }
        if {$x > $y + 1e-12} { return 0 }
    }
    return 0
}

proc ::itslope::sizing::bias {v} {
    set b "Bias distribution (reference copies -> consumers)"
    set arch [dict get $v arch]
    set ibr [getval ref_ibranch]
    set ru [getval ru]
    set tc1 [getval ref_tc1]; set tc2 [getval ref_tc2]
    # the reference's own current sources: their random V_TH moves every copy on PG together
    set d [dict get $::itslope::sizing::S dev ref MP1]
    dict set d l [format %g [dict get $d l]]
    set mp1 $d
    set sig_ref [expr {[T pfet_01v8 gmid_wi tt 27 [dict get $d l]]*[T pfet_01v8 avt tt_mm 27 1]/sqrt(2.0*[dict get $d w]*[dict get $d l]*[dict get $d mult])/sqrt(2.0)}]
    set sig_copy [expr {[T pfet_01v8 gmid_wi tt 27 [dict get $d l]]*[T pfet_01v8 avt tt_mm 27 1]/sqrt(2.0*[dict get $d w]*[dict get $d l]*[dict get $d mult])}]
    val ref_copy_ratio [expr {double([dict get $::itslope::sizing::S dev ref MPC mult])/[dict get $d mult]}]
    say $b "Reference copies IO1.. are pfets on PG of the reference's unit (W/L [dict get $d w]/[dict get $d l] x [dict get $d mult]): each copy against MP1/MP2 sigma(dI/I) = (g_m/I) A_VT/sqrt(2WL m) = [format %.2f [expr {100*$sig_copy}]] % (pfet A_VT [eng [T pfet_01v8 avt tt_mm 27 1] V]um); the reference's own pair offset moves all copies together by [format %.2f [expr {100*$sig_ref}]] % (sigma)"
    # Unit nfet for the ratio mirrors: L = 4 um, area from Pelgrom.
    set Lb 4.0
    set gmid_n [T nfet_01v8 gmid_wi tt 27 $Lb]
    if {$arch eq "single"} {
        # I_ramp = I_br / k: a cascoded nfet mirror, k diode units against 1 output unit per
        # consumer (ramp mirror input, lvcascode bias diode).
        set k [expr {max(1, round($ibr/[getval iout]))}]
        if {$k > 40} { ::itslope::err SIZING 5 "ramp current [eng [getval iout] A] is 1/[expr {$ibr/[getval iout]}] of the reference; more than 1:40 is not matched well: raise -cint" }
        set err [expr {$ibr/$k/[getval iout] - 1.0}]
        set sig_t 0.01
        set au [unit_area nfet_01v8 $sig_t $k 1 $Lb]
        set wu [grid [expr {$au/$Lb}]]
        set sig_div [copy_sigma nfet_01v8 $wu $Lb $k 1 $Lb]
        set wc [grid [expr {max(1.0, [wl_for nfet_01v8 [getval iout] 0.1 1.0]*1.0)}]]
        dev bias MB1 nfet_01v8 w $wu l $Lb nf 1 mult $k role "divider diode fed by IO1 through MC1 ($k units, CC with MB2)"
        dev bias MC1 nfet_01v8 w $wc l 1.0 nf 1 mult $k role "cascode diode over MB1 ($k units)"
        dev bias MB2 nfet_01v8 w $wu l $Lb nf 1 mult 1 role "sinks I_ramp from the ramp mirror input"
        dev bias MC2 nfet_01v8 w $wc l 1.0 nf 1 mult 1 role "cascode of MB2: holds its drain at MB1's"
        dev bias MB3 nfet_01v8 w $wu l $Lb nf 1 mult 1 role "sinks I_ramp from the lvcascode bias diode"
        dev bias MC3 nfet_01v8 w $wc l 1.0 nf 1 mult 1 role "cascode of MB3"
        val bias_ramp_err $err
        val bias_gain_dev {itslope_bias MB2}
        val bias_sigma $sig_div
        say $b "I_ramp = I_br/$k = [eng [expr {$ibr/$k}] A] (target [eng [getval iout] A], [format %+.2f [expr {100*$err}]] %: a gain error, untrimmed)"
        say $b "Divider units nfet W/L [fmt $wu]/[fmt $Lb] from Pelgrom for sigma <= [expr {100*$sig_t}] % (g_m/I [fmt $gmid_n] /V, A_VT [eng [T nfet_01v8 avt tt_mm 27 1] V]um): sigma(I_ramp/I_br) = [format %.2f [expr {100*$sig_div}]] %; cascodes W/L [fmt $wc]/1 (fig. 5.13): MB2's drain equals MB1's, so the ratio does not move with the ramp mirror's input voltage (VDD - V_SG)"
        say $b "Divider input IO1 sits at V_GS,MB1 + V_GS,MC1 (about 1.0-1.2 V), near the reference's own drain V_BE + I R_s: the pfet copy sees MP1's V_DS"
        # V_r0 = k I_br R_X from IO2 (k copies of the reference's unit on one output, R_X = n
        # units). I_br is flat over temperature (single slope), so V_r0 moves with the resistor's
        # TC: V_r0(T) = V_r0(25) (1 + tc1 dT + tc2 dT^2). The codes of V_in,min and V_in,max:
        # c(V) = (V - V_r0) / LSB. Room: 2^N - 1 - (V_span / LSB) codes. The product k n is
        # chosen to centre the drift in that room at nominal gain.
        # Source impedance: auto-zero samples V_r0 through R_X onto C_az, whose far side is the
        # preamp output, resistor-loaded from VDDA: a supply edge moves it by dV with
        # tau_o = R_L (C_L + C_az), a current C_az dV/tau_o into V_r0's node and an error
        # R_X C_az dV/tau_o at the sampling instant (R_X C_az << tau_o). With R_X = 436 kOhm
        # (k = 1) a 50 mV edge 0.45 us before the end of auto-zero left +4 to +6 mV (the ripple
        # bench: 2 LSB); so R_X is bounded to half an LSB for the ripple row's 50 mV:
        #   R_X <= LSB tau_o / (2 C_az dV),  k <= 8 (current), the margin within 0.25 code of the best.
        set lsb [getval lsb_v]; set full [expr {1 << [dict get $v bits]}]
        set lo [getval vinmin]; set hi [getval vinmax]
        set taue [expr {[getval cmp_rl]*([getval cmp_cl] + [getval cmp_caz])}]
        set dvr 0.05
        set rmax [expr {$lsb*$taue/(2.0*[getval cmp_caz]*$dvr)}]
        set marg {}
        for {set p 1} {$p <= 40} {incr p} {
            set m 1e9
            foreach t [list [getval tmin] 27 [getval tmax]] {
                set f [expr {1.0 + $tc1*($t-25) + $tc2*($t-25)**2}]
                set vr [expr {$ibr*$p*$ru*$f}]
                set m [expr {min($m, ($lo - $vr)/$lsb - 0.5, ($full - 0.5) - ($hi - $vr)/$lsb)}]
            }
            dict set marg $p $m
        }
        set bm [tcl::mathfunc::max {*}[dict values $marg]]
        set best {}
        foreach k {1 2 3 4 5 6 7 8} {
            for {set n 1} {$n <= 40} {incr n} {
                set p [expr {$k*$n}]
                if {$p > 40 || [dict get $marg $p] < $bm - 0.25} continue
                set r [expr {$n*$ru}]
                # prefer: within the bound, then the fewest copies; else the lowest R_X
                set key [expr {$r <= $rmax ? [list 0 $k $r] : [list 1 $r $k]}]
                if {$best eq {} || [_keyless $key [lindex $best 0]]} { set best [list $key $k $n] }
            }
        }
        lassign $best - k n
        set bm [dict get $marg [expr {$k*$n}]]
        dev bias RX res_xhigh_po_0p35 l [getval ru_l] mult 1 series $n role "V_r0 = $k I_br R_X"
        set mpc [dict get $::itslope::sizing::S dev ref MPC]
        dict set mpc mult [expr {$k*[dict get $mpc mult]}]
        dict set mpc role "copy IO2: $k units of I_br into R_X (V_r0)"
        dict set ::itslope::sizing::S dev ref MPC2 $mpc
        val vr0_copies $k
        val vr0_rx [expr {$n*$ru}]
        val vr0_kick [expr {$n*$ru*[getval cmp_caz]*$dvr/$taue}]
        val vr0_actual [expr {$k*$ibr*$n*$ru}]
        val vr0 [getval vr0_actual]
        set txt {}
        foreach t [list [getval tmin] 27 [getval tmax]] {
            set f [expr {1.0 + $tc1*($t-25) + $tc2*($t-25)**2}]
            set vr [expr {$k*$ibr*$n*$ru*$f}]
            lappend txt "[expr {int($t)}] degC: V_r0 [fmt $vr] V, codes [format %.1f [expr {($lo-$vr)/$lsb}]] .. [format %.1f [expr {($hi-$vr)/$lsb}]]"
        }
        val vr0_margin $bm
        say $b "V_r0 = $k x I_br x $n units = [fmt [getval vr0_actual]] V at 27 degC; I_br is flat, so V_r0 follows the resistor TC (model card, applied): [join $txt {; }]"
        say $b "V_r0 source impedance: R_X = [eng [getval vr0_rx] Ohm] (bound LSB tau_o/(2 C_az 50 mV) = [eng $rmax Ohm], tau_o = R_L (C_L + C_az) = [eng $taue s]): a 50 mV supply edge during auto-zero leaves R_X C_az dV/tau_o = [eng [getval vr0_kick] V] = [format %.2f [expr {[getval vr0_kick]/$lsb}]] LSB on the sampled V_r0; IO2 carries $k copies ([eng [expr {$k*$ibr}] A])"
        if {$bm < 0} {
            say $b "  The [expr {$full - int(round(([getval vinmax]-[getval vinmin])/$lsb))}] codes left beside the [format %.0f [expr {1.0/$lsb}]] codes/V span cannot hold V_r0's TC drift ([format %.1f [expr {-$bm}]] codes short at the worst temperature, before any gain error): V_in,min or V_in,max clips at a temperature extreme. What fixes it: a V_r0 with the resistor's TC cancelled (a PTAT term from the reference) or more code room -- recorded by the gain bench"
        } else {
            say $b "  V_in,min and V_in,max convert at every temperature at nominal gain, [format %.1f $bm] codes to spare"
        }
        set icmp_io IO3
    } else {
        # I_ref = I_br (m2/m1): IO1 (a unit copy of the reference) feeds the de-integration
        # mirror (cascode, 20_mirror.tcl) directly, m1 diode units against m2 output units.
        set target [expr {[getval iref]/$ibr}]
        set best {}; set be 1e9
        for {set m1 1} {$m1 <= 48} {incr m1} {
            for {set m2 1} {$m2 <= 4} {incr m2} {
                set e [expr {abs(double($m2)/$m1/$target - 1.0)}]
                if {$e < $be - 1e-12} { set be $e; set best [list $m1 $m2] }
            }
        }
        lassign $best m1 m2
        set err [expr {double($m2)/$m1/$target - 1.0}]
        val iref_ratio [list 1 $m1 $m2]
        dict set ::itslope::sizing::S dev mirror MN1 mult $m1
        dict set ::itslope::sizing::S dev mirror MN2 mult $m2
        dict set ::itslope::sizing::S dev mirror MN3 mult $m1
        dict set ::itslope::sizing::S dev mirror MN4 mult $m2
        val bias_iref_err $err
        val bias_gain_dev {itslope_mirror MN2}
        say $b "I_ref = I_br x $m2/$m1 = [eng [expr {$ibr*$m2/$m1}] A] (target [eng [getval iref] A], [format %+.2f [expr {100*$err}]] %, systematic gain error): IO1 feeds the de-integration mirror, $m1:$m2 units"
        # V_x from IO2 through n_x units and I_off from p pfet units on PG (I_br/2 each, the
        # reference's unit): the offset code of V_in,min is
        #   c(V_in,min) = (V_in,min - V_x + I_off R_int)/LSB = (V_in,min + (4p' - n_x) I_br R_u)/LSB
        # (R_int in R_u units); both terms track I_br R_u (flat), so the offset does not drift.
        # (p, n_x) centre c(V_in,min) in the room 0 .. 2^N - 1 - span with V_x within 50 mV of
        # the integrator's V_x.
        set lsb [getval lsb_v]; set full [expr {1 << [dict get $v bits]}]
        set nr [expr {int(round([::itslope::variant::num $v rint]/$ru))}]
        set rint [expr {$nr*$ru}]
        set span [expr {([getval vinmax]-[getval vinmin])/$lsb}]
        set want [expr {($full - 1 - $span)/2.0}]
        set mpc [dict get $::itslope::sizing::S dev ref MPC]
        set per [expr {$ibr/[dict get $mpc mult]}]
        set best {}; set be 1e9
        for {set nx 1} {$nx <= 80} {incr nx} {
            set vx [expr {$ibr*$nx*$ru}]
            if {abs($vx - [getval vx]) > 0.05} continue
            for {set p 1} {$p <= 40} {incr p} {
                set c [expr {([getval vinmin] - $vx + $p*$per*$rint)/$lsb}]
                if {abs($c - $want) < $be} { set be [expr {abs($c - $want)}]; set best [list $nx $p $c] }
            }
        }
        if {$best eq {}} {
            # coarse units (I_br R_u above 50 mV): the nearest V_x, then the best I_off
            set nx [expr {max(1, round([getval vx]/($ibr*$ru)))}]
            set vx [expr {$ibr*$nx*$ru}]
            for {set p 1} {$p <= 40} {incr p} {
                set c [expr {([getval vinmin] - $vx + $p*$per*$rint)/$lsb}]
                if {$best eq {} || abs($c - $want) < $be} { set be [expr {abs($c - $want)}]; set best [list $nx $p $c] }
            }
        }
        lassign $best n m c0
        dev bias RX res_xhigh_po_0p35 l [getval ru_l] mult 1 series $n role "V_x = I_br R_X"
        val vx_actual [expr {$ibr*$n*$ru}]
        say $b "V_x = I_br x $n units = [fmt [getval vx_actual]] V (integrator's V_x [fmt [getval vx]] V)"
        # V_x is a high-impedance node (R_X = n R_u): an nfet gate capacitor (inverted, V_x >
        # V_TH) to VSSA filters what the copy's drain capacitance couples from VDDA at the clock
        # rate; R_X C_x well below the integrate window's settling need (auto-zero clocks).
        set cx_a 192.0
        set cx [expr {$cx_a*[T nfet_01v8 cgg_area tt 27 4]}]
        dev bias MCX nfet_01v8 w 12 l 4 nf 1 mult 4 role "V_x filter capacitor (gate on V_x, channel on VSSA)"
        val vx_filter_tau [expr {$n*$ru*$cx}]
        say $b "V_x filter: nfet gate 4 x 12/4 = [eng $cx F] to VSSA: R_X C = [eng [getval vx_filter_tau] s] (first-order low pass against VDDA coupling; settles in a few us at start-up)"
        dev bias MPOFF pfet_01v8 w [dict get $mpc w] l [dict get $mpc l] nf 1 mult $m role "I_off = $m/[dict get $mpc mult] I_br from PG"
        val ioff_actual [expr {$per*$m}]
        val bias_code_lo $c0
        say $b "I_off = $m/[dict get $mpc mult] x I_br = [eng [getval ioff_actual] A] (plan [eng [getval ioff] A]); with V_x: V_in,min -> code [format %.1f $c0], V_in,max -> code [format %.1f [expr {$c0+$span}]] of 0..[expr {$full-1}] (room [format %.1f [expr {$full-1-$span}]] codes, centred); I_off R_int and V_x both scale with I_br R_u, so the offset holds over corners and temperature"
        # OTA tail from IO3: MN10 diode a units, MN9 tail b units.
        lassign [ratio [expr {([getval ota_itotal]/5.0)/$ibr}] 6] a bb
        val ota_tail_ratio [list $a $bb]
        val ota_tail_actual [expr {$ibr*$bb/$a}]
        set d [dict get $::itslope::sizing::S dev ota MN9]
        dev ota MN10 nfet_01v8 w [dict get $d w] l [dict get $d l] nf 1 mult $a role "tail bias diode ($a units, fed by IO3)"
        dict set ::itslope::sizing::S dev ota MN9 mult $bb
        say $b "OTA tail = I_br x $bb/$a = [eng [getval ota_tail_actual] A] (target [eng [expr {[getval ota_itotal]/5.0}] A])"
        set icmp_io IO4
    }
    # Comparator tail from the last copy: MN6 diode a units, MN5 tail b units.
    lassign [ratio [expr {[getval cmp_istatic]/$ibr}] 6] a bb
    val cmp_tail_ratio [list $a $bb]
    val cmp_istatic_actual [expr {$ibr*$bb/$a}]
    set d [dict get $::itslope::sizing::S dev comparator MN5]
    dev comparator MN6 nfet_01v8 w [dict get $d w] l [dict get $d l] nf 1 mult $a role "tail bias diode ($a units, fed by $icmp_io)"
    dict set ::itslope::sizing::S dev comparator MN5 mult $bb
    say $b "Comparator tail from $icmp_io = I_br x $bb/$a = [eng [getval cmp_istatic_actual] A] (target [eng [getval cmp_istatic] A])"
    # Gain budget of the copies (the reference's I R and the RC corners are the reference's).
    if {$arch eq "single"} {
        set sm [getval mirror_sigma]
        set s3 [expr {3.0*sqrt($sig_div**2 + $sm**2 + $sig_ref**2)}]
        set s3c [expr {3.0*sqrt($sig_div**2 + $sm**2 + $sig_copy**2)}]
        val copy_gain_sys [getval bias_ramp_err]
        val copy_gain_3s $s3c
        say $b "Gain budget of the copies (single slope, gain = C/(I T_clk)): systematic: ratio rounding [format %+.2f [expr {100*[getval bias_ramp_err]}]] %, drain voltages matched by the cascodes; random (3 sigma): reference pair [format %.2f [expr {300*$sig_ref}]] %, divider [format %.2f [expr {300*$sig_div}]] %, ramp mirror [format %.2f [expr {300*$sm}]] % -> [format %.2f [expr {100*$s3}]] % (root sum square) beside the RC corner spread"
        say $b "  Against the measured branch current (what the gain bench's copy figure divides out): copy IO1 vs MP1 [format %.2f [expr {300*$sig_copy}]] %, divider, mirror -> [format %.2f [expr {100*$s3c}]] % (3 sigma); the reference's own current spread (its amplifier offset against dV_BE) is the ref bench's figure and comes on top"
    } else {
        # de-integration mirror: m1 diode against m2 output units (sizes from 20_mirror)
        set dm [dict get $::itslope::sizing::S dev mirror MN1]
        set sm [copy_sigma nfet_01v8 [dict get $dm w] [dict get $dm l] $m1 $m2 [dict get $dm l]]
        val mirror_sigma_ratio $sm
        # systematic: rounding, and the copy IO1's V_DS against MP1's: the mirror's input
        # (V_GS + V_GS,cascode ~ 1.0-1.2 V) against V_BE + I R_s: dV/V_A of the L=4 pfet
        set dvds 0.2
        set sys_vds [expr {$dvds/[T pfet_01v8 va tt 27 [dict get $mp1 l]]}]
        set sys [expr {$err + $sys_vds}]
        set s3 [expr {3.0*sqrt($sm**2 + $sig_copy**2 + $sig_ref**2)}]
        val copy_gain_sys $sys
        val copy_gain_3s [expr {3.0*sqrt($sm**2 + $sig_copy**2)}]
        val mirror_ratio_err $sys_vds   ;# the rounding is bias_iref_err, added apart by the totals
        val mirror_sigma [expr {sqrt($sm**2 + $sig_copy**2 + $sig_ref**2)}]
        set a0 [getval ota_a0]
        set ota_e [expr {[getval n1]*[getval tclk]/(2.0*$a0*[::itslope::variant::num $v rint]*[getval cint])}]
        say $b "Gain budget, meter10's 1 % row (gain = N1/(I_ref R_int)), systematic | 3 sigma:"
        say $b "  reference I R over corners/T: [format %.2f [expr {100*abs([getval ref_err_worst])}]] % ([getval ref_err_corner]) | reference pair [format %.2f [expr {300*$sig_ref}]] %"
        say $b "  copy IO1 vs MP1: dV_DS [fmt $dvds] V / V_A [fmt [T pfet_01v8 va tt 27 [dict get $mp1 l]]] V = [format %.2f [expr {100*$sys_vds}]] % | [format %.2f [expr {300*$sig_copy}]] %"
        say $b "  mirror $m1:$m2 rounding [format %+.2f [expr {100*$err}]] %, drains held equal by the cascodes | [format %.2f [expr {300*$sm}]] % (units [dict get $dm w]/[dict get $dm l])"
        say $b "  finite OTA gain N1 T/(2 A_v0 R C) = [format %.2f [expr {100*$ota_e}]] % (A_v0 [format %.1f [expr {20*log10($a0)}]] dB from the OTA sizing) | -"
        say $b "  switch charge: constant per conversion, an offset, not a gain | -; integrate window: N1 whole clocks of one clock, the edges' skew ~1 ns of N1 T = [format %.3f [expr {100*1e-9/([getval n1]*[getval tclk])}]] % | -"
        set tot [expr {abs([getval ref_err_worst]) + abs($sys) + $ota_e + 1e-9/([getval n1]*[getval tclk])}]
        val gain_budget_sys $tot
        say $b "  total: systematic [format %.2f [expr {100*$tot}]] % + 3 sigma [format %.2f [expr {100*$s3}]] % against 1 %[expr {$tot + $s3 > 0.01 ? ": the matching of a 1:$m1 ratio at [eng [getval iref] A] (weak inversion) and the reference's own pfet pair do not fit 1 % at 3 sigma in the area row; Monte Carlo bench reports the spread" : ""}]"
    }
}
