# layout/22_png.tcl -- itslope layout room: PNG pictures of the laid-out cells.
# Owns: png (GDS written by batch Magic under build/, drawn by KLayout in batch
# with pya.LayoutView and the kit's layer properties), png_script (the KLayout
# Python text), update_pngs (refresh the committed views/<variant>/layout/*.png
# of the release variants, the whole converter itslope_top included). GDS stays
# under build/ and is never committed.
# Loading defines procs only; nothing runs on load.

namespace eval ::itslope::layout {
    variable png_width 800       ;# image width (px)
    variable png_max_height 1000 ;# a tall cell is fitted into this height
}

# The KLayout script: reads a list file of "gds png" lines (env ITSLOPE_PNG_LIST)
# and the layer properties (env ITSLOPE_LYP), writes one PNG per line.
proc ::itslope::layout::png_script {} {
    return {import os, pya
lst = os.environ["ITSLOPE_PNG_LIST"]
lyp = os.environ.get("ITSLOPE_LYP", "")
W = int(os.environ.get("ITSLOPE_PNG_W", "800"))
HMAX = int(os.environ.get("ITSLOPE_PNG_HMAX", "1000"))
for line in open(lst):
    f = line.split()
    if len(f) != 2:
        continue
    gds, png = f
    lv = pya.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    lv.set_config("default-text-size", "0.4")
    lv.load_layout(gds, 0)
    if lyp and os.path.exists(lyp):
        lv.load_layer_props(lyp)
    # hide the marker-only layers that hatch over the whole cell
    it = lv.begin_layers()
    while not it.at_end():
        n = it.current()
        if n.source_layer in (64, 235) and n.source_datatype in (18, 4):
            n.visible = False
            lv.set_layer_properties(it, n)
        it.next()
    lv.max_hier()
    top = lv.active_cellview().layout().top_cell()
    bb = top.dbbox()
    h = int(round(W * bb.height() / max(bb.width(), 1e-3))) + 20
    w = W
    if h > HMAX:
        w = max(200, int(round(W * HMAX / h)))
        h = HMAX
    lv.zoom_box(bb.enlarged(pya.DVector(bb.width() * 0.01 + 0.5, bb.height() * 0.01 + 0.5)))
    lv.save_image(png, w, max(h, 100))
    print("ITSLOPE-PNG %s %d %d" % (png, w, max(h, 100)))
}
}

# Write PNG pictures of the cells laid out in LAYDIR (a ::itslope::layout::run
# output dir: LAYDIR/CELL/CELL.mag) into PNGDIR (default LAYDIR/png); CELLS
# defaults to every built cell. GDS goes to LAYDIR/gds. Returns dict
# cell -> png path. Needs magic and klayout.
proc ::itslope::layout::png_dir {laydir {pngdir {}} {cells {}}} {
    variable png_width; variable png_max_height
    set laydir [file normalize $laydir]
    if {$pngdir eq {}} { set pngdir [file join $laydir png] }
    set pngdir [file normalize $pngdir]
    if {$cells eq {}} {
        foreach d [lsort [glob -nocomplain -type d -directory $laydir *]] {
            set c [file tail $d]
            if {[file exists [file join $d $c.mag]]} { lappend cells $c }
        }
    }
    if {![llength $cells]} { ::itslope::err LAYOUT 80 "png: no laid-out cell (CELL/CELL.mag) in $laydir" }
    set gdir [file join $laydir gds]
    file mkdir $gdir $pngdir
    # 1. Magic writes one GDS per cell
    set s [file join $gdir write_gds.tcl]
    set f [open $s w]
    puts $f [magic_preamble]
    puts $f "if {\[catch {"
    foreach c $cells {
        set mag [file join $laydir $c $c]
        if {![file exists $mag.mag]} { close $f; ::itslope::err LAYOUT 81 "png: $mag.mag does not exist (lay the cell out first)" }
        puts $f "  magic::load [list $mag]"
        puts $f "  magic::gds write [list [file join $gdir $c.gds]]"
    }
    puts $f "} _e\]} { puts \"ITSLOPE-FAIL \$_e\" }"
    puts $f "quit -noprompt"
    close $f
    foreach c $cells { file delete [file join $gdir $c.gds] }
    run_magic $s
    # 2. KLayout draws them
    set lst [file join $gdir png.list]
    set f [open $lst w]
    set out [dict create]
    foreach c $cells {
        set g [file join $gdir $c.gds]
        if {![file exists $g]} { close $f; ::itslope::err LAYOUT 82 "png: Magic wrote no GDS for $c" }
        set p [file join $pngdir $c.png]
        file delete $p
        puts $f "$g $p"
        dict set out $c $p
    }
    close $f
    set py [file join $gdir png.py]
    set f [open $py w]; puts $f [png_script]; close $f
    set ::env(ITSLOPE_PNG_LIST) $lst
    set ::env(ITSLOPE_LYP) [file join [pdk_root] sky130A libs.tech klayout tech sky130A.lyp]
    set ::env(ITSLOPE_PNG_W) $png_width
    set ::env(ITSLOPE_PNG_HMAX) $png_max_height
    set log [file join $gdir klayout.log]
    set code [catch {exec klayout -zz -r $py < /dev/null >& $log} msg]
    dict for {c p} $out {
        if {![file exists $p]} {
            ::itslope::err LAYOUT 83 "png: KLayout wrote no $p (exit [expr {$code ? "error" : 0}], see $log)"
        }
    }
    return $out
}

# PNGs of every analog cell of the variant VD: the layout in OUTDIR (default
# [pwd]/build/NAME/layout) is reused where CELL/CELL.mag exists, otherwise
# laid out first (::itslope::layout::run). PNGDIR defaults to OUTDIR/png.
# ONLY restricts the cells. Returns dict cell -> png path.
proc ::itslope::layout::png {vd {outdir {}} {pngdir {}} {only {}}} {
    set name [dict get $vd name]
    if {$outdir eq {}} { set outdir [file join [pwd] build $name layout] }
    set s [::itslope::sizing::run $vd]
    set cells [::itslope::schematic::cells $s]
    set want {}
    foreach c [dict keys $cells] {
        if {$only ne {} && $c ni $only} continue
        if {$only eq {} && ![analog_cell $cells $c]} continue
        lappend want $c
    }
    set missing [lmap c $want { if {[file exists [file join $outdir $c $c.mag]]} continue; set c }]
    if {[llength $missing]} { run $vd $outdir $missing }
    return [png_dir $outdir $pngdir $want]
}

# Refresh the committed pictures views/<variant>/layout/*.png of VARIANTS
# (default the release variants) from a fresh layout under REPO/build.
# Returns dict variant -> {cell {png bytes}}.
proc ::itslope::layout::update_pngs {{repo {}} {variants {meter10 housekeep8}}} {
    variable tcldir
    if {$repo eq {}} { set repo [file dirname $tcldir] }
    set res [dict create]
    foreach v $variants {
        set vd [::itslope::variant::load $v $repo]
        set out [file join $repo build $v layout]
        set r [run $vd $out]
        dict for {c d} $r {
            if {[dict get $d drc] != 0 || ![dict get $d lvs_match]} {
                ::itslope::err LAYOUT 84 "update_pngs: $v $c is not clean (drc [dict get $d drc], lvs [dict get $d lvs_match])"
            }
        }
        set dst [file join $repo views $v layout]
        file mkdir $dst
        foreach old [glob -nocomplain -directory $dst *.png] { file delete $old }
        dict for {c p} [png_dir $out $dst [dict keys $r]] {
            dict set res $v $c [list $p [file size $p]]
        }
        # the whole converter (30_top.tcl)
        top_run $vd $out $r
        variable png_width
        set w0 $png_width; set png_width 1600
        set rc [catch {png_dir $out $dst itslope_top} pp]
        set png_width $w0
        if {$rc} { return -code error $pp }
        dict for {c p} $pp { dict set res $v $c [list $p [file size $p]] }
    }
    return $res
}
