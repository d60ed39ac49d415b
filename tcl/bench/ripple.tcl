# ripple.tcl -- code shift under a 50 mV p-p 1 MHz square ripple on VDDA, then on VDDD, with the
# control block at transistor level and running (it is the aggressor), both supplies through the
# bench's package and rail model (conv::pkg_lines: 0.2 Ohm lead, 20 pF / 50 pF of on-chip rail
# capacitance, 1 Ohm of rail; why no lead inductance: see there): the counter's edge currents through that impedance make real
# bounce on VDDD/VSSD on top of the source's square. The shift is |code - quiet code| of the same
# conversion without ripple (same package model), across inputs of 0.3..1.3 V and several ripple
# phases; the worst is the record held against the `ripple` row. No AC PSRR stands in for it.
# Owns ::itslope::bench::ripple (conds / run) and ::itslope::bench::shift_runs (shared with step).
namespace eval ::itslope::bench::ripple {}
::itslope::bench::register ripple "code shift, 50 mV p-p 1 MHz square ripple on VDDA then VDDD, counter running, package/rail model; worst over inputs and phases"

# shift_runs S DIR COND VINS CASES ?OPTS? -> list of {vin case code quiet shift}
# CASES: list of {name optsdict}; every conversion runs in parallel (run_parallel).
# shift_jobs / shift_parse are its two halves, for a caller that runs several sets in one batch.
proc ::itslope::bench::shift_runs {s dir cond vins cases {opts {}}} {
    lassign [shift_jobs $s $dir $cond $vins $cases $opts] cd jobs
    shift_parse $s $cd $vins $cases [::itslope::bench::run_parallel $cd $jobs]
}
# shift_jobs ... -> {DECKDIR JOBS}: the quiet and the disturbed conversion decks
proc ::itslope::bench::shift_jobs {s dir cond vins cases {opts {}}} {
    dict with cond {}
    set cd [file join $dir $corner/$temp/$vdd]
    ::itslope::bench::conv::ic_lines $s $cd $corner $temp $vdd
    set base [dict merge [dict create corner $corner temp $temp vdd $vdd supply pkg] $opts]
    set jobs {}
    foreach vin $vins {
        set vn [string map {. p} $vin]
        lappend jobs [list q_$vn [::itslope::bench::conv::deck $s $cd [dict merge $base [dict create vin $vin]]]]
        foreach c $cases {
            lassign $c cn co
            lappend jobs [list ${cn}_$vn [::itslope::bench::conv::deck $s $cd [dict merge $base [dict create vin $vin] $co]]]
        }
    }
    list $cd $jobs
}
# shift_parse S DECKDIR VINS CASES RES -> list of {vin case code quiet shift} (RES: name -> output)
proc ::itslope::bench::shift_parse {s cd vins cases res} {
    set out {}
    foreach vin $vins {
        set vn [string map {. p} $vin]
        set q [::itslope::bench::conv::parse $s [dict get $res q_$vn] $vin]
        if {![dict size $q]} { ::itslope::err BENCH 80 "quiet conversion gave no result (see [file join $cd q_$vn.log])" }
        foreach c $cases {
            set cn [lindex $c 0]
            set r [::itslope::bench::conv::parse $s [dict get $res ${cn}_$vn] $vin]
            if {![dict size $r]} { ::itslope::err BENCH 80 "conversion gave no result (see [file join $cd ${cn}_$vn.log])" }
            lappend out [list $vin $cn [dict get $r code] [dict get $q code] [expr {abs([dict get $r code] - [dict get $q code])}]]
        }
    }
    return $out
}

proc ::itslope::bench::ripple::conds {s mode} { ::itslope::bench::conv::conds $s $mode }

# Inputs and phases: short (CI) 2 inputs x 2 phases x 2 rails; full 5 inputs x 4 phases x 2 rails.
proc ::itslope::bench::ripple::plan {s mode} {
    set lo [dict get $s val vinmin]; set hi [dict get $s val vinmax]
    if {$mode eq "short"} {
        return [list [list [expr {$lo + 0.15*($hi-$lo)}] [expr {$lo + 0.35*($hi-$lo)}]] {0 0.5}]
    }
    list [list $lo [expr {$lo+0.25*($hi-$lo)}] [expr {$lo+0.5*($hi-$lo)}] [expr {$lo+0.75*($hi-$lo)}] $hi] {0 0.25 0.5 0.75}
}

proc ::itslope::bench::ripple::run {s dir conds opts} {
    set mode [expr {[dict exists $opts -full] && [dict get $opts -full] ? "full" : "short"}]
    if {[dict exists $opts -mode]} { set mode [dict get $opts -mode] }
    lassign [plan $s $mode] vins phases
    set o {}
    if {[dict exists $opts -faults]} { dict set o faults [dict get $opts -faults] }
    set cases {}
    foreach rail {a d} { foreach ph $phases {
        lappend cases [list r${rail}[string map {. p} $ph] [dict create ripple [list 0.05 1e6 $ph] ripple_on $rail]]
    } }
    set recs {}
    foreach c $conds {
        set rs [::itslope::bench::shift_runs $s $dir $c $vins $cases $o]
        set worst {0 - - - -}
        foreach rail {a d} {
            set wr 0
            foreach x $rs {
                lassign $x vin cn code q sh
                if {![string match r${rail}* $cn]} continue
                if {$sh >= $wr} { set wr $sh }
                if {$sh >= [lindex $worst 0]} { set worst [list $sh $vin $cn $code $q] }
            }
            lappend recs [::itslope::bench::record ripple shift_vdd$rail $wr LSB $c -note "50 mV p-p 1 MHz square on VDD[string toupper $rail], worst over inputs $vins and phases $phases"]
        }
        lassign $worst sh vin cn code q
        puts [format "  %s/%s/%s: worst code shift %d LSB (vin %s, %s: code %s against quiet %s)" [dict get $c corner] [dict get $c temp] [dict get $c vdd] $sh $vin $cn $code $q]
        lappend recs [::itslope::bench::record ripple shift $sh LSB $c -row ripple -note "worst of VDDA/VDDD ripple over inputs $vins and phases $phases (vin $vin, $cn)"]
    }
    return $recs
}
