# ref.tcl -- the `ref` bench: the bootstrap current reference (cell itslope_ref) as a circuit.
# Owns ::itslope::bench::ref::{conds run break_netlist fault_netlist dc_* tran_* line_*}.
#
# (a) DC equilibria. A .op lands in whichever state the solver likes, so the bootstrap loop is
#     broken at the pfet gate line PG: every MOS gate on PG is moved to a forced node PGF, the
#     drains that drive PG (amplifier output, start-up pull-down) stay on PG, the returned node.
#     PGF is swept 0..VDDA; every crossing of V(PG) = V(PGF) is an equilibrium of the closed
#     loop. The end PGF = VDDA with V(PG) within 20 mV of VDDA is the zero-current state (no
#     current anywhere, nothing pulls PG down). The intended state is the crossing whose copy
#     current is nearest the sizing's I_br; the figure held against "one state" is the count.
# (b) Start-up: VDDA ramps of 1 ns, 1 us, 100 us and 1 ms from 0 V (all nodes at 0, uic) to the
#     supply; the IO1 copy current (one I_br) is compared with the intended state's current of
#     (a) at the same corner/temperature/supply. Start-up time = the last instant the current is
#     outside +/-1 % of it, counted from t = 0 for the 1 ns and 1 us ramps and, for the 100 us
#     and 1 ms ramps, from the instant VDDA passes its minimum operating level (vddmin,
#     1.62 V): a supply still ramping below that is not an operating condition. A current that
#     is still outside 1 % at the end (settled elsewhere, or oscillating) is recorded as the
#     whole window after t0 (> 40 us) with a note: it fails the 20 us row.
# (c) Line steps: after start-up, VDDA steps vddmin -> vddmax -> vddmin in 1 us edges; the
#     copy current's change per volt and its recovery time to 1 %.
# (d) Current over temperature and supply: the intended state's copy current at every
#     condition of (a), and the architecture's figure of merit against tt/27/nominal:
#     I (single slope: ramp = I/C) or I*R with the model-card resistor TC (dual slope).
# Every netlist is the xschem netlist of the cell, with the res_xhigh_po TC applied by
# ::itslope::bench::rtc_netlist at the deck's temperature. Ideal sources live only here.
# Options (opts dict): -fault nostartup removes every device whose sizing role starts with
# "start-up" (the planted fault of issue 7).
namespace eval ::itslope::bench::ref {
    variable ramps {1e-9 1e-6 1e-4 1e-3}
    variable window 50e-6     ;# simulated time after t0
}
::itslope::bench::register ref "reference: DC equilibria by loop break, start-up from supply ramps, line steps, current over T and VDD"

# conds S MODE -> condition dicts of the DC part (the transient subset is chosen in run).
proc ::itslope::bench::ref::conds {s mode} {
    set v [dict get $s val]
    set tn [expr {int([dict get $v tmin])}]; set tx [expr {int([dict get $v tmax])}]
    set vn [vf $v vddmin]; set vx [vf $v vddmax]; set vm [vf $v vdd]
    if {$mode eq "full"} {
        return [::itslope::bench::grid {tt ss ff sf fs ll hh} [list $tn 27 $tx] [list $vn $vm $vx]]
    }
    set out {}
    foreach c [list [list tt 27 $vm] [list ss $tn $vn] [list ff $tx $vx] [list sf $tn $vn] [list hh $tn $vn] [list ll $tx $vx]] {
        lassign $c co t vd
        lappend out [dict create corner $co temp $t vdd $vd]
    }
    return $out
}

# Start-up transients of a mode: list of {corner temp vdd ramp}.
proc ::itslope::bench::ref::tran_conds {s mode} {
    variable ramps
    set v [dict get $s val]
    set tn [expr {int([dict get $v tmin])}]; set tx [expr {int([dict get $v tmax])}]
    set vn [vf $v vddmin]; set vx [vf $v vddmax]; set vm [vf $v vdd]
    set out {}
    if {$mode eq "full"} {
        foreach co {tt ss ff sf fs} { foreach t [list $tn 27 $tx] { foreach vd [list $vn $vm $vx] { foreach r $ramps {
            lappend out [list $co $t $vd $r]
        } } } }
        return $out
    }
    # Short: every ramp at the cold, low-supply corner; the fast and slow ends hot; nominal.
    foreach r $ramps { lappend out [list ss $tn $vn $r] }
    lappend out [list tt 27 $vm 1e-6] [list ff $tx $vx 1e-9] [list ff $tx $vx 1e-3]
    return $out
}

# The cell's subckt text (xschem netlist), resistor TC applied, optional fault.
proc ::itslope::bench::ref::cell_text {s temp opts} {
    set f [::itslope::bench::netlist $s itslope_ref]
    set fh [open $f]; set t [read $fh]; close $fh
    set t [::itslope::bench::rtc_netlist $t $temp]
    if {[dict exists $opts fault] && [dict get $opts fault] ne ""} { set t [fault_netlist $s $t [dict get $opts fault]] }
    return $t
}

# fault_netlist S TEXT FAULT -> TEXT with the planted fault.
proc ::itslope::bench::ref::fault_netlist {s text fault} {
    switch -- $fault {
        nostartup {
            set gone {}
            dict for {i d} [dict get $s dev ref] {
                if {[string match -nocase "start-up*" [dict get $d role]]} { lappend gone $i }
            }
            if {![llength $gone]} { ::itslope::err BENCH 31 "ref: no start-up device in the sizing to remove" }
            set out {}
            foreach l [split $text \n] {
                set n [string toupper [lindex [split [string trim $l]] 0]]
                set hit 0
                foreach i $gone { if {$n eq "X[string toupper $i]" || [string match "X[string toupper $i]_*" $n]} { set hit 1 } }
                if {!$hit} { lappend out $l }
            }
            return [join $out \n]
        }
        default { ::itslope::err BENCH 30 "ref: unknown fault '$fault' (allowed: nostartup)" }
    }
}

# break_netlist TEXT -> TEXT: subckt itslope_ref with an extra last port PGF; every MOS gate on
# PG moved to PGF (PG keeps the drains that drive it: the returned value).
proc ::itslope::bench::ref::break_netlist {text} {
    set out {}; set in 0; set moved 0
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+itslope_ref\s} $l]} { set in 1; append l " PGF" }
        if {$in && [regexp -nocase {^\s*\.ends} $l]} { set in 0 }
        if {$in && [regexp -nocase {^\s*X\S+\s+\S+\s+PG\s+.*sky130_fd_pr__[np]fet} $l]} {
            set w [split [regsub -all {\s+} [string trim $l] " "] " "]
            lset w 2 PGF
            set l [join $w " "]; incr moved
        }
        lappend out $l
    }
    if {!$moved} { ::itslope::err BENCH 32 "ref: no MOS gate on PG to break the loop at" }
    join $out \n
}

proc ::itslope::bench::ref::ios {s} {
    lrange [dict get [::itslope::schematic::cells $s] itslope_ref ports] 3 end
}

# One DC deck per corner and temperature; the supplies are swept inside it.
proc ::itslope::bench::ref::dc_deck {s corner temp vdds opts {windows {}} {prefix dc}} {
    set ios [ios $s]
    set d "* ref bench: loop break at PG, $corner $temp degC\n[::itslope::bench::fast_lib_line $corner]\n.temp $temp\n"
    append d [break_netlist [cell_text $s $temp $opts]] \n
    append d "X1 VDDA VSSA PG [join $ios { }] PGF itslope_ref\n"
    append d "VDDA VDDA 0 [lindex $vdds 0]\nVSSA VSSA 0 0\nVPGF PGF 0 0\n"
    foreach p $ios { append d "V$p $p 0 [expr {[lindex $vdds 0]/2.0}]\n" }
    # RBRK: 1 GOhm from the returned to the forced node bounds the returned node's impedance
    # (convergence) and carries no current where they are equal: the crossings do not move.
    # rshunt: nodes inside switched-off resistor strings are not left floating.
    # KLU here (the whole-converter decks use Sparse 1.3): with rshunt, Sparse 1.3 took over 5 min
    # for meter10's three tt sweeps where KLU takes 67 s, with the same crossings.
    append d "RBRK PG PGF 1e9\n.option klu rshunt=1e12[expr {[llength $windows] ? " reltol=1e-5" : ""}]\n.control\n"
    foreach vd $vdds {
        append d "alter VDDA dc = $vd\n"
        foreach p $ios { append d "alter V$p dc = [expr {$vd/2.0}]\n" }
        # coarse: 10 mV steps over the whole range (29 Newton iterations a point: 5 mV steps cost twice
        # the time for the same states); refine: 0.2 mV steps around one crossing
        if {[dict exists $windows $vd]} { append d "dc VPGF [join [dict get $windows $vd] { }]\n" } else { append d "dc VPGF 0 $vd 0.01\n" }
        set isum [join [lmap p $ios {format "i(v%s)" [string tolower $p]}] +]
        append d "let iio = [format i(v%s) [string tolower [lindex $ios 0]]]\nlet iall = $isum\nlet isup = -i(vdda)\n"
        append d "wrdata ${prefix}_${corner}_${temp}_$vd.txt v(pg) iio iall isup\n"
    }
    append d ".endc\n.end\n"
}

proc ::itslope::bench::ref::read_cols {file} {
    set fh [open $file]; set rows {}
    foreach l [split [read $fh] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 2 || ![string is double -strict [lindex $w 0]]} continue
        set r {}
        foreach {x y} $w { lappend r $y }
        lappend rows [linsert $r 0 [lindex $w 0]]
    }
    close $fh
    return $rows
}

# dc_states ROWS VDD IDES -> dict: n, states (list of {pg icopy iall isup kind}), intended index.
proc ::itslope::bench::ref::dc_states {rows vdd ides {zerocheck 1}} {
    set st {}
    set prev {}
    foreach r $rows {
        lassign $r x pg io ia is
        set f [expr {$pg - $x}]
        if {$prev ne ""} {
            lassign $prev px pf pio pia pis
            if {($pf < 0 && $f >= 0) || ($pf > 0 && $f <= 0)} {
                set a [expr {$pf == $f ? 0.0 : $pf/($pf-$f)}]
                set li {}
                foreach p [list $pio $pia $pis] q [list $io $ia $is] { lappend li [expr {$p + $a*($q-$p)}] }
                # slope of the returned value against the forced one: < 1 stable, > 1 unstable
                set kind [expr {$f > $pf ? "unstable" : "stable"}]
                lappend st [list [expr {$px + $a*($x-$px)}] {*}[lmap z $li {expr {abs($z)}}] $kind]
            }
        }
        set prev [list $x $f $io $ia $is]
    }
    # The forced end at VDDA: nothing conducts; if PG is not pulled down it is a state.
    lassign [lindex $rows end] x pg io ia is
    if {$zerocheck && $pg > $x - 0.02} { lappend st [list $x [expr {abs($io)}] [expr {abs($ia)}] [expr {abs($is)}] zero] }
    set best -1; set bd 1e9
    set k 0
    foreach e $st {
        set d [expr {abs(log(max([lindex $e 1],1e-15)/$ides))}]
        if {[lindex $e 4] ne "unstable" && $d < $bd} { set bd $d; set best $k }
        incr k
    }
    set nst [llength [lsearch -all -not -index 4 $st unstable]]
    dict create n $nst all [llength $st] states $st intended $best
}

# Start-up transient deck.
proc ::itslope::bench::ref::tran_deck {s corner temp vdd ramp opts} {
    variable window
    set ios [ios $s]
    set vmin [vf [dict get $s val] vddmin]
    set t0 [expr {$ramp > 10e-6 ? $ramp*min(1.0,$vmin/$vdd) : 0.0}]
    set tstop [expr {max($ramp, $t0) + $window}]
    set d "* ref bench: start-up, ramp [::itslope::units::fmt $ramp s] to $vdd V, $corner $temp degC\n[::itslope::bench::fast_lib_line $corner]\n.temp $temp\n"
    append d [cell_text $s $temp $opts] \n
    append d "X1 VDDA VSSA PG [join $ios { }] itslope_ref\n"
    append d "VDDA VDDA 0 PWL(0 0 $ramp $vdd)\nVSSA VSSA 0 0\n"
    foreach p $ios { append d "V$p $p 0 PWL(0 0 $ramp [expr {$vdd/2.0}])\n" }
    set tmax [expr {min(0.2e-6, $tstop/2000.0)}]
    append d ".option klu method=gear reltol=1e-4\n.save v(vdda) i(v[string tolower [lindex $ios 0]])\n"
    append d ".control\ntran [expr {$tmax/10}] $tstop 0 $tmax uic\n"
    append d "wrdata tr.txt i(v[string tolower [lindex $ios 0]])\n.endc\n.end\n"
    list $d $t0 $tstop
}

# settle ROWS I0 T0 -> {time finalerr}: last time |I/I0-1| > 1 %, from T0.
proc ::itslope::bench::ref::settle {rows i0 t0 {tol 0.01}} {
    set last $t0
    foreach r $rows {
        lassign $r t i
        if {abs(abs($i)/$i0 - 1.0) > $tol} { set last $t }
    }
    set fin [expr {abs([lindex $rows end 1])/$i0 - 1.0}]
    list [expr {max(0.0, $last - $t0)}] $fin
}

# Line-step deck: start-up at vddmin, then vddmin -> vddmax at 40 us, back at 80 us.
proc ::itslope::bench::ref::line_deck {s corner temp opts} {
    set ios [ios $s]
    set vn [vf [dict get $s val] vddmin]; set vx [vf [dict get $s val] vddmax]
    set d "* ref bench: line steps $vn <-> $vx V, $corner $temp degC\n[::itslope::bench::fast_lib_line $corner]\n.temp $temp\n"
    append d [cell_text $s $temp $opts] \n
    append d "X1 VDDA VSSA PG [join $ios { }] itslope_ref\n"
    append d "VDDA VDDA 0 PWL(0 0 1u $vn 40u $vn 41u $vx 80u $vx 81u $vn)\nVSSA VSSA 0 0\n"
    # the outputs sit at half the supply (as the nfet diodes and resistors they feed), following it
    foreach p $ios { append d "V$p $p 0 PWL(0 0 1u [expr {$vn/2}] 40u [expr {$vn/2}] 41u [expr {$vx/2}] 80u [expr {$vx/2}] 81u [expr {$vn/2}])\n" }
    append d ".option klu method=gear reltol=1e-4\n.save v(vdda) i(v[string tolower [lindex $ios 0]])\n"
    append d ".control\ntran 10n 120u 0 0.1u uic\nwrdata tr.txt i(v[string tolower [lindex $ios 0]])\n.endc\n.end\n"
}

# Figure of merit of the architecture: I (single) or I*R with the resistor's TC and corner (dual).
proc ::itslope::bench::ref::fom {s corner temp i} {
    if {[dict get $s variant arch] ne "dual"} { return $i }
    set rc [expr {[::itslope::tech::get res_xhigh_po_0p35 r_per_um -corner [expr {$corner in {ll hh hl lh} ? $corner : "tt"}] -temp 27] / [::itslope::tech::get res_xhigh_po_0p35 r_per_um -corner tt -temp 27]}]
    expr {$i*$rc*[::itslope::bench::rtc_factor $temp]}
}

# run S DIR CONDS OPTS -> records
proc ::itslope::bench::ref::run {s dir conds opts} {
    variable ramps
    set B ref
    set mode [expr {[dict exists $opts mode] ? [dict get $opts mode] : "short"}]
    set v [dict get $s val]
    set ides [dict get $v ref_ibranch]
    set tconds [expr {[dict exists $opts tconds] ? [dict get $opts tconds] : [tran_conds $s $mode]}]
    # (a) DC: group conditions by corner/temp; add those the transients need.
    set need {}
    foreach c $conds { dict lappend need "[dict get $c corner] [dict get $c temp]" [dict get $c vdd] }
    foreach tc $tconds { lassign $tc co t vd; dict lappend need "$co $t" $vd }
    set lconds [expr {$mode eq "full" ? [list {tt 27} [list ss [expr {int([dict get $v tmin])}]] [list ff [expr {int([dict get $v tmax])}]]] : [list {tt 27}]}]
    if {[dict exists $opts lconds]} { set lconds [dict get $opts lconds] }
    foreach lc $lconds { lassign $lc co t; dict lappend need "$co $t" [vf $v vddmin] [vf $v vddmax] }
    set jobs {}
    dict for {k vds} $need {
        lassign $k co t
        lappend jobs [list dc_${co}_$t [dc_deck $s $co $t [lsort -unique -real $vds] $opts]]
    }
    # (b) start-up and (c) line steps: run beside the coarse DC sweeps
    set meta {}
    set k 0
    foreach tc $tconds {
        lassign $tc co t vd r
        lassign [tran_deck $s $co $t $vd $r $opts] d t0 tstop
        set name su[incr k]
        file mkdir [file join $dir $name]
        lappend jobs [list $name/su $d]
        dict set meta $name [list $co $t $vd $r $t0 $tstop]
    }
    foreach lc $lconds {
        lassign $lc co t
        set name ln_${co}_$t
        file mkdir [file join $dir $name]
        lappend jobs [list $name/ln [line_deck $s $co $t $opts]]
    }
    set outs [run_dirs $dir $jobs]
    # The returned PG jumps between the rails within one 10 mV step near a crossing (the loop's
    # gain), so the coarse sweep counts the states and a second sweep in 0.2 mV steps around
    # the intended one gives its current (10 mV of PG is several % of a weak-inversion current).
    set coarse [dict create]; set jobs {}
    dict for {k vds} $need {
        lassign $k co t
        set win {}
        foreach vd [lsort -unique -real $vds] {
            set f [file join $dir dc_${co}_${t}_$vd.txt]
            if {![file exists $f]} { ::itslope::err BENCH 33 "ref: DC sweep at $co/$t/$vd gave no data (see [file join $dir dc_${co}_$t.log])" }
            set r [dc_states [read_cols $f] $vd $ides]
            dict set coarse $co,$t,$vd $r
            set ix [dict get $r intended]
            if {$ix >= 0 && [lindex [dict get $r states] $ix 4] ne "zero"} {
                set x0 [lindex [dict get $r states] $ix 0]
                dict set win $vd [list [format %.6f [expr {max(0.0, $x0 - 0.011)}]] [format %.6f [expr {min($vd, $x0 + 0.011)}]] 2e-4]
            }
        }
        if {[dict size $win]} { lappend jobs [list fine_${co}_$t [dc_deck $s $co $t [dict keys $win] $opts $win fine]] }
    }
    if {[llength $jobs]} { ::itslope::bench::run_parallel $dir $jobs }
    set recs {}
    set I0 [dict create]
    dict for {k vds} $need {
        lassign $k co t
        foreach vd [lsort -unique -real $vds] {
            set r [dict get $coarse $co,$t,$vd]
            set ff [file join $dir fine_${co}_${t}_$vd.txt]
            if {[dict get $r intended] >= 0 && [file exists $ff]} {
                set rf [dc_states [read_cols $ff] $vd $ides 0]
                if {[dict get $rf intended] >= 0} {
                    set st [dict get $r states]
                    lset st [dict get $r intended] [lindex [dict get $rf states] [dict get $rf intended]]
                    dict set r states $st
                }
            }
            set cond [dict create corner $co temp $t vdd $vd]
            set desc [join [lmap e [dict get $r states] {format "%s@PG=%.3f:%s" [lindex $e 4] [lindex $e 0] [::itslope::units::fmt [lindex $e 1] A]}] ", "]
            lappend recs [::itslope::bench::record $B states [dict get $r n] "" $cond -note "stable states (all equilibria [dict get $r all]): $desc"]
            set ix [dict get $r intended]
            if {$ix < 0} {
                lappend recs [::itslope::bench::record $B i_ref 0 A $cond -note "no intended state"]
                continue
            }
            lassign [lindex [dict get $r states] $ix] pg io ia is
            dict set I0 $co,$t,$vd $io
            lappend recs [::itslope::bench::record $B i_ref $io A $cond -note "intended state, PG = [format %.3f $pg] V, design [::itslope::units::fmt $ides A]"]
            lappend recs [::itslope::bench::record $B i_core [expr {$is - $ia}] A $cond -note "VDDA current of the reference without its output copies"]
            lappend recs [::itslope::bench::record $B i_total $is A $cond -note "VDDA current of the reference with its [llength [ios $s]] output copies"]
            dict set fomv $co,$t,$vd [fom $s $co $t $io]
        }
    }
    # (d) over temperature and supply against tt / 27 / nominal
    set kref tt,27,[vf $v vdd]
    if {[info exists fomv] && [dict exists $fomv $kref]} {
        set f0 [dict get $fomv $kref]
        dict for {k f} $fomv {
            lassign [split $k ,] co t vd
            lappend recs [::itslope::bench::record $B [expr {[dict get $s variant arch] eq "dual" ? "ir_dev" : "i_dev"}] \
                [expr {100.0*($f/$f0 - 1.0)}] % [dict create corner $co temp $t vdd $vd] \
                -note "[expr {[dict get $s variant arch] eq "dual" ? "I*R (resistor TC and corner applied)" : "I"}] against tt/27/[vf $v vdd]"]
        }
    }
    dict for {name m} $meta {
        lassign $m co t vd r t0 tstop
        set cond [dict create corner $co temp $t vdd $vd]
        set f [file join $dir $name tr.txt]
        if {![dict exists $I0 $co,$t,$vd]} {
            lappend recs [::itslope::bench::record $B startup [expr {($tstop-$t0)*1e6}] us $cond -row startup -note "ramp [::itslope::units::fmt $r s]: no intended DC state to settle to"]
            continue
        }
        set i0 [dict get $I0 $co,$t,$vd]
        if {![file exists $f]} {
            lappend recs [::itslope::bench::record $B startup [expr {($tstop-$t0)*1e6}] us $cond -row startup -note "ramp [::itslope::units::fmt $r s]: transient failed (see [file join $dir $name su.log])"]
            continue
        }
        lassign [settle [read_cols $f] $i0 $t0] ts fin
        set ok [expr {abs($fin) <= 0.01}]
        set tref [expr {$t0 > 0 ? "from VDDA = [vf $v vddmin] V" : "from t = 0"}]
        lappend recs [::itslope::bench::record $B startup [expr {$ts*1e6}] us $cond -row startup \
            -note "ramp [::itslope::units::fmt $r s], $tref; [expr {$ok ? "settled" : "NOT settled: I_end/I_0 - 1 = [format %+.1f [expr {100*$fin}]] %"}]" -ramp $r]
        lappend recs [::itslope::bench::record $B startup_end [expr {100.0*$fin}] % $cond -note "ramp [::itslope::units::fmt $r s]: current at the end of the window against the intended state" -ramp $r]
    }
    foreach lc $lconds {
        lassign $lc co t
        set rows [read_cols [file join $dir ln_${co}_$t tr.txt]]
        set vn [vf $v vddmin]; set vx [vf $v vddmax]
        set ia [abs_at $rows 39.5e-6]; set ib [abs_at $rows 79.5e-6]; set ic [abs_at $rows 119.5e-6]
        set cond [dict create corner $co temp $t vdd "$vn-$vx"]
        lappend recs [::itslope::bench::record $B line [expr {100.0*($ib/$ia-1.0)/($vx-$vn)}] %/V $cond -note "copy current change per volt of VDDA, steps $vn -> $vx V"]
        set i0 [expr {[dict exists $I0 $co,$t,$vx] ? [dict get $I0 $co,$t,$vx] : $ib}]
        set i1 [expr {[dict exists $I0 $co,$t,$vn] ? [dict get $I0 $co,$t,$vn] : $ic}]
        set up [settle [lmap r $rows {if {[lindex $r 0] < 40e-6 || [lindex $r 0] > 80e-6} continue; set r}] $i0 40e-6]
        set dn [settle [lmap r $rows {if {[lindex $r 0] < 80e-6} continue; set r}] $i1 80e-6]
        lappend recs [::itslope::bench::record $B line_settle [expr {1e6*max([lindex $up 0],[lindex $dn 0])}] us $cond \
            -note "recovery to 1 % of the DC state after the step (up [format %.2f [expr {1e6*[lindex $up 0]}]] us, end [format %+.2f [expr {100*[lindex $up 1]}]] %; down [format %.2f [expr {1e6*[lindex $dn 0]}]] us, end [format %+.2f [expr {100*[lindex $dn 1]}]] %)"]
    }
    return $recs
}

proc ::itslope::bench::ref::abs_at {rows t} {
    set y 0
    foreach r $rows { if {[lindex $r 0] > $t} break; set y [expr {abs([lindex $r 1])}] }
    return $y
}

# run_dirs DIR JOBS: jobs named SUB/NAME run in DIR/SUB (own wrdata files); others in DIR.
proc ::itslope::bench::ref::run_dirs {dir jobs} {
    set flat {}; set sub {}
    foreach j $jobs {
        lassign $j n d
        if {[string match */* $n]} { lappend sub $j } else { lappend flat $j }
    }
    # one run_parallel per directory would serialise; instead a shell wrapper cds per deck
    set all {}
    foreach j $sub {
        lassign $j n d
        set sd [file join $dir [file dirname $n]]
        file mkdir $sd
        ::itslope::bench::spiceinit $sd
        # ngspice resolves wrdata relative to its cwd: write the deck into the subdir and point a
        # tiny deck in DIR at it with .include is not enough (cwd stays DIR); use absolute names.
        set d [string map [list "wrdata tr.txt" "wrdata [file join $sd tr.txt]"] $d]
        lappend all [list [string map {/ _} $n] $d]
    }
    ::itslope::bench::run_parallel $dir [concat $flat $all]
}

# A supply value of the sizing, formatted once (keys of the result tables, deck values).
proc ::itslope::bench::ref::vf {v key} { format %.4g [dict get $v $key] }
