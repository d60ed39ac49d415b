# bench_current.test -- the current bench (tcl/bench/current.tcl): meter10's analog core converting
# at tt/27 degC/1.98 V (power-up through the reference's start-up, auto-zero, 2 converting clocks)
# against the i_analog row, and a planted fault -- the OTA's tail copy x5 -- failing it.
source [file join [file dirname [info script]] common.tcl]
set ::s10 [::itslope::sizing::run [::itslope::variant::load meter10 $::repo]]
set ::row [lsearch -inline -index 1 [lmap r [::itslope::spec::rows_for meter10] { list $r [dict get $r id] }] i_analog]
set ::row [lindex $::row 0]
# the healthy and the planted deck run side by side (the bench's own decks and parser)
proc cur {name} {
    if {![info exists ::R($name)]} {
        set d [scratch bench_current]
        set old [pwd]; cd $d
        try {
            set c [dict create corner tt temp 27 vdd 1.98]
            set tm [::itslope::bench::current::timing $::s10 2]
            set jobs [list [list healthy [::itslope::bench::current::deck_analog $::s10 $c schematic $tm 0.8]] \
                           [list planted [::itslope::bench::current::deck_analog $::s10 $c schematic $tm 0.8 {itslope_ota XMN9 5}]]]
            set o [::itslope::bench::run_parallel [file join $d out] $jobs]
            foreach n {healthy planted} { set ::R($n) [expr {1e6*[lindex [::itslope::bench::current::parse_analog [dict get $o $n] $tm $n] 0]}] }
        } finally { cd $old }
    }
    return $::R($name)
}
test bench_current-1.1 {the control block's symbol is played by bench sources: az and the integrate/de-integrate phases} -body {
    set tm [::itslope::bench::current::timing $::s10 4]
    set t [::itslope::bench::current::ctrl_sources {clk rst_n start cmp az int_in int_ref int_rst done code_0 VDDD VSSD} $tm 1.8]
    list [llength [split $t \n]] [regexp -line {^V_az az VSSD PWL\(0 0 } $t] [regexp -line {^V_done done VSSD 0$} $t] [regexp {V_cmp|V_clk} $t]
} -result {6 1 1 0}
test bench_current-1.2 {planting a fault: an instance's multiplier scaled once, or an error} -body {
    set t ".subckt a x\nXMN9 T IB VSSA VSSA n W=1 nf=1 m=5\n.ends\n.subckt b y\nXMN9 T IB VSSA VSSA n m=5\n.ends"
    list [regexp {subckt a x\nXMN9 T IB VSSA VSSA n W=1 nf=1 m=25} [::itslope::bench::current::plant_fault $t a XMN9 5]] \
         [catch {::itslope::bench::current::plant_fault $t a XMN7 5} m] $m
} -result {1 1 {itslope BENCH-53: current: plant: instance XMN7 with m= not found once in subckt a (found 0)}}
test bench_current-2.1 {meter10: VDDA current converting at tt/27/1.98 passes the 50 uA row} -constraints {ngspice pdk} -body {
    set x [cur healthy]
    expr {[::itslope::spec::pass $::row $x] ? "pass" : "$x uA fails"}
} -result pass
test bench_current-2.2 {planted fault: the OTA tail copy x5 fails the row, and raises the current by at least 2 x the OTA's design total} -constraints {ngspice pdk} -body {
    set x [cur planted]
    set h [cur healthy]
    # an ideal x5 tail scales the whole OTA (its output branches mirror the pair's currents): +4 x
    # the sizing's OTA total; the tail's V_DS and the reference copy feeding IB limit it, so the test
    # asks for half of that: 2 x ota_itotal (23 uA for meter10)
    set dmin [expr {2e6*[dict get $::s10 val ota_itotal]}]
    list [expr {[::itslope::spec::pass $::row $x] ? "pass" : "fails"}] [expr {$x - $h >= $dmin ? "raised" : "raised by [expr {$x-$h}] uA only (< $dmin)"}]
} -result {fails raised}
cleanupTests
