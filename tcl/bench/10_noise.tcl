# 10_noise.tcl -- the comparator preamp's static .noise bench: the sizing's pi/2-bandwidth noise
# figure (and so the trnoise source the transient benches use) against ngspice .noise.
# Owns ::itslope::bench::preamp_noise. Ideal sources here are bench-only.
namespace eval ::itslope::bench {}

# A sub-netlist of a cell: the named instances (and their unit segments), with chosen ports.
proc ::itslope::bench::subcell {cells cell keep ports name} {
    set c [dict get $cells $cell]
    set out ".subckt $name [join $ports { }]\n"
    foreach i [dict get $c insts] {
        lassign $i n m p conns
        set base [regsub {_[0-9]+$} $n {}]
        if {$n ni $keep && $base ni $keep} continue
        append out "X$n [join $conns { }] $m [::itslope::schematic::spice_params $p]\n"
    }
    append out ".ends $name\n"
}

# preamp_noise SIZING DIR ?corner temp vdd? ?flo? -> dict {vn_in V gain A vn_out V f0 Hz}
# Integrates the differential output noise from flo to 100 f_0 and refers it to the input by the
# DC gain (the sizing's definition: output noise / A^2).
proc ::itslope::bench::preamp_noise {s dir {corner tt} {temp 27} {vdd 1.8} {flo 1e5}} {
    set cells [::itslope::schematic::cells $s]
    set v [dict get $s val]
    set vcm [expr {$vdd - 0.4 - 0.0}]
    file mkdir $dir
    ::itslope::bench::spiceinit $dir
    set deck "* comparator preamp .noise, static: inputs biased at the auto-zero common mode\n"
    append deck ".lib [file join [pdk] sky130A libs.tech combined sky130.lib.spice] $corner\n.temp $temp\n"
    append deck [subcell $cells itslope_cmp {MN1 MN2 RL1 RL2 MN5 MN6 CL1 CL2} {VDDA VSSA GP GM OM OP IB} preamp]
    append deck "X1 VDDA VSSA GP GM OM OP IB preamp\nVDDA VDDA 0 $vdd\nVSSA VSSA 0 0\n"
    append deck "IIB VDDA IB [dict get $v ref_ibranch]\n"
    # Differential drive around the self-biased common mode: find it with a DC servo first.
    append deck "VCM CM 0 [format %.4f [expr {$vdd - 0.4}]]\nVIN GP CM DC 0 AC 0.5\nEIN GM CM GP CM -1\n"
    append deck ".control\nop\nlet a0 = 0\nac dec 20 1e3 1e9\nlet h = mag(v(OM)-v(OP))\nlet a0 = h\[0\]\nset a0val = \"\$&a0\"\n"
    append deck "meas ac f3db when h=\$&a0/sqrt(2) fall=1\n"
    append deck "noise v(OM,OP) VIN dec 50 $flo [expr {100*[dict get $v cmp_f0]}]\n"
    # white density: input-referred at f_0/2, where 1/f has faded and the pole costs 1/sqrt(1.25)
    append deck "setplot noise1\nwrdata spectrum.dat onoise_spectrum\n"
    append deck "setplot noise2\nlet vout = onoise_total\necho \"NOISE a0=\$a0val vout=\$&vout\"\n.endc\n.end\n"
    set out [run_deck $dir noise $deck]
    if {![regexp {NOISE a0=(\S+) vout=(\S+)} $out -> a0 vout] || ![regexp {f3db\s*=\s*(\S+)} $out -> f3]
        || ![file exists [file join $dir spectrum.dat]]} {
        ::itslope::err BENCH 3 "preamp .noise gave no result (see [file join $dir noise.log])"
    }
    # output density at f_0/2 (log-interpolated from the written spectrum)
    set fw [expr {[dict get $v cmp_f0]/2.0}]
    set fh [open [file join $dir spectrum.dat]]; set prev {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] < 2 || ![string is double -strict [lindex $line 0]]} continue
        lassign $line f d
        if {$f >= $fw && $prev ne ""} {
            lassign $prev f0_ d0
            set sw [expr {exp(log($d0) + (log($d)-log($d0))*(log($fw)-log($f0_))/(log($f)-log($f0_)))}]
            break
        }
        set prev [list $f $d]
    }
    close $fh
    # onoise_total is already the rms value in ngspice's noise2 plot.
    dict create vn_in [expr {$vout/$a0}] gain $a0 vn_out $vout f0 $f3 sv_in [expr {$sw*sqrt(1.25)/$a0}]
}
