# eq.test -- the course text's equations against the text's own numbers.
source [file join [file dirname [info script]] common.tcl]
namespace import ::itslope::eq::*

test eq-1.1 {eq. 7.12 at f_nd = GBWP gives 71.565 deg} -body {
    format %.3f [::itslope::eq::pm 1e7 1e7]
} -result 71.565
test eq-1.2 {eq. 7.12: the text's rounding to 71 deg is within 1 deg} -body {
    expr {abs([::itslope::eq::pm 5e6 5e6] - 71.0) < 1.0}
} -result 1
test eq-1.3 {eq. 7.12: the zero at 2 f_nd keeps PM above 70.5 deg, minimum at GBWP = sqrt(2) f_nd} -body {
    format %.1f [::itslope::eq::pm [expr {sqrt(2)*1e7}] 1e7]
} -result 70.5
test eq-1.4 {eq. 7.12 without the zero term would give 45 deg at f_nd = GBWP (planted: drop the zero)} -body {
    format %.1f [expr {[::itslope::eq::pm 1e7 1e7] - atan(0.5)*180/acos(-1)}]
} -result 45.0
test eq-2.1 {eq. 8.10: noise bandwidth pi/2 f0} -body {
    format %.4f [expr {[::itslope::eq::fx 10e3]/10e3}]
} -result 1.5708
test eq-2.2 {eq. 8.10: a 10 kHz pole integrates to 16 kHz (the text's rule of thumb)} -body {
    expr {round([::itslope::eq::fx 10e3]/1e3)}
} -result 16
test eq-2.3 {eq. 8.11: f_x = 1/(4RC) equals pi/2 f0 of the RC} -body {
    set r 1e3; set c 1e-9
    expr {abs([::itslope::eq::fx_rc $r $c] - [::itslope::eq::fx [expr {1/(2*acos(-1)*$r*$c)}]]) < 1e-6}
} -result 1
# The text evaluates 8.4.4 at T = 290 K (16.85 degC): at 300 K the 10 kOhm case reads 20.8.
test eq-3.1 {8.4.4: 5 nV/rtHz op amp, 1 kOhm -> 11.5 nV/rtHz} -body {
    format %.1f [expr {[::itslope::eq::noise_844 5e-9 1e3 16.85]*1e9}]
} -result 11.5
test eq-3.2 {8.4.4: 10 kOhm -> 20.5 nV/rtHz} -body {
    format %.1f [expr {[::itslope::eq::noise_844 5e-9 10e3 16.85]*1e9}]
} -result 20.5
test eq-3.3 {8.4.4: SNR 112.8 dB for 1 V peak over 20 kHz} -body {
    format %.1f [::itslope::eq::snr_db [expr {sqrt(0.5)}] [expr {11.5e-9*sqrt(20000)}]]
} -result 112.8
test eq-3.4 {8.4.4: fully differential SNR 115.8 dB} -body {
    format %.1f [::itslope::eq::snr_db [expr {sqrt(2)}] [expr {sqrt(2)*11.5e-9*sqrt(20000)}]]
} -result 115.8
test eq-4.1 {eq. 5.26: full form -> r_DS2 g_m3 r_DS3 for large g_m r_DS} -body {
    set full [::itslope::eq::ro_cascode 1e6 1e-4 1e6]
    set apx [::itslope::eq::ro_cascode_approx 1e6 1e-4 1e6]
    expr {abs($full/$apx - 1) < 0.03}
} -result 1
test eq-4.2 {eq. 5.24 < 5.26: the cascode multiplies r_o by about g_m3 r_DS3} -body {
    expr {round([::itslope::eq::ro_cascode 1e6 1e-4 1e6]/[::itslope::eq::ro_simple 1e6])}
} -result 102
test eq-4.3 {eq. 5.29 Wilson reduces to 5.30 for large r_DS} -body {
    set a [::itslope::eq::ro_wilson 1e-4 1e-4 1e-4 1e6 1e6 1e9]
    set b [expr {1e6*(1 + 1e-4*(1e-4*(1e6*1e9/(1e6+1e9)))/1e-4)}]
    expr {abs($a/$b - 1) < 0.02}
} -result 1
test eq-5.1 {kT/C: 1 pF at 27 degC is 64 uV rms} -body {
    format %.1f [expr {[::itslope::eq::ktc 1e-12 27]*1e6}]
} -result 64.4
test eq-5.2 {[H] U_off = U_T ln(1 + I_off/I_T): 1 % mirror error gives 0.26 mV} -body {
    format %.3f [expr {[::itslope::eq::uoff_mirror 0.01 1.0 27]*1e3}]
} -result 0.257
test eq-5.3 {INL of a bowed ramp: x dV/8 in LSB} -body {
    # dV = 1 V, I r_o = 100 V -> x = 0.01 -> 256 * 0.01 / 8 = 0.32 LSB
    format %.2f [::itslope::eq::inl_ro 8 1.0 1e-6 1e8]
} -result 0.32
cleanupTests
