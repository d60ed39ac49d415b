# bench.tcl -- digital room: transistor-level ngspice test of the control block.
# Owns: ::itslope::digital::bench_counter (and its deck writer / result reader),
#       ::itslope::digital::plan, ::itslope::digital::model_lines.
# Nothing runs at source time.
#
# The bench drives the mapped sky130_fd_sc_hd netlist with ideal sources
# (bench only): a 10 MHz falling-edge-first clock written as a PWL of every
# edge (see write_deck for why not PULSE), rst_n, start
# and cmp as PWL.  One transient per corner holds a sequence of back-to-back
# conversions; each conversion's cmp falls half a clock after the edge that
# gives the chosen code (or never: saturation).  .meas reads every phase
# edge and every code bit at known times.  Corners run as separate ngspice
# processes in parallel, one thread each.

namespace eval ::itslope::digital {
    variable corners {
        tt {lib tt temp 27  vdd 1.8}
        ss {lib ss temp 125 vdd 1.62}
        ff {lib ff temp -40 vdd 1.98}
    }
    variable tclk 100e-9      ;# 10 MHz
    variable azclks 4         ;# AZ_CLKS of the RTL
}

# model_lines CORNER MODE -> deck lines loading the device models.
#   full: the whole combined library section.
#   fast: only the files the sky130_fd_sc_hd cells need (nfet_01v8,
#         pfet_01v8_hvt, special_nfet_01v8, special_pfet_01v8_hvt), from the
#         combined library's own files, referenced where they lie.  Both set
#         .option scale=1u through continuous/models_global.spice, which the
#         cell netlists (w=420000u) rely on.
proc ::itslope::digital::model_lines {corner mode} {
    set c [file join [pdk_root] sky130A libs.tech combined]
    set pr [file join [pdk_root] sky130A libs.ref sky130_fd_pr spice]
    if {$mode eq "full"} {
        return [list ".lib $c/sky130.lib.spice $corner"]
    }
    set l {}
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend l ".param $p"
    }
    lappend l ".include $c/continuous/parameters_fet_$corner.spice" \
        ".include $c/continuous/parameters_res_nom.spice" \
        ".include $c/continuous/parameters_cap_nom.spice" \
        ".include $c/continuous/models_global.spice" \
        ".include $c/continuous/models_fet.spice" \
        ".include $pr/sky130_fd_pr__special_nfet_01v8__$corner.pm3.spice" \
        ".include $pr/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice" \
        ".include $pr/sky130_fd_pr__special_pfet_01v8_hvt__$corner.pm3.spice" \
        ".include $pr/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice"
    return $l
}

# plan ARCH BITS CODES -> list of conversions, each a dict with the clock
# indices (rising edge k at t = 50.05 ns + k*Tclk) of every documented event:
#   e0 (start seen), eaz (AZ ends, ramp/integrate begins), eref (dual: int_in
#   ends, int_ref begins), edone (result latched), ecmp (edge after which cmp
#   falls; -1 = never), code (expected).  CODES items: integer or "sat".
proc ::itslope::digital::plan {arch bits codes} {
    variable azclks
    set max [expr {(1 << $bits) - 1}]
    set k 2          ;# reset released before edge 1; first start at edge 2
    set out {}
    foreach c $codes {
        set e0 $k
        set eaz [expr {$e0 + $azclks}]
        set base [expr {$arch eq "dual" ? $eaz + (1 << $bits) : $eaz}]
        if {$c eq "sat"} {
            set n $max; set ecmp -1
        } else {
            if {![string is integer -strict $c] || $c < 0 || $c >= $max} {
                ::itslope::err DIGITAL 20 "bench code $c outside 0..[expr {$max-1}] (use sat for full scale)"
            }
            set n $c; set ecmp [expr {$base + $n}]
        }
        set edone [expr {$c eq "sat" ? $base + $max + 1 : $base + $n + 1}]
        lappend out [dict create e0 $e0 eaz $eaz eref $base edone $edone ecmp $ecmp code $n]
        set k [expr {$edone + 2}]
    }
    return $out
}

proc ::itslope::digital::tedge {k} { variable tclk; return [expr {50.05e-9 + $k*$tclk}] }

proc ::itslope::digital::fmt {t} { return [format %.3fn [expr {$t*1e9}]] }

# write_deck -- one corner's deck; returns list of {measname kind expected}
proc ::itslope::digital::write_deck {path corner syn arch bits plan models} {
    variable corners; variable tclk
    set cp [dict get $corners $corner]
    set vdd [dict get $cp vdd]
    set q 40e-9    ;# offsets of stimulus changes from a rising edge
    set d {}
    lappend d "* itslope digital: transistor-level counter bench, $arch $bits bits, corner $corner"
    foreach l [model_lines [dict get $cp lib] $models] { lappend d $l }
    lappend d ".include [dict get $syn cells_spice]" ".include [dict get $syn spice]"
    lappend d ".temp [dict get $cp temp]" ".option klu method=gear"
    lappend d "VDD VDDD 0 $vdd" "VSS VSSD 0 0"
    # Clock: falling edge first, 100 ps edges, rising edges at 50.05 ns + k*Tclk,
    # written as a PWL listing every edge.  Measured here: the PULSE form
    # PULSE(vdd 0 0 100p 100p 49.9n 100n) with tmax 10n lost the breakpoint of
    # one falling edge at ff/-40 C (dual 6 bits, t = 2.3 us): ngspice stepped
    # 0.29 ns across it and a dfrtp lost its state (code 16 -> 1).  A
    # non-repeating PWL keeps every edge as a breakpoint at the same step count.
    set tend [expr {[tedge [dict get [lindex $plan end] edone]] + 2*$tclk}]
    set ck [list 0 $vdd]
    for {set k 0} {$k*$tclk < $tend} {incr k} {
        set t [expr {$k*$tclk}]
        if {$k > 0} { lappend ck [fmt $t] $vdd }
        lappend ck [fmt [expr {$t+0.1e-9}]] 0 [fmt [expr {$t+50e-9}]] 0 [fmt [expr {$t+50.1e-9}]] $vdd
    }
    lappend d "Vclk clk 0 PWL([join $ck])"
    lappend d "Vrst rst_n 0 PWL(0 0 120n 0 121n $vdd)"
    set sp {0 0}; set cpw {0 0}
    foreach c $plan {
        set t0 [tedge [dict get $c e0]]
        lappend sp [fmt [expr {$t0-$q}]] 0 [fmt [expr {$t0-$q+1e-9}]] $vdd \
                   [fmt [expr {$t0+$q}]] $vdd [fmt [expr {$t0+$q+1e-9}]] 0
        # cmp high from just after E0 until half a clock after its edge
        set tc [expr {[dict get $c ecmp] >= 0 ? [tedge [dict get $c ecmp]] + $q : [tedge [dict get $c edone]] + $q}]
        lappend cpw [fmt [expr {$t0+$q}]] 0 [fmt [expr {$t0+$q+1e-9}]] $vdd \
                    [fmt $tc] $vdd [fmt [expr {$tc+1e-9}]] 0
    }
    lappend d "Vstart start 0 PWL([join $sp])" "Vcmp cmp 0 PWL([join $cpw])"
    set ports [dict get $syn ports]
    set outs [lrange $ports 4 end]
    lappend d "Xdut [join $ports] VDDD VSSD [dict get $syn subckt]"
    foreach o $outs { lappend d "Cl_$o $o 0 5f" }
    lappend d ".save [join [lmap o [concat clk cmp $outs] {string cat v( $o )}]]"
    lappend d ".tran 1n [fmt $tend] 0 10n"
    # measurements
    set th [expr {$vdd/2.0}]
    set m {}
    set phases [expr {$arch eq "single" ?
        {az {e0 eaz} ramp_rst {e0 eaz} ramp_en {eaz edone}} :
        {az {e0 eaz} int_rst {e0 eaz} int_in {eaz eref} int_ref {eref edone}}}]
    set j 0
    foreach c $plan {
        incr j
        foreach {sig ev} $phases {
            lassign $ev er ef
            lappend d ".meas tran ${sig}_r$j when v($sig)=$th rise=$j"
            lappend d ".meas tran ${sig}_f$j when v($sig)=$th fall=$j"
            lappend m [list ${sig}_r$j edge [tedge [dict get $c $er]] $sig rise $j]
            lappend m [list ${sig}_f$j edge [tedge [dict get $c $ef]] $sig fall $j]
        }
        lappend d ".meas tran done_r$j when v(done)=$th rise=$j"
        lappend m [list done_r$j edge [tedge [dict get $c edone]] done rise $j]
        if {$j > 1} {
            lappend d ".meas tran done_f$j when v(done)=$th fall=[expr {$j-1}]"
            lappend m [list done_f$j edge [tedge [dict get $c e0]] done fall [expr {$j-1}]]
        }
        if {$arch eq "dual"} {
            lappend m [list int_len$j len [expr {(1 << $bits) * $tclk}] int_in_f$j int_in_r$j]
        }
        # code and done read one clock after done: mid-low of the clock
        set tr [fmt [expr {[tedge [expr {[dict get $c edone]+1}]] + $q}]]
        for {set i 0} {$i < $bits} {incr i} {
            lappend d ".meas tran c${j}_$i find v(code_$i) at=$tr"
        }
        lappend d ".meas tran dn$j find v(done) at=$tr"
        lappend m [list code$j code [dict get $c code] c${j}_ $bits] [list dn$j level 1 dn$j]
    }
    lappend d ".end"
    set fh [open $path w]; puts $fh [join $d \n]; close $fh
    return [list $m $th]
}

proc ::itslope::digital::read_meas {log} {
    set r {}
    if {![file readable $log]} { return $r }
    set fh [open $log]; set txt [read $fh]; close $fh
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $txt] {
        dict set r [string tolower $k] $v
    }
    if {[regexp {Total elapsed time \(seconds\) = ([0-9.]+)} $txt -> e]} { dict set r __elapsed $e }
    return $r
}

# bench_counter ARCH BITS OUTDIR ?options?
#   -corners {tt ss ff}   corners (tt/27 C/1.8 V, ss/125 C/1.62 V, ff/-40 C/1.98 V)
#   -codes {21 sat}       conversions in one transient; integer = code the cmp
#                         PWL is timed for, sat = cmp never falls
#   -cornercodes {CORNER CODES ...}  per-corner override of -codes
#   -swap {CELL P1 P2}    plant a fault: swap two pins of CELL in the mapper
#   -offby N              plant a fault in the check: expect code+N
#   -reuse 1              keep an existing finished log if the deck is unchanged
#   -models fast|full     model loading (see model_lines); default fast
#   -syn DICT             reuse a result of synth instead of synthesising
#   Writes OUTDIR/<arch><bits>_<corner>.cir, runs the corners in parallel and
#   returns {syn DICT corners {CORNER {codes {...} expected {...} checks
#   {{name measured expected tol pass} ...} fails N seconds S}} wall S}.
#   Edge checks: |t_meas - t_documented_edge| <= Tclk/2; integrate length
#   (dual) within Tclk/2 of 2^BITS clocks; code exact; done=1 when read.
proc ::itslope::digital::bench_counter {arch bits outdir args} {
    variable corners; variable tclk
    set opt [dict create -corners {tt ss ff} -codes {21 sat} -cornercodes {} -offby 0 -reuse 0 -swap {} -models fast -syn {}]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { ::itslope::err DIGITAL 21 "bench_counter: unknown option $k (allowed [dict keys $opt])" }
        dict set opt $k $v
    }
    if {[auto_execok ngspice] eq {}} { ::itslope::err DIGITAL 22 "ngspice not found on PATH" }
    foreach c [dict get $opt -corners] {
        if {![dict exists $corners $c]} { ::itslope::err DIGITAL 23 "corner $c not one of [dict keys $corners]" }
    }
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set syn [dict get $opt -syn]
    if {$syn eq {}} {
        set sw [dict get $opt -swap]
        set syn [synth $arch $bits $outdir {*}[expr {$sw ne {} ? [list -swap $sw] : {}}]]
    }
    # .spiceinit beside the decks: the kit's spinit plus one thread per process
    set fh [open [file join [pdk_root] sky130A libs.tech ngspice spinit]]; set si [read $fh]; close $fh
    set fh [open [file join $outdir .spiceinit] w]; puts $fh $si; puts $fh "set num_threads=1"; close $fh
    set pipes {}; set meta {}
    set here [pwd]
    set t0 [clock milliseconds]
    cd $outdir
    try {
        foreach c [dict get $opt -corners] {
            set deck $arch${bits}_$c.cir
            set codes [dict get $opt -codes]
            if {[dict exists [dict get $opt -cornercodes] $c]} { set codes [dict get $opt -cornercodes $c] }
            set plan [plan $arch $bits $codes]
            set old {}
            if {[file exists $deck]} { set fh [open $deck]; set old [read $fh]; close $fh }
            dict set meta $c [write_deck $deck $c $syn $arch $bits $plan [dict get $opt -models]]
            set fh [open $deck]; set new [read $fh]; close $fh
            if {[dict get $opt -reuse] && $old eq $new && [dict exists [read_meas $arch${bits}_$c.log] __elapsed]} {
                dict set pipes $c [list {} [clock milliseconds]]
                continue
            }
            file delete $arch${bits}_$c.log
            dict set pipes $c [list [open "|ngspice -b -o $arch${bits}_$c.log $deck 2>@1" r] [clock milliseconds]]
        }
    } finally { cd $here }
    set res {}
    foreach c [dict keys $pipes] {
        lassign [dict get $pipes $c] fh ts
        if {$fh ne {}} { read $fh; catch {close $fh} }
        set secs [expr {([clock milliseconds]-$ts)/1000.0}]
        set log [file join $outdir $arch${bits}_$c.log]
        set meas [read_meas $log]
        if {[dict exists $meas __elapsed]} { set secs [dict get $meas __elapsed] }
        lassign [dict get $meta $c] mlist th
        set checks {}; set codes {}; set exp {}; set fails 0
        foreach mm $mlist {
            set name [lindex $mm 0]
            switch -- [lindex $mm 1] {
                edge {
                    set e [lindex $mm 2]
                    set v [expr {[dict exists $meas $name] ? [dict get $meas $name] : "missing"}]
                    set ok [expr {$v ne "missing" && abs($v-$e) <= $tclk/2}]
                    lappend checks [list $name $v $e [expr {$tclk/2}] $ok]
                }
                len {
                    lassign $mm - - e f r
                    set v missing
                    if {[dict exists $meas $f] && [dict exists $meas $r]} {
                        set v [expr {[dict get $meas $f]-[dict get $meas $r]}]
                    }
                    set ok [expr {$v ne "missing" && abs($v-$e) <= $tclk/2}]
                    lappend checks [list $name $v $e [expr {$tclk/2}] $ok]
                }
                code {
                    lassign $mm - - e pre nb
                    incr e [dict get $opt -offby]
                    set v 0
                    for {set i 0} {$i < $nb} {incr i} {
                        if {![dict exists $meas $pre$i]} { set v missing; break }
                        if {[dict get $meas $pre$i] > $th} { incr v [expr {1 << $i}] }
                    }
                    lappend codes $v; lappend exp $e
                    set ok [expr {$v eq $e}]
                    lappend checks [list $name $v $e 0 $ok]
                }
                level {
                    set v [expr {[dict exists $meas $name] ? ([dict get $meas $name] > $th ? 1 : 0) : "missing"}]
                    set ok [expr {$v eq [lindex $mm 2]}]
                    lappend checks [list $name $v [lindex $mm 2] 0 $ok]
                }
            }
            if {!$ok} { incr fails }
        }
        dict set res $c [dict create codes $codes expected $exp checks $checks fails $fails seconds $secs]
    }
    return [dict create syn $syn corners $res wall [expr {([clock milliseconds]-$t0)/1000.0}]]
}
