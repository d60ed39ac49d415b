# loopgain.tcl -- the integrator's loop gain, measured by Middlebrook's double injection at the
# OTA's output in each phase's real configuration (auto-zero, integrate, de-integrate with the
# comparator comparing). Also owns the analog-core deck that psrr.tcl shares.
# Owns ::itslope::bench::loopgain::{conds run core_deck phases parse}.
#
# The deck (core_deck): the xschem netlists of itslope_bias, itslope_mirror, itslope_integrator
# (with its OTA) and itslope_cmp, connected as in itslope_top; the reference is replaced by ideal
# current sources of I_br into IO1..IO4 and a pfet diode (the reference's copy device, 2 units)
# that makes the gate line PG for the I_off source. The OTA's output is split from the cell's
# OUT net by a 0 V source (VLG) with a current source (ILG) on the OTA side: no DC path is broken.
#   Voltage injection: T_v = -v(OTA side)/v(load side); current injection: T_i = -i_OTA/i_load;
#   T = (T_v T_i - 1)/(T_v + T_i + 2)  (Middlebrook 1975; exact for any impedances at the break).
# The integrate and de-integrate phases have no DC feedback (C_int); a DC servo (1e9 H in series
# with a DC level shift between SUM and OUT) holds the output at mid-swing with the phase's real
# current through the OTA and is an open circuit at every frequency plotted (>= 10 Hz).
# Phases: az  (int_rst = az = 1: unity feedback through the reset switch, the comparator's
#              preamp in unity feedback behind C_az: its load in that phase)
#         int (int_in = 1: R_int to V_in = V_in,max (the peak current), I_off on, comparator comparing)
#         deint (int_ref = 1: R_int parked at V_x, I_ref sunk by the mirror, comparator comparing)
namespace eval ::itslope::bench::loopgain {}
::itslope::bench::register loopgain "integrator loop gain by double injection per phase: DC loop gain, unity-gain frequency, phase margin"

proc ::itslope::bench::loopgain::conds {s mode} {
    set v [dict get $s variant]
    if {[dict get $v arch] ne "dual"} { return {} }
    if {$mode eq "full"} { return [::itslope::bench::grid {tt ss ff sf fs} {-40 27 125} {1.62 1.8 1.98}] }
    list [dict create corner tt temp 27 vdd 1.8] [dict create corner sf temp -40 vdd 1.62] \
         [dict create corner ff temp 125 vdd 1.62]
}

# The phases: name -> {rst az phi1 phi2 vin servo-shift}
proc ::itslope::bench::loopgain::phases {s} {
    set v [dict get $s val]
    set half [expr {min([dict get $v int_swing], [dict get $v vx] - 0.35)/2.0}]
    dict create \
        az    [list 1 1 0 0 [dict get $v vinmin] 0] \
        int   [list 0 0 1 0 [dict get $v vinmax] $half] \
        deint [list 0 0 0 1 [dict get $v vinmin] $half]
}

# The combined library's section for CORNER without its legacy discrete models (corners/*: RF,
# vpp caps, SONOS, SRAM) and the bjt file: the same nfet/pfet/res/cap models (identical results
# checked at tt), loaded in about 1 s instead of 10 s on a busy machine (TOOLCHAIN.md).
proc ::itslope::bench::loopgain::lib_fast {corner} {
    set dir [file join [::itslope::bench::pdk] sky130A libs.tech combined]
    set fh [open [file join $dir sky130.lib.spice]]; set t [read $fh]; close $fh
    set out {}; set in 0
    foreach l [split $t \n] {
        set l [string trim $l]
        if {$l eq ".lib $corner"} { set in 1; continue }
        if {!$in} continue
        if {[string match .endl* $l]} break
        if {[regexp {^\.param } $l]} { lappend out $l }
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $l -> f] && ![string match corners/* $f] && ![string match *models_bjt* $f]} {
            lappend out ".include [file join $dir $f]"
        }
    }
    if {!$in} { return [::itslope::bench::lib_line $corner] }
    join $out \n
}

# Subcircuit blocks of a netlist file: name -> text (first definition wins).
proc ::itslope::bench::loopgain::subckts {text} {
    set out [dict create]; set cur ""; set buf ""
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} { set cur $n; set buf "" }
        if {$cur ne ""} { append buf $l\n }
        if {$cur ne "" && [regexp -nocase {^\.ends} $l]} {
            if {![dict exists $out $cur]} { dict set out $cur $buf }
            set cur ""
        }
    }
    return $out
}

# core_deck S COND ?opts? -> deck text without analysis (nodes: VDDA VSSA VDDD VIN VOUT VOUTD SUM
# IO2 (V_x) VXI (OTA's + input, = IO2 through VOS) ; sources VLG ILG VOS VDDA VDDD VRST VAZ VPHI1
# VPHI2 VSV). opts: -fault {insts factor} scales OTA devices' total width (planted faults);
# -ideal_copies 1 puts the reference copies and the bias cell on a quiet rail VDDX.
proc ::itslope::bench::loopgain::core_deck {s cond {opts {}}} {
    set v [dict get $s val]
    set c [dict get $cond corner]; set t [dict get $cond temp]; set vdd [dict get $cond vdd]
    set f [::itslope::bench::netlist $s itslope_top]
    set fh [open $f]; set text [read $fh]; close $fh
    set text [::itslope::bench::rtc_netlist $text $t]
    set sub [subckts $text]
    foreach need {itslope_bias itslope_mirror itslope_integrator itslope_ota itslope_cmp} {
        if {![dict exists $sub $need]} { ::itslope::err BENCH 40 "no .subckt $need in $f" }
    }
    # Break the OTA output: its instance drives OUTD; OUT, OUTD and SUM become ports.
    set it [dict get $sub itslope_integrator]
    if {![regsub -line -nocase {^(\.subckt itslope_integrator .*)$} $it {\1 OUTD SUM} it]
        || ![regsub -line -nocase {^(X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+)OUT(\s+\S+\s+itslope_ota\s*)$} $it {\1OUTD\2} it]} {
        ::itslope::err BENCH 41 "could not break the OTA output in itslope_integrator (netlist layout changed?)"
    }
    dict set sub itslope_integrator $it
    # planted fault: {INSTS factor} scales the total width of OTA devices (a list of instance names)
    # through the instance multiplier m (ngspice scales currents and capacitances by a fractional m;
    # W itself cannot go below the kit's 0.42 um bin).
    if {[dict exists $opts -fault] && [dict get $opts -fault] ne ""} {
        lassign [dict get $opts -fault] insts fac
        set o [dict get $sub itslope_ota]
        set new {}
        foreach l [split $o \n] {
            foreach inst $insts {
                if {[regexp -nocase "^X${inst}\\s" $l] && [regexp {\mm=([0-9.eE+-]+)} $l -> m]} {
                    regsub {\mm=[0-9.eE+-]+} $l "m=[format %.4g [expr {$m*$fac}]]" l
                }
            }
            lappend new $l
        }
        dict set sub itslope_ota [join $new \n]
    }
    # The reference's I_br = V/R2 follows the resistor's TC (R2 and R_X are the same unit), so V_x =
    # I_br R_X holds; the ideal copies here are scaled by 1/rtc_factor(T) to keep that tracking.
    set ibr [format %.6g [expr {[dict get $v ref_ibranch]/[::itslope::bench::rtc_factor $t]}]]
    set mpc [dict get $s dev ref MPC]
    set ph [phases $s]
    lassign [dict get $ph az] rst az p1 p2 vin sh
    set d "* itslope analog core around the integrator: [dict get $s variant name] $c $t degC $vdd V\n"
    append d "[lib_fast $c]\n.temp $t\n"
    foreach n {itslope_bias itslope_mirror itslope_ota itslope_integrator itslope_cmp} { append d [dict get $sub $n] }
    append d "VDDA VDDA 0 DC $vdd\nVSSA VSSA 0 0\nVDDD VDDD 0 DC $vdd\n"
    append d "* reference replaced by ideal copies of I_br and its pfet gate line\n"
    foreach p {IO1 IO2 IO3 IO4} { append d "I$p VDDA $p DC $ibr\n" }
    append d "XPGD PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=[dict get $mpc w] L=[dict get $mpc l] nf=1 m=[dict get $mpc mult]\nIPG PG 0 DC $ibr\n"
    # the bias cell and the de-integration mirror connected as the converter's top connects them
    foreach i [dict get [::itslope::schematic::cells $s] itslope_top insts] {
        if {[lindex $i 0] in {XBIAS XMIR}} { append d "[lindex $i 0] [join [lindex $i 3]] [lindex $i 1]\n" }
    }
    append d "VOS IO2 VXI DC 0 AC 0\n"
    if {[dict exists $opts -ideal_copies] && [dict get $opts -ideal_copies]} {
        # The OTA's own supply rejection: the reference copies and the bias cell (I_off source,
        # mirror input, V_x) on a quiet rail VDDX at the same DC; their supply sensitivity is the
        # bias bench's figure, not the OTA's.
        append d "VDDX VDDX 0 DC $vdd\n"
        set d [regsub -all -line {^(I(IO[1-4])|XPGD PG PG|XBIAS) VDDA } $d {\1 VDDX }]
        set d [regsub -line {^(XPGD PG PG VDDX) VDDA } $d {\1 VDDX }]
        set d [regsub -line {^(XBIAS VDDX) VSSA PG } $d {\1 VSSA PG }]
    }
    append d "XINT VDDA VSSA VIN VXI IO3 IOFF IREF PHI1 PHI2 RST VOUT VOUTD SUM itslope_integrator\n"
    append d "XCMP VDDA VSSA VOUT VOUT IO2 IO2 AZ CLK IO4 CMPO itslope_cmp\n"
    append d "VLG VOUT VOUTD DC 0 AC 0\nILG 0 VOUTD DC 0 AC 0\n"
    append d "VIN VIN 0 DC $vin\n"
    # control lines from the digital supply (VDDD) as the control block drives them
    append d "ERST RST 0 VDDD 0 $rst\nEAZ AZ 0 VDDD 0 $az\nEPHI1 PHI1 0 VDDD 0 $p1\nEPHI2 PHI2 0 VDDD 0 $p2\nVCLK CLK 0 0\n"
    append d "* DC servo (open above 1 Hz): holds OUT = SUM - shift in the integrating phases\n"
    append d "VSV SUM NSV DC $sh\nLSV NSV VOUT 1e9\nRSVP NSV 0 1e15\n"
    append d ".nodeset v(io2)=0\n.option klu reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    return $d
}

# The deck of one phase: the control lines (VCVS of gain 0/1 on VDDD), V_in and the servo shift.
proc ::itslope::bench::loopgain::deck_phase {deck s name} {
    lassign [dict get [phases $s] $name] rst az p1 p2 vin sh
    foreach {src val} [list ERST $rst EAZ $az EPHI1 $p1 EPHI2 $p2] {
        regsub -line "^($src \\S+ 0 VDDD 0 )\\S+$" $deck "\\1$val" deck
    }
    regsub -line {^VIN VIN 0 DC \S+$} $deck "VIN VIN 0 DC $vin" deck
    regsub -line {^VSV SUM NSV DC \S+$} $deck "VSV SUM NSV DC $sh" deck
    # guide the DC solver to the intended state (a rail-to-rail solution exists for the solver,
    # seen once at tt/27/1.62 in auto-zero): V_x, SUM and OUT at their design levels
    set vx [dict get $s val vx]
    regsub -line {^\.nodeset .*$} $deck ".nodeset v(io2)=$vx v(vxi)=$vx v(sum)=$vx v(vout)=[expr {$vx - $sh}]" deck
    return $deck
}

# One deck per condition and phase serves both benches (the same DC state): the reference copies
# and the bias cell on the quiet rail VDDX (-ideal_copies; at DC and for the loop gain it is the
# same node voltage as VDDA), then the double injection at the OTA output, then psrr's supply and
# gain solves (see psrr.tcl).
proc ::itslope::bench::loopgain::deck {s cond phase opts} {
    dict set opts -ideal_copies 1
    set d [deck_phase [core_deck $s $cond $opts] $s $phase]
    set vdd [dict get $cond vdd]
    regsub -line {^VDDA VDDA 0 DC \S+$} $d "VDDA VDDA 0 DC $vdd AC 0" d
    regsub -line {^VDDD VDDD 0 DC \S+$} $d "VDDD VDDD 0 DC $vdd AC 0" d
    append d ".control\nop\n"
    append d "echo \"OP vout=\$&v(vout) sum=\$&v(sum) vx=\$&v(vxi)\"\n"
    append d "alter @vlg\[acmag\]=1\nalter @ilg\[acmag\]=0\nac dec 12 100 1e9\nlet tv = -v(voutd)/v(vout)\n"
    append d "alter @vlg\[acmag\]=0\nalter @ilg\[acmag\]=1\nac dec 12 100 1e9\nlet il = -i(vlg)\nlet ti = (1-il)/il\n"
    append d "let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)\nlet tdb = db(t)\nlet tph = 180/pi*cph(t)\n"
    append d "let t0 = tdb\[0\]\nlet tmx = vecmax(tdb)\n"
    append d "meas ac fu when tdb=0 cross=last\nmeas ac phu find tph when tdb=0 cross=last\n"
    append d "let pm = 180 + phu\n"
    append d "echo \"LG t0=\$&t0 tmax=\$&tmx fu=\$&fu pm=\$&pm\"\n"
    append d "wrdata lg_$phase.dat tdb tph\nalter @ilg\[acmag\]=0\n"
    append d [::itslope::bench::psrr::control]
    append d ".endc\n.end\n"
    return $d
}

# outputs S DIR CONDS OPTS -> dict "corner_temp_vdd_phase" -> ngspice output. The decks live in
# DIR/../core, shared by loopgain and psrr: a deck whose text equals the one already there with a
# finished log is not run again (the two benches, or two test files, pay for one run).
proc ::itslope::bench::loopgain::outputs {s dir conds opts} {
    set phs [expr {[dict exists $opts -phases] ? [dict get $opts -phases] : {az int deint}}]
    set o [dict remove $opts -phases]
    set tag [string map {" " _ "{" "" "}" "" "-" ""} [join $o _]]
    set cdir [file join [file dirname $dir] core[expr {$tag ne "" ? "_$tag" : ""}]]
    file mkdir $cdir
    set jobs {}; set have [dict create]; set names {}
    foreach cd $conds {
        foreach ph $phs {
            set key "[dict get $cd corner]_[dict get $cd temp]_[dict get $cd vdd]_$ph"
            set name "core_$key"
            set d [deck $s $cd $ph $o]
            set sp [file join $cdir $name.sp]; set lg [file join $cdir $name.log]
            set old ""
            if {[file exists $sp] && [file exists $lg]} { set fh [open $sp]; set old [read $fh]; close $fh }
            if {$old eq "$d\n"} {
                set fh [open $lg]; set out [read $fh]; close $fh
                if {[string match "*\nLG *" $out] && [string match "*\nGA *" $out]} { dict set have $key $out; continue }
            }
            lappend jobs [list $name $d]; lappend names $key $name
        }
    }
    if {[llength $jobs]} {
        set outs [::itslope::bench::run_parallel $cdir $jobs]
        foreach {key name} $names { dict set have $key [dict get $outs $name] }
    }
    return $have
}

proc ::itslope::bench::loopgain::parse {out} {
    if {![regexp {LG t0=(\S+) tmax=(\S+) fu=(\S+) pm=(\S+)} $out -> t0 tmx fu pm]} { return {} }
    foreach x {t0 tmx fu pm} { if {![string is double -strict [set $x]]} { return {} } }
    set r [dict create t0 $t0 tmax $tmx fu $fu pm $pm]
    if {[regexp {OP vout=(\S+) sum=(\S+) vx=(\S+)} $out -> a b c]} { dict set r vout $a; dict set r vsum $b; dict set r vx $c }
    # PM folded to -180..180 (cph unwraps from the first point)
    set p [dict get $r pm]
    while {$p > 180} { set p [expr {$p - 360}] }
    while {$p < -180} { set p [expr {$p + 360}] }
    dict set r pm $p
    return $r
}

# run: one deck per condition and phase (shared with psrr); records per phase: t0 (dB at 100 Hz, the DC loop gain in
# the auto-zero phase), tmax (dB, the peak: 2 pi GBWP R_int C_int in the integrating phases),
# fu (Hz), pm (deg, row "" -- held against the sizing's prediction by the tests), and the worst PM.
proc ::itslope::bench::loopgain::run {s dir conds opts} {
    # opts -phases: a subset of {az int deint} (the planted-fault tests run one phase)
    set phs [expr {[dict exists $opts -phases] ? [dict get $opts -phases] : {az int deint}}]
    set outs [outputs $s $dir $conds $opts]
    set recs {}
    set v [dict get $s val]
    foreach cd $conds {
        set worst 1e9
        foreach ph $phs {
            set name "[dict get $cd corner]_[dict get $cd temp]_[dict get $cd vdd]_$ph"
            set r [parse [dict get $outs $name]]
            # the DC solution must be the intended one: the summing node within 0.3 V of V_x
            if {$r ne "" && (![dict exists $r vsum] || abs([dict get $r vsum] - [dict get $r vx]) > 0.3)} { set r "" }
            if {$r eq ""} {
                lappend recs [::itslope::bench::record loopgain pm_$ph -999 deg $cd -note "no loop-gain result or DC solution off its state (see core_$name.log)"]
                set worst -999
                continue
            }
            set pred [expr {[dict exists $v ota_pm_$ph] ? [format "predicted %.1f deg" [dict get $v ota_pm_$ph]] : ""}]
            lappend recs [::itslope::bench::record loopgain t0_$ph [format %.2f [dict get $r t0]] dB $cd -note "loop gain at 100 Hz"]
            lappend recs [::itslope::bench::record loopgain tmax_$ph [format %.2f [dict get $r tmax]] dB $cd -note "peak loop gain"]
            lappend recs [::itslope::bench::record loopgain fu_$ph [format %.4g [dict get $r fu]] Hz $cd -note "unity loop gain"]
            lappend recs [::itslope::bench::record loopgain pm_$ph [format %.1f [dict get $r pm]] deg $cd -note $pred]
            if {[dict get $r pm] < $worst} { set worst [dict get $r pm]; set wph $ph }
        }
        if {$worst > -999} {
            lappend recs [::itslope::bench::record loopgain pm_worst [format %.1f $worst] deg $cd -note "phase $wph"]
        }
    }
    return $recs
}
