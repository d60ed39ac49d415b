# 01_driver.tcl -- what every bench shares: the bench registry, the conditions grid, the
# netlists a bench runs (the xschem netlists that `itslope schematic` writes), the resistor
# temperature coefficient that ngspice drops, ngspice decks run in parallel, and result records.
# Owns ::itslope::bench::register / benches / grid / netlist / rtc_netlist / rtc_factor /
#      lib_line / run_parallel / record / write_tsv / read_tsv, and the running of one bench for the
#      `itslope bench` command and the checker: select_conds / run_bench / results_file / stale.
#
# The bench contract (one file per bench, tcl/bench/<B>.tcl, namespace ::itslope::bench::<B>):
#   ::itslope::bench::register B "one-line description"
#   proc ::itslope::bench::B::conds {s mode}        mode short|full -> list of condition dicts
#        {corner C temp T vdd V}  (C: tt ss ff sf fs for FETs, ll hh hl lh for R/C/pnp)
#   proc ::itslope::bench::B::run {s dir conds opts} -> list of records (see `record`)
#        opts: dict of the command's options (-mc N -seed S -vin V -source schematic|extracted ...)
#   Records hold ONE measured number each, with its conditions; `row` names the spec row
#   (spec/spec.tsv id) the number is held against, or "" for a figure reported only. A bench
#   may give the row's figure key instead of its id (inl, gain: ::itslope::spec::row_id maps
#   it to inl_meter10 / inl_housekeep8 ... by the variant's architecture).
#   opts holds each option twice, as given and without its dash (-mc 20 and mc 20), plus
#   mode short|full. A bench may also write small plots: PNG files in its DIR named plot_*.png
#   (the datasheet copies them), each listed in a record with fig plot and note FILE.
namespace eval ::itslope::bench {
    variable registry [dict create]
    variable sources [dict create]
}

proc ::itslope::bench::register {name desc} {
    variable registry; variable sources
    dict set registry $name $desc
    if {[info script] ne ""} { dict set sources $name [file normalize [info script]] }
}
proc ::itslope::bench::benches {} { variable registry; return $registry }

# grid CORNERS TEMPS VDDS -> list of condition dicts (cartesian product)
proc ::itslope::bench::grid {corners temps vdds} {
    set out {}
    foreach c $corners { foreach t $temps { foreach v $vdds {
        lappend out [dict create corner $c temp [format %.6g $t] vdd [format %.6g $v]]
    } } }
    return $out
}

# solver NETLIST -> the `.option` word of ngspice's linear solver for a deck of NETLIST:
#   schematic_top  the xschem top with the control block at transistor level: sparse
#   other (a cell, the analog core, the control block alone, the extracted top): klu
# Measured on housekeep8 (ngspice-45, tt/27/1.8): on the schematic top KLU's factors leave Newton at
# 31-44 iterations per time point (time steps of ~70 ps: 16 s per clock) and its 6 us power-up lands
# in a false high-current state (43 uA from VDDA); Sparse 1.3 takes 4.7 iterations per point (1.0 s
# per clock) and powers up at 5.12 uA, as the extracted top does with either solver (5.105 uA).
# Elsewhere KLU gives the same numbers and is faster: 3x on the extracted top, 5x on the bias bench's
# analog core, and Sparse 1.3 with rshunt crawled on the reference's loop-break sweeps.
proc ::itslope::bench::solver {netlist} {
    expr {$netlist eq "schematic_top" ? "sparse" : "klu"}
}

# The library line of a deck for CORNER (the combined library loads in about 3 s).
proc ::itslope::bench::lib_line {corner} {
    return ".lib [file join [pdk] sky130A libs.tech combined sky130.lib.spice] $corner"
}

# Resistance factor of res_xhigh_po's body at TEMP against the model card's tnom = 25 degC,
# from the card's tc1/tc2 (read into tech/sky130a_process.tsv). ngspice-45 ignores them
# because the body is an expression resistor (skywater-pdk issue 169).
proc ::itslope::bench::rtc_factor {temp} {
    ::itslope::tech::load
    set tc1 [::itslope::tech::get res_xhigh_po_0p35 tc1]
    set tc2 [::itslope::tech::get res_xhigh_po_0p35 tc2]
    set dt [expr {$temp - 25.0}]
    expr {1.0 + $tc1*$dt + $tc2*$dt*$dt}
}

# rtc_netlist TEXT TEMP -> TEXT with every res_xhigh_po instance's body lengthened by
# rtc_factor(TEMP): the body is r_sheet*L_eff/W_eff with L_eff = L - 0.0592 um (model card),
# so L' = 0.0592 + f*(L - 0.0592) scales the body by f; the two contact heads (about 0.5 %
# of a 10 um unit) keep their value. This is how every bench applies the resistor TC.
proc ::itslope::bench::rtc_netlist {text temp} {
    set f [rtc_factor $temp]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {sky130_fd_pr__res_xhigh_po} $line] && ![regexp -nocase {^\s*\.subckt} $line]} {
            set line [regsub -all -nocase {\m([Ll])=([0-9.eE+-]+)} $line "\\1=@@\\2@@"]
            while {[regexp {@@([0-9.eE+-]+)@@} $line -> l]} {
                set nl [format %.6g [expr {0.0592 + $f*($l - 0.0592)}]]
                regsub {@@[0-9.eE+-]+@@} $line $nl line
            }
        }
        lappend out $line
    }
    join $out \n
}

# netlist S CELL DIR ?SOURCE? -> path of a SPICE file holding .subckt CELL and everything below it.
# SOURCE schematic: the xschem netlist that `itslope schematic` writes (build/NAME/xschem/CELL.spice,
# regenerated when missing or older than the variant). The empty .subckt of the control block
# (a symbol in the schematic) is replaced by the Yosys-mapped transistor-level netlist by the
# caller where the bench needs it. SOURCE extracted: build/NAME/extract/CELL.spice (the layout's).
proc ::itslope::bench::netlist {s cell {source schematic}} {
    set v [dict get $s variant]
    set name [dict get $v name]
    switch -- $source {
        schematic {
            set dir [file join [pwd] build $name xschem]
            set f [file join $dir $cell.spice]
            set vf [::itslope::variant::path $name [pwd]]
            if {![file exists $vf]} { set vf [::itslope::variant::path $name $::itslope::root] }
            if {![file exists $f] || ([file exists $vf] && [file mtime $f] < [file mtime $vf])} {
                ::itslope::schematic::run $v $dir
            }
            if {![file exists $f]} { ::itslope::err BENCH 20 "no xschem netlist of cell '$cell' for $name (cells: [join [lmap x [glob -nocomplain -tails -directory $dir *.spice] {file rootname $x}] { }])" }
            return $f
        }
        extracted {
            set f [file join [pwd] build $name extract $cell.spice]
            if {![file exists $f]} { ::itslope::err BENCH 21 "no extracted netlist $f: run `itslope layout $name` (or make signoff V=$name) first" }
            return $f
        }
        default { ::itslope::err BENCH 22 "unknown -source '$source' (allowed: schematic extracted)" }
    }
}

# spiceinit DIR -> DIR/.spiceinit: the kit's spinit (BSIM compatibility mode) plus one thread
# per ngspice. ngspice built with OpenMP runs num_threads = 2 by default whatever OMP_NUM_THREADS
# says, and libgomp's waiting thread spins: two such processes on two cores (CI, or `make -j2`)
# took 38.6 s for a pair of DC sweeps that take 2.7 s each alone or with num_threads=1.
proc ::itslope::bench::spiceinit {dir} {
    file mkdir $dir
    set fh [open [file join [pdk] sky130A libs.tech ngspice spinit]]; set si [read $fh]; close $fh
    set f [file join $dir .spiceinit]
    set fh [open $f.tmp w]; puts -nonewline $fh $si; puts $fh "set num_threads=1"; close $fh
    file rename -force $f.tmp $f
    return $f
}

# run_parallel DIR JOBS ?NPROC? -> dict name -> ngspice output
# JOBS: list of {name deck}. Each deck is written to DIR/name.sp and run as its own ngspice
# process, NPROC at a time (default: the machine's cores); a progress line per finished run.
proc ::itslope::bench::run_parallel {dir jobs {nproc 0}} {
    variable _par
    file mkdir $dir
    spiceinit $dir
    if {$nproc <= 0} { set nproc [ncores] }
    set queue {}
    foreach j $jobs {
        lassign $j name deck
        set fh [open [file join $dir $name.sp] w]; puts $fh $deck; close $fh
        lappend queue $name
    }
    set total [llength $queue]
    set key [incr ::itslope::bench::_parn]
    set _par($key,out) [dict create]; set _par($key,running) 0; set _par($key,done) 0
    set old [pwd]; cd $dir
    # one single-threaded ngspice per core (BSIM's OpenMP threads would oversubscribe the cores)
    set omp [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    if {$omp eq "" && $nproc > 1} { set ::env(OMP_NUM_THREADS) 1 }
    try {
        while {[llength $queue] || $_par($key,running)} {
            while {[llength $queue] && $_par($key,running) < $nproc} {
                set name [lindex $queue 0]; set queue [lrange $queue 1 end]
                set fh [open |[list ngspice -b $name.sp 2>@1] r]
                fconfigure $fh -blocking 0
                set _par($key,buf,$name) ""
                fileevent $fh readable [list ::itslope::bench::_par_read $key $name $fh $dir $total]
                incr _par($key,running)
            }
            vwait ::itslope::bench::_par($key,running)
        }
    } finally {
        cd $old
        if {$omp eq ""} { unset -nocomplain ::env(OMP_NUM_THREADS) }
    }
    set out $_par($key,out)
    array unset _par $key,*
    return $out
}
proc ::itslope::bench::_par_read {key name fh dir total} {
    variable _par
    append _par($key,buf,$name) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        set o $_par($key,buf,$name)
        set lf [open [file join $dir $name.log] w]; puts $lf $o; close $lf
        dict set _par($key,out) $name $o
        incr _par($key,done)
        if {$total > 1} { puts "  \[$_par($key,done)/$total\] $name"; flush stdout }
        incr _par($key,running) -1
    }
}
proc ::itslope::bench::ncores {} {
    if {[info exists ::env(ITSLOPE_JOBS)] && [string is integer -strict $::env(ITSLOPE_JOBS)]} { return $::env(ITSLOPE_JOBS) }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# record BENCH FIGURE VALUE UNIT COND ?key value ...? -> one result record (a dict).
# Keys: bench fig row corner temp vdd value unit source note (+ any extra, e.g. mc run).
proc ::itslope::bench::record {bench fig value unit cond args} {
    set r [dict create bench $bench fig $fig row "" corner - temp - vdd - value $value unit $unit source schematic note ""]
    dict for {k x} $cond { dict set r $k $x }
    dict for {k x} $args { dict set r [string trimleft $k -] $x }
    return $r
}

# TSV of records (one per line; fixed leading columns, then the remaining keys as k=v).
proc ::itslope::bench::write_tsv {file recs} {
    set cols {bench fig row corner temp vdd value unit source note}
    set fh [open $file.tmp w]
    puts $fh [join $cols \t]
    foreach r $recs {
        set l {}
        # (not expr: a value "nan" would be taken for a number)
        foreach c $cols { lappend l [if {[dict exists $r $c]} { dict get $r $c } else { list }] }
        puts $fh [join $l \t]
    }
    close $fh
    file rename -force $file.tmp $file
    return $file
}
proc ::itslope::bench::read_tsv {file} {
    set fh [open $file]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set cols [split [lindex $lines 0] \t]
    set out {}
    foreach l [lrange $lines 1 end] {
        set r [dict create]
        foreach c $cols x [split $l \t] { dict set r $c $x }
        lappend out $r
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Running one bench for `itslope bench` and the checker.

# The corner names, and which devices they move (FETs; R, C and the pnp).
variable ::itslope::bench::fet_corners {tt ss ff sf fs}
variable ::itslope::bench::rc_corners {ll hh hl lh}

# select_conds S B MODE CORNERS TEMPS VDDS -> condition dicts. With no list given: the bench's
# own conditions for MODE. A list given replaces that dimension; a list not given takes the
# nominal value (27 degC, the variant's supply) when the bench's own conditions include it,
# else every value the bench's conditions use (a bench that runs only at 1.98 V keeps 1.98 V).
proc ::itslope::bench::select_conds {s b mode corners temps vdds} {
    set own [::itslope::bench::${b}::conds $s $mode]
    if {$corners eq "" && $temps eq "" && $vdds eq ""} { return $own }
    set vnom [dict get $s val vdd]
    foreach {var key nom} [list corners corner tt temps temp 27 vdds vdd $vnom] {
        if {[set $var] ne ""} continue
        set vals {}
        foreach c $own { if {[dict get $c $key] ni $vals} { lappend vals [dict get $c $key] } }
        foreach x $vals {
            if {$key eq "corner" ? $x eq $nom : abs($x - $nom) < 1e-6} { set vals [list $x]; break }
        }
        set $var $vals
    }
    grid $corners $temps $vdds
}

# results_file NAME B ?SOURCE? -> build/NAME/bench/B/results.tsv (results-extracted.tsv)
proc ::itslope::bench::results_dir {name b} { file join [pwd] build $name bench $b }
proc ::itslope::bench::results_file {name b {source schematic}} {
    file join [results_dir $name $b] [expr {$source eq "extracted" ? "results-extracted.tsv" : "results.tsv"}]
}

# stale S B -> "" when B's schematic results are up to date, else why not ("missing", "older
# than FILE"): older than the variant, the bench's own file, this driver, or any sizing or
# schematic source file.
proc ::itslope::bench::stale {s b} {
    variable sources
    set name [dict get $s variant name]
    set f [results_file $name $b]
    if {![file exists $f]} { return missing }
    set t [file mtime $f]
    set deps [glob -nocomplain [file join $::itslope::root tcl sizing *.tcl] [file join $::itslope::root tcl schematic *.tcl]]
    lappend deps [file join $::itslope::root tcl bench 01_driver.tcl]
    if {[dict exists $sources $b]} { lappend deps [dict get $sources $b] }
    set vf [::itslope::variant::path $name [pwd]]
    if {![file exists $vf]} { set vf [::itslope::variant::path $name $::itslope::root] }
    lappend deps $vf
    foreach d $deps { if {[file exists $d] && [file mtime $d] > $t} { return "older than [file tail $d]" } }
    return ""
}

# run_bench S B OPTS -> records. OPTS: mode short|full, corners/temps/vdds lists (optional),
# mc seed vin source ... Runs B in build/NAME/bench/B (or .../B/extracted), writes the records to
# results.tsv (results-extracted.tsv) and run.tcl (mode, conditions, options, seconds).
proc ::itslope::bench::run_bench {s b opts} {
    set name [dict get $s variant name]
    if {![dict exists [benches] $b]} {
        ::itslope::err BENCH 30 "unknown bench '$b' (registered: [join [lsort [dict keys [benches]]] { }])"
    }
    set mode [expr {[dict exists $opts mode] ? [dict get $opts mode] : "short"}]
    set source [expr {[dict exists $opts source] ? [dict get $opts source] : "schematic"}]
    set get {apply {{o k} { expr {[dict exists $o $k] ? [dict get $o $k] : ""} }}}
    set conds [select_conds $s $b $mode [{*}$get $opts corners] [{*}$get $opts temps] [{*}$get $opts vdds]]
    set dir [results_dir $name $b]
    if {$source eq "extracted"} { set dir [file join $dir extracted] }
    file mkdir $dir
    set bo [dict create mode $mode -mode $mode source $source -source $source]
    dict for {k x} $opts {
        if {$k in {corners temps vdds mode source}} continue
        dict set bo $k $x; dict set bo -$k $x
    }
    set t0 [clock milliseconds]
    set recs [::itslope::bench::${b}::run $s $dir $conds $bo]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set recs [lmap r $recs { if {$source eq "extracted"} { dict set r source extracted }; set r }]
    write_tsv [results_file $name $b $source] $recs
    set fh [open [file join [results_dir $name $b] run-$source.tcl] w]
    puts $fh [list mode $mode conds $conds opts $bo secs $secs when [clock format [clock seconds] -gmt 1]]
    close $fh
    return $recs
}

# fast_lib_line CORNER -> a `.include` of a library section equivalent to `.lib combined CORNER` for
# the devices itslope draws (nfet_01v8, pfet_01v8, and pfet_01v8_hvt of the standard cells; the pnp,
# resistors and MIM capacitors in full), loading in about 0.07 s instead of 3-5 s: the section's
# own .param and .include lines, with models_fet.spice replaced by those devices' subckts cut out
# of it, and the legacy discrete files (corners/*) left out. CORNER may be a *_mm section (mismatch
# Monte Carlo: every `mc_source` re-reads it, so a loop of samples costs no reload time).
# Same results as the full section (tests/bench_comparator.test compares them).
proc ::itslope::bench::fast_lib_line {corner} {
    set comb [file join [pdk] sky130A libs.tech combined]
    set dir [file join [pwd] build models]
    file mkdir $dir
    set fets [file join $dir fets.spice]
    set src [file join $comb continuous models_fet.spice]
    if {![file exists $fets] || [file mtime $fets] < [file mtime $src]} {
        set want {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
        set in [open $src]; set out [open $fets.tmp w]
        set insub 0; set keep 0
        while {[gets $in line] >= 0} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> nm]} { set insub 1; set keep [expr {[string tolower $nm] in $want}] }
            if {!$insub || $keep} { puts $out $line }
            if {[regexp -nocase {^\s*\.ends} $line]} { set insub 0 }
        }
        close $in; close $out
        file rename -force $fets.tmp $fets
    }
    set lib [file join $dir $corner.lib]
    if {![file exists $lib] || [file mtime $lib] < [file mtime $fets]} {
        set fh [open [file join $comb sky130.lib.spice]]; set text [read $fh]; close $fh
        set body {}; set in 0
        foreach line [split $text \n] {
            set line [string trimright $line]
            if {[regexp {^\.lib\s+(\S+)$} $line -> sec]} { set in [expr {$sec eq $corner}]; continue }
            if {[string match .endl* $line]} { set in 0; continue }
            if {$in} { lappend body $line }
        }
        if {![llength $body]} { ::itslope::err BENCH 23 "no section '$corner' in the combined sky130 library" }
        set out {}
        foreach line $body {
            if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> f]} {
                if {[string match corners/* $f]} continue
                if {[file tail $f] eq "models_fet.spice"} { lappend out ".include $fets"; continue }
                lappend out ".include [file join $comb $f]"
            } elseif {[string match .param* $line]} { lappend out $line }
        }
        set fh [open $lib.tmp w]; puts $fh "* $corner section of the combined sky130 library, itslope's devices only (01_driver.tcl)\n[join $out \n]"; close $fh
        file rename -force $lib.tmp $lib
    }
    return ".include $lib"
}
