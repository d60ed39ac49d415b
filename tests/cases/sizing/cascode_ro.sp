* eq. 5.26 small-signal check: nfet cascode mirror (fig. 5.13), I = 1 uA, MN2 and MN3 W/L = 2/0.5.
* The output resistance is read as 1/(dI/dV) at the output; the operating point gives
* r_DS2, g_m3, r_DS3 for the equation. Included by tests/mirror_ro.test.
.param wcasc=2 lm=0.5
Iin vdd d1 1u
Vdd vdd 0 1.8
* input side: MN1 (diode), MN4 (diode, cascode)
XM4 d1 d1 s1 0 sky130_fd_pr__nfet_01v8 W={wcasc} L={lm} nf=1 mult=1
XM1 s1 s1 0 0 sky130_fd_pr__nfet_01v8 W=2 L={lm} nf=1 mult=1
* output side: MN2 (mirror), MN3 (cascode)
XM3 out d1 s2 0 sky130_fd_pr__nfet_01v8 W={wcasc} L={lm} nf=1 mult=1
XM2 s2 s1 0 0 sky130_fd_pr__nfet_01v8 W=2 L={lm} nf=1 mult=1
Vout out 0 1.2
.control
op
let rds2 = 1/@m.xm2.msky130_fd_pr__nfet_01v8[gds]
let rds3 = 1/@m.xm3.msky130_fd_pr__nfet_01v8[gds]
let gm3  = @m.xm3.msky130_fd_pr__nfet_01v8[gm]
let gmb3 = @m.xm3.msky130_fd_pr__nfet_01v8[gmbs]
echo "RESULT rds2=$&rds2 rds3=$&rds3 gm3=$&gm3 gmb3=$&gmb3"
dc Vout 1.15 1.25 0.05
let ro = abs(0.1/(i(Vout)[2]-i(Vout)[0]))
echo "RESULT ro=$&ro"
.endc
.end
