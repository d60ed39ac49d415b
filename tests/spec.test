# spec.test -- the spec table keeps every row of the brief, the brief's figure beside the limit,
# and the hand analysis of both release variants meets it; a planted fault fails it.
source [file join [file dirname [info script]] common.tcl]
set ::rows [::itslope::spec::load]
set ::brief [file join $::repo .. shared brief.md]
testConstraint brief [file exists $::brief]

test spec-1.1 {ten rows, one per figure of the brief} -body { llength $::rows } -result 10
test spec-1.2 {the brief column is the brief's table, row by row, exactly} -constraints brief -body {
    set fh [open $::brief]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    set got {}
    foreach line [split $t \n] {
        if {[regexp {^> \| ([^|]+) \| ([^|]+) \|$} $line -> f g]} {
            set f [string trim $f]
            if {$f ne "Figure" && ![string match -* $f]} { lappend got [list $f [string trim $g]] }
        }
    }
    set want [lmap r $::rows { list [dict get $r figure] [dict get $r brief] }]
    expr {$got eq $want ? "same" : "differ: $got"}
} -result same
test spec-1.3 {only a row with a written reason differs from the brief's figure} -body {
    set odd {}
    foreach r $::rows {
        regexp {[0-9.]+} [dict get $r brief] bf
        if {$bf != [dict get $r limit] && [dict get $r reason] eq "-"} { lappend odd [dict get $r id] }
        if {$bf == [dict get $r limit] && [dict get $r reason] ne "-"} { lappend odd [dict get $r id] }
    }
    set odd
} -result {}
foreach n {meter10 housekeep8} {
    test spec-2.$n "hand analysis of $n meets every applicable row, or the row is in spec/unmet.tsv" -body {
        set s [::itslope::sizing::run [::itslope::variant::load $n $::repo]]
        set p [::itslope::spec::predicted $n $s]
        set listed [lmap u [::itslope::spec::load_unmet] { if {[dict get $u variant] eq $n} { dict get $u row } else continue }]
        set fails {}
        foreach r [::itslope::spec::rows_for $n] {
            set id [dict get $r id]
            if {![dict exists $p $id]} { lappend fails "$id:missing"; continue }
            if {![::itslope::spec::pass $r [dict get $p $id]] && $id ni $listed} { lappend fails "$id:[dict get $p $id]" }
        }
        set fails
    } -result {}
}
test spec-3.1 {planted fault: a 100 pF ramp capacitor blows the area row} -body {
    set d [scratch spec_big]
    ::itslope::variant::create big [list -arch single -bits 8 -mirror lvcascode -cint 100p] $d
    set s [::itslope::sizing::run [::itslope::variant::load big $d]]
    set p [::itslope::spec::predicted big $s]
    foreach r [::itslope::spec::rows_for big] { if {[dict get $r id] eq "area"} { set row $r } }
    list [format %.3f [dict get $p area]] [::itslope::spec::pass $row [dict get $p area]]
} -match glob -result {0.0* 0}
test spec-3.2 {kinds: min/max/absmax compare the right way} -body {
    list [::itslope::spec::pass {limit 50 kind min id x} 49] [::itslope::spec::pass {limit 50 kind min id x} 51] \
         [::itslope::spec::pass {limit 1 kind absmax id x} -1.1] [::itslope::spec::pass {limit 20 kind max id x} 19]
} -result {0 1 0 1}
test spec-3.3 {-spec prints the brief's figure beside the limit and the revision reason} -body {
    set t [::itslope::spec::format_table [::itslope::variant::load housekeep8 $::repo] $::h8s]
    list [string match {*| Gain error, housekeep8, untrimmed | 20% | |x| <= 35 % (revised) |*} $t] [string match {*Revised gain_housekeep8: *} $t]
} -setup { set ::h8s [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]] } -result {1 1}
cleanupTests
