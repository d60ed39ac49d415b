# area.tcl -- the `area` figure: the analog area of one converter, measured on its layout.
# Owns ::itslope::bench::area::{conds run}.
#
# The whole converter is laid out as `itslope layout NAME` does (layout/30_top.tcl: the analog cells
# in two rows around their routing channel, the control block placed and routed beside them); the
# analog box (cells + channel, up to the guard ring of the control block) is the row's figure, the
# digital block's box and the whole top's are recorded beside it. No ngspice: the "netlist" of the
# record is the layout. The layout goes to DIR/layout (a bench's own directory), so a check never
# overwrites build/NAME/layout.
namespace eval ::itslope::bench::area {}
::itslope::bench::register area "analog area of the whole converter from its top layout (cells + routing channel), digital and whole beside it"

proc ::itslope::bench::area::conds {s mode} { list [dict create corner - temp - vdd -] }

proc ::itslope::bench::area::run {s dir conds opts} {
    set t [::itslope::layout::top_run [dict get $s variant] [file join $dir layout]]
    set c [dict create corner - temp - vdd -]
    list [::itslope::bench::record area area [expr {[dict get $t analog_um2]*1e-6}] mm² $c -row area -source layout \
              -note "analog cells and their routing channel (layout/30_top.tcl; the layout in the bench's directory)"] \
         [::itslope::bench::record area area_digital [expr {[dict get $t digital_um2]*1e-6}] mm² $c -source layout \
              -note "control block inside its guard ring"] \
         [::itslope::bench::record area area_total [expr {[dict get $t total_um2]*1e-6}] mm² $c -source layout \
              -note "whole itslope_top"]
}
