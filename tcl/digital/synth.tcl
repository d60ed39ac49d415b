# synth.tcl -- digital room: Yosys synthesis of the ADC control block onto
# sky130_fd_sc_hd and the gate-level-Verilog -> transistor-level SPICE mapper.
# Owns: ::itslope::digital::synth, ::itslope::digital::map_spice,
#       ::itslope::digital::cell_pins, ::itslope::digital::write_cells,
#       ::itslope::digital::ports.
# Nothing runs at source time.
#
# SPICE conventions of the mapped netlist
#   .subckt itslope_ctrl_<arch><bits> <ports in Verilog order> VDDD VSSD
#   Bus bits are flattened to name_<i> (code[3] -> code_3).  Every instance is
#   an X line of a sky130_fd_sc_hd cell with its pins in the order of that
#   cell's .subckt line in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/
#   sky130_fd_sc_hd.spice; VPWR/VPB -> VDDD, VGND/VNB -> VSSD.
#   The cell netlists state sizes as w=420000u l=150000u, i.e. in units that
#   need `.option scale=1u`; the combined model library sets that itself
#   (continuous/models_global.spice: .option scale=1.0u), so a bench must load
#   the models through that file (the whole combined .lib, or its files
#   referenced where they lie, see bench.tcl) and must not state device sizes
#   of its own in metres.  The cell subckts are not copied into the repo:
#   write_cells copies only the needed ones into a run-time file under build/.

namespace eval ::itslope::digital {
    variable cellcache {}    ;# cell name -> list of pins, from the kit netlist
    variable cellfile {}     ;# path the cache was read from
}

proc ::itslope::digital::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)]} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

proc ::itslope::digital::cell_lib_spice {} {
    return [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc ::itslope::digital::liberty {} {
    return [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

# ports ARCH BITS -> the SPICE port list of the mapped subckt (without supplies)
proc ::itslope::digital::ports {arch bits} {
    set p {clk rst_n start cmp az}
    switch -- $arch {
        single { lappend p ramp_rst ramp_en done }
        dual   { lappend p int_in int_ref int_rst done }
        default { ::itslope::err DIGITAL 1 "arch \"$arch\" is not single or dual" }
    }
    for {set i 0} {$i < $bits} {incr i} { lappend p code_$i }
    return $p
}

# cell_pins ?FILE? -> dict cell -> pin list, parsed once from the kit netlist
proc ::itslope::digital::cell_pins {{file {}}} {
    variable cellcache; variable cellfile
    if {$file eq {}} { set file [cell_lib_spice] }
    if {$cellfile eq $file && [dict size $cellcache]} { return $cellcache }
    if {![file readable $file]} {
        ::itslope::err DIGITAL 2 "cell netlist $file not readable (PDK_ROOT=[pdk_root])"
    }
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt { } txt  ;# join continuation lines
    set d {}
    foreach {- name pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+([^\n]*)$} $txt] {
        dict set d $name [regexp -all -inline {\S+} $pins]
    }
    set cellcache $d; set cellfile $file
    return $d
}

# write_cells CELLS PATH -- copy the .subckt bodies of CELLS from the kit
# netlist into PATH (a run-time file under build/, never in the repo).
proc ::itslope::digital::write_cells {cells path} {
    set file [cell_lib_spice]
    cell_pins $file
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt { } txt  ;# join continuation lines
    set todo [lsort -unique $cells]; set done {}; set bodies {}
    while {[llength $todo]} {
        set todo [lassign $todo c]
        if {$c in $done} continue
        lappend done $c
        set i [string first "\n.subckt $c " $txt]
        if {$i < 0} { ::itslope::err DIGITAL 3 "cell $c has no .subckt in $file" }
        set j [string first "\n.ends" $txt $i]
        set b [string range $txt [expr {$i+1}] [expr {$j+5}]]
        lappend bodies $b
        # cells instantiating other cells bring them along
        foreach sub [regexp -all -inline -line {sky130_fd_sc_hd__\w+\s*$} $b] {
            lappend todo [string trim $sub]
        }
    }
    set out [open $path w]
    puts $out "* sky130_fd_sc_hd cells used by itslope's control block;\n* run-time copy of $file (do not commit)"
    foreach b $bodies { puts $out $b }
    close $out
    return $path
}

# netname NAME -> SPICE-safe node name: \code[3] -> code_3
proc ::itslope::digital::netname {n} {
    set n [string trim $n]
    if {[string index $n 0] eq "\\"} { set n [string range $n 1 end] }
    regsub -all {\[(\d+)\]} $n {_\1} n
    regsub -all {[^A-Za-z0-9_]} $n _ n
    return $n
}

# map_spice VERILOG SPICE SUBCKT ?-swap {CELL PIN1 PIN2}? ?-cellfile F?
#   Maps a flat Yosys gate-level netlist (write_verilog -noattr) to a SPICE
#   .subckt.  -swap deliberately exchanges two pins of every instance of CELL
#   (used only to plant a fault in tests).  Returns
#   {subckt NAME ports {...} cells N celltypes {CELL COUNT ...}}.
proc ::itslope::digital::map_spice {vfile spfile subckt args} {
    set swap {}; set cfile {}
    foreach {k v} $args {
        switch -- $k {
            -swap { set swap $v }
            -cellfile { set cfile $v }
            default { ::itslope::err DIGITAL 4 "map_spice: unknown option $k (allowed -swap -cellfile)" }
        }
    }
    set lib [cell_pins $cfile]
    set fh [open $vfile]; set txt [read $fh]; close $fh
    # strip comments
    regsub -all {/\*.*?\*/} $txt {} txt
    regsub -all -line {//.*$} $txt {} txt
    if {![regexp {module\s+(\S+)\s*\(([^;]*)\)\s*;(.*)endmodule} $txt -> mod hdr body]} {
        ::itslope::err DIGITAL 5 "no module found in $vfile"
    }
    set ports {}
    foreach p [split $hdr ,] { lappend ports [netname $p] }
    # statements of the body
    set lines {}; set ninst 0; set types {}; set uniq 0
    foreach st [split $body ";"] {
        set st [string trim $st]
        if {$st eq {}} continue
        if {[regexp {^(input|output|inout|wire)\s} $st]} {
            if {[regexp {\[\d+:\d+\]} $st]} {
                ::itslope::err DIGITAL 6 "bus declaration left in $vfile (run splitnets -ports): $st"
            }
            continue
        }
        if {[regexp {^assign\s} $st]} {
            ::itslope::err DIGITAL 7 "assign left in $vfile (run insbuf): $st"
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $st -> cell inst conns]} {
            ::itslope::err DIGITAL 8 "cannot parse statement in $vfile: [string range $st 0 60]"
        }
        if {![dict exists $lib $cell]} {
            ::itslope::err DIGITAL 3 "cell $cell (instance $inst) has no .subckt in [cell_lib_spice]"
        }
        set pinmap {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $conns] {
            if {[regexp {^\d+'} $net]} {
                ::itslope::err DIGITAL 9 "constant $net on $inst.$pin in $vfile (run hilomap/setundef)"
            }
            dict set pinmap $pin [expr {$net eq {} ? {} : [netname $net]}]
        }
        set order [dict get $lib $cell]
        if {[llength $swap] == 3 && [lindex $swap 0] eq $cell} {
            set a [lsearch -exact $order [lindex $swap 1]]
            set b [lsearch -exact $order [lindex $swap 2]]
            if {$a < 0 || $b < 0} { ::itslope::err DIGITAL 10 "-swap: $cell has no pin [lrange $swap 1 2]" }
            set t [lindex $order $a]; lset order $a [lindex $order $b]; lset order $b $t
        }
        set nodes {}
        foreach pin $order {
            switch -- $pin {
                VPWR - VPB { lappend nodes VDDD }
                VGND - VNB { lappend nodes VSSD }
                default {
                    if {[dict exists $pinmap $pin] && [dict get $pinmap $pin] ne {}} {
                        lappend nodes [dict get $pinmap $pin]
                        dict unset pinmap $pin
                    } else {
                        # unconnected pin: a dangling node of its own
                        lappend nodes nc_[incr uniq]
                        dict unset pinmap $pin
                    }
                }
            }
        }
        if {[dict size $pinmap]} {
            ::itslope::err DIGITAL 11 "instance $inst: pins [dict keys $pinmap] not on the $cell .subckt line"
        }
        lappend lines "X[netname $inst] [join $nodes] $cell"
        incr ninst
        dict incr types $cell
    }
    set out [open $spfile w]
    puts $out "* $subckt -- transistor-level netlist of [file tail $vfile], mapped by itslope digital::map_spice"
    puts $out "* cells: sky130_fd_sc_hd (pin order from [cell_lib_spice]); needs .option scale=1u (combined model library)"
    puts $out "* bus bits as name_<i>; VPWR/VPB on VDDD, VGND/VNB on VSSD"
    set hdrline ".subckt $subckt [join $ports] VDDD VSSD"
    puts $out $hdrline
    foreach l $lines { puts $out $l }
    puts $out ".ends $subckt"
    close $out
    return [dict create subckt $subckt ports $ports cells $ninst celltypes $types]
}

# synth ARCH BITS OUTDIR ?-swap {CELL PIN1 PIN2}?
#   Runs Yosys on rtl/itslope_ctrl_<arch>.v with BITS, writes
#   OUTDIR/ctrl_<arch><bits>.v (gate level), OUTDIR/ctrl_<arch><bits>.spice
#   (transistor level, .subckt itslope_ctrl_<arch><bits> ports... VDDD VSSD)
#   and OUTDIR/ctrl_<arch><bits>.cells.spice (run-time copy of the used kit
#   cells; OUTDIR should be under build/).  Returns a dict
#   {spice PATH subckt NAME ports {...} cells N celltypes {..} verilog PATH
#    cells_spice PATH}.
proc ::itslope::digital::synth {arch bits outdir args} {
    # -int N: dual-slope integrate length in clocks (0 or absent: 2^bits); names the subckt ..nN
    set intc 0; set azc 4
    if {[set ix [lsearch -exact $args -az]] >= 0} {
        set azc [lindex $args [expr {$ix+1}]]
        set args [lreplace $args $ix [expr {$ix+1}]]
        if {![string is integer -strict $azc] || $azc < 2 || $azc > 64} {
            ::itslope::err DIGITAL 16 "-az $azc outside 2..64 clocks"
        }
    }
    if {[set ix [lsearch -exact $args -int]] >= 0} {
        set intc [lindex $args [expr {$ix+1}]]
        set args [lreplace $args $ix [expr {$ix+1}]]
        if {![string is integer -strict $intc] || $intc < 0 || $intc >= (1 << $bits)} {
            ::itslope::err DIGITAL 15 "-int $intc outside 0..[expr {(1 << $bits) - 1}] clocks"
        }
    }
    if {$arch ni {single dual}} { ::itslope::err DIGITAL 1 "arch \"$arch\" is not single or dual" }
    if {![string is integer -strict $bits] || $bits < 6 || $bits > 12} {
        ::itslope::err DIGITAL 12 "bits $bits outside 6..12"
    }
    set yosys [auto_execok yosys]
    if {$yosys eq {}} { ::itslope::err DIGITAL 13 "yosys not found on PATH; it is needed to synthesise the control block" }
    set lib [liberty]
    if {![file readable $lib]} { ::itslope::err DIGITAL 2 "liberty $lib not readable (PDK_ROOT=[pdk_root])" }
    set rtl [file join $::itslope::root rtl itslope_ctrl_$arch.v]
    set top itslope_ctrl_$arch
    set name ctrl_$arch$bits[expr {$intc ? "n$intc" : ""}][expr {$azc != 4 ? "a$azc" : ""}]
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set vout [file join $outdir $name.v]
    set ys [file join $outdir $name.ys]
    set fh [open $ys w]
    puts $fh [join [list \
        "read_verilog -sv $rtl" \
        "chparam -set BITS $bits -set AZ_CLKS $azc [expr {$arch eq "dual" ? "-set INT_CLKS $intc " : ""}]$top" \
        "hierarchy -check -top $top" \
        "synth -flatten -top $top" \
        "dfflibmap -liberty $lib" \
        "abc -liberty $lib -dont_use *lpflow* -dont_use *probe*" \
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
        "setundef -zero" \
        "splitnets -ports" \
        "opt_clean -purge" \
        "insbuf -buf sky130_fd_sc_hd__buf_2 A X" \
        "rename $top itslope_$name" \
        "stat -liberty $lib" \
        "write_verilog -noattr -noexpr $vout"] \n]
    close $fh
    set env_tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : {}}]
    set ::env(TMPDIR) /tmp
    set rc [catch {exec {*}$yosys -q -l [file join $outdir $name.yosys.log] -s $ys 2>@1} msg]
    if {$env_tmp eq {}} { unset ::env(TMPDIR) } else { set ::env(TMPDIR) $env_tmp }
    if {$rc} {
        ::itslope::err DIGITAL 14 "yosys failed on $rtl (BITS=$bits): [lindex [split [string trim $msg] \n] end]"
    }
    set sp [file join $outdir $name.spice]
    set r [map_spice $vout $sp itslope_$name {*}$args]
    set cs [write_cells [dict keys [dict get $r celltypes]] [file join $outdir $name.cells.spice]]
    return [dict merge $r [dict create spice $sp verilog $vout cells_spice $cs]]
}
