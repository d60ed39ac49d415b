# psrr.tcl -- the integrator OTA's DC PSRR from VDDA (and VDDD) at its real operating point: the
# OTA inside the integrator, in the analog core that loopgain.tcl builds (core_deck), in each
# phase's closed loop -- auto-zero (unity feedback through the reset switch), integrate at the
# peak current I_pk (pair unbalanced, output at mid-swing; the DC servo closes the loop at DC),
# de-integrate. Owns ::itslope::bench::psrr::{conds run deck parse}.
#
# PSRR = 1 / |d(V_SUM - V_x)/dV_supply|: the virtual ground's move referred to the supply's, which is
# the input-referred supply gain A_dd/A_dm of the OTA (unity feedback at DC). Linearised at the
# operating point by an AC solve at 10 nHz (C_int open, the 1e9 H servo a 63 Ohm short: DC), exact where a DC sweep
# would need sub-microvolt tolerances. The decks are loopgain.tcl's (one per condition and phase, shared). The OTA's DC gain beside it: v(OUT)/(v(INP) - v(INM)) with
# an AC source in series with its + input (VOS), at 10 Hz (below the OTA's dominant pole; the servo
# is open there, so the output is not loaded by it). I_off and the de-integration mirror's input come
# from ideal sources here (-ideal_copies): their own supply sensitivity moves the integrate current
# directly and is the bias bench's figure, not the OTA's.
namespace eval ::itslope::bench::psrr {}
::itslope::bench::register psrr "integrator OTA DC PSRR from VDDA and VDDD per phase, DC gain beside it"

proc ::itslope::bench::psrr::conds {s mode} { ::itslope::bench::loopgain::conds $s $mode }

# The control lines of the supply and gain solves (appended to the shared deck of loopgain.tcl,
# whose VDDA and VDDD carry AC 0 and whose VOS is the OTA's + input source).
proc ::itslope::bench::psrr::control {} {
    set d "alter @vdda\[acmag\]=1\nac lin 1 1e-8 1e-8\nlet a = mag(v(sum)-v(vxi))\necho \"PA \$&a\"\n"
    append d "alter @vdda\[acmag\]=0\nalter @vddd\[acmag\]=1\nac lin 1 1e-8 1e-8\nlet a = mag(v(sum)-v(vxi))\necho \"PD \$&a\"\n"
    append d "alter @vddd\[acmag\]=0\nalter @vos\[acmag\]=1\nac lin 1 10 10\nlet a = mag(v(vout)/(v(vxi)-v(sum)))\necho \"GA \$&a\"\n"
    return $d
}

proc ::itslope::bench::psrr::parse {out} {
    set r [dict create]
    foreach {k key} {PA pa PD pd GA ga} {
        if {![regexp -line "^$k (\\S+)" $out -> x] || ![string is double -strict $x]} { return {} }
        dict set r $key $x
    }
    return $r
}

# dB of a gain ratio, with a floor for a vanishing supply gain (returned as 200 dB).
proc ::itslope::bench::psrr::db {x} { expr {$x > 1e-10 ? -20.0*log10($x) : 200.0} }

# Records per condition: psrr_vdda_PH, psrr_vddd_PH (dB), gain_PH (dB), and the worst VDDA PSRR
# over the phases as row psrr (the spec row: >= 50 dB).
proc ::itslope::bench::psrr::run {s dir conds opts} {
    # opts -phases: a subset of {az int deint} (the planted-fault tests run one phase)
    set phs [expr {[dict exists $opts -phases] ? [dict get $opts -phases] : {az int deint}}]
    # no integrator OTA in a single-slope converter (loopgain::conds gives no condition there)
    if {![llength $conds]} { return {} }
    set outs [::itslope::bench::loopgain::outputs $s $dir $conds $opts]
    set recs {}
    set pred [dict get $s val ota_psrr_worst]
    foreach cd $conds {
        set worst 1e9; set wph ""; set worstd 1e9
        foreach ph $phs {
            set name "[dict get $cd corner]_[dict get $cd temp]_[dict get $cd vdd]_$ph"
            set r [parse [dict get $outs $name]]
            # the DC solution must be the intended one: the summing node within 0.3 V of V_x
            set o [dict get $outs $name]
            if {$r ne "" && (![regexp {OP vout=\S+ sum=(\S+) vx=(\S+)} $o -> su vxx] || abs($su - $vxx) > 0.3)} { set r "" }
            if {$r eq ""} {
                set worst -999; set wph "$ph (no result, see core_$name.log)"
                continue
            }
            set pa [db [dict get $r pa]]; set pd [db [dict get $r pd]]
            set ga [expr {20*log10([dict get $r ga])}]
            lappend recs [::itslope::bench::record psrr psrr_vdda_$ph [format %.1f $pa] dB $cd]
            lappend recs [::itslope::bench::record psrr psrr_vddd_$ph [format %.1f $pd] dB $cd]
            lappend recs [::itslope::bench::record psrr gain_$ph [format %.1f $ga] dB $cd -note "OTA DC gain at the phase's operating point"]
            if {$pa < $worst} { set worst $pa; set wph $ph }
            if {$pd < $worstd} { set worstd $pd }
        }
        lappend recs [::itslope::bench::record psrr psrr [format %.1f $worst] dB $cd -row psrr -note "VDDA, worst phase $wph; hand [format %.1f $pred] dB"]
        if {$worstd < 1e9} { lappend recs [::itslope::bench::record psrr psrr_vddd [format %.1f $worstd] dB $cd -note "VDDD (switch gates), worst phase"] }
    }
    return $recs
}
