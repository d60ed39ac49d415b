# cli.test -- option parsing, units, error messages, atomic writes, the launcher.
source [file join [file dirname [info script]] common.tcl]
set ::launcher [file join $::repo bin itslope]
proc run {dir args} {
    set old [pwd]; cd $dir
    set rc [catch {exec [info nameofexecutable] $::launcher {*}$args << "" 2>@1} out opts]
    cd $old
    if {$rc} { set code [lindex [dict get $opts -errorcode] 2] } else { set code 0 }
    list $code [lindex [split $out \n] 0]
}
proc in {dir script} { set old [pwd]; cd $dir; try { uplevel 1 $script } finally { cd $old } }

test units-1.1 {SPICE suffixes} -body {
    lmap x {4p 200k 10meg 10M 1.8 10m 2.5uA 10MHz} { format %.4g [::itslope::units::parse $x] }
} -result {4e-12 2e+05 1e+07 1e+07 1.8 0.01 2.5e-06 1e+07}
test units-1.2 {malformed number names the value} -body {
    ::itslope::units::parse 4x4 -cint
} -returnCodes error -result {itslope UNITS-1: -cint '4x4' is not a number (use e.g. 4p, 200k, 10meg, 1.8)}
test units-1.3 {unknown suffix} -body { ::itslope::units::parse 4q -cint } -returnCodes error -match glob -result {*unknown suffix 'q'*}

set d [scratch cli]
foreach {id args pat} {
    2.1 {bad -arch dual -foo 1}            {*unknown option '-foo'*}
    2.2 {bad -arch dual -cint}             {*option '-cint' needs a value*}
    2.3 {bad -arch dual -cint 4x}          {*-cint '4x' has unknown suffix 'x'*}
    2.15 {bad -arch dual -cint 4pp}        {*-cint '4pp' has unknown suffix*}
    2.16 {bad -arch dual -rint abc}        {*-rint 'abc' is not a number*}
    2.4 {bad -arch triple}                 {*-arch 'triple' is not one of single, dual*}
    2.5 {bad -arch dual -mirror wilson}    {*-mirror 'wilson' is not one of cascode, lvcascode, regulated*}
    2.6 {bad -arch dual -bits 14}          {*-bits 14 is outside the supported range 6..12*}
    2.7 {bad -arch dual -bits 5}           {*-bits 5 is outside the supported range 6..12*}
    2.8 {bad -arch dual -bits ten}         {*-bits 'ten' is not an integer*}
    2.9 {9bad -arch dual}                  {*'9bad' is not a plain identifier*}
    2.10 {a/b -arch dual}                  {*'a/b' is not a plain identifier*}
    2.11 {bad -bits 8}                     {*-arch is required*}
    2.12 {bad -arch single -rint 200k}     {*-rint 200k applies to -arch dual only*}
    2.13 {bad -arch dual -vinmax 1.5}      {*-vinmax 1.5 leaves under 0.2 V*}
    2.14 {bad -arch dual -cint 1n}         {*-cint 1n is outside the supported range 100f..100p F*}
} {
    test cli-$id "bad input: $args" -body {
        lassign [run $d new {*}$args] code line
        list $code [string match $pat $line] [file exists [file join $d variants bad.tcl]]
    } -result {1 1 0}
}

test cli-3.1 {new writes every option, existing variant is not replaced without -force} -body {
    in $d { exec [info nameofexecutable] $::launcher new keep -arch dual -cint 4p -rint 200k }
    set f [file join $d variants keep.tcl]
    set before [file mtime $f]; set text [read [set fh [open $f]]]; close $fh
    lassign [run $d new keep -arch single] code line
    set fh [open $f]; set after [read $fh]; close $fh
    list $code [string match {*exists*-force*} $line] [expr {$text eq $after}] [regexp -line {^vinmax 1.3$} $text] [regexp -line {^fclk 10meg$} $text]
} -result {1 1 1 1 1}
test cli-3.2 {a bad -force call leaves the old variant untouched} -body {
    set f [file join $d variants keep.tcl]
    set fh [open $f]; set text [read $fh]; close $fh
    run $d new keep -arch dual -bits 99 -force
    set fh [open $f]; set after [read $fh]; close $fh
    expr {$text eq $after}
} -result 1
test cli-3.3 {-force replaces it; no temp file is left} -body {
    in $d { exec [info nameofexecutable] $::launcher new keep -arch dual -bits 8 -force }
    set fh [open [file join $d variants keep.tcl]]; set text [read $fh]; close $fh
    list [regexp -line {^bits 8$} $text] [llength [glob -nocomplain -directory [file join $d variants] *.tmp*]]
} -result {1 0}
test cli-3.4 {the committed release variants are the brief's commands, byte for byte} -body {
    set e [scratch cli_rel]
    in $e {
        exec [info nameofexecutable] $::launcher new meter10 -arch dual -bits 10 -cint 4p -rint 200k -mirror cascode
        exec [info nameofexecutable] $::launcher new housekeep8 -arch single -bits 8 -mirror lvcascode
    }
    set same {}
    foreach n {meter10 housekeep8} {
        set fh [open [file join $e variants $n.tcl]]; set a [read $fh]; close $fh
        set fh [open [file join $::repo variants $n.tcl]]; set b [read $fh]; close $fh
        lappend same [expr {$a eq $b}]
    }
    set same
} -result {1 1}
test cli-4.1 {bench without -bench or -check exits 1 with one line naming the allowed benches} -body {
    run $d bench meter10
} -match glob -result {1 {itslope CMD-19: bench: give -bench B (allowed: all *) or -check}}
test cli-4.2 {help CMD prints usage} -body {
    lassign [run $d help sizing] code line
    list $code $line
} -result {0 {usage: itslope sizing NAME ?-spec? ?-quiet?}}
test cli-4.3 {unknown subcommand} -body {
    lindex [run $d frobnicate] 1
} -result {itslope CMD-1: unknown subcommand 'frobnicate' (allowed: new sizing schematic layout bench report help)}
test cli-4.4 {sizing of a missing variant} -body {
    lindex [run $d sizing nosuch] 1
} -match glob -result {itslope VARIANT-14: no variant 'nosuch'*}
test cli-4.5 {help lists every command} -body {
    set h [itslope help]
    lmap c {new sizing schematic layout bench report help} { string match "*itslope $c*" $h }
} -result {1 1 1 1 1 1 1}

test load-1.1 {package loads at the Magic prompt the same way} -constraints {magic pdk} -body {
    set f [file join [scratch load] m.tcl]
    set fh [open $f w]
    puts $fh "lappend auto_path [list [file join $::repo tcl]]; package require itslope"
    puts $fh {set s [itslope sizing meter10 -quiet]; puts "PM=[format %.1f [dict get $s val ota_pm_design]] N1=[dict get $s val n1]"; quit -noprompt}
    close $fh
    set out [exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $f << "" 2>@1]
    regexp {PM=[0-9.]+ N1=[0-9]+} $out m
    set m
} -result {PM=71.6 N1=6}
cleanupTests
