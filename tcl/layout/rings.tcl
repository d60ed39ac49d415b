# layout/rings.tcl -- itslope layout room: guard rings and deep n-well.
# Owns: guard_ring (p+ substrate tap ring / n+ n-well tap ring), dnwell_wrap
# (deep n-well with its n-well ring and metal-connected n+ taps around a cell).

# Draw a closed tap ring of band width RW whose outer box is RING (um).
# nfet -> p+ substrate taps; pfet -> n+ n-well taps (with the n-well).
proc ::itslope::layout::guard_ring {type ring rw net} {
    lassign $ring x1 y1 x2 y2
    if {$type eq "nfet"} { set tap psubdiff; set tc psubdiffcont } else { set tap nsubdiff; set tc nsubdiffcont }
    if {$type eq "pfet"} { paint_rect nwell [expr {$x1-0.18}] [expr {$y1-0.18}] [expr {$x2+0.18}] [expr {$y2+0.18}] }
    set i1 [expr {$x1+$rw}]; set j1 [expr {$y1+$rw}]; set i2 [expr {$x2-$rw}]; set j2 [expr {$y2-$rw}]
    foreach layer [list $tap locali metal1] {
        paint_rect $layer $x1 $y1 $x2 $j1
        paint_rect $layer $x1 $j2 $x2 $y2
        paint_rect $layer $x1 $y1 $i1 $y2
        paint_rect $layer $i2 $y1 $x2 $y2
    }
    # contacts on the straight parts only (rectangular contact areas)
    set h [expr {$rw/2.0}]
    set c 0.085; set e 0.5
    foreach layer [list $tc viali] {
        paint_rect $layer [expr {$x1+$e}] [expr {$y1+$h-$c}] [expr {$x2-$e}] [expr {$y1+$h+$c}]
        paint_rect $layer [expr {$x1+$e}] [expr {$y2-$h-$c}] [expr {$x2-$e}] [expr {$y2-$h+$c}]
        paint_rect $layer [expr {$x1+$h-$c}] [expr {$y1+$e}] [expr {$x1+$h+$c}] [expr {$y2-$e}]
        paint_rect $layer [expr {$x2-$h-$c}] [expr {$y1+$e}] [expr {$x2-$h+$c}] [expr {$y2-$e}]
    }
    port_label $net metal1 $x1 [expr {($y1+$y2)/2.0-0.1}] $i1 [expr {($y1+$y2)/2.0+0.1}]
}
