# layout/rings.tcl -- itslope layout room: guard rings and deep n-well.
# Owns: guard_ring (p+ substrate tap ring / n+ n-well tap ring), dnwell_wrap
# (deep n-well with its n-well ring and metal-connected n+ taps around a cell).

# Draw a closed tap ring of band width RW whose outer box is RING (um).
# nfet -> p+ substrate taps; pfet -> n+ n-well taps (with the n-well).
proc ::itslope::layout::guard_ring {type ring rw net} {
    lassign $ring x1 y1 x2 y2
    if {$type eq "nfet"} { set tap psubdiff; set tc psubdiffcont } else { set tap nsubdiff; set tc nsubdiffcont }
    if {$type eq "pfet"} { paint_rect nwell [expr {$x1-0.18}] [expr {$y1-0.18}] [expr {$x2+0.18}] [expr {$y2+0.18}] }
    _tap_ring $tap $tc $ring $rw $net
}

proc ::itslope::layout::dnwell_wrap_defaults {} {
    return [dict create net VNW gap 1.0 name {}]
}

# Wrap CELL in deep n-well: dnwell under the cell with margin, an n-well
# ring over the dnwell edge (0.4 um outside, >1.03 um inside: nwell.5a/7)
# carrying a closed n+ tap ring with licon/li/mcon/met1 (nwell.4), labelled NET.
# The result is a copy of CELL under a new name (default CELL_dnw); CELL is
# renamed in memory (reload it from its file to use it again). Magic only.
proc ::itslope::layout::dnwell_wrap {cell {params {}}} {
    set p [merge_params dnwell_wrap [dnwell_wrap_defaults] $params]
    set name [dict get $p name]; if {$name eq {}} { set name ${cell}_dnw }
    # the wrapped cell is a flat copy of CELL under the new name
    magic::load $cell
    catch {magic::cellname delete $name}
    magic::save $name
    magic::load $name
    catch {magic::snap internal}
    magic::select top cell
    lassign [magic::box values] bx1 by1 bx2 by2
    foreach v {bx1 by1 bx2 by2} { set $v [expr {[set $v] / 200.0}] }
    set g [dict get $p gap]
    set ni [expr {$g}]            ;# nwell ring inner edge offset from the cell box
    set nw 2.0                     ;# nwell ring width
    set dn [expr {$ni + 1.25}]     ;# dnwell edge (1.25 um inside the nwell ring)
    set no [expr {$ni + $nw}]      ;# nwell outer edge (0.75 um outside the dnwell)
    paint_rect dnwell [expr {$bx1-$dn}] [expr {$by1-$dn}] [expr {$bx2+$dn}] [expr {$by2+$dn}]
    set X1 [expr {$bx1-$no}]; set Y1 [expr {$by1-$no}]; set X2 [expr {$bx2+$no}]; set Y2 [expr {$by2+$no}]
    set I1 [expr {$bx1-$ni}]; set J1 [expr {$by1-$ni}]; set I2 [expr {$bx2+$ni}]; set J2 [expr {$by2+$ni}]
    paint_rect nwell $X1 $Y1 $X2 $J1
    paint_rect nwell $X1 $J2 $X2 $Y2
    paint_rect nwell $X1 $Y1 $I1 $Y2
    paint_rect nwell $I2 $Y1 $X2 $Y2
    # n+ tap ring in the middle of the n-well band
    set m [expr {$ni + ($nw - 0.34)/2.0}]
    set ring [list [expr {$bx1-$m-0.34}] [expr {$by1-$m-0.34}] [expr {$bx2+$m+0.34}] [expr {$by2+$m+0.34}]]
    _tap_ring nsubdiff nsubdiffcont $ring 0.34 [dict get $p net]
    magic::select clear
    magic::save $name
    return $name
}

# Closed tap ring: diffusion TAP, contact TC, li and met1 bands, label NET.
proc ::itslope::layout::_tap_ring {tap tc ring rw net} {
    lassign $ring x1 y1 x2 y2
    set i1 [expr {$x1+$rw}]; set j1 [expr {$y1+$rw}]; set i2 [expr {$x2-$rw}]; set j2 [expr {$y2-$rw}]
    foreach layer [list $tap locali metal1] {
        paint_rect $layer $x1 $y1 $x2 $j1
        paint_rect $layer $x1 $j2 $x2 $y2
        paint_rect $layer $x1 $y1 $i1 $y2
        paint_rect $layer $i2 $y1 $x2 $y2
    }
    set h [expr {$rw/2.0}]; set c 0.085; set e 0.5
    foreach layer [list $tc viali] {
        paint_rect $layer [expr {$x1+$e}] [expr {$y1+$h-$c}] [expr {$x2-$e}] [expr {$y1+$h+$c}]
        paint_rect $layer [expr {$x1+$e}] [expr {$y2-$h-$c}] [expr {$x2-$e}] [expr {$y2-$h+$c}]
        paint_rect $layer [expr {$x1+$h-$c}] [expr {$y1+$e}] [expr {$x1+$h+$c}] [expr {$y2-$e}]
        paint_rect $layer [expr {$x2-$h-$c}] [expr {$y1+$e}] [expr {$x2-$h+$c}] [expr {$y2-$e}]
    }
    port_label $net metal1 $x1 [expr {($y1+$y2)/2.0-0.1}] $i1 [expr {($y1+$y2)/2.0+0.1}]
}

# Reference netlist of a wrapped cell: SPICE of CELL renamed, with the ring pin.
proc ::itslope::layout::dnwell_wrap_spice {spice cell {params {}}} {
    set p [merge_params dnwell_wrap [dnwell_wrap_defaults] $params]
    set name [dict get $p name]; if {$name eq {}} { set name ${cell}_dnw }
    set out {}
    foreach line [split $spice \n] {
        if {[regexp "^\\.subckt $cell\\M(.*)$" $line -> pins]} { set line ".subckt $name$pins [dict get $p net]" }
        if {[regexp "^\\.ends" $line]} { set line ".ends $name" }
        lappend out $line
    }
    return [join $out \n]
}
