# spec.tcl -- the specification table (spec/spec.tsv) and the checker.
# Owns: ::itslope::spec::load, rows_for, check, format_table. Later stages only read the table;
# the limits were fixed at milestone M1 (see the file's header).
namespace eval ::itslope::spec {
    variable rows {}
    # Unit scale from the sizing's SI predictions to the table's units.
    variable scale {µA 1e6 µs 1e6 mm² 1.0 LSB 1.0 % 1.0 dB 1.0}
}

proc ::itslope::spec::path {} { file join $::itslope::root spec spec.tsv }

proc ::itslope::spec::load {{file ""}} {
    variable rows
    if {$file eq ""} { set file [path] }
    set fh [open $file]; fconfigure $fh -encoding utf-8; set text [read $fh]; close $fh
    set rows {}; set header {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$header eq ""} { set header $f; continue }
        if {[llength $f] != [llength $header]} {
            ::itslope::err SPEC 1 "$file: row '[lindex $f 0]' has [llength $f] fields, the header has [llength $header]"
        }
        set r [dict create]
        foreach h $header x $f { dict set r $h $x }
        lappend rows $r
    }
    return $rows
}

proc ::itslope::spec::rows_for {name} {
    set out {}
    foreach r [load] {
        if {[dict get $r applies] in [list both $name]} { lappend out $r }
    }
    return $out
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

# predicted NAME SIZING -> dict id -> value in the table's unit
proc ::itslope::spec::predicted {name s} {
    variable scale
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

proc ::itslope::spec::format_table {v s} {
    set name [dict get $v name]
    set pr [predicted $name $s]
    set rows [rows_for $name]
    set out "Spec table for $name ([dict get $v arch]-slope, [dict get $v bits] bits) -- [path], fixed at M1\n"
    append out "| Figure | Brief | Limit in force | Predicted (hand) | Pass | Conditions |\n|---|---|---|---|---|---|\n"
    foreach r $rows {
        set id [dict get $r id]
        set lim "[dict get $r limit] [dict get $r unit]"
        set lim [expr {[dict get $r kind] eq "min" ? ">= $lim" : ([dict get $r kind] eq "absmax" ? "|x| <= $lim" : "<= $lim")}]
        if {[dict get $r reason] ne "-"} { append lim " (revised)" }
        if {[dict exists $pr $id]} {
            set x [dict get $pr $id]
            set ps [expr {[pass $r $x] ? "pass" : "FAIL"}]
            set xs "[format %.3g $x] [dict get $r unit]"
        } else { set ps "-"; set xs "-" }
        append out "| [dict get $r figure] | [dict get $r brief] | $lim | $xs | $ps | [dict get $r conditions] |\n"
    }
    foreach r $rows {
        if {[dict get $r reason] ne "-"} { append out "\nRevised [dict get $r id]: [dict get $r reason]\n" }
    }
    return $out
}
