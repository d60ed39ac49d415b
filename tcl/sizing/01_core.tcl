# 01_core.tcl -- the sizing driver: corner sets, process-constant access, report lines,
# the device table that schematic and layout read, and ::itslope::sizing::run.
# Owns: the sizing dict's shape:
#   variant   the variant dict
#   blocks    ordered list of block names; block,<b>,lines -> report text lines
#   dev       cell -> instance -> {model M w W l L nf NF mult M ...}  (the one source of sizes)
#   val       key -> number   (every figure a later stage or the spec check reads)
#   predict   spec row id -> {value V unit U worst "corner text" note N}
#   notes     architecture decisions and parameter-fit messages
namespace eval ::itslope::sizing {
    variable S
}

# Process constant from the committed table (tech/sky130a_process.tsv) -- nothing from memory.
proc ::itslope::sizing::T {dev param {corner tt} {temp 27} {L ""}} {
    set a [list $dev $param -corner $corner -temp $temp]
    if {$L ne ""} { lappend a -L $L }
    ::itslope::tech::get {*}$a
}

# MOS helpers (square law with K', V_A from the table; weak-inversion floor on V_DSsat).
# W/L for current I at overdrive vov: (W/L) = 2 I / (K' vov^2)
proc ::itslope::sizing::wl_for {dev i vov L {corner tt} {temp 27}} {
    set kp [T $dev kp $corner $temp $L]
    expr {2.0*$i/($kp*$vov*$vov)}
}
proc ::itslope::sizing::rds {dev i L {corner tt} {temp 27}} { expr {[T $dev va $corner $temp $L]/$i} }
# g_m from the table's g_m/I_D at V_ov = 0.2 V scaled by the square law to the device's own
# overdrive, capped by the weak-inversion value: g_m = min(2 I / vov, gmid_wi I).
proc ::itslope::sizing::gm {dev i vov L {corner tt} {temp 27}} {
    set wi [T $dev gmid_wi $corner $temp $L]
    set si [expr {2.0/$vov}]
    expr {($si < $wi ? $si : $wi) * $i}
}
# V_DSsat: square-law vov, never below 4 U_T (weak inversion).
proc ::itslope::sizing::vdsat {vov temp} { expr {max($vov, 4.0*[::itslope::eq::ut $temp])} }

# Round a width to the 0.01 um grid (min 0.42 um), lengths to 0.01 um.
proc ::itslope::sizing::grid {x {min 0.42}} { expr {max($min, round($x*100.0)/100.0)} }

# Device record.
proc ::itslope::sizing::dev {cell inst model args} {
    variable S
    dict set S dev $cell $inst [dict create model $model {*}$args]
}
proc ::itslope::sizing::val {key value} { variable S; dict set S val $key $value; return $value }
proc ::itslope::sizing::getval {key} { variable S; dict get $S val $key }
proc ::itslope::sizing::say {block text} {
    variable S
    if {$block ni [dict get $S blocks]} { dict lappend S blocks $block }
    dict lappend S lines,$block $text
}
proc ::itslope::sizing::note {text} { variable S; dict lappend S notes $text }
proc ::itslope::sizing::predict {row value unit worst {note ""}} {
    variable S
    dict set S predict $row [dict create value $value unit $unit worst $worst note $note]
}

# Corner sets (design decisions, written out once):
#   mos   : tt/27/vdd, and the extremes ss/125/vdd_min, ff/-40/vdd_max, sf, fs at both temperatures
#   pass  : tt ll hh hl lh  (resistor, MIM capacitor and pnp move only in these sections)
proc ::itslope::sizing::mos_corners {v} {
    set tmin [::itslope::variant::num $v tmin]; set tmax [::itslope::variant::num $v tmax]
    set out {}
    foreach c {tt ss ff sf fs} { foreach t [list $tmin 27 $tmax] { lappend out [list $c $t] } }
    return $out
}
proc ::itslope::sizing::fmt {x {digits 3}} { format "%.${digits}g" $x }
proc ::itslope::sizing::eng {x unit {digits 3}} { ::itslope::units::fmt $x $unit $digits }

# run VARIANT -> sizing dict
proc ::itslope::sizing::run {v} {
    variable S
    variable _runs
    ::itslope::tech::load
    # The sizing is a function of the variant and the process table alone: a second call with
    # the same variant and table (same file, same mtime) returns the first result.
    set tf [::itslope::tech::source]
    set key [list $v $tf [file mtime $tf]]
    if {[info exists _runs($key)]} { set S $_runs($key); return $S }
    # memoised table look-ups of the reference's solver (sizing/10_reference.tcl): fresh per run
    variable _Tt; variable _rho
    array unset _Tt; array unset _rho
    set S [dict create variant $v blocks {} dev {} val {} predict {} notes {}]
    common $v
    reference $v
    if {[dict get $v arch] eq "dual"} { integrator $v }
    mirror $v
    comparator $v
    if {[dict get $v arch] eq "dual"} { ota $v }
    bias $v
    switches $v
    counter $v
    totals $v
    set _runs($key) $S
    return $S
}

# report SIZING -> text
proc ::itslope::sizing::report {s} {
    set v [dict get $s variant]
    set out "itslope sizing [dict get $v name]: [dict get $v arch]-slope, [dict get $v bits] bits, mirror [dict get $v mirror]\n"
    append out "Process constants: [::itslope::tech::source] (ngspice on sky130A; see tech/README.md)\n"
    append out "Sources: \[S\] Schmid/Huber Band 1 (shared/reference/000_*), \[H\] Heinz (001_*); eq. numbers are the documents' own.\n"
    if {[dict exists $s notes] && [llength [dict get $s notes]]} {
        append out "\n== Parameter fit and architecture decisions\n"
        foreach n [dict get $s notes] { append out "  * $n\n" }
    }
    foreach b [dict get $s blocks] {
        append out "\n== $b\n"
        foreach l [dict get $s lines,$b] { append out "  $l\n" }
    }
    append out "\n== Device sizes (the single source for schematic and layout)\n"
    dict for {cell insts} [dict get $s dev] {
        dict for {inst d} $insts {
            set parts {}
            dict for {k x} $d { if {$k ne "model" && $k ne "role"} { lappend parts "$k=$x" } }
            append out [format "  %-12s %-6s %-26s %s" $cell $inst [dict get $d model] [join $parts { }]]
            if {[dict exists $d role]} { append out "  ; [dict get $d role]" }
            append out \n
        }
    }
    append out "\n== Predicted spec rows (see: itslope sizing [dict get $v name] -spec)\n"
    dict for {row p} [dict get $s predict] {
        append out [format "  %-14s %10s %-6s worst at %s %s\n" $row [fmt [dict get $p value]] [dict get $p unit] [dict get $p worst] [dict get $p note]]
    }
    return $out
}
