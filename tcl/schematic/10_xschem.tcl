# 10_xschem.tcl -- the xschem writer: one .sch and one .sym per cell of the topology data
# (00_cells.tcl), batch netlisting with xschem, and the cross-check of xschem's netlist against
# ::itslope::schematic::spice for the same cell. Also the committed views under views/NAME/.
# Owns:
#   ::itslope::schematic::run NAME_OR_VARIANT_DICT ?OUTDIR?  -> dict cell -> {sch sym spice}
#   ::itslope::schematic::write CELLS OUTDIR                 -> list of cells written (no tool run)
#   ::itslope::schematic::netlist CELL OUTDIR                -> path of xschem's CELL.spice
#   ::itslope::schematic::crosscheck CELLS CELL NETLISTFILE  -> "" or raises SCH-20..29
#   ::itslope::schematic::update_views ?NAMES?               -> refresh views/NAME/ on purpose
#   ::itslope::schematic::views_diff NAME OUTDIR ?VIEWDIR?   -> list of stale/missing view files
# Kit symbols are referenced where they lie ($PDK_ROOT/sky130A/libs.tech/xschem); their pin
# positions, pin order and format strings are read from the .sym files, never typed here.
namespace eval ::itslope::schematic {
    # model (without sky130_fd_pr__) -> {symbol-pattern terminal names in the data's conns order}
    # '%' in the symbol is replaced by the device name. Terminal names are the kit symbol's pins.
    variable devmap {
        nfet_01v8          {sky130_fd_pr/nfet_01v8.sym {D G S B}}
        pfet_01v8          {sky130_fd_pr/pfet_01v8.sym {D G S B}}
        pnp_05v5_*         {sky130_fd_pr/pnp_05v5.sym  {collector base emitter}}
        res_xhigh_po_*     {sky130_fd_pr/%.sym         {P M B}}
        cap_mim_m3_1       {sky130_fd_pr/cap_mim_m3_1.sym {c0 c1}}
    }
    variable symcache [dict create]
    # drawing grid of the .sch (xschem units)
    variable dx 240 dy 160 ncol 8
}

proc ::itslope::schematic::_xschem_dir {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A/libs.tech/xschem]} {
        ::itslope::err SCH 10 "PDK_ROOT=[expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {(unset)}}]: no sky130A/libs.tech/xschem below it"
    }
    return $::env(PDK_ROOT)/sky130A/libs.tech/xschem
}

# Read a symbol file: pins (in file order = xschem's @pinlist order) with centre and dir, and the
# K-block text (format strings). Result: dict pins {name {x y dir} ...} k TEXT
proc ::itslope::schematic::_symread {path} {
    variable symcache
    if {[dict exists $symcache $path]} { return [dict get $symcache $path] }
    if {![file readable $path]} { ::itslope::err SCH 11 "symbol $path: not found" }
    set fh [open $path]; set text [read $fh]; close $fh
    set pins [dict create]
    # a pin box's attributes may span lines (the stdcell symbols)
    foreach {- x1 y1 x2 y2 attr} [regexp -all -inline {\nB 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        if {1} {
            if {![regexp {(?:^|\s)name=(\S+)} $attr -> pn]} continue
            set dir inout; regexp {dir=(\S+)} $attr -> dir
            set x [expr {($x1+$x2)/2.0}]; set y [expr {($y1+$y2)/2.0}]
            dict set pins $pn [list [_num $x] [_num $y] $dir]
        }
    }
    set k ""
    regexp {\nK \{(.*?)\}\nV \{} $text -> k
    set r [dict create pins $pins k $k]
    dict set symcache $path $r
    return $r
}

proc ::itslope::schematic::_num {x} {
    if {$x == round($x)} { return [expr {int(round($x))}] }
    return [string trimright [format %.4f $x] 0]
}

# Where a model's symbol lives and how the data's conns map onto its pins.
# Returns dict sym REF path FILE terms {names} model DEVNAME kit 0|1
proc ::itslope::schematic::_devinfo {cells model outdir} {
    variable devmap
    if {[dict exists $cells $model]} {
        return [dict create sym $model.sym path [file join $outdir $model.sym] \
                    terms [dict get $cells $model ports] kit 0 model $model]
    }
    if {![string match sky130_fd_pr__* $model]} {
        ::itslope::err SCH 12 "model '$model' is neither a cell of this variant ([join [dict keys $cells] { }]) nor a sky130_fd_pr device"
    }
    set dev [string range $model 14 end]
    foreach {pat info} $devmap {
        if {[string match $pat $dev]} {
            lassign $info sym terms
            set sym [string map [list % $dev] $sym]
            return [dict create sym $sym path [file join [_xschem_dir] $sym] terms $terms kit 1 model $dev]
        }
    }
    ::itslope::err SCH 13 "model '$model': no xschem symbol mapped (known: [join [dict keys $devmap] { }])"
}

# Direction of each port from what it touches: only gates -> in, only drains -> out, else inout.
proc ::itslope::schematic::_portdirs {cells cell} {
    variable ctrl_dirs
    if {[dict exists $cells $cell external] && [info exists ctrl_dirs] && [dict exists $ctrl_dirs $cell]} {
        return [dict get $ctrl_dirs $cell]
    }
    set c [dict get $cells $cell]
    set seen [dict create]
    foreach i [dict get $c insts] {
        lassign $i n model params conns
        if {[dict exists $cells $model]} {
            set dirs [_portdirs $cells $model]
            foreach t [dict get $cells $model ports] net $conns {
                set d [dict get $dirs $t]
                dict lappend seen $net [expr {$d eq "in" ? "G" : $d eq "out" ? "D" : "X"}]
            }
        } elseif {[string match *fet_* $model]} {
            foreach t {D G S B} net $conns { dict lappend seen $net $t }
        } else {
            foreach net $conns { dict lappend seen $net X }
        }
    }
    set out [dict create]
    foreach p [dict get $c ports] {
        set ts [expr {[dict exists $seen $p] ? [lsort -unique [dict get $seen $p]] : "X"}]
        dict set out $p [expr {$ts eq "G" ? "in" : $ts eq "D" ? "out" : "inout"}]
    }
    return $out
}

proc ::itslope::schematic::_fmt_attr {d} {
    set out {}
    dict for {k v} $d {
        if {[regexp {[\s"{}\\]} $v]} { set v "\"[string map {\\ \\\\ \" \\\"} $v]\"" }
        lappend out "$k=$v"
    }
    return [join $out " "]
}

# Text of CELL.sch.
proc ::itslope::schematic::sch_text {cells cell outdir} {
    variable dx; variable dy; variable ncol
    set c [dict get $cells $cell]
    set out "v {xschem version=3.4.5 file_version=1.2\n* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    # ports: a column on the left, in port order (xschem takes the .subckt order from it)
    set dirs [_portdirs $cells $cell]
    set y 0; set k 0
    foreach p [dict get $c ports] {
        set d [dict get $dirs $p]
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $d]
        append out "C {$sym} -200 $y 0 0 {name=p[incr k] lab=$p}\n"
        incr y 40
    }
    set lab 0; set idx 0
    foreach i [dict get $c insts] {
        lassign $i n model params conns
        set info [_devinfo $cells $model $outdir]
        set terms [dict get $info terms]
        if {[llength $terms] != [llength $conns]} {
            ::itslope::err SCH 14 "cell $cell instance $n: [llength $conns] connections for $model, whose symbol has [llength $terms] ([join $terms { }])"
        }
        set x [expr {($idx % $ncol) * $dx}]
        set y [expr {($idx / $ncol) * $dy}]
        incr idx
        set attr [dict create name $n]
        if {[dict get $info kit]} {
            set s [_symread [dict get $info path]]
            set k [dict get $s k]
            dict for {pk pv} $params {
                if {![regexp "@$pk\\M" $k]} {
                    ::itslope::err SCH 15 "cell $cell instance $n: parameter $pk is not used by [dict get $info sym] (its format: [string map {\n " "} [string range $k 0 200]])"
                }
                dict set attr $pk $pv
            }
            dict set attr model [dict get $info model]
            dict set attr spiceprefix X
            set pins [dict get $s pins]
        } else {
            if {[dict size $params]} {
                ::itslope::err SCH 16 "cell $cell instance $n of cell $model: parameters ([dict keys $params]) on a subcell are not supported"
            }
            set pins [_sympins $cells $model]
            dict set attr spiceprefix X
        }
        append out "C {[dict get $info sym]} $x $y 0 0 {[_fmt_attr $attr]}\n"
        foreach t $terms net $conns {
            if {![dict exists $pins $t]} {
                ::itslope::err SCH 17 "cell $cell instance $n: symbol [dict get $info sym] has no pin $t (pins: [join [dict keys $pins] { }])"
            }
            lassign [dict get $pins $t] px py
            set lx [_num [expr {$x + $px}]]; set ly [_num [expr {$y + $py}]]
            set flip [expr {$px > 0 ? 1 : 0}]
            append out "C {lab_pin.sym} $lx $ly 0 $flip {name=l[incr lab] lab=$net}\n"
        }
    }
    return $out
}

# Pin geometry of a cell's own symbol: inputs on the left, the rest on the right, port order.
proc ::itslope::schematic::_sympins {cells cell} {
    set dirs [_portdirs $cells $cell]
    set pins [dict create]
    set yl 0; set yr 0
    foreach p [dict get $cells $cell ports] {
        set d [dict get $dirs $p]
        if {$d eq "in"} {
            dict set pins $p [list -80 $yl $d]; incr yl 20
        } else {
            dict set pins $p [list 80 $yr $d]; incr yr 20
        }
    }
    return $pins
}

# Text of CELL.sym: one pin per port, in port order (= @pinlist order).
proc ::itslope::schematic::sym_text {cells cell} {
    set pins [_sympins $cells $cell]
    set n [dict size $pins]
    set h 0
    dict for {p v} $pins { set h [expr {max($h, [lindex $v 1])}] }
    set out "v {xschem version=3.4.5 file_version=1.2\n* itslope: generated from the cell data; do not edit\n}\nG {}\n"
    append out "K {type=subcircuit\nformat=\"@spiceprefix@name @pinlist @symname\"\ntemplate=\"name=X1 spiceprefix=X\"\n}\nV {}\nS {}\nE {}\n"
    append out "B 4 -60 -20 60 [expr {$h + 20}] {}\n"
    dict for {p v} $pins {
        lassign $v x y d
        set x1 [expr {$x - 2.5}]; set x2 [expr {$x + 2.5}]
        append out "B 5 [_num $x1] [_num [expr {$y-2.5}]] [_num $x2] [_num [expr {$y+2.5}]] {name=$p dir=$d}\n"
        if {$x < 0} {
            append out "L 4 -80 $y -60 $y {}\nT {$p} -55 [expr {$y-5}] 0 0 0.15 0.15 {}\n"
        } else {
            append out "L 4 60 $y 80 $y {}\nT {$p} 55 [expr {$y-5}] 0 1 0.15 0.15 {}\n"
        }
    }
    append out "T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}\nT {@name} 0 [expr {$h + 25}] 0 0 0.2 0.2 {hcenter=true}\n"
    return $out
}

proc ::itslope::schematic::_writefile {path text} {
    set tmp $path.tmp[pid]
    set fh [open $tmp w]; fconfigure $fh -translation lf; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $path
}

# Write every cell's .sch and .sym into OUTDIR. Returns the cells, subcells first.
# The control block (external digital) is synthesised by Yosys into DIGDIR (default
# OUTDIR/digital) and drawn from that netlist as sky130_fd_sc_hd instances (11_ctrl_sch.tcl).
proc ::itslope::schematic::write {cells outdir {digdir ""}} {
    variable ctrl_synth_done
    file mkdir $outdir
    if {$digdir eq ""} { set digdir [file join $outdir digital] }
    set order [_order $cells]
    foreach cell $order {
        if {[dict exists $cells $cell external]} {
            if {[dict get $cells $cell external] ne "digital"} {
                _writefile [file join $outdir $cell.sym] [sym_text $cells $cell]
                continue
            }
            set key [list $cell [file normalize $digdir]]
            if {![info exists ctrl_synth_done($key)] || ![file exists [dict get $ctrl_synth_done($key) spice]]} {
                set ctrl_synth_done($key) [ctrl_synth $cell $digdir]
            }
            set syn $ctrl_synth_done($key)
            set data [ctrl_data [dict get $syn spice] $cell]
            # port directions from the gates (the .sym: inputs left, outputs right)
            ctrl_portdirs $cell $data
            _writefile [file join $outdir $cell.sym] [sym_text $cells $cell]
            _writefile [file join $outdir $cell.sch] [ctrl_sch_text $cell $data]
            continue
        }
        _writefile [file join $outdir $cell.sym] [sym_text $cells $cell]
        _writefile [file join $outdir $cell.sch] [sch_text $cells $cell $outdir]
    }
    return $order
}

# The Yosys result the last write used for the control block CELL (digital::synth's dict).
proc ::itslope::schematic::ctrl_synth_result {cell digdir} {
    variable ctrl_synth_done
    set key [list $cell [file normalize $digdir]]
    if {![info exists ctrl_synth_done($key)]} { set ctrl_synth_done($key) [ctrl_synth $cell $digdir] }
    return $ctrl_synth_done($key)
}

# Cells in dependency order (a cell after the cells it instantiates); error on a cycle.
proc ::itslope::schematic::_order {cells} {
    set done {}
    set left [dict keys $cells]
    while {[llength $left]} {
        set next {}
        foreach cell $left {
            set ok 1
            foreach i [dict get $cells $cell insts] {
                set m [lindex $i 1]
                if {[dict exists $cells $m] && $m ni $done} { set ok 0 }
            }
            if {$ok} { lappend done $cell } else { lappend next $cell }
        }
        if {[llength $next] == [llength $left]} {
            ::itslope::err SCH 18 "cells [join $left { }] instantiate each other (a cycle)"
        }
        set left $next
    }
    return $done
}

# Netlist OUTDIR/CELL.sch with xschem in batch -> OUTDIR/CELL.spice (a .subckt, LVS format).
proc ::itslope::schematic::netlist {cell outdir} {
    if {[auto_execok xschem] eq ""} { ::itslope::err SCH 19 "xschem not found on PATH ($::env(PATH))" }
    set rc [file join [_xschem_dir] xschemrc]
    set out [file join $outdir $cell.spice]
    file delete $out
    set od [file normalize $outdir]
    set tcl "set top_is_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$od"
    # The exit code is not used: xschem 3.4.7 returns 10 both for a missing symbol and for a
    # clean hierarchical netlist, 0 otherwise. The netlist's content is checked instead.
    catch {exec xschem -n -s -q -x --rcfile $rc --tcl $tcl -o $od -N $cell.spice [file join $od $cell.sch] 2>@1} log
    if {![file exists $out]} {
        ::itslope::err SCH 21 "xschem wrote no netlist $out: [string range [string map {\n " | "} $log] 0 300]"
    }
    set fh [open $out]; set text [read $fh]; close $fh
    if {[regexp -line {^.*IS MISSING.*$} $text line]} {
        ::itslope::err SCH 22 "$out: unresolved symbol: [string trim $line]"
    }
    if {[regexp -nocase -line {^.*(symbol not found|not found|cannot open).*$} $log line]} {
        ::itslope::err SCH 23 "xschem on $cell.sch: [string trim $line]"
    }
    return $out
}

# Parse SPICE text (continuations joined) -> dict ports {..} insts {name {model nets params}}
# for the first .subckt named CELL.
proc ::itslope::schematic::_parse {text cell} {
    set lines {}
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0; set ports {}; set insts [dict create]; set found 0
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string match {\**} $l]} continue
        set w [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} {
            if {[lindex $w 1] eq $cell} { set in 1; set found 1; set ports [lrange $w 2 end] }
            continue
        }
        if {$kw eq ".ends"} { set in 0; continue }
        if {!$in} continue
        if {![string match {[Xx]*} $l]} {
            ::itslope::err SCH 24 "cell $cell: netlist line '$l' is not a subcircuit/device instance"
        }
        set name [lindex $w 0]
        set rest [lrange $w 1 end]
        set k [lsearch -glob $rest *=*]
        if {$k < 0} { set k [llength $rest] }
        set model [lindex $rest $k-1]
        set nets [lrange $rest 0 $k-2]
        set params [dict create]
        foreach kv [lrange $rest $k end] {
            if {![regexp {^([^=]+)=(.*)$} $kv -> pk pv]} {
                ::itslope::err SCH 24 "cell $cell instance $name: cannot read parameter '$kv'"
            }
            dict set params $pk $pv
        }
        if {[dict exists $insts $name]} { ::itslope::err SCH 25 "cell $cell: instance $name twice" }
        dict set insts $name [list $model $nets $params]
    }
    if {!$found} { ::itslope::err SCH 24 "no .subckt $cell in the netlist" }
    return [dict create ports $ports insts $insts]
}

# Multiplier aliases: the kit's lvs formats write m=@mult (fets), m=@MF (cap), m besides mult (res).
proc ::itslope::schematic::_canon {params where} {
    set out [dict create]
    dict for {k v} $params {
        set kk [expr {$k in {mult MF m} ? "m" : $k}]
        if {[dict exists $out $kk] && ![_same [dict get $out $kk] $v]} {
            ::itslope::err SCH 26 "$where: $k=$v disagrees with $kk=[dict get $out $kk] on the same instance"
        }
        dict set out $kk $v
    }
    return $out
}
proc ::itslope::schematic::_same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
    }
    return [expr {$a eq $b}]
}

# Compare xschem's netlist of CELL with ::itslope::schematic::spice of the same data: ports in
# order, instances, models, every terminal's net (by pin name, via the kit symbol's pin order),
# every parameter value. Any difference raises SCH-27 naming it. Returns the instance count.
proc ::itslope::schematic::crosscheck {cells cell file {outdir ""}} {
    set fh [open $file]; set xt [read $fh]; close $fh
    set x [_parse $xt $cell]
    set r [_parse [spice $cells $cell] $cell]
    if {[dict get $x ports] ne [dict get $r ports]} {
        ::itslope::err SCH 27 "cell $cell: xschem ports ([dict get $x ports]) differ from the data ([dict get $r ports])"
    }
    set xi [dict get $x insts]; set ri [dict get $r insts]
    set miss [lmap n [dict keys $ri] { expr {[dict exists $xi $n] ? [continue] : $n} }]
    set extra [lmap n [dict keys $xi] { expr {[dict exists $ri $n] ? [continue] : $n} }]
    if {[llength $miss] || [llength $extra]} {
        ::itslope::err SCH 27 "cell $cell: instances only in the data: [join $miss { }]; only in the xschem netlist: [join $extra { }]"
    }
    if {$outdir eq ""} { set outdir [file dirname $file] }
    dict for {n rv} $ri {
        lassign $rv rm rnets rp
        lassign [dict get $xi $n] xm xnets xp
        if {$xm ne $rm} { ::itslope::err SCH 27 "cell $cell instance $n: model $xm in xschem, $rm in the data" }
        set info [_devinfo $cells $rm $outdir]
        set terms [dict get $info terms]
        # xschem's pin order is the symbol's pin order
        if {[dict get $info kit]} {
            set order [dict keys [dict get [_symread [dict get $info path]] pins]]
        } else {
            set order [dict get $cells $rm ports]
        }
        if {[llength $xnets] != [llength $order]} {
            ::itslope::err SCH 27 "cell $cell instance $n: [llength $xnets] nets in xschem for [llength $order] pins ($order)"
        }
        foreach t $terms rnet $rnets {
            set xnet [lindex $xnets [lsearch -exact $order $t]]
            if {$xnet ne $rnet} {
                ::itslope::err SCH 27 "cell $cell instance $n pin $t: net $xnet in xschem, $rnet in the data"
            }
        }
        set cx [_canon $xp "cell $cell instance $n (xschem)"]
        set cr [_canon $rp "cell $cell instance $n (data)"]
        if {[lsort [dict keys $cx]] ne [lsort [dict keys $cr]]} {
            ::itslope::err SCH 27 "cell $cell instance $n: parameters [lsort [dict keys $xp]] in xschem, [lsort [dict keys $rp]] in the data"
        }
        dict for {k v} $cr {
            if {![_same [dict get $cx $k] $v]} {
                ::itslope::err SCH 27 "cell $cell instance $n: $k=[dict get $cx $k] in xschem, $k=$v in the data"
            }
        }
    }
    return [dict size $ri]
}

# itslope schematic NAME: NAME (a variant loaded from the current directory or the repo) or a
# variant dict. Writes OUTDIR/<cell>.sch/.sym, netlists each with xschem, cross-checks each.
# OUTDIR defaults to build/NAME/xschem under the current directory.
# Returns dict cell -> {sch FILE sym FILE spice FILE insts N}.
proc ::itslope::schematic::run {v {outdir ""}} {
    if {[llength $v] == 1} { set v [::itslope::variant::load $v [pwd]] }
    set name [dict get $v name]
    if {$outdir eq ""} { set outdir [file join [pwd] build $name xschem] }
    set cells [cells [::itslope::sizing::run $v]]
    set res [dict create]
    foreach cell [write $cells $outdir] {
        if {[dict exists $cells $cell external]} {
            set r [dict create sym [file join $outdir $cell.sym] external [dict get $cells $cell external]]
            if {[dict get $cells $cell external] eq "digital"} {
                set syn [ctrl_synth_result $cell [file join $outdir digital]]
                set nl [netlist $cell $outdir]
                dict set r sch [file join $outdir $cell.sch]
                dict set r spice $nl
                dict set r insts [ctrl_crosscheck $cell $nl [dict get $syn spice]]
                dict set r verilog [dict get $syn verilog]
            }
            dict set res $cell $r
            continue
        }
        set nl [netlist $cell $outdir]
        set n [crosscheck $cells $cell $nl $outdir]
        dict set res $cell [dict create sch [file join $outdir $cell.sch] sym [file join $outdir $cell.sym] spice $nl insts $n]
    }
    return $res
}

# Committed views: views/NAME/<cell>.sch and .sym of the release variants.
proc ::itslope::schematic::views_dir {name} { file join $::itslope::root views $name }

# Files that differ between views/NAME and a fresh write into OUTDIR (missing either side too).
proc ::itslope::schematic::views_diff {name outdir {vd ""}} {
    if {$vd eq ""} { set vd [views_dir $name] }
    set bad {}
    set fresh [lsort [lmap f [glob -nocomplain -directory $outdir *.sch *.sym] {file tail $f}]]
    set kept  [lsort [lmap f [glob -nocomplain -directory $vd *.sch *.sym] {file tail $f}]]
    foreach f [lsort -unique [concat $fresh $kept]] {
        if {$f ni $kept} { lappend bad "$f missing in views/$name"; continue }
        if {$f ni $fresh} { lappend bad "$f in views/$name but no longer generated"; continue }
        set a [open [file join $outdir $f]]; set ta [read $a]; close $a
        set b [open [file join $vd $f]]; set tb [read $b]; close $b
        if {$ta ne $tb} { lappend bad "$f differs from views/$name" }
    }
    return $bad
}

# Refresh views/NAME for the release variants (on purpose only; `make views`).
proc ::itslope::schematic::update_views {{names {meter10 housekeep8}}} {
    set out {}
    foreach name $names {
        set v [::itslope::variant::load $name $::itslope::root]
        set vd [views_dir $name]
        # only the schematic views: views/NAME/layout (pictures) stays
        foreach f [glob -nocomplain -directory $vd *.sch *.sym] { file delete $f }
        write [cells [::itslope::sizing::run $v]] $vd [file join $::itslope::root build views_digital $name]
        lappend out $vd
    }
    return $out
}
