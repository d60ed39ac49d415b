# layout/check.tcl -- itslope layout room: isolation check.
# Owns: check_isolation (closed tap guard ring and deep n-well with its n-well
# ring around the MOS devices of a cell) and its geometry core on .mag files
# (check_isolation_mag, check_isolation_geom), and the same check on a region
# of the flat top (check_isolation_region: a deep n-well cell in place).

# Inside Magic: flatten CELL to a scratch file and check it. Returns a list of
# failures (empty = isolated). DIR receives the flat copy.
proc ::itslope::layout::check_isolation {cell {dir {}}} {
    if {$dir eq {}} { set dir [file join [pwd] isolation] }
    file mkdir $dir
    magic::load $cell
    set flat __iso_$cell
    catch {magic::cellname delete $flat}
    magic::flatten $flat
    magic::load $flat
    magic::save [file join $dir $flat]
    magic::load $cell
    set res [check_isolation_mag [file join $dir $flat.mag]]
    catch {magic::cellname delete $flat}
    return $res
}

# Pure Tcl on a flat .mag file.
proc ::itslope::layout::check_isolation_mag {magfile} {
    return [check_isolation_geom [read_mag $magfile]]
}

# The check on the part of flat geometry G (read_mag dict) inside BOX (um):
# a deep n-well cell where it sits in the top (the box: its cell's bounding box).
proc ::itslope::layout::check_isolation_region {g box} {
    lassign $box x1 y1 x2 y2
    set c [dict create]
    dict for {ly rs} $g {
        if {$ly eq "_labels"} continue
        set keep {}
        foreach r $rs {
            lassign $r a b cc d
            set a [expr {max($a,$x1)}]; set b [expr {max($b,$y1)}]; set cc [expr {min($cc,$x2)}]; set d [expr {min($d,$y2)}]
            if {$cc > $a && $d > $b} { lappend keep [list $a $b $cc $d] }
        }
        if {[llength $keep]} { dict set c $ly $keep }
    }
    dict set c _labels {}
    return [check_isolation_geom $c]
}

# The check on a geometry dict (read_mag form). Returns the list of failures.
proc ::itslope::layout::check_isolation_geom {g} {
    set fails {}
    set nd {}; set pd {}
    dict for {ly rs} $g {
        if {[regexp {^n(mos|fet)} $ly]} { lappend nd {*}$rs }
        if {[regexp {^p(mos|fet)} $ly]} { lappend pd {*}$rs }
    }
    set dev [concat $nd $pd]
    if {![llength $dev]} { return [list "no MOS devices found"] }
    proc_get ptap $g {psubdiff psubdiffcont}
    proc_get ntap $g {nsubdiff nsubdiffcont}
    proc_get dnw $g {dnwell}
    proc_get nw $g {nwell}
    # guard rings: outside flood may not reach a device through non-tap area
    if {[llength $nd] && [_reaches $ptap $nd]} { lappend fails "guard ring: no closed p+ tap ring around the nfets" }
    if {[llength $pd] && [_reaches [concat $ntap $ptap] $pd]} { lappend fails "guard ring: no closed tap ring around the pfets" }
    if {[llength $nd] && ![dict exists $g psubdiffcont]} { lappend fails "guard ring: p+ taps have no contacts" }
    # deep n-well must cover every device
    if {![llength $dnw]} {
        lappend fails "deep n-well: none"
    } else {
        if {![_covered $dnw $dev]} { lappend fails "deep n-well: does not cover all devices" }
        # n-well ring: n-well over the dnwell edge band, closed around the devices
        set bb [_bbox $dnw]
        lassign $bb a b c d
        set core [list [expr {$a+1.0}] [expr {$b+1.0}] [expr {$c-1.0}] [expr {$d-1.0}]]
        set band [_minus_box $nw $core]
        if {![llength $band] || [_reaches $band $dev]} {
            lappend fails "deep n-well: no closed n-well ring over its edge"
        } else {
            set ok 0
            if {[dict exists $g nsubdiffcont]} {
                foreach r [dict get $g nsubdiffcont] { if {[llength [_minus_box [list $r] $core]]} { set ok 1; break } }
            }
            if {!$ok} { lappend fails "deep n-well: n-well ring has no contacted n+ tap" }
        }
    }
    return $fails
}

proc ::itslope::layout::proc_get {var g layers} {
    upvar $var out
    set out {}
    foreach l $layers { if {[dict exists $g $l]} { lappend out {*}[dict get $g $l] } }
}
proc ::itslope::layout::_bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects { lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    return [list $x1 $y1 $x2 $y2]
}
# Parts of RECTS outside box CORE (as rectangles).
proc ::itslope::layout::_minus_box {rects core} {
    lassign $core cx1 cy1 cx2 cy2
    set out {}
    foreach r $rects {
        lassign $r a b c d
        foreach piece [list \
            [list $a $b $c [expr {min($d,$cy1)}]] [list $a [expr {max($b,$cy2)}] $c $d] \
            [list $a [expr {max($b,$cy1)}] [expr {min($c,$cx1)}] [expr {min($d,$cy2)}]] \
            [list [expr {max($a,$cx2)}] [expr {max($b,$cy1)}] $c [expr {min($d,$cy2)}]]] {
            lassign $piece p q s t
            if {$s > $p && $t > $q} { lappend out $piece }
        }
    }
    return $out
}
# Compressed-grid helpers: coordinates and cell cover marks.
proc ::itslope::layout::_grid {rectsets} {
    set xs {}; set ys {}
    foreach rs $rectsets { foreach r $rs { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d } }
    set bb [_bbox [concat {*}$rectsets]]
    lassign $bb a b c d
    lappend xs [expr {$a-1}] [expr {$c+1}]; lappend ys [expr {$b-1}] [expr {$d+1}]
    return [list [lsort -real -unique $xs] [lsort -real -unique $ys]]
}
proc ::itslope::layout::_mark {xs ys rects} {
    set m [dict create]
    foreach r $rects {
        lassign $r a b c d
        set i0 [lsearch -real -sorted $xs $a]; set i1 [lsearch -real -sorted $xs $c]
        set j0 [lsearch -real -sorted $ys $b]; set j1 [lsearch -real -sorted $ys $d]
        for {set i $i0} {$i < $i1} {incr i} { for {set j $j0} {$j < $j1} {incr j} { dict set m $i,$j 1 } }
    }
    return $m
}
# True if a flood from the outside border through cells not covered by WALLS
# reaches any cell of TARGETS.
proc ::itslope::layout::_reaches {walls targets} {
    lassign [_grid [list $walls $targets]] xs ys
    set W [_mark $xs $ys $walls]; set T [_mark $xs $ys $targets]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    set seen [dict create]; set stack {}
    for {set i 0} {$i < $nx} {incr i} { lappend stack $i,0 $i,[expr {$ny-1}] }
    for {set j 0} {$j < $ny} {incr j} { lappend stack 0,$j [expr {$nx-1}],$j }
    while {[llength $stack]} {
        set c [lindex $stack end]; set stack [lrange $stack 0 end-1]
        if {[dict exists $seen $c] || [dict exists $W $c]} continue
        dict set seen $c 1
        if {[dict exists $T $c]} { return 1 }
        lassign [split $c ,] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i+$di}]; set b [expr {$j+$dj}]
            if {$a >= 0 && $b >= 0 && $a < $nx && $b < $ny} { lappend stack $a,$b }
        }
    }
    return 0
}
# True if every cell of TARGETS lies under COVER.
proc ::itslope::layout::_covered {cover targets} {
    lassign [_grid [list $cover $targets]] xs ys
    set C [_mark $xs $ys $cover]; set T [_mark $xs $ys $targets]
    foreach c [dict keys $T] { if {![dict exists $C $c]} { return 0 } }
    return 1
}
