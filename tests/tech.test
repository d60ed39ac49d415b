# tech.test -- the committed SKY130 process table (tech/sky130a_process.tsv) and its
# reader tcl/tech.tcl: physical sanity bounds, reader errors and interpolation, and
# one freshness check that re-simulates two table points with ngspice.
source [file join [file dirname [info script]] common.tcl]

interp alias {} tget {} ::itslope::tech::get
namespace eval ::tech_test {
    proc within {x lo hi} { expr {$x >= $lo && $x <= $hi} }
    proc rel {a b} { expr {abs($a/$b - 1.0)} }
}

test tech-1.1 {table loads and has the expected size} -body {
    set f [::itslope::tech::load]
    set n 0
    set fh [open $f]; foreach l [split [read $fh] \n] { if {$l ne ""} { incr n } }; close $fh
    list [expr {$n > 1200}] [file tail [::itslope::tech::source]]
} -result {1 sky130a_process.tsv}

test tech-1.2 {corners present per device} -body {
    list [::itslope::tech::corners nfet_01v8] [::itslope::tech::corners pnp_05v5] [::itslope::tech::corners cap_mim_m3_1]
} -result {{ff fs sf ss tt tt_mm} {hh hl lh ll tt} {hh hl lh ll tt}}

test tech-2.1 {MOS vth, kp, vdsat, gm/ID, caps at tt 27 C, L=1 within physical ranges} -body {
    set bad {}
    foreach {dev vlo vhi klo khi} {nfet_01v8 0.3 0.8 100e-6 500e-6 pfet_01v8 0.5 1.2 30e-6 200e-6} {
        set vth [tget $dev vth -L 1]
        set kp  [tget $dev kp -L 1]
        if {![::tech_test::within $vth $vlo $vhi]} { lappend bad "$dev vth $vth not in $vlo..$vhi" }
        if {![::tech_test::within $kp $klo $khi]}  { lappend bad "$dev kp $kp not in $klo..$khi" }
        foreach {p lo hi} {vdsat 0.1 0.3  gmid 5 15  gmid_wi 14 32  cgg_area 3e-15 8e-15  cdb_w 1e-16 1e-15} {
            set v [tget $dev $p -L 1]
            if {![::tech_test::within $v $lo $hi]} { lappend bad "$dev $p $v not in $lo..$hi" }
        }
        if {[tget $dev gmid_wi -L 1] <= 1.5*[tget $dev gmid -L 1]} { lappend bad "$dev gm/ID weak not > 1.5x strong" }
    }
    set bad
} -result {}

test tech-2.2 {Early voltage rises with L at every corner and temperature} -body {
    set bad {}
    foreach dev {nfet_01v8 pfet_01v8} { foreach c {tt ss ff sf fs} { foreach T {-40 27 125} {
        set prev 0
        foreach L {0.15 0.5 1 2 4} {
            set va [tget $dev va -corner $c -temp $T -L $L]
            if {$va <= $prev} { lappend bad "$dev $c $T L=$L va $va <= $prev" }
            set prev $va
        }
    }}}
    set bad
} -result {}

test tech-2.3 {nfet vth ordering ss > tt > ff, falls with temperature} -body {
    set s [tget nfet_01v8 vth -corner ss -L 1]; set t [tget nfet_01v8 vth -L 1]; set f [tget nfet_01v8 vth -corner ff -L 1]
    set h [tget nfet_01v8 vth -temp 125 -L 1]; set c [tget nfet_01v8 vth -temp -40 -L 1]
    list [expr {$s > $t + 0.01}] [expr {$t > $f + 0.01}] [expr {$c > $t && $t > $h}]
} -result {1 1 1}

test tech-2.4 {Pelgrom coefficients in a physical range (2..15 mV um)} -body {
    set bad {}
    foreach dev {nfet_01v8 pfet_01v8} {
        set a [tget $dev avt]; set b [tget $dev abeta]
        if {![::tech_test::within $a 2e-3 15e-3]} { lappend bad "$dev avt $a" }
        if {![::tech_test::within $b 0 0.05]} { lappend bad "$dev abeta $b" }
    }
    set bad
} -result {}

test tech-2.5 {pnp: dvbe8 = 54.4 mV at 27 C, proportional to absolute T, VBE and slope} -body {
    set bad {}
    set d27 [tget pnp_05v5 dvbe8]
    if {[::tech_test::rel $d27 0.0544] > 0.01} { lappend bad "dvbe8 27C $d27 not 54.4 mV +-1%" }
    foreach c {tt ll hh hl lh} { foreach T {-40 125} {
        set d [tget pnp_05v5 dvbe8 -corner $c -temp $T]
        set want [expr {[tget pnp_05v5 dvbe8 -corner $c]*($T+273.15)/300.15}]
        if {[::tech_test::rel $d $want] > 0.03} { lappend bad "$c $T dvbe8 $d vs PTAT $want" }
    }}
    set vbe [tget pnp_05v5 vbe]
    if {![::tech_test::within $vbe 0.65 0.71]} { lappend bad "vbe $vbe" }
    set k [tget pnp_05v5 dvbe_dt]
    if {![::tech_test::within $k -2.1e-3 -1.7e-3]} { lappend bad "dvbe_dt $k" }
    set b [tget pnp_05v5 beta]
    if {![::tech_test::within $b 3 60]} { lappend bad "beta $b" }
    set bad
} -result {}

test tech-2.6 {res_xhigh_po: 7.3 kOhm/um at tt, +-15 % at hh/ll, card tempco} -body {
    set bad {}
    set r [tget res_xhigh_po_0p35 r_per_um]
    if {[::tech_test::rel $r 7300] > 0.03} { lappend bad "r_per_um $r" }
    foreach {c f} {ll 0.85 hh 1.15} {
        set x [expr {[tget res_xhigh_po_0p35 r_per_um -corner $c]/$r}]
        if {abs($x-$f) > 0.03} { lappend bad "$c ratio $x not $f" }
    }
    if {!([tget res_xhigh_po_0p69 r_per_um] < 0.5*$r && [tget res_xhigh_po_1p41 r_per_um] < 0.5*[tget res_xhigh_po_0p69 r_per_um])} {
        lappend bad "r_per_um does not fall with width"
    }
    set t1 [tget res_xhigh_po_0p35 tc1]; set t2 [tget res_xhigh_po_0p35 tc2]
    if {![::tech_test::within $t1 -3e-3 -1e-3]} { lappend bad "tc1 $t1" }
    if {![::tech_test::within $t2 0 1e-5]} { lappend bad "tc2 $t2" }
    set bad
} -result {}

test tech-2.7 {cap_mim_m3_1: about 2 fF/um^2, ll < tt < hh} -body {
    set c [tget cap_mim_m3_1 c_area]
    list [expr {[::tech_test::rel $c 2.0e-15] < 0.03}] \
        [expr {[tget cap_mim_m3_1 c_area -corner ll] < $c && $c < [tget cap_mim_m3_1 c_area -corner hh]}] \
        [::tech_test::within [tget cap_mim_m3_1 c_perim] 0 1e-15]
} -result {1 1 1}

test tech-3.1 {a missing key is a numbered one-line error naming the request} -body {
    list [catch {tget nfet_01v8 vth -corner xx -temp 27 -L 1} m] $m $::errorCode
} -result {1 {itslope TECH-3: no row for nfet_01v8 vth corner xx temp 27 in process table} {ITSLOPE TECH 3}}

test tech-3.2 {an L-dependent param without -L, and a bad option, are errors} -body {
    list [catch {tget nfet_01v8 kp} m1] [lindex $::errorCode 2] [catch {tget nfet_01v8 kp -W 3} m2] [lindex $::errorCode 2]
} -result {1 5 1 4}

test tech-3.3 {L interpolation linear in 1/L between neighbours, clamped outside} -body {
    set a [tget nfet_01v8 va -L 0.5]; set b [tget nfet_01v8 va -L 1]
    set want [expr {$a + (1/0.7 - 1/0.5)/(1/1.0 - 1/0.5)*($b-$a)}]
    list [expr {abs([tget nfet_01v8 va -L 0.7] - $want) < 1e-9*$want}] \
        [expr {[tget nfet_01v8 va -L 10] == [tget nfet_01v8 va -L 4]}] \
        [expr {[tget nfet_01v8 va -L 0.1] == [tget nfet_01v8 va -L 0.15]}]
} -result {1 1 1}

# Freshness: the same bench code re-run for nfet L=1 tt 27 C kp and pnp dvbe8 at
# tt 27 C must agree with the committed table within 0.5 %.  A stale or hand-edited
# table fails here.
test tech-4.1 {table is fresh: nfet kp (L=1 tt 27) and pnp dvbe8 re-simulated within 0.5 %} -constraints {ngspice pdk} -body {
    source [file join $::repo tech extract.tcl]
    set d [scratch tech]
    set res [::itslope::techgen::run $d [list fet [::itslope::techgen::fet_deck nfet_01v8 tt 27 {1}] pnp_tt [::itslope::techgen::pnp_deck tt]] 2]
    set kp {}
    foreach r [::itslope::techgen::fet_rows $res fet nfet_01v8 tt 27 {1}] {
        if {[lindex $r 1] eq "kp"} { set kp [lindex $r 5] }
    }
    set dv {}
    foreach r [::itslope::techgen::pnp_rows $d tt] {
        if {[lindex $r 1] eq "dvbe8" && [lindex $r 3] == 27} { set dv [lindex $r 5] }
    }
    set bad {}
    set tk [tget nfet_01v8 kp -L 1]; set td [tget pnp_05v5 dvbe8]
    if {[::tech_test::rel $kp $tk] > 0.005} { lappend bad "kp sim $kp table $tk" }
    if {[::tech_test::rel $dv $td] > 0.005} { lappend bad "dvbe8 sim $dv table $td" }
    set bad
} -result {}

cleanupTests
