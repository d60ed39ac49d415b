# units.tcl -- SPICE engineering values: parse "4p", "200k", "10meg"/"10M" and format numbers back.
# Owns: ::itslope::units::parse, ::itslope::units::fmt. Suffixes follow SPICE, case-insensitive:
#   f p n u m k meg(=M... see below) g t ; "M" alone is read as mega (10M = 10e6) as users type it,
#   "m" is milli, "meg" is mega. A trailing unit letter string is ignored only for F, H, Ohm, V, A, s, Hz.
namespace eval ::itslope::units {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 M 1e6 g 1e9 t 1e12}
}

# parse VALUE ?WHAT? -> double; errors name WHAT and the value.
proc ::itslope::units::parse {value {what value}} {
    variable scale
    set v [string trim $value]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $v -> num suf]} {
        ::itslope::err UNITS 1 "$what '$value' is not a number (use e.g. 4p, 200k, 10meg, 1.8)"
    }
    set mult 1.0
    if {$suf ne ""} {
        set s $suf
        # strip a trailing unit name
        regsub -nocase {(ohm|hz|f|h|v|a|s)$} $s {} rest
        set found 0
        foreach cand [list $s $rest] {
            if {$cand eq ""} { set found 1; break }
            if {$cand eq "M"} { set mult 1e6; set found 1; break }
            set lc [string tolower $cand]
            if {$lc eq "meg"} { set mult 1e6; set found 1; break }
            if {[string length $lc] == 1 && [dict exists $scale $lc] && $lc ne "meg"} {
                set mult [dict get $scale $lc]; set found 1; break
            }
        }
        if {!$found} {
            ::itslope::err UNITS 2 "$what '$value' has unknown suffix '$suf' (allowed: f p n u m k meg M g t)"
        }
    }
    return [expr {double($num) * $mult}]
}

# fmt NUMBER ?UNIT? ?DIGITS? -> "4.00 pF"-style engineering text
proc ::itslope::units::fmt {x {unit ""} {digits 3}} {
    if {$x == 0} { return "0 $unit" }
    set prefixes {-15 f -12 p -9 n -6 µ -3 m 0 {} 3 k 6 M 9 G}
    set e [expr {int(floor(log10(abs($x)) / 3.0)) * 3}]
    if {$e < -15} { set e -15 } elseif {$e > 9} { set e 9 }
    set m [expr {$x / pow(10, $e)}]
    set p [dict get $prefixes $e]
    set s [format "%.${digits}g" $m]
    return [string trim "$s $p$unit"]
}

# spice NUMBER -> compact SPICE value for netlists (e.g. 4e-12 -> 4p)
proc ::itslope::units::spice {x} {
    if {$x == 0} { return 0 }
    foreach {e s} {9 g 6 meg 3 k 0 {} -3 m -6 u -9 n -12 p -15 f} {
        if {abs($x) >= pow(10,$e) * 0.9999999} {
            return "[format %.6g [expr {$x / pow(10,$e)}]]$s"
        }
    }
    return [format %.6g $x]
}
