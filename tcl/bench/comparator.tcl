# comparator.tcl -- the comparator bench: offset in Monte Carlo (fixed seed) with and without
# auto-zero, kickback onto its input node, and input-referred noise from .noise on a static case
# against the sizing's prediction. Runs on the xschem netlist of itslope_cmp through its ports only
# (VDDA VSSA PA PB MA MB AZ CLK IB OUT); ideal sources are bench-only.
# Owns ::itslope::bench::comparator::{conds run deck offsets no_az}. Errors: BENCH-4x.
#
# Offset: auto-zero for the sizing's az_clocks with the plates on PA/MA, then compare with PB
# ramping slowly through the trip point; the trip is the PB at which OUT changes, less half a
# ramp step (the latch decides once per clock), referred to the ideal trip PB = PA - MA + MB.
# Two stages: a run without mismatch on a wide ramp finds the systematic offset (charge injection,
# kickback asymmetry: a constant converter offset), then the Monte Carlo ramps (6 sigma of the
# sizing's figure, at least 1 LSB) are centred on it; mean, sigma and max |offset| are recorded.
# "Without auto-zero": the same run with the auto-zero feedback defeated -- every instance of the
# cell named SAZ* (the switches that close the preamp on itself) gets the output terminal of the
# first one, so both preamp inputs settle to the same voltage and no offset is stored: the raw
# offset of preamp + latch (the sizing's V_os) appears. The comparator cell must keep that name.
# Kickback: PB is a node of C_int (the converter's integration capacitor) held through 10 MOhm; the
# peak-to-peak of its voltage within the compare-phase clocks, in the comparator's LSB.
# Noise: ::itslope::bench::preamp_noise (10_noise.tcl) at each condition; the tolerance is 15 %:
# the hand figure takes gamma = 2/3 (long channel) for a pair in moderate inversion, rounds R_L to
# whole unit resistors, and the pole f_0 moves with the MIM edge and junction capacitances; 15 %
# in voltage is about 30 % in noise power, larger than these, and smaller than the pi/2 factor the
# sizing must get right (25 % in voltage: tests/noise.test shows the wrong bandwidth fails).
namespace eval ::itslope::bench::comparator {}
::itslope::bench::register comparator "comparator offset (Monte Carlo, with/without auto-zero), kickback, .noise"

proc ::itslope::bench::comparator::conds {s mode} {
    set v [dict get $s val]
    set tmin [expr {int([dict get $v tmin])}]; set tmax [expr {int([dict get $v tmax])}]
    if {$mode eq "full"} {
        return [::itslope::bench::grid {tt ss ff sf fs} [list $tmin 27 $tmax] [list [dict get $v vddmin] [dict get $v vdd] [dict get $v vddmax]]]
    }
    list [dict create corner tt temp 27 vdd [format %.6g [dict get $v vdd]]] \
         [dict create corner ss temp $tmax vdd [format %.6g [dict get $v vddmin]]] \
         [dict create corner ff temp $tmin vdd [format %.6g [dict get $v vddmax]]]
}

# The comparator's netlist text for a run: the xschem netlist, resistor TC applied; with
# noaz 1 the auto-zero feedback defeated (see the header).
proc ::itslope::bench::comparator::netlist_text {s temp source noaz} {
    set f [::itslope::bench::netlist $s itslope_cmp $source]
    set fh [open $f]; set t [read $fh]; close $fh
    set t [::itslope::bench::rtc_netlist $t $temp]
    if {$noaz} { set t [no_az $t] }
    return $t
}
proc ::itslope::bench::comparator::no_az {t} {
    set out {}; set node ""; set n 0
    foreach line [split $t \n] {
        if {[regexp -nocase {^(X\S*SAZ\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> nm d g so rest]} {
            if {$node eq ""} { set node $so }
            set line "$nm $d $g $node $rest"
            incr n
        }
        lappend out $line
    }
    if {$n < 2} { ::itslope::err BENCH 40 "comparator: no auto-zero feedback switches (instances named *SAZ*) to defeat in the comparator netlist" }
    join $out \n
}

# Bias of the ports: the plates' voltages in each architecture's top (single: PA = V_in,
# MA = V_r0, MB = VSSA, PB = ramp; dual: PA = PB = integrator output, MA = MB = a bias node).
proc ::itslope::bench::comparator::bias {s} {
    set v [dict get $s val]
    if {[dict get $s variant arch] eq "single"} {
        set pa [expr {([dict get $v vinmin]+[dict get $v vinmax])/2.0}]
        return [list $pa [dict get $v vr0] 0.0]
    }
    list [dict get $v vx] [dict get $v vx] [dict get $v vx]
}

# deck S COND OPTS -> {deck tstart tend step}. One ngspice process runs N Monte Carlo samples
# (mc_source between runs; setseed makes the sequence repeat) of the offset ramp; with kick 1 the
# PB node is C_int held by 10 MOhm (kickback run, nominal, no Monte Carlo).
proc ::itslope::bench::comparator::deck {s cond nl n seed range kick {center 0.0} {nramp 32} {mm 1}} {
    set tmax 2n
    set v [dict get $s val]
    set vdd [dict get $cond vdd]; set temp [dict get $cond temp]; set corner [dict get $cond corner]
    set tclk [dict get $v tclk]
    lassign [bias $s] pa ma mb
    set pb0 [expr {$pa - $ma + $mb}]
    set taz [expr {[dict get $v az_clocks]*$tclk}]
    if {$kick} { set nramp 8 }
    set tend [expr {$taz + ($nramp + 2)*$tclk}]
    set t1 [expr {$taz + 2*$tclk}]
    set step [expr {2.0*$range/$nramp}]
    set d {}
    lappend d "* itslope comparator bench: [expr {$kick ? "kickback" : "offset, $n Monte Carlo runs"}] at $corner/$temp degC/$vdd V"
    lappend d [::itslope::bench::fast_lib_line [expr {$kick || !$mm ? $corner : "${corner}_mm"}]]
    lappend d $nl
    lappend d ".temp $temp" ".option klu"
    lappend d "VDDA VDDA 0 $vdd" "VSSA VSSA 0 0" "IIB VDDA IB [dict get $v ref_ibranch]"
    lappend d "VAZ AZ 0 PWL(0 $vdd $taz $vdd [expr {$taz+0.2e-9}] 0)"
    # clock: period tclk, low in the first half, 100 ps edges; the period starts on the falling
    # edge (a PULSE whose period starts on its rising edge can lose that breakpoint: TOOLCHAIN.md)
    lappend d "VCLK CLK 0 PULSE($vdd 0 0 100p 100p [expr {$tclk/2-100e-12}] $tclk)"
    lappend d "VPA PA 0 $pa" "VMA MA 0 $ma" "VMB MB 0 $mb"
    if {$kick} {
        lappend d "VPBS PBS 0 $pb0" "RPB PBS PB 10meg" "CPB PB 0 [dict get $v cint]" ".ic v(PB)=$pb0"
    } else {
        set lo [expr {$pb0+$center-$range}]; set hi [expr {$pb0+$center+$range}]
        lappend d "VPB PB 0 PWL(0 $lo $t1 $lo [expr {$t1+$nramp*$tclk}] $hi)"
    }
    lappend d "X1 VDDA VSSA PA PB MA MB AZ CLK IB OUT itslope_cmp"
    lappend d ".save v(OUT) v(PB)"
    lappend d ".control" "setseed $seed" "let run = 0" "let nrun = $n"
    # every sample, the first included, is drawn after setseed: mc_source re-reads the deck and
    # the _mm section draws new mismatch (an .option seed would reset it to the same draw)
    lappend d "while run < nrun" "  mc_source"
    lappend d "  tran 0.5n $tend 0 $tmax"
    if {$kick} {
        lappend d "  meas tran pbmax max v(PB) from=[expr {$t1+2*$tclk}] to=$tend"
        lappend d "  meas tran pbmin min v(PB) from=[expr {$t1+2*$tclk}] to=$tend"
        lappend d "  meas tran outmax max v(OUT) from=$t1 to=$tend"
        lappend d "  meas tran outmin min v(OUT) from=$t1 to=$tend"
        # differences formed inside ngspice: echo prints 6 significant digits
        lappend d "  let kpp = pbmax - pbmin" "  echo \"KICK \$&kpp \$&outmax \$&outmin\""
    } else {
        lappend d "  meas tran vflip find v(PB) when v(OUT)=[expr {$vdd/2}] cross=1 from=$t1"
        lappend d "  meas tran out0 find v(OUT) at=$t1"
        lappend d "  if vflip > -100" "    let dvf = vflip - $pb0" "    echo \"OFS \$&run \$&dvf \$&out0\"" "  else" "    echo \"OFS \$&run none \$&out0\"" "  end"
    }
    lappend d "  destroy all" "  let run = run + 1" "end" ".endc" ".end"
    list [join $d \n] $pb0 $step
}

# Parse the offsets of one run's output (trip PB less the ideal trip, formed in ngspice): list of
# offsets in V (clipped at +/- range, flagged).
proc ::itslope::bench::comparator::offsets {out pb0 step range vdd {center 0.0}} {
    set res {}
    foreach {- run vf o0} [regexp -all -inline -line {^OFS (\S+) (\S+) (\S+)} $out] {
        if {$vf eq "none" || ![string is double -strict $vf]} {
            # no trip inside the ramp: the offset is beyond the range, on the side OUT stayed
            lappend res [list [expr {$center + ($o0 > $vdd/2 ? $range : -$range)}] clipped]
        } else {
            lappend res [list [expr {$vf - $step/2.0}] ok]
        }
    }
    return $res
}

proc ::itslope::bench::comparator::stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
    set v 0.0; foreach x $xs { set v [expr {$v + ($x-$m)*($x-$m)}] }
    set sd [expr {$n > 1 ? sqrt($v/($n-1)) : 0.0}]
    set mx 0.0; foreach x $xs { set mx [expr {max($mx, abs($x))}] }
    list $m $sd $mx
}

# run S DIR CONDS OPTS -> records. Options: mc N (short 16, full 100), seed S (default 7),
# noaz 1 (plants the fault: auto-zero defeated in the "with auto-zero" runs too), noise 0 (skip),
# only LIST (of az raw kick noise). Short form: Monte Carlo at the first (typical) condition.
proc ::itslope::bench::comparator::run {s dir conds opts} {
    set v [dict get $s val]
    set mode [dict get $opts mode]
    set n [expr {[dict exists $opts mc] ? [dict get $opts mc] : ($mode eq "full" ? 100 : 16)}]
    set seed [expr {[dict exists $opts seed] ? [dict get $opts seed] : 7}]
    set source [expr {[dict exists $opts source] ? [dict get $opts source] : "schematic"}]
    set plant [expr {[dict exists $opts noaz] && [dict get $opts noaz]}]
    set lsb [dict get $v cmp_lsbv]
    # ramp ranges: 6 sigma of the sizing's raw offset (at least 1.5 comparator LSB), and for the
    # auto-zeroed runs 6 sigma of its residual (at least 1 LSB)
    set rraw [expr {max(6.0*[dict get $v cmp_vos], 1.5*$lsb)}]
    set raz [expr {max(6.0*[dict get $v cmp_vres], 1.0*$lsb)}]
    if {$plant} { set raz $rraw }
    # what to run: az (offset with auto-zero), raw (without), kick, noise; the short form runs the
    # Monte Carlo offsets at the first (typical) condition only, kickback and noise at every one
    set only [expr {[dict exists $opts only] ? [dict get $opts only] : {az raw kick noise}}]
    set mcconds [expr {$mode eq "full" ? $conds : [lrange $conds 0 0]}]
    set jobs {}; set meta {}; set mcjobs {}; set sys {}
    set k 0
    foreach c $conds {
        incr k
        set tag [format c%d_%s_%s_%s $k [dict get $c corner] [string map {- m} [dict get $c temp]] [dict get $c vdd]]
        foreach {kind noaz range} [list az $plant $raz raw 1 $rraw] {
            if {$kind ni $only || $c ni $mcconds} continue
            lappend mcjobs [list $tag $kind $c $noaz $range]
            # stage 1: the systematic offset without mismatch, on a wide ramp (+/- max(16 LSB, 20 mV))
            set wide [expr {max(16.0*$lsb, 0.02, 2.0*$range)}]
            lassign [deck $s $c [netlist_text $s [dict get $c temp] $source $noaz] 1 $seed $wide 0 0.0 64 0] dk pb0 step
            lappend jobs [list ${tag}_${kind}_nom $dk]
            dict set meta ${tag}_${kind}_nom [list $c nom $pb0 $step $wide 0.0]
        }
        if {"kick" ni $only} continue
        lassign [deck $s $c [netlist_text $s [dict get $c temp] $source $plant] 1 $seed 0 1] dk pb0 step
        lappend jobs [list ${tag}_kick $dk]
        dict set meta ${tag}_kick [list $c kick $pb0 0 0 0.0]
    }
    set outs [::itslope::bench::run_parallel $dir $jobs]
    # stage 2: the Monte Carlo ramps centred on the systematic offset
    set jobs2 {}; set chunks [dict create]
    foreach j $mcjobs {
        lassign $j tag kind c noaz range
        set os [offsets [dict get $outs ${tag}_${kind}_nom] 0 [lindex [dict get $meta ${tag}_${kind}_nom] 3] [lindex [dict get $meta ${tag}_${kind}_nom] 4] [dict get $c vdd]]
        set center [lindex $os 0 0]
        dict set sys ${tag}_$kind [list $center [lindex $os 0 1]]
        # the runs split over the cores: chunk 0 keeps the seed (its runs are the first runs of one
        # deck of all n), chunk j draws from seed + 1000 j
        set nch [expr {max(1, min($n, [::itslope::bench::ncores]))}]
        set parts {}
        for {set j 0} {$j < $nch} {incr j} {
            set nj [expr {$n/$nch + ($j < $n % $nch ? 1 : 0)}]
            lassign [deck $s $c [netlist_text $s [dict get $c temp] $source $noaz] $nj [expr {$seed + 1000*$j}] $range 0 $center] dk pb0 step
            set jn [expr {$nch == 1 ? "${tag}_$kind" : "${tag}_${kind}_mc$j"}]
            lappend jobs2 [list $jn $dk]
            lappend parts $jn
        }
        dict set chunks ${tag}_$kind $parts
        dict set meta ${tag}_$kind [list $c $kind $pb0 $step $range $center]
    }
    if {[llength $jobs2]} {
        set o2 [::itslope::bench::run_parallel $dir $jobs2]
        dict for {name parts} $chunks { dict set outs $name [join [lmap p $parts { dict get $o2 $p }] \n] }
    }
    set recs {}
    set B comparator
    dict for {name m} $meta {
        lassign $m c kind pb0 step range center
        if {$kind eq "nom"} continue
        set out [dict get $outs $name]
        set vdd [dict get $c vdd]
        if {$kind eq "kick"} {
            if {![regexp -line {^KICK (\S+) (\S+) (\S+)} $out -> kpp omx omn]} {
                ::itslope::err BENCH 41 "comparator kickback run $name gave no result (see [file join $dir $name.log])"
            }
            lappend recs [::itslope::bench::record $B kickback_pp [expr {1e3*$kpp}] mV $c -source $source \
                -note [format "%.3g LSB of %.3g mV on C_int; sizing %.3g mV (preamp-output kick / A)" [expr {$kpp/$lsb}] [expr {1e3*$lsb}] [expr {1e3*[dict get $v cmp_kick]}]]]
            continue
        }
        set os [offsets $out $pb0 $step $range $vdd $center]
        if {[llength $os] != $n} {
            ::itslope::err BENCH 42 "comparator offset run $name gave [llength $os] of $n Monte Carlo results (see [file join $dir $name.log])"
        }
        set xs [lmap o $os { lindex $o 0 }]
        set clipped [llength [lsearch -all $os {* clipped}]]
        lassign [stats $xs] mean sd mx
        set pred [expr {$kind eq "az" ? [dict get $v cmp_vres] : [dict get $v cmp_vos]}]
        set lab [expr {$kind eq "az" ? "offset_az" : "offset_noaz"}]
        lassign [dict get $sys $name] sysv sysok
        set note [format "%d runs seed %d, resolution %.3g mV, %d beyond %.3g +/- %.3g mV; without mismatch %s%.3g mV; sizing sigma %.3g mV" \
            $n $seed [expr {1e3*$step}] $clipped [expr {1e3*$center}] [expr {1e3*$range}] [expr {$sysok eq "ok" ? "" : "beyond "}] [expr {1e3*$sysv}] [expr {1e3*$pred}]]
        lappend recs [::itslope::bench::record $B ${lab}_max [expr {1e3*$mx}] mV $c -source $source -note $note]
        dict set plot $kind [lsort -real [lmap x $xs { expr {1e3*$x} }]]
        dict set plot cond "[dict get $c corner]/[dict get $c temp] degC/[dict get $c vdd] V"
        lappend recs [::itslope::bench::record $B ${lab}_sigma [expr {1e3*$sd}] mV $c -source $source]
        lappend recs [::itslope::bench::record $B ${lab}_mean [expr {1e3*$mean}] mV $c -source $source]
    }
    if {[info exists plot] && ([dict exists $plot az] || [dict exists $plot raw])} {
        # small plot for the datasheet: the Monte Carlo offsets, sorted
        set ser {}
        foreach {kind col} {raw {200 40 40} az {30 60 200}} {
            if {[dict exists $plot $kind]} {
                set ys [dict get $plot $kind]
                set xs {}; for {set i 0} {$i < [llength $ys]} {incr i} { lappend xs [expr {$i/double(max(1,[llength $ys]-1))}] }
                lappend ser [list $xs $ys $col]
            }
        }
        ::itslope::report::png_plot [file join $dir plot_offset.png] $ser
        set fh [open [file join $dir plot_offset.txt] w]
        puts $fh "comparator offset of $n Monte Carlo samples (seed $seed), sorted, in mV (vertical; dotted: 0): blue with auto-zero, red without; [dict get $plot cond]"
        close $fh
    }
    if {"noise" in $only && !([dict exists $opts noise] && ![dict get $opts noise])} {
        foreach c $conds {
            set r [::itslope::bench::preamp_noise $s [file join $dir noise_[dict get $c corner]_[string map {- m} [dict get $c temp]]] \
                       [dict get $c corner] [dict get $c temp] [dict get $c vdd]]
            set ratio [expr {[dict get $r vn_in]/[dict get $v cmp_vpre]}]
            # the hand figure is one number (tests/noise.test holds it at tt/27 degC): the 15 %
            # verdict is given there; other conditions report the ratio
            set typ [expr {[dict get $c corner] eq "tt" && [dict get $c temp] == 27}]
            lappend recs [::itslope::bench::record $B noise_in [expr {1e6*[dict get $r vn_in]}] uV $c -source $source \
                -note [format "ratio to the sizing's figure %.3f%s" $ratio [expr {$typ ? (abs($ratio-1) <= 0.15 ? " (within the 15 % tolerance)" : " (OUTSIDE the 15 % tolerance)") : ""}]]]
        }
    }
    return $recs
}
