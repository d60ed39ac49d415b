# 10_xschem.tcl -- the xschem writer: one .sch and one .sym per cell of the topology data
# (00_cells.tcl), batch netlisting with xschem, and the cross-check of xschem's netlist against
# ::itslope::schematic::spice for the same cell. Also the committed views under views/NAME/.
# Owns:
#   ::itslope::schematic::run NAME_OR_VARIANT_DICT ?OUTDIR?  -> dict cell -> {sch sym spice}
#   ::itslope::schematic::write CELLS OUTDIR                 -> list of cells written (no tool run)
#   ::itslope::schematic::netlist CELL OUTDIR                -> path of xschem's CELL.spice
#   ::itslope::schematic::crosscheck CELLS CELL NETLISTFILE  -> "" or raises SCH-20..29
#   ::itslope::schematic::update_views ?NAMES?               -> refresh views/NAME/ on purpose
#   ::itslope::schematic::pictures OUTDIR PNGDIR CELLS ?W?   -> PNG of each CELL.sch (xschem, Xvfb)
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
            # drain and source of a pass device (neither on a supply) are both ways
            lassign $conns nd ng ns
            set pass [expr {[_supply $nd] eq "" && [_supply $ns] eq ""}]
            foreach t {D G S B} net $conns { dict lappend seen $net [expr {$pass && $t in {D S} ? "X" : $t}] }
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

# ---------------------------------------------------------------- placement by function
# A cell is drawn as a circuit a designer reads: devices in rows by their distance from the
# supplies along drain/source (or resistor/capacitor) paths -- top supply (VDD*) rail above row
# 0, bottom supply (VSS*/GND*) rail below the last row -- and in columns by signal flow from the
# input ports (left) to the output ports (right). Devices joined through channel nets form a
# branch group, kept together; two groups of identical devices sit side by side; in a row, two
# identical neighbours with one gate net face each other (a mirror, gates joined by a wire),
# with two gate nets they face outward (a differential pair). Wires join a device's lower pin to
# the upper pin of the device below it in the same column, the supply pins of the outer rows to
# their rail, and facing gates; every other pin gets a label of its net. Optional instance hints
# (07_dummies.tcl): row N, col N (a group's order key) override the derived values.
namespace eval ::itslope::schematic {
    variable rowgap 60 colpitch 220 railgap 60 chainrows 10 chainpitch 100
}

proc ::itslope::schematic::_supply {net} {
    if {[regexp {^VDD} $net]} { return top }
    if {[regexp {^(VSS|GND)} $net]} { return bot }
    return ""
}

# Items of one instance for placement: dict name model kit sym params conns pins (term -> {x y dir})
# top/bot (terminal names of the upper/lower pin of a kit device) side (other terminals).
proc ::itslope::schematic::_items {cells cell outdir} {
    set c [dict get $cells $cell]
    set items {}
    set idx 0
    foreach i [dict get $c insts] {
        lassign $i n model params conns
        set info [_devinfo $cells $model $outdir]
        set terms [dict get $info terms]
        if {[llength $terms] != [llength $conns]} {
            ::itslope::err SCH 14 "cell $cell instance $n: [llength $conns] connections for $model, whose symbol has [llength $terms] ([join $terms { }])"
        }
        set it [dict create name $n model $model kit [dict get $info kit] sym [dict get $info sym] \
                    params $params idx $idx hints [hints $i]]
        incr idx
        set net [dict create]
        foreach t $terms x $conns { dict set net $t $x }
        dict set it net $net
        if {[dict get $info kit]} {
            set s [_symread [dict get $info path]]
            set pins [dict get $s pins]
            # the pins of the symbol's vertical axis: the topmost and the bottommost
            set top ""; set bot ""
            foreach t $terms {
                if {![dict exists $pins $t]} {
                    ::itslope::err SCH 17 "cell $cell instance $n: symbol [dict get $info sym] has no pin $t (pins: [join [dict keys $pins] { }])"
                }
                lassign [dict get $pins $t] px py
                if {$top eq "" || $py < [lindex [dict get $pins $top] 1]} { set top $t }
                if {$bot eq "" || $py > [lindex [dict get $pins $bot] 1]} { set bot $t }
            }
            dict set it top $top; dict set it bot $bot
            dict set it axis [lindex [dict get $pins $top] 0]
            dict set it k [dict get $s k]
        } else {
            set pins [_sympins $cells $model]
            dict set it top ""; dict set it bot ""; dict set it axis 0
        }
        foreach t $terms {
            if {![dict exists $pins $t]} {
                ::itslope::err SCH 17 "cell $cell instance $n: symbol [dict get $info sym] has no pin $t (pins: [join [dict keys $pins] { }])"
            }
        }
        dict set it pins $pins
        dict set it terms $terms
        if {[dict get $info kit]} {
            dict set it width 1
            dict set it height [expr {[lindex [dict get $pins $bot] 1] - [lindex [dict get $pins $top] 1]}]
        } else {
            set ys [lmap v [dict values $pins] { lindex $v 1 }]
            dict set it width 2
            dict set it height [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        }
        lappend items $it
    }
    return [_chains $items]
}

# Series strings: two-terminal kit devices (resistor segments) of one model and size joined
# end to end through nets that touch nothing else become one chain item, drawn as a meander
# (segments NAME_1..NAME_n of a resistor in the data). Returns the items with each chain of 3 or
# more replaced by {... chain {segment items}} whose terminals CT/CB are the string's ends.
proc ::itslope::schematic::_chains {items} {
    variable chainrows; variable chainpitch; variable colpitch
    set cnt [dict create]
    foreach it $items { dict for {t net} [dict get $it net] { dict incr cnt $net } }
    set n [llength $items]
    set next [lrepeat $n -1]; set prev [lrepeat $n -1]
    for {set a 0} {$a < $n} {incr a} {
        set A [lindex $items $a]
        if {![dict get $A kit] || [llength [dict get $A terms]] != 3 || [dict get $A top] eq [dict get $A bot]} continue
        set net [dict get $A net [dict get $A bot]]
        if {[dict get $cnt $net] != 2 || [_supply $net] ne ""} continue
        for {set b 0} {$b < $n} {incr b} {
            set B [lindex $items $b]
            if {$b == $a || ![dict get $B kit] || [dict get $B model] ne [dict get $A model] || [dict get $B params] ne [dict get $A params]} continue
            if {[dict get $B net [dict get $B top]] eq $net} { lset next $a $b; lset prev $b $a; break }
        }
    }
    set out {}; set done [dict create]
    for {set a 0} {$a < $n} {incr a} {
        if {[dict exists $done $a]} continue
        if {[lindex $prev $a] >= 0} continue
        set seq [list $a]
        while {[lindex $next [lindex $seq end]] >= 0 && [llength $seq] <= $n} { lappend seq [lindex $next [lindex $seq end]] }
        if {[llength $seq] < 3} continue
        foreach k $seq { dict set done $k 1 }
    }
    for {set a 0} {$a < $n} {incr a} {
        set A [lindex $items $a]
        if {![dict exists $done $a]} { lappend out $A; continue }
        if {[lindex $prev $a] >= 0} continue
        set seq [list $a]
        while {[lindex $next [lindex $seq end]] >= 0} { lappend seq [lindex $next [lindex $seq end]] }
        set segs [lmap k $seq { lindex $items $k }]
        set ns [llength $segs]
        # meander: m folds of h segments (the tail returns from the string's end to the bottom)
        set m [expr {($ns + $chainrows - 1) / $chainrows}]
        set h [expr {($ns + $m - 1) / $m}]
        set m [expr {($ns + $h - 1) / $h}]
        set first [lindex $segs 0]; set last [lindex $segs end]
        set sh [dict get $first height]
        set H [expr {$h * $sh + ($m > 1 ? 20 : 0)}]
        set c [dict create name [dict get $first name] model [dict get $first model] kit 1 \
            sym [dict get $first sym] params [list [dict get $first params] $ns] idx [dict get $first idx] \
            hints [dict get $first hints] chain $segs ch $h cm $m \
            net [dict create CT [dict get $first net [dict get $first top]] CB [dict get $last net [dict get $last bot]]] \
            top CT bot CB axis 0 terms {CT CB} pins [dict create CT [list 0 [expr {-$H/2.0}] inout] CB [list 0 [expr {$H/2.0}] inout]] \
            height $H width [expr {1 + (($m - 1) * $chainpitch + 100 + $colpitch - 1) / $colpitch}]]
        lappend out $c
    }
    return $out
}

# Place the items: adds row, col (global column), flip to each; returns {items ncol nrow}.
proc ::itslope::schematic::_place {items ports dirs} {
    set n [llength $items]
    # vertical nets of the kit devices
    set topnet {}; set botnet {}
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $items $k]
        if {[dict get $it kit]} {
            lappend topnet [dict get $it net [dict get $it top]]
            lappend botnet [dict get $it net [dict get $it bot]]
        } else { lappend topnet ""; lappend botnet "" }
    }
    # distance from the top supply (up) and from the bottom supply (dn), shortest paths
    set up [lrepeat $n -1]; set dn [lrepeat $n -1]
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $topnet $k] ne "" && [_supply [lindex $topnet $k]] eq "top"} { lset up $k 0 }
        if {[lindex $botnet $k] ne "" && [_supply [lindex $botnet $k]] eq "bot"} { lset dn $k 0 }
    }
    for {set it 0} {$it < $n + 2} {incr it} {
        set ch 0
        for {set k 0} {$k < $n} {incr k} {
            set t [lindex $topnet $k]; set b [lindex $botnet $k]
            if {$t ne "" && [_supply $t] eq ""} {
                foreach j [lsearch -all -exact $botnet $t] {
                    set u [lindex $up $j]
                    if {$j != $k && $u >= 0 && ([lindex $up $k] < 0 || $u + 1 < [lindex $up $k])} { lset up $k [expr {$u+1}]; set ch 1 }
                }
            }
            if {$b ne "" && [_supply $b] eq ""} {
                foreach j [lsearch -all -exact $topnet $b] {
                    set d [lindex $dn $j]
                    if {$j != $k && $d >= 0 && ([lindex $dn $k] < 0 || $d + 1 < [lindex $dn $k])} { lset dn $k [expr {$d+1}]; set ch 1 }
                }
            }
        }
        if {!$ch} break
    }
    set H 0
    for {set k 0} {$k < $n} {incr k} {
        set u [lindex $up $k]; set d [lindex $dn $k]
        if {$u >= 0 && $d >= 0} { set H [expr {max($H, $u + $d)}] }
        set H [expr {max($H, $u, $d)}]
    }
    # devices on neither supply path (switches, series R and C): rows by their distance from a
    # port along channel paths, the one at the port on top
    set fu [lrepeat $n -1]
    for {set k 0} {$k < $n} {incr k} {
        set t [lindex $topnet $k]
        if {[lindex $up $k] < 0 && [lindex $dn $k] < 0 && $t ne "" && $t in $ports && [_supply $t] eq ""} { lset fu $k 0 }
    }
    for {set it 0} {$it < $n + 2} {incr it} {
        set ch 0
        for {set k 0} {$k < $n} {incr k} {
            if {[lindex $up $k] >= 0 || [lindex $dn $k] >= 0} continue
            set t [lindex $topnet $k]
            if {$t eq "" || [_supply $t] ne ""} continue
            foreach j [lsearch -all -exact $botnet $t] {
                set u [lindex $fu $j]
                if {$j != $k && $u >= 0 && ([lindex $fu $k] < 0 || $u + 1 < [lindex $fu $k])} { lset fu $k [expr {$u+1}]; set ch 1 }
            }
        }
        if {!$ch} break
    }
    foreach u $fu { set H [expr {max($H, $u)}] }
    set mid [expr {$H / 2}]
    set rows {}
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $items $k]
        set u [lindex $up $k]; set d [lindex $dn $k]
        if {[dict exists $it hints row]} { set r [dict get $it hints row]
        } elseif {![dict get $it kit]} { set r $mid
        } elseif {$d == 0} { set r $H
        } elseif {$u >= 0} { set r $u
        } elseif {$d > 0} { set r [expr {$H - $d}]
        } elseif {[lindex $fu $k] >= 0} { set r [lindex $fu $k]
        } else { set r $mid }
        lappend rows [expr {max(0, min($H, $r))}]
    }
    # branch groups: kit devices joined through non-supply channel nets; subcells alone
    set grp [lrepeat $n -1]; set ng 0
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $grp $k] >= 0} continue
        lset grp $k $ng
        if {[lindex $topnet $k] ne ""} {
            set stack [list $k]
            while {[llength $stack]} {
                set j [lindex $stack end]; set stack [lrange $stack 0 end-1]
                foreach net [list [lindex $topnet $j] [lindex $botnet $j]] {
                    if {$net eq "" || [_supply $net] ne ""} continue
                    foreach m [concat [lsearch -all -exact $topnet $net] [lsearch -all -exact $botnet $net]] {
                        if {[lindex $grp $m] < 0} { lset grp $m $ng; lappend stack $m }
                    }
                }
            }
        }
        incr ng
    }
    # signal-flow level of each net: breadth first from the input ports through the instances
    set lvl [dict create]
    set front {}
    set onsup {}
    foreach u $up d $dn { lappend onsup [expr {$u >= 0 || $d >= 0}] }
    set side [_portside $items $ports $dirs $onsup]
    foreach p $ports { if {[dict get $side $p] eq "left" && [_supply $p] eq ""} { dict set lvl $p 0; lappend front $p } }
    set d 0
    while {[llength $front]} {
        incr d
        set next {}
        foreach it $items {
            set nets [dict values [dict get $it net]]
            set hit 0
            foreach x $nets { if {$x in $front} { set hit 1; break } }
            if {!$hit} continue
            foreach x $nets {
                if {[_supply $x] ne "" || [dict exists $lvl $x]} continue
                dict set lvl $x $d; lappend next $x
            }
        }
        set front $next
    }
    # a cell of subcells only (the top) keeps the order of its data
    set allsub 1
    foreach it $items { if {[dict get $it kit]} { set allsub 0 } }
    if {$allsub} { set lvl [dict create] }
    # group order key: {level first-index}; level = the lowest level of its nets (none: after all)
    set gkey [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $items $k]; set g [lindex $grp $k]
        set l 1000000
        foreach x [dict values [dict get $it net]] { if {[dict exists $lvl $x]} { set l [expr {min($l, [dict get $lvl $x])}] } }
        if {[dict exists $it hints col]} { set l [dict get $it hints col] }
        if {![dict exists $gkey $g]} { dict set gkey $g [list $l $k] } else {
            lassign [dict get $gkey $g] l0 k0
            dict set gkey $g [list [expr {min($l0,$l)}] $k0]
        }
    }
    # dummies (hint role dummy) go last, after every functional group
    for {set k 0} {$k < $n} {incr k} {
        if {[dict exists [lindex $items $k] hints role] && [dict get [lindex $items $k] hints role] eq "dummy"} {
            dict set gkey [lindex $grp $k] [list 2000000 $k]
        }
    }
    set order [lsort -command {apply {{a b} {
        foreach x $a y $b { if {$x < $y} { return -1 } elseif {$x > $y} { return 1 } }
        return 0 }}} [lmap {g key} $gkey { list {*}$key $g }]]
    set gorder [lmap o $order { lindex $o 2 }]
    # signature of a group: its devices' rows, models and sizes; equal groups side by side
    set sig [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $items $k]
        dict lappend sig [lindex $grp $k] [list [lindex $rows $k] [dict get $it model] [dict get $it params]]
    }
    set out {}
    set left $gorder
    while {[llength $left]} {
        set left [lassign $left g]
        lappend out $g
        set s [lsort [dict get $sig $g]]
        if {![dict get [lindex $items [lsearch -exact $grp $g]] kit]} continue
        foreach h $left {
            if {[lsort [dict get $sig $h]] eq $s} {
                lappend out $h
                set left [lsearch -all -inline -not -exact $left $h]
                break
            }
        }
    }
    set gorder $out
    # columns inside each group: under the device above (or over the one below) when free
    set col [lrepeat $n -1]
    set gx 0
    set gstart [dict create]
    foreach g $gorder {
        set mem [lsort -command [list apply {{rows a b} {
            set ra [lindex $rows $a]; set rb [lindex $rows $b]
            if {$ra != $rb} { return [expr {$ra < $rb ? -1 : 1}] }
            return [expr {$a < $b ? -1 : $a > $b}] }} $rows] [lsearch -all -exact $grp $g]]
        set used [dict create]
        set w 0
        foreach k $mem {
            set pref -1
            set t [lindex $topnet $k]; set b [lindex $botnet $k]
            foreach j $mem {
                if {[lindex $col $j] < 0 || $j == $k} continue
                if {($t ne "" && [lindex $botnet $j] eq $t && [lindex $rows $j] < [lindex $rows $k])
                    || ($b ne "" && [lindex $topnet $j] eq $b && [lindex $rows $j] > [lindex $rows $k])} {
                    set pref [expr {[lindex $col $j] - $gx}]; break
                }
            }
            set r [lindex $rows $k]
            set c [expr {max(0, $pref)}]
            # an item takes WIDTH columns (subcells 2, a meander its folds)
            set wd [dict get [lindex $items $k] width]
            while 1 {
                set free 1
                for {set j 0} {$j < $wd} {incr j} { if {[dict exists $used $r,[expr {$c+$j}]]} { set free 0 } }
                if {$free} break
                incr c
            }
            for {set j 0} {$j < $wd} {incr j} { dict set used $r,[expr {$c+$j}] 1 }
            lset col $k [expr {$gx + $c}]
            set w [expr {max($w, $c+$wd)}]
        }
        dict set gstart $g $gx
        set gx [expr {$gx + $w}]
    }
    # flips: in a row, identical neighbours in adjacent columns face each other when they share
    # the side (gate/base) net, else face outward
    set flip [lrepeat $n 0]
    set face [lrepeat $n ""]
    for {set k 0} {$k < $n} {incr k} {
        set a [lindex $items $k]
        if {![dict get $a kit]} continue
        for {set j 0} {$j < $n} {incr j} {
            set b [lindex $items $j]
            if {$j == $k || ![dict get $b kit] || [lindex $rows $j] != [lindex $rows $k]} continue
            if {[lindex $col $j] != [lindex $col $k] + 1} continue
            # one size, any multiplier (a ratioed mirror is a mirror)
            if {[dict get $a model] ne [dict get $b model] || [_unitsize $a] ne [_unitsize $b]} continue
            if {[lindex $face $k] ne "" || [lindex $face $j] ne ""} continue
            set sa [_sidenet $a]; set sb [_sidenet $b]
            if {[dict exists $a chain] || [string match *__res_* [dict get $a model]] || [string match *__cap_* [dict get $a model]]} continue
            if {$sa ne "" && $sa eq $sb} {
                lset flip $k 1; lset flip $j 0; lset face $k $j; lset face $j $k
            } else {
                lset flip $k 0; lset flip $j 1; lset face $k -; lset face $j -
            }
        }
    }
    set ncol 0
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $items $k]
        dict set it row [lindex $rows $k]; dict set it col [lindex $col $k]
        dict set it flip [lindex $flip $k]; dict set it face [lindex $face $k]
        lset items $k $it
        set ncol [expr {max($ncol, [lindex $col $k] + [dict get $it width])}]
    }
    list $items $ncol [expr {$H + 1}] $side
}

# Text of a meander chain placed at ox (first column) and centre oy: its segments, the wires
# between the folds, the tail back to the first column, a wire along each fold's side pins (bulk)
# with one label, and a label on each junction (the data's names of the string's inner nets).
proc ::itslope::schematic::_chain_text {cell it labvar} {
    variable chainpitch
    upvar $labvar lab
    set out ""
    set segs [dict get $it chain]
    set h [dict get $it ch]; set m [dict get $it cm]
    set ns [llength $segs]
    set sh [dict get [lindex $segs 0] height]
    set H [dict get $it height]
    set ytop [expr {[dict get $it oy] - $H / 2}]
    set x0 [dict get $it ox]
    set wires {}
    set side {}
    for {set i 0} {$i < $ns} {incr i} {
        set sg [lindex $segs $i]
        set j [expr {$i / $h}]; set q [expr {$i % $h}]
        set x [expr {$x0 + $j * $chainpitch}]
        if {$j % 2 == 0} {
            set y [expr {$ytop + $sh/2 + $q * $sh}]; set rot 0; set fl 0
        } else {
            set y [expr {$ytop + $h * $sh - $sh/2 - $q * $sh}]; set rot 2; set fl 1
        }
        set attr [dict create name [dict get $sg name]]
        dict for {pk pv} [dict get $sg params] { dict set attr $pk $pv }
        dict set attr model [string range [dict get $sg model] 14 end]
        dict set attr spiceprefix X
        append out "C {[dict get $sg sym]} [_num $x] [_num $y] $rot $fl {[_fmt_attr $attr]}\n"
        # rot 2 + flip: (px, py) -> (px, -py)
        foreach t [dict get $sg terms] {
            lassign [dict get $sg pins $t] px py
            set py [expr {$rot ? -$py : $py}]
            set at($i,$t) [list [_num [expr {$x + $px}]] [_num [expr {$y + $py}]]]
        }
        foreach t [dict get $sg terms] {
            if {$t ne [dict get $sg top] && $t ne [dict get $sg bot]} { lappend side [list $j $t $at($i,$t) [dict get $sg net $t]] }
        }
        # the junction with the previous segment: a fold wire when it changes column, a label
        if {$i > 0} {
            set pv [lindex $segs [expr {$i-1}]]
            lassign $at([expr {$i-1}],[dict get $pv bot]) xa ya
            lassign $at($i,[dict get $sg top]) xb yb
            if {$xa != $xb || $ya != $yb} { lappend wires [list $xa $ya $xb $yb] }
            append out "C {lab_pin.sym} $xb $yb 0 1 {name=l[incr lab] lab=[dict get $sg net [dict get $sg top]]}\n"
        }
    }
    # tail: from the string's end back under the first fold (beside an upward last fold)
    set last [lindex $segs end]
    lassign $at([expr {$ns-1}],[dict get $last bot]) xe ye
    if {$m > 1} {
        set yb [expr {$ytop + $H}]
        if {($m - 1) % 2} {
            set xt [expr {$xe + 40}]
            lappend wires [list $xe $ye $xt $ye] [list $xt $ye $xt $yb] [list $xt $yb $x0 $yb]
        } else {
            lappend wires [list $xe $ye $xe $yb] [list $xe $yb $x0 $yb]
        }
    }
    # side pins (bulk) of each fold on one wire, one label per fold and net
    set byfold [dict create]
    foreach sd $side { lassign $sd j t xy net; dict lappend byfold $j,$net $xy }
    dict for {key pts} $byfold {
        set net [lindex [split $key ,] 1]
        set pts [lsort -real -index 1 $pts]
        foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] { lappend wires [list {*}$a {*}$b] }
        lassign [lindex $pts 0] x y
        append out "C {lab_pin.sym} $x $y 0 0 {name=l[incr lab] lab=$net}\n"
    }
    foreach w $wires { append out "N [join $w { }] {}\n" }
    return $out
}

# Side of each port in the drawing: right when its net is driven at least as much as it drives
# (drains of devices on a supply path -- ONSUP, one flag per item -- and subcell outputs, against
# gates and subcell inputs), else left.
proc ::itslope::schematic::_portside {items ports dirs onsup} {
    set drv [dict create]; set use [dict create]
    foreach it $items on $onsup {
        foreach t [dict get $it terms] {
            set net [dict get $it net $t]
            set d [lindex [dict get $it pins $t] 2]
            if {[dict get $it kit]} {
                # a drain drives when the device is on a path to a supply (a pass device drives
                # neither way)
                if {$t eq "D" && $on} { dict incr drv $net
                } elseif {$t eq "G"} { dict incr use $net }
            } elseif {$d eq "out"} { dict incr drv $net } elseif {$d eq "in"} { dict incr use $net }
        }
    }
    set out [dict create]
    foreach p $ports {
        set a [expr {[dict exists $drv $p] ? [dict get $drv $p] : 0}]
        set b [expr {[dict exists $use $p] ? [dict get $use $p] : 0}]
        set d [dict get $dirs $p]
        dict set out $p [expr {$d eq "out" || ($d ne "in" && $a > 0 && $a >= $b) ? "right" : "left"}]
    }
    return $out
}

# The parameters of an item without its multiplier.
proc ::itslope::schematic::_unitsize {it} {
    set p [dict get $it params]
    if {[dict exists $it chain]} { return $p }
    foreach k {mult MF m} { dict unset p $k }
    return $p
}

# The net of a kit device's side pin (gate, base): the first terminal that is neither top nor bottom
# and lies left of the axis.
proc ::itslope::schematic::_sidenet {it} {
    foreach t [dict get $it terms] {
        if {$t in [list [dict get $it top] [dict get $it bot]]} continue
        if {[lindex [dict get $it pins $t] 0] < [dict get $it axis]} { return [dict get $it net $t] }
    }
    return ""
}

# Text of CELL.sch.
proc ::itslope::schematic::sch_text {cells cell outdir} {
    variable rowgap; variable colpitch; variable railgap; variable chainpitch
    set c [dict get $cells $cell]
    set dirs [_portdirs $cells $cell]
    set ports [dict get $c ports]
    lassign [_place [_items $cells $cell $outdir] $ports $dirs] items ncol nrow side
    set out "v {xschem version=3.4.5 file_version=1.2\n* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set X0 160
    # row heights from their tallest item; yc: the centre line of each row
    set rh [lrepeat $nrow 60]
    foreach it $items {
        set r [dict get $it row]
        lset rh $r [expr {max([lindex $rh $r], [dict get $it height])}]
    }
    set yc {}; set y 0
    for {set r 0} {$r < $nrow} {incr r} {
        lappend yc [expr {$y + [lindex $rh $r] / 2}]
        set y [expr {$y + [lindex $rh $r] + $rowgap}]
    }
    set ylast [expr {$y - $rowgap}]
    # pin positions after placement: {x y} of each item's terminals
    set k 0
    foreach it $items {
        set cx [expr {$X0 + [dict get $it col] * $colpitch}]
        set y [lindex $yc [dict get $it row]]
        set f [dict get $it flip]
        if {[dict exists $it chain]} {
            set f 0; dict set it flip 0
            set ox $cx
        } elseif {[dict get $it kit]} {
            # the vertical pins sit on the column's axis cx, whatever the flip
            set ox [expr {$f ? $cx + [dict get $it axis] : $cx - [dict get $it axis]}]
        } else {
            set ox [expr {$cx + $colpitch / 2}]
            set ys [lmap v [dict values [dict get $it pins]] { lindex $v 1 }]
            set y [expr {$y - ([tcl::mathfunc::max {*}$ys] + [tcl::mathfunc::min {*}$ys]) / 2}]
            set y [expr {$y / 10 * 10}]
        }
        set p [dict create]
        foreach t [dict get $it terms] {
            lassign [dict get $it pins $t] px py
            dict set p $t [list [_num [expr {$f ? $ox - $px : $ox + $px}]] [_num [expr {$y + $py}]] [expr {$f ? -$px : $px}]]
        }
        dict set it ox $ox; dict set it oy $y; dict set it at $p
        lset items $k $it
        incr k
    }
    # wires: {x1 y1 x2 y2}; a terminal joined by a wire to a labelled one gets no label of its own
    set wires {}
    set nolabel [dict create]
    # 1. lower pin -> upper pin of the next device below in the same column
    set bycol [dict create]
    set k 0
    foreach it $items { if {[dict get $it kit]} { dict lappend bycol [dict get $it col] $k }; incr k }
    dict for {cl ks} $bycol {
        set ks [lsort -command [list apply {{items a b} {
            expr {[dict get [lindex $items $a] row] - [dict get [lindex $items $b] row]} }} $items] $ks]
        foreach a [lrange $ks 0 end-1] b [lrange $ks 1 end] {
            set A [lindex $items $a]; set B [lindex $items $b]
            set na [dict get $A net [dict get $A bot]]; set nb [dict get $B net [dict get $B top]]
            if {$na ne $nb || [_supply $na] ne ""} continue
            lassign [dict get $A at [dict get $A bot]] x1 y1
            lassign [dict get $B at [dict get $B top]] x2 y2
            if {$x1 != $x2} continue
            lappend wires [list $x1 $y1 $x2 $y2]
            dict set nolabel $b,[dict get $B top] 1
        }
    }
    # 2. facing gates of a mirror pair
    set k 0
    foreach it $items {
        set j [dict get $it face]
        if {[string is integer -strict $j] && $j > $k} {
            set B [lindex $items $j]
            foreach t [dict get $it terms] {
                if {$t in [list [dict get $it top] [dict get $it bot]]} continue
                if {[lindex [dict get $it pins $t] 0] >= [dict get $it axis]} continue
                lassign [dict get $it at $t] x1 y1
                lassign [dict get $B at $t] x2 y2
                if {$y1 == $y2} { lappend wires [list $x1 $y1 $x2 $y2]; dict set nolabel $j,$t 1 }
            }
        }
        incr k
    }
    # 3. supply rails above the first and below the last row, with a stub from each outer pin
    set rails [dict create]
    set k 0
    foreach it $items {
        if {[dict get $it kit]} {
            foreach {end row} [list top 0 bot [expr {$nrow - 1}]] {
                set t [dict get $it $end]
                set net [dict get $it net $t]
                if {[_supply $net] ne $end || [dict get $it row] != $row} continue
                dict lappend rails $end,$net [list $k $t]
            }
        }
        incr k
    }
    set railpos [dict create]
    set ntop 0; set nbot 0
    foreach key [lsort [dict keys $rails]] {
        lassign [split $key ,] end net
        if {$end eq "top"} {
            set ry [expr {-$railgap - 20 * $ntop}]; incr ntop
        } else {
            set ry [expr {$ylast + $railgap + 20 * $nbot}]; incr nbot
        }
        set xs {}
        foreach kt [dict get $rails $key] {
            lassign $kt kk t
            lassign [dict get [lindex $items $kk] at $t] x y
            lappend wires [list $x $y $x $ry]
            dict set nolabel $kk,$t 1
            lappend xs $x
        }
        set xs [lsort -real -unique [concat [expr {$X0 - 120}] $xs]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend wires [list $a $ry $b $ry] }
        dict set railpos $net [list [expr {$X0 - 120}] $ry]
    }
    # 4. a side pin on the device's axis (the fet bulk) tied to the upper or lower pin's net: a
    #    wire along the axis to that pin (body tied to source), no label
    set k 0
    foreach it $items {
        if {[dict get $it kit]} {
            foreach t [dict get $it terms] {
                if {$t in [list [dict get $it top] [dict get $it bot]]} continue
                lassign [dict get $it at $t] x y
                foreach end {top bot} {
                    set u [dict get $it $end]
                    lassign [dict get $it at $u] ux uy
                    if {$ux == $x && [dict get $it net $u] eq [dict get $it net $t]} {
                        lappend wires [list $x $y $ux $uy]
                        dict set nolabel $k,$t 1
                        break
                    }
                }
            }
        }
        incr k
    }
    # ports: supplies at their rail's left end, inputs down the left edge, outputs down the right
    set xr [expr {$X0 + $ncol * $colpitch + 60}]
    set yl 0; set yr 0; set pk 0
    set railnamed [dict create]
    foreach p $ports {
        set d [dict get $dirs $p]
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $d]
        if {[dict exists $railpos $p]} {
            lassign [dict get $railpos $p] x y
            set fl [expr {$d eq "out" ? 0 : 1}]
            append out "C {$sym} $x $y 0 $fl {name=p[incr pk] lab=$p}\n"
            dict set railnamed $p 1
        } elseif {[dict get $side $p] eq "right"} {
            set fl [expr {$d eq "in" ? 1 : 0}]
            append out "C {$sym} $xr $yr 0 $fl {name=p[incr pk] lab=$p}\n"
            incr yr 40
        } else {
            set fl [expr {$d eq "inout" ? 1 : 0}]
            append out "C {$sym} [expr {$X0 - 220}] $yl 0 $fl {name=p[incr pk] lab=$p}\n"
            incr yl 40
        }
    }
    set lab 0
    dict for {net xy} $railpos {
        if {[dict exists $railnamed $net]} continue
        lassign $xy x y
        append out "C {lab_pin.sym} $x $y 0 0 {name=l[incr lab] lab=$net}\n"
    }
    foreach w $wires { append out "N [join $w { }] {}\n" }
    # instances and the labels of their pins
    set k 0
    foreach it $items {
        if {[dict exists $it chain]} {
            append out [_chain_text $cell $it lab]
            foreach t {CT CB} {
                if {[dict exists $nolabel $k,$t]} continue
                lassign [dict get $it at $t] x y
                append out "C {lab_pin.sym} $x $y 0 1 {name=l[incr lab] lab=[dict get $it net $t]}\n"
            }
            incr k
            continue
        }
        set n [dict get $it name]
        set attr [dict create name $n]
        if {[dict get $it kit]} {
            dict for {pk pv} [dict get $it params] {
                if {![regexp "@$pk\\M" [dict get $it k]]} {
                    ::itslope::err SCH 15 "cell $cell instance $n: parameter $pk is not used by [dict get $it sym] (its format: [string map {\n " "} [string range [dict get $it k] 0 200]])"
                }
                dict set attr $pk $pv
            }
            dict set attr model [string range [dict get $it model] 14 end]
            dict set attr spiceprefix X
        } else {
            if {[dict size [dict get $it params]]} {
                ::itslope::err SCH 16 "cell $cell instance $n of cell [dict get $it model]: parameters ([dict keys [dict get $it params]]) on a subcell are not supported"
            }
            dict set attr spiceprefix X
        }
        append out "C {[dict get $it sym]} [_num [dict get $it ox]] [_num [dict get $it oy]] 0 [dict get $it flip] {[_fmt_attr $attr]}\n"
        foreach t [dict get $it terms] {
            if {[dict exists $nolabel $k,$t]} continue
            lassign [dict get $it at $t] x y ex
            set net [dict get $it net $t]
            set fl [expr {$ex > 0 || ($ex == 0 && ![dict get $it flip]) ? 1 : 0}]
            append out "C {lab_pin.sym} $x $y 0 $fl {name=l[incr lab] lab=$net}\n"
        }
        incr k
    }
    return $out
}

# Pin geometry of a cell's own symbol: inputs on the left, the rest on the right, port order.
# An inout port goes left when inside the cell it feeds more gates (and subcell inputs) than
# drains with their source on a supply (and subcell outputs) drive it.
proc ::itslope::schematic::_sympins {cells cell} {
    set dirs [_portdirs $cells $cell]
    set use [dict create]; set drv [dict create]
    foreach i [dict get $cells $cell insts] {
        lassign $i n model params conns
        if {[dict exists $cells $model]} {
            set md [_portdirs $cells $model]
            foreach t [dict get $cells $model ports] net $conns {
                if {[dict get $md $t] eq "in"} { dict incr use $net } elseif {[dict get $md $t] eq "out"} { dict incr drv $net }
            }
        } elseif {[string match *fet_* $model]} {
            lassign $conns nd ng ns
            dict incr use $ng
            if {[_supply $ns] ne ""} { dict incr drv $nd }
        }
    }
    set pins [dict create]
    set yl 0; set yr 0
    foreach p [dict get $cells $cell ports] {
        set d [dict get $dirs $p]
        set u [expr {[dict exists $use $p] ? [dict get $use $p] : 0}]
        set r [expr {[dict exists $drv $p] ? [dict get $drv $p] : 0}]
        if {$d eq "in" || ($d eq "inout" && [_supply $p] eq "" && $u > $r)} {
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

# Pictures: PNGX/<cell>.png of each CELL.sch in OUTDIR, drawn by xschem itself (one batch
# session under a virtual X server: xvfb-run, or the current DISPLAY), white background, the
# picture's aspect ratio that of the drawing, WIDTH pixels wide at most. Returns the PNG files.
proc ::itslope::schematic::pictures {outdir pngdir cells {width 1600}} {
    if {[auto_execok xschem] eq ""} { ::itslope::err SCH 19 "xschem not found on PATH ($::env(PATH))" }
    set wrap {}
    if {[auto_execok xvfb-run] ne ""} {
        set wrap [list xvfb-run -a -s "-screen 0 2600x2000x24"]
    } elseif {![info exists ::env(DISPLAY)]} {
        ::itslope::err SCH 40 "pictures need an X display: install xvfb (xvfb-run) or set DISPLAY"
    }
    file mkdir $pngdir
    set od [file normalize $outdir]; set pd [file normalize $pngdir]
    set script ""
    set out {}
    foreach cell $cells {
        set sch [file join $od $cell.sch]
        if {![file exists $sch]} { ::itslope::err SCH 41 "no schematic $sch to draw" }
        lassign [_sch_bbox $sch] x1 y1 x2 y2
        set bw [expr {max(100.0, $x2 - $x1)}]; set bh [expr {max(100.0, $y2 - $y1)}]
        # about 0.6 px per xschem unit, at most WIDTH pixels wide and 0.75 Mpixel
        set sc [expr {min(0.6, double($width) / $bw, sqrt(0.75e6 / (double($bw) * $bh)))}]
        set w [expr {int(max(400, $sc * $bw))}]
        set h [expr {int(max(250, $sc * $bh))}]
        set png [file join $pd $cell.png]
        file delete $png
        append script "xschem load [list $sch]\nxschem zoom_full\nxschem print png [list $png] $w $h\n"
        lappend out $png
    }
    append script "xschem exit closewindow force\n"
    set sf [file join $pd .pictures.tcl]
    _writefile $sf $script
    set rc [file join [_xschem_dir] xschemrc]
    catch {exec {*}$wrap xschem -q --rcfile $rc --tcl "append XSCHEM_LIBRARY_PATH :$od; set dark_colorscheme 0" --script $sf 2>@1} log
    file delete $sf
    foreach png $out {
        if {![file exists $png] || [file size $png] < 1000} {
            ::itslope::err SCH 42 "xschem drew no picture $png: [string range [string map {\n " | "} $log] 0 300]"
        }
    }
    return $out
}

# Extent of the drawing in a .sch: instance origins and wire ends, with a margin for symbols.
proc ::itslope::schematic::_sch_bbox {sch} {
    set fh [open $sch]; set t [read $fh]; close $fh
    set xs {}; set ys {}
    foreach {- x y} [regexp -all -inline -line {^C \{[^\}]*\} (-?[\d.]+) (-?[\d.]+) } $t] { lappend xs $x; lappend ys $y }
    foreach {- a b c d} [regexp -all -inline -line {^N (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) } $t] { lappend xs $a $c; lappend ys $b $d }
    if {![llength $xs]} { return {0 0 100 100} }
    list [expr {[tcl::mathfunc::min {*}$xs] - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 60}] \
         [expr {[tcl::mathfunc::max {*}$xs] + 100}] [expr {[tcl::mathfunc::max {*}$ys] + 60}]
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
        foreach f [glob -nocomplain -directory $vd *.sch *.sym [file join schematic *.png]] { file delete $f }
        set cl [cells [::itslope::sizing::run $v]]
        write $cl $vd [file join $::itslope::root build views_digital $name]
        # a picture of every schematic, beside the layout pictures (views/NAME/layout)
        pictures $vd [file join $vd schematic] [lmap f [lsort [glob -directory $vd *.sch]] { file rootname [file tail $f] }]
        lappend out $vd
    }
    return $out
}
