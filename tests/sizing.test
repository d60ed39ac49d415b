# sizing.test -- the hand analysis of the release variants, and its failure modes.
source [file join [file dirname [info script]] common.tcl]
set ::m10 [::itslope::sizing::run [::itslope::variant::load meter10 $::repo]]
set ::h8  [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]]
proc sv {s k} { dict get $s val $k }
proc mk {name args} {
    set d [scratch sizing_$name]
    ::itslope::variant::create $name $args $d
    ::itslope::variant::load $name $d
}

test sizing-1.1 {OTA: non-dominant pole placed at GBWP gives 71.6 deg (eq. 7.12); the worst phase keeps >= 45 deg} -body {
    list [format %.1f [sv $::m10 ota_pm_design]] [expr {[sv $::m10 ota_pm] >= 45 && [sv $::m10 ota_fnd] > [sv $::m10 ota_gbwp]}]
} -result {71.6 1}
test sizing-1.2 {every device record is complete and positive} -body {
    set bad {}
    foreach s [list $::m10 $::h8] {
        dict for {cell insts} [dict get $s dev] {
            dict for {i d} $insts {
                set m [dict get $d model]
                set need [expr {[string match *fet* $m] ? {w l nf mult} : ([string match cap* $m] ? {w l mf} : ([string match res* $m] ? {l series} : {m}))}]
                foreach k $need { if {![dict exists $d $k] || [dict get $d $k] <= 0} { lappend bad $cell.$i.$k } }
                if {[string match *fet* $m] && ([dict get $d w] < 0.42 || [dict get $d l] < 0.15)} { lappend bad $cell.$i.min }
            }
        }
    }
    set bad
} -result {}
test sizing-1.3 {meter10: -rint 200k -cint 4p cannot hold a 2^10 integrate phase; sizing says so with the nearest choice} -body {
    set n [join [dict get $::m10 notes]]
    list [string match {*nearest consistent*-rint *meg at -cint 4p*} $n] [sv $::m10 n1] [expr {[sv $::m10 int_swing] < [sv $::m10 vx] - 0.18}]
} -result {1 6 1}
test sizing-1.4 {housekeep8 with a classic cascode does not fit under the ramp top: one-line error with numbers} -body {
    ::itslope::sizing::run [mk hkc -arch single -bits 8 -mirror cascode]
} -returnCodes error -match glob -result {itslope SIZING-1: -mirror cascode needs * V of headroom at the ramp top, only 0.596 V is left at VDD_min 1.62 V; nearest: -mirror lvcascode*}
test sizing-1.5 {housekeep8: cascode meets the INL row, bypassed (r_o = r_DS2) it fails} -body {
    list [expr {[sv $::h8 inl_mirror] < 2}] [expr {[sv $::h8 inl_mirror_bypassed] > 2}]
} -result {1 1}
test sizing-1.6 {a parameter change reaches the device table: -cint 8p grows C_int} -body {
    set a [::itslope::sizing::run [mk m8p -arch dual -bits 10 -cint 8p -rint 200k -mirror cascode]]
    expr {[dict get $a dev integrator CINT w] > 1.35*[dict get $::m10 dev integrator CINT w]}
} -result 1
test sizing-1.7 {resistor TC comes from the model card via the table, and sets R2/R1 differently per architecture} -body {
    list [format %.2e [sv $::m10 ref_tc1]] [expr {[sv $::m10 ref_k] > 5}] [expr {[sv $::h8 ref_k] < 5}]
} -result {-2.47e-03 1 1}
test sizing-1.8 {meter10 gain reference: I*R within 1 % over corners and temperature} -body {
    expr {abs([sv $::m10 ref_err_worst]) < 0.01}
} -result 1
test sizing-1.9 {comparator trnoise source uses the pi/2 bandwidth: NT = 1/(2 f_x), f_x = pi/2 f_0} -body {
    list [format %.4f [expr {[sv $::m10 cmp_fx]/[sv $::m10 cmp_f0]}]] [format %.3f [expr {[sv $::m10 trnoise_nt]*2*[sv $::m10 cmp_fx]}]]
} -result {1.5708 1.000}
test sizing-1.10 {report prints every block with its sources} -body {
    set r [::itslope::sizing::report $::m10]
    lmap k {{eq. 5.26} {eq. 7.12} {eq. 7.16} {8.10} {Bootstrap reference} {Dynamic comparator} {Switches} {Counter and control} {Totals}} { string match "*$k*" $r }
} -result {1 1 1 1 1 1 1 1 1}
cleanupTests
