# speed.tcl -- the whole-converter simulation cost as a benchmark (`make bench-speed`): the same
# clocks at the same settings of (a) the control block alone (its cmp input from a source),
# (b) the analog part with the control block's outputs as ideal sources (RTL timing),
# (c) the whole converter at transistor level; prints s/clock of each and ratio = c/(a+b).
# Owns ::itslope::bench::speed (the `speed` bench: conds / run) and ::itslope::bench::speed_run.
namespace eval ::itslope::bench::speed {}
::itslope::bench::register speed "simulation cost per clock: control block alone, analog with ideal control, whole converter; ratio c/(a+b)"

# speed_run S DIR ?CORNER TEMP VDD? -> dict {a {secs clocks spc points iters} b {..} c {..} ratio R}
# The three decks run one after the other, one ngspice process each (wall time of the transient
# from ngspice's own rusage, so the library load is not counted).
proc ::itslope::bench::speed_run {s dir {corner tt} {temp 27} {vdd 1.8}} {
    set v [dict get $s val]
    set code [expr {1 << ([dict get $s variant bits] - 2)}]
    set vin [expr {([dict get $v vinmin] + [dict get $v vinmax])/2.0}]
    set ic [::itslope::bench::conv::ctrl_pwl $s $code $vdd]
    set tend [dict get $ic tend]
    set nclk [expr {$tend/[dict get $v tclk]}]
    set base [dict create vin $vin corner $corner temp $temp vdd $vdd stop end tend $tend ictrl $ic]
    set res [dict create]
    foreach {k mode} {a ctrl_only b ideal_ctrl c whole} {
        set deck [::itslope::bench::conv::deck $s $dir [dict merge $base [dict create mode $mode]]]
        set deck [string map [list "rusage totiter" "rusage totiter\nrusage trantime"] $deck]
        set t0 [clock milliseconds]
        set out [::itslope::bench::run_deck $dir speed_$k $deck]
        set wall [expr {([clock milliseconds]-$t0)/1000.0}]
        set secs $wall
        if {[regexp {Transient (?:analysis )?time\s*=\s*(\S+)} $out -> tt]} { set secs $tt }
        set pts 0; set it 0
        regexp {NPTS (\S+)} $out -> pts
        regexp {Total iterations[^=]*=\s*(\d+)} $out -> it
        dict set res $k [dict create secs $secs wall $wall clocks $nclk spc [expr {$secs/$nclk}] \
            points [expr {int($pts)}] iters $it ipp [expr {$pts > 0 ? double($it)/$pts : 0}] mode $mode]
    }
    dict set res ratio [expr {[dict get $res c spc]/([dict get $res a spc] + [dict get $res b spc])}]
    return $res
}

proc ::itslope::bench::speed::conds {s mode} { ::itslope::bench::grid tt 27 [dict get $s val vdd] }

proc ::itslope::bench::speed::run {s dir conds opts} {
    set recs {}
    foreach c $conds {
        dict with c {}
        set r [::itslope::bench::speed_run $s [file join $dir $corner/$temp/$vdd] $corner $temp $vdd]
        foreach {k what} {a "control block alone" b "analog, ideal control" c "whole converter"} {
            set x [dict get $r $k]
            puts [format "  (%s) %-22s %7.3f s/clock  (%d clocks, %.1f s, %d points, %.1f iterations/point)" \
                $k $what [dict get $x spc] [expr {int(round([dict get $x clocks]))}] [dict get $x secs] [dict get $x points] [dict get $x ipp]]
            lappend recs [::itslope::bench::record speed s_per_clock_$k [dict get $x spc] s $c -note $what]
        }
        puts [format "  ratio = c/(a+b) = %.2f (goal <= 1.5)" [dict get $r ratio]]
        lappend recs [::itslope::bench::record speed ratio [dict get $r ratio] "" $c -note "c/(a+b), goal 1.5"]
    }
    return $recs
}
