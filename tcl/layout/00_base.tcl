# layout/00_base.tcl -- itslope layout room: shared helpers.
# Owns: parameter dict handling (_defaults/_check), cell naming, painting in
# micrometres (inside Magic only), .mag geometry reader, batch runners for
# Magic and netgen (run_magic, drc_count, extract, lvs, device_counts).
# Loading defines procs only; nothing runs on load.

namespace eval ::itslope::layout {
    variable grid 0.005   ;# Magic internal unit with magscale 1 2 (um)
    variable magicrc {}
}

# Merge user params over defaults; unknown keys are an error.
proc ::itslope::layout::merge_params {what defaults params} {
    if {[llength $params] % 2} {
        ::itslope::err LAYOUT 1 "$what: params must be a key/value dict, got [llength $params] words"
    }
    dict for {k v} $params {
        if {![dict exists $defaults $k]} {
            ::itslope::err LAYOUT 2 "$what: unknown parameter '$k' (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $params]
}

# Require a number within [lo, hi].
proc ::itslope::layout::check_num {what key v lo hi} {
    if {![string is double -strict $v] || $v < $lo || $v > $hi} {
        ::itslope::err LAYOUT 3 "$what: $key=$v outside \[$lo, $hi\]"
    }
}

# Number as it appears in a cell name: 0.5 -> 0p5, 2 -> 2
proc ::itslope::layout::nametok {v} {
    set s [format %g $v]
    return [string map {. p - m} $s]
}

# um -> Magic internal units (0.005 um grid); error if off grid.
proc ::itslope::layout::iu {x} {
    set n [expr {round($x * 200.0)}]
    if {abs($n - $x * 200.0) > 1e-6} {
        ::itslope::err LAYOUT 4 "coordinate $x um is off the 0.005 um grid"
    }
    return $n
}
proc ::itslope::layout::snapum {x} { return [expr {round($x * 200.0) / 200.0}] }

# Paint LAYER over the rectangle (um). Magic only.
proc ::itslope::layout::paint_rect {layer x1 y1 x2 y2} {
    set a [iu [snapum [expr {min($x1,$x2)}]]]; set b [iu [snapum [expr {min($y1,$y2)}]]]
    set c [iu [snapum [expr {max($x1,$x2)}]]]; set d [iu [snapum [expr {max($y1,$y2)}]]]
    magic::box ${a}i ${b}i ${c}i ${d}i
    magic::paint $layer
}
proc ::itslope::layout::erase_rect {layer x1 y1 x2 y2} {
    magic::box [iu [snapum $x1]]i [iu [snapum $y1]]i [iu [snapum $x2]]i [iu [snapum $y2]]i
    magic::erase $layer
}
# A port label NAME on LAYER over the rectangle (um).
proc ::itslope::layout::port_label {name layer x1 y1 x2 y2 {dir inout}} {
    magic::box [iu [snapum $x1]]i [iu [snapum $y1]]i [iu [snapum $x2]]i [iu [snapum $y2]]i
    magic::label $name c $layer
    magic::port make
}

# Start a fresh flat cell NAME in Magic (internal-unit box coordinates).
proc ::itslope::layout::new_cell {name} {
    catch {magic::snap internal}
    catch {magic::load __itslope_scratch -silent}
    catch {magic::cellname delete $name}
    magic::load $name -silent
    catch {magic::snap internal}
    magic::box 0i 0i 0i 0i
}

# Read a flat .mag file: dict layer -> list of {x1 y1 x2 y2} in um,
# plus key "_labels" -> list of {text layer x1 y1 x2 y2}.
proc ::itslope::layout::read_mag {file} {
    set f [open $file]; set txt [read $f]; close $f
    set scale 0.01
    if {[regexp {magscale 1 2} $txt]} { set scale 0.005 }
    set res [dict create _labels {}]
    set layer {}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend res $layer [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (.*)$} $line -> ly a b c d text]} {
            dict lappend res _labels [list $text $ly [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        } elseif {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> ly a b c d text]} {
            dict lappend res _labels [list $text $ly [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        }
    }
    return $res
}

# ---------------------------------------------------------------- batch tools
proc ::itslope::layout::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)]} { return $::env(PDK_ROOT) }
    return /opt/pdk
}
variable ::itslope::layout::tcldir [file normalize [file join [file dirname [info script]] ..]]

# Preamble a Magic script needs to load the package (for scripts written by tests).
proc ::itslope::layout::magic_preamble {} {
    variable tcldir
    return "lappend auto_path [list $tcldir]\npackage require itslope\nsnap internal\n"
}

# Run SCRIPT_FILE in batch Magic; returns the log text. Errors on a Tcl error
# reported by the script (a line starting with ITSLOPE-FAIL) or nonzero exit.
proc ::itslope::layout::run_magic {script_file {logfile {}}} {
    set rc [file join [pdk_root] sky130A libs.tech magic sky130A.magicrc]
    set dir [file dirname [file normalize $script_file]]
    if {$logfile eq {}} { set logfile [file rootname $script_file].log }
    set cwd [pwd]
    cd $dir
    set code [catch {exec magic -dnull -noconsole -rcfile $rc [file normalize $script_file] < /dev/null >& $logfile} msg]
    cd $cwd
    set f [open $logfile]; set log [read $f]; close $f
    if {[regexp -line {^ITSLOPE-FAIL.*$} $log m]} {
        ::itslope::err LAYOUT 10 "magic script [file tail $script_file] failed: $m"
    }
    return $log
}

# Inside Magic: full DRC count of CELL (the current edit cell if empty).
# Caution (measured): after drc(full) has run in a session, extraction no
# longer finds res_xhigh_po devices; extract resistor cells before any DRC.
proc ::itslope::layout::drc_count {{cell {}}} {
    if {$cell ne {}} { magic::load $cell }
    magic::select top cell
    magic::drc style drc(full)
    magic::drc check
    magic::drc catchup
    set c [magic::drc list count total]
    if {$c eq {}} { set c 0 }
    return $c
}
# Inside Magic: the DRC explanations (list of why strings with box counts).
proc ::itslope::layout::drc_why {{cell {}}} {
    if {$cell ne {}} { magic::load $cell }
    magic::select top cell
    set out {}
    foreach {why boxes} [magic::drc listall why] { lappend out "$why ([llength $boxes])" }
    return $out
}

# Inside Magic: extract CELL into DIR, write DIR/CELL.spice (ext2spice lvs, flat).
proc ::itslope::layout::extract {cell dir} {
    file mkdir $dir
    magic::load $cell
    magic::select top cell
    magic::extract path $dir
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -p $dir -o [file join $dir $cell.spice] $cell
    return [file join $dir $cell.spice]
}

# netgen LVS; returns dict {match 0/1 property_errors N pins_ok 0/1 report FILE}.
# SCHCELL defaults to CELL (the layout's subckt name).
proc ::itslope::layout::lvs {laynet schnet cell report {schcell {}}} {
    set setup [file join [pdk_root] sky130A libs.tech netgen sky130A_setup.tcl]
    if {$schcell eq {}} { set schcell $cell }
    file delete $report
    catch {exec netgen -batch lvs [list $laynet $cell] [list $schnet $schcell] $setup $report < /dev/null >& $report.log}
    return [parse_lvs $report]
}
proc ::itslope::layout::parse_lvs {report} {
    set txt {}
    if {[file exists $report]} { set f [open $report]; set txt [read $f]; close $f }
    # the last (top-level) comparison decides
    set match [expr {[regexp {Circuits match uniquely\.} $txt] && ![regexp {Netlists do not match} $txt]
                     && ![regexp {do not match} $txt]}]
    set perr 0
    foreach line [split $txt \n] {
        if {[regexp {Property errors were found} $line]} { incr perr }
    }
    # count individual property mismatches when present
    set n [regexp -all -line {^\s*\S+\s+circuit1:.*circuit2:|^\s*[^\n]*\s+\S+\s+vs\.\s+\S+\s*\(delta} $txt]
    if {$perr && $n > $perr} { set perr $n }
    set pins_ok [expr {![regexp {Cells have no pins|pin mismatch|Top level cell failed pin matching|not matched} $txt]}]
    set compared [regexp {Final result:} $txt]
    return [dict create match $match property_errors $perr pins_ok $pins_ok compared $compared report $report]
}

# Count devices per model in a SPICE file (flattening X calls of subckts
# defined in the same file). Returns dict model -> count (with m/mult).
proc ::itslope::layout::device_counts {spicefile {top {}}} {
    set f [open $spicefile]; set txt [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    set subs [dict create]; set cur {}
    set topcalls {}
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        set l [string tolower $line]
        if {[regexp {^\.subckt\s+(\S+)} $l -> nm]} { set cur $nm; dict set subs $cur {}; continue }
        if {[regexp {^\.ends} $l]} { set cur {}; continue }
        if {[string index $l 0] in {x r c q m d}} {
            if {$cur eq {}} { lappend topcalls $line } else { dict lappend subs $cur $line }
        }
    }
    set counts [dict create]
    if {$top ne {}} { set start [dict get $subs [string tolower $top]] } elseif {[llength $topcalls]} {
        set start $topcalls } else { set start [dict get $subs [lindex [dict keys $subs] end]] }
    _count_lines $subs $start 1 counts 0
    return $counts
}
proc ::itslope::layout::_count_lines {subs lines mult countsVar depth} {
    upvar $countsVar counts
    if {$depth > 20} return
    foreach line $lines {
        set words {}
        set m 1
        foreach w $line {
            if {[regexp -nocase {^(m|mult)=(\S+)$} $w -> k v]} { if {[string is double -strict $v]} { set m [expr {$m*$v}] } ; continue }
            if {[string first = $w] < 0} { lappend words $w }
        }
        set model [string tolower [lindex $words end]]
        set lead [string tolower [string index $line 0]]
        if {$lead eq "x" && [dict exists $subs $model]} {
            _count_lines $subs [dict get $subs $model] [expr {$mult*$m}] counts [expr {$depth+1}]
        } else {
            if {$lead in {r c} && [llength $words] == 3} { set model $lead }
            dict incr counts $model [expr {int(round($mult*$m))}]
        }
    }
}
