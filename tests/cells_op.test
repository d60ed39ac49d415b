# cells_op.test -- every cell's netlist (from the sizing dict) reaches a DC operating point at
# tt/27/1.8 V, ss/125/1.62 V and ff/-40/1.98 V with every device in the region the topology expects.
source [file join [file dirname [info script]] common.tcl]
foreach n {housekeep8 meter10} {
    set s [::itslope::sizing::run [::itslope::variant::load $n $::repo]]
    set ::S($n) $s
    foreach cell [dict keys [::itslope::schematic::cells $s]] {
        if {[string match itslope_ctrl* $cell] || $cell eq "itslope_top"} continue
        foreach c [::itslope::bench::corners_op $s] {
            lassign $c co t vdd
            test op-$n-$cell-$co "$n $cell at $co/$t degC/$vdd V: every device in its expected region (or listed as op:CELL:CORNER in spec/unmet.tsv)" -constraints {ngspice pdk} -body {
                set mf [::itslope::bench::op_misfits [::itslope::bench::op_cell $::S($n) $cell [file join $::repo build test op $n $cell $co] $co $t $vdd]]
                set listed [unmet_listed $n op:$cell:$co]
                if {$listed && [llength $mf]} { puts "    $n $cell $co: $mf (listed in spec/unmet.tsv)"; set mf {} } elseif {$listed} { set mf "listed in spec/unmet.tsv as op:$cell:$co but every device is in its region: remove the line" }
                set mf
            } -result {}
        }
    }
}
test op-fault-1 {planted fault: the ramp mirror at 1.3 V supply leaves its main devices out of saturation} -constraints {ngspice pdk} -body {
    set r [::itslope::bench::op_cell $::S(housekeep8) itslope_mirror [file join $::repo build test op fault] ss 125 1.3]
    expr {[llength [::itslope::bench::op_misfits $r]] > 0}
} -result 1
test op-fault-2 {planted fault: the OTA without tail bias current has its devices off} -constraints {ngspice pdk} -body {
    set r [::itslope::bench::op_cell $::S(meter10) itslope_ota [file join $::repo build test op fault2] tt 27 1.8 {"RIBX IB 0 1"}]
    expr {[llength [::itslope::bench::op_misfits $r]] > 0}
} -result 1
cleanupTests
