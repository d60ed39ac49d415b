# gain.tcl -- the gain bench (cell level): the gain error each converter's gain equation gives
# from measured currents, resistors and capacitors, over corners x temperatures x supplies and in
# a mismatch Monte Carlo; the offset, and whether V_in,min and V_in,max land inside the code range.
# Owns ::itslope::bench::gain (conds run) and ::itslope::bench::gain::eval.
#
# Single slope: code(V_in) = t_ramp(V_in - V_r0)/T_clk from the ramp as simulated (reference,
#   bias, mirror, C_int, V_r0); gain = end-point codes per volt against 1/LSB (248 codes/V for
#   housekeep8), the equation's value C/(I T_clk) LSB beside it.
# Dual slope: code(V_in) = N1 ((V_in - V_sum)/R_int + I_off)/I_ref, all four measured in the
#   integrator held in reset with its input, I_off and I_ref switches closed (R_int from the input
#   current, the input switch included); gain = N1/(R_int I_ref) against 1/LSB (992 codes/V).
#   Finite OTA gain, switch charge and integrate-window timing are not in this cell-level figure:
#   the sizing budgets them and the conversion bench measures them.
# The shared analog-core deck is bias.tcl's (same runs, cached).
namespace eval ::itslope::bench::gain {}
::itslope::bench::register gain "gain error from measured I, R, C (all corners x T x VDD, mismatch MC); offset; input range inside the codes"

proc ::itslope::bench::gain::conds {s mode} { ::itslope::bench::bias::conds $s $mode }

# eval S R -> dict gain_err (%), gain_eq_err (%), c_lo c_hi (codes of vinmin/vinmax), inrange (0/1)
proc ::itslope::bench::gain::eval {s r} {
    set v [dict get $s val]
    set lo [dict get $v vinmin]; set hi [dict get $v vinmax]
    set full [expr {1 << [dict get $s variant bits]}]
    set ideal [expr {1.0/[dict get $v lsb_v]}]
    if {[dict get $s variant arch] eq "single"} {
        set k [::itslope::bench::ramp::codes $s $r]
        set g [dict get $k gain]
        # clipped ends: the slope over the part that converts
        if {[dict get $k clip] && [llength [dict get $k code]] > 2} {
            set pts {}
            foreach vin [dict get $k vin] c [dict get $k code] { if {$c > 0.0 && $c < $full} { lappend pts $vin $c } }
            if {[llength $pts] >= 4} {
                lassign [lrange $pts 0 1] va ca; lassign [lrange $pts end-1 end] vb cb
                set g [expr {($cb-$ca)/($vb-$va)}]
            }
        }
        set ieq [dict get $r iramp]
        set geq [expr {[dict get $r cint]/($ieq*[dict get $v tclk])}]
        set clo [dict get $k c_lo]; set chi [dict get $k c_hi]
        set inr [expr {![dict get $k clip]}]
    } else {
        set n1 [dict get $v n1]
        set rint [expr {([dict get $v vinmax] - [dict get $r vsum])/[dict get $r iin]}]
        set g [expr {$n1/($rint*[dict get $r iref])}]
        set geq $g
        set code [list apply {{n1 vin vs r ioff iref} { expr {$n1*(($vin-$vs)/$r + $ioff)/$iref} }}]
        set clo [{*}$code $n1 $lo [dict get $r vsum] $rint [dict get $r ioff] [dict get $r iref]]
        set chi [{*}$code $n1 $hi [dict get $r vsum] $rint [dict get $r ioff] [dict get $r iref]]
        set inr [expr {$clo >= 0.5 && $chi <= $full - 0.5}]
    }
    # the copy chain's own share: the gain with the measured reference current (and R_int or C
    # at their corner) divided out, against the sizing's ratio rounding
    set ibd [dict get $v ref_ibranch]
    if {[dict get $s variant arch] eq "single"} {
        set k [expr {([dict get $r ibr]/$ibd)*([dict get $v cint]/[dict get $r cint])}]
        set pred [expr {1.0/(1.0 + [dict get $v bias_ramp_err])}]
    } else {
        set nr [expr {int(round([::itslope::variant::num [dict get $s variant] rint]/[dict get $v ru]))}]
        set k [expr {([dict get $r ibr]*$rint)/($ibd*$nr*[dict get $v ru])}]
        set pred [expr {1.0/(1.0 + [dict get $v bias_iref_err])}]
    }
    set ce [expr {100.0*(($g/$ideal)*$k/$pred - 1.0)}]
    dict create gain_err [expr {100.0*($g/$ideal - 1.0)}] gain_eq_err [expr {100.0*($geq/$ideal - 1.0)}] \
        c_lo $clo c_hi $chi inrange $inr copy_err $ce
}

# predicted S COND -> the sizing's gain error (%) at COND: the passives' section (ll hh hl lh,
# else tt) moves C and, through the reference, I (I R for dual slope); ratio rounding added.
proc ::itslope::bench::gain::predicted {s cond} {
    set v [dict get $s val]
    set c [dict get $cond corner]
    if {$c ni {ll hh hl lh}} { set c tt }
    set t [expr {int([dict get $cond temp])}]
    set re [expr {[dict exists $v ref_err,$c,$t] ? [dict get $v ref_err,$c,$t] : 0.0}]
    if {[dict get $s variant arch] eq "single"} {
        set cr [expr {[::itslope::sizing::T cap_mim_m3_1 c_area $c 27]/[::itslope::sizing::T cap_mim_m3_1 c_area tt 27]}]
        return [expr {100.0*($cr/(1.0 + $re)/(1.0 + [dict get $v bias_ramp_err]) - 1.0)}]
    }
    return [expr {100.0*(1.0/((1.0 + $re)*(1.0 + [dict get $v bias_iref_err])) - 1.0)}]
}

proc ::itslope::bench::gain::run {s dir conds opts} {
    set o [dict merge {-mc 0 -seed 1 -faults {}} $opts]
    set v [dict get $s val]
    set arch [dict get $s variant arch]
    set row [expr {$arch eq "single" ? "gain_housekeep8" : "gain_meter10"}]
    set rs [::itslope::bench::bias::core_run $s $dir $conds -faults [dict get $o -faults]]
    set recs {}
    set worst {}; set wg 0; set wo {}; set nout 0; set wlo 1e9; set whi -1e9; set wlo_c {}; set whi_c {}
    set nbad 0
    foreach r $rs {
        set c [dict filter $r key corner temp vdd]
        set e [eval $s $r]
        if {![::itslope::bench::bias::ref_ok $s $r]} { incr nbad; lappend recs [::itslope::bench::record gain ref_not_intended 1 - $c -note "reference outside its intended state: the gain here is the reference's failure"] }
        lappend recs [::itslope::bench::record gain gain_err [dict get $e gain_err] % $c -note "end-point slope against [format %.0f [expr {1.0/[dict get $v lsb_v]}]] codes/V"]
        lappend recs [::itslope::bench::record gain gain_eq_err [dict get $e gain_eq_err] % $c -note [expr {$arch eq "single" ? "C/(I T_clk) with I at V_RAMP = 0" : "N1/(R_int I_ref)"}]]
        lappend recs [::itslope::bench::record gain code_vinmin [dict get $e c_lo] codes $c -note "ideal [dict get $v margin_codes]"]
        lappend recs [::itslope::bench::record gain code_vinmax [dict get $e c_hi] codes $c -note "ideal [expr {(1 << [dict get $s variant bits]) - [dict get $v margin_codes]}]"]
        lappend recs [::itslope::bench::record gain gain_err_minus_sizing [expr {[dict get $e gain_err] - [predicted $s $c]}] % $c -note "measured - the sizing's prediction [format %.2f [predicted $s $c]] % (reference and passives' corners)"]
        set d [dict get $e copy_err]
        lappend recs [::itslope::bench::record gain gain_err_copies $d % $c -note "the copy chain's share: measured I_br and [expr {$arch eq "single" ? "C" : "R_int"}] divided out, against the sizing's rounding"]
        if {$worst eq {} || abs([dict get $e gain_err]) > abs($wg)} { set wg [dict get $e gain_err]; set worst $c }
        if {[::itslope::bench::bias::ref_ok $s $r] && (![info exists wd] || abs($d) > abs($wd))} { set wd $d; set wdc $c }
        if {![dict get $e inrange]} { incr nout; lappend wo "[dict get $c corner]/[dict get $c temp]/[dict get $c vdd]" }
        if {[dict get $e c_lo] < $wlo} { set wlo [dict get $e c_lo]; set wlo_c $c }
        if {[dict get $e c_hi] > $whi} { set whi [dict get $e c_hi]; set whi_c $c }
    }
    lappend recs [::itslope::bench::record gain gain_err_worst $wg % $worst -row $row -note "worst of [llength $rs] conditions"]
    if {![info exists wd]} { set wd 0; set wdc {} }
    lappend recs [::itslope::bench::record gain gain_err_copies_worst $wd % $wdc -note "the copy chain's share, worst where the reference is in its intended state (sizing: [format %.2f [expr {100*abs([dict get $v copy_gain_sys])}]] % + 3 sigma [format %.2f [expr {100*[dict get $v copy_gain_3s]}]] %)"]
    lappend recs [::itslope::bench::record gain code_vinmin_lowest $wlo codes $wlo_c -note "must be >= 0.5 for V_in,min to convert"]
    lappend recs [::itslope::bench::record gain code_vinmax_highest $whi codes $whi_c -note "must be <= [expr {(1 << [dict get $s variant bits]) - 0.5}] for V_in,max to convert"]
    lappend recs [::itslope::bench::record gain range_outside $nout - {} -note "conditions where V_in,min or V_in,max falls outside the codes: [join $wo { }]"]
    if {[dict get $o -mc] > 0} {
        set mc [::itslope::bench::bias::core_run $s $dir [::itslope::bench::bias::mc_conds $s [dict get $o -mc] [dict get $o -seed]] -faults [dict get $o -faults]]
        set gs {}; set los {}; set his {}; set gok {}; set cok {}
        foreach r $mc {
            set e [eval $s $r]
            lappend gs [dict get $e gain_err]; lappend los [dict get $e c_lo]; lappend his [dict get $e c_hi]
            if {[::itslope::bench::bias::ref_ok $s $r]} { lappend gok [dict get $e gain_err]; lappend cok [dict get $e copy_err] }
        }
        if {[llength $gok]} {
            lassign [::itslope::bench::bias::stats $gok] mu2 sd2 mn2 mx2
            lassign [::itslope::bench::bias::stats $cok] mu3 sd3 mn3 mx3
            lappend recs [::itslope::bench::record gain gain_err_copies_mc_worst [expr {abs($mn3) > abs($mx3) ? $mn3 : $mx3}] % [dict create corner tt_mm temp 27 vdd 1.8] -note "copy chain's share, [llength $cok] runs; sigma [format %.3g $sd3] %"]
            lappend recs [::itslope::bench::record gain gain_err_mc_refok_worst [expr {abs($mn2) > abs($mx2) ? $mn2 : $mx2}] % [dict create corner tt_mm temp 27 vdd 1.8] -note "[llength $gok] of [llength $gs] runs with the reference in its intended state; sigma [format %.3g $sd2] %, mean [format %.3g $mu2] %"]
        }
        lassign [::itslope::bench::bias::stats $gs] mu sd mn mx
        set c [dict create corner tt_mm temp 27 vdd 1.8]
        set n [llength $gs]
        lappend recs [::itslope::bench::record gain gain_err_mc_mean $mu % $c -note "$n runs, seed [dict get $o -seed]"]
        lappend recs [::itslope::bench::record gain gain_err_mc_sigma $sd % $c -note "$n runs"]
        lappend recs [::itslope::bench::record gain gain_err_mc_worst [expr {abs($mn) > abs($mx) ? $mn : $mx}] % $c -row $row -note "worst of $n mismatch runs (tt_mm, 27 degC, 1.8 V)"]
        lappend recs [::itslope::bench::record gain code_vinmin_mc_lowest [tcl::mathfunc::min {*}$los] codes $c -note "$n runs"]
        lappend recs [::itslope::bench::record gain code_vinmax_mc_highest [tcl::mathfunc::max {*}$his] codes $c -note "$n runs"]
    }
    return $recs
}
