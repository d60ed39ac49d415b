# tests/cases/bench_ota/common.tcl -- shared by bench_loopgain.test and bench_psrr.test: the meter10
# sizing, a cached run of a bench's short form, the planted fault (the OTA input pair at a tenth of
# its width), and the unmet-list lookup. Runs from the repository root (netlists under build/).
set ::bo::s [::itslope::sizing::run [::itslope::variant::load meter10 $::repo]]
proc ::bo::run {bench {opts {}} {conds {}}} {
    set key [list $bench $opts $conds]
    if {[info exists ::bo::cache($key)]} { return $::bo::cache($key) }
    set old [pwd]; cd $::repo
    try {
        if {$conds eq {}} { set conds [::itslope::bench::${bench}::conds $::bo::s short] }
        set tag [string map {" " _ "{" "" "}" ""} [join [concat $bench $opts] _]]
        set dir [file join $::repo build test bench_ota $tag]
        set t0 [clock milliseconds]
        set r [::itslope::bench::${bench}::run $::bo::s $dir $conds $opts]
        puts "  bench $bench $opts: [expr {([clock milliseconds]-$t0)/1000.0}] s"
    } finally { cd $old }
    set ::bo::cache($key) $r
}
# values of figure FIG (list of {corner/temp/vdd value})
proc ::bo::vals {recs fig} {
    set out {}
    foreach r $recs { if {[dict get $r fig] eq $fig} { lappend out [list "[dict get $r corner]/[dict get $r temp]/[dict get $r vdd]" [dict get $r value]] } }
    return $out
}
set ::bo::fault [list -fault [list {MN1 MN2} 0.1]]
set ::bo::tt [list [dict create corner tt temp 27 vdd 1.8]]
# spec/unmet.tsv: the listed measured value of (variant, row), or "" when not listed.
proc ::bo::unmet {variant row} {
    set fh [open [file join $::repo spec unmet.tsv]]; set lines [split [read $fh] \n]; close $fh
    foreach l $lines {
        if {[string match #* $l] || $l eq ""} continue
        set f [split $l \t]
        if {[lindex $f 0] eq $variant && [lindex $f 1] eq $row} { return [lindex $f 3] }
    }
    return ""
}
