# bias.tcl -- the bias bench: every copy of the reference current that the converter uses
# (single: I_ramp, V_r0, comparator tail; dual: I_ref, I_off, V_x, OTA tail, comparator tail;
# plus the raw copies IO1..IOn) as a ratio to its design value, over corners x temperatures x
# supplies and in a mismatch Monte Carlo (tt_mm sections, fixed seed).
# Owns ::itslope::bench::bias (conds run) and the analog-core deck that the ramp and gain
# benches share: ::itslope::bench::bias::core_deck / core_run / meas.
#
# The core deck is the converter top's analog cells exactly as `itslope schematic` netlists
# them (the itslope_top subckt's instance lines, without the control block), the resistor TC
# applied (rtc_netlist), the control nets driven by ideal sources, and 0 V ammeters on the
# reference's outputs and on the currents that set the gain. The reference starts from a
# supply ramp (0 -> VDD in 2 us; a .op may pick the bootstrap's other state) and everything is
# read at 19.9 us. Single slope: the ramp is then released (ramp_rst low at 20 us) and runs to
# its top; the ramp waveform is written for the ramp and gain benches.
namespace eval ::itslope::bench::bias {
    variable cache [dict create]
}
::itslope::bench::register bias "bias copies of the reference current as ratio to design (corners, T, VDD, mismatch MC)"

proc ::itslope::bench::bias::conds {s mode} {
    if {$mode eq "full"} {
        return [::itslope::bench::grid {tt ss ff sf fs ll hh hl lh} {-40 27 125} {1.62 1.8 1.98}]
    }
    # short (CI): typical, the two extremes (cold/low supply, hot/high supply) and the R/C
    # corner that is worst for the gain row: single slope hh at -40 degC (R and C both high:
    # the slowest ramp), dual slope ll at 125 degC (the reference's I R worst)
    set rc [expr {[dict get $s variant arch] eq "single" ? {hh -40 1.62} : {ll 125 1.98}}]
    return [list [dict create corner tt temp 27 vdd 1.8] [dict create corner ss temp -40 vdd 1.62] \
                 [dict create corner ff temp 125 vdd 1.98] [dict create corner {*}[list [lindex $rc 0]] temp [lindex $rc 1] vdd [lindex $rc 2]]]
}

# Faults a test can plant (list of names): mis10 -- the first gain-setting copy's output
# device 10 % wider (mult x 1.1 as W x 1.1); bypass -- the ramp mirror's output cascode shorted.
proc ::itslope::bench::bias::plant {text s faults} {
    set arch [dict get $s variant arch]
    foreach f $faults {
        switch -- $f {
            mis10 {
                # the device the sizing names as the gain-setting copy's output, W x 1.1
                lassign [dict get $s val bias_gain_dev] cell inst
                set re "(?s)(\\.subckt $cell .*?\\.ends)"
                if {![regexp $re $text -> sub]} { ::itslope::err BENCH 40 "fault mis10: no subckt $cell in the netlist" }
                set re2 "(?n)^(X${inst}\\s.*\\sW=)(\[0-9.\]+)"
                if {![regexp $re2 $sub -> pre w]} { ::itslope::err BENCH 40 "fault mis10: no device $inst in $cell" }
                regsub $re2 $sub "\\1[format %.4g [expr {$w*1.1}]]" sub2
                set i [string first $sub $text]
                set text [string replace $text $i [expr {$i + [string length $sub] - 1}] $sub2]
            }
            bypass {
                # the output cascode of the ramp mirror: drain tied to its source
                if {![regexp {(?n)^XMP4 (\S+) (\S+) (\S+) (\S+) (.*)$} $text -> d g src b rest]} {
                    ::itslope::err BENCH 41 "fault bypass: no output cascode XMP4 in the mirror netlist" }
                regsub {(?n)^XMP4 .*$} $text "XMP4 $src $g $src $b $rest\nRBYP_CASC $d $src 1" text
            }
            default { ::itslope::err BENCH 42 "unknown fault '$f' (allowed: mis10 bypass)" }
        }
    }
    return $text
}

# lib_file DIR SECTION -> path of a trimmed copy of the combined library's SECTION: its
# parameters and passive/bjt models as the section includes them (absolute paths), the
# nfet_01v8 and pfet_01v8 subckts only (cut out of models_fet.spice), and none of the legacy
# discrete models. Loads in a fraction of the full library's time (TOOLCHAIN.md: include only
# the devices used); the kit's files are read where they lie.
proc ::itslope::bench::bias::lib_file {dir sec} {
    set f [file join $dir lib_$sec.spice]
    set base [file join [::itslope::bench::pdk] sky130A libs.tech combined]
    set fets [file join $dir lib_fets.spice]
    if {![file exists $fets]} {
        set fh [open [file join $base continuous models_fet.spice]]; set t [read $fh]; close $fh
        set out "* nfet_01v8 and pfet_01v8 from [file join $base continuous models_fet.spice]\n"
        foreach d {nfet_01v8 pfet_01v8} {
            set i [string first ".subckt  sky130_fd_pr__$d " $t]
            if {$i < 0} { set i [string first ".subckt sky130_fd_pr__$d " $t] }
            set j [string first ".ends sky130_fd_pr__$d" $t $i]
            if {$i < 0 || $j < 0} { ::itslope::err BENCH 44 "no subckt sky130_fd_pr__$d in models_fet.spice" }
            append out [string range $t $i [expr {$j + [string length ".ends sky130_fd_pr__$d"] - 1}]]\n
        }
        set fh [open $fets.tmp w]; puts $fh $out; close $fh; file rename -force $fets.tmp $fets
    }
    if {[file exists $f]} { return $f }
    set fh [open [file join $base sky130.lib.spice]]; set t [read $fh]; close $fh
    set in 0; set found 0
    set out "* trimmed copy of section $sec of [file join $base sky130.lib.spice]\n"
    foreach l [split $t \n] {
        set l [string trim $l]
        if {!$in} { if {$l eq ".lib $sec"} { set in 1; set found 1 }; continue }
        if {$l eq ".endl $sec"} break
        if {[regexp {^\.include\s+(\S+)} $l -> inc]} {
            if {[string match *models_fet.spice $inc]} { append out ".include $fets\n"; continue }
            if {[string match corners/* $inc]} continue
            append out ".include [file join $base $inc]\n"
        } elseif {[regexp {^\.param} $l]} { append out $l\n }
    }
    if {!$found} { ::itslope::err BENCH 45 "no section $sec in the combined library" }
    set fh [open $f.tmp w]; puts $fh $out; close $fh; file rename -force $f.tmp $f
    return $f
}

# core_deck S COND ?-seed N? ?-faults LIST? ?-ramp 0|1? -> {deck meas} ; meas: names echoed as "M name value"
proc ::itslope::bench::bias::core_deck {s cond args} {
    set o [dict merge {-seed "" -faults {} -ramp 1 -name core -ns "" -dir .} $args]
    set v [dict get $s val]
    set arch [dict get $s variant arch]
    set name [dict get $o -name]
    set corner [dict get $cond corner]; set temp [dict get $cond temp]; set vdd [dict get $cond vdd]
    set f [::itslope::bench::netlist $s itslope_top]
    set fh [open $f]; set text [read $fh]; close $fh
    set text [::itslope::bench::rtc_netlist $text $temp]
    set text [plant $text $s [dict get $o -faults]]
    # the top's analog instance lines (continuations joined), then the top subckt dropped
    regexp {(?s)\.subckt itslope_top .*?\n(.*?)\n\.ends} $text -> body
    set body [string map {"\n+" ""} $body]
    set insts {}
    foreach l [split $body \n] {
        if {[regexp {^X} $l] && ![regexp {itslope_ctrl} $l]} { lappend insts $l }
    }
    regsub {(?s)\.subckt itslope_top .*?\n\.ends} $text "" text
    # ammeters on the reference outputs: IOk between the reference and its consumer
    set nio [expr {$arch eq "dual" ? 4 : 3}]
    set am {}
    set insts [lmap l $insts {
        if {[regexp {^XXREF } $l]} { for {set k 1} {$k <= $nio} {incr k} { regsub " IO${k}( |\$)" $l " IO${k}_R\\1" l } }
        if {$arch eq "dual" && [regexp {^XXMIR } $l]} { regsub { IREF( |$)} $l { IREF_M\1} l }
        if {$arch eq "dual" && [regexp {^XXBIAS } $l]} { regsub { IOFF( |$)} $l { IOFF_B\1} l }
        set l
    }]
    for {set k 1} {$k <= $nio} {incr k} { lappend am "VAIO$k IO${k}_R IO$k 0" }
    set lib [expr {[dict get $o -seed] ne "" ? "${corner}_mm" : $corner}]
    set head "* itslope core deck ([dict get $s variant name]) $lib $temp degC $vdd V[expr {[dict get $o -seed] ne "" ? " seed [dict get $o -seed]" : ""}]\n"
    append head ".include [lib_file [dict get $o -dir] $lib]\n.temp $temp\n"
    if {[dict get $o -seed] ne ""} { append head ".option seed=[dict get $o -seed]\n" }
    append head $text\n
    append head [join $insts \n]\n[join $am \n]\n
    # Two stages in one ngspice run: (a) the supplies ramp 0 -> VDD in 2 us and the reference
    # starts through its start-up circuit (20 us; a plain .op may pick the bootstrap's other
    # state); every node voltage is then written as a .nodeset; (b) the same circuit at DC
    # supplies is solved from those nodesets (.op: Newton from the intended state, so the slow
    # bias nodes -- large matched gates charged by nA -- reach DC without a long transient).
    # Single slope: (b) continues with the ramp released at 100 ns and its waveform written.
    set tclk [dict get $v tclk]
    set probes {}
    # branch B (MP2, 2 units) carries I_br; branch A (MP1) is 3 units = 1.5 I_br in the redesigned reference
    lappend probes ibr "@m.xxref.xmp2.msky130_fd_pr__pfet_01v8\[id\]"
    for {set k 1} {$k <= $nio} {incr k} { lappend probes io$k "i(VAIO$k)" }
    set ctl_a "VSSA VSSA 0 0\nVVIN VIN 0 VINV\nVCLK CLK 0 0\n"
    if {$arch eq "single"} {
        set vin 0.8
        set sa "VDDA VDDA 0 PWL(0 0 2u $vdd)\nVAZ az 0 PWL(0 0 2u $vdd)\nVEN ramp_en 0 0\n"
        set sb "VDDA VDDA 0 $vdd\nVAZ az 0 $vdd\n"
        append sb [expr {[dict get $o -ramp] ? "VEN ramp_en 0 PWL(0 0 100n 0 102n $vdd)\n" : "VEN ramp_en 0 0\n"}]
        lappend probes vr0 "v(IO2)" iramp "@m.xxramp.xsrst.msky130_fd_pr__nfet_01v8\[id\]" \
            icmp "@m.xxcmp.xmn5.msky130_fd_pr__nfet_01v8\[id\]" \
            cint "@c.xxramp.xcint.c1\[capacitance\]"
        set tstop [expr {100e-9 + 1.4*(1 << [dict get $s variant bits])*$tclk}]
    } else {
        # integrator held in reset (OTA follower at V_x) with input, I_off and I_ref all on:
        # every gain-setting current flows at its real node voltage
        set vin [dict get $v vinmax]
        set sa "VDDA VDDA 0 PWL(0 0 2u $vdd)\n"
        foreach n {int_in int_ref int_rst az} { append sa "V$n $n 0 PWL(0 0 2u $vdd)\n" }
        set sb "VDDA VDDA 0 $vdd\n"
        foreach n {int_in int_ref int_rst az} { append sb "V$n $n 0 $vdd\n" }
        append ctl_a "VAIREF IREF_M IREF 0\nVAIOFF IOFF_B IOFF 0\n"
        # the OTA instance inside the integrator
        regexp {(?m)^(X\S+) .* itslope_ota\s*$} $text -> ota
        set ota [string tolower $ota]
        lappend probes vx "v(IO2)" iref "i(VAIREF)" ioff "i(VAIOFF)" \
            iin "i(VVIN)" vsum "v(xxint.sum)" \
            iota "@m.xxint.$ota.xmn9.msky130_fd_pr__nfet_01v8\[id\]" \
            icmp "@m.xxcmp.xmn5.msky130_fd_pr__nfet_01v8\[id\]"
    }
    set ctl_a [string map [list VINV $vin] $ctl_a]
    set opts ".option klu method=gear reltol=1e-4\n"
    # the .op from the start-up's nodesets runs without KLU: KLU cannot place a .nodeset on a
    # node its matrix lacks and aborts the op ("doAnalyses: out of memory"), seen once the
    # reference gained internal nodes; the op is small, the sparse default solver is enough
    set opsop ".option method=gear reltol=1e-4\n"
    if {[dict get $o -ns] ne ""} {
        # Monte Carlo run: stage (b) only, from the nominal run's nodesets (same circuit)
        set da "$head$ctl_a$sb$opsop.include [dict get $o -ns]\n.control\nop\n"
    } else {
        set da "$head$ctl_a$sa$opts.control\ntran 10n 20u 0 200n\nwrnodev $name.ns\nshell sed -i 's/^\\.ic/.nodeset/' $name.ns\nsource ${name}_b.sp\nop\n"
    }
    set meas {}
    foreach {n e} $probes {
        append da "let m_$n = $e\necho \"M $n \$&m_$n\"\n"
        lappend meas $n
    }
    if {$arch eq "single" && [dict get $o -ramp]} {
        # the ramp only where the reference is near its design current (a latched one is
        # reported by the figures above; its ramp is not worth the time)
        set ib [dict get $v ref_ibranch]
        append da "if (abs(m_ibr) > [format %.4g [expr {0.5*$ib}]]) & (abs(m_ibr) < [format %.4g [expr {1.5*$ib}]])\nsave v(RAMP)\ntran 5n [format %.4g $tstop] 0 40n\nwrdata $name.ramp v(RAMP)\nend\n"
    }
    append da ".endc\n.end\n"
    set db "$head$ctl_a$sb$opsop.include $name.ns\n.end\n"
    return [list $da $meas $db]
}

# core_run S DIR CONDS ?opts? -> list of result dicts (cond + measured names + ramp {t v ...})
# Runs every condition's deck in parallel; MC runs are conditions with a seed key. Results are
# cached per deck text in this Tcl session (the ramp and gain benches reuse the bias bench's runs).
proc ::itslope::bench::bias::core_run {s dir conds args} {
    variable cache
    # one directory of core decks per variant, shared by the bias, ramp and gain benches
    set dir0 $dir
    if {[file tail $dir] ne "core"} { set dir [file join [file dirname $dir] core] }
    file mkdir $dir
    set o [dict merge {-faults {}} $args]
    set jobs {}; set keys {}
    set res {}
    foreach c $conds {
        set seed [expr {[dict exists $c seed] ? [dict get $c seed] : ""}]
        set name [string map {. p - m} "[dict get $c corner]_[dict get $c temp]_[dict get $c vdd][expr {$seed ne "" ? "_s$seed" : ""}]"]
        if {[llength [dict get $o -faults]]} { append name _[join [dict get $o -faults] _] }
        set ns ""
        if {$seed ne ""} {
            # the nominal (tt/27/1.8, same faults) run's nodesets start every mismatch run
            set nom [dict create corner tt temp 27 vdd 1.8]
            set nn [string map {. p - m} "tt_27_1.8"]
            if {[llength [dict get $o -faults]]} { append nn _[join [dict get $o -faults] _] }
            if {![file exists [file join $dir $nn.ns]]} { core_run $s $dir0 [list $nom] -faults [dict get $o -faults] }
            set ns $nn.ns
        }
        lassign [core_deck $s $c -seed $seed -faults [dict get $o -faults] -name $name -ns $ns -dir $dir] deck meas deckb
        lappend keys [list $name $deck $c $meas]
        set fh [open [file join $dir ${name}_b.sp] w]; puts $fh $deckb; close $fh
        if {[dict exists $cache $deck]} continue
        # disk cache: the same deck already run in the shared core directory (another bench)
        set sp [file join $dir $name.sp]; set lg [file join $dir $name.log]
        if {[file exists $sp] && [file exists $lg] && [file mtime $lg] >= [file mtime $sp]} {
            set fh [open $sp]; set old [read $fh]; close $fh
            if {[string trimright $old] eq [string trimright $deck] && [regexp -line {^M ibr \S} [set _l [read [set _f [open $lg]]]][close $_f]]} {
                set fh [open $lg]; set txt [read $fh]; close $fh
                set r [dict create log $txt]
                set rf [file join $dir $name.ramp]
                if {[file exists $rf]} { dict set r ramp [_read_ramp $rf] }
                dict set cache $deck $r
                continue
            }
        }
        lappend jobs [list $name $deck]
    }
    if {[llength $jobs]} {
        set byname [dict create]
        foreach j $jobs { dict set byname [lindex $j 0] [lindex $j 1]; file delete -force [file join $dir [lindex $j 0].ramp] }
        set o2 [::itslope::bench::run_parallel $dir $jobs]
        dict for {n txt} $o2 {
            set deck [dict get $byname $n]
            set r [dict create log $txt]
            set rf [file join $dir $n.ramp]
            if {[file exists $rf]} { dict set r ramp [_read_ramp $rf] }
            dict set cache $deck $r
        }
    }
    foreach k $keys {
        lassign $k name deck c meas
        set r [dict get $cache $deck]
        set x $c
        dict set x name $name
        foreach m $meas {
            if {[regexp -line "^M $m (\\S+)" [dict get $r log] -> val] && [string is double -strict $val]} {
                dict set x $m [expr {$m in {vr0 vx vsum cint} ? $val : abs($val)}]
            } else {
                ::itslope::err BENCH 43 "core deck $name: no value for $m (see [file join $dir $name])"
            }
        }
        if {[dict exists $r ramp]} { dict set x ramp [dict get $r ramp] }
        lappend res $x
    }
    return $res
}

proc ::itslope::bench::bias::_read_ramp {rf} {
    set fh [open $rf]; set data [read $fh]; close $fh
    set tv {}
    foreach line [split $data \n] { if {[llength $line] >= 2} { lappend tv [lindex $line 0] [lindex $line 1] } }
    return $tv
}

# Monte Carlo conditions: N seeds at tt/27/1.8 from SEED.
proc ::itslope::bench::bias::mc_conds {s n seed} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [dict create corner tt temp 27 vdd 1.8 seed [expr {$seed + $k}]] }
    return $out
}

# ref_ok S R -> 1 if the reference sits in its intended state in run R: branch current within
# 30 % of design and its copy IO1 within 20 % of the branch (a latched bootstrap drives its
# current sources into triode, the copies then carry several times the branch current)
proc ::itslope::bench::bias::ref_ok {s r} {
    set ibr [dict get $s val ref_ibranch]
    expr {abs([dict get $r ibr]/$ibr - 1) < 0.3 && abs([dict get $r io1]/[dict get $r ibr] - 1) < 0.2}
}

# The copies and their design values: list of {name measured-key design unit what}
proc ::itslope::bench::bias::copies {s} {
    set v [dict get $s val]
    set ibr [dict get $v ref_ibranch]
    set out {}
    if {[dict get $s variant arch] eq "single"} {
        lappend out [list iramp iramp [dict get $v iout] A "ramp current I_ramp"]
        lappend out [list vr0 vr0 [dict get $v vr0_actual] V "V_r0 = I R_X"]
        lappend out [list icmp icmp [dict get $v cmp_istatic_actual] A "comparator tail"]
    } else {
        lappend out [list iref iref [dict get $v iref] A "de-integration current I_ref"]
        lappend out [list ioff ioff [dict get $v ioff_actual] A "offset current I_off"]
        lappend out [list vx vx [dict get $v vx_actual] V "V_x = I R_X"]
        lappend out [list iota iota [dict get $v ota_tail_actual] A "OTA tail"]
        lappend out [list icmp icmp [dict get $v cmp_istatic_actual] A "comparator tail"]
    }
    return $out
}

proc ::itslope::bench::bias::run {s dir conds opts} {
    set o [dict merge {-mc 0 -seed 1 -faults {}} $opts]
    set rs [core_run $s $dir $conds -faults [dict get $o -faults]]
    set mc {}
    if {[dict get $o -mc] > 0} {
        set mc [core_run $s $dir [mc_conds $s [dict get $o -mc] [dict get $o -seed]] -faults [dict get $o -faults]]
    }
    set recs {}
    set ibr [dict get $s val ref_ibranch]
    # the reference's state: copies are judged only where it is the intended one (the ref
    # bench owns that figure); the conditions where it is not are listed
    set bad [lmap r [concat $rs $mc] { if {[ref_ok $s $r]} continue; set _ "[dict get $r corner]/[dict get $r temp]/[dict get $r vdd][expr {[dict exists $r seed] ? "/seed[dict get $r seed]" : ""}]" }]
    lappend recs [::itslope::bench::record bias ref_not_intended [llength $bad] - {} -note "runs with the reference outside its intended state (I_br off by > 30 % or IO1/I_br off by > 20 %), excluded from the copy figures: [join $bad { }]"]
    foreach r $rs { lappend recs [::itslope::bench::record bias ibr_ratio [expr {[dict get $r ibr]/$ibr}] - [dict filter $r key corner temp vdd] -note "reference branch current / design"] }
    set rs_all $rs
    set rs [lmap r $rs { if {![ref_ok $s $r]} continue; set r }]
    set mc [lmap r $mc { if {![ref_ok $s $r]} continue; set r }]
    if {![llength $rs]} { return $recs }
    foreach cp [copies $s] {
        lassign $cp name key design unit what
        # each condition: ratio to design; worst over conditions as its own record
        set worst {}; set wv 0
        foreach r $rs {
            set ratio [expr {[dict get $r $key]/$design}]
            set c [dict filter $r key corner temp vdd]
            lappend recs [::itslope::bench::record bias ${name}_ratio $ratio - $c -note "$what / design [::itslope::units::fmt $design $unit 4]"]
            lappend recs [::itslope::bench::record bias ${name}_per_ibr [expr {([dict get $r $key]/[dict get $r ibr])/($design/$ibr)}] - $c -note "$what per measured I_br / design"]
            if {abs($ratio-1) >= abs($wv-1) || $worst eq {}} { set wv $ratio; set worst $c }
        }
        lappend recs [::itslope::bench::record bias ${name}_ratio_worst $wv - $worst -note "$what: worst over [llength $rs] conditions"]
        # copy error apart from the reference: ratio to the measured branch current
        if {$unit eq "A" || $name in {vr0 vx}} {
            set worst {}; set wv 1
            foreach r $rs {
                set ratio [expr {([dict get $r $key]/[dict get $r ibr])/($design/$ibr)}]
                if {abs($ratio-1) >= abs($wv-1) || $worst eq {}} { set wv $ratio; set worst [dict filter $r key corner temp vdd] }
            }
            lappend recs [::itslope::bench::record bias ${name}_per_ibr_worst $wv - $worst -note "$what per measured I_br (the copy's own error, reference excluded)"]
        }
        if {[llength $mc]} {
            set xs [lmap r $mc { expr {([dict get $r $key]/[dict get $r ibr])/($design/$ibr)} }]
            lassign [stats $xs] mu sd lo hi
            set c [dict create corner tt_mm temp 27 vdd 1.8]
            lappend recs [::itslope::bench::record bias ${name}_mc_per_ibr_sigma $sd - $c -note "$what per measured I_br, [llength $xs] runs (reference in its intended state)"]
            lappend recs [::itslope::bench::record bias ${name}_mc_per_ibr_worst [expr {abs($lo-1) > abs($hi-1) ? $lo : $hi}] - $c -note "$what per measured I_br, [llength $xs] runs"]
            set xs [lmap r $mc { expr {[dict get $r $key]/$design} }]
            lassign [stats $xs] mu sd lo hi
            set c [dict create corner tt_mm temp 27 vdd 1.8]
            lappend recs [::itslope::bench::record bias ${name}_mc_mean $mu - $c -note "$what, [llength $xs] runs seed [dict get $o -seed]"]
            lappend recs [::itslope::bench::record bias ${name}_mc_sigma $sd - $c -note "$what, [llength $xs] runs"]
            lappend recs [::itslope::bench::record bias ${name}_mc_worst [expr {abs($lo-1) > abs($hi-1) ? $lo : $hi}] - $c -note "$what, [llength $xs] runs"]
        }
    }
    # raw copies of the reference
    set nio [expr {[dict get $s variant arch] eq "dual" ? 4 : 3}]
    for {set k 1} {$k <= $nio} {incr k} {
        set wv 1; set worst {}
        foreach r $rs {
            set ratio [expr {abs([dict get $r io$k])/[dict get $r ibr]}]
            if {$worst eq {} || abs($ratio - [dict get $s val ref_copy_ratio]) > abs($wv - [dict get $s val ref_copy_ratio])} { set wv $ratio; set worst [dict filter $r key corner temp vdd] }
        }
        lappend recs [::itslope::bench::record bias io${k}_per_ibr_worst $wv - $worst -note "reference copy IO$k / I_br (design [dict get $s val ref_copy_ratio])"]
    }
    return $recs
}

proc ::itslope::bench::bias::stats {xs} {
    set n [llength $xs]
    set mu [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x-$mu)**2}] }
    set sd [expr {$n > 1 ? sqrt($ss/($n-1)) : 0.0}]
    list $mu $sd [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
