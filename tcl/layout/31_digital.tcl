# layout/31_digital.tcl -- itslope layout room: the control block placed and routed.
# Owns: digital_synth (the Yosys netlist of the variant's control block, the same
# call the benches make), digital_floor (die size from the kit LEF's cell areas),
# digital_pnr (OpenROAD in batch with this file's own Tcl: floorplan on the
# kit's unithd site, tap cells, a VDDD/VSSD met1 rail + met4 strap grid, pins
# where the top asks for them, global/detailed placement and routing on
# met1..met3, filler cells; DEF out). The kit's LEF, liberty and cells are
# read where they lie under $PDK_ROOT (track pitches from the ORFS sky130hd
# platform at $FLOW_HOME); nothing of the kit is copied. No step that changes
# the netlist runs (no resizing, no buffering, no clock tree, no antenna
# diodes), so the routed block is exactly the Yosys netlist the schematic and
# the benches use; fillers and tap cells hold no devices.
# Loading defines procs only; nothing runs on load.

namespace eval ::itslope::layout {
    variable dig_util 0.45          ;# core utilisation of the control block
    variable dig_site {0.46 2.72}   ;# unithd site (um)
    variable dig_margin {5.52 5.44} ;# die to core: 12 sites left/right, 2 rows top/bottom
    variable dig_m3 {0.34 0.68}     ;# met3 track offset/pitch (ORFS sky130hd make_tracks)
    variable dig_fill {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
}

proc ::itslope::layout::flow_home {} {
    if {[info exists ::env(FLOW_HOME)]} { return $::env(FLOW_HOME) }
    return /opt/orfs/flow
}
proc ::itslope::layout::sc_hd {} { file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd }

# The control block's Yosys netlist for sizing S in DIR (as the benches call it).
proc ::itslope::layout::digital_synth {s dir} {
    set v [dict get $s variant]
    set arch [dict get $v arch]; set bits [dict get $v bits]
    set extra {}
    if {$arch eq "dual" && [dict get $s val n1] < (1 << $bits)} { set extra [list -int [dict get $s val n1]] }
    lappend extra -az [dict get $s val az_clocks]
    return [::itslope::digital::synth $arch $bits $dir {*}$extra]
}

# Cell areas (um^2) of the kit LEF: dict macro -> area.
proc ::itslope::layout::lef_areas {} {
    set f [open [file join [sc_hd] lef sky130_fd_sc_hd.lef]]; set t [read $f]; close $f
    set res [dict create]
    set m {}
    foreach line [split $t \n] {
        if {[regexp {^MACRO\s+(\S+)} $line -> m]} continue
        if {$m ne {} && [regexp {^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $line -> w h]} {
            dict set res $m [expr {$w*$h}]; set m {}
        }
    }
    return $res
}

# Die of the block: W x H (um) holding the cells at dig_util, at least HMIN high.
proc ::itslope::layout::digital_floor {celltypes {hmin 0.0}} {
    variable dig_util; variable dig_site; variable dig_margin
    set areas [lef_areas]
    set a 0.0
    dict for {c n} $celltypes {
        if {![dict exists $areas $c]} { ::itslope::err LAYOUT 100 "control block: cell $c not in the kit LEF" }
        set a [expr {$a + $n*[dict get $areas $c]}]
    }
    lassign $dig_site sw sh; lassign $dig_margin mx my
    set core [expr {$a / $dig_util}]
    set rows [expr {max(4, int(ceil(sqrt($core)/$sh)))}]
    set rmin [expr {int(ceil(($hmin - 2*$my)/$sh))}]
    set rows [expr {max($rows, $rmin)}]
    set sites [expr {int(ceil($core / ($rows*$sh) / $sw))}]
    # at least 30 sites so the pins and the straps fit
    set sites [expr {max($sites, 30)}]
    set W [expr {$sites*$sw + 2*$mx}]; set H [expr {$rows*$sh + 2*$my}]
    return [dict create cell_area $a W [format %.2f $W] H [format %.2f $H] rows $rows sites $sites]
}

# Verilog copy with bus bits renamed as the SPICE netlists name them (code[3] -> code_3).
proc ::itslope::layout::digital_flat_verilog {vin vout} {
    set f [open $vin]; set t [read $f]; close $f
    regsub -all {\\([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\] } $t {\1_\2 } t
    set f [open $vout w]; puts -nonewline $f $t; close $f
    return $vout
}

# Place and route the control block of sizing S in DIR (under build/).
# LEFT: dict port -> y (um from the die bottom) of pins on the left edge (met3);
# the other ports go on the top edge (met2). HMIN: least die height.
# Returns dict {cell def verilog spice cells_spice W H cell_area ports secs log}.
proc ::itslope::layout::digital_pnr {s dir left {hmin 0.0}} {
    variable dig_margin; variable dig_fill
    set t0 [clock milliseconds]
    file mkdir $dir
    set dir [file normalize $dir]
    set syn [digital_synth $s [file join $dir synth]]
    set top [dict get $syn subckt]
    set v [digital_flat_verilog [dict get $syn verilog] [file join $dir $top.v]]
    set fl [digital_floor [dict get $syn celltypes] $hmin]
    set W [dict get $fl W]; set H [dict get $fl H]
    lassign $dig_margin mx my
    set sc [sc_hd]
    set ports [dict get $syn ports]
    foreach p [dict keys $left] {
        if {$p ni $ports} { ::itslope::err LAYOUT 101 "control block $top has no port '$p' (ports: [join $ports { }])" }
        set y [dict get $left $p]
        if {$y < $my || $y > $H - $my} { ::itslope::err LAYOUT 102 "control block pin $p at y=$y um outside the core rows (die height $H um)" }
    }
    set o {}
    lappend o "# itslope: control block $top -- written by tcl/layout/31_digital.tcl"
    lappend o "read_lef [file join $sc techlef sky130_fd_sc_hd__nom.tlef]"
    lappend o "read_lef [file join $sc lef sky130_fd_sc_hd.lef]"
    lappend o "read_liberty [file join $sc lib sky130_fd_sc_hd__tt_025C_1v80.lib]"
    lappend o "read_verilog $v"
    lappend o "link_design $top"
    lappend o "create_clock -name clk -period [format %.3f [expr {[dict get $s val tclk]*1e9}]] \[get_ports clk\]"
    lappend o "initialize_floorplan -die_area {0 0 $W $H} -core_area {$mx $my [expr {$W-$mx}] [expr {$H-$my}]} -site unithd"
    lappend o "source [file join [flow_home] platforms sky130hd make_tracks.tcl]"
    lappend o "tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1"
    lappend o "add_global_connection -net VDDD -pin_pattern {^VPWR\$} -power"
    lappend o "add_global_connection -net VDDD -pin_pattern {^VPB\$}"
    lappend o "add_global_connection -net VSSD -pin_pattern {^VGND\$} -ground"
    lappend o "add_global_connection -net VSSD -pin_pattern {^VNB\$}"
    lappend o "global_connect"
    lappend o "set_voltage_domain -power VDDD -ground VSSD"
    lappend o "define_pdn_grid -name grid -pins {met4}"
    lappend o "add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins"
    lappend o "add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 16 -offset 8 -extend_to_boundary"
    lappend o "add_pdn_connect -grid grid -layers {met1 met4}"
    lappend o "pdngen"
    dict for {p y} $left {
        lappend o "place_pin -pin_name $p -layer met3 -location {0.5 $y} -pin_size {1.0 0.6} -force_to_die_boundary"
    }
    lappend o "place_pins -hor_layers met3 -ver_layers met2 -exclude left:* -exclude right:* -exclude bottom:* -min_distance 2"
    # a cell abutting a tap cell leaves a 5 nm psdm notch (KLayout psdm.1):
    # one free site on both sides of every tap cell, filled with fill_1
    lappend o "set_placement_padding -masters sky130_fd_sc_hd__tapvpwrvgnd_1 -left 1 -right 1"
    lappend o "global_placement -density 0.55"
    lappend o "detailed_placement"
    lappend o "check_placement"
    lappend o "set_routing_layers -signal met1-met3"
    lappend o "global_route"
    lappend o "detailed_route -output_drc [file join $dir drt.rpt]"
    lappend o "filler_placement {$dig_fill}"
    lappend o "check_placement"
    lappend o "write_def [file join $dir $top.def]"
    lappend o "write_verilog [file join $dir $top.routed.v]"
    lappend o "exit"
    set script [file join $dir pnr.tcl]
    set log [file join $dir pnr.log]
    # a routed block under build/ is reused when the script and the netlist are the same
    set f [open $v]; set vt [read $f]; close $f
    set key [join $o \n]\n$vt
    set same 0
    if {[file exists [file join $dir pnr.key]] && [file exists [file join $dir $top.def]] && [file exists $log]} {
        set f [open [file join $dir pnr.key]]; set same [expr {[read $f] eq $key}]; close $f
    }
    if {!$same} {
        set f [open $script w]; puts $f [join $o \n]; close $f
        file delete [file join $dir $top.def] [file join $dir pnr.key]
        set cwd [pwd]; cd $dir
        set rc [catch {exec openroad -no_init -exit $script < /dev/null >& $log} msg]
        cd $cwd
        if {[file exists [file join $dir $top.def]]} { set f [open [file join $dir pnr.key] w]; puts -nonewline $f $key; close $f }
    }
    if {![file exists [file join $dir $top.def]]} {
        set f [open $log]; set l [read $f]; close $f
        set err [lsearch -inline -all -regexp [split $l \n] {ERROR|Error}]
        ::itslope::err LAYOUT 103 "OpenROAD did not route $top (see $log): [lindex $err 0]"
    }
    set f [open $log]; set l [read $f]; close $f
    set viol -1
    foreach {- n} [regexp -all -inline {Number of violations = (\d+)} $l] { set viol $n }
    if {$viol != 0} { ::itslope::err LAYOUT 104 "OpenROAD detailed routing of $top left $viol violations (see $log)" }
    # the routed netlist must be the synthesised one: no cell added or removed
    set cnt [dict create]
    set f [open [file join $dir $top.routed.v]]; set rv [read $f]; close $f
    foreach {- c} [regexp -all -inline -line {^\s*(sky130_fd_sc_hd__\w+)\s} $rv] {
        if {[regexp {__(fill|tapvpwrvgnd)_} $c]} continue
        dict incr cnt $c
    }
    if {[lsort -stride 2 $cnt] ne [lsort -stride 2 [dict get $syn celltypes]]} {
        ::itslope::err LAYOUT 105 "OpenROAD changed the netlist of $top (cells [lsort -stride 2 $cnt] vs Yosys [lsort -stride 2 [dict get $syn celltypes]])"
    }
    return [dict create cell $top def [file join $dir $top.def] verilog $v spice [dict get $syn spice] \
                cells_spice [dict get $syn cells_spice] W $W H $H cell_area [dict get $fl cell_area] \
                ports $ports celltypes [dict get $syn celltypes] secs [expr {([clock milliseconds]-$t0)/1000.0}] log $log]
}
