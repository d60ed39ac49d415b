# 11_ctrl_sch.tcl -- the control block as an xschem view: an .sch of sky130_fd_sc_hd instances
# (the kit's symbols in libs.tech/xschem/sky130_stdcells) written from the Yosys netlist that
# tcl/digital/synth.tcl produces, so that xschem's top netlist is the whole converter at
# transistor level. Gates are placed by logic level (inputs left, flip-flops right), joined by
# labels; power pins VPWR/VPB -> VDDD, VGND/VNB -> VSSD through the symbols' power attributes.
# Owns:
#   ::itslope::schematic::ctrl_synth CELL DIR        -> digital::synth result for the cell name
#   ::itslope::schematic::ctrl_data SPICEFILE CELL   -> dict ports {..} insts {{name cell {pin net ..}} ..}
#   ::itslope::schematic::ctrl_portdirs CELL DATA     -> port directions (the .sym's pin sides)
#   ::itslope::schematic::ctrl_sch_text CELL DATA    -> text of CELL.sch
#   ::itslope::schematic::ctrl_crosscheck CELL XSFILE SYNTHSPICE -> instance count or SCH-34
# The stdcell symbols' format strings are read from the kit (pin order of the netlist line); it is
# checked against the cell's .subckt pin order in the kit's sky130_fd_sc_hd.spice (SCH-33).
namespace eval ::itslope::schematic {
    variable ctrl_dx 340 ctrl_dy 120 ctrl_rows 12
    variable ctrl_dirs [dict create]   ;# control block -> port -> in|out|inout (for its .sym)
}

# Record the port directions of the control block CELL from its gates (outputs: driven by a
# gate's output pin; supplies inout; the rest in). Read by _portdirs (10_xschem.tcl).
proc ::itslope::schematic::ctrl_portdirs {cell data} {
    variable ctrl_dirs
    lassign [_ctrl_levels $data] lev drv
    set d [dict create]
    foreach p [dict get $data ports] {
        dict set d $p [expr {$p in {VDDD VSSD} ? "inout" : [dict exists $drv $p] ? "out" : "in"}]
    }
    dict set ctrl_dirs $cell $d
    return $d
}

# Synthesise the control block named CELL (itslope_ctrl_<arch><bits>[n<int>][a<az>], the name
# 09_top.tcl gives it after digital::synth's convention) into DIR.
proc ::itslope::schematic::ctrl_synth {cell dir} {
    if {![regexp {^itslope_ctrl_(single|dual)(\d+)(?:n(\d+))?(?:a(\d+))?$} $cell -> arch bits n a]} {
        ::itslope::err SCH 30 "control block '$cell': name not of the form itslope_ctrl_<single|dual><bits>\[n<int>\]\[a<az>\]"
    }
    set args {}
    if {$n ne ""} { lappend args -int $n }
    if {$a ne ""} { lappend args -az $a }
    set r [::itslope::digital::synth $arch $bits $dir {*}$args]
    if {[dict get $r subckt] ne $cell} {
        ::itslope::err SCH 31 "control block '$cell': Yosys netlist is .subckt [dict get $r subckt]"
    }
    return $r
}

# The mapped SPICE of the control block -> ports and instances with named pins (kit pin order).
proc ::itslope::schematic::ctrl_data {spfile cell} {
    set fh [open $spfile]; set t [read $fh]; close $fh
    set lib [::itslope::digital::cell_pins]
    set x [_parse $t $cell]
    set insts {}
    dict for {n v} [dict get $x insts] {
        lassign $v m nets
        if {![dict exists $lib $m]} { ::itslope::err SCH 32 "$cell instance $n: $m is not a sky130_fd_sc_hd cell" }
        set pins [dict get $lib $m]
        if {[llength $pins] != [llength $nets]} {
            ::itslope::err SCH 32 "$cell instance $n: [llength $nets] nets for $m ([join $pins { }])"
        }
        set pn [dict create]
        foreach p $pins net $nets { dict set pn $p $net }
        lappend insts [list $n $m $pn]
    }
    dict create ports [dict get $x ports] insts $insts
}

# Symbol of a stdcell: path, pins {name {x y dir}}, netlist order (pins and power attributes).
proc ::itslope::schematic::_stdcell_sym {model} {
    variable stdsym
    if {[info exists stdsym($model)]} { return $stdsym($model) }
    if {![regexp {^sky130_fd_sc_hd__(\S+)$} $model -> short]} {
        ::itslope::err SCH 33 "$model: not a sky130_fd_sc_hd cell"
    }
    set ref sky130_stdcells/$short.sym
    set s [_symread [file join [_xschem_dir] $ref]]
    if {![regexp {format="([^"]*)"} [dict get $s k] -> fmt]} {
        ::itslope::err SCH 33 "$ref: no format string"
    }
    set order {}
    foreach w [lrange [regexp -all -inline {\S+} $fmt] 1 end] {
        if {[regexp {^@@(\S+)$} $w -> p]} { lappend order $p } elseif {[regexp {^@(VGND|VNB|VPB|VPWR)$} $w -> p]} { lappend order $p }
    }
    set kit [dict get [::itslope::digital::cell_pins] $model]
    set spins [dict get $s pins]
    set fmtok 1
    foreach o $order { if {$o ni {VGND VNB VPB VPWR} && ![dict exists $spins $o]} { set fmtok 0 } }
    set override ""
    if {!$fmtok || $order ne $kit} {
        # a kit symbol whose format names a pin it does not have (nand4b_1: @@A, pin A_N): the
        # instance gets a format of its own in the kit's .subckt order, if the pins are there
        foreach k $kit {
            if {$k ni {VGND VNB VPB VPWR} && ![dict exists $spins $k]} {
                ::itslope::err SCH 33 "$ref netlists pins as ($order), the kit's .subckt $model has ($kit)"
            }
        }
        set override "@name [join [lmap k $kit { expr {$k in {VGND VNB VPB VPWR} ? "@$k" : "@@$k"} }] { }] $model"
        set order $kit
    }
    set pins [dict create]
    foreach k $kit { if {$k ni {VGND VNB VPB VPWR}} { dict set pins $k [dict get $spins $k] } }
    set stdsym($model) [dict create sym $ref pins $pins order $order format $override]
}

# Logic level of each instance: flip-flops and inputs at 0, a gate one more than its deepest
# driver; flip-flops are put one column right of the deepest gate.
proc ::itslope::schematic::_ctrl_levels {data} {
    set drv [dict create]; set isff [dict create]
    foreach i [dict get $data insts] {
        lassign $i n m pn
        set pins [dict get [_stdcell_sym $m] pins]
        dict set isff $n [regexp {__(df|dl|sdf|edf)} $m]
        dict for {p net} $pn {
            if {[dict exists $pins $p] && [lindex [dict get $pins $p] 2] eq "out"} { dict set drv $net $n }
        }
    }
    set lev [dict create]
    foreach i [dict get $data insts] { dict set lev [lindex $i 0] 0 }
    for {set it 0} {$it < 200} {incr it} {
        set ch 0
        foreach i [dict get $data insts] {
            lassign $i n m pn
            if {[dict get $isff $n]} continue
            set pins [dict get [_stdcell_sym $m] pins]
            set l 0
            dict for {p net} $pn {
                if {![dict exists $pins $p] || [lindex [dict get $pins $p] 2] ne "in"} continue
                if {[dict exists $drv $net]} {
                    set d [dict get $drv $net]
                    if {![dict get $isff $d]} { set l [expr {max($l, [dict get $lev $d] + 1)}] }
                }
            }
            if {$l != [dict get $lev $n]} { dict set lev $n $l; set ch 1 }
        }
        if {!$ch} break
    }
    set top 0
    dict for {n l} $lev { set top [expr {max($top, $l)}] }
    dict for {n f} $isff { if {$f} { dict set lev $n [expr {$top + 1}] } }
    list $lev $drv
}

proc ::itslope::schematic::ctrl_sch_text {cell data} {
    variable ctrl_dx; variable ctrl_dy
    lassign [_ctrl_levels $data] lev drv
    # a level of more than ctrl_rows gates is split into several columns
    variable ctrl_rows
    set cnt [dict create]
    foreach i [dict get $data insts] { dict incr cnt [dict get $lev [lindex $i 0]] }
    set split [dict create]; set base [dict create]; set x 0
    foreach l [lsort -integer [dict keys $cnt]] {
        dict set base $l $x
        set k [expr {([dict get $cnt $l] + $ctrl_rows - 1) / $ctrl_rows}]
        dict set split $l [expr {([dict get $cnt $l] + $k - 1) / $k}]
        incr x $k
    }
    set seen [dict create]
    set newlev [dict create]
    foreach i [dict get $data insts] {
        set n [lindex $i 0]; set l [dict get $lev $n]
        dict incr seen $l
        dict set newlev $n [expr {[dict get $base $l] + ([dict get $seen $l] - 1) / [dict get $split $l]}]
    }
    set lev $newlev
    set out "v {xschem version=3.4.5 file_version=1.2\n* itslope: control block $cell from the Yosys netlist (tcl/digital/synth.tcl); do not edit, run itslope schematic\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    # ports: inputs left of the first column, outputs right of the last, supplies top left
    set ncol 0
    dict for {n l} $lev { set ncol [expr {max($ncol, $l + 1)}] }
    set yi 0; set yo 0; set k 0
    foreach p [dict get $data ports] {
        if {$p in {VDDD VSSD}} {
            set y [expr {$p eq "VDDD" ? -160 : -120}]
            append out "C {iopin.sym} -300 $y 0 0 {name=p[incr k] lab=$p}\n"
        } elseif {[dict exists $drv $p]} {
            append out "C {opin.sym} [expr {$ncol*$ctrl_dx + 60}] $yo 0 0 {name=p[incr k] lab=$p}\n"
            incr yo 40
        } else {
            append out "C {ipin.sym} -300 $yi 0 0 {name=p[incr k] lab=$p}\n"
            incr yi 40
        }
    }
    # gates: one column per level, in netlist order within the column
    set row [dict create]
    set lab 0
    foreach i [dict get $data insts] {
        lassign $i n m pn
        set ss [_stdcell_sym $m]
        set l [dict get $lev $n]
        # stacked by the symbol's pin extent (pins lie between y = -100 and +130)
        set ys [lmap v [dict values [dict get $ss pins]] { lindex $v 1 }]
        set y0 [expr {[dict exists $row $l] ? [dict get $row $l] : 0}]
        set x [expr {$l * $ctrl_dx}]
        set y [expr {int($y0 - min(-40, [tcl::mathfunc::min {*}$ys]))}]
        set y [expr {($y + 19) / 20 * 20}]
        dict set row $l [expr {$y + max(40, [tcl::mathfunc::max {*}$ys]) + $ctrl_dy - 40}]
        set attr [dict create name $n]
        foreach p {VGND VNB VPB VPWR} { dict set attr $p [dict get $pn $p] }
        dict set attr prefix sky130_fd_sc_hd__
        if {[dict get $ss format] ne ""} { dict set attr format [dict get $ss format] }
        append out "C {[dict get $ss sym]} $x $y 0 0 {[_fmt_attr $attr]}\n"
        set pins [dict get $ss pins]
        dict for {p net} $pn {
            if {$p in {VGND VNB VPB VPWR}} continue
            lassign [dict get $pins $p] px py
            set flip [expr {$px > 0 ? 1 : 0}]
            append out "C {lab_pin.sym} [_num [expr {$x + $px}]] [_num [expr {$y + $py}]] 0 $flip {name=l[incr lab] lab=$net}\n"
        }
    }
    return $out
}

# xschem's netlist of the control block against the Yosys-mapped SPICE: ports in order, every
# instance's cell and every pin's net (both in the kit's pin order). Returns the instance count.
proc ::itslope::schematic::ctrl_crosscheck {cell xsfile synthspice} {
    set fh [open $xsfile]; set xt [read $fh]; close $fh
    set fh [open $synthspice]; set st [read $fh]; close $fh
    set x [_parse $xt $cell]; set r [_parse $st $cell]
    if {[dict get $x ports] ne [dict get $r ports]} {
        ::itslope::err SCH 34 "cell $cell: xschem ports ([dict get $x ports]) differ from Yosys's ([dict get $r ports])"
    }
    # xschem keeps the instance name as written (X...), compare case-insensitively
    set xi [dict create]
    dict for {n v} [dict get $x insts] { dict set xi [string toupper $n] $v }
    set ri [dict create]
    dict for {n v} [dict get $r insts] { dict set ri [string toupper $n] $v }
    if {[lsort [dict keys $xi]] ne [lsort [dict keys $ri]]} {
        set miss [lmap n [dict keys $ri] { expr {[dict exists $xi $n] ? [continue] : $n} }]
        set extra [lmap n [dict keys $xi] { expr {[dict exists $ri $n] ? [continue] : $n} }]
        ::itslope::err SCH 34 "cell $cell: instances only in Yosys's netlist: [join $miss { }]; only in xschem's: [join $extra { }]"
    }
    dict for {n v} $ri {
        lassign $v rm rnets
        lassign [dict get $xi $n] xm xnets
        if {$xm ne $rm || $xnets ne $rnets} {
            ::itslope::err SCH 34 "cell $cell instance $n: xschem has $xm ($xnets), Yosys $rm ($rnets)"
        }
    }
    return [dict size $ri]
}
