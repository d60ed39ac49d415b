# tests/cases/layout_cells/faults.tcl -- Magic batch script for layout_cells.test:
# planted layout faults on cells already built by ::itslope::layout::run
# (a short, a spacing cut, the isolation ring / deep n-well removed).
# Expects ::itslope_repo, ::lc_built (dir holding <cell>/<cell>.mag) and
# ::lc_out (scratch dir); writes results.tcl (set R(key) value) in ::lc_out.
lappend auto_path [file join $::itslope_repo tcl]
package require itslope
snap internal
cd $::lc_out
set out [open results.tcl w]
proc R {k v} { puts $::out [list set R($k) $v]; flush $::out }
# port label box (um) of NET in a saved .mag
proc labelbox {mag net} {
    foreach l [dict get [::itslope::layout::read_mag $mag] _labels] {
        lassign $l t ly a b c d
        if {$t eq $net} { return [list $a $b $c $d] }
    }
    error "no label $net in $mag"
}
# a copy CELL_TAG of a built cell, loaded for editing
proc copycell {cell tag} {
    magic::load [file join $::lc_built $cell $cell]
    magic::save [file join $::lc_out ${cell}_$tag]
    magic::load [file join $::lc_out ${cell}_$tag]
    catch {magic::snap internal}
    return ${cell}_$tag
}
if {[catch {
    file mkdir ext
    set mag [file join $::lc_built itslope_mirror itslope_mirror.mag]
    # 1. a net shorted: a met3 patch over the IN and OUT port labels (adjacent lanes)
    lassign [labelbox $mag IN] a b c d
    lassign [labelbox $mag OUT] a2 b2 c2 d2
    set cl [copycell itslope_mirror short]
    ::itslope::layout::paint_rect metal3 [expr {min($a,$a2)}] [expr {min($b,$b2)}] [expr {max($c,$c2)}] [expr {max($d,$d2)}]
    magic::save $cl
    R short,cell $cl
    R short,spice [::itslope::layout::extract $cl [file join [pwd] ext]]
    R short,drc [::itslope::layout::drc_count $cl]
    # 2. a spacing cut: a met3 strip 0.15 um right of the VDDA lane (min 0.3)
    lassign [labelbox $mag VDDA] a b c d
    set cl [copycell itslope_mirror space]
    ::itslope::layout::paint_rect metal3 [expr {$c+0.15}] $b [expr {$c+0.45}] [expr {$b+2.0}]
    magic::save $cl
    R space,drc [::itslope::layout::drc_count $cl]
    R space,why [::itslope::layout::drc_why $cl]
    # 3. isolation of the comparator and the integrator: as built, with the
    #    p+ guard rings erased, with the deep n-well erased
    foreach cell $::lc_iso_cells {
        magic::load [file join $::lc_built $cell $cell]
        R iso,$cell,ok [::itslope::layout::check_isolation $cell [file join [pwd] iso]]
        foreach {tag layers} {noring {psubdiff psubdiffcont} nodnw {dnwell}} {
            # erase in a flat copy (the built cell is flat already)
            set cl [copycell $cell $tag]
            magic::select top cell
            magic::erase [join $layers ,]
            magic::select clear
            magic::save $cl
            R iso,$cell,$tag [::itslope::layout::check_isolation $cl [file join [pwd] iso]]
        }
    }
} e]} { puts "ITSLOPE-FAIL $e"; puts $::errorInfo }
close $out
quit -noprompt
