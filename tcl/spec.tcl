# spec.tcl -- the specification table (spec/spec.tsv), the list of unmet figures (spec/unmet.tsv)
# and the checker that holds every measured figure (the benches' results.tsv) against the table.
# Owns: ::itslope::spec::load, rows_for, applies, row_id, pass, predicted, format_table,
#       load_unmet, gather, evaluate, check, format_check. Numbered errors: SPEC-N.
# The limits were fixed at milestone M1 (see the table's header); rows apply by architecture.
namespace eval ::itslope::spec {
    variable rows {}
    # Unit scale from the sizing's SI predictions to the table's units.
    variable scale {µA 1e6 µs 1e6 mm² 1.0 LSB 1.0 % 1.0 dB 1.0}
    # Variants seen (name -> variant dict), so rows_for NAME works for a variant made elsewhere.
    variable known [dict create]
    # Units a record may carry, as factor to the SI base of their dimension (u = µ, 2 = ²).
    variable units {
        A {A 1} mA {A 1e-3} uA {A 1e-6} nA {A 1e-9}
        s {s 1} ms {s 1e-3} us {s 1e-6} ns {s 1e-9}
        V {V 1} mV {V 1e-3} uV {V 1e-6}
        m2 {m2 1} mm2 {m2 1e-6} um2 {m2 1e-12}
        LSB {LSB 1} % {% 1} dB {dB 1} ratio {ratio 1}
    }
}

# isnum X -> 1 for a finite number (not nan, not inf: `string is double` accepts both)
proc ::itslope::spec::isnum {x} {
    expr {[string is double -strict $x] && ![catch {expr {abs($x) < 1e300}} ok] && $ok}
}

proc ::itslope::spec::path {} { file join $::itslope::root spec spec.tsv }
# The unmet list: spec/unmet.tsv of the repository (ITSLOPE_UNMET names another file, for tests).
proc ::itslope::spec::unmet_path {} {
    if {[info exists ::env(ITSLOPE_UNMET)] && $::env(ITSLOPE_UNMET) ne ""} { return $::env(ITSLOPE_UNMET) }
    file join $::itslope::root spec unmet.tsv
}

# A tab-separated table with '#' comments and a header line -> list of dicts.
proc ::itslope::spec::_read_table {file what} {
    if {![file exists $file]} { ::itslope::err SPEC 3 "no $what file $file" }
    set fh [open $file]; fconfigure $fh -encoding utf-8; set text [read $fh]; close $fh
    set out {}; set header {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$header eq ""} { set header $f; continue }
        if {[llength $f] != [llength $header]} {
            ::itslope::err SPEC 1 "$file: row '[lindex $f 0]' has [llength $f] fields, the header has [llength $header]"
        }
        set r [dict create]
        foreach h $header x $f { dict set r $h $x }
        lappend out $r
    }
    return $out
}

proc ::itslope::spec::load {{file ""}} {
    variable rows
    if {$file eq ""} { set file [path] }
    set rows [_read_table $file spec]
    return $rows
}

# The variant dict for NAME (or a variant dict itself): from the workspace, the repository, or
# one seen before (predicted/check remember the variants they are given).
proc ::itslope::spec::_variant {nv} {
    variable known
    if {[llength $nv] > 1 && [dict exists $nv arch]} {
        dict set known [dict get $nv name] $nv
        return $nv
    }
    if {[dict exists $known $nv]} { return [dict get $known $nv] }
    set v [::itslope::variant::load $nv [pwd]]
    dict set known $nv $v
    return $v
}

# applies ROW VARIANT -> 1 if the row holds for the variant (by architecture: all | single | dual).
proc ::itslope::spec::applies {row v} {
    set a [dict get $row applies]
    switch -- $a {
        all { return 1 }
        single - dual { return [expr {[dict get $v arch] eq $a}] }
        default { ::itslope::err SPEC 4 "row [dict get $row id]: applies '$a' is not one of all single dual" }
    }
}

# rows_for NAME|VARIANT -> the rows of the variant's table (every variant gets the full table of its
# architecture: DNL, INL, gain, current, PSRR (dual), ripple, start-up, area).
proc ::itslope::spec::rows_for {nv} {
    set v [_variant $nv]
    set out {}
    foreach r [load] { if {[applies $r $v]} { lappend out $r } }
    return $out
}

# row_id NAME|VARIANT KEY -> the row id for a figure key (the 'predict' column: dnl inl gain i_analog
# psrr ripple startup area) or a row id; "" if the variant has no such row. Benches may record
# either `-row inl` or `-row inl_meter10`; the checker resolves both.
proc ::itslope::spec::row_id {nv key} {
    foreach r [rows_for $nv] {
        if {[dict get $r id] eq $key || [dict get $r predict] eq $key} { return [dict get $r id] }
    }
    return ""
}

# check ROW MEASURED -> 1 pass / 0 fail
proc ::itslope::spec::pass {row x} {
    set lim [dict get $row limit]
    switch -- [dict get $row kind] {
        max    { expr {$x <= $lim} }
        min    { expr {$x >= $lim} }
        absmax { expr {abs($x) <= $lim} }
        default { ::itslope::err SPEC 2 "row [dict get $row id]: unknown kind '[dict get $row kind]'" }
    }
}

# margin ROW X -> distance to the limit in the row's unit, positive when passing.
proc ::itslope::spec::margin {row x} {
    set lim [dict get $row limit]
    switch -- [dict get $row kind] {
        max    { expr {$lim - $x} }
        min    { expr {$x - $lim} }
        absmax { expr {$lim - abs($x)} }
    }
}

# predicted NAME SIZING -> dict id -> value in the table's unit
proc ::itslope::spec::predicted {name s} {
    variable scale
    if {[dict exists $s variant]} { _variant [dict get $s variant] }
    set out [dict create]
    foreach r [rows_for $name] {
        set k [dict get $r predict]
        if {![dict exists $s predict $k]} continue
        set p [dict get $s predict $k]
        set u [dict get $r unit]
        set f [expr {[dict exists $scale $u] ? [dict get $scale $u] : 1.0}]
        dict set out [dict get $r id] [expr {[dict get $p value]*$f}]
    }
    return $out
}

proc ::itslope::spec::limit_text {r} {
    set lim "[dict get $r limit] [dict get $r unit]"
    set lim [expr {[dict get $r kind] eq "min" ? ">= $lim" : ([dict get $r kind] eq "absmax" ? "|x| <= $lim" : "<= $lim")}]
    if {[dict get $r reason] ne "-"} { append lim " (revised)" }
    return $lim
}

proc ::itslope::spec::format_table {v s} {
    set name [dict get $v name]
    _variant $v
    set pr [predicted $name $s]
    set rows [rows_for $v]
    set out "Spec table for $name ([dict get $v arch]-slope, [dict get $v bits] bits) -- [path], fixed at M1\n"
    append out "| Figure | Brief | Limit in force | Predicted (hand) | Pass | Conditions |\n|---|---|---|---|---|---|\n"
    foreach r $rows {
        set id [dict get $r id]
        if {[dict exists $pr $id]} {
            set x [dict get $pr $id]
            set ps [expr {[pass $r $x] ? "pass" : "FAIL"}]
            set xs "[format %.3g $x] [dict get $r unit]"
        } else { set ps "-"; set xs "-" }
        append out "| [dict get $r figure] | [dict get $r brief] | [limit_text $r] | $xs | $ps | [dict get $r conditions] |\n"
    }
    foreach r $rows {
        if {[dict get $r reason] ne "-"} { append out "\nRevised [dict get $r id]: [dict get $r reason]\n" }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The unmet list and the checker.

# load_unmet ?FILE? -> list of dicts {variant row corner measured limit why fix}
proc ::itslope::spec::load_unmet {{file ""}} {
    if {$file eq ""} { set file [unmet_path] }
    set out {}
    foreach r [_read_table $file unmet] {
        foreach k {variant row} {
            if {![dict exists $r $k] || [dict get $r $k] eq ""} { ::itslope::err SPEC 6 "$file: a line has no '$k' field" }
        }
        lappend out $r
    }
    return $out
}

# Convert VALUE in unit FROM into unit TO (µ and ² written u and 2 too); errors on a mismatch.
proc ::itslope::spec::convert {value from to} {
    variable units
    set f [string map {µ u ² 2} $from]; set t [string map {µ u ² 2} $to]
    if {$f eq $t} { return $value }
    if {![dict exists $units $f] || ![dict exists $units $t]} {
        ::itslope::err SPEC 5 "cannot convert unit '$from' to '$to' (known: [join [dict keys $units] { }])"
    }
    lassign [dict get $units $f] df ff; lassign [dict get $units $t] dt ft
    if {$df ne $dt} { ::itslope::err SPEC 5 "unit '$from' is not a unit of '$to'" }
    expr {$value*$ff/$ft}
}

# gather DIR -> every record of DIR/*/results*.tsv (a bench's schematic and extracted results).
proc ::itslope::spec::gather {dir} {
    set recs {}
    foreach f [lsort [glob -nocomplain -directory $dir */results*.tsv]] {
        foreach r [::itslope::bench::read_tsv $f] {
            dict set r file $f
            lappend recs $r
        }
    }
    return $recs
}

proc ::itslope::spec::where {r} {
    set w "[dict get $r corner]/[dict get $r temp]C/[dict get $r vdd]V"
    if {[dict exists $r source] && [dict get $r source] ni {"" schematic}} { append w " [dict get $r source]" }
    if {[dict exists $r note] && [dict get $r note] ne ""} { append w " ([dict get $r note])" }
    return "$w, [dict get $r bench]/[dict get $r fig]"
}

# evaluate VARIANT RECORDS UNMET -> list of row results:
#   {id figure brief limit unit kind n worst where margin verdict status why values}
# verdict: pass | fail | unmeasured (the figure against the limit)
# status:  PASS | UNMET (fails, listed) | FAIL (fails, not listed) | FAIL (listed but passes) |
#          FAIL (unmeasured: no bench measures it)
proc ::itslope::spec::evaluate {v recs unmet} {
    set name [dict get $v name]
    set out {}
    foreach row [rows_for $v] {
        set id [dict get $row id]
        set unit [dict get $row unit]
        set mine {}; set bad {}
        foreach r $recs {
            if {![dict exists $r row] || [dict get $r row] eq ""} continue
            if {[row_id $v [dict get $r row]] ne $id} continue
            set x [dict get $r value]
            if {![isnum $x]} { lappend bad $r; continue }
            dict set r x [convert $x [dict get $r unit] $unit]
            lappend mine $r
        }
        set listed [lsearch -exact [lmap u $unmet { expr {[dict get $u variant] eq $name ? [dict get $u row] : ""} }] $id]
        set listed [expr {$listed >= 0}]
        set res [dict create id $id figure [dict get $row figure] brief [dict get $row brief] \
                     limit [limit_text $row] unit $unit kind [dict get $row kind] n [llength $mine] \
                     worst "" where "" margin "" values [lmap r $mine { dict get $r x }] listed $listed why ""]
        if {[llength $bad]} {
            dict set res verdict fail
            dict set res where "no number: [where [lindex $bad 0]] gave '[dict get [lindex $bad 0] value]'"
        } elseif {![llength $mine]} {
            dict set res verdict unmeasured
        } else {
            # the worst record: least margin
            set wr [lindex $mine 0]
            foreach r $mine { if {[margin $row [dict get $r x]] < [margin $row [dict get $wr x]]} { set wr $r } }
            dict set res worst [dict get $wr x]
            dict set res where [where $wr]
            dict set res margin [margin $row [dict get $wr x]]
            dict set res verdict [expr {[pass $row [dict get $wr x]] ? "pass" : "fail"}]
        }
        switch -- [dict get $res verdict]/$listed {
            pass/0       { dict set res status PASS }
            pass/1       { dict set res status FAIL; dict set res why "listed in spec/unmet.tsv but passes: remove the line" }
            fail/0       { dict set res status FAIL; dict set res why "fails and is not listed in spec/unmet.tsv" }
            fail/1       { dict set res status UNMET; dict set res why "fails; listed in spec/unmet.tsv" }
            unmeasured/0 - unmeasured/1 { dict set res status FAIL; dict set res why "no bench measures this row" }
        }
        lappend out $res
    }
    return $out
}

# check NAME ?-results DIR? ?-unmet FILE? ?-run 0|1? ?-jobs ...? -> dict {ok 0|1 rows ROWS ran BENCHES}
# -run 1 (default) first runs the short form of every registered bench whose results are
# missing or stale (::itslope::bench::stale); -run 0 only reads what is there.
proc ::itslope::spec::check {name args} {
    set o [dict merge [dict create -results "" -unmet "" -run 1] $args]
    dict for {k x} $o { if {$k ni {-results -unmet -run}} { ::itslope::err SPEC 7 "check: unknown option '$k' (allowed: -results -unmet -run)" } }
    set v [_variant [::itslope::variant::load $name [pwd]]]
    set dir [dict get $o -results]
    if {$dir eq ""} { set dir [file join [pwd] build $name bench] }
    set ran {}
    if {[dict get $o -run]} {
        set s [::itslope::sizing::run $v]
        foreach b [lsort [dict keys [::itslope::bench::benches]]] {
            set why [::itslope::bench::stale $s $b]
            if {$why eq ""} continue
            puts "check $name: running bench $b (short form; results $why)"; flush stdout
            ::itslope::bench::run_bench $s $b [dict create mode short]
            lappend ran $b
        }
    }
    set rows [evaluate $v [gather $dir] [load_unmet [dict get $o -unmet]]]
    set ok 1
    foreach r $rows { if {[dict get $r status] eq "FAIL"} { set ok 0 } }
    dict create ok $ok rows $rows ran $ran variant $v results $dir
}

proc ::itslope::spec::_num {x} { if {[isnum $x]} { format %.4g $x } else { return - } }

# format_check RESULT -> the table `make check` prints.
proc ::itslope::spec::format_check {res} {
    set v [dict get $res variant]
    set out "Spec check of [dict get $v name] ([dict get $v arch]-slope, [dict get $v bits] bits): results [dict get $res results]\n"
    append out [format "%-16s %-18s %-22s %10s %-6s %10s %-7s %s\n" row brief limit worst unit margin status "where / why"]
    set nf 0; set nu 0
    foreach r [dict get $res rows] {
        set w [dict get $r where]
        if {[dict get $r why] ne ""} { set w [expr {$w eq "" ? [dict get $r why] : "$w; [dict get $r why]"}] }
        append out [format "%-16s %-18s %-22s %10s %-6s %10s %-7s %s\n" [dict get $r id] [dict get $r brief] \
            [dict get $r limit] [_num [dict get $r worst]] [dict get $r unit] [_num [dict get $r margin]] [dict get $r status] $w]
        if {[dict get $r status] eq "FAIL"} { incr nf }
        if {[dict get $r status] eq "UNMET"} { incr nu }
    }
    append out "[llength [dict get $res rows]] rows: [expr {[llength [dict get $res rows]]-$nf-$nu}] pass, $nu unmet (listed), $nf FAIL"
    return $out
}
