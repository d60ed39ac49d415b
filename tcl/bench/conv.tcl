# conv.tcl -- one conversion of the whole converter at transistor level: the xschem top netlist
# (`itslope schematic`) with the control block replaced by its Yosys-mapped sky130_fd_sc_hd
# transistor netlist, from a known-good state, run until `done`. Ideal sources (supplies, input,
# clock, rst_n, start) are bench-only.
# Owns ::itslope::bench::conv (the `conv` bench: conds / run) and the conversion machinery the
# other whole-converter benches (linearity, ripple, step, speed) share:
#   ::itslope::bench::conv::files    -- include files of the top (rtc applied, ctrl at transistor level)
#   ::itslope::bench::conv::ic_lines -- the reference's state held by .ic (from the ref cell alone)
#   ::itslope::bench::conv::deck     -- one conversion deck (options below)
#   ::itslope::bench::conv::parse    -- code, done time, measured slope, V_r0, prediction
#   ::itslope::bench::convert        -- one conversion -> dict
#
# Known-good start: the bootstrap reference has a second (high-current) DC solution that a stepped
# supply and ngspice's DC solver both find (TOOLCHAIN.md). So: the reference cell alone is started
# through its own start-up circuit by a supply ramp and let settle; its internal node voltages at
# the end are written as `.ic` lines for the instance in the top; the converter's DC solution is
# then computed with those nodes held, and released at t = 0. Nothing is typed: the state follows
# whatever the ref/bias cells are.
namespace eval ::itslope::bench::conv {
    variable timing_note "code N = falling clock edges, from the first one after the phase starts, at which the watched node was still short of its threshold"
}
::itslope::bench::register conv "one conversion of the whole converter at transistor level: prints code N, checks it against the code predicted from the measured ramp and V_r0"

# --- netlist ---------------------------------------------------------------------------------
# files S DIR TEMP ?FAULTS? -> list of include files:
#   cells (kit standard cells used), ctrl (Yosys-mapped control block), top (xschem netlist of
#   itslope_top and everything below it, with the empty control-block subckt removed and the
#   resistor TC applied for TEMP). FAULTS: list of planted faults (see fault_text).
proc ::itslope::bench::conv::files {s dir temp {faults {}}} {
    set v [dict get $s variant]
    set arch [dict get $v arch]; set bits [dict get $v bits]
    file mkdir $dir
    set extra [list -az [dict get $s val az_clocks]]
    if {$arch eq "dual" && [dict get $s val n1] < (1 << $bits)} { lappend extra -int [dict get $s val n1] }
    set syn [::itslope::digital::synth $arch $bits [file join $dir digital] {*}$extra]
    set ctrl [dict get $syn spice]
    if {"stuck_bit" in [join $faults]} {
        # a counter bit stuck at 0: the flop's output is tied low (its Q net driven by a conb LO)
        set ctrl [stuck_bit $ctrl $dir [lindex [lsearch -inline -index 0 $faults stuck_bit] 1]]
    }
    # the xschem netlists are written afresh once per process (cell or sizing edits since the
    # last `itslope schematic` are not seen by a variant-file date check)
    variable fresh
    set vname [dict get $v name]
    if {![info exists fresh($vname)]} {
        ::itslope::schematic::run $v [file join [pwd] build $vname xschem]
        set fresh($vname) 1
    }
    set f [::itslope::bench::netlist $s itslope_top]
    set fh [open $f]; set txt [read $fh]; close $fh
    # drop the control block's empty symbol subckt (the transistor netlist replaces it)
    set keep {}; set skip 0
    foreach l [split $txt \n] {
        if {[string match -nocase ".subckt itslope_ctrl_*" $l]} { set skip 1 }
        if {!$skip} { lappend keep $l }
        if {$skip && [string match -nocase ".ends*" $l]} { set skip 0 }
    }
    set txt [join $keep \n]
    set txt [::itslope::bench::rtc_netlist $txt $temp]
    foreach ft $faults { set txt [fault_text $txt $ft] }
    set top [file join $dir top_[string map {- m . p} $temp][expr {[llength $faults] ? "_f[join [lmap x $faults {lindex $x 0}] _]" : ""}].spice]
    set fh [open $top w]; puts $fh $txt; close $fh
    list [dict get $syn cells_spice] $ctrl $top
}

# Planted faults in the analog netlist text (proof tests):
#   mirror_vdd  -- the ramp mirror's input bias fed from VDDA instead of the reference: the bias
#                  cell's cascoded sink on RIN (MC2 over MB2) replaced by a current I_ramp VDDA/VDD
#                  (a transconductance from VDDA: 2.8 % per 50 mV), so I_ramp follows VDDA
#   cascode_bypass -- the ramp mirror's output cascode shorted (drain to source)
#   cmp_rise    -- the comparator's latch clocked by CLK itself (decides on the sampling edge)
proc ::itslope::bench::conv::fault_text {txt f} {
    switch -- [lindex $f 0] {
        mirror_vdd {
            # the sink's cascode on RIN (XMC2 RIN IO1 D2 ..) replaced by a current from RIN to VSSA
            # of I_ramp x V(VDDA)/VDD (the value comes with the fault: {mirror_vdd I_RAMP VDD})
            lassign $f - ir vn
            if {![regsub -line {^(XMC2 RIN .*)$} $txt "*fault: \\1\nGFAULT RIN VSSA VDDA VSSA [expr {$ir/$vn}]" txt]} {
                ::itslope::err BENCH 63 "planted fault mirror_vdd: no cascode XMC2 on RIN in the bias cell"
            }
        }
        cascode_bypass {
            regsub -line {^(XMP4 OUT (\S+) (\S+) .*)$} $txt "\\1\nRFAULT OUT \\3 1" txt
        }
        cmp_rise {
            foreach m {MC1 MC2 MC3 MC4} { regsub -line "^X$m CLKL .*\$" $txt "*fault: latch clocked on CLK" txt }
            regsub -line {^XMC4 .*$} $txt "*" txt
            regsub -line {^(XML9 TL) CLKL (.*)$} $txt "\\1 CLK \\2" txt
            regsub -all -line {^(XML[78] Q[MP]) CLKL (.*)$} $txt "\\1 CLK \\2" txt
        }
        stuck_bit {}
        default { ::itslope::err BENCH 60 "unknown planted fault '$f'" }
    }
    return $txt
}

# stuck_bit CTRL DIR BIT -> a copy of the control netlist with code bit BIT's output tied to VSSD
# through a strong device: the flop's Q drives a net no longer connected to the port.
proc ::itslope::bench::conv::stuck_bit {ctrl dir bit} {
    set fh [open $ctrl]; set txt [read $fh]; close $fh
    # rename the port net code_BIT inside the body to code_BIT_int, tie the port low
    set lines [split $txt \n]; set out {}
    foreach l $lines {
        if {[string match ".subckt*" $l] || [string match "+*" $l] && ![llength $out]} { lappend out $l; continue }
        if {[string match ".ends*" $l]} { lappend out "RSTUCK code_$bit VSSD 1" }
        if {![string match ".subckt*" $l]} { set l [regsub -all "\\mcode_$bit\\M" $l code_${bit}_int] }
        lappend out $l
    }
    # the .subckt line (and continuations) keep the port name
    set f [file join $dir ctrl_stuck$bit.spice]
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
    return $f
}

# --- known-good start -------------------------------------------------------------------------
# ic_lines S DIR CORNER TEMP VDD -> ".ic v(xtop.xxref.N)=V ..." for the reference's internal
# nodes, from a start-up transient of the reference cell alone (cached per condition in DIR).
proc ::itslope::bench::conv::ic_lines {s dir corner temp vdd} {
    set key ic_${corner}_[string map {- m . p} $temp]_[string map {. p} $vdd]
    set cache [file join $dir $key.ic]
    if {[file exists $cache]} { set fh [open $cache]; set t [read $fh]; close $fh; return $t }
    file mkdir $dir
    set cells [::itslope::schematic::cells $s]
    set rports [dict get $cells itslope_ref ports]
    set f [::itslope::bench::netlist $s itslope_ref]
    set fh [open $f]; set txt [read $fh]; close $fh
    set txt [::itslope::bench::rtc_netlist $txt $temp]
    # internal nodes: every node named in the ref cell's instances that is not a port
    set nodes {}
    foreach i [dict get $cells itslope_ref insts] {
        foreach n [lindex $i 3] { if {$n ni $rports && $n ni $nodes} { lappend nodes $n } }
    }
    set d {}
    lappend d "* reference alone: start-up by a supply ramp, state for the converter's .ic"
    lappend d [::itslope::bench::fast_lib_line $corner] $txt ".temp $temp" ".option klu"
    lappend d "VDDA VDDA 0 PWL(0 0 2u $vdd)" "VSSA VSSA 0 0"
    # outputs into diode-ish loads at a mid-rail voltage (their drains' level does not set the core)
    set k 0
    foreach p [lrange $rports 3 end] { lappend d "VL[incr k] $p 0 [format %.3f [expr {$vdd/2.0}]]" }
    lappend d "XREF [join $rports { }] itslope_ref"
    lappend d ".tran 20n 40u 0 100n uic" ".control" "run"
    foreach n $nodes { lappend d "let x_$n = v(xref.[string tolower $n])\[length(time)-1\]" "echo \"IC xxref.$n \$&x_$n\"" }
    # the reference's gate line, a port (PG at the top as well)
    lappend d "let x_pg = v(pg)\[length(time)-1\]" "echo \"IC PG \$&x_pg\""
    lappend d "let io1 = abs(i(vl1))\[length(time)-1\]" "echo \"IO1 \$&io1\""
    lappend d ".endc" ".end"
    set out [::itslope::bench::run_deck $dir $key [join $d \n]]
    set ic {}
    foreach {- n x} [regexp -all -inline -line {^IC (\S+) (\S+)$} $out] {
        lappend ic "v(xtop.[string tolower $n])=$x"
    }
    if {[llength $ic] <= [llength $nodes]} { ::itslope::err BENCH 61 "reference start-up transient gave no state (see [file join $dir $key.log])" }
    # the intended state: the output copy carries the sizing's branch current (not the bootstrap's
    # high-current state, many times larger)
    set ibr [dict get $s val ref_ibranch]
    if {![regexp -line {^IO1 (\S+)$} $out -> io1] || $io1 > 1.5*$ibr || $io1 < $ibr/1.5} {
        ::itslope::err BENCH 62 "reference alone did not start into its intended state at $corner/$temp/$vdd: output copy [expr {[info exists io1] ? $io1 : "?"}] A against I_branch $ibr A (see [file join $dir $key.log])"
    }
    set t ".ic [join $ic { }]"
    set fh [open $cache w]; puts $fh $t; close $fh
    return $t
}

# --- deck -------------------------------------------------------------------------------------
# clock PWL: falling edge first, every edge listed (TOOLCHAIN.md: PULSE breakpoints may be lost).
# Rising edge k at t = (k + 1/2) T (k = 0, 1, ...); edges 0.1 ns.
proc ::itslope::bench::conv::clock_pwl {tclk nclk vdd {tr 0.1e-9}} {
    set ck [list 0 $vdd [format %.4fn 0.1] $vdd [format %.4fn [expr {0.1+$tr*1e9}]] 0]
    for {set k 0} {$k < $nclk} {incr k} {
        set t [expr {($k + 0.5)*$tclk}]
        lappend ck [format %.4fn [expr {$t*1e9}]] 0 [format %.4fn [expr {($t+$tr)*1e9}]] $vdd \
                   [format %.4fn [expr {($t+$tclk/2)*1e9}]] $vdd [format %.4fn [expr {($t+$tclk/2+$tr)*1e9}]] 0
    }
    return "PWL([join $ck])"
}
proc ::itslope::bench::conv::tedge {s k} { expr {($k + 0.5)*[dict get $s val tclk]} }

# deck S DIR OPTS -> deck text. OPTS (dict): vin corner temp vdd reltol (1e-3) faults {}
#   supply {ideal | pkg}  pkg: each supply through the package model (pkg_lines)
#   ripple {vpp freq phase}  square ripple on VDDA and/or VDDD: ripple_on {a d}
#   step {dv t0 rail}  supply step of dv at t0 on rail a|d
#   stop done|end   tend (s, with stop end)   mode whole|ideal_ctrl|ctrl_only (bench-speed)
#   save list of extra node names   extra list of deck lines
proc ::itslope::bench::conv::deck {s dir opts} {
    set o [dict merge [dict create vin 0.8 corner tt temp 27 vdd 1.8 reltol 1e-3 faults {} supply ideal \
        ripple {} ripple_on {a d} step {} stop done tend 0 mode whole save {} extra {} ictrl {} dump {} dumpfile dump.txt] $opts]
    dict with o {}
    set v [dict get $s variant]
    set arch [dict get $v arch]; set bits [dict get $v bits]
    set tclk [dict get $s val tclk]
    set nclk [expr {[dict get $s val conv_clocks] + 8}]
    set tmax [expr {[tedge $s $nclk] + $tclk}]
    if {$stop eq "end" && $tend > 0} { set tmax $tend; set nclk [expr {int($tend/$tclk) + 2}] }
    set inc [files $s $dir $temp $faults]
    set d {}
    lappend d "* itslope [dict get $v name]: one conversion ($mode) at $corner/$temp degC/$vdd V, vin=$vin"
    lappend d [::itslope::bench::lib_line $corner]
    if {$mode ne "ideal_ctrl"} { lappend d ".include [lindex $inc 0]" ".include [lindex $inc 1]" }
    if {$mode ne "ctrl_only"} { lappend d ".include [lindex $inc 2]" }
    # the linear solver for the schematic top (Sparse 1.3: KLU fails on it, see bench::solver)
    lappend d ".temp $temp" ".option [::itslope::bench::solver schematic_top] reltol=$reltol"
    # supplies: source -> (ripple / step in series) -> package -> pins
    # The square is high over phases [0, 0.5) of its period and starts at phase ph: at t = 0 it
    # already sits at its first level, and the reference's .ic is taken at that VDDA, so the
    # conversion sees the square's edges and not a step from the .ic's supply at t = 0 (which
    # disturbed the reference for microseconds: +8 mV on V_r0 at the end of auto-zero).
    set rip {a {} d {}}
    set vic $vdd
    if {[llength $ripple]} {
        lassign $ripple vpp fr ph
        if {$ph eq ""} { set ph 0 }
        set per [expr {1.0/$fr}]
        set ph [expr {fmod($ph, 1.0)}]
        set hi [expr {$ph < 0.5}]
        set v0 [expr {$hi ? $vpp/2 : -$vpp/2}]
        set td [expr {($hi ? 0.5 - $ph : 1.0 - $ph)*$per}]
        foreach r $ripple_on {
            dict set rip $r "PULSE($v0 [expr {-$v0}] $td 2n 2n [expr {$per/2-2e-9}] $per)"
        }
        if {"a" in $ripple_on} { set vic [format %.4f [expr {$vdd + $v0}]] }
    }
    if {[llength $step]} {
        lassign $step dv t0 r
        dict set rip $r "PWL(0 0 $t0 0 [expr {$t0+2e-9}] $dv)"
    }
    foreach r {a d} R {A D} {
        set src [expr {[dict get $rip $r] eq "" ? 0 : [dict get $rip $r]}]
        lappend d "VDD$R VDD${R}0 0 $vdd" "VR$R VDD${R}S VDD${R}0 $src"
        if {$supply eq "pkg"} {
            lappend d {*}[pkg_lines $R]
        } else {
            lappend d "VP$R VDD$R VDD${R}S 0" "VSS$R VSS$R 0 0"
        }
    }
    set dp [::itslope::digital::ports $arch $bits]
    set codes [lmap p $dp { if {[string match code_* $p]} { set p } else continue }]
    # stimulus: reset low for the first rising edge, start seen at rising edge 2 (= E0)
    lappend d "VCLK CLK 0 [clock_pwl $tclk $nclk $vdd]"
    set e1 [tedge $s 1]
    lappend d "VRST rst_n 0 PWL(0 0 [expr {$e1-0.3*$tclk}] 0 [expr {$e1-0.3*$tclk+1e-9}] $vdd)"
    lappend d "VSTART start 0 PWL(0 0 [expr {$e1+0.3*$tclk}] 0 [expr {$e1+0.3*$tclk+1e-9}] $vdd [expr {$e1+1.3*$tclk}] $vdd [expr {$e1+1.3*$tclk+1e-9}] 0)"
    lappend d "VIN VIN 0 $vin"
    set top [dict get [::itslope::schematic::cells $s] itslope_top ports]
    set ctrl_ports [list {*}[lmap p $dp { expr {$p eq "clk" ? "CLK" : $p}}] VDDD VSSD]
    set sigs [expr {$arch eq "single" ? {az ramp_rst ramp_en} : {az int_in int_ref int_rst}}]
    switch -- $mode {
        whole { lappend d "XTOP [join $top { }] itslope_top" }
        ctrl_only {
            # the control block alone, its cmp input from a PWL recorded (or given) per clock
            set ctrlsub [ctrl_subckt [lindex $inc 1]]
            lappend d "XC [join [lmap p $ctrl_ports { expr {$p in [concat cmp $sigs] ? "xtop.$p" : $p}}] { }] $ctrlsub"
            lappend d "VCMPI xtop.cmp 0 [dict get $ictrl cmp]"
        }
        ideal_ctrl {
            # the analog top with the control block's outputs as ideal sources (PWL recorded from a
            # whole-converter or control-only run: ictrl dict signal -> PWL text)
            set txt [read_file [lindex $inc 2]]
            set ctrlsub [lindex [regexp -inline -line {^\+ (itslope_ctrl_\S+)} $txt] 1]
            lappend d ".subckt $ctrlsub [join $ctrl_ports { }]" ".ends"
            lappend d "XTOP [join $top { }] itslope_top"
            foreach p [concat $sigs done] {
                if {[dict exists $ictrl $p]} { lappend d "VI_$p [expr {$p eq "done" ? "done" : "xtop.$p"}] 0 [dict get $ictrl $p]" }
            }
        }
    }
    if {$mode ne "ctrl_only"} { lappend d [ic_lines $s $dir $corner $temp $vic] }
    foreach l $extra { lappend d $l }
    set wn [expr {$arch eq "single" ? "xtop.ramp" : "xtop.vout"}]
    set sv [list v(done) {*}[lmap c $codes { set _ v($c) }]]
    if {$mode ne "ctrl_only"} { lappend sv v($wn) v(xtop.io2) v(xtop.cmp) }
    foreach p $sigs { lappend sv v(xtop.$p) }
    foreach n [concat $save $dump] { lappend sv v($n) }
    if {$mode eq "ctrl_only"} { set sv [lmap x $sv { string map {xtop. xtop.} $x }] }
    lappend d ".save [join [lsort -unique $sv] { }]"
    lappend d ".tran 1n $tmax 0 10n" ".control"
    if {$stop eq "done"} { lappend d "stop when v(done)>[expr {$vdd/2}]" }
    lappend d "run"
    if {[llength $dump]} { lappend d "wrdata $dumpfile [join [lmap n $dump { set _ v($n) }] { }]" }
    lappend d "let npts = length(time)" "echo \"NPTS \$&npts\"" "rusage totiter"
    set ii [expr {$mode eq "ideal_ctrl" ? "" : ""}]
    lappend d "let tlast = time\[length(time)-1\]" "echo \"TLAST \$&tlast\""
    set cl {}
    foreach c $codes { lappend d "let $c = v($c)\[length(time)-1\]"; lappend cl "$c=\$&$c" }
    lappend d "echo \"CODEBITS [join $cl { }]\""
    set lastsig [expr {$arch eq "single" ? "ramp_en" : "int_ref"}]
    if {$mode ne "ctrl_only"} {
        # measurements for the prediction: end of AZ, V_r0 / watched node there, phase start
        set h [expr {$vdd/2}]
        lappend d "meas tran taz when v(xtop.az)=$h fall=1" \
                  "meas tran tph when v(xtop.$lastsig)=$h rise=1" \
                  "let taz1 = taz - 1n" "meas tran vr0 find v(xtop.io2) at=taz1" \
                  "meas tran w0 find v($wn) at=taz1" \
                  "let tph2 = tph + [expr {0.6*$tclk}]" \
                  "meas tran wp find v($wn) at=tph2"
        if {$arch eq "single"} {
            set thr "$vin - vr0"
            lappend d "let thr = $thr" "let wd = v($wn)" \
                      "meas tran tcross when wd=thr cross=1" \
                      "let t1 = tph + [expr {20.5*$tclk}]" "let t2 = tph + [expr {60.5*$tclk}]" \
                      "meas tran r1 find v($wn) at=t1" "meas tran r2 find v($wn) at=t2" \
                      "let slope = (r2 - r1)/40"
        } else {
            # dual: the comparator compares VOUT - V_x with its value at the end of AZ
            lappend d "let wd = v($wn) - v(xtop.io2)" "meas tran thr0 find wd at=taz1" "let thr = thr0" \
                      "meas tran tcross when wd=thr cross=last" \
                      "let t1 = tph + [expr {20.5*$tclk}]" "let t2 = tph + [expr {60.5*$tclk}]" \
                      "meas tran r1 find v($wn) at=t1" "meas tran r2 find v($wn) at=t2" \
                      "let slope = (r2 - r1)/40"
        }
        # the comparator output's last fall (its decision edge), for the timing margin to the sampling edges
        lappend d "meas tran tcmp when v(xtop.cmp)=$h fall=last"
        lappend d "echo \"MEAS taz=\$&taz tph=\$&tph vr0=\$&vr0 w0=\$&w0 wp=\$&wp thr=\$&thr tcross=\$&tcross slope=\$&slope tcmp=\$&tcmp\""
    }
    lappend d ".endc" ".end"
    return [join $d \n]
}

proc ::itslope::bench::conv::read_file {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::itslope::bench::conv::ctrl_subckt {f} { lindex [regexp -inline -line {^\.subckt (\S+)} [read_file $f]] 1 }

# ctrl_pwl S CODE VDD -> dict signal -> PWL text: the control block's outputs (and the cmp input
# that gives CODE) as the RTL's timing says (itslope_ctrl_*.v), for the bench-speed runs.
# E0 = rising edge 2 (start is seen there); outputs move tcq after a rising edge.
proc ::itslope::bench::conv::ctrl_pwl {s code vdd} {
    set arch [dict get $s variant arch]
    set az [dict get $s val az_clocks]
    set tclk [dict get $s val tclk]
    set tcq 0.35e-9; set tr 0.15e-9
    set e0 2
    set pulse {{a b} {
        upvar tedge_ te; upvar vdd vdd; upvar tcq tcq; upvar tr tr
        set ta [expr {[{*}$te $a] + $tcq}]
        set l [list 0 0 $ta 0 [expr {$ta+$tr}] $vdd]
        if {$b ne ""} { set tb [expr {[{*}$te $b] + $tcq}]; lappend l $tb $vdd [expr {$tb+$tr}] 0 }
        return "PWL([join $l])"
    }}
    set tedge_ [list ::itslope::bench::conv::tedge $s]
    set r [dict create]
    dict set r az [apply $pulse $e0 [expr {$e0+$az}]]
    if {$arch eq "single"} {
        set ph [expr {$e0+$az}]
        dict set r ramp_rst [apply $pulse $e0 [expr {$e0+$az}]]
        dict set r ramp_en [apply $pulse $ph [expr {$ph+$code+1}]]
    } else {
        set n1 [dict get $s val n1]
        set ph [expr {$e0+$az+$n1}]
        dict set r int_rst [apply $pulse $e0 [expr {$e0+$az}]]
        dict set r int_in [apply $pulse [expr {$e0+$az}] $ph]
        dict set r int_ref [apply $pulse $ph [expr {$ph+$code+1}]]
    }
    dict set r done [apply $pulse [expr {$ph+$code+1}] ""]
    # cmp high, falling at the falling clock edge after rising edge ph+code
    set tf [expr {[tedge $s [expr {$ph+$code}]] + $tclk/2}]
    dict set r cmp "PWL(0 $vdd $tf $vdd [expr {$tf+$tr}] 0)"
    dict set r tend [expr {[tedge $s [expr {$ph+$code+2}]]}]
    return $r
}

# Bench package and rail model, per supply (R = A or D): bond wire + package lead 0.2 Ohm into an
# on-chip rail with its decoupling (analog 20 pF, digital 50 pF: the cell rows' own decoupling, no
# added decap cell) and 1 Ohm of rail to the block; the ground returns the same way. The counter's
# charge per edge through these resistances and the decap makes the bounce the ripple bench must see
# on top of the source ripple. The lead's inductance (about 1 nH) is left out: with the decap it
# resonates at 0.7-1.1 GHz and its impedance at the 10 MHz clock (63 mOhm) and the 1 MHz ripple
# (6 mOhm) is under a tenth of the lead and rail resistance, so it moves no decision (taken 50 ns
# after the counter's edges); simulated, the 1 nH tank held ngspice at 0.16 ns steps through every
# clock (a 0.45 V housekeep8 conversion took over 30 min against about 1 min without it).
proc ::itslope::bench::conv::pkg_lines {R} {
    set c [expr {$R eq "A" ? "20p" : "50p"}]
    list "RP$R VDD${R}S VDD${R}Q 0.2" "CD$R VDD${R}Q VSS${R}Q $c" "RR$R VDD${R}Q VDD$R 1" \
         "RG$R 0 VSS${R}Q 0.2" "RRG$R VSS${R}Q VSS$R 1"
}

# parse S OUT VIN -> dict {code N tdone T npts P iters I taz tph vr0 thr tcross slope pred P}
proc ::itslope::bench::conv::parse {s out {vin 0.8}} {
    set r [dict create]
    if {![regexp {CODEBITS ([^\n]*)} $out -> cb]} { return {} }
    set vdd_half 0.9
    set code 0
    foreach {- b x} [regexp -all -inline {code_(\d+)=(\S+)} $cb] { if {$x > $vdd_half} { incr code [expr {1 << $b}] } }
    dict set r code $code
    regexp {TLAST (\S+)} $out -> tl; dict set r tdone $tl
    if {[regexp {NPTS (\S+)} $out -> n]} { dict set r npts [expr {int($n)}] }
    if {[regexp {Total iterations[^=]*=\s*(\d+)} $out -> it]} { dict set r iters $it }
    if {[regexp {MEAS ([^\n]*)} $out -> m]} {
        foreach {- k x} [regexp -all -inline {(\w+)=(\S+)} $m] { dict set r $k $x }
        # predicted code: decisions at the falling edges E+(k-1/2)T, k >= 1, of the phase that
        # starts at rising edge E (= tph - clk-to-Q); the code counts those before the crossing.
        set tclk [dict get $s val tclk]
        if {[dict exists $r tcross] && [string is double -strict [dict get $r tcross]] && [string is double -strict [dict get $r tph]]} {
            set e [expr {round([dict get $r tph]/$tclk - 0.5)}]
            set te [expr {($e + 0.5)*$tclk}]
            set pred [expr {int(floor(([dict get $r tcross] - $te - 0.5*$tclk)/$tclk)) + 1}]
            dict set r pred [expr {max(0, $pred)}]
            # timing margin of the comparator output against the control block's sampling (rising) edges
            if {[dict exists $r tcmp] && [string is double -strict [dict get $r tcmp]]} {
                set tc [dict get $r tcmp]
                set k [expr {int(floor($tc/$tclk - 0.5))}]
                dict set r cmp_margin [expr {min($tc - ($k + 0.5)*$tclk, ($k + 1.5)*$tclk - $tc)}]
            }
            # measured slope of the watched node over the conversion, per clock
            set tph2 [expr {[dict get $r tph] + 0.6*$tclk}]
            if {[dict get $r tcross] > $tph2 + $tclk} {
                dict set r slope [expr {([dict get $r thr] - [dict get $r wp])/(([dict get $r tcross] - $tph2)/$tclk)}]
            }
        }
    }
    return $r
}

# convert S DIR VIN ?OPTS? -> parse dict + secs; runs one deck (name from OPTS name, default conv)
proc ::itslope::bench::convert {s dir vin {opts {}}} {
    set name [expr {[dict exists $opts name] ? [dict get $opts name] : "conv"}]
    dict set opts vin $vin
    set deck [::itslope::bench::conv::deck $s $dir $opts]
    set t0 [clock milliseconds]
    set out [run_deck $dir $name $deck]
    set r [::itslope::bench::conv::parse $s $out $vin]
    if {![dict size $r]} { ::itslope::err BENCH 4 "conversion bench gave no result (see [file join $dir $name.log])" }
    dict set r secs [expr {([clock milliseconds]-$t0)/1000.0}]
    return $r
}

# --- the conv bench ---------------------------------------------------------------------------
proc ::itslope::bench::conv::conds {s mode} {
    set v [dict get $s val]
    if {$mode eq "short"} { return [::itslope::bench::grid tt 27 [dict get $v vdd]] }
    list [dict create corner tt temp 27 vdd [dict get $v vdd]] \
         [dict create corner ss temp [expr {int([dict get $v tmax])}] vdd [dict get $v vddmin]] \
         [dict create corner ff temp [expr {int([dict get $v tmin])}] vdd [dict get $v vddmax]]
}

# run: -vin V converts V (prints code N); without -vin three inputs (low, mid, high of the range)
# plus a tight-tolerance run of the middle one. Records: code, predicted code, |code - pred|.
proc ::itslope::bench::conv::run {s dir conds opts} {
    set v [dict get $s val]
    if {[dict exists $opts -vin]} { set vins [list [dict get $opts -vin]] } else {
        set lo [dict get $v vinmin]; set hi [dict get $v vinmax]
        set vins [list [expr {$lo + 0.1*($hi-$lo)}] [expr {$lo + 0.5*($hi-$lo)}] [expr {$lo + 0.9*($hi-$lo)}]]
    }
    set jobs {}; set meta {}
    foreach c $conds {
        dict with c {}
        set cd [file join $dir $corner/$temp/$vdd]
        ic_lines $s $cd $corner $temp $vdd
        foreach vin $vins {
            set nm conv_[string map {. p} $vin]
            lappend jobs [list $corner/$temp/$vdd/$nm [deck $s $cd [dict create vin $vin corner $corner temp $temp vdd $vdd]]]
            lappend meta [list $c $vin 1e-3 $corner/$temp/$vdd/$nm]
        }
        if {![dict exists $opts -vin]} {
            set vin [lindex $vins 1]
            set nm tight_[string map {. p} $vin]
            lappend jobs [list $corner/$temp/$vdd/$nm [deck $s $cd [dict create vin $vin corner $corner temp $temp vdd $vdd reltol 1e-4]]]
            lappend meta [list $c $vin 1e-4 $corner/$temp/$vdd/$nm]
        }
    }
    set res [::itslope::bench::run_parallel $dir $jobs]
    set recs {}
    set codes [dict create]
    foreach m $meta {
        lassign $m c vin rt nm
        set r [parse $s [dict get $res $nm] $vin]
        if {![dict size $r]} { ::itslope::err BENCH 4 "conversion gave no result (see [file join $dir $nm.log])" }
        set code [dict get $r code]
        puts "code $code   (vin $vin V, [dict get $c corner]/[dict get $c temp]/[dict get $c vdd], reltol $rt, predicted [expr {[dict exists $r pred] ? [dict get $r pred] : "?"}], slope [expr {[dict exists $r slope] ? [format %.4g [dict get $r slope]] : "?"}] V/clk, V_r0 [expr {[dict exists $r vr0] ? [format %.4g [dict get $r vr0]] : "?"}] V)"
        set tag "vin=$vin reltol=$rt"
        lappend recs [::itslope::bench::record conv code $code "" $c -note $tag]
        if {[dict exists $r pred]} {
            lappend recs [::itslope::bench::record conv code_pred [dict get $r pred] "" $c -note $tag]
            lappend recs [::itslope::bench::record conv code_err [expr {abs($code - [dict get $r pred])}] LSB $c -note "$tag; |code - predicted from measured ramp and V_r0|"]
        }
        if {[dict exists $r slope]} { lappend recs [::itslope::bench::record conv slope [dict get $r slope] V/clk $c -note $tag] }
        dict set codes $c $vin $rt $code
    }
    # tight-tolerance agreement
    if {![dict exists $opts -vin]} {
        foreach c $conds {
            set vin [lindex $vins 1]
            set a [dict get $codes $c $vin 1e-3]; set b [dict get $codes $c $vin 1e-4]
            lappend recs [::itslope::bench::record conv code_tol [expr {abs($a-$b)}] LSB $c -note "vin=$vin |code(reltol 1e-3) - code(1e-4)|"]
        }
    }
    return $recs
}
