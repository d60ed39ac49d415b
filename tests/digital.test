# digital.test -- the control block: RTL check (iverilog), Yosys synthesis onto
# sky130_fd_sc_hd, the gate-level -> SPICE mapper, and the transistor-level
# ngspice counter bench at 10 MHz, tt/27 C/1.8 V, ss/125 C/1.62 V,
# ff/-40 C/1.98 V, with planted faults that must fail.
source [file join [file dirname [info script]] common.tcl]

testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]
set dir [scratch digital]
set cases [file join $::repo tests cases digital]

# check_spice SPICE -> list of problems: lpflow/probe cells, pin-count
# mismatches against the kit's .subckt lines, supplies not on VDDD/VSSD.
proc check_spice {sp} {
    set lib [::itslope::digital::cell_pins]
    set fh [open $sp]; set txt [read $fh]; close $fh
    set bad {}
    foreach line [split $txt \n] {
        if {![string match X* $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set cell [lindex $w end]
        if {[string match *lpflow* $cell] || [string match *probe* $cell]} { lappend bad "forbidden $cell" }
        if {![dict exists $lib $cell]} { lappend bad "unknown $cell"; continue }
        set pins [dict get $lib $cell]
        set nodes [lrange $w 1 end-1]
        if {[llength $nodes] != [llength $pins]} { lappend bad "[lindex $w 0]: [llength $nodes] nodes, $cell has [llength $pins]" ; continue }
        foreach p $pins n $nodes {
            if {$p in {VPWR VPB} && $n ne "VDDD"} { lappend bad "[lindex $w 0].$p on $n" }
            if {$p in {VGND VNB} && $n ne "VSSD"} { lappend bad "[lindex $w 0].$p on $n" }
        }
    }
    return $bad
}

# --- RTL (iverilog) ---------------------------------------------------------
proc rtl_errors {arch bits {az 4}} {
    set exe [file join $::dir tb_$arch${bits}_$az]
    set defs [expr {$arch eq "dual" ? "-DDUAL" : ""}]
    exec iverilog -g2012 {*}$defs -Ptb.BITS=$bits -Ptb.DUT_AZ=$az -o $exe \
        [file join $::cases tb_ctrl.v] [file join $::repo rtl itslope_ctrl_$arch.v]
    set out [exec vvp -n $exe]
    if {![regexp {ERRORS (\d+)} $out -> n]} { return "no result" }
    return $n
}
test digital-0.1 {RTL: both archs, 6/10/12 bits, every phase edge and code as documented} iverilog {
    set r {}
    foreach a {single dual} { foreach b {6 10 12} { lappend r $a$b [rtl_errors $a $b] } }
    set r
} {single6 0 single10 0 single12 0 dual6 0 dual10 0 dual12 0}
test digital-0.2 {RTL planted fault: AZ phase of 5 clocks instead of 4 is caught} iverilog {
    expr {[rtl_errors single 6 5] > 0 && [rtl_errors dual 6 5] > 0}
} 1

# --- synthesis and mapping --------------------------------------------------
set syn {}
foreach {id a b} {1.1 single 6 1.2 dual 6 1.3 single 10 1.4 dual 10} {
    test digital-$id "synth $a $b bits: cells, ports, no lpflow/probe, pin counts match the kit subckts" {yosys pdk} {
        set r [::itslope::digital::synth $a $b [file join $dir syn]]
        dict set ::syn $a$b $r
        list [expr {[dict get $r cells] >= 3*$b}] \
            [expr {[dict get $r ports] eq [::itslope::digital::ports $a $b]}] \
            [expr {[dict get $r subckt] eq "itslope_ctrl_$a$b"}] \
            [dict get [dict get $r celltypes] sky130_fd_sc_hd__dfrtp_1] \
            [check_spice [dict get $r spice]]
    } [list 1 1 1 [expr {$b + ($a eq "single" ? 4 : 5)}] {}]
}
test digital-1.5 {mapper: a cell with no subckt in the kit is a clear one-line error} pdk {
    set v [file join $dir bogus.v]
    set fh [open $v w]
    puts $fh "module bogus(a, y);\n input a;\n output y;\n sky130_fd_sc_hd__nosuch_1 u1 (.A(a), .Y(y));\nendmodule"
    close $fh
    set rc [catch {::itslope::digital::map_spice $v [file join $dir bogus.spice] bogus} msg]
    list $rc [string match "itslope DIGITAL-3: cell sky130_fd_sc_hd__nosuch_1 (instance u1) has no .subckt in */sky130_fd_sc_hd.spice" $msg] \
        [llength [split $msg \n]]
} {1 1 1}
test digital-1.6 {synth: yosys missing is a clear one-line error} {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs
    set rc [catch {::itslope::digital::synth single 6 [file join $dir nosyn]} msg]
    set ::env(PATH) $path
    array unset ::auto_execs
    list $rc $msg
} {1 {itslope DIGITAL-13: yosys not found on PATH; it is needed to synthesise the control block}}
test digital-1.7 {check_spice itself catches a planted pin-count error} {yosys pdk} {
    set sp [dict get $::syn single6 spice]
    set fh [open $sp]; set txt [read $fh]; close $fh
    regsub {(\nX\S+ )(\S+ )} $txt {\1} txt   ;# drop one node of the first instance
    set bad [file join $dir badpins.spice]
    set fh [open $bad w]; puts -nonewline $fh $txt; close $fh
    llength [check_spice $bad]
} 1

# --- transistor level at 10 MHz, three corners in parallel ------------------
proc summary {r} {
    set s {}
    dict for {c v} [dict get $r corners] {
        lappend s $c [dict get $v codes] [dict get $v fails]
        puts "    $c: codes [dict get $v codes] (expected [dict get $v expected]), [dict get $v fails] failed checks, [format %.1f [dict get $v seconds]] s"
        foreach ch [dict get $v checks] { if {![lindex $ch end]} { puts "      FAIL $ch" } }
    }
    puts "    wall [format %.1f [dict get $r wall]] s"
    return $s
}
test digital-2.1 {single-slope 6 bits at transistor level: code 21 and saturation 63, every phase edge within Tclk/2, tt ss ff} {ngspice yosys pdk} {
    summary [::itslope::digital::bench_counter single 6 [file join $dir tl_single6] \
        -syn [dict get $::syn single6] -codes {21 sat}]
} {tt {21 63} 0 ss {21 63} 0 ff {21 63} 0}
test digital-2.2 {dual-slope 6 bits at transistor level: integrate exactly 64 clocks, code 21 at three corners, saturation 63 at tt} {ngspice yosys pdk} {
    summary [::itslope::digital::bench_counter dual 6 [file join $dir tl_dual6] \
        -syn [dict get $::syn dual6] -codes {21} -cornercodes {tt {21 sat}}]
} {tt {21 63} 0 ss 21 0 ff 21 0}
test digital-2.3 {planted fault: mapper with CLK and D of dfrtp_1 swapped must fail the bench} {ngspice yosys pdk} {
    set r [::itslope::digital::bench_counter single 6 [file join $dir tl_swap] \
        -swap {sky130_fd_sc_hd__dfrtp_1 CLK D} -corners tt -codes {21}]
    summary $r
    expr {[dict get $r corners tt fails] > 0}
} 1
test digital-2.4 {planted fault: an expected code off by one fails the code check} {ngspice yosys pdk} {
    # the cmp PWL is timed for 21 but the check expects 22 (reuses the tt run of 2.1)
    set r [::itslope::digital::bench_counter single 6 [file join $dir tl_single6] \
        -syn [dict get $::syn single6] -corners tt -codes {21 sat} -offby 1 -reuse 1]
    summary $r
    expr {[dict get $r corners tt fails] > 0}
} 1

cleanupTests
