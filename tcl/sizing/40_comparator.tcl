# 40_comparator.tcl -- dynamic comparator with auto-zero, the switches, the counter/control
# and the totals. Owns ::itslope::sizing::comparator, switches, counter, totals.
#
# Comparator: a preamplifier (nfet pair, pfet diode loads, gain g_m1/g_m3) with input offset
# storage on C_az (auto-zero phase: preamp in unity feedback, C_az holds the offset), followed by
# a clocked StrongARM latch. Noise integrated with the pi/2 bandwidth of the preamp's one-pole
# output ([S] 8.10); kT/C of C_az; the benches model the input-referred noise with a trnoise
# source whose step NT = 1/(2 f_x) puts its white band exactly at f_x.
proc ::itslope::sizing::comparator {v} {
    set b "Dynamic comparator with auto-zero"
    set arch [dict get $v arch]
    set t [getval tmax]
    # The comparator's LSB: the voltage the watched node moves per clock.
    set lsbc [expr {$arch eq "dual" ? [getval cmp_lsb] : [getval lsb_v]}]
    val cmp_lsbv $lsbc
    say $b "Comparator LSB (node movement per clock): [eng $lsbc V]"
    # Noise budget: total input-referred rms <= 0.15 LSB, split equally between kT/C and the preamp.
    set vn_budget [expr {0.15*$lsbc/sqrt(2.0)}]
    # kT/C ([S] 8.11 gives the same as integrating 4kTR over f_x = 1/(4RC)); two caps (differential): 2kT/C.
    set caz [expr {max(0.2e-12, 2.0*1.380649e-23*($t+273.15)/($vn_budget*$vn_budget))}]
    set caz [expr {ceil($caz*1e14)/1e14}]
    set vktc [expr {sqrt(2.0)*[::itslope::eq::ktc $caz $t]}]
    say $b "C_az from kT/C at [expr {int($t)}] degC: sqrt(2kT/C) <= 0.15 LSB/sqrt(2) -> C_az = [eng $caz F] each, [eng $vktc V] rms"
    # Preamp: nfet pair with res_xhigh_po loads R_L (diode pfet loads would put the outputs at
    # VDD - V_SG,p ~ 0.6 V at 1.62 V with sky130's |V_TH,p| ~ 1.0 V (table), leaving the tail no
    # room under the auto-zero short). I R_L = 0.4 V; gain A = g_m1 R_L = 6 (g_m/I = 15, moderate
    # to weak inversion); pole f_0 = 1/(2 pi R_L C_L) = f_clk/3 (the watched node moves < 1 LSB per
    # clock, so a delay of about a clock is a constant offset). Output noise of one side, integrated
    # over f_x = 1/(4 R_L C_L) ([S] 8.11): (4kT gamma g_m1 R_L^2 + 4kT R_L)/(4 R_L C_L); both sides,
    # referred to the input by A^2: v^2 = 2 kT (gamma A + 1)/(A^2 C_L) -> C_L from the budget.
    set A 6.0; set vrl 0.4; set gam 0.667
    set kt [expr {1.380649e-23*($t+273.15)}]
    set cl [expr {max(20e-15, 2.0*$kt*($gam*$A + 1.0)/($A*$A*$vn_budget*$vn_budget))}]
    set f0t [expr {[getval fclk]/3.0}]
    set rl [expr {1.0/(2*acos(-1)*$f0t*$cl)}]
    set i1 [expr {$vrl/$rl}]
    set gm1 [expr {$A/$rl}]
    if {$gm1/$i1 > 0.9*[T nfet_01v8 gmid_wi ss $t 1.0]} {
        ::itslope::err SIZING 4 "comparator preamp needs g_m/I = [fmt [expr {$gm1/$i1}]] /V, above the weak-inversion limit [fmt [T nfet_01v8 gmid_wi ss $t 1.0]] /V"
    }
    set it [expr {2*$i1}]
    # L = 4 um: the pair's area keeps its 1/f noise under the white floor near f_0 (static .noise bench).
    set L1c 4.0
    set w1 [grid [expr {[wl_for nfet_01v8 $i1 0.08 $L1c]*$L1c}]]
    set apre $A
    set f0 [expr {1.0/(2*acos(-1)*$rl*$cl)}]
    set fx [::itslope::eq::fx $f0]
    # Input-referred white density: pair (4kT gamma/g_m1 each) and loads (4kT/(R_L g_m1^2) each).
    set sv [expr {2.0*(4.0*$kt*$gam/$gm1 + 4.0*$kt/($rl*$gm1*$gm1))}]
    set vpre [expr {sqrt($sv*$fx)}]
    val cmp_sv $sv; val cmp_f0 $f0; val cmp_fx $fx; val cmp_vpre $vpre; val cmp_caz $caz; val cmp_cl $cl; val cmp_rl $rl; val cmp_a $A
    set gm3 [expr {1.0/$rl}]
    set nt [expr {1.0/(2.0*$fx)}]
    val trnoise_na $vpre; val trnoise_nt $nt
    say $b "Preamp (res_xhigh_po loads): A = g_m1 R_L = [fmt $A], I_1 R_L = [fmt $vrl] V, f_0 = 1/(2 pi R_L C_L) = f_clk/3 = [eng $f0 Hz]: C_L = [eng $cl F] (noise), R_L = [eng $rl Ohm], I_1 = [eng $i1 A], g_m1 = [eng $gm1 S]"
    say $b "Noise: S_v = 2 (4kT gamma/g_m1 + 4kT/(R_L g_m1^2)) = [eng [expr {sqrt($sv)}] V]/rtHz; f_x = pi/2 f_0 = [eng $fx Hz] (\[S\] 8.10) -> [eng $vpre V] rms"
    say $b "Bench noise source: trnoise([eng $vpre V] [eng $nt s]) -- NA = sqrt(S_v f_x), NT = 1/(2 f_x), so its white band ends at f_x"
    set vtot [expr {sqrt($vpre*$vpre + $vktc*$vktc)}]
    val cmp_vn $vtot
    say $b "Total input-referred noise [eng $vtot V] rms = [fmt [expr {$vtot/$lsbc}]] LSB (static .noise bench checks the preamp part)"
    # Offset before auto-zero (Pelgrom, pair + loads referred by g_m3/g_m1) and after it.
    set avn [T nfet_01v8 avt tt 27 1]; set avp [T pfet_01v8 avt tt 27 1]
    set s1 [::itslope::eq::pelgrom $avn $w1 $L1c]
    # load resistor mismatch: 1 % per unit pair (res_xhigh_po, no table coefficient) -> 0.01 I R_L / A
    set vos [expr {sqrt($s1*$s1 + pow(0.01*$vrl/$A,2))}]
    # Residual: offset / (1 + A) from finite preamp gain in unity feedback, plus charge-injection
    # mismatch of the AZ switches (10 % of one switch's channel charge over C_az).
    set qsw [expr {0.42*0.15*[T nfet_01v8 cgg_area tt 27 0.15]*0.5}]
    set vinj [expr {0.1*$qsw/$caz}]
    set vres [expr {$vos/(1.0+$apre) + $vinj}]
    val cmp_vos $vos; val cmp_vres $vres
    say $b "Offset before auto-zero sigma = sqrt(sigma_pair^2 + (1 % I R_L / A)^2) = [eng $vos V] (A_VT from table); after: V_os/(1+A) + injection mismatch = [eng $vres V] ([fmt [expr {$vres/$lsbc}]] LSB; constant, an offset)"
    # units of at most 50 um (a wide pair of a high-resolution variant is split, total W kept):
    # the layout's groups take units up to 100 um
    set mp [expr {2*int(ceil($w1/50.0))}]
    set w1u [grid [expr {2.0*$w1/$mp}]]
    dev comparator MN1 nfet_01v8 w $w1u l $L1c nf 1 mult $mp role "preamp pair (CC with MN2), in dnwell + guard ring"
    dev comparator MN2 nfet_01v8 w $w1u l $L1c nf 1 mult $mp role "preamp pair"
    set nrl [expr {max(1, round($rl/[getval ru]))}]
    dev comparator RL1 res_xhigh_po_0p35 l [getval ru_l] mult 1 series $nrl role "preamp load R_L (nearest whole units of the unit resistor)"
    dev comparator RL2 res_xhigh_po_0p35 l [getval ru_l] mult 1 series $nrl role "preamp load R_L"
    dev comparator MN5 nfet_01v8 w [grid [expr {[wl_for nfet_01v8 [getval ref_ibranch] 0.2 2.0]*2.0}]] l 2.0 nf 1 mult 1 role "preamp tail (units of the bias diode MN6)"
    set wc [expr {round(sqrt($caz/[T cap_mim_m3_1 c_area tt 27])*100)/100.0}]
    dev comparator CAZ1 cap_mim_m3_1 w $wc l $wc mf 1 role "auto-zero capacitor +"
    dev comparator CAZ2 cap_mim_m3_1 w $wc l $wc mf 1 role "auto-zero capacitor -"
    foreach {n m w l r} {ML1 nfet_01v8 1 0.15 "latch input" ML2 nfet_01v8 1 0.15 "latch input"
                         ML3 nfet_01v8 0.5 0.15 "latch cross nfet" ML4 nfet_01v8 0.5 0.15 "latch cross nfet"
                         ML5 pfet_01v8 1 0.15 "latch cross pfet" ML6 pfet_01v8 1 0.15 "latch cross pfet"
                         ML7 pfet_01v8 0.42 0.15 "latch reset" ML8 pfet_01v8 0.42 0.15 "latch reset"
                         ML9 nfet_01v8 1 0.15 "latch tail (clock)"} {
        dev comparator $n $m w $w l $l nf 1 mult 1 role "StrongARM: $r"
    }
    val cmp_istatic $it
    # Timing: the StrongARM evaluates while CLK is LOW (its clock CLKL = not CLK, an inverter in the
    # cell): it decides at the falling edge, in the middle of the clock, and the SR latch of two
    # NAND2 (own transistors) holds that decision through the latch's reset (CLK high). The control
    # block samples OUT at the rising edge, half a clock after the decision, when OUT has settled
    # and cannot move again before the next falling edge. Latency: the code counts the falling
    # edges at which the watched node was still below its threshold (decision k at E+(k-1/2)T).
    val cmp_latency [expr {0.5*[getval tclk]}]
    # The SR latch's input capacitance depends on its state (the NAND whose output is low presents its
    # pfet gate's Miller charge differently from the one whose output is high), so QM and QP saw
    # unequal loads that favoured the previous decision: a hysteresis of ~75 mV at the preamp output
    # (~12 mV at the input: the conv bench's code came 3 LSB late, tripping 3 clocks after the ramp
    # crossed). Each StrongARM output now drives one identical two-inverter buffer, and the buffers
    # drive the SR latch: equal loads whatever the state (conv bench: trips at the first decision
    # after the preamp output crosses).
    say $b "StrongARM outputs buffered by equal two-inverter chains before the SR latch: equal loads, no state-dependent hysteresis"
    say $b "Latch clocked on the falling edge (CLKL = not CLK): decision settled and held by the SR latch half a clock ([eng [getval cmp_latency] s]) before the control block samples it on the rising edge"
    foreach {n m w r} {MS1 nfet_01v8 0.84 "SR NAND A, series nfet (QM)" MS2 nfet_01v8 0.84 "SR NAND A, series nfet (Q)"
                       MS3 pfet_01v8 0.84 "SR NAND A, pfet (QM)" MS4 pfet_01v8 0.84 "SR NAND A, pfet (Q)"
                       MS5 nfet_01v8 0.84 "SR NAND B, series nfet (QP)" MS6 nfet_01v8 0.84 "SR NAND B, series nfet (QB)"
                       MS7 pfet_01v8 0.84 "SR NAND B, pfet (QP)" MS8 pfet_01v8 0.84 "SR NAND B, pfet (QB)"
                       MI1 nfet_01v8 0.42 "AZ inverter nfet" MI2 pfet_01v8 0.84 "AZ inverter pfet"
                       MC1 nfet_01v8 0.42 "latch clock inverter nfet (CLKL = not CLK)" MC2 pfet_01v8 0.84 "latch clock inverter pfet"
                       MBM1 nfet_01v8 0.42 "QM buffer, first inverter nfet" MBM2 pfet_01v8 0.84 "QM buffer, first inverter pfet"
                       MBM3 nfet_01v8 0.42 "QM buffer, second inverter nfet" MBM4 pfet_01v8 0.84 "QM buffer, second inverter pfet"
                       MBP1 nfet_01v8 0.42 "QP buffer, first inverter nfet" MBP2 pfet_01v8 0.84 "QP buffer, first inverter pfet"
                       MBP3 nfet_01v8 0.42 "QP buffer, second inverter nfet" MBP4 pfet_01v8 0.84 "QP buffer, second inverter pfet"} {
        dev comparator $n $m w $w l [expr {[string match MD* $n] ? 1.0 : 0.15}] nf 1 mult 1 role $r
    }
    # Bottom-plate order at the end of auto-zero: the plates and the feedback switches move on the same
    # AZ edge, so part of the plate step (V_in) is written into the stored offset while the feedback
    # opens: a gain term (measured by the conv bench: ~3 LSB at 0.4 V). Delaying the plates (AZ through
    # two slow inverters) removed it but made ngspice crawl (20 ps steps through auto-zero, > 10x the
    # time) -- left for a non-overlapping clock from the control block.
    say $b "Plates and auto-zero feedback switch on the same AZ edge: part of the plate step enters the stored offset (a gain term, measured by the conv bench)"
    # Kickback estimate: latch input charge C_gd * VDD onto the preamp output, divided by the preamp gain.
    set ck [expr {1.0*0.15*[T nfet_01v8 cgg_area tt 27 0.15]*0.3}]
    dev comparator CL1 cap_mim_m3_1 w [expr {max(2.0, round(sqrt($cl/[T cap_mim_m3_1 c_area tt 27])*100)/100.0)}] l [expr {max(2.0, round(sqrt($cl/[T cap_mim_m3_1 c_area tt 27])*100)/100.0)}] mf 1 role "preamp load capacitor (noise bandwidth)"
    dev comparator CL2 cap_mim_m3_1 w [expr {max(2.0, round(sqrt($cl/[T cap_mim_m3_1 c_area tt 27])*100)/100.0)}] l [expr {max(2.0, round(sqrt($cl/[T cap_mim_m3_1 c_area tt 27])*100)/100.0)}] mf 1 role "preamp load capacitor"
    set vkick [expr {$ck*[getval vdd]/($cl+$ck)/$apre}]
    val cmp_kick $vkick
    say $b "Kickback at the input ~ C_gd VDD/(C_L + C_gd)/A_pre = [eng $vkick V] (the kickback bench measures it)"
}

proc ::itslope::sizing::switches {v} {
    set b "Switches (nfet_01v8 / pfet_01v8)"
    set arch [dict get $v arch]
    set vdd [getval vddmin]
    set kn [T nfet_01v8 kp ss 125 0.15]; set kp [T pfet_01v8 kp ss 125 0.15]
    set vtn [T nfet_01v8 vth ss -40 0.15]; set vtp [T pfet_01v8 vth ss -40 0.15]
    if {$arch eq "dual"} {
        # Input transmission gate in series with R_int: R_on variation across V_in bows the
        # integrate current; INL ~ 2^N (dR_on,pp / R_int) / 4.
        set r [::itslope::variant::num $v rint]
        set target [expr {$r/double(1 << [dict get $v bits])}]
        foreach wn {2 4 8 16 32 64} {
            set wp [expr {2*$wn}]
            set rons {}
            foreach vin [list [getval vinmin] 0.55 0.8 1.05 [getval vinmax]] {
                set gn [expr {max(0.0, $kn*$wn/0.15*($vdd - $vin - $vtn))}]
                set gp [expr {max(0.0, $kp*$wp/0.15*($vin - $vtp))}]
                lappend rons [expr {1.0/($gn+$gp)}]
            }
            set dr [expr {[tcl::mathfunc::max {*}$rons] - [tcl::mathfunc::min {*}$rons]}]
            if {$dr <= $target} break
        }
        set inl [expr {(1 << [dict get $v bits])*$dr/$r/4.0}]
        val sw_ron_max [tcl::mathfunc::max {*}$rons]; val inl_switch $inl
        say $b "Input TG (ss/125 K', ss/-40 V_TH, VDD_min): nfet W/L [fmt $wn]/0.15, pfet [fmt $wp]/0.15: R_on [eng [tcl::mathfunc::min {*}$rons] Ohm] .. [eng [tcl::mathfunc::max {*}$rons] Ohm] over the input range"
        say $b "INL from R_on variation ~ 2^N dR_on/R_int/4 = [fmt $inl] LSB"
        dev switches SIN_N nfet_01v8 w $wn l 0.15 nf 1 mult 1 role "input TG nfet (V_in side of R_int: injection goes to the source)"
        dev switches SIN_P pfet_01v8 w $wp l 0.15 nf 1 mult 1 role "input TG pfet"
        dev switches SPK_N nfet_01v8 w $wn l 0.15 nf 1 mult 1 role "park R_int at V_x, nfet"
        dev switches SPK_P pfet_01v8 w $wp l 0.15 nf 1 mult 1 role "park R_int at V_x, pfet"
        dev switches SREF nfet_01v8 w 0.42 l 0.15 nf 1 mult 1 role "steer I_ref into the integrator node"
        dev switches SOFF nfet_01v8 w 0.42 l 0.15 nf 1 mult 1 role "steer I_off into the integrator node while integrating"
        dev switches SRST nfet_01v8 w 0.42 l 0.15 nf 1 mult 1 role "integrator reset across C_int"
        dev switches SINV_N nfet_01v8 w 0.42 l 0.15 nf 1 mult 1 role "PHI1 inverter nfet (PHI1B for the TGs)"
        dev switches SINV_P pfet_01v8 w 0.84 l 0.15 nf 1 mult 1 role "PHI1 inverter pfet"
        # Injection of the small virtual-ground switches, in LSB of charge (I_ref T_clk).
        set q [expr {0.42*0.15*[T nfet_01v8 cgg_area tt 27 0.15]*($vdd-[getval vx]-$vtn)/2.0}]
        set qlsb [expr {[getval iref]*[getval tclk]}]
        val sw_inj_lsb [expr {$q/$qlsb}]
        say $b "Virtual-ground switches W/L 0.42/0.15: channel charge/2 = [eng $q C] = [fmt [expr {$q/$qlsb}]] LSB of charge (I_ref T_clk = [eng $qlsb C]); constant, so an offset"
    } else {
        set vr0 0.0
        set w 1.0
        set ron [expr {1.0/($kn*$w/0.15*($vdd - $vr0 - $vtn))}]
        val sw_ron_max $ron; val inl_switch 0.0
        say $b "Ramp reset nfet W/L 1/0.15 to VSSA: R_on = [eng $ron Ohm]; reset time constant [eng [expr {$ron*[getval cint]}] s] << 4 clocks"
        dev switches SRST nfet_01v8 w $w l 0.15 nf 1 mult 1 role "ramp reset to VSSA (gate = not ramp_en: held at reset whenever the ramp is not running)"
        dev switches SEN_N nfet_01v8 w 0.42 l 0.15 nf 1 mult 1 role "ramp_en inverter nfet (drives SRST)"
        dev switches SEN_P pfet_01v8 w 0.84 l 0.15 nf 1 mult 1 role "ramp_en inverter pfet"
        set q [expr {$w*0.15*[T nfet_01v8 cgg_area tt 27 0.15]*($vdd-$vr0-$vtn)/2.0}]
        val sw_inj_lsb [expr {$q/[getval cint]/[getval lsb_v]}]
        say $b "Reset injection q/2 onto C_int: [eng [expr {$q/[getval cint]}] V] = [fmt [getval sw_inj_lsb]] LSB (constant: an offset)"
    }
    # Auto-zero switches short each preamp input to its output, a node near VDDA - I R_L = 1.4 V:
    # an nfet alone has V_GS ~ 0.4 V there, below its V_TH -- transmission gates, the pfet carrying
    # the conduction at that node at every corner: R_on,p = 1/(K'p W/L (V_node - |V_TP|)) at VDD_min.
    set vnode [expr {$vdd - 0.4}]
    set gp_az [expr {$kp*0.84/0.15*max(0.05, $vnode - abs($vtp))}]
    val saz_ron [expr {1.0/$gp_az}]
    say $b "Auto-zero TG at V = VDD_min - I R_L = [fmt $vnode] V: pfet 0.84/0.15 R_on = [eng [getval saz_ron] Ohm] (ss/125 K', ss/-40 V_TH); tau = R_on C_az = [eng [expr {[getval saz_ron]*[getval cmp_caz]}] s]"
    dev switches SAZ nfet_01v8 w 0.42 l 0.15 nf 1 mult 1 role "comparator auto-zero TG, nfet"
    dev switches SAZP pfet_01v8 w 0.84 l 0.15 nf 1 mult 1 role "comparator auto-zero TG, pfet (conducts at the 1.4 V node)"
    # Comparator plate switches: P plate takes PA during auto-zero and PB while comparing; M plate
    # MA / MB likewise. Transmission gates: the plates see 0 .. 1.3 V.
    foreach {n r} {SPA "P plate <- PA (auto-zero)" SPB "P plate <- PB (compare)" SMA "M plate <- MA (auto-zero)" SMB "M plate <- MB (compare)"} {
        dev switches ${n}_N nfet_01v8 w 1 l 0.15 nf 1 mult 1 role "$r, nfet"
        dev switches ${n}_P pfet_01v8 w 2 l 0.15 nf 1 mult 1 role "$r, pfet"
    }
}

proc ::itslope::sizing::counter {v} {
    set b "Counter and control (sky130_fd_sc_hd via Yosys)"
    set bits [dict get $v bits]
    # Auto-zero length: the preamp in unity feedback settles with tau = C_az/g_m1, the plate
    # sampling V_r0 (single) through R_X with tau = R_X C_az; 8 tau of the slower, at least 4 clocks.
    set gm1 [expr {[getval cmp_a]/[getval cmp_rl]}]
    set tau [expr {[getval cmp_caz]/$gm1}]
    if {[dict get $v arch] eq "single"} {
        set rx [expr {[dict get $::itslope::sizing::S dev bias RX series]*[getval ru]}]
        set tau [expr {max($tau, $rx*[getval cmp_caz])}]
    }
    set az [expr {max(4, int(ceil(8.0*$tau/[getval tclk])))}]
    val az_clocks $az
    say $b "Auto-zero: tau = max(C_az/g_m1, R_X C_az) = [eng $tau s]; 8 tau -> $az clocks"
    if {[dict get $v arch] eq "dual"} {
        set n [expr {$az + [getval n1] + (1 << $bits)}]
        say $b "Phases: reset + auto-zero $az clocks, integrate N1 = [getval n1], de-integrate up to 2^$bits = [expr {1<<$bits}]"
    } else {
        set n [expr {$az + (1 << $bits)}]
        say $b "Phases: ramp reset + auto-zero $az clocks, ramp up to 2^$bits = [expr {1<<$bits}] clocks"
    }
    val conv_clocks $n; val conv_time [expr {$n*[getval tclk]}]
    say $b "$bits-bit counter; conversion [expr {$n}] clocks = [eng [getval conv_time] s] at [eng [getval fclk] Hz]"
}

proc ::itslope::sizing::totals {v} {
    variable S
    set b "Totals and predicted rows"
    set arch [dict get $v arch]
    set bits [dict get $v bits]
    # Analog current: reference (2 branches + start-up + copies), mirror, OTA, comparator.
    set iref_core [expr {2*[getval ref_ibranch]}]
    set copies [expr {[getval ref_ibranch]*($arch eq "dual" ? 4 : 2 + [getval vr0_copies])}]
    set imirror [expr {2*[getval iout]}]
    set itot [expr {$iref_core + $copies + $imirror + [getval cmp_istatic] + 0.2e-6}]
    if {$arch eq "dual"} { set itot [expr {$itot + [getval ota_itotal] + 2*[getval ioff]}] }
    val i_analog $itot
    say $b "Analog current: reference [eng $iref_core A] + copies [eng $copies A] + mirror [eng $imirror A] + comparator [eng [getval cmp_istatic] A][expr {$arch eq "dual" ? " + OTA [eng [getval ota_itotal] A] + I_off path [eng [expr {2*[getval ioff]}] A]" : ""}] + latch avg 0.2 uA = [eng $itot A] (tt/27)"
    predict i_analog [expr {$itot*1.3}] A "ss-ff spread taken as +30 %" "hand estimate"
    # Area: devices x 4 (dummies, rings, routing), MIM and resistor with their spacing.
    set amos 0; set acap 0; set ares 0
    dict for {cell insts} [dict get $S dev] {
        dict for {inst d} $insts {
            set mdl [dict get $d model]
            if {[string match *fet* $mdl]} {
                set amos [expr {$amos + [dict get $d w]*[dict get $d l]*[dict get $d mult]}]
            } elseif {[string match cap_mim* $mdl]} {
                set acap [expr {$acap + ([dict get $d w]+2)*([dict get $d l]+2)}]
            } elseif {[string match res_* $mdl]} {
                set ares [expr {$ares + ([dict get $d l]+2.0)*1.8*[dict get $d series]}]
            } elseif {[string match pnp* $mdl]} {
                set amos [expr {$amos + 11.0*11.0*[dict get $d m]/4.0}]
            }
        }
    }
    set area [expr {(4.0*$amos + 1.3*$acap + 1.5*$ares + 2*40.0*6.0*4)*1e-6}]
    val area_mm2 $area
    say $b "Analog area: MOS [fmt $amos] um^2 x4, MIM [fmt $acap] um^2 x1.3, resistors [fmt $ares] um^2 x1.5, two dnwell rings ~1920 um^2 -> [fmt $area] mm^2"
    predict area $area mm2 "layout" "hand estimate"
    # Rows: INL, DNL, gain error, code shift.
    set lsbc [getval cmp_lsbv]
    set dnl [expr {3.0*[getval cmp_vn]/$lsbc/sqrt(2.0)}]
    predict dnl $dnl LSB "tt/27" "3 sigma of the transition noise, end-point"
    if {$arch eq "single"} {
        set inl [expr {[getval inl_mirror] + 0.1}]
        predict inl $inl LSB "mirror r_o at its worst corner" "+0.1 LSB comparator delay variation"
        # Gain error: codes per volt = C / (I T_clk): the MIM section moves C, the reference's
        # corner/temperature table moves I (resistor section and model-card TC included).
        set worst 0; set wc ""
        foreach c {tt ll hh hl lh} {
            set cr [expr {[T cap_mim_m3_1 c_area $c 27]/[T cap_mim_m3_1 c_area tt 27]}]
            foreach t [list [getval tmin] 27 [getval tmax]] {
                set g [expr {$cr/(1.0 + [getval ref_err,$c,[expr {int($t)}]])/(1.0 + [getval bias_ramp_err]) - 1.0}]
                if {abs($g) > abs($worst)} { set worst $g; set wc "$c/[expr {int($t)}] degC" }
            }
        }
        set ge [expr {abs($worst)}]
        val gain_rc_worst $worst
        say $b "Gain (codes per volt) = C/(I T_clk): C from the MIM section, I from the reference table -> worst [format %+.1f [expr {100*$worst}]] % at $wc (untrimmed; R and C move together in the kit's ll/hh sections)"
        predict gain [expr {100*$ge}] % $wc "untrimmed"
        # Ripple: the ramp current moves by the reference line sensitivity plus the mirror's output
        # conductance seen from VDDA (the ramp node is referred to VSSA, the mirror to VDDA).
        set dv 0.025
        set di [expr {[getval ref_line]*$dv + $dv/([getval iout]*[getval mirror_ro])}]
        set shift [expr {$di*[getval codes_fs] + [getval vr0_kick]/[getval lsb_v]}]
        val ripple_di $di
        say $b "Ripple: dI/I = S_line dV + dV/(I r_o) = [format %.3g [expr {100*$di}]] % (quasi-static, +/-25 mV) -> [fmt [expr {$di*[getval codes_fs]}]] LSB at full scale, plus a 50 mV edge during auto-zero on the sampled V_r0 (bias) [fmt [expr {[getval vr0_kick]/[getval lsb_v]}]] LSB -> [fmt $shift] LSB"
        set fault [expr {$dv/(1.4*[::itslope::eq::ut 27])*[getval codes_fs]}]
        say $b "Planted fault, mirror bias from VDD: dI/I = dV/(n U_T) (weak inversion) -> [fmt $fault] LSB: fails the row"
        predict ripple $shift LSB "50 mV p-p square, 1 MHz, counter running" "quasi-static worst case"
    } else {
        set inl [expr {[getval inl_switch] + 0.2}]
        predict inl $inl LSB "input range" "switch R_on term + 0.2 LSB for R_int/C_int voltage coefficients (bench measures)"
        set ge [expr {abs([getval ref_err_worst]) + [getval mirror_ratio_err] + abs([getval bias_iref_err]) + 1.0/(2.0*[getval ota_a0])*[getval n1]*[getval tclk]/([::itslope::variant::num $v rint]*[getval cint])}]
        say $b "Gain error = reference V error [format %.2f [expr {100*abs([getval ref_err_worst])}]] % ([getval ref_err_corner]) + mirror ratio [format %.2f [expr {100*[getval mirror_ratio_err]}]] % + finite OTA gain N1 T/(2 A_v0 R C) -> [format %.2f [expr {100*$ge}]] % (systematic; mirror mismatch sigma [format %.2f [expr {100*[getval mirror_sigma]}]] % in Monte Carlo)"
        predict gain [expr {100*$ge}] % [getval ref_err_corner] "systematic, corners"
        set dv 0.025
        set dvx [expr {$dv/pow(10, [getval ota_psrr_worst]/20.0)}]
        set shift [expr {[getval ref_line]*$dv*[getval codes_fs] + $dvx/[getval lsb_v]}]
        say $b "Ripple (quasi-static, +/-25 mV): I_ref moves by S_line dV, V_x by dV/PSRR -> [fmt $shift] LSB"
        predict ripple $shift LSB "50 mV p-p square, 1 MHz, counter running" "quasi-static worst case"
    }
    say $b "Start-up [eng [getval ref_tsu] s]; DNL (3 sigma transition noise) [fmt $dnl] LSB"
}
