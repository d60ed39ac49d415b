# variant.tcl -- the variant description: options, defaults, validation, load and save.
# Owns: the option table, ::itslope::variant::create (parse + validate + atomic write),
# ::itslope::variant::load, the variant file format (a Tcl dict, one key per line).
# A variant file is data, read with a safe interpreter, never sourced into the tool.
namespace eval ::itslope::variant {
    # option  kind  default(single)  default(dual)  help
    # kind: enum:<a|b>, int:<min>:<max>, eng:<min>:<max>:<unit>
    variable options {
        arch    enum:single|dual            {}      {}      "converter architecture (required)"
        bits    int:6:12                    8       10      "resolution in bits (release: 8 single, 10 dual)"
        mirror  enum:cascode|lvcascode|regulated lvcascode cascode "ramp / de-integration current mirror style"
        cint    eng:100f:100p:F             2p      4p      "integration capacitor (cap_mim_m3_1): ramp cap (single) or integrator cap (dual)"
        rint    eng:10k:100meg:Ohm          {}      200k    "integrator input resistor, res_xhigh_po (dual only)"
        fclk    eng:100k:50meg:Hz           10meg   10meg   "counter clock"
        vdd     eng:1.5:2.0:V               1.8     1.8     "nominal supply (analog and digital)"
        vddtol  eng:0:0.2:                  0.1     0.1     "supply tolerance, fraction"
        vinmin  eng:0:1.8:V                 0.3     0.3     "input range, low end"
        vinmax  eng:0:1.8:V                 1.3     1.3     "input range, high end"
        tmin    eng:-55:25:C                -40     -40     "lowest junction temperature, degC"
        tmax    eng:25:150:C                125     125     "highest junction temperature, degC"
    }
}

proc ::itslope::variant::option_names {} {
    variable options
    set n {}
    foreach {o k ds dd h} $options { lappend n -$o }
    return $n
}

proc ::itslope::variant::option_help {} {
    variable options
    set lines {}
    foreach {o k ds dd h} $options {
        set allowed [_allowed $k]
        lappend lines [format "  -%-7s %-28s %s (single: %s, dual: %s)" $o $allowed $h \
            [expr {$ds eq "" ? "-" : $ds}] [expr {$dd eq "" ? "-" : $dd}]]
    }
    return [join $lines \n]
}

proc ::itslope::variant::_allowed {kind} {
    set p [split $kind :]
    switch -- [lindex $p 0] {
        enum { return [join [split [lindex $p 1] |] ", "] }
        int  { return "[lindex $p 1]..[lindex $p 2]" }
        eng  { return "[lindex $p 1]..[lindex $p 2] [lindex $p 3]" }
    }
}

# Validate one option value against its kind; returns the normalised value.
proc ::itslope::variant::_check_value {opt kind value} {
    set p [split $kind :]
    switch -- [lindex $p 0] {
        enum {
            set allowed [split [lindex $p 1] |]
            if {$value ni $allowed} {
                ::itslope::err VARIANT 4 "-$opt '$value' is not one of [join $allowed {, }]"
            }
            return $value
        }
        int {
            lassign [lrange $p 1 2] lo hi
            if {![string is integer -strict $value]} {
                ::itslope::err VARIANT 5 "-$opt '$value' is not an integer (allowed $lo..$hi)"
            }
            if {$value < $lo || $value > $hi} {
                ::itslope::err VARIANT 6 "-$opt $value is outside the supported range $lo..$hi"
            }
            return [expr {int($value)}]
        }
        eng {
            lassign [lrange $p 1 3] lo hi unit
            set x [::itslope::units::parse $value -$opt]
            set l [::itslope::units::parse $lo]; set h [::itslope::units::parse $hi]
            if {$x < $l || $x > $h} {
                ::itslope::err VARIANT 6 "-$opt $value is outside the supported range $lo..$hi $unit"
            }
            return $value
        }
    }
}

# parse NAME ARGS -> variant dict (validated, defaults filled). Does not write.
proc ::itslope::variant::parse {name arglist} {
    variable options
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,31}$} $name]} {
        ::itslope::err VARIANT 1 "variant name '$name' is not a plain identifier (letter, then letters, digits, _; at most 32)"
    }
    set kinds [dict create]
    foreach {o k ds dd h} $options { dict set kinds $o $k }
    set given [dict create]
    set force 0
    for {set i 0} {$i < [llength $arglist]} {incr i} {
        set a [lindex $arglist $i]
        if {$a eq "-force"} { set force 1; continue }
        if {![string match -* $a] || ![dict exists $kinds [string range $a 1 end]]} {
            ::itslope::err VARIANT 2 "unknown option '$a' (allowed: [join [option_names] { }] -force)"
        }
        if {$i + 1 >= [llength $arglist]} {
            ::itslope::err VARIANT 3 "option '$a' needs a value ([_allowed [dict get $kinds [string range $a 1 end]]])"
        }
        set o [string range $a 1 end]
        set v [lindex $arglist [incr i]]
        dict set given $o [_check_value $o [dict get $kinds $o] $v]
    }
    if {![dict exists $given arch]} {
        ::itslope::err VARIANT 7 "-arch is required (single or dual)"
    }
    set arch [dict get $given arch]
    if {$arch eq "single" && [dict exists $given rint]} {
        ::itslope::err VARIANT 8 "-rint [dict get $given rint] applies to -arch dual only (single-slope has no integrator resistor)"
    }
    set v [dict create name $name]
    foreach {o k ds dd h} $options {
        if {[dict exists $given $o]} {
            dict set v $o [dict get $given $o]
        } else {
            set d [expr {$arch eq "single" ? $ds : $dd}]
            if {$d ne ""} { dict set v $o $d }
        }
    }
    _consistency $v
    return [list $v $force]
}

# Cross-option consistency that does not need sizing.
proc ::itslope::variant::_consistency {v} {
    set lo [::itslope::units::parse [dict get $v vinmin]]
    set hi [::itslope::units::parse [dict get $v vinmax]]
    set vdd [::itslope::units::parse [dict get $v vdd]]
    set tol [::itslope::units::parse [dict get $v vddtol]]
    if {$hi - $lo < 0.2} {
        ::itslope::err VARIANT 9 "input range -vinmin [dict get $v vinmin] .. -vinmax [dict get $v vinmax] is under the 0.2 V minimum span"
    }
    set vmin [expr {$vdd * (1 - $tol)}]
    if {$hi > $vmin - 0.2} {
        ::itslope::err VARIANT 10 "-vinmax [dict get $v vinmax] leaves under 0.2 V to the lowest supply [format %.3g $vmin] V"
    }
    if {$lo < 0.1} {
        ::itslope::err VARIANT 11 "-vinmin [dict get $v vinmin] is under the 0.1 V the ramp and switches need above ground"
    }
    if {[::itslope::units::parse [dict get $v tmin]] >= [::itslope::units::parse [dict get $v tmax]]} {
        ::itslope::err VARIANT 12 "-tmin [dict get $v tmin] is not below -tmax [dict get $v tmax]"
    }
}

proc ::itslope::variant::path {name {dir .}} { file join $dir variants $name.tcl }

# create NAME ARGS ?DIR? -> path written. Atomic: temp file then rename; an existing
# variant is never touched unless -force is given and everything validated.
proc ::itslope::variant::create {name arglist {dir .}} {
    lassign [parse $name $arglist] v force
    set f [path $name $dir]
    if {[file exists $f] && !$force} {
        ::itslope::err VARIANT 13 "variant '$name' exists at $f (use -force to replace it)"
    }
    file mkdir [file dirname $f]
    set tmp $f.tmp[pid]
    set fh [open $tmp w]
    puts $fh "# itslope variant $name -- written by: itslope new $name [join $arglist { }]"
    puts $fh "# Every option is written, defaults included, so the description is complete."
    puts $fh "# Options: [join [option_names] { }]"
    foreach {k val} $v { puts $fh [list $k $val] }
    close $fh
    file rename -force $tmp $f
    return $f
}

# load NAME ?DIR? -> validated dict. Reads from DIR/variants/NAME.tcl, then the repo's variants/.
proc ::itslope::variant::load {name {dir .}} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,31}$} $name]} {
        ::itslope::err VARIANT 1 "variant name '$name' is not a plain identifier (letter, then letters, digits, _; at most 32)"
    }
    set f [path $name $dir]
    if {![file exists $f]} {
        set g [path $name $::itslope::root]
        if {![file exists $g]} {
            ::itslope::err VARIANT 14 "no variant '$name': neither $f nor $g exists (create it with: itslope new $name -arch ...)"
        }
        set f $g
    }
    set fh [open $f]; set text [read $fh]; close $fh
    set d [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} n] || $n != 2} {
            ::itslope::err VARIANT 15 "$f: line '$line' is not 'key value'"
        }
        dict set d {*}$line
    }
    # Re-validate the stored values through the same parser.
    set args {}
    dict for {k val} $d { if {$k ne "name"} { lappend args -$k $val } }
    if {[dict exists $d name] && [dict get $d name] ne $name} {
        ::itslope::err VARIANT 16 "$f names variant '[dict get $d name]', not '$name'"
    }
    lassign [parse $name $args] v
    dict set v file $f
    return $v
}

# num V KEY -> numeric value of an option
proc ::itslope::variant::num {v key} { ::itslope::units::parse [dict get $v $key] -$key }
