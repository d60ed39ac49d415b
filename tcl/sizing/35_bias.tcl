# 35_bias.tcl -- bias distribution: the reference's unit current copies (IO ports of the
# reference cell) converted to every consumer's current by integer-ratio mirrors and
# resistor-unit voltages. Owns ::itslope::sizing::bias and ::itslope::sizing::ratio.
# Integer ratios of identical unit devices match (common centroid in layout); the rounding
# error of each ratio is printed and carried into the gain prediction where it matters.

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

proc ::itslope::sizing::bias {v} {
    set b "Bias distribution (reference copies -> consumers)"
    set arch [dict get $v arch]
    set ibr [getval ref_ibranch]
    set ru [getval ru]
    # Unit nfet for the small mirror currents: weak inversion, L = 2 um.
    set Lb 2.0
    if {$arch eq "single"} {
        # Ramp mirror input and lvcascode bias: I_ramp = I_br / k, k units in the diode, 1 out.
        set k [expr {max(1, round($ibr/[getval iout]))}]
        if {$k > 40} { ::itslope::err SIZING 5 "ramp current [eng [getval iout] A] is 1/[expr {$ibr/[getval iout]}] of the reference; more than 1:40 is not matched well: raise -cint" }
        set err [expr {$ibr/$k/[getval iout] - 1.0}]
        set wu [grid [expr {[wl_for nfet_01v8 [getval iout] 0.1 $Lb]*$Lb}]]
        dev bias MB1 nfet_01v8 w $wu l $Lb nf 1 mult $k role "diode fed by IO1 ($k units)"
        dev bias MB2 nfet_01v8 w $wu l $Lb nf 1 mult 1 role "sinks I_ramp from the ramp mirror input"
        dev bias MB3 nfet_01v8 w $wu l $Lb nf 1 mult 1 role "sinks I_ramp from the lvcascode bias diode"
        val bias_ramp_err $err
        say $b "I_ramp = I_br/$k = [eng [expr {$ibr/$k}] A] (target [eng [getval iout] A], [format %+.2f [expr {100*$err}]] %: a gain error, untrimmed)"
        # V_r0 = I_br R_X from IO2.
        set n [expr {max(1, round([getval vr0]/($ibr*$ru)))}]
        dev bias RX res_xhigh_po_0p35 l [getval ru_l] mult 1 series $n role "V_r0 = I_br R_X"
        val vr0_actual [expr {$ibr*$n*$ru}]
        say $b "V_r0 = I_br x $n units = [fmt [getval vr0_actual]] V (target [fmt [getval vr0]] V; an offset of [fmt [expr {([getval vr0_actual]-[getval vr0])/[getval lsb_v]}]] LSB)"
        set icmp_io IO3
    } else {
        # De-integration current: I_ref = I_br (1/k) (m2/m1): an nfet divider 1:k with a pfet
        # turn-around, then the de-integration mirror's own unit ratio m1:m2 (m <= 8). The search
        # picks the combination nearest the target; the residue is a systematic gain error.
        set target [expr {[getval iref]/$ibr}]
        set best {}; set be 1e9
        for {set k 1} {$k <= 40} {incr k} {
            for {set m1 2} {$m1 <= 8} {incr m1} {
                for {set m2 2} {$m2 <= 8} {incr m2} {
                    set e [expr {abs((1.0/$k)*$m2/$m1/$target - 1.0)}]
                    if {$e < $be - 1e-12} { set be $e; set best [list $k $m1 $m2] }
                }
            }
        }
        lassign $best k m1 m2
        set err [expr {(1.0/$k)*$m2/$m1/$target - 1.0}]
        val iref_ratio [list $k $m1 $m2]
        set wu [grid [expr {[wl_for nfet_01v8 [expr {$ibr/$k}] 0.1 $Lb]*$Lb}]]
        set wup [grid [expr {[wl_for pfet_01v8 [expr {$ibr/$k}] 0.1 $Lb]*$Lb}]]
        dev bias MB1 nfet_01v8 w $wu l $Lb nf 1 mult $k role "diode fed by IO1 ($k units)"
        dev bias MB2 nfet_01v8 w $wu l $Lb nf 1 mult 1 role "I_br/$k out of the pfet turn-around"
        dev bias MB4 pfet_01v8 w $wup l $Lb nf 1 mult 1 role "pfet turn-around diode"
        dev bias MB5 pfet_01v8 w $wup l $Lb nf 1 mult 1 role "sources I_br/$k into the de-integration mirror input"
        # the de-integration mirror takes the m1:m2 ratio
        dict set ::itslope::sizing::S dev mirror MN1 mult $m1
        dict set ::itslope::sizing::S dev mirror MN2 mult $m2
        dict set ::itslope::sizing::S dev mirror MN3 mult $m1
        dict set ::itslope::sizing::S dev mirror MN4 mult $m2
        val bias_iref_err $err
        say $b "I_ref = I_br (1/$k)($m2/$m1) = [eng [expr {$ibr/$k*$m2/$m1}] A] (target [eng [getval iref] A], [format %+.2f [expr {100*$err}]] %, systematic gain error); the de-integration mirror is $m1:$m2 units"
        # V_x from IO2 through R_X.
        set n [expr {max(1, round([getval vx]/($ibr*$ru)))}]
        dev bias RX res_xhigh_po_0p35 l [getval ru_l] mult 1 series $n role "V_x = I_br R_X"
        val vx_actual [expr {$ibr*$n*$ru}]
        say $b "V_x = I_br x $n units = [fmt [getval vx_actual]] V (target [fmt [getval vx]] V)"
        # I_off: pfet copies of the reference line PG, m units against the reference's 2.
        set m [expr {max(1, round(2.0*[getval ioff]/$ibr))}]
        set d [dict get $::itslope::sizing::S dev ref MPC]
        dev bias MPOFF pfet_01v8 w [dict get $d w] l [dict get $d l] nf 1 mult $m role "I_off = [expr {$m/2.0}] I_br from PG"
        val ioff_actual [expr {$ibr*$m/2.0}]
        say $b "I_off = $m/2 x I_br = [eng [getval ioff_actual] A] (target [eng [getval ioff] A]; an offset)"
        # OTA tail from IO3: MN10 diode a units, MN9 tail b units.
        lassign [ratio [expr {([getval ota_itotal]/5.0)/$ibr}] 6] a bb
        val ota_tail_ratio [list $a $bb]
        set d [dict get $::itslope::sizing::S dev ota MN9]
        dev ota MN10 nfet_01v8 w [dict get $d w] l [dict get $d l] nf 1 mult $a role "tail bias diode ($a units, fed by IO3)"
        dict set ::itslope::sizing::S dev ota MN9 mult $bb
        say $b "OTA tail = I_br x $bb/$a = [eng [expr {$ibr*$bb/$a}] A] (target [eng [expr {[getval ota_itotal]/5.0}] A])"
        set icmp_io IO4
    }
    # Comparator tail from the last copy: MN6 diode a units, MN5 tail b units.
    lassign [ratio [expr {[getval cmp_istatic]/$ibr}] 6] a bb
    val cmp_tail_ratio [list $a $bb]
    set d [dict get $::itslope::sizing::S dev comparator MN5]
    dev comparator MN6 nfet_01v8 w [dict get $d w] l [dict get $d l] nf 1 mult $a role "tail bias diode ($a units, fed by $icmp_io)"
    dict set ::itslope::sizing::S dev comparator MN5 mult $bb
    say $b "Comparator tail from $icmp_io = I_br x $bb/$a = [eng [expr {$ibr*$bb/$a}] A] (target [eng [getval cmp_istatic] A])"
}
