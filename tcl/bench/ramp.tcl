# ramp.tcl -- the ramp bench (single slope): ramp current, slope and the end-point INL that the
# ramp mirror's output resistance causes over the input range, with the mirror as drawn and with
# its output cascode bypassed (which must fail the INL row: the brief's proof that the cascode
# is what meets it). Owns ::itslope::bench::ramp (conds run) and ::itslope::bench::ramp::codes.
#
# The deck is the shared analog-core deck of the bias bench (bias.tcl): reference, bias, ramp
# cell and comparator as netlisted, the ramp released at 20 us and its waveform written. The
# comparator trips when the ramp reaches V_in - V_r0 (V_r0 sampled during auto-zero), so the
# code of an input is the ramp's time to V_in - V_r0 in clocks. INL: end-point fit of that code
# over V_in = V_in,min .. V_in,max, in LSB (codes), quantisation left out.
namespace eval ::itslope::bench::ramp {}
::itslope::bench::register ramp "single-slope ramp: current, slope, end-point INL from the mirror r_o; cascode bypassed must fail INL"

proc ::itslope::bench::ramp::conds {s mode} { ::itslope::bench::bias::conds $s $mode }

# time at which the ramp waveform TV (t v t v ...) first reaches LEVEL (linear interpolation),
# or "" if it never does after T0
proc ::itslope::bench::ramp::t_at {tv level t0} {
    set pt ""; set pv ""
    foreach {t v} $tv {
        if {$t < $t0} continue
        if {$pt ne "" && $pv < $level && $v >= $level} {
            return [expr {$pt + ($level-$pv)*($t-$pt)/($v-$pv)}]
        }
        set pt $t; set pv $v
    }
    return ""
}

# codes S R ?N? -> dict: vin list, code list (real), plus inl (max |end-point deviation|, LSB),
# gain (end-point codes per volt), c_lo c_hi (codes of vinmin / vinmax), clip (1 if an end
# is outside 0 .. 2^bits-1 or never reached), slope_mid (V/s), i_mid (A, C x slope)
proc ::itslope::bench::ramp::codes {s r {n 64}} {
    set v [dict get $s val]
    set tclk [dict get $v tclk]; set lo [dict get $v vinmin]; set hi [dict get $v vinmax]
    set full [expr {1 << [dict get $s variant bits]}]
    set trel 102e-9   ;# ramp_rst falls 100..102 ns after the .op (core deck)
    if {![dict exists $r ramp]} {
        return [dict create vin {} code {} inl "" gain 0.0 c_lo 0.0 c_hi 0.0 clip 1 slope_mid 0.0 i_mid 0.0]
    }
    set tv [dict get $r ramp]
    set vr0 [dict get $r vr0]
    set vins {}; set cs {}; set clip 0
    for {set k 0} {$k <= $n} {incr k} {
        set vin [expr {$lo + ($hi-$lo)*$k/double($n)}]
        set L [expr {$vin - $vr0}]
        if {$L <= 0} { set c 0.0; set clip 1 } else {
            set t [t_at $tv $L $trel]
            if {$t eq ""} { set c [expr {double($full)}]; set clip 1 } else { set c [expr {($t-$trel)/$tclk}] }
        }
        lappend vins $vin; lappend cs $c
    }
    set c0 [lindex $cs 0]; set c1 [lindex $cs end]
    if {$c0 < 0.5 || $c1 > $full - 0.5} { set clip 1 }
    # end-point INL over the inputs whose ramp level was reached (not clipped at either end);
    # "" if fewer than a quarter of the range is left
    set pts {}
    foreach vin $vins c $cs { if {$c > 0.0 && $c < $full} { lappend pts $vin $c } }
    set inl ""
    if {[llength $pts] >= $n/2} {
        lassign [lrange $pts 0 1] va ca; lassign [lrange $pts end-1 end] vb cb
        set inl 0.0
        foreach {vin c} $pts {
            set line [expr {$ca + ($cb-$ca)*($vin-$va)/($vb-$va)}]
            if {abs($c-$line) > abs($inl)} { set inl [expr {$c-$line}] }
        }
    }
    # slope in the middle of the range (from the waveform), and the current C x slope
    set lm [expr {($lo+$hi)/2.0 - $vr0}]
    set ta [t_at $tv [expr {$lm-0.05}] $trel]; set tb [t_at $tv [expr {$lm+0.05}] $trel]
    set slope [expr {($ta ne "" && $tb ne "") ? 0.1/($tb-$ta) : 0.0}]
    dict create vin $vins code $cs inl $inl gain [expr {($c1-$c0)/($hi-$lo)}] c_lo $c0 c_hi $c1 clip $clip \
        slope_mid $slope i_mid [expr {[dict get $r cint]*$slope}]
}

proc ::itslope::bench::ramp::run {s dir conds opts} {
    set o [dict merge {-faults {} -bypass auto} $opts]
    # the bypassed mirror: at every corner at 27 degC and the nominal supply in the full form
    # (-bypass all: every condition), at tt only in the short one
    set bconds $conds
    if {[dict get $o -bypass] eq "auto" && [llength $conds] > 6} {
        set bconds [lmap c $conds { if {abs([dict get $c vdd] - [dict get $s val vdd]) < 1e-6 && [dict get $c temp] == 27} { set c } else continue }]
    }
    if {[dict get $o -bypass] eq "tt" || ([dict get $o -bypass] eq "auto" && [llength $conds] <= 6)} {
        set bconds [lmap c $conds { if {[dict get $c corner] eq "tt"} { set c } else continue }]
        if {![llength $bconds]} { set bconds [lrange $conds 0 0] }
    }
    if {[dict get $s variant arch] ne "single"} {
        return [list [::itslope::bench::record ramp not_applicable 0 - {} -note "dual-slope: the de-integration mirror's output is held at V_x; see the bias and gain benches"]]
    }
    set v [dict get $s val]
    set recs {}
    foreach variant [list [dict get $o -faults] [lsort -unique [concat [dict get $o -faults] bypass]]] tag {"" _cascode_bypassed} {
        set rs [::itslope::bench::bias::core_run $s $dir [expr {$tag eq "" ? $conds : $bconds}] -faults $variant]
        set worst {}; set wi 0; set nnot 0
        foreach r $rs {
            set c [dict filter $r key corner temp vdd]
            set k [codes $s $r]
            if {$tag eq ""} {
                lappend recs [::itslope::bench::record ramp i_ramp_reset [dict get $r iramp] A $c -note "mirror output at V_RAMP = 0 (reset switch current), design [::itslope::units::fmt [dict get $v iout] A 4]"]
                lappend recs [::itslope::bench::record ramp i_ramp_mid [dict get $k i_mid] A $c -note "C_int x slope at mid range"]
                lappend recs [::itslope::bench::record ramp slope_mid [dict get $k slope_mid] V/s $c -note "design [::itslope::units::fmt [expr {[dict get $v lsb_v]/[dict get $v tclk]}] V/s 4] (1 LSB per clock)"]
            }
            if {[dict get $k inl] eq ""} {
                incr nnot
                lappend recs [::itslope::bench::record ramp inl${tag}_not_measured 1 - $c -note "the ramp does not cover the input range here (reference state or range clipped): see the bias and gain benches"]
                continue
            }
            lappend recs [::itslope::bench::record ramp inl$tag [dict get $k inl] LSB $c -note "end-point INL of the ramp over [dict get $v vinmin]..[dict get $v vinmax] V[expr {[dict get $k clip] ? " (the part inside the codes)" : ""}]"]
            if {$worst eq {} || abs([dict get $k inl]) > abs($wi)} { set wi [dict get $k inl]; set worst $c }
        }
        if {$tag eq ""} {
            lappend recs [::itslope::bench::record ramp inl_worst $wi LSB $worst -row inl_housekeep8 -note "ramp-mirror share of the INL row, worst of [expr {[llength $rs]-$nnot}] conditions[expr {$nnot ? "; $nnot not measured (reference not in its intended state or range clipped: see the gain bench)" : ""}]"]
        } else {
            lappend recs [::itslope::bench::record ramp inl_cascode_bypassed_worst $wi LSB $worst -note "output cascode shorted: must exceed the inl_housekeep8 limit (brief's proof)"]
        }
    }
    # rows apply by architecture: every single-slope variant is held against inl_housekeep8
    return $recs
}
