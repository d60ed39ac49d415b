# spec_check.test -- the spec checker (tcl/spec.tcl) on planted results: rows by architecture,
# a failing measurement fails, a listed unmet row passes, a listed row that passes fails,
# an unmeasured row fails; units convert; the table shows brief, limit, worst, where and margin.
source [file join [file dirname [info script]] common.tcl]
set ::cases [file join $::repo tests cases spec_check]

# A results tree in a scratch dir from h.tsv, with EDIT applied: {drop ROW} {set ROW VALUE}
proc tree {name args} {
    set d [scratch spec_check/$name]
    set recs [::itslope::bench::read_tsv [file join $::cases h.tsv]]
    foreach {op row x} $args {
        switch -- $op {
            drop { set recs [lmap r $recs { expr {[dict get $r row] eq $row ? [continue] : $r} }] }
            set  { set recs [lmap r $recs { if {[dict get $r row] eq $row} { dict set r value $x }; set r }] }
        }
    }
    file mkdir [file join $d bench all]
    ::itslope::bench::write_tsv [file join $d bench all results.tsv] $recs
    return [file join $d bench]
}
proc unmet {name lines} {
    set f [file join [scratch spec_check/u_$name] unmet.tsv]
    set fh [open $f w]
    puts $fh "# test unmet list\nvariant\trow\tcorner\tmeasured\tlimit\twhy\tfix"
    foreach l $lines { puts $fh [join $l \t] }
    close $fh
    return $f
}
proc status {res} { lmap r [dict get $res rows] { list [dict get $r id] [dict get $r status] } }
set ::none [unmet none {}]

test spec_check-1.1 {rows by architecture: single gets 7 rows with the single INL/gain, no PSRR} -body {
    lmap r [::itslope::spec::rows_for housekeep8] { dict get $r id }
} -result {dnl inl_housekeep8 gain_housekeep8 i_analog ripple startup area}
test spec_check-1.2 {a dual variant the project has not seen (12 bits) gets the dual table with PSRR} -body {
    set d [scratch spec_check/new]
    ::itslope::variant::create other12 {-arch dual -bits 12 -cint 20p -rint 1meg} $d
    lmap r [::itslope::spec::rows_for [::itslope::variant::load other12 $d]] { dict get $r id }
} -result {dnl inl_meter10 gain_meter10 i_analog psrr ripple startup area}
test spec_check-1.3 {a bench may name the row by its figure key} -body {
    list [::itslope::spec::row_id housekeep8 inl] [::itslope::spec::row_id meter10 gain] [::itslope::spec::row_id housekeep8 psrr]
} -result {inl_housekeep8 gain_meter10 {}}
test spec_check-1.4 {units convert to the table's unit; a wrong dimension is an error} -body {
    list [::itslope::spec::convert 4.1e-6 A µA] [::itslope::spec::convert 31000 um2 mm²] [catch {::itslope::spec::convert 1 V µA} m] $m
} -result {4.1 0.031 1 {itslope SPEC-5: unit 'V' is not a unit of 'µA'}}

test spec_check-2.1 {every row measured and passing: ok} -body {
    set r [::itslope::spec::check housekeep8 -results [tree allpass] -unmet $::none -run 0]
    list [dict get $r ok] [status $r]
} -result {1 {{dnl PASS} {inl_housekeep8 PASS} {gain_housekeep8 PASS} {i_analog PASS} {ripple PASS} {startup PASS} {area PASS}}}
test spec_check-2.2 {the worst value, where, and margin of a row} -body {
    set r [::itslope::spec::check housekeep8 -results [tree allpass] -unmet $::none -run 0]
    set row [lindex [dict get $r rows] 3]
    list [dict get $row worst] [dict get $row where] [format %.2f [dict get $row margin]]
} -result {5.2 {ll/125C/1.98V, current/i_vdda} 44.80}
test spec_check-2.3 {absmax: a negative DNL is held by its magnitude} -body {
    set r [::itslope::spec::check housekeep8 -results [tree dnl set dnl -0.6] -unmet $::none -run 0]
    list [dict get $r ok] [lindex [status $r] 0]
} -result {0 {dnl FAIL}}
test spec_check-3.1 {planted failing measurement (63 uA) fails the check} -body {
    set r [::itslope::spec::check housekeep8 -results [tree fail set i_analog 63] -unmet $::none -run 0]
    list [dict get $r ok] [lindex [status $r] 3]
} -result {0 {i_analog FAIL}}
test spec_check-3.2 {the same failing row listed in the unmet file passes as UNMET} -body {
    set u [unmet listed [list {housekeep8 i_analog tt/27/1.98 63 50 {test} {test}}]]
    set r [::itslope::spec::check housekeep8 -results [tree fail2 set i_analog 63] -unmet $u -run 0]
    list [dict get $r ok] [lindex [status $r] 3]
} -result {1 {i_analog UNMET}}
test spec_check-3.3 {a listed row that now passes fails the check} -body {
    set u [unmet stale [list {housekeep8 area - 0.06 0.05 {test} {test}}]]
    set r [::itslope::spec::check housekeep8 -results [tree allpass2] -unmet $u -run 0]
    list [dict get $r ok] [lindex [status $r] 6] [dict get [lindex [dict get $r rows] 6] why]
} -result {0 {area FAIL} {listed in spec/unmet.tsv but passes: remove the line}}
test spec_check-3.4 {a listing for another variant does not excuse this one} -body {
    set u [unmet other [list {meter10 i_analog tt/27/1.98 63 50 {test} {test}}]]
    set r [::itslope::spec::check housekeep8 -results [tree fail3 set i_analog 63] -unmet $u -run 0]
    dict get $r ok
} -result 0
test spec_check-3.5 {an unmeasured row is a FAIL, not a skip -- listed or not} -body {
    set u [unmet unmeasured [list {housekeep8 startup - - 20 {test} {test}}]]
    set r1 [::itslope::spec::check housekeep8 -results [tree nostart drop startup] -unmet $::none -run 0]
    set r2 [::itslope::spec::check housekeep8 -results [tree nostart2 drop startup] -unmet $u -run 0]
    list [dict get $r1 ok] [lindex [status $r1] 5] [dict get $r2 ok] [lindex [status $r2] 5]
} -result {0 {startup FAIL} 0 {startup FAIL}}
test spec_check-3.6 {a measurement that is not a number fails its row} -body {
    set r [::itslope::spec::check housekeep8 -results [tree nan set ripple nan] -unmet $::none -run 0]
    list [dict get $r ok] [lindex [status $r] 4]
} -result {0 {ripple FAIL}}
test spec_check-4.1 {the printed table: brief's figure, limit in force, worst, margin, status} -body {
    set r [::itslope::spec::check housekeep8 -results [tree print set i_analog 63] -unmet $::none -run 0]
    set t [::itslope::spec::format_check $r]
    list [regexp {gain_housekeep8\s+20%\s+\|x\| <= 35 % \(revised\)\s+30.1\s+%\s+4.9\s+PASS} $t] \
         [regexp {i_analog\s+50 µA or less\s+<= 50 µA\s+63\s+µA\s+-13\s+FAIL} $t] [lindex [split $t \n] end]
} -result {1 1 {7 rows: 6 pass, 0 unmet (listed), 1 FAIL}}
test spec_check-5.1 {the repository's unmet list is well-formed and names only applicable rows} -body {
    set bad {}
    foreach u [::itslope::spec::load_unmet] {
        # sign-off checks outside the table (see the file's header): op:CELL:CORNER, signoff_smoke
        if {[regexp {^(op:itslope_[a-z]+:(tt|ss|ff|sf|fs)|signoff_smoke|ref_i_total)$} [dict get $u row]]} continue
        if {[::itslope::spec::row_id [dict get $u variant] [dict get $u row]] ne [dict get $u row]} { lappend bad $u }
    }
    set bad
} -result {}
cleanupTests
