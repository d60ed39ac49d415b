# 20_conv.tcl -- one conversion of the whole converter at transistor level: every analog cell
# from the cell data, the control block from Yosys mapped onto sky130_fd_sc_hd transistors.
# Owns ::itslope::bench::convert. Ideal sources (supplies, input, clock, start) are bench-only.
namespace eval ::itslope::bench {}

# Write the converter's netlist (all cells + the control block) into DIR; returns the include list.
proc ::itslope::bench::top_netlist {s dir} {
    set v [dict get $s variant]
    set cells [::itslope::schematic::cells $s]
    set arch [dict get $v arch]; set bits [dict get $v bits]
    set extra {}
    if {$arch eq "dual" && [dict get $s val n1] < (1 << $bits)} { set extra [list -int [dict get $s val n1]] }
    lappend extra -az [dict get $s val az_clocks]
    set syn [::itslope::digital::synth $arch $bits [file join $dir digital] {*}$extra]
    set f [file join $dir top.spice]
    set fh [open $f w]
    foreach c [dict keys $cells] { puts $fh [::itslope::schematic::spice $cells $c] }
    close $fh
    list [dict get $syn cells_spice] [dict get $syn spice] $f
}

# convert SIZING DIR VIN ?corner temp vdd? ?-ripple {vpp freq}? -> dict {code N done_t T ...}
proc ::itslope::bench::convert {s dir vin {corner tt} {temp 27} {vdd 1.8} args} {
    set v [dict get $s variant]
    set bits [dict get $v bits]; set arch [dict get $v arch]
    set tclk [dict get $s val tclk]
    set ripple [expr {[dict exists $args -ripple] ? [dict get $args -ripple] : {}}]
    file mkdir $dir
    file copy -force [file join [pdk] sky130A libs.tech ngspice spinit] [file join $dir .spiceinit]
    set inc [top_netlist $s $dir]
    set nclk [expr {[dict get $s val conv_clocks] + 12}]
    # The reference starts through its start-up circuit (a DC solution at full supply can sit
    # in the bootstrap's high-current state) and settles, with V_x / V_r0, before the clock
    # starts at t0.
    set t0 6e-6
    set tend [expr {$t0 + $nclk*$tclk}]
    set d {}
    lappend d "* itslope [dict get $v name]: one conversion at $corner/$temp degC/$vdd V, vin=$vin"
    lappend d ".lib [file join [pdk] sky130A libs.tech combined sky130.lib.spice] $corner"
    foreach i $inc { lappend d ".include $i" }
    lappend d ".temp $temp" ".option klu method=gear"
    # Supplies at full value from t = 0 with every node at 0 V (uic): the fastest power-up,
    # which the reference must start from through its start-up circuit.
    lappend d "VDDA VDDA0 0 $vdd" "VDDD VDDD0 0 $vdd"
    if {$ripple eq ""} {
        lappend d "VRA VDDA VDDA0 0" "VRD VDDD VDDD0 0"
    } else {
        # square ripple in series with both supplies, from t0 on
        lassign $ripple vpp fr
        set per [expr {1.0/$fr}]
        lappend d "VRA VDDA VDDA0 PULSE([expr {-$vpp/2}] [expr {$vpp/2}] $t0 2n 2n [expr {$per/2-2e-9}] $per)"
        lappend d "VRD VDDD VDDD0 PULSE([expr {-$vpp/2}] [expr {$vpp/2}] $t0 2n 2n [expr {$per/2-2e-9}] $per)"
    }
    lappend d "VSSA VSSA 0 0" "VSSD VSSD 0 0" "VIN VIN 0 $vin"
    # clock: falling edge first, every edge listed (see tcl/digital/bench.tcl)
    set ck [list 0 0 [format %.4fn [expr {($t0-$tclk/2)*1e9}]] 0 [format %.4fn [expr {($t0-$tclk/2+0.1e-9)*1e9}]] $vdd]
    for {set k 0} {$k < $nclk} {incr k} {
        set t [expr {$t0 + $k*$tclk}]
        if {$k > 0} { lappend ck [format %.4fn [expr {$t*1e9}]] $vdd }
        lappend ck [format %.4fn [expr {($t+0.1e-9)*1e9}]] 0 [format %.4fn [expr {($t+$tclk/2)*1e9}]] 0 [format %.4fn [expr {($t+$tclk/2+0.1e-9)*1e9}]] $vdd
    }
    lappend d "VCLK CLK 0 PWL([join $ck])"
    # reset released at 2.5 clocks, start high from 3.2 to 4.2 clocks (seen at one rising edge)
    lappend d "VRST rst_n 0 PWL(0 0 [expr {$t0+2.5*$tclk}] 0 [expr {$t0+2.5*$tclk+1e-9}] $vdd)"
    lappend d "VSTART start 0 PWL(0 0 [expr {$t0+3.2*$tclk}] 0 [expr {$t0+3.2*$tclk+1e-9}] $vdd [expr {$t0+4.2*$tclk}] $vdd [expr {$t0+4.2*$tclk+1e-9}] 0)"
    set dp [::itslope::digital::ports $arch $bits]
    set codes [lmap p $dp { if {[string match code_* $p]} { set p } else continue }]
    set top [dict get [::itslope::schematic::cells $s] itslope_top ports]
    lappend d "XTOP [join $top { }] itslope_top"
    lappend d ".save v(done) [join [lmap c $codes { set _ v($c) }] { }] v(xtop.ramp) v(xtop.vout) v(xtop.cmp)"
    lappend d ".tran 1n $tend 0 10n uic"
    lappend d ".control" "run"
    lappend d "meas tran tdone when v(done)=[expr {$vdd/2}] rise=1"
    foreach c $codes { lappend d "meas tran $c find v($c) at=[expr {$tend - $tclk/2}]" }
    lappend d "echo \"CONV tdone=\$&tdone [join [lmap c $codes { set _ "$c=\$&$c" }] { }]\"" ".endc" ".end"
    set t0 [clock seconds]
    set out [run_deck $dir conv [join $d \n]]
    if {![regexp {CONV tdone=(\S+) (.*)} $out -> tdone rest]} {
        ::itslope::err BENCH 4 "conversion bench gave no result (see [file join $dir conv.log])"
    }
    set code 0
    foreach c $codes {
        regexp "$c=(\\S+)" $rest -> x
        if {$x > $vdd/2} { incr code [expr {1 << [string range $c 5 end]}] }
    }
    dict create code $code tdone $tdone secs [expr {[clock seconds]-$t0}]
}
