# 00_eq.tcl -- the course text's equations as pure procs; every other sizing file calls these.
# Owns: ::itslope::eq::*. Each proc cites its source:
#   [S] = ../shared/reference/000_*.txt, Schmid/Huber, Analoge Schaltungstechnik Band 1
#   [H] = ../shared/reference/001_*.txt, Heinz, Grundlagen der integrierten Bipolar-Schaltungstechnik
# Where the excerpt lacks a derivation, the textbook form is derived in the comment.
namespace eval ::itslope::eq {
    variable k 1.380649e-23
    variable q 1.602176634e-19
    variable pi [expr {acos(-1)}]
}

# Thermal voltage kT/q at T in degC.
proc ::itslope::eq::ut {tc} { variable k; variable q; expr {$k * ($tc + 273.15) / $q} }

# [S] 5.24: simple mirror output resistance r_o = r_DS2.
proc ::itslope::eq::ro_simple {rds2} { expr {double($rds2)} }

# [S] 5.26: cascode mirror r_o = r_DS2 + (1 + g_m3 r_DS2) r_DS3 ~ r_DS2 g_m3 r_DS3.
# Returns the full form; ro_cascode_approx gives the text's approximation.
proc ::itslope::eq::ro_cascode {rds2 gm3 rds3} { expr {$rds2 + (1.0 + $gm3*$rds2)*$rds3} }
proc ::itslope::eq::ro_cascode_approx {rds2 gm3 rds3} { expr {$rds2 * $gm3 * $rds3} }

# [S] 5.5.2: the low-voltage cascode (fig. 5.14) has "essentially the same small-signal
# equivalent" as fig. 5.13, so eq. 5.26 holds; its minimum output voltage is 2 U_DSsat
# instead of U_T + 2 U_DSsat.
proc ::itslope::eq::vmin_cascode {vth vdsat} { expr {$vth + 2.0*$vdsat} }
proc ::itslope::eq::vmin_lvcascode {vdsat {margin 0.0}} { expr {2.0*$vdsat + $margin} }

# [S] 5.29 (Wilson, "geregelter Stromspiegel"): r_o = 1/g_m2 + r_DS3 (1 + g_m3/g_m2 (1 + g_m1 (r_DS1||r_in))).
proc ::itslope::eq::ro_wilson {gm1 gm2 gm3 rds1 rds3 rin} {
    set par [expr {$rds1*$rin/($rds1+$rin)}]
    expr {1.0/$gm2 + $rds3*(1.0 + $gm3/$gm2*(1.0 + $gm1*$par))}
}

# Regulated (gain-boosted) cascode: not derived in the excerpt. Textbook form
# (Saeckinger & Guggenbuehl, JSSC 1990; Razavi, Design of Analog CMOS ICs, sec. 9.4.3):
# an auxiliary amplifier of gain A_a = g_ma r_a holds the source of the cascode device M3,
# so eq. 5.25 becomes u = i r_DS2 + (i + g_m3 (1 + A_a) i r_DS2) r_DS3 and
#   r_o ~ r_DS2 + r_DS3 + g_m3 r_DS3 r_DS2 (1 + A_a) ~ r_DS2 g_m3 r_DS3 (1 + A_a).
# Minimum output voltage: U_GS,a (the amplifier's input sets U_DS2) + U_DSsat3.
proc ::itslope::eq::ro_regulated {rds2 gm3 rds3 aa} { expr {$rds2 + $rds3 + $gm3*$rds3*$rds2*(1.0 + $aa)} }
proc ::itslope::eq::vmin_regulated {vgs_a vdsat3} { expr {$vgs_a + $vdsat3} }

# [S] 7.8: GBWP = g_m1 / (2 pi C_n2)   (for the symmetrical OTA the output current is B times: B g_m1)
proc ::itslope::eq::gbwp {gm c} { variable pi; expr {$gm / (2.0*$pi*$c)} }
# [S] 7.9: f_nd = g_m3 / (2 pi C_n1)
proc ::itslope::eq::fnd {gm3 cn1} { variable pi; expr {$gm3 / (2.0*$pi*$cn1)} }
# [S] 7.12: PM = 90 - atan(GBWP/f_nd) + atan(GBWP/(2 f_nd)), degrees (zero at f_z = 2 f_nd, 7.11)
proc ::itslope::eq::pm {gbwp fnd} {
    variable pi
    expr {90.0 - atan($gbwp/$fnd)*180.0/$pi + atan($gbwp/(2.0*$fnd))*180.0/$pi}
}
# [S] 7.15: K'n (W/L)_1 / (K'p (W/L)_3) = (C_n2/C_n1)^2 when f_nd = GBWP (7.13, 7.14)
proc ::itslope::eq::wl_ratio_fnd_eq_gbwp {cn2 cn1} { expr {pow(double($cn2)/$cn1, 2)} }
# [S] 7.16: symmetrical OTA A_v0 = B g_m1 (r_DS6 || r_DS8)
proc ::itslope::eq::av0_sym {b gm1 rds6 rds8} { expr {$b*$gm1*$rds6*$rds8/($rds6+$rds8)} }

# [S] 8.10: noise bandwidth of a one-pole low pass f_x = (pi/2) f_0
proc ::itslope::eq::fx {f0} { variable pi; expr {$pi/2.0*$f0} }
# [S] 8.11: for an RC low pass f_x = 1/(4RC)
proc ::itslope::eq::fx_rc {r c} { expr {1.0/(4.0*$r*$c)} }
# [S] 8.12: thermal noise of a resistor, V^2/Hz
proc ::itslope::eq::vn2_res {r tc} { variable k; expr {4.0*$k*($tc+273.15)*$r} }
# [S] 8.37: non-inverting gain-2 amplifier, R1 = R2 = R: V_out,n^2 = 4 V_n^2 + 4kT(2R); returns V/sqrt(Hz)
proc ::itslope::eq::noise_844 {vn r tc} { variable k; expr {sqrt(4.0*$vn*$vn + 4.0*$k*($tc+273.15)*2.0*$r)} }
# [S] 8.4: SNR = 20 log(V_rms / V_n,rms)
proc ::itslope::eq::snr_db {vrms vnrms} { expr {20.0*log10(double($vrms)/$vnrms)} }
# Sampled kT/C noise (rms volts) -- standard result, equal to integrating 4kTR over f_x = 1/(4RC) (8.11).
proc ::itslope::eq::ktc {c tc} { variable k; expr {sqrt($k*($tc+273.15)/$c)} }
# MOS channel thermal noise, input-referred, one device: 4kT gamma / g_m (V^2/Hz), gamma = 2/3 strong inversion.
proc ::itslope::eq::vn2_mos {gm tc {gamma 0.6667}} { variable k; expr {4.0*$k*($tc+273.15)*$gamma/$gm} }

# [H] offset from mirror mismatch: U_off = U_T ln(1 + I_off/I_T)
proc ::itslope::eq::uoff_mirror {ioff it tc} { expr {[ut $tc]*log(1.0 + double($ioff)/$it)} }
# [H] slew-rate current plan: I >= C dU/dt
proc ::itslope::eq::islew {c dudt} { expr {$c*$dudt} }

# Pelgrom: sigma(dVth) = A_VT / sqrt(W L) for a pair (W, L in um, A_VT in V um)
proc ::itslope::eq::pelgrom {avt w l} { expr {$avt / sqrt(double($w)*$l)} }

# INL of a ramp (or de-integration) driven by a current source of output resistance r_o into C,
# over a swing dV: I(V) = I0 - (V - V0)/r_o gives V(t) = V0 + I0 r_o (1 - exp(-t/(r_o C))).
# For x = dV/(I0 r_o) << 1 the ramp bows by x dV/8 from its end-point line; in LSB of a
# converter that spends 2^N codes on dV: INL = 2^N x / 8. (Derived here; the quadratic term
# of the exponential's series.)
proc ::itslope::eq::inl_ro {bits dv i0 ro} { expr {pow(2,$bits) * ($dv/($i0*$ro)) / 8.0} }
