# commands.tcl -- the `itslope` namespace ensemble and each subcommand's usage text.
# Owns: argument parsing at the command level, help, dispatch to the rooms.
namespace eval ::itslope {
    namespace export new sizing schematic layout bench report help
    namespace ensemble create -command ::itslope -subcommands {new sizing schematic layout bench report help} \
        -unknown ::itslope::_unknown
}

proc ::itslope::_unknown {ens sub args} {
    ::itslope::err CMD 1 "unknown subcommand '$sub' (allowed: new sizing schematic layout bench report help)"
}

::itslope::define_cmd_args new {itslope new NAME -arch single|dual ?-bits N? ?-mirror STYLE? ?-cint C? ?-rint R? ?...? ?-force?} \
    "Create variants/NAME.tcl in the current directory, every option written out. Options:\n[::itslope::variant::option_help]\n  -force   replace an existing variant"
::itslope::define_cmd_args sizing {itslope sizing NAME ?-spec? ?-quiet?} \
    "Print the hand analysis of variant NAME block by block (equations, sources, typical and worst corner, device sizes)\nand return the sizing dict. -spec prints the spec table with the brief's figure, the limit in force and the prediction.\n-quiet returns the dict without printing."
::itslope::define_cmd_args schematic {itslope schematic NAME} "Write one xschem .sch/.sym per cell under build/NAME/xschem, netlist each with xschem (kit xschemrc, .subckt top)\nand cross-check every netlist against the cell data read from the sizing dict."
::itslope::define_cmd_args layout {itslope layout NAME} "Run magic -dnull -noconsole to lay out every analog cell of NAME under build/NAME/layout, with drc(full),\nextraction and netgen LVS against the cell's netlist; fails (exit 1) if any cell has a DRC error or an LVS mismatch.\nThen builds the whole converter itslope_top (control block by OpenROAD) and prints its areas; sign-off: make signoff V=NAME."
::itslope::define_cmd_args bench {itslope bench NAME -bench B|all ?-corners LIST? ?-temps LIST? ?-vdd LIST? ?-mc N -seed S? ?-full? ?-source schematic|extracted? ?-vin V? ?-check?} \
    "Run ngspice bench B (or every registered bench: all; several: a list) on the xschem netlists of NAME,
in parallel (ITSLOPE_JOBS processes at once), under build/NAME/bench/B/ (decks, logs, results.tsv),
and print the measured figures. LIST: comma or space separated.
  -corners  tt ss ff sf fs (FETs), ll hh hl lh (R, C, pnp)     -temps  degC within the variant's range
  -vdd      volts within the variant's supply range           (a list not given: 27 degC / nominal
            supply where the bench's own conditions have it, else the bench's own values)
  -full     the full form (all corners, temperatures, supplies; >= 100 Monte Carlo runs) instead of
            the short form CI runs     -mc N -seed S  Monte Carlo runs and their fixed seed
  -source   extracted runs on the layout's extracted netlists (results-extracted.tsv)
  -vin V    input voltage for the benches that convert one input
  -check    then hold every figure against spec/spec.tsv (as make check V=NAME): row, brief, limit,
            worst measured and where, margin, PASS/UNMET/FAIL; benches whose results are missing or
            stale run first in short form; exits 1 on any FAIL. -check alone needs no -bench.
Benches: [join [lmap {b d} [::itslope::bench::benches] { format {%s (%s)} $b $d }] {; }]"
::itslope::define_cmd_args report {itslope report NAME ?-out DIR?} \
    "Fill the datasheet DIR/NAME.md (default datasheets/ of the repository) from the benches' results.tsv:
operating conditions, pins, every spec row with min/typ/max over the conditions run, limit, brief's figure,
margin, pass/fail and the netlist it came from, and the benches' small plots (DIR/NAME/*.png).
It runs no simulation: run the benches first (itslope bench NAME -bench all, or make check)."
::itslope::define_cmd_args help {itslope help ?CMD?} "Print the usage of CMD, or list the commands."

proc ::itslope::help {{cmd ""}} {
    variable usage
    if {$cmd eq ""} {
        set out "itslope $::itslope::version -- integrating ADC generator for SKY130\n"
        dict for {c u} $usage { append out [format "  %-40s\n" [lindex $u 0]] }
        append out "itslope help CMD prints one command's usage."
        return $out
    }
    if {![dict exists $usage $cmd]} {
        ::itslope::err CMD 2 "no command '$cmd' (allowed: [join [dict keys $usage] { }])"
    }
    lassign [dict get $usage $cmd] u d
    return "usage: $u\n$d"
}

proc ::itslope::new {args} {
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        ::itslope::err CMD 3 "new needs a variant NAME first ([lindex [dict get $::itslope::usage new] 0])"
    }
    set f [::itslope::variant::create [lindex $args 0] [lrange $args 1 end] [pwd]]
    return $f
}

proc ::itslope::sizing {args} {
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        ::itslope::err CMD 3 "sizing needs a variant NAME first ([lindex [dict get $::itslope::usage sizing] 0])"
    }
    set name [lindex $args 0]
    set spec 0; set quiet 0
    foreach a [lrange $args 1 end] {
        switch -- $a {
            -spec  { set spec 1 }
            -quiet { set quiet 1 }
            default { ::itslope::err CMD 4 "sizing: unknown option '$a' (allowed: -spec -quiet)" }
        }
    }
    set v [::itslope::variant::load $name [pwd]]
    set s [::itslope::sizing::run $v]
    if {!$quiet} {
        if {$spec} {
            puts [::itslope::spec::format_table $v $s]
        } else {
            puts [::itslope::sizing::report $s]
        }
    }
    return $s
}

proc ::itslope::schematic {args} {
    if {[llength $args] != 1 || [string match -* [lindex $args 0]]} {
        ::itslope::err CMD 3 "schematic needs exactly a variant NAME ([lindex [dict get $::itslope::usage schematic] 0])"
    }
    set name [lindex $args 0]
    set v [::itslope::variant::load $name [pwd]]
    set r [::itslope::schematic::run $v [file join [pwd] build $name xschem]]
    puts "itslope schematic $name: [dict size $r] cells in [file join [pwd] build $name xschem]"
    dict for {c d} $r {
        if {[dict exists $d external] && ![dict exists $d insts]} {
            puts [format "  %-20s symbol; netlist: transistor-level control block (Yosys + sky130_fd_sc_hd)" $c]
        } else {
            puts [format "  %-20s %3d instances  %s" $c [dict get $d insts] [dict get $d spice]]
        }
    }
    return $r
}

proc ::itslope::layout {args} {
    if {[llength $args] != 1 || [string match -* [lindex $args 0]]} {
        ::itslope::err CMD 3 "layout needs exactly a variant NAME ([lindex [dict get $::itslope::usage layout] 0])"
    }
    set name [lindex $args 0]
    set v [::itslope::variant::load $name [pwd]]
    set dir [file join [pwd] build $name layout]
    set r [::itslope::layout::run $v $dir]
    set bad {}
    puts [format "%-20s %5s %4s %5s %5s %9s %10s" cell drc lvs prop pins devices area_um2]
    dict for {c d} $r {
        set drc [dict get $d drc]; set m [dict get $d lvs_match]
        set pe [dict get $d property_errors]; set po [dict get $d pins_ok]
        puts [format "%-20s %5s %4s %5s %5s %4s/%-4s %10.0f" $c $drc $m $pe $po [dict get $d devices_lay] [dict get $d devices_sch] [dict get $d area_um2]]
        if {$drc != 0 || !$m || $pe != 0 || !$po || [dict get $d devices_lay] != [dict get $d devices_sch]} { lappend bad $c }
    }
    if {[llength $bad]} {
        ::itslope::err CMD 5 "layout $name: [join $bad {, }] not clean (DRC, LVS, properties, pins or device count); reports in $dir"
    }
    # the whole converter (tcl/layout/30_top.tcl); its checks: make signoff V=NAME
    set t [::itslope::layout::top_run $v $dir $r]
    set png [::itslope::layout::png_dir $dir [file join $dir png] itslope_top]
    puts [format "%-20s analog %.4f mm2 (spec row area: 0.05 max), digital %.4f mm2, whole %.4f mm2; %s" itslope_top \
        [expr {[dict get $t analog_um2]*1e-6}] [expr {[dict get $t digital_um2]*1e-6}] [expr {[dict get $t total_um2]*1e-6}] [dict get $png itslope_top]]
    dict set r itslope_top [dict remove $t plan ctrl cells]
    return $r
}

# A comma or space separated list.
proc ::itslope::_list {x} { lsearch -all -inline -not -exact [split $x ", "] "" }

proc ::itslope::bench {args} {
    set u [lindex [dict get $::itslope::usage bench] 0]
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        ::itslope::err CMD 3 "bench needs a variant NAME first ($u)"
    }
    set name [lindex $args 0]
    set o [dict create bench "" corners "" temps "" vdds "" mc "" seed "" full 0 source schematic vin "" check 0]
    set rest [lrange $args 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest a]
        switch -- $a {
            -full  { dict set o full 1; continue }
            -check { dict set o check 1; continue }
            -bench - -corners - -temps - -vdd - -mc - -seed - -source - -vin {}
            default { ::itslope::err CMD 10 "bench: unknown option '$a' (allowed: -bench -corners -temps -vdd -mc -seed -full -source -vin -check)" }
        }
        if {![llength $rest]} { ::itslope::err CMD 11 "bench: option $a needs a value ($u)" }
        set rest [lassign $rest x]
        dict set o [dict get {-bench bench -corners corners -temps temps -vdd vdds -mc mc -seed seed -source source -vin vin} $a] $x
    }
    set v [::itslope::variant::load $name [pwd]]
    set s [::itslope::sizing::run $v]
    # --- validate every value before anything runs ---
    set all [lsort [dict keys [::itslope::bench::benches]]]
    set bl [_list [dict get $o bench]]
    if {$bl eq "all"} { set bl $all }
    foreach b $bl {
        if {$b ni $all} { ::itslope::err CMD 12 "bench: unknown bench '$b' (allowed: all [join $all { }])" }
    }
    if {![llength $bl] && ![dict get $o check]} { ::itslope::err CMD 19 "bench: give -bench B (allowed: all [join $all { }]) or -check" }
    set ok_c [list {*}$::itslope::bench::fet_corners {*}$::itslope::bench::rc_corners]
    set corners [_list [dict get $o corners]]
    foreach c $corners {
        if {$c ni $ok_c} { ::itslope::err CMD 13 "bench: unknown corner '$c' (allowed: [join $ok_c { }])" }
    }
    set tmin [dict get $s val tmin]; set tmax [dict get $s val tmax]
    set temps [_list [dict get $o temps]]
    foreach x $temps {
        if {![::itslope::spec::isnum $x] || $x < $tmin || $x > $tmax} {
            ::itslope::err CMD 14 "bench: temperature '$x' is not a number of degC within the variant's range [::itslope::spec::_num $tmin]..[::itslope::spec::_num $tmax] (e.g. -40 27 125)"
        }
    }
    set lo [dict get $s val vddmin]; set hi [dict get $s val vddmax]
    set vdds [_list [dict get $o vdds]]
    foreach x $vdds {
        if {![::itslope::spec::isnum $x] || $x < $lo - 1e-9 || $x > $hi + 1e-9} {
            ::itslope::err CMD 15 "bench: supply '$x' is not a voltage within the variant's range [format %.3g $lo]..[format %.3g $hi] V"
        }
    }
    foreach k {mc seed} lim {10000 2147483647} {
        set x [dict get $o $k]
        if {$x ne "" && (![string is integer -strict $x] || $x < ($k eq "mc" ? 1 : 0) || $x > $lim)} {
            ::itslope::err CMD 16 "bench: -$k '$x' is not an integer in [expr {$k eq "mc" ? 1 : 0}]..$lim"
        }
    }
    if {[dict get $o source] ni {schematic extracted}} {
        ::itslope::err CMD 17 "bench: -source '[dict get $o source]' is not one of schematic extracted"
    }
    set vin [dict get $o vin]
    if {$vin ne ""} {
        if {[catch {::itslope::units::parse $vin -vin} vv] || $vv < 0 || $vv > $hi} {
            ::itslope::err CMD 18 "bench: -vin '$vin' is not a voltage within 0..[format %.3g $hi] V"
        }
        set vin $vv
    }
    # --- run ---
    set opts [dict create mode [expr {[dict get $o full] ? "full" : "short"}] source [dict get $o source] \
                  corners $corners temps $temps vdds $vdds]
    foreach k {mc seed} { if {[dict get $o $k] ne ""} { dict set opts $k [dict get $o $k] } }
    if {$vin ne ""} { dict set opts vin $vin }
    set errs {}
    set recs {}
    foreach b $bl {
        puts "itslope bench $name -bench $b ([dict get $opts mode] form, [dict get $opts source]): [::itslope::bench::results_dir $name $b]"
        flush stdout
        if {[catch {::itslope::bench::run_bench $s $b $opts} r ropt]} {
            if {[llength $bl] == 1} { return -options $ropt $r }
            puts "  bench $b failed: $r"
            lappend errs "$b: $r"
            continue
        }
        puts [format_records $s $r]
        lappend recs {*}$r
    }
    if {[dict get $o check]} {
        set res [::itslope::spec::check $name]
        puts [::itslope::spec::format_check $res]
        if {![dict get $res ok]} {
            ::itslope::err CMD 20 "check $name: [llength [lmap r [dict get $res rows] { expr {[dict get $r status] eq "FAIL" ? 1 : [continue]} }]] row(s) FAIL (table above; spec/unmet.tsv lists the accepted ones)"
        }
    }
    if {[llength $errs]} { ::itslope::err CMD 21 "bench: [llength $errs] bench(es) failed: [join $errs { | }]" }
    return $recs
}

# The records as the table `itslope bench` prints, with the row's limit and pass/fail.
proc ::itslope::format_records {s recs} {
    set v [dict get $s variant]
    set out [format "  %-22s %-16s %-5s %5s %5s %12s %-6s %-16s %s" figure row corner temp vdd value unit limit pass]
    foreach r $recs {
        set id [expr {[dict get $r row] eq "" ? "" : [::itslope::spec::row_id $v [dict get $r row]]}]
        set lim ""; set ps ""
        if {$id ne ""} {
            foreach row [::itslope::spec::rows_for $v] { if {[dict get $row id] eq $id} { set rr $row } }
            set lim [::itslope::spec::limit_text $rr]
            set x [dict get $r value]
            if {[::itslope::spec::isnum $x]} {
                set ps [expr {[::itslope::spec::pass $rr [::itslope::spec::convert $x [dict get $r unit] [dict get $rr unit]]] ? "pass" : "FAIL"}]
            } else { set ps FAIL }
        }
        set x [dict get $r value]
        append out \n[format "  %-22s %-16s %-5s %5s %5s %12s %-6s %-16s %s" [dict get $r fig] $id [dict get $r corner] \
            [dict get $r temp] [dict get $r vdd] [expr {[::itslope::spec::isnum $x] ? [format %.5g $x] : $x}] [dict get $r unit] $lim $ps]
        if {[dict get $r note] ne ""} { append out "  [dict get $r note]" }
    }
    return $out
}

proc ::itslope::report {args} {
    set u [lindex [dict get $::itslope::usage report] 0]
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        ::itslope::err CMD 3 "report needs a variant NAME first ($u)"
    }
    set name [lindex $args 0]
    set out [file join $::itslope::root datasheets]
    set rest [lrange $args 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest a]
        switch -- $a {
            -out {
                if {![llength $rest]} { ::itslope::err CMD 11 "report: option -out needs a directory ($u)" }
                set rest [lassign $rest out]
            }
            default { ::itslope::err CMD 10 "report: unknown option '$a' (allowed: -out)" }
        }
    }
    set f [::itslope::report::write $name $out]
    puts "itslope report $name: $f"
    return $f
}
