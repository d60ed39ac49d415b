# linearity.tcl -- INL (end-point for the row, best-fit beside it), DNL and missing codes of the
# whole converter at transistor level, from ONE full-range conversion with the counter running.
# Owns ::itslope::bench::linearity (conds / run), ::itslope::bench::transitions, ::itslope::bench::inl_dnl.
#
# Method. The input is set above the range, so the comparator stays high and the counter runs
# through every code to saturation. Decision j is made at the falling clock edge d_j half a clock
# after the phase's rising edge E+j; the counter's value read at d_j (cv_j) is the code the converter
# returns if the comparator first falls at d_j, i.e. when the watched node w crosses its threshold
# between d_(j-1) and d_j. So the transition into code cv_j lies at threshold w(d_(j-1)), and for
# housekeep8 (threshold V_in - V_r0) at V_in = w(d_(j-1)) + V_r0: the ramp voltage at each decision
# edge is the converter's transfer characteristic (the comparator's constant offset and delay move
# every transition alike: an offset, not INL). A counter that skips or repeats a value gives a
# missing code, however good the ramp. Conversions by the whole converter at chosen inputs check
# that this agrees (tests/bench_conv.test). For the dual slope the watched node is the integrator
# output against its auto-zero level during de-integration: the same reading gives the
# de-integration's linearity (the integrate phase's is the input switch and R_int term of the sizing).
namespace eval ::itslope::bench::linearity {}
::itslope::bench::register linearity "INL (end-point, best-fit), DNL, missing codes from the watched node at every decision edge of one full-range conversion, counter at transistor level"

# transitions S DIR COND ?OPTS? -> dict {trans {code level ...} lsb_nom V vr0 V tph s secs s log file}
# OPTS passed to conv::deck (faults, reltol, ...); level in volts of the watched node.
proc ::itslope::bench::transitions {s dir cond {opts {}}} {
    set name [expr {[dict exists $opts name] ? [dict get $opts name] : "lin"}]
    set deck [transitions_deck $s $dir $cond $opts]
    set t0 [clock milliseconds]
    set out [::itslope::bench::run_deck $dir $name $deck]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set r [transitions_parse $s $dir $cond $name $out]
    dict set r secs $secs
    return $r
}
# the deck of one full-range conversion (input above the range), dumping the watched node and the code bits
proc ::itslope::bench::transitions_deck {s dir cond {opts {}}} {
    set v [dict get $s val]
    set arch [dict get $s variant arch]; set bits [dict get $s variant bits]
    dict with cond {}
    set lsb [dict get $v lsb_v]
    set vin [expr {[dict get $v vinmax] + ([dict get $v margin_codes] + 4)*$lsb}]
    set wn [expr {$arch eq "single" ? "xtop.ramp" : "xtop.vout"}]
    set codes {}; for {set i 0} {$i < $bits} {incr i} { lappend codes code_$i }
    set name [expr {[dict exists $opts name] ? [dict get $opts name] : "lin"}]
    set o [dict merge [dict create vin $vin corner $corner temp $temp vdd $vdd dump [list $wn {*}$codes] dumpfile $name.dump] [dict remove $opts name]]
    ::itslope::bench::conv::deck $s $dir $o
}
# transitions_parse S DIR COND NAME OUT -> the transitions dict (see transitions)
proc ::itslope::bench::transitions_parse {s dir cond name out} {
    set v [dict get $s val]
    set bits [dict get $s variant bits]
    dict with cond {}
    set secs 0
    set r [::itslope::bench::conv::parse $s $out 0]
    if {![dict exists $r tph] || ![file exists [file join $dir $name.dump]]} {
        ::itslope::err BENCH 70 "full-range conversion gave no result (see [file join $dir $name.log])"
    }
    # read the dump: t w t b0 t b1 ...
    set fh [open [file join $dir $name.dump]]; set T {}; set W {}; set B {}
    while {[gets $fh l] >= 0} {
        if {[llength $l] < 2*(1+$bits)} continue
        lappend T [lindex $l 0]; lappend W [lindex $l 1]
        set c 0
        for {set i 0} {$i < $bits} {incr i} { if {[lindex $l [expr {3 + 2*$i}]] > $vdd/2} { incr c [expr {1 << $i}] } }
        lappend B $c
    }
    close $fh
    set tclk [dict get $v tclk]
    set e [expr {round([dict get $r tph]/$tclk - 0.5)}]
    set tend [lindex $T end]
    set trans {}
    set prevw ""; set j 0; set k 0; set n [llength $T]
    while 1 {
        set d [expr {($e + $j + 0.5)*$tclk + $tclk/2}]
        if {$d > $tend} break
        while {$k < $n-2 && [lindex $T [expr {$k+1}]] < $d} { incr k }
        set t1 [lindex $T $k]; set t2 [lindex $T [expr {$k+1}]]
        set w [expr {[lindex $W $k] + ([lindex $W [expr {$k+1}]] - [lindex $W $k])*($d - $t1)/max(1e-15, $t2 - $t1)}]
        set cv [lindex $B $k]
        if {$prevw ne "" && ![dict exists $trans $cv]} { dict set trans $cv $prevw }
        set prevw $w
        incr j
        if {$cv == (1 << $bits) - 1} break
    }
    dict create trans $trans vr0 [dict get $r vr0] thr_az [expr {[dict exists $r thr] ? [dict get $r thr] : 0}] secs $secs code [dict get $r code] log [file join $dir $name.log]
}

# inl_dnl TRANS C0 C1 -> dict {dnl_max dnl_min inl_ep inl_bf missing lsb codes}
# over the codes C0..C1 (transitions into C0 .. C1+1 used; missing code = no transition into it,
# or a width <= 0).
proc ::itslope::bench::inl_dnl {trans c0 c1} {
    set missing {}
    set pts {}
    for {set c $c0} {$c <= $c1 + 1} {incr c} {
        if {[dict exists $trans $c]} { lappend pts $c [dict get $trans $c] } elseif {$c <= $c1} { lappend missing $c }
    }
    if {[llength $pts] < 6} { return [dict create dnl_max 99 dnl_min -1 inl_ep 99 inl_bf 99 missing $missing lsb 0 codes 0] }
    set cs [dict keys $pts]; set ca [lindex $cs 0]; set cb [lindex $cs end]
    set lsb [expr {([dict get $pts $cb] - [dict get $pts $ca])/double($cb - $ca)}]
    set sign [expr {$lsb < 0 ? -1.0 : 1.0}]
    set lsb [expr {abs($lsb)}]
    set dmax -1; set dmin 99
    for {set c $c0} {$c <= $c1} {incr c} {
        if {[dict exists $pts $c] && [dict exists $pts [expr {$c+1}]]} {
            set w [expr {$sign*([dict get $pts [expr {$c+1}]] - [dict get $pts $c])/$lsb - 1.0}]
            if {$w <= -1.0} { lappend missing $c }
            set dmax [expr {max($dmax, $w)}]; set dmin [expr {min($dmin, $w)}]
        } elseif {$c ni $missing} { lappend missing $c }
    }
    if {[llength $missing]} { set dmin -1.0 }
    # end-point INL
    set iep 0
    dict for {c x} $pts {
        set line [expr {[dict get $pts $ca] + $sign*$lsb*($c - $ca)}]
        set iep [expr {max($iep, abs($x - $line)/$lsb)}]
    }
    # best-fit (least squares) INL
    set n 0; set sx 0; set sy 0; set sxx 0; set sxy 0
    dict for {c x} $pts { incr n; set sx [expr {$sx+$c}]; set sy [expr {$sy+$x}]; set sxx [expr {$sxx+$c*$c}]; set sxy [expr {$sxy+$c*$x}] }
    set b [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]; set a [expr {($sy - $b*$sx)/$n}]
    set ibf 0
    dict for {c x} $pts { set ibf [expr {max($ibf, abs($x - ($a + $b*$c))/abs($b))}] }
    dict create dnl_max $dmax dnl_min $dmin inl_ep $iep inl_bf $ibf missing [lsort -integer -unique $missing] lsb $lsb codes [llength $cs]
}

# Conditions: short = tt/27/nominal; full = tt + the two extremes.
proc ::itslope::bench::linearity::conds {s mode} { ::itslope::bench::conv::conds $s $mode }

# The code range held against the rows: the codes of V_in,min .. V_in,max (margin codes excluded).
proc ::itslope::bench::linearity::range {s} {
    set m [dict get $s val margin_codes]
    set b [dict get $s variant bits]
    list $m [expr {(1 << $b) - $m - 1}]
}

# run: opts -bits N runs a short form of the variant at N bits (the CI 6-bit form); -faults {...}.
proc ::itslope::bench::linearity::run {s dir conds opts} {
    set name [dict get $s variant name]
    set o {}
    if {[dict exists $opts -faults]} { dict set o faults [dict get $opts -faults] }
    if {[dict exists $opts -bits] && [dict get $opts -bits] != [dict get $s variant bits]} {
        set v [dict get $s variant]; dict set v bits [dict get $opts -bits]
        set s [::itslope::sizing::run $v]
    }
    set bits [dict get $s variant bits]
    set row [expr {[dict get $s variant arch] eq "single" ? "inl_housekeep8" : "inl_meter10"}]
    if {![string match *housekeep8* $name] && ![string match *meter10* $name]} { set row [expr {[dict get $s variant arch] eq "single" ? "inl_housekeep8" : "inl_meter10"}] }
    lassign [range $s] c0 c1
    set recs {}
    set jobs {}
    foreach c $conds {
        dict with c {}
        set cd [file join $dir $bits $corner/$temp/$vdd]
        set r [::itslope::bench::transitions $s $cd $c $o]
        set x [::itslope::bench::inl_dnl [dict get $r trans] $c0 $c1]
        set tag "$bits bits, codes $c0..$c1, one full-range conversion"
        puts [format "  %s/%s/%s %d bits: DNL %+.3f/%+.3f LSB, INL end-point %.3f LSB (best-fit %.3f), missing codes: %s  (%.0f s)" \
            $corner $temp $vdd $bits [dict get $x dnl_min] [dict get $x dnl_max] [dict get $x inl_ep] [dict get $x inl_bf] \
            [expr {[llength [dict get $x missing]] ? [dict get $x missing] : "none"}] [dict get $r secs]]
        set dnl [expr {max(abs([dict get $x dnl_min]), abs([dict get $x dnl_max]))}]
        lappend recs [::itslope::bench::record linearity dnl $dnl LSB $c -row dnl -note $tag]
        lappend recs [::itslope::bench::record linearity missing_codes [llength [dict get $x missing]] "" $c -note "$tag: [dict get $x missing]"]
        lappend recs [::itslope::bench::record linearity inl [dict get $x inl_ep] LSB $c -row $row -note "$tag, end-point"]
        lappend recs [::itslope::bench::record linearity inl_bestfit [dict get $x inl_bf] LSB $c -note "$tag, best-fit"]
        lappend recs [::itslope::bench::record linearity lsb [dict get $x lsb] V $c -note "$tag, measured (watched node per code)"]
    }
    return $recs
}
