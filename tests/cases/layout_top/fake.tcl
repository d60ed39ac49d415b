# fake.tcl -- layout_top.test input: two small fake analog cells written as
# flat .mag files (met3 lanes with port labels, as 20_cells draws them) and a
# cells dict with a control block, for top_plan without Magic.
# ::ltfake::write DIR -> cells dict; cells in DIR/CELL/CELL.mag.
namespace eval ::ltfake {}
proc ::ltfake::mag {file lanes {h 20.0} {w 30.0}} {
    # lanes: {name x} (lane centre, um); internal units 0.005 um
    set o "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 [expr {int($w*200)}] [expr {int($h*200)}]\n<< metal3 >>\n"
    foreach {n x} $lanes {
        append o "rect [expr {int(($x-0.2)*200)}] 200 [expr {int(($x+0.2)*200)}] [expr {int(($h-1)*200)}]\n"
    }
    append o "<< labels >>\n"
    set k 0
    foreach {n x} $lanes {
        set y [expr {2.0 + $k}]; incr k
        append o "rlabel metal3 [expr {int(($x-0.2)*200)}] [expr {int($y*200)}] [expr {int(($x+0.2)*200)}] [expr {int(($y+0.4)*200)}] 0 $n\n"
    }
    append o "<< end >>\n"
    file mkdir [file dirname $file]
    set f [open $file w]; puts -nonewline $f $o; close $f
}
proc ::ltfake::write {dir} {
    mag [file join $dir fake_a fake_a.mag] {VDDA 0.5 VSSA 1.4 X 2.3 Y 3.2} 20.0 30.0
    mag [file join $dir fake_b fake_b.mag] {VDDA 0.5 VSSA 1.4 X 2.3 Z 3.2 W 4.1} 30.0 25.0
    set C [dict create]
    dict set C fake_a [dict create ports {VDDA VSSA X Y} insts {{M1 sky130_fd_pr__nfet_01v8 {} {X X VSSA VSSA} any}}]
    dict set C fake_b [dict create ports {VDDA VSSA X Z W} insts {{M1 sky130_fd_pr__nfet_01v8 {} {X Z VSSA VSSA} any}}]
    dict set C fake_ctrl [dict create ports {clk cmp az done VDDD VSSD} insts {} external digital]
    dict set C itslope_top [dict create ports {VDDA VSSA VDDD VSSD VIN CLK done} insts {
        {XA fake_a {} {VDDA VSSA VIN cmp} any}
        {XB fake_b {} {VDDA VSSA VIN az CLK} any}
        {XC fake_ctrl {} {CLK cmp az done VDDD VSSD} any}}]
    return $C
}
