# bench_cli.test -- `itslope bench` and `itslope report`: numbered one-line errors naming the value
# and the allowed set, the conditions a list selects, results.tsv and the printed table (on a
# bench registered by this test that runs no simulator), -check's exit code, the datasheet.
source [file join [file dirname [info script]] common.tcl]
set ::launcher [file join $::repo bin itslope]
proc run {dir args} {
    set old [pwd]; cd $dir
    set rc [catch {exec [info nameofexecutable] $::launcher {*}$args << "" 2>@1} out opts]
    cd $old
    if {$rc} { set code [lindex [dict get $opts -errorcode] 2] } else { set code 0 }
    regsub {\n?child process exited abnormally$} $out {} out
    list $code [lindex [split $out \n] 0] [llength [split [string trim $out] \n]]
}
proc in {dir script} { set old [pwd]; cd $dir; try { uplevel 1 $script } finally { cd $old } }
set d [scratch bench_cli]
# these tests hold planted results against an empty unmet list, not the repository's
set ::env(ITSLOPE_UNMET) [file join $d unmet.tsv]
set fh [open $::env(ITSLOPE_UNMET) w]; puts $fh "variant\trow\tcorner\tmeasured\tlimit\twhy\tfix"; close $fh

foreach {id args pat} {
    1.1 {housekeep8 -bench nosuch}              {itslope CMD-12: bench: unknown bench 'nosuch' (allowed: all *comparator*current*)}
    1.2 {housekeep8 -bench current -corners tt,xx} {itslope CMD-13: bench: unknown corner 'xx' (allowed: tt ss ff sf fs ll hh hl lh)}
    1.3 {housekeep8 -bench current -temps 27,150}  {itslope CMD-14: bench: temperature '150' is not a number of degC within the variant's range -40..125*}
    1.4 {housekeep8 -bench current -temps hot}     {itslope CMD-14: bench: temperature 'hot' *}
    1.5 {housekeep8 -bench current -vdd 2.5}       {itslope CMD-15: bench: supply '2.5' is not a voltage within the variant's range 1.62..1.98 V}
    1.6 {housekeep8 -bench comparator -mc 0}       {itslope CMD-16: bench: -mc '0' is not an integer in 1..10000}
    1.7 {housekeep8 -bench comparator -seed x}     {itslope CMD-16: bench: -seed 'x' is not an integer in 0..*}
    1.8 {housekeep8 -bench current -source layout} {itslope CMD-17: bench: -source 'layout' is not one of schematic extracted}
    1.9 {housekeep8 -bench current -vin 3}         {itslope CMD-18: bench: -vin '3' is not a voltage within 0..1.98 V}
    1.10 {housekeep8 -bench current -fast}         {itslope CMD-10: bench: unknown option '-fast' (allowed: -bench -corners -temps -vdd -mc -seed -full -source -vin -check)}
    1.11 {housekeep8 -bench}                       {itslope CMD-11: bench: option -bench needs a value (itslope bench NAME *}
    1.12 {housekeep8}                              {itslope CMD-19: bench: give -bench B (allowed: all *) or -check}
    1.13 {-bench current}                          {itslope CMD-3: bench needs a variant NAME first*}
    1.14 {nosuch -bench current}                   {itslope VARIANT-14: no variant 'nosuch'*}
} {
    test bench_cli-$id "bad input: exit 1, one line: $args" -body {
        lassign [run $d bench {*}$args] code line n
        list $code [string match $pat $line] $n $line
    } -match glob -result [list 1 1 1 *]
}
test bench_cli-1.20 {report: unknown option} -body {
    lrange [run $d report housekeep8 -pdf] 0 1
} -result {1 {itslope CMD-10: report: unknown option '-pdf' (allowed: -out)}}
test bench_cli-1.21 {help bench shows every option and the registered benches} -body {
    set h [itslope help bench]
    list [llength [lmap o {-bench -corners -temps -vdd -mc -seed -full -source -vin -check} { expr {[string match "*$o*" $h] ? 1 : [continue]} }]] \
         [string match "*comparator (*" $h] [string match "*current (*" $h]
} -result {10 1 1}

# conditions: a list given replaces its dimension; one not given takes the nominal where the
# bench's own conditions have it, else the bench's values
set ::s8 [::itslope::sizing::run [::itslope::variant::load housekeep8 $::repo]]
test bench_cli-2.1 {-corners tt,ss,ff on a bench whose short form includes tt/27/1.8: three runs at 27 degC, 1.8 V} -body {
    lmap c [::itslope::bench::select_conds $::s8 comparator short {tt ss ff} {} {}] { join [dict values $c] / }
} -result {tt/27/1.8 ss/27/1.8 ff/27/1.8}
test bench_cli-2.2 {the current bench runs at 1.98 V only: a corner list keeps 1.98 V} -body {
    lmap c [::itslope::bench::select_conds $::s8 current short {tt ss} {} {}] { join [dict values $c] / }
} -result {tt/27/1.98 ss/27/1.98}
test bench_cli-2.3 {no list: the bench's own short form; temps and supplies given: their grid at tt} -body {
    list [llength [::itslope::bench::select_conds $::s8 current short {} {} {}]] \
         [lmap c [::itslope::bench::select_conds $::s8 comparator short {} {-40 125} {1.62 1.98}] { join [dict values $c] / }]
} -result {4 {tt/-40/1.62 tt/-40/1.98 tt/125/1.62 tt/125/1.98}}
test bench_cli-2.4 {comma and space lists} -body { ::itslope::_list "tt,ss ff,, sf" } -result {tt ss ff sf}

proc capture {script} {
    set ::cap ""
    rename ::puts ::_puts
    proc ::puts {args} { if {[llength $args] == 1} { append ::cap [lindex $args 0] \n } else { ::_puts {*}$args } }
    try { uplevel 1 $script } finally { rename ::puts {}; rename ::_puts ::puts }
    return $::cap
}
# A bench registered by this test (no simulator): the command's whole path.
namespace eval ::itslope::bench::selftest {}
::itslope::bench::register selftest "test-only bench"
proc ::itslope::bench::selftest::conds {s mode} { list [dict create corner tt temp 27 vdd 1.8] }
proc ::itslope::bench::selftest::run {s dir conds opts} {
    set fh [open [file join $dir deck.sp] w]; puts $fh "* no deck"; close $fh
    lmap c $conds { ::itslope::bench::record selftest i_vdda [expr {[dict get $c temp] == 125 ? 63.0 : 4.0}] uA $c -row i_analog -note "mc=[expr {[dict exists $opts mc] ? [dict get $opts mc] : {-}}]" }
}
test bench_cli-3.1 {itslope bench writes build/NAME/bench/B/results.tsv and run-schematic.tcl, prints the table with limit and pass} -body {
    set w [scratch bench_cli_ws]
    in $w {
        set out [capture { itslope bench housekeep8 -bench selftest -temps 27,125 -mc 5 -seed 3 }]
        set r [::itslope::bench::read_tsv [file join build housekeep8 bench selftest results.tsv]]
        set st [file exists [file join build housekeep8 bench selftest run-schematic.tcl]]
    }
    list [llength $r] [lmap x $r { list [dict get $x temp] [dict get $x value] [dict get $x note] }] $st \
         [regexp {i_vdda\s+i_analog\s+tt\s+125\s+1.8\s+63\s+uA\s+<= 50 µA\s+FAIL} $out] [regexp {i_vdda\s+i_analog\s+tt\s+27\s+1.8\s+4\s+uA\s+<= 50 µA\s+pass} $out]
} -result {2 {{27 4.0 mc=5} {125 63.0 mc=5}} 1 1 1}
test bench_cli-3.2 {a results file is stale when older than the variant or a bench source; fresh after a run} -body {
    set w [scratch bench_cli_ws2]
    in $w {
        set a [::itslope::bench::stale $::s8 selftest]
        capture { itslope bench housekeep8 -bench selftest }
        set b [::itslope::bench::stale $::s8 selftest]
        file mtime [file join build housekeep8 bench selftest results.tsv] [expr {[clock seconds] - 100000}]
        set c [::itslope::bench::stale $::s8 selftest]
    }
    list $a $b [string match "older than *" $c]
} -result {missing {} 1}
test bench_cli-4.1 {-check with every bench's results fresh: the table, and exit 1 on a FAIL (unmeasured rows)} -body {
    set w [scratch bench_cli_ws3]
    file mkdir [file join $w variants]
    file copy [file join $::repo variants housekeep8.tcl] [file join $w variants]
    # fresh (empty) results for every registered bench, so -check runs no simulator
    foreach b [dict keys [::itslope::bench::benches]] {
        file mkdir [file join $w build housekeep8 bench $b]
        ::itslope::bench::write_tsv [file join $w build housekeep8 bench $b results.tsv] {}
    }
    ::itslope::bench::write_tsv [file join $w build housekeep8 bench current results.tsv] \
        [list [::itslope::bench::record current i_vdda 4.2 uA {corner tt temp 27 vdd 1.98} -row i_analog]]
    lassign [run $w bench housekeep8 -check] code line n
    set old [pwd]; cd $w
    catch {exec [info nameofexecutable] $::launcher bench housekeep8 -check 2>@1} out
    cd $old
    list $code [regexp {i_analog\s+50 µA or less\s+<= 50 µA\s+4.2\s+µA\s+45.8\s+PASS} $out] [regexp {startup .* FAIL\s+no bench measures this row} $out] \
         [string match "*itslope CMD-20: check housekeep8: * row(s) FAIL*" $out]
} -result {1 1 1 1}
test bench_cli-5.1 {report writes the datasheet: conditions, pins from the top cell, every row with min/typ/max, source column} -body {
    set w [scratch bench_cli_ws4]
    file mkdir [file join $w build housekeep8 bench current]
    ::itslope::bench::write_tsv [file join $w build housekeep8 bench current results.tsv] \
        [list [::itslope::bench::record current i_vdda 4.2 uA {corner tt temp 27 vdd 1.98} -row i_analog] \
              [::itslope::bench::record current i_vdda 5.5 uA {corner ll temp 125 vdd 1.98} -row i_analog] \
              [::itslope::bench::record current i_vddd 2.0 uA {corner tt temp 27 vdd 1.98}]]
    ::itslope::report::png_plot [file join $w build housekeep8 bench current plot_test.png] {{{0 1 2} {1 0 2} {0 0 200}}}
    in $w { set f [::itslope::report::write housekeep8 [file join $w ds]] }
    set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    list [regexp {\| Supply VDDA, VDDD \| 1.8 V \+/- 10 % \(1.62 .. 1.98 V\) \|} $t] \
         [regexp {\| code_7 .. code_0 \| out \|} $t] [regexp {\| VIN \| in \| converter input \|} $t] \
         [regexp {\| Analog current \| 50 µA or less \| <= 50 µA \| schematic \| 2 \| 4.2 \| 4.2 \| 5.5 \| µA \| 44.5 \| PASS \|} $t] \
         [regexp {\| Start-up of the reference \| 20 µs or less \| <= 20 µs \| - \| 0 \| - \| - \| - \| µs \| - \| FAIL \|} $t] \
         [regexp {\| current \| i_vddd \| schematic \| 1 \| 2 \| 2 \| 2 \| uA \|} $t] \
         [file exists [file join $w ds housekeep8 current_test.png]] [regexp {!\[current: plot_test\]\(housekeep8/current_test.png\)} $t]
} -result {1 1 1 1 1 1 1 1}
test bench_cli-5.2 {the committed datasheets exist for both release variants and name every row} -body {
    lmap n {meter10 housekeep8} {
        set f [file join $::repo datasheets $n.md]
        if {![file exists $f]} { set _ missing } else {
            set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
            llength [lmap r [::itslope::spec::rows_for $n] { expr {[string first "| [dict get $r figure] |" $t] >= 0 ? 1 : [continue]} }]
        }
    }
} -result {8 7}
cleanupTests
