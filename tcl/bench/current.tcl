# current.tcl -- the supply-current bench: VDDA current of the whole analog core (row i_analog),
# converting, at 1.98 V over corners and temperatures; VDDD (the control block) reported apart.
# Owns ::itslope::bench::current::{conds run deck_analog deck_digital ctrl_sources}. Errors: BENCH-5x.
#
# Analog: the xschem top netlist (itslope_top and every cell under it), resistor TC applied, with the
# control block's subckt (itslope_ctrl_*) given bench sources that play its outputs (ideal sources,
# bench only): the supplies ramp 0 -> VDD in 1 us and the reference starts through its own start-up
# circuit (no .ic, no nodeset: a DC start could sit in the bootstrap's high-current state, which is
# what a chip would show too); at t0 = max(8 us, 2 x the sizing's start-up time) the clock runs and
# one conversion's phases follow at the control block's timing (rtl/: outputs change just after a
# rising clock edge): auto-zero for az_clocks clocks (az and the ramp/integrator reset high), then
# converting (single: ramp_en; dual: int_in for N1 clocks, then int_ref) for K clocks (short 16, full 64).
# The number is the mean VDDA current over auto-zero + converting, from the integral of i(VDDA) (trap).
# Digital: the Yosys-mapped transistor-level control block alone (tcl/digital), VDDD at the same
# condition, counting through the same phases (cmp held high): its mean VDDD current, reported only.
namespace eval ::itslope::bench::current {}
::itslope::bench::register current "VDDA current of the analog core converting at 1.98 V (i_analog), VDDD apart"

proc ::itslope::bench::current::conds {s mode} {
    set v [dict get $s val]
    set tmin [expr {int([dict get $v tmin])}]; set tmax [expr {int([dict get $v tmax])}]
    set vmax [format %.6g [dict get $v vddmax]]
    if {$mode eq "full"} {
        return [::itslope::bench::grid {tt ss ff sf fs ll hh hl lh} [list $tmin 27 $tmax] [list $vmax]]
    }
    # typical; the reference's current rises with temperature and as the resistors fall (ll);
    # fast FETs hot and slow cold as the two FET extremes
    list [dict create corner tt temp 27 vdd $vmax] [dict create corner ll temp $tmax vdd $vmax] \
         [dict create corner ff temp $tmax vdd $vmax] [dict create corner ss temp $tmin vdd $vmax]
}

# Timing of one sequence: dict t0 tclk az k n1 tend; rising edges at t0 + j*tclk.
proc ::itslope::bench::current::timing {s k} {
    set v [dict get $s val]
    set tclk [dict get $v tclk]
    set t0 [expr {max(8e-6, 2.0*[dict get $v ref_tsu])}]
    set t0 [expr {ceil($t0/$tclk)*$tclk}]
    set az [dict get $v az_clocks]
    set n1 [expr {[dict exists $v n1] ? [dict get $v n1] : $k}]
    dict create t0 $t0 tclk $tclk az $az k $k n1 $n1 tend [expr {$t0 + ($az + $k + 0.5)*$tclk}]
}

# A PWL clock listing every edge from t0 on (low before), rising edges at t0 + j*tclk.
proc ::itslope::bench::current::clock_pwl {tm vdd} {
    set t0 [dict get $tm t0]; set T [dict get $tm tclk]
    set p [list 0 0 [expr {$t0 - 0.1e-9}] 0]
    for {set j 0} {$t0 + $j*$T < [dict get $tm tend]} {incr j} {
        set t [expr {$t0 + $j*$T}]
        lappend p $t $vdd [expr {$t + $T/2}] $vdd [expr {$t + $T/2 + 0.1e-9}] 0 [expr {$t + $T - 0.1e-9}] 0
    }
    return "PWL([join [lmap x $p { format %.6g $x }]])"
}

# A level that is high from rising edge j1 to rising edge j2 (clk-to-Q 0.5 ns, 0.2 ns edges).
proc ::itslope::bench::current::level {tm vdd j1 j2} {
    set t0 [dict get $tm t0]; set T [dict get $tm tclk]
    set a [expr {$t0 + $j1*$T + 0.5e-9}]; set b [expr {$t0 + $j2*$T + 0.5e-9}]
    format "PWL(0 0 %.6g 0 %.6g %s %.6g %s %.6g 0)" $a [expr {$a+0.2e-9}] $vdd $b $vdd [expr {$b+0.2e-9}]
}

# ctrl_sources PORTS TM VDD -> the body of the bench's stand-in for the control block: one
# source per output (az, *_rst during auto-zero; ramp_en or int_in/int_ref converting; others 0).
proc ::itslope::bench::current::ctrl_sources {ports tm vdd} {
    set az [dict get $tm az]; set k [dict get $tm k]; set n1 [dict get $tm n1]
    set end [expr {$az + $k + 1}]
    set out {}
    foreach p $ports {
        if {[string tolower $p] in {clk rst_n start cmp vddd vssd}} continue
        switch -- $p {
            az - ramp_rst - int_rst { set w [level $tm $vdd 0 $az] }
            ramp_en { set w [level $tm $vdd $az $end] }
            int_in  { set w [level $tm $vdd $az [expr {min($az+$n1, $end)}]] }
            int_ref { set w [expr {$az+$n1 < $end ? [level $tm $vdd [expr {$az+$n1}] $end] : 0}] }
            default { set w 0 }
        }
        lappend out "V_$p $p VSSD $w"
    }
    join $out \n
}

# The top netlist text with every empty subckt (the control block's symbol) given the bench's
# sources; returns {text topports}.
# plant {CELL INST FACTOR}: multiply instance INST's m= in subckt CELL by FACTOR (a planted fault).
proc ::itslope::bench::current::top_text {s temp source tm vdd {plant {}}} {
    set f [::itslope::bench::netlist $s itslope_top $source]
    set fh [open $f]; set t [read $fh]; close $fh
    set t [::itslope::bench::rtc_netlist $t $temp]
    regsub -all {\n\+} $t { } t
    if {$plant ne ""} { set t [plant_fault $t {*}$plant] }
    # the control block: the subckt named itslope_ctrl_* (09_top.tcl), an empty symbol or the
    # standard-cell view; its body is replaced, its ports kept
    set out {}; set cur ""; set topports {}; set nrep 0
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> nm ports]} {
            set cur [list $nm [regexp -all -inline {\S+} $ports]]
            if {$nm eq "itslope_top"} { set topports [lindex $cur 1] }
            lappend out $line; continue
        }
        set ctrl [expr {$cur ne "" && [string match -nocase itslope_ctrl_* [lindex $cur 0]]}]
        if {[regexp -nocase {^\s*\.ends} $line] && $cur ne ""} {
            if {$ctrl} { lappend out "* control block played by bench sources (current.tcl)" [ctrl_sources [lindex $cur 1] $tm $vdd]; incr nrep }
            set cur ""; lappend out $line; continue
        }
        if {$ctrl} continue
        lappend out $line
    }
    if {$nrep != 1} { ::itslope::err BENCH 50 "current: expected one control-block subckt (itslope_ctrl_*) in the top netlist, found $nrep" }
    list [join $out \n] $topports
}

proc ::itslope::bench::current::plant_fault {t cell inst factor} {
    set out {}; set in 0; set n 0
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> nm]} { set in [expr {$nm eq $cell}] }
        if {$in && [regexp -nocase "^$inst\\s" $line] && [regexp {\mm=([0-9.]+)} $line -> m]} {
            regsub {\mm=[0-9.]+} $line "m=[expr {$m*$factor}]" line
            incr n
        }
        lappend out $line
    }
    if {$n != 1} { ::itslope::err BENCH 53 "current: plant: instance $inst with m= not found once in subckt $cell (found $n)" }
    join $out \n
}

proc ::itslope::bench::current::deck_analog {s cond source tm vin {plant {}}} {
    set vdd [dict get $cond vdd]
    lassign [top_text $s [dict get $cond temp] $source $tm $vdd $plant] nl ports
    set d {}
    lappend d "* itslope current bench: analog core at [dict get $cond corner]/[dict get $cond temp] degC/$vdd V, converting vin=$vin"
    lappend d [::itslope::bench::fast_lib_line [dict get $cond corner]] $nl ".temp [dict get $cond temp]" ".option klu"
    lappend d "VDDA VDDA 0 PWL(0 0 1u $vdd)" "VDDD VDDD 0 $vdd" "VSSA VSSA 0 0" "VSSD VSSD 0 0" "VIN VIN 0 $vin"
    lappend d "VCLK CLK 0 [clock_pwl $tm $vdd]" "VRSTN rst_n 0 $vdd" "VSTART start 0 0"
    lappend d "XTOP [join $ports] itslope_top"
    lappend d ".save i(VDDA)"
    set t0 [dict get $tm t0]; set T [dict get $tm tclk]
    set taz [expr {$t0 + [dict get $tm az]*$T}]
    set tend [expr {$t0 + ([dict get $tm az] + [dict get $tm k])*$T}]
    # maximum step 5 ns. Not larger: housekeep8's reference (bistable, see spec/unmet.tsv) stayed
    # in its high-current state with 5 ns and fell to the intended one when the clock started with
    # 50 ns (63 against 5.5 uA at tt/27/1.98): the step decided the state
    lappend d ".tran 1n [dict get $tm tend] 0 5n"
    lappend d ".control" "run"
    lappend d "meas tran qidle integ i(VDDA) from=[expr {$t0 - 2e-6}] to=[expr {$t0 - 0.2e-6}]" "let idle = qidle/1.8e-6"
    lappend d "meas tran qaz integ i(VDDA) from=$t0 to=$taz"
    lappend d "meas tran qcv integ i(VDDA) from=$taz to=$tend"
    lappend d "echo \"CUR \$&idle \$&qaz \$&qcv\"" ".endc" ".end"
    join $d \n
}

proc ::itslope::bench::current::deck_digital {s cond syn tm} {
    set vdd [dict get $cond vdd]
    set T [dict get $tm tclk]; set t0 [dict get $tm t0]
    # the digital deck runs from reset: start is seen at rising edge 1 (= E0 of rtl/), so the
    # phases run from edge 1 + ...; the window is the same length as the analog one
    set tm2 [dict replace $tm t0 [expr {4*$T}]]
    dict set tm2 tend [expr {(4 + 1 + [dict get $tm az] + [dict get $tm k] + 0.5)*$T}]
    set d {}
    lappend d "* itslope current bench: control block at transistor level, [dict get $cond corner]/[dict get $cond temp] degC/$vdd V"
    # the standard cells use the kit's legacy special_nfet devices and its `.option scale`: full section
    lappend d [::itslope::bench::lib_line [dict get $cond corner]] ".include [dict get $syn cells_spice]" ".include [dict get $syn spice]"
    lappend d ".temp [dict get $cond temp]" ".option klu"
    lappend d "VDDD VDDD 0 $vdd" "VSSD VSSD 0 0" "VCLK clk 0 [clock_pwl $tm2 $vdd]"
    lappend d "VRSTN rst_n 0 PWL(0 0 [expr {2*$T}] 0 [expr {2*$T+1e-9}] $vdd)"
    set e0 [expr {4*$T}]
    lappend d "VSTART start 0 PWL(0 0 [expr {$e0-0.3*$T}] 0 [expr {$e0-0.3*$T+1e-9}] $vdd [expr {$e0+0.3*$T}] $vdd [expr {$e0+0.3*$T+1e-9}] 0)"
    lappend d "VCMP cmp 0 $vdd"
    set ports [dict get $syn ports]
    lappend d "XCTRL [join $ports] VDDD VSSD [dict get $syn subckt]"
    foreach o [lrange $ports 4 end] { lappend d "CL_$o $o 0 5f" }
    lappend d ".save i(VDDD)"
    lappend d ".tran 1n [dict get $tm2 tend] 0 5n"
    set a [expr {$e0 + 1e-9}]; set b [expr {$e0 + ([dict get $tm az] + [dict get $tm k])*$T}]
    lappend d ".control" "run" "meas tran qd integ i(VDDD) from=$a to=$b" "echo \"DIG \$&qd [expr {$b-$a}]\"" ".endc" ".end"
    join $d \n
}

# parse_analog OUT TM LOG -> {mean_current qaz qcv idle} (A, C, C, A) of an analog run's output
proc ::itslope::bench::current::parse_analog {out tm log} {
    if {![regexp -line {^CUR (\S+) (\S+) (\S+)} $out -> idle qaz qcv] || ![::itslope::spec::isnum $qcv] || ![::itslope::spec::isnum $qaz]} {
        ::itslope::err BENCH 51 "current bench run gave no result (see $log)"
    }
    set T [dict get $tm tclk]
    set iconv [expr {-($qaz + $qcv)/(([dict get $tm az] + [dict get $tm k])*$T)}]
    list $iconv $qaz $qcv $idle
}

# run S DIR CONDS OPTS -> records. Options: k N (converting clocks), vin V, digital 0 (skip VDDD),
# plant {CELL INST FACTOR} (a planted fault: INST's multiplier times FACTOR, e.g. {itslope_cmp XMN5 5}).
proc ::itslope::bench::current::run {s dir conds opts} {
    set v [dict get $s val]
    set mode [dict get $opts mode]
    set k [expr {[dict exists $opts k] ? [dict get $opts k] : ($mode eq "full" ? 64 : 16)}]
    set vin [expr {[dict exists $opts vin] ? [dict get $opts vin] : ([dict get $v vinmin]+[dict get $v vinmax])/2.0}]
    set source [expr {[dict exists $opts source] ? [dict get $opts source] : "schematic"}]
    set dig [expr {!([dict exists $opts digital] && ![dict get $opts digital])}]
    set tm [timing $s $k]
    set syn ""
    if {$dig} {
        set vv [dict get $s variant]
        set extra [list -az [dict get $v az_clocks]]
        if {[dict get $vv arch] eq "dual" && [dict get $v n1] < (1 << [dict get $vv bits])} { lappend extra -int [dict get $v n1] }
        set syn [::itslope::digital::synth [dict get $vv arch] [dict get $vv bits] [file join $dir digital] {*}$extra]
    }
    set jobs {}; set j 0; set meta {}
    foreach c $conds {
        incr j
        set tag [format c%d_%s_%s_%s $j [dict get $c corner] [string map {- m} [dict get $c temp]] [dict get $c vdd]]
        lappend jobs [list ${tag}_a [deck_analog $s $c $source $tm $vin [expr {[dict exists $opts plant] ? [dict get $opts plant] : ""}]]]
        dict set meta ${tag}_a [list $c a]
        if {$dig} {
            lappend jobs [list ${tag}_d [deck_digital $s $c $syn $tm]]
            dict set meta ${tag}_d [list $c d]
        }
    }
    set outs [::itslope::bench::run_parallel $dir $jobs]
    set T [dict get $tm tclk]
    set taz [expr {[dict get $tm az]*$T}]; set tcv [expr {[dict get $tm k]*$T}]
    set recs {}
    dict for {name m} $meta {
        lassign $m c kind
        set out [dict get $outs $name]
        if {$kind eq "a"} {
            lassign [parse_analog $out $tm [file join $dir $name.log]] iconv qaz qcv idle
            lappend recs [::itslope::bench::record current i_vdda [expr {1e6*$iconv}] uA $c -row i_analog -source $source \
                -note [format "mean over auto-zero (%d clk) + converting (%d clk), vin %.3g V" [dict get $tm az] [dict get $tm k] $vin]]
            lappend recs [::itslope::bench::record current i_vdda_az [expr {-1e6*$qaz/$taz}] uA $c -source $source]
            lappend recs [::itslope::bench::record current i_vdda_conv [expr {-1e6*$qcv/$tcv}] uA $c -source $source]
            lappend recs [::itslope::bench::record current i_vdda_idle [expr {-1e6*$idle}] uA $c -source $source -note "clock stopped, before the conversion"]
        } else {
            if {![regexp -line {^DIG (\S+) (\S+)} $out -> qd tw] || ![string is double -strict $qd]} {
                ::itslope::err BENCH 52 "current bench digital run $name gave no result (see [file join $dir $name.log])"
            }
            lappend recs [::itslope::bench::record current i_vddd [expr {-1e6*$qd/$tw}] uA $c -source $source \
                -note [format "control block alone at transistor level, counting, %.3g MHz" [expr {1e-6/$T}]]]
        }
    }
    return $recs
}
