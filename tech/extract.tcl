# extract.tcl -- the SKY130 process-constant benches behind tech/sky130a_process.tsv.
# Owns: the ngspice decks (nfet/pfet op points, Pelgrom Monte Carlo, pnp_05v5,
# res_xhigh_po, cap_mim_m3_1), a parallel ngspice runner, and the reduction of the
# raw op values to table rows.  Sourcing only defines procs; the table is written
# when this file is run as a script:  tclsh tech/extract.tcl OUT.tsv BUILDDIR
# (that is what `make -C tech` does).  tests/tech.test sources it for its
# freshness check.

namespace eval ::itslope::techgen {
    variable pdk   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable lib   [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    variable spinit [file join $pdk sky130A libs.tech ngspice spinit]
    # transistor bench conditions
    variable fetW    4
    variable fetLs   {0.15 0.5 1 2 4}
    variable fetVds  0.9
    variable vdd     1.8
    variable vov     0.2
    variable vwi     -0.1
    variable fetCorners {tt ss ff sf fs}
    variable temps   {-40 27 125}
    # drain/source diffusion as xschem/magic draw a single finger: 0.29 um long
    variable diffL   0.29
    # Pelgrom Monte Carlo
    variable mcSeed  20261
    variable mcPairs 200
    variable mcW 2
    variable mcL 1
    # passives
    variable rcCorners {tt ll hh hl lh}
    variable resLs   {10 100}
    variable resWs   {0p35 0p69 1p41}
    variable resV    0.1
    variable capWs   {10 30}
    variable capF    1e6
    variable pnpI    1e-6
    variable pnpCorners {tt ll hh hl lh}
    variable pnpCheckCorners {ss ff}
}

# Tag for an L value usable in a SPICE name: 0.15 -> l0p15
proc ::itslope::techgen::ltag {L} { return l[string map {. p} $L] }

proc ::itslope::techgen::header {title corner} {
    variable lib
    return "* itslope tech bench: $title\n.lib \"$lib\" $corner\n.option klu\n"
}

# One deck per (device, corner, temperature): one W=4 transistor per L, each with
# its own gate source; the gate is iterated until |Vgs| - vth = vov at the op.
proc ::itslope::techgen::fet_deck {dev corner temp {Ls {}}} {
    variable fetW; variable fetLs; variable fetVds; variable vdd; variable vov; variable vwi; variable diffL
    if {$Ls eq {}} { set Ls $fetLs }
    set p [expr {$dev eq "pfet_01v8"}]
    set ad [format %.4g [expr {$diffL*$fetW}]]
    set pd [format %.4g [expr {2*($fetW+$diffL)}]]
    set d [header "$dev $corner $temp C" $corner]
    append d ".temp $temp\nVrail rail 0 $vdd\n"
    # |Vds| = 0.9 both ways: with the pfet source at the 1.8 V rail the drain sits at 0.9 V too
    append d "Vd d 0 [expr {$p ? $vdd-$fetVds : $fetVds}]\n"
    foreach L $Ls {
        set t [ltag $L]
        set g0 [expr {$p ? $vdd-0.9 : 0.8}]
        append d "Vg$t g$t 0 $g0\n"
        set sb [expr {$p ? "rail rail" : "0 0"}]
        append d "X$t d g$t $sb sky130_fd_pr__$dev W=$fetW L=$L nf=1 ad=$ad as=$ad pd=$pd ps=$pd\n"
    }
    append d ".control\nset numdgt=12\nop\n"
    set m {}
    foreach L $Ls { dict set m $L "@m.x[ltag $L].msky130_fd_pr__$dev" }
    # applied |Vgs| magnitude from the gate node
    foreach {phase target} [list sat $vov wi $vwi] {
        for {set it 0} {$it < 4} {incr it} {
            foreach L $Ls {
                set t [ltag $L]; set M [dict get $m $L]
                set va [expr {$p ? "($vdd-v(g$t))" : "v(g$t)"}]
                append d "let vn$t = abs($M\[vth\]) + $target + $va - abs($M\[vgs\])\n"
                if {$p} { append d "let vn$t = $vdd - vn$t\n" }
                append d "alter vg$t dc = \$&vn$t\n"
            }
            append d "op\n"
        }
        append d "echo PHASE $phase\n"
        foreach L $Ls {
            set M [dict get $m $L]
            set q [expr {$phase eq "sat" ? {vth vgs vds id gm gds vdsat cgg capbd} : {vth vgs id gm}}]
            append d "print [join [lmap k $q {string cat $M \[ $k \]}] { }]\n"
        }
    }
    append d ".endc\n.end\n"
    return $d
}

# Pelgrom: mcPairs pairs of W=2 L=1 nfets and pfets in tt_mm, fixed seed.  Each device
# instance draws its own AGAUSS; op vth gives dVth; beta from two gate voltages
# (sqrt(2 ID) slope) so that a vth offset does not count as a beta error.
proc ::itslope::techgen::mc_deck {} {
    variable mcSeed; variable mcPairs; variable mcW; variable mcL; variable vdd; variable fetVds
    set d [header "Pelgrom MC seed $mcSeed, $mcPairs pairs" tt_mm]
    append d ".option seed=$mcSeed\n.temp 27\nVrail rail 0 $vdd\nVd d 0 $fetVds\nVgn gn 0 0.8\nVgp gp 0 [expr {$vdd-1.0}]\n"
    set n [expr {2*$mcPairs}]
    for {set i 0} {$i < $n} {incr i} {
        append d "Xn$i d gn 0 0 sky130_fd_pr__nfet_01v8 W=$mcW L=$mcL nf=1\n"
        append d "Xp$i d gp rail rail sky130_fd_pr__pfet_01v8 W=$mcW L=$mcL nf=1\n"
    }
    append d ".control\nset numdgt=12\nop\nlet sn = 0\nlet sp = 0\n"
    for {set i 0} {$i < $n} {incr i} {
        append d "let sn = sn + abs(@m.xn$i.msky130_fd_pr__nfet_01v8\[vth\])\n"
        append d "let sp = sp + abs(@m.xp$i.msky130_fd_pr__pfet_01v8\[vth\])\n"
    }
    # vectors live in the current plot, so the gate targets are kept as variables
    foreach {ph ov} {a 0.15 b 0.35} {
        append d "let vn = sn/$n + $ov\nlet vp = $vdd - sp/$n - $ov\nset vn$ph = \$&vn\nset vp$ph = \$&vp\n"
    }
    foreach ph {a b} {
        append d "alter vgn dc = \$vn$ph\nalter vgp dc = \$vp$ph\nop\necho PHASE $ph\n"
        for {set i 0} {$i < $n} {incr i} {
            append d "print @m.xn$i.msky130_fd_pr__nfet_01v8\[vth\] @m.xn$i.msky130_fd_pr__nfet_01v8\[vgs\] @m.xn$i.msky130_fd_pr__nfet_01v8\[id\]\n"
            append d "print @m.xp$i.msky130_fd_pr__pfet_01v8\[vth\] @m.xp$i.msky130_fd_pr__pfet_01v8\[vgs\] @m.xp$i.msky130_fd_pr__pfet_01v8\[id\]\n"
        }
    }
    append d ".endc\n.end\n"
    return $d
}

# pnp_05v5_W3p40L3p40, diode-connected (base and collector at ground through 0 V
# sources), emitter fed 1 uA; m=8 device fed the same 1 uA total.  dc temp sweep.
proc ::itslope::techgen::pnp_deck {corner} {
    variable pnpI
    set d [header "pnp_05v5 $corner" $corner]
    append d "I1 0 e1 $pnpI\nVb1 b1 0 0\nVc1 c1 0 0\nX1 c1 b1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\n"
    append d "I8 0 e8 $pnpI\nX8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8\n"
    append d ".control\nset numdgt=12\ndc temp -40 125 1\nwrdata pnp_$corner.dat v(e1) v(e8) i(vb1) i(vc1)\necho PHASE done\n.endc\n.end\n"
    return $d
}

# res_xhigh_po_<w> at two lengths (0.1 V across, r1 and substrate at 0) and
# cap_mim_m3_1 squares (1 MHz AC current), one corner, 27 C.  At tt the resistor is
# also read at -40 and 125 C to show that ngspice ignores the card's tc1/tc2.
proc ::itslope::techgen::rc_deck {corner} {
    variable resLs; variable resWs; variable resV; variable capWs; variable capF
    set d [header "res/cap $corner" $corner]
    append d ".temp 27\nVr r 0 $resV\n"
    foreach w $resWs { foreach L $resLs {
        append d "Vr${w}_$L r r${w}_$L 0\nXr${w}_$L r${w}_$L 0 0 sky130_fd_pr__res_xhigh_po_$w L=$L mult=1\n"
    }}
    foreach W $capWs {
        append d "Vc$W c$W 0 dc 0 ac 1\nXc$W c$W 0 sky130_fd_pr__cap_mim_m3_1 W=$W L=$W\n"
    }
    set ir [join [lmap w $resWs { join [lmap L $resLs {string cat "i(vr${w}_$L)"}] { } }] { }]
    append d ".control\nset numdgt=12\nop\necho PHASE r\nprint $ir\n"
    append d "ac lin 1 $capF $capF\necho PHASE c\n"
    foreach W $capWs { append d "let c$W = imag(i(vc$W))/(2*pi*$capF)\nprint c$W\n" }
    if {$corner eq "tt"} {
        foreach T {-40 125} {
            set tg [string map {- m} $T]
            append d "option temp=$T\nop\necho PHASE r$tg\nprint $ir\n"
        }
    }
    append d ".endc\n.end\n"
    return $d
}

# Parse ngspice stdout: "PHASE x" lines start a section, "name = value" lines are
# stored as x:inst:param (for @m.inst.dev[param]) or x:name.
proc ::itslope::techgen::parse {text} {
    set r [dict create]; set ph ""
    foreach line [split $text \n] {
        if {[regexp {^PHASE (\S+)} $line -> ph]} continue
        if {[regexp {^(\S+) = (\S+)\s*$} $line -> name val] && [string is double -strict $val]} {
            set name [string tolower $name]
            if {[regexp {^@m\.([^.]+)\.[^\[]+\[(\w+)\]$} $name -> inst par]} { set name $inst:$par }
            dict set r $ph:$name $val
        }
    }
    return $r
}

proc ::itslope::techgen::val {res deck key} {
    if {![dict exists $res $deck] || ![dict exists [dict get $res $deck] $key]} {
        error "tech extract: deck $deck gave no value for $key (see its .log)"
    }
    return [dict get $res $deck $key]
}

# Run decks {name text ...} in DIR, up to JOBS ngspice processes at a time.
# Returns dict name -> parsed values.  Each deck's output is kept as name.log.
proc ::itslope::techgen::run {dir decks {jobs 0}} {
    variable spinit
    variable P
    file mkdir $dir
    file copy -force $spinit [file join $dir .spiceinit]
    if {$jobs <= 0} {
        if {[info exists ::env(ITSLOPE_JOBS)]} { set jobs $::env(ITSLOPE_JOBS) } \
        elseif {[catch {exec nproc} jobs]} { set jobs 2 }
    }
    if {$jobs > 1} { set ::env(OMP_NUM_THREADS) 1 }
    foreach {name text} $decks {
        set f [open [file join $dir $name.sp] w]; puts -nonewline $f $text; close $f
    }
    array unset P
    set P(queue) [dict keys $decks]; set P(running) 0; set P(res) [dict create]; set P(err) ""
    set P(dir) $dir; set P(jobs) $jobs
    launch
    if {$P(running) > 0} { vwait ::itslope::techgen::P(finished) }
    if {$P(err) ne ""} { error $P(err) }
    return $P(res)
}

proc ::itslope::techgen::launch {} {
    variable P
    while {$P(running) < $P(jobs) && [llength $P(queue)]} {
        set P(queue) [lassign $P(queue) name]
        set here [pwd]; cd $P(dir)
        set f [open [list | ngspice -b $name.sp 2>@1] r]
        cd $here
        fconfigure $f -blocking 0
        set P(out,$name) ""
        fileevent $f readable [list ::itslope::techgen::collect $f $name]
        incr P(running)
    }
    if {$P(running) == 0} { set P(finished) 1 }
}

proc ::itslope::techgen::collect {f name} {
    variable P
    append P(out,$name) [read $f]
    if {![eof $f]} return
    fconfigure $f -blocking 1
    if {[catch {close $f} msg]} { append P(out,$name) "\n(ngspice exit: $msg)\n" }
    set lf [open [file join $P(dir) $name.log] w]; puts -nonewline $lf $P(out,$name); close $lf
    dict set P(res) $name [parse $P(out,$name)]
    unset P(out,$name)
    incr P(running) -1
    launch
}

proc ::itslope::techgen::fmt {x} { return [format %.6g $x] }

# Reduce one fet deck to rows {device param corner temp L value unit note}.
proc ::itslope::techgen::fet_rows {res deck dev corner temp {Ls {}}} {
    variable fetW; variable fetLs; variable vov
    if {$Ls eq {}} { set Ls $fetLs }
    set rows {}
    foreach L $Ls {
        set t x[ltag $L]
        foreach k {vth vgs id gm gds vdsat cgg capbd} {
            set $k [expr {abs([val $res $deck sat:$t:$k])}]
        }
        set ov [expr {$vgs - $vth}]
        set kp [expr {2*$id/(($fetW/double($L))*$ov*$ov)}]
        set idw [expr {abs([val $res $deck wi:$t:id])}]
        set gmw [expr {abs([val $res $deck wi:$t:gm])}]
        lappend rows [list $dev vth $corner $temp $L [fmt $vth] V "op vth at |Vgs|=vth+0.2, |Vds|=0.9"]
        lappend rows [list $dev kp $corner $temp $L [fmt $kp] A/V^2 "2*ID/((W/L)*Vov^2), W=4, Vov=[format %.4f $ov]"]
        lappend rows [list $dev va $corner $temp $L [fmt [expr {$id/$gds}]] V "ID/gds at Vov=0.2"]
        lappend rows [list $dev gmid $corner $temp $L [fmt [expr {$gm/$id}]] S/A "Vov=0.2"]
        lappend rows [list $dev gmid_wi $corner $temp $L [fmt [expr {$gmw/$idw}]] S/A "|Vgs|=vth-0.1"]
        lappend rows [list $dev vdsat $corner $temp $L [fmt $vdsat] V "op vdsat at Vov=0.2"]
        lappend rows [list $dev cgg_area $corner $temp $L [fmt [expr {$cgg/($fetW*$L)}]] F/um^2 "op cgg (incl. overlaps)/(W*L)"]
        lappend rows [list $dev cdb_w $corner $temp $L [fmt [expr {$capbd/$fetW}]] F/um "op capbd (drain junction, AD=0.29W PD=2(W+0.29)) /W at |Vdb|=0.9"]
    }
    return $rows
}

proc ::itslope::techgen::stats {xs} {
    set n [llength $xs]; set s 0.0
    foreach x $xs { set s [expr {$s+$x}] }
    set m [expr {$s/$n}]; set q 0.0
    foreach x $xs { set q [expr {$q+($x-$m)**2}] }
    return [list $m [expr {sqrt($q/($n-1))}]]
}

proc ::itslope::techgen::mc_rows {res} {
    variable mcSeed; variable mcPairs; variable mcW; variable mcL
    set rows {}
    foreach {dev x} {nfet_01v8 xn pfet_01v8 xp} {
        set dv {}; set db {}
        for {set i 0} {$i < 2*$mcPairs} {incr i 2} {
            set j [expr {$i+1}]
            foreach k [list $i $j] {
                set vt($k) [expr {abs([val $res mc a:$x$k:vth])}]
                set ia [expr {abs([val $res mc a:$x$k:id])}]; set ib [expr {abs([val $res mc b:$x$k:id])}]
                set dg [expr {abs([val $res mc b:$x$k:vgs]) - abs([val $res mc a:$x$k:vgs])}]
                set be($k) [expr {((sqrt(2*$ib)-sqrt(2*$ia))/$dg)**2}]
            }
            lappend dv [expr {$vt($i)-$vt($j)}]
            lappend db [expr {2*($be($i)-$be($j))/($be($i)+$be($j))}]
        }
        set a [expr {sqrt($mcW*$mcL)}]
        lassign [stats $dv] -> sv; lassign [stats $db] -> sb
        set cond "tt_mm seed=$mcSeed, $mcPairs pairs W=$mcW L=$mcL, |Vds|=0.9"
        lappend rows [list $dev avt tt_mm 27 $mcL [fmt [expr {$sv*$a}]] V*um "sigma(dVth op)*sqrt(WL); $cond"]
        lappend rows [list $dev abeta tt_mm 27 $mcL [fmt [expr {$sb*$a}]] fraction*um "sigma(dbeta/beta)*sqrt(WL), beta from sqrt(2ID) slope at Vov 0.15..0.35; model has vth mismatch only; $cond"]
    }
    return $rows
}

proc ::itslope::techgen::read_dat {file} {
    set rows {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        # wrdata: scale value pairs per vector
        lappend rows [lmap {s v} $line {set v}]
        lset rows end [linsert [lindex $rows end] 0 [lindex $line 0]]
    }
    close $f
    return $rows
}

# pnp rows for one corner from its dc temp sweep (-40..125 step 1)
proc ::itslope::techgen::pnp_rows {dir corner {fit 0}} {
    variable pnpI
    set data [read_dat [file join $dir pnp_$corner.dat]]
    set rows {}
    foreach r $data {
        lassign $r T e1 e8 ib ic
        set T [expr {round($T)}]
        set by($T) [list $e1 $e8 $ib $ic]
    }
    foreach T {-40 27 125} {
        if {![info exists by($T)]} { error "tech extract: pnp $corner has no point at $T C" }
        lassign $by($T) e1 e8 ib ic
        lappend rows [list pnp_05v5 vbe $corner $T - [fmt $e1] V "W3p40L3p40 m=1, diode-connected, IE=1uA"]
        lappend rows [list pnp_05v5 dvbe8 $corner $T - [fmt [expr {$e1-$e8}]] V "VBE(m=1,1uA)-VBE(m=8,1uA total): density ratio 8"]
        lappend rows [list pnp_05v5 beta $corner $T - [fmt [expr {abs($ic/$ib)}]] 1 "IC/IB at IE=1uA, VCB=0"]
    }
    if {$fit} {
        set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        foreach r $data {
            lassign $r T e1
            incr n; set sx [expr {$sx+$T}]; set sy [expr {$sy+$e1}]
            set sxx [expr {$sxx+$T*$T}]; set sxy [expr {$sxy+$T*$e1}]
        }
        set k [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]
        lappend rows [list pnp_05v5 dvbe_dt $corner - - [fmt $k] V/K "least-squares slope of VBE(1uA,m=1), -40..125 C step 1"]
    }
    return $rows
}

proc ::itslope::techgen::rc_rows {res corner} {
    variable resLs; variable resWs; variable resV; variable capWs
    set rows {}
    lassign $resLs L1 L2
    foreach w $resWs {
        set r1 [expr {$resV/abs([val $res rc_$corner r:i(vr${w}_$L1)])}]
        set r2 [expr {$resV/abs([val $res rc_$corner r:i(vr${w}_$L2)])}]
        set k [expr {($r2-$r1)/($L2-$L1)}]
        set e [expr {$r1-$k*$L1}]
        set c "fit L=$L1,$L2 um at ${resV}V, substrate at 0, 27 C"
        lappend rows [list res_xhigh_po_$w r_per_um $corner 27 - [fmt $k] Ohm/um $c]
        lappend rows [list res_xhigh_po_$w r_end $corner 27 - [fmt $e] Ohm "R(L)-r_per_um*L: both heads minus the model's Leff=L-0.0592 shortening (may be negative); $c"]
    }
    lassign $capWs a b
    set ca [expr {abs([val $res rc_$corner c:c$a])}]; set cb [expr {abs([val $res rc_$corner c:c$b])}]
    # C = A*c_area + P*c_perim on two squares
    set A1 [expr {$a*$a}]; set P1 [expr {4*$a}]; set A2 [expr {$b*$b}]; set P2 [expr {4*$b}]
    set det [expr {$A1*$P2-$A2*$P1}]
    set car [expr {($ca*$P2-$cb*$P1)/$det}]
    set cpe [expr {($A1*$cb-$A2*$ca)/$det}]
    set c "fit on squares W=L=$a,$b um, 1 MHz AC, 27 C"
    lappend rows [list cap_mim_m3_1 c_area $corner 27 - [fmt $car] F/um^2 $c]
    lappend rows [list cap_mim_m3_1 c_perim $corner 27 - [fmt $cpe] F/um $c]
    return $rows
}

# tc1/tc2 of the res_xhigh_po body (and head) read from the kit's model card,
# evaluated with the nominal sheet-resistance parameter.  ngspice drops them.
proc ::itslope::techgen::tc_rows {} {
    variable pdk; variable resWs
    set dir [file join $pdk sky130A libs.tech combined continuous]
    set mf [file join $dir models_resistors.spice]
    set pf [file join $dir parameters_res_nom.spice]
    set f [open $pf]; set ptxt [read $f]; close $f
    if {![regexp -line {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{([-0-9.e+]+)\+corner_factor} $ptxt -> rs]} {
        error "tech extract: no sw_sky130_fd_pr__res_xhigh_po_rs in $pf"
    }
    set f [open $mf]; set lines [split [read $f] \n]; close $f
    set insub 0; set rows {}
    set n 0
    foreach line $lines {
        incr n
        if {[string match ".subckt*sky130_fd_pr__res_xhigh_po *" $line]} { set insub 1 }
        if {$insub && [string match ".ends*" $line]} break
        if {!$insub} continue
        if {[regexp {^\.model (resbody|reshead) r tc1 = \{?([^\s\}]+)\}? tc2 = \{?([^\s\}]+)\}? tnom = (\S+)} $line -> which t1 t2 tnom]} {
            set e1 [string map [list sw_sky130_fd_pr__res_xhigh_po_rs $rs] $t1]
            set v1 [expr $e1]; set v2 [expr $t2]
            set part [expr {$which eq "resbody" ? "" : "_head"}]
            set where "[file join sky130A libs.tech combined continuous models_resistors.spice]:$n"
            foreach w $resWs {
                set ev [expr {$e1 ne $t1 ? " with rs=$rs (parameters_res_nom)" : ""}]
                lappend rows [list res_xhigh_po_$w tc1$part - - - [fmt $v1] 1/K "$which tc1={$t1}$ev, tnom=$tnom; \$PDK_ROOT/$where; ignored by ngspice-45"]
                lappend rows [list res_xhigh_po_$w tc2$part - - - [fmt $v2] 1/K^2 "$which tc2, tnom=$tnom; \$PDK_ROOT/$where; ignored by ngspice-45"]
            }
        }
    }
    if {[llength $rows] == 0} { error "tech extract: no tc1/tc2 found in $mf" }
    return $rows
}

# All decks of the full table.
proc ::itslope::techgen::all_decks {} {
    variable fetCorners; variable temps; variable pnpCorners; variable pnpCheckCorners; variable rcCorners
    set decks {}
    # longest first: the Monte Carlo deck
    lappend decks mc [mc_deck]
    foreach dev {nfet_01v8 pfet_01v8} { foreach c $fetCorners { foreach T $temps {
        lappend decks ${dev}_${c}_[string map {- m} $T] [fet_deck $dev $c $T]
    }}}
    foreach c [concat $pnpCorners $pnpCheckCorners] { lappend decks pnp_$c [pnp_deck $c] }
    foreach c $rcCorners { lappend decks rc_$c [rc_deck $c] }
    return $decks
}

proc ::itslope::techgen::table {dir} {
    variable fetCorners; variable temps; variable pnpCorners; variable pnpCheckCorners; variable rcCorners
    set t0 [clock milliseconds]
    set res [run $dir [all_decks]]
    set rows {}
    foreach dev {nfet_01v8 pfet_01v8} { foreach c $fetCorners { foreach T $temps {
        lappend rows {*}[fet_rows $res ${dev}_${c}_[string map {- m} $T] $dev $c $T]
    }}}
    lappend rows {*}[mc_rows $res]
    foreach c $pnpCorners { lappend rows {*}[pnp_rows $dir $c [expr {$c eq "tt"}]] }
    foreach c $rcCorners { lappend rows {*}[rc_rows $res $c] }
    lappend rows {*}[tc_rows]
    # report (not tabled): do ss/ff move the pnp, does ngspice apply a tempco to the resistor
    set tt [pnp_rows $dir tt]
    foreach c $pnpCheckCorners {
        set mx [dict create vbe 0.0 dvbe8 0.0 beta 0.0]
        foreach a $tt b [pnp_rows $dir $c] {
            set p [lindex $a 1]; set va [lindex $a 5]; set vb [lindex $b 5]
            set d [expr {$p eq "beta" ? abs($vb/$va-1) : abs($vb-$va)}]
            dict set mx $p [expr {max([dict get $mx $p], $d)}]
        }
        puts [format "check: pnp_05v5 %s vs tt over -40/27/125 C: |dVBE| <= %.2f mV, |d dvbe8| <= %.3f mV, beta within %.1f %%" \
            $c [expr {1e3*[dict get $mx vbe]}] [expr {1e3*[dict get $mx dvbe8]}] [expr {100*[dict get $mx beta]}]]
    }
    foreach T {m40 125} {
        set a [val $res rc_tt r:i(vr0p35_100)]; set b [val $res rc_tt r$T:i(vr0p35_100)]
        puts "check: res_xhigh_po_0p35 L=100 R([string map {m -} $T] C)/R(27 C) - 1 = [format %.3g [expr {$a/$b-1}]] (ngspice)"
    }
    puts "tech extract: [llength $rows] rows in [expr {([clock milliseconds]-$t0)/1000.0}] s"
    return $rows
}

proc ::itslope::techgen::write {file rows} {
    set tmp $file.tmp
    set f [open $tmp w]
    puts $f [join {device param corner temp L value unit note} \t]
    foreach r $rows { puts $f [join $r \t] }
    close $f
    file rename -force $tmp $file
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv out dir
    if {$out eq "" || $dir eq ""} { puts stderr "usage: tclsh extract.tcl OUT.tsv BUILDDIR"; exit 2 }
    ::itslope::techgen::write $out [::itslope::techgen::table [file normalize $dir]]
}
