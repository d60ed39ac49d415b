# 00_cells.tcl -- the topology of every analog cell, as data: ports and instances whose sizes
# are read from the sizing dict (never typed here). Schematic (xschem) writers, the SPICE
# writer below, the benches and LVS all read this one description.
# Owns: ::itslope::schematic::cells SIZING -> dict cell -> {ports P insts I}
#   inst = {name model params conns region}
#   model: sky130_fd_pr device (pin order: fet D G S B; pnp C B E; res_xhigh_po P M B; cap_mim c0 c1)
#          or another cell's name (conns in its port order)
#   region: what the sizing expects at the operating point: sat | lin | off | any
namespace eval ::itslope::schematic {}

# Expand a sizing record into instance(s). Series resistors become unit segments R_1..R_n.
proc ::itslope::schematic::_dev {s cell inst conns region {alias ""}} {
    set d [dict get $s dev $cell $inst]
    set m [dict get $d model]
    set name [expr {$alias eq "" ? $inst : $alias}]
    switch -glob -- $m {
        nfet_01v8 - pfet_01v8 {
            return [list [list $name sky130_fd_pr__$m [dict create W [dict get $d w] L [dict get $d l] nf [dict get $d nf] mult [dict get $d mult]] $conns $region]]
        }
        pnp_* {
            return [list [list $name sky130_fd_pr__$m [dict create m [dict get $d m]] $conns $region]]
        }
        cap_mim_m3_1 {
            return [list [list $name sky130_fd_pr__$m [dict create W [dict get $d w] L [dict get $d l] MF [dict get $d mf]] $conns $region]]
        }
        res_xhigh_po_* {
            lassign $conns a b sub
            set n [dict get $d series]
            set out {}
            for {set i 1} {$i <= $n} {incr i} {
                set na [expr {$i == 1 ? $a : "${name}_n[expr {$i-1}]"}]
                set nb [expr {$i == $n ? $b : "${name}_n$i"}]
                lappend out [list ${name}_$i sky130_fd_pr__$m [dict create L [dict get $d l] mult 1] [list $na $nb $sub] $region]
            }
            return $out
        }
    }
    ::itslope::err SCH 1 "cell $cell instance $inst: model '$m' has no schematic mapping"
}

proc ::itslope::schematic::cells {s} {
    set v [dict get $s variant]
    set arch [dict get $v arch]
    set C [dict create]
    foreach p {cell_ref cell_mirror cell_cmp cell_ramp cell_integrator cell_bias cell_top} {
        set C [$p $s $C]
    }
    set C [cell_dummies $s $C]
    return $C
}

# Instance parameters as SPICE text. ngspice ignores `mult=` and `MF=` on the kit's subckts
# (measured: a mult=7 nfet carries the current of one); only `m=` multiplies, so the multiplier
# is written as m= (xschem's kit symbols do the same: m=@mult, m=@MF).
proc ::itslope::schematic::spice_params {p} {
    set ps {}
    dict for {k x} $p {
        if {$k in {mult MF}} { set k m }
        lappend ps "$k=$x"
    }
    join $ps { }
}

# SPICE text of one cell (a .subckt), for benches and LVS.
proc ::itslope::schematic::spice {cells name} {
    set c [dict get $cells $name]
    if {[dict exists $c external]} { return "* $name: transistor-level netlist from tcl/digital (Yosys + sky130_fd_sc_hd)\n" }
    set out ".subckt $name [join [dict get $c ports] { }]\n"
    foreach i [dict get $c insts] {
        lassign $i n m p conns
        append out "X$n [join $conns { }] $m [spice_params $p]\n"
    }
    append out ".ends $name\n"
}

# Region check from an ngspice op: given vectors per device, classify.
proc ::itslope::schematic::region {type vgs vds vth vdsat} {
    # magnitudes for pfet handled by the caller
    if {$vgs < $vth - 0.1} { return off }
    if {$vds >= $vdsat - 0.01} { return sat }
    return lin
}
