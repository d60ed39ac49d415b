source [file join [file dirname [info script]] common.tcl]
# schematic.test -- the xschem writer (tcl/schematic/10_xschem.tcl): every cell of both release
# variants written, netlisted by xschem in batch and cross-checked against the cell data;
# committed views/NAME not stale; a -cint change reaches the .sch and the netlist; a subcell
# (a cell instantiating another cell); planted faults: a changed W, a moved label, a missing
# symbol, a missing xschem, an edited committed view, a changed subcell connection.

testConstraint xs [expr {[testConstraint xschem] && [testConstraint pdk]}]

namespace eval ::schtest {
    variable runs [dict create]
}
# Run the writer once per variant (dict or release name) into a scratch dir; cache the result.
proc ::schtest::run {key v} {
    variable runs
    if {![dict exists $runs $key]} {
        set d [scratch schematic_$key]
        set t0 [clock milliseconds]
        set r [::itslope::schematic::run $v $d]
        dict set runs $key [list $d $r [expr {[clock milliseconds]-$t0}]]
    }
    return [dict get $runs $key]
}
proc ::schtest::cells {name {dir ""}} {
    if {$dir eq ""} { set dir $::repo }
    ::itslope::schematic::cells [::itslope::sizing::run [::itslope::variant::load $name $dir]]
}
proc ::schtest::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc ::schtest::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# error code of a script: {} when it succeeds, else "MODULE NUM"
proc ::schtest::code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [lrange [dict get $opts -errorcode] 1 2]
    }
    return {}
}

# --- 1: release variants: every cell written, netlisted, cross-checked ---
foreach {id name} {1.1 housekeep8 1.2 meter10} {
    test schematic-$id "$name: every cell written and netlisted, xschem's instance count equals the data's" -constraints xs -body {
        lassign [::schtest::run $name $name] d r ms
        set c [::schtest::cells $name]
        set bad {}
        dict for {cell info} $r {
            if {[dict exists $info external]} continue
            set want [llength [dict get $c $cell insts]]
            if {[dict get $info insts] != $want} { lappend bad "$cell [dict get $info insts]!=$want" }
            foreach k {sch sym spice} {
                if {![file size [dict get $info $k]]} { lappend bad "$cell $k empty" }
            }
        }
        list [lsort [dict keys $r]] $bad
    } -result [list [lsort [dict keys [::schtest::cells $name]]] {}]
}

test schematic-1.3 "each cell's .sym has one pin per port, in port order" -constraints xs -body {
    lassign [::schtest::run meter10 meter10] d
    set c [::schtest::cells meter10]
    set bad {}
    dict for {cell x} $c {
        set pins [dict keys [dict get [::itslope::schematic::_symread [file join $d $cell.sym]] pins]]
        if {$pins ne [dict get $x ports]} { lappend bad "$cell: $pins" }
    }
    set bad
} -result {}

test schematic-1.4 "the .sch: one port pin per port, every terminal reached by a label or a wire (no net named by xschem), wires drawn" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set c [::schtest::cells housekeep8]
    set bad {}
    dict for {cell x} $c {
        if {[dict exists $x external]} continue
        set t [::schtest::slurp [file join $d $cell.sch]]
        set np [regexp -all -line {^C \{(i|o|io)pin\.sym\}} $t]
        set nw [regexp -all -line {^N } $t]
        set nl [::schtest::slurp [file join $d $cell.spice]]
        if {$np != [llength [dict get $x ports]]} { lappend bad "$cell ports $np" }
        if {[regexp -line {^X.*\mnet\d+\M} $nl]} { lappend bad "$cell: a net named by xschem" }
        set nkit [llength [lsearch -all -index 1 [dict get $x insts] sky130_fd_pr__*]]
        if {$nkit > 3 && $nw < 3} { lappend bad "$cell: $nw wires" }
    }
    set bad
} -result {}

test schematic-1.5 "planted: one label taken out of a resistor string -> xschem names the net itself, the cross-check fails" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set c [::schtest::cells housekeep8]
    set e [scratch schematic_nolabel]
    foreach f [glob -directory $d *.sch *.sym] { file copy $f $e }
    set f [file join $e itslope_ref.sch]
    set lines [split [::schtest::slurp $f] \n]
    set i [lsearch -regexp $lines {^C \{lab_pin\.sym\} .* lab=R\w+_n3\}$}]
    ::schtest::spit $f [join [lreplace $lines $i $i] \n]
    set nl [::itslope::schematic::netlist itslope_ref $e]
    list [expr {$i > 0}] [regexp -line {^X.*\mnet\d+\M} [::schtest::slurp $nl]] [::schtest::code {::itslope::schematic::crosscheck $c itslope_ref $nl $e}]
} -result {1 1 {SCH 27}}

# --- 2: committed views are not stale ---
foreach {id name} {2.1 housekeep8 2.2 meter10} {
    test schematic-$id "views/$name equals a fresh write (run ::itslope::schematic::update_views after a sizing change)" -constraints xs -body {
        lassign [::schtest::run $name $name] d
        ::itslope::schematic::views_diff $name $d
    } -result {}
}

test schematic-2.3 "planted: an edited committed view (one W) is reported stale" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set vd [scratch schematic_view_edit]
    foreach f [glob -directory [::itslope::schematic::views_dir housekeep8] *] { file copy $f $vd }
    set f [file join $vd itslope_mirror.sch]
    set t [::schtest::slurp $f]
    set n [regsub {(name=MP1 W=)[0-9.]+} $t {\10.99} t]
    ::schtest::spit $f $t
    list $n [::itslope::schematic::views_diff housekeep8 $d $vd]
} -result {1 {{itslope_mirror.sch differs from views/housekeep8}}}

test schematic-2.4 "planted: a view file no longer generated, and a missing one, are reported" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set vd [scratch schematic_view_extra]
    foreach f [glob -directory [::itslope::schematic::views_dir housekeep8] *] { file copy $f $vd }
    file copy [file join $vd itslope_cmp.sym] [file join $vd itslope_old.sym]
    file delete [file join $vd itslope_ref.sch]
    lsort [::itslope::schematic::views_diff housekeep8 $d $vd]
} -result {{itslope_old.sym in views/housekeep8 but no longer generated} {itslope_ref.sch missing in views/housekeep8}}

# --- 3: planted faults in the schematic/netlist are caught by the cross-check ---
test schematic-3.1 "planted: W changed in xschem's netlist -> cross-check SCH-27 names it" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set c [::schtest::cells housekeep8]
    set f [file join $d itslope_cmp.spice]
    set g [file join [scratch schematic_w] itslope_cmp.spice]
    set t [::schtest::slurp $f]
    regexp -line {^XMN1 .* W=(\S+)} $t -> w0
    set w1 [expr {$w0 + 0.05}]
    set n [regsub -line {^(XMN1 .* W=)\S+} $t "\\1$w1" t]
    ::schtest::spit $g $t
    set code [::schtest::code {::itslope::schematic::crosscheck $c itslope_cmp $g $d}]
    catch {::itslope::schematic::crosscheck $c itslope_cmp $g $d} msg
    list $n $code [string match "*XMN1: W=$w1 in xschem, W=$w0 in the data" $msg]
} -result {1 {SCH 27} 1}

test schematic-3.2 "planted: a gate label moved to another net in the .sch -> xschem netlist fails the cross-check" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set c [::schtest::cells housekeep8]
    set e [scratch schematic_net]
    foreach f [glob -directory $d *.sch *.sym] { file copy $f $e }
    set f [file join $e itslope_mirror.sch]
    # MP1's gate label (the lab_pin lines after MP1's own line) IN -> VB
    set lines [split [::schtest::slurp $f] \n]
    set i [lsearch -regexp $lines {name=MP1 }]
    set n 0
    while {[string match "C {lab_pin.sym}*" [lindex $lines [incr i]]]} {
        if {[string match "*lab=IN\}" [lindex $lines $i]]} {
            lset lines $i [string range [lindex $lines $i] 0 end-3]VB\}; incr n; break
        }
    }
    ::schtest::spit $f [join $lines \n]
    set nl [::itslope::schematic::netlist itslope_mirror $e]
    catch {::itslope::schematic::crosscheck $c itslope_mirror $nl $e} msg
    list $n $msg
} -result {1 {itslope SCH-27: cell itslope_mirror instance XMP1 pin G: net VB in xschem, IN in the data}}

test schematic-3.3 "planted: an unknown symbol in the .sch -> SCH-22 (IS MISSING)" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set e [scratch schematic_missing]
    foreach f [glob -directory $d *.sch *.sym] { file copy $f $e }
    set f [file join $e itslope_cmp.sch]
    ::schtest::spit $f [string map {sky130_fd_pr/nfet_01v8.sym sky130_fd_pr/nfet_01v9.sym} [::schtest::slurp $f]]
    ::schtest::code {::itslope::schematic::netlist itslope_cmp $e}
} -result {SCH 22}

test schematic-3.4 "no xschem on PATH -> SCH-19, one line" -constraints pdk -body {
    set old $::env(PATH)
    set ::env(PATH) /nonexistent
    unset -nocomplain ::auto_execs
    set code [::schtest::code {::itslope::schematic::netlist itslope_cmp [scratch schematic_noxs]}]
    set ::env(PATH) $old
    unset -nocomplain ::auto_execs
    set code
} -result {SCH 19}

test schematic-3.5 "planted: a port missing from the xschem netlist's .subckt line -> SCH-27" -constraints xs -body {
    lassign [::schtest::run housekeep8 housekeep8] d
    set c [::schtest::cells housekeep8]
    set g [file join [scratch schematic_port] itslope_ref.spice]
    ::schtest::spit $g [regsub -line {^(\.subckt itslope_ref .*) IO3$} [::schtest::slurp [file join $d itslope_ref.spice]] {\1}]
    ::schtest::code {::itslope::schematic::crosscheck $c itslope_ref $g $d}
} -result {SCH 27}

# --- 4: a cell that instantiates other cells (the later top/integrator cells) ---
proc ::schtest::hier {} {
    set c [::schtest::cells housekeep8]
    dict set c itslope_top [dict create ports {VDDA VSSA I O Q} insts {
        {UM itslope_mirror {} {VDDA VSSA I O VB} any}
        {UC itslope_cmp {} {VDDA VSSA O I O I AZ CLK IB Q} any}
        {MX sky130_fd_pr__nfet_01v8 {W 1 L 0.15 nf 1 mult 1} {Q AZ VSSA VSSA} any}}]
    return $c
}
test schematic-4.1 "subcells: netlist of a cell of cells cross-checks, and a changed subcell connection in the data fails" -constraints xs -body {
    set c [::schtest::hier]
    set d [scratch schematic_hier]
    set order [::itslope::schematic::write $c $d]
    set n [::itslope::schematic::crosscheck $c itslope_top [::itslope::schematic::netlist itslope_top $d] $d]
    set t [::schtest::slurp [file join $d itslope_top.sch]]
    # the data now says UM's OUT goes to Q: the (unchanged) schematic no longer agrees
    set c2 $c
    dict set c2 itslope_top insts [lreplace [dict get $c itslope_top insts] 0 0 {UM itslope_mirror {} {VDDA VSSA I Q VB} any}]
    catch {::itslope::schematic::crosscheck $c2 itslope_top [file join $d itslope_top.spice] $d} msg
    list [lindex $order end] $n [regexp {C \{itslope_mirror.sym\}} $t] $msg
} -result {itslope_top 3 1 {itslope SCH-27: cell itslope_top instance XUM pin OUT: net O in xschem, Q in the data}}

# --- 5: parameter propagation: a -cint change reaches the .sch and xschem's netlist ---
proc ::schtest::changed {name args} {
    set sd [scratch schematic_var_$name]
    ::itslope::variant::create $name [concat $args -force] $sd
    set v [::itslope::variant::load $name $sd]
    set c0 [::schtest::cells $name]
    set c1 [::itslope::schematic::cells [::itslope::sizing::run $v]]
    # instances (matched by name) whose parameters changed: cell inst model key old new
    set ch {}
    dict for {cell x} $c1 {
        # a cell that is new (e.g. the control block renamed for a new integrate length) has no old values
        if {![dict exists $c0 $cell]} continue
        set old [dict create]
        foreach j [dict get $c0 $cell insts] { dict set old [lindex $j 0] [lindex $j 2] }
        foreach i [dict get $x insts] {
            if {![dict exists $old [lindex $i 0]]} continue
            foreach {k val} [lindex $i 2] {
                set o [dict get $old [lindex $i 0] $k]
                if {$o != $val} { lappend ch [list $cell [lindex $i 0] [lindex $i 1] $k $o $val] }
            }
        }
    }
    # cells whose data changed at all
    set cc [lmap cell [dict keys $c1] { expr {[dict exists $c0 $cell] && [dict get $c1 $cell] eq [dict get $c0 $cell] ? [continue] : "$cell.sch"} }]
    return [list $v $ch $cc]
}
proc ::schtest::propagated {key v ch} {
    lassign [::schtest::run $key $v] d r
    set bad {}; set n 0
    foreach x $ch {
        lassign $x cell inst model k old new
        set sch [::schtest::slurp [file join $d $cell.sch]]
        set net [::schtest::slurp [file join $d $cell.spice]]
        set view [::schtest::slurp [file join [::itslope::schematic::views_dir [dict get $v name]] $cell.sch]]
        set pk [expr {$k in {mult MF} ? "m" : $k}]
        if {![regexp "name=$inst \[^\n\]*\\m$k=$new\\M" $sch]} { lappend bad "$inst $k=$new not in .sch" }
        if {![regexp -line "^X$inst .*\\m$pk=$new\\M" $net]} { lappend bad "$inst $pk=$new not in netlist" }
        if {![regexp "name=$inst \[^\n\]*\\m$k=$old\\M" $view]} { lappend bad "$inst $k=$old not in the view" }
        incr n
    }
    list $n $bad [expr {[llength [::itslope::schematic::views_diff [dict get $v name] $d]] > 0}]
}
test schematic-5.1 "meter10 -cint 3p: C_int and the auto-zero cap W/L change, and reaches .sch and netlist, unlike the view" -constraints xs -body {
    lassign [::schtest::changed meter10 -arch dual -bits 10 -cint 3p -rint 200k -mirror cascode] v ch
    set caps [lsearch -all -inline -index 2 $ch sky130_fd_pr__cap_mim_m3_1]
    lassign [::schtest::propagated meter10_cint3p $v $caps] n bad stale
    list [expr {$n >= 2}] $bad $stale [lsort -unique [lmap x $caps {lindex $x 1}]]
} -result {1 {} 1 {CAZ1 CAZ2 CC CINT CL1 CL2}}

# Views that differ from a fresh write of the changed variant must be exactly the cells whose data
# changed (the run itself has cross-checked every netlist against the new data).
proc ::schtest::samecells {name key v ch cc} {
    lassign [::schtest::run $key $v] d
    set diff {}
    foreach x [::itslope::schematic::views_diff $name $d] {
        if {[regexp {^(\S+\.sch) differs} $x -> f]} { lappend diff $f }
    }
    # an external cell (the control block) has a symbol but no .sch to compare
    set cc [lmap f $cc { expr {[string match itslope_ctrl_* $f] ? [continue] : $f} }]
    puts "schematic.test: $key changes [llength $ch] parameters, cells {$cc}"
    list [expr {[lsort $diff] eq [lsort $cc] ? "same" : "views differ in {$diff}, data in {$cc}"}] \
        [lindex [::schtest::propagated $key $v $ch] 1]
}
test schematic-5.2 "housekeep8 -cint 3p: exactly the cells whose data changed differ from the views (none today: the ramp cap is not yet in a cell)" -constraints xs -body {
    lassign [::schtest::changed housekeep8 -arch single -bits 8 -mirror lvcascode -cint 3p] v ch cc
    ::schtest::samecells housekeep8 housekeep8_cint3p $v $ch $cc
} -result {same {}}

test schematic-5.3 "housekeep8 -fclk 5meg: the comparator (auto-zero and latch sizing), the bias divider and the reference's V_r0 copies (their bound follows the preamp's R_L C) change, and only they differ from the views (the auto-zero length in clocks stays 7: the top keeps its control block)" -constraints xs -body {
    lassign [::schtest::changed housekeep8 -arch single -bits 8 -mirror lvcascode -fclk 5meg] v ch cc
    list [lsort $cc] {*}[::schtest::samecells housekeep8 housekeep8_fclk5 $v $ch $cc]
} -result {{itslope_bias.sch itslope_cmp.sch itslope_ref.sch} same {}}

# --- 7: the control block as sky130_fd_sc_hd instances (11_ctrl_sch.tcl) ---
test schematic-7.1 "control block: a real .sch; xschem's netlist has every Yosys cell, the top netlist holds them" -constraints {xs yosys} -body {
    set bad {}
    foreach name {housekeep8 meter10} {
        lassign [::schtest::run $name $name] d r
        set c [::schtest::cells $name]
        set cell [lsearch -inline [dict keys $c] itslope_ctrl_*]
        set info [dict get $r $cell]
        set syn [::itslope::schematic::ctrl_synth_result $cell [file join $d digital]]
        if {[dict get $info insts] != [dict get $syn cells] || [dict get $syn cells] < 40} { lappend bad "$name [dict get $info insts]/[dict get $syn cells]" }
        # the top's netlist: the control block's subckt with one stdcell line per cell
        set t [::schtest::slurp [file join $d itslope_top.spice]]
        regexp "\n\\.subckt $cell \[^\n\]*\n(.*?)\n\\.ends" $t -> body
        set n [regexp -all -line {^X\S+ .* sky130_fd_sc_hd__\w+\s*$} $body]
        if {$n != [dict get $syn cells]} { lappend bad "$name top: $n stdcell lines" }
        # power pins on the digital supplies only
        if {[regexp -line {^X\S+ .*VDDA.* sky130_fd_sc_hd__} $body]} { lappend bad "$name: VDDA on a stdcell" }
    }
    set bad
} -result {}

test schematic-7.2 "control block: the stdcell symbols netlist pins in the kit's .subckt order, power on VDDD/VSSD" -constraints {xs yosys} -body {
    lassign [::schtest::run meter10 meter10] d r
    set cell [lsearch -inline [dict keys $r] itslope_ctrl_*]
    set t [::schtest::slurp [dict get $r $cell spice]]
    regsub -all {\n\+} $t { } t
    set lib [::itslope::digital::cell_pins]
    set bad {}; set n 0
    foreach line [regexp -all -inline -line {^X\S+ .* sky130_fd_sc_hd__\w+$} $t] {
        set w [regexp -all -inline {\S+} $line]
        set pins [dict get $lib [lindex $w end]]
        foreach p $pins net [lrange $w 1 end-1] {
            if {($p in {VPWR VPB} && $net ne "VDDD") || ($p in {VGND VNB} && $net ne "VSSD")} { lappend bad "[lindex $w 0] $p=$net" }
        }
        if {[llength $pins] != [llength $w]-2} { lappend bad "[lindex $w 0] pin count" }
        incr n
    }
    list [expr {$n > 40}] $bad
} -result {1 {}}

proc ::schtest::ctrl_sim {d cell} {
    set t [::schtest::slurp [file join $d $cell.spice]]
    regsub -all {\n\+} $t { } t
    regexp -line "^\\.subckt $cell (.*)$" $t -> ports
    set l [list "* itslope schematic.test: control block from xschem's netlist, kit cells" {*}[::itslope::digital::model_lines tt fast]]
    lappend l ".include [::itslope::digital::cell_lib_spice]" ".include [file join $d $cell.spice]"
    lappend l "VDDD VDDD 0 1.8" "VSSD VSSD 0 0" "VCLK clk 0 PULSE(1.8 0 0 100p 100p 49.9n 100n)" \
        "VRST rst_n 0 PWL(0 0 120n 0 121n 1.8)" "VSTART start 0 PWL(0 0 230n 0 231n 1.8 330n 1.8 331n 0)" "VCMP cmp 0 1.8" \
        "XC $ports $cell" ".tran 1n 800n 0 10n" ".control" "run" \
        "meas tran az0 max v(az) from=10n to=200n" "meas tran az1 max v(az) from=300n to=800n" \
        "meas tran c0 max v(code_0) from=300n to=800n" "echo \"RES \$&az0 \$&az1 \$&c0\"" ".endc" ".end"
    set sd [scratch schematic_ctrlsim_[file tail $d]]
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $sd .spiceinit]
    ::schtest::spit [file join $sd ck.sp] [join $l \n]\n
    set here [pwd]; cd $sd
    catch {exec ngspice -b ck.sp 2>@1} out
    cd $here
    if {![regexp -line {^RES (\S+) (\S+) (\S+)} $out -> a0 a1 c0]} { return "no result" }
    # az low in reset, high after start, the phase timer (code_0) counting
    list [expr {$a0 < 0.2}] [expr {$a1 > 1.6}] [expr {$c0 > 1.6}]
}
test schematic-7.3 "control block: xschem's netlist with the kit's sky130_fd_sc_hd.spice simulates (reset, start -> az, timer counts)" -constraints {xs yosys ngspice} -body {
    lassign [::schtest::run housekeep8 housekeep8] d r
    ::schtest::ctrl_sim $d [lsearch -inline [dict keys $r] itslope_ctrl_*]
} -result {1 1 1}

test schematic-7.4 "planted: the flip-flops' clock label renamed in the control .sch -> cross-check SCH-34 and the simulation fails" -constraints {xs yosys ngspice} -body {
    lassign [::schtest::run housekeep8 housekeep8] d r
    set cell [lsearch -inline [dict keys $r] itslope_ctrl_*]
    set e [scratch schematic_ctrlfault]
    foreach f [glob -directory $d *.sch *.sym] { file copy $f $e }
    set f [file join $e $cell.sch]
    set n [regsub -all {lab=clk\}} [::schtest::slurp $f] {lab=clk_cut\}} t]
    # the input port pin keeps its name
    set t [string map {"{name=p1 lab=clk_cut}" "{name=p1 lab=clk}"} $t]
    ::schtest::spit $f $t
    set nl [::itslope::schematic::netlist $cell $e]
    set syn [::itslope::schematic::ctrl_synth_result $cell [file join $d digital]]
    list [expr {$n > 3}] [::schtest::code {::itslope::schematic::ctrl_crosscheck $cell $nl [dict get $syn spice]}] \
        [::schtest::ctrl_sim $e $cell]
} -result {1 {SCH 34} {1 0 0}}

test schematic-7.5 "control block: a kit symbol whose format names a pin it lacks (nand4b_1: @@A, pin A_N) gets a format of its own, in the kit's pin order" -constraints pdk -body {
    set a [::itslope::schematic::_stdcell_sym sky130_fd_sc_hd__nand4b_1]
    set b [::itslope::schematic::_stdcell_sym sky130_fd_sc_hd__nand2_1]
    list [dict get $a format] [dict get $a order] [dict get $b format]
} -result {{@name @@A_N @@B @@C @@D @VGND @VNB @VPB @VPWR @@Y sky130_fd_sc_hd__nand4b_1} {A_N B C D VGND VNB VPB VPWR Y} {}}

# --- 8: pictures of the schematics (xschem under a virtual X server) ---
testConstraint xdisplay [expr {[auto_execok xvfb-run] ne "" || [info exists ::env(DISPLAY)]}]
# {is-png width height bytes}
proc ::schtest::pnginfo {f} {
    set fh [open $f rb]; set h [read $fh 24]; close $fh
    set w 0; set ht 0
    set sig [expr {[string range $h 0 7] eq "\x89PNG\r\n\x1a\n"}]
    if {$sig} { binary scan [string range $h 16 23] II w ht }
    list $sig $w $ht [file size $f]
}
test schematic-8.1 "pictures: the OTA drawn by xschem as a PNG, 400..1600 px wide, 1 kB .. 150 kB" -constraints {xs xdisplay} -body {
    lassign [::schtest::run meter10 meter10] d
    set p [::itslope::schematic::pictures $d [scratch schematic_png] itslope_ota]
    lassign [::schtest::pnginfo [lindex $p 0]] sig w h b
    list $sig [expr {$w >= 400 && $w <= 1600}] [expr {$h >= 200 && $h <= 1600}] [expr {$b > 1000 && $b < 150000}]
} -result {1 1 1 1}
test schematic-8.2 "planted: a picture of a schematic that does not exist -> SCH-41; a file that is not a PNG is seen as such" -constraints {xs xdisplay} -body {
    set e [scratch schematic_png_fault]
    set f [file join $e x.png]; ::schtest::spit $f "not a picture"
    list [::schtest::code {::itslope::schematic::pictures $e $e itslope_none}] [lindex [::schtest::pnginfo $f] 0]
} -result {{SCH 41} 0}
test schematic-8.3 "committed: a PNG under 150 kB beside every committed schematic (views/NAME/schematic/)" -body {
    set bad {}
    foreach v {meter10 housekeep8} {
        set vd [::itslope::schematic::views_dir $v]
        foreach sch [glob -directory $vd *.sch] {
            set png [file join $vd schematic [file rootname [file tail $sch]].png]
            if {![file exists $png]} { lappend bad "no $png"; continue }
            lassign [::schtest::pnginfo $png] sig w h b
            if {!$sig || $b >= 150000} { lappend bad "[file tail $png] $sig $b" }
        }
        foreach png [glob -nocomplain -directory [file join $vd schematic] *.png] {
            if {![file exists [file join $vd [file rootname [file tail $png]].sch]]} { lappend bad "stale [file tail $png]" }
        }
    }
    set bad
} -result {}

test schematic-5.4 "unseen variants (dual 8 bit lvcascode, dual 12 bit regulated): every cell written, netlisted and cross-checked, the control block too" -constraints {xs yosys} -body {
    set out {}
    foreach {n opts} {u8 {-arch dual -bits 8 -cint 8p -rint 100k -mirror lvcascode} u12 {-arch dual -bits 12 -mirror regulated}} {
        set sd [scratch schematic_unseen_$n]
        ::itslope::variant::create $n [concat $opts -force] $sd
        set r [::itslope::schematic::run [::itslope::variant::load $n $sd] [file join $sd xschem]]
        set c [lsearch -inline [dict keys $r] itslope_ctrl_*]
        lappend out [dict size $r] [expr {[dict get $r $c insts] > 40}]
    }
    set out
} -result {8 1 8 1}

test schematic-6.1 "time: both release variants written, netlisted and cross-checked in under 20 s" -constraints xs -body {
    set ms 0
    foreach name {housekeep8 meter10} { incr ms [lindex [::schtest::run $name $name] 2] }
    puts "schematic.test: housekeep8 + meter10 run $ms ms"
    expr {$ms < 20000}
} -result 1

cleanupTests
