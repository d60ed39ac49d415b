# 00_op.tcl -- operating-point benches of single cells: each device's region against the one
# the topology expects (sat / lin / off / any). Ideal sources appear here only, in benches.
# Owns ::itslope::bench::op_cell, ::itslope::bench::cell_stimulus, ::itslope::bench::corners_op.
namespace eval ::itslope::bench {}

# run_deck DIR NAME DECK -> ngspice's output. Writes DIR/NAME.sp, runs ngspice in batch in DIR,
# keeps the output in DIR/NAME.log. The one place the benches run ngspice.
proc ::itslope::bench::run_deck {dir name deck} {
    set fh [open [file join $dir $name.sp] w]; puts $fh $deck; close $fh
    # the kit's spinit and one thread (01_driver.tcl, spiceinit), as for every parallel batch
    spiceinit $dir
    set old [pwd]; cd $dir
    catch {exec ngspice -b $name.sp 2>@1} out
    cd $old
    set fh [open [file join $dir $name.log] w]; puts $fh $out; close $fh
    return $out
}

proc ::itslope::bench::pdk {} { expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"} }

# The three operating corners of the issue: typical and the two extremes.
proc ::itslope::bench::corners_op {s} {
    set v [dict get $s val]
    list [list tt 27 [dict get $v vdd]] [list ss [expr {int([dict get $v tmax])}] [dict get $v vddmin]] \
         [list ff [expr {int([dict get $v tmin])}] [dict get $v vddmax]]
}

# Bench stimulus per cell: lines that bias the cell instance X1 (nodes named as its ports).
proc ::itslope::bench::cell_stimulus {s cell} {
    set v [dict get $s val]
    set arch [dict get $s variant arch]
    switch -- $cell {
        itslope_ref {
            set l {}
            foreach p [lrange [dict get [::itslope::schematic::cells $s] $cell ports] 3 end] {
                lappend l "V$p $p 0 0.9"
            }
            return $l
        }
        itslope_mirror {
            set i [dict get $v iout]
            if {$arch eq "single"} {
                set l [list "IIN IN 0 $i" "VOUT OUT 0 [expr {[dict get $v vinmax] + ([dict get $v margin_codes]+2)*[dict get $v lsb_v]}]"]
                if {[dict get $s variant mirror] eq "lvcascode"} { lappend l "IVB VB 0 $i" }
                if {[dict get $s variant mirror] eq "regulated"} { lappend l "VVBA VBA 0 0.6" }
            } else {
                # the de-integration mirror's input is the reference copy IO1 (1:m ratio to I_ref)
                set l [list "IIN VDDA IN [dict get $v ref_ibranch]" "VOUT OUT 0 [dict get $v vx]"]
                if {[dict get $s variant mirror] eq "lvcascode"} { lappend l "IVB VDDA VB $i" }
                if {[dict get $s variant mirror] eq "regulated"} { lappend l "VVBA VBA 0 1.0" }
            }
            return $l
        }
        itslope_cmp {
            set vin [expr {$arch eq "dual" ? [dict get $v vx] : 0.8}]
            return [list "VPA PA 0 $vin" "VPB PB 0 $vin" "VMA MA 0 $vin" "VMB MB 0 $vin" "VAZ AZ 0 \$vdd" "VCLK CLK 0 0" \
                         "IIB VDDA IB [dict get $v ref_ibranch]"]
        }
        itslope_bias {
            set i [dict get $v ref_ibranch]
            if {$arch eq "single"} {
                return [list "IIO1 VDDA IO1 $i" "IIO2 VDDA IO2 $i" "VRIN RIN 0 1.0" "VRVB RVB 0 1.0"]
            }
            return [list "VPG PG 0 {vdd-1.0}" "IIO2 VDDA IO2 $i" "VIOFF IOFF 0 [dict get $v vx]"]
        }
        itslope_ramp {
            set i [dict get $v iout]
            set l [list "IIN IN 0 $i" "VRST RST 0 \$vdd"]
            if {[dict get $s variant mirror] eq "lvcascode"} { lappend l "IVB VB 0 $i" }
            if {[dict get $s variant mirror] eq "regulated"} { lappend l "VVBA VBA 0 0.6" }
            return $l
        }
        itslope_integrator {
            return [list "VVIN VIN 0 0.8" "VVX VX 0 [dict get $v vx]" "IIB VDDA IB [dict get $v ref_ibranch]" \
                         "VIOFF IOFF 0 [dict get $v vx]" "VIREF IREF 0 [dict get $v vx]" "VPHI1 PHI1 0 0" \
                         "VPHI2 PHI2 0 0" "VRST RST 0 \$vdd"]
        }
        itslope_ota {
            return [list "VINP INP 0 [dict get $v vx]" "RFB OUT INM 1" "IIB VDDA IB [dict get $v ref_ibranch]"]
        }
    }
    ::itslope::err BENCH 1 "no operating-point stimulus for cell $cell"
}

# op_cell SIZING CELL DIR CORNER TEMP VDD -> list of {inst expected got id vds vdsat}
proc ::itslope::bench::op_cell {s cell dir corner temp vdd {extra {}}} {
    set cells [::itslope::schematic::cells $s]
    set c [dict get $cells $cell]
    file mkdir $dir
    ::itslope::bench::spiceinit $dir
    set deck "* op of $cell at $corner $temp degC $vdd V\n"
    # the trimmed library section (fast_lib_line: itslope's devices only, loads in 0.07 s
    # instead of 3-5 s; the same models: tests/bench_comparator.test)
    append deck "[fast_lib_line $corner]\n"
    append deck ".temp $temp\n.param vdd=$vdd\n"
    foreach other [dict keys $cells] { if {$other ne "itslope_top"} { append deck [::itslope::schematic::spice $cells $other] } }
    append deck "X1 [join [dict get $c ports] { }] $cell\n"
    append deck "VDDA VDDA 0 $vdd\nVSSA VSSA 0 0\n"
    foreach l [cell_stimulus $s $cell] { append deck "[string map [list \$vdd $vdd] $l]\n" }
    foreach l $extra { append deck "$l\n" }
    # The bootstrapped reference also has a high-current state with its current sources in the
    # triode region (the loop loses its sense when A' and B' reach VDDA); ngspice's DC solver
    # lands there. Its operating point is therefore taken where the design meets it: at the end
    # of a power-up transient (VDDA ramped in 2 us, 20 us run), through its start-up circuit.
    set tranop [expr {$cell eq "itslope_ref"}]
    if {$tranop} { regsub -line {^VDDA VDDA 0 .*$} $deck "VDDA VDDA 0 PWL(0 0 2u $vdd)" deck }
    set fets {}
    set saves {}; set lets {}
    foreach i [dict get $c insts] {
        lassign $i n m p conns region
        if {![string match *fet* $m]} continue
        set path "m.x1.x[string tolower $n].m$m"
        foreach q {id vds vdsat vgs} {
            lappend saves "@${path}\[$q\]"
            lappend lets [expr {$tranop ? "meas tran ${q}_[string tolower $n] find @${path}\[$q\] at=19.9u" : "let ${q}_[string tolower $n] = @${path}\[$q\]"}]
        }
        lappend fets [list $n $region]
    }
    if {$tranop} {
        append deck ".save all [join $saves { }]\n.option klu\n.control\ntran 10n 20u\n"
    } else {
        append deck ".option klu\n.control\nop\n"
    }
    foreach l $lets { append deck "$l\n" }
    foreach f $fets { set n [string tolower [lindex $f 0]]; append deck "echo \"OP $n \$&id_$n \$&vds_$n \$&vdsat_$n \$&vgs_$n\"\n" }
    append deck ".endc\n.end\n"
    set out [run_deck $dir op $deck]
    set res {}
    foreach f $fets {
        lassign $f n region
        set ln [string tolower $n]
        if {![regexp -line "^OP $ln (\\S+) (\\S+) (\\S+) (\\S+)" $out -> id vds vdsat vgs]} {
            ::itslope::err BENCH 2 "op of $cell at $corner/$temp: no result for $n (see [file join $dir op.log])"
        }
        set id [expr {abs($id)}]; set vds [expr {abs($vds)}]; set vdsat [expr {abs($vdsat)}]
        # Saturated when V_DS >= V_DSsat, or >= 4 U_T in weak inversion, where BSIM's vdsat is not
        # the point the current stops depending on V_DS (exp(-4) = 2 %).
        set ut4 [expr {4.0*[::itslope::eq::ut $temp]}]
        if {$id < 1e-9} { set got off } elseif {$vds >= min($vdsat, $ut4)} { set got sat } else { set got lin }
        lappend res [list $n $region $got $id $vds $vdsat]
    }
    return $res
}

# Devices whose region differs from the expectation.
proc ::itslope::bench::op_misfits {res} {
    set bad {}
    foreach r $res {
        lassign $r n want got id vds vdsat
        if {$want ne "any" && $want ne $got} {
            lappend bad [format "%s want %s got %s (id %.3g A, vds %.3f V, vdsat %.3f V)" $n $want $got $id $vds $vdsat]
        }
    }
    return $bad
}
