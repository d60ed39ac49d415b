# mirror_ro.test -- eq. 5.26 against a small-signal ngspice check of one cascode mirror.
source [file join [file dirname [info script]] common.tcl]
proc ro_run {args} {
    set d [scratch mirror_ro]
    file copy -force $::env(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit [file join $d .spiceinit]
    set fh [open [file join $::repo tests cases sizing cascode_ro.sp]]; set deck [read $fh]; close $fh
    foreach {k v} $args { regsub "\\.param $k=\\S+" $deck ".param $k=$v" deck }
    set deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n[string range $deck [string first \n $deck] end]"
    set deck "* eq 5.26 check\n$deck"
    set fh [open [file join $d ro.sp] w]; puts $fh $deck; close $fh
    set old [pwd]; cd $d
    catch {exec ngspice -b ro.sp 2>@1} out
    cd $old
    if {![regexp {RESULT rds2=(\S+) rds3=(\S+) gm3=(\S+) gmb3=(\S+)} $out -> r2 r3 g3 gb3] ||
        ![regexp {RESULT ro=(\S+)} $out -> ro]} { error "no result: $out" }
    list $ro $r2 $r3 $g3 $gb3
}
test mirror-1.1 {eq. 5.26 (with g_mb3) matches the simulated cascode r_o within 10 %} -constraints {ngspice pdk} -body {
    lassign [ro_run] ro r2 r3 g3 gb3
    set eq [::itslope::eq::ro_cascode $r2 [expr {$g3+$gb3}] $r3]
    set err [expr {abs($eq/$ro - 1)}]
    list [expr {$err < 0.10}] [expr {$ro > 20*$r2}]
} -result {1 1}
test mirror-1.2 {planted fault: the simple mirror's eq. 5.24 misses the same r_o by far} -constraints {ngspice pdk} -body {
    lassign [ro_run] ro r2
    expr {abs([::itslope::eq::ro_simple $r2]/$ro - 1) < 0.10}
} -result 0
cleanupTests
