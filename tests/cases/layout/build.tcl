# tests/cases/layout/build.tcl -- Magic batch script for layout.test: draws
# every group, the dnwell-wrapped group, the planted faults; runs DRC,
# extraction and the isolation checks; writes results.tcl (set R(key) value).
# Run with the scratch directory as the working directory; argv: repo.
lappend auto_path [file join $::itslope_repo tcl]
package require itslope
namespace eval ::t { namespace path ::itslope::layout }
source [file join $::itslope_repo tests cases layout groups.tcl]
set out [open results.tcl w]
proc R {k v} { puts $::out [list set R($k) $v]; flush $::out }
proc writef {f s} { set h [open $f w]; puts $h $s; close $h }
proc cellbox {} { magic::select top cell; return [magic::box values] }
if {[catch {
    file mkdir ext
    # resistor arrays first: once drc(full) has run in this Magic session the
    # extraction loses res_xhigh_po devices (measured), so extract them before
    # any DRC and check them afterwards
    dict for {k p} $::resistors {
        set c [::itslope::layout::res_array $p [pwd]]
        R $k,cell $c
        ::itslope::layout::extract $c [file join [pwd] ext]
        writef $c.ref.spice [::itslope::layout::res_array_spice $p]
    }
    dict for {k p} $::resistors {
        set c [dict get [::itslope::layout::res_array_check $p] name]
        R $k,drc [::itslope::layout::drc_count $c]
        R $k,why [::itslope::layout::drc_why $c]
    }
    dict for {k p} $::groups {
        set t0 [exec date +%s%3N]
        set c [::itslope::layout::mos_group $p]
        R $k,cell $c
        R $k,drc [::itslope::layout::drc_count $c]
        R $k,why [::itslope::layout::drc_why $c]
        if {$k ne "bad_gap"} {
            ::itslope::layout::extract $c [file join [pwd] ext]
            writef $c.ref.spice [::itslope::layout::mos_group_spice $p]
        }
        R $k,cent [::itslope::layout::mos_group_centroids $c.mag $p]
        R $k,ms [expr {[exec date +%s%3N]-$t0}]
    }
    dict for {k p} $::caps {
        set c [::itslope::layout::mim_cap $p [pwd]]
        R $k,cell $c
        R $k,drc [::itslope::layout::drc_count $c]
        R $k,why [::itslope::layout::drc_why $c]
        ::itslope::layout::extract $c [file join [pwd] ext]
        writef $c.ref.spice [::itslope::layout::mim_cap_spice $p]
    }
    # planted short: a metal2 bridge between the DB and S tracks of nm_m
    set p [dict get $::groups nm_m]
    set c [dict get [::itslope::layout::mos_group_check $p] name]
    magic::load $c
    magic::save ${c}_short
    magic::load ${c}_short
    set tr [dict get [::itslope::layout::mos_group_plan [::itslope::layout::mos_group_check $p]] tracks]
    set ys [lmap t $tr {if {[lindex $t 0] ni {DB S} || [lindex $t 3] ne "below"} continue; lindex $t 1}]
    ::itslope::layout::paint_rect metal2 1.0 [tcl::mathfunc::min {*}$ys] 1.3 [tcl::mathfunc::max {*}$ys]
    magic::save ${c}_short
    R short,cell ${c}_short
    R short,drc [::itslope::layout::drc_count ${c}_short]
    ::itslope::layout::extract ${c}_short [file join [pwd] ext]
    # isolation: wrap nm_m in deep n-well, then remove ring / dnwell one at a time
    magic::load $c
    set w [::itslope::layout::dnwell_wrap $c]
    R dnw,cell $w
    R dnw,drc [::itslope::layout::drc_count $w]
    R dnw,why [::itslope::layout::drc_why $w]
    ::itslope::layout::extract $w [file join [pwd] ext]
    set f [open $c.ref.spice]; set s [read $f]; close $f
    writef $w.ref.spice [::itslope::layout::dnwell_wrap_spice $s $c]
    R iso,ok [::itslope::layout::check_isolation $w [file join [pwd] iso]]
    foreach {tag layers} {noring {psubdiff psubdiffcont} nodnw {dnwell}} {
        magic::load $w
        magic::save ${w}_$tag
        magic::load ${w}_$tag
        lassign [cellbox] a b cc d
        magic::box ${a}i ${b}i ${cc}i ${d}i
        magic::erase [join $layers ,]
        magic::save ${w}_$tag
        R iso,$tag [::itslope::layout::check_isolation ${w}_$tag [file join [pwd] iso]]
        magic::load $w
    }
    # the group without any wrap fails too
    magic::load $c
    R iso,bare [::itslope::layout::check_isolation $c [file join [pwd] iso]]
} e]} { puts "ITSLOPE-FAIL $e"; puts $::errorInfo }
close $out
quit -noprompt
