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
::itslope::define_cmd_args bench {itslope bench NAME ?-bench B? ?-corners tt,ss,ff?} "Run ngspice benches for NAME. (not yet)"
::itslope::define_cmd_args report {itslope report NAME} "Fill the datasheet of NAME from the bench results. (not yet)"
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
        if {[dict exists $d external]} {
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

foreach c {bench report} {
    proc ::itslope::$c {args} [format {
        ::itslope::err CMD 9 "%s: not yet implemented in this release (see the open issues)"
    } $c]
}
