# itslope — integrating ADC generator for SKY130

    make demo     # main job: the brief's commands for meter10 and housekeep8 in build/demo: new, sizing, schematic, layout (cells and whole converter)
    make test     # all tests; ends with "N passed, N failed" (what CI runs via .ci/run)
    make signoff  # whole-converter sign-off of both: DRC (Magic, KLayout), LVS against xschem, extraction; make check: benches against spec/spec.tsv

On a fresh machine run `bash .ci/install-tools` first (as root): it installs from Debian's
packages any missing tool (see below) and checks that `$PDK_ROOT` holds sky130A.

itslope is a Tcl package. One variant description derives the hand-analysis sizing, the xschem
schematics, the ngspice benches, the Magic layout and its sign-off, and the datasheet.

    tclsh                                       # or, at the Magic prompt:
    % lappend auto_path /path/to/itslope/tcl    # magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % package require itslope
    % itslope new meter10 -arch dual -bits 10 -cint 4p -rint 200k -mirror cascode
    % itslope sizing meter10            ;# prints the hand analysis, returns the sizing dict
    % itslope sizing meter10 -spec      ;# the spec table: brief's figure, limit in force, prediction
    % itslope help new

From a shell: `bin/itslope new ...`, `bin/itslope sizing meter10`. The workspace is the current
directory: `new` writes `variants/NAME.tcl` there (atomically; an existing variant is replaced only
with `-force`); generated output goes under `build/NAME/`. A variant not found there is read from
the repository's `variants/` (the two release variants, made by exactly the brief's commands).
Bad input gets one line naming the option, the value and what is allowed, and exit code 1.

Values take SPICE suffixes: f p n u m k meg g t, and `M` alone as mega (`10M` = `10meg`), as
users type it; a trailing unit (F, Ohm, Hz, V, A, s) is ignored.

## Status
- `new`, `sizing`, `sizing -spec`, `help`: done (M1). The spec table `spec/spec.tsv` is fixed at M1.
- `schematic NAME`: one xschem .sch/.sym per cell under build/NAME/xschem, netlisted by xschem and
  cross-checked against the cell data; the release variants' views are committed in views/ and
  `make test` fails if they are stale (`make views` refreshes them on purpose). Every cell reaches
  its operating point with every device in its expected region at tt/27/1.8, ss/125/1.62, ff/-40/1.98.
  The control block is an xschem view of sky130_fd_sc_hd instances written from the Yosys netlist
  (the kit's symbols; power pins on VDDD/VSSD), so xschem's top netlist is the whole converter at
  transistor level (a deck includes the kit's `sky130_fd_sc_hd.spice` for the cells). Layout-only
  devices (the dummies of matched groups, MIM caps split into pieces) are part of the cell data,
  so each cell's LVS compares the layout with xschem's netlist of it, nothing else. Devices are
  placed by function (supply rails top and bottom, signal flow left to right, matched pairs side
  by side, mirrors facing); `make views` also draws a PNG of each schematic into
  views/NAME/schematic/ (xschem under Xvfb).
- `layout NAME`: every analog cell laid out by Magic from the same data, drc(full) 0, netgen LVS
  match with no property errors, device counts equal; the comparator and integrator sit in a
  deep n-well with guard rings, checked by a Magic Tcl isolation check.
  PNG pictures of every cell: views/NAME/layout/.
- `bench NAME -bench B`: ngspice benches on the xschem netlists, one file per bench in tcl/bench/
  (see "Benches and the spec check" below); `bench NAME -check` / `make check` holds every measured
  figure against spec/spec.tsv with the list of unmet figures spec/unmet.tsv; `report NAME` writes
  datasheets/NAME.md. Whole-converter benches (conversion with the control block at transistor
  level, linearity, ripple, step, bench-speed) are tcl/bench/conv.tcl, linearity.tcl, ripple.tcl,
  step.tcl, speed.tcl.
  The whole converter `itslope_top` follows (tcl/layout/30_top.tcl): the analog cells in two
  rows around one routing channel (each cell's port lanes run straight on met3 into the channel,
  one met4 track per net, VDDA and VSSA rails at its edges, pins of the analog ports at its left
  end); the control block placed and routed by OpenROAD with the project's own Tcl
  (tcl/layout/31_digital.tcl; kit LEF/liberty/cells read where they lie, ORFS sky130hd track
  pitches; no step that changes the netlist, so the routed block is the Yosys netlist), in its
  own deep n-well with a VDDD n-well ring, behind a p+ guard ring on VSSA: VDDD/VSSD stay apart
  from VDDA/VSSA down to the pins. Areas are printed; picture: views/NAME/layout/itslope_top.png.
- `make signoff V=NAME` (tcl/layout/32_signoff.tcl; exit 1 on any failure, report in
  build/NAME/signoff.txt): Magic drc(full) on the top; the kit's KLayout deck sky130A_mr.drc
  (feol, beol, offgrid) and its item count; netgen LVS with the kit's setup against xschem's
  netlist of itslope_top (after the kit's cell netlists): unique match, pins, no property
  error, no own cell a black box, standard cells compared as cells; the deep n-well cells' isolation
  checked in place; flat extraction with C to substrate, coupling C and R (extresist) to
  build/NAME/extract/itslope_top.spice (`::itslope::bench::netlist $s itslope_top extracted`),
  and a 6 us power-up of it and of the schematic top whose supply currents must agree within 10 %.
  Density and fill (li1/m1..m5 .pd rules of met_min_ca_density.lydrc, the kit's fill) are left
  to a finished tile: they are taken over windows of the whole die with its fill.
  `make test` signs off housekeep8 and plants faults in it (short, open, standard cell removed:
  LVS; met4 spacing: Magic and KLayout DRC; a device 1.5 x wide: property error; deep n-well and
  guard ring of the comparator removed: isolation; a leak in the extracted netlist: smoke);
  meter10 by `make signoff V=meter10`. CI time (taskset -c 0,1, measured 2026-12-16 on the
  shared 8-core machine under a load of about 20): layout_top.test + signoff.test 3 min 31 s wall,
  3 min 30 s CPU; `make signoff V=meter10` 3 min 22 s with the routed control block cached under
  build/ (OpenROAD adds about 35 s when the block or its pins change), housekeep8 about 2 min 30 s.

Note for anyone writing decks by hand: ngspice ignores `mult=` and `MF=` on the kit's device
subckts (a `mult=7` nfet carries one unit's current); only `m=` multiplies. itslope's netlists
write `m=`. With `.option klu`, a `.nodeset` on a node outside KLU's matrix aborts the analysis
("doAnalyses: out of memory"): the bias bench's `.op` from a start-up's nodesets runs without KLU.

**KLU is slow on the schematic top with the control block** (ngspice-45, measured on housekeep8 at
tt/27/1.8, 2026-12-16): Newton needs 31-44 iterations per time point, the steps shrink to ~70 ps
(16 s per clock instead of 1.0 s; a 2-hour CI run did not finish one linearity deck). Neither
`rshunt` nor `cshunt` helps. Decks of the schematic top therefore use `.option sparse`; every other
deck (cells, analog core, control block alone, extracted top) keeps KLU, which there gives the same
numbers faster (3x on the extracted top, 5x on the bias bench). One place decides:
`::itslope::bench::solver` (tcl/bench/01_driver.tcl). With Sparse 1.3 `make bench-speed` gives
(a) 0.47, (b) 0.41, (c) 1.03 s/clock: ratio 1.18 (issue 9's goal 1.5); with one thread per
ngspice on the loaded 8-core machine (make check V=housekeep8, 2026-12-16): 0.63, 0.90, 1.78 s/clock,
ratio 1.17. (An earlier note here blamed
KLU for a false 43 uA power-up of the schematic top; that was the comparator: with the clock held low
its StrongARM latch evaluates two equal inputs, and the simulator may hold that metastable balance
with the latch's buffers at mid-rail. The smoke power-up now holds the clock high, and KLU and Sparse
both give 8.19 uA, as the extracted netlist does.)

**One thread per ngspice.** ngspice is built with OpenMP and runs `num_threads` = 2 whatever
`OMP_NUM_THREADS` says; libgomp's second thread spins while it waits. Two such processes on two
cores (CI, or any parallel batch) slowed each other 14x: a pair of the ref bench's DC sweeps took
38.6 s that take 2.7 s each alone. Every deck directory gets a `.spiceinit` of the kit's spinit plus
`set num_threads=1` (`::itslope::bench::spiceinit`); the ref bench's short form went from 380 s to
44 s on two cores (see the CI time below).
**CI time** (`taskset -c 0,1 bash .ci/run` on a clean clone, 2026-12-16, with the other six cores of
the machine busy with `make check V=meter10`): 420 passed, 0 failed, 35 min 43 s wall, 59 min 29 s CPU.
A second run of the same code later that evening took 45 min 1 s (76 min CPU: the host had slowed
down, the same DC deck took 4.4 s instead of 2.7 s); bench_ripple then took 975 s for seven
conversions and now runs six (the VDDD step moved to `make check`'s step bench).
Per file (s): bench_ripple 696, bench_conv 433, bench_ref 212, bench_comparator 200, digital 164,
signoff 147, bench_bias 84, layout_cells 70, cells_op 46, bench_current 35, schematic 22, the other
17 files under 10 each. The whole-converter decks (ripple, conv) are 1.6-1.8 s per clock of
transistor-level control block and analog core; bench_ripple runs seven conversions two at a time.
spec/unmet.tsv also lists the sign-off checks that do not pass yet (`op:CELL:CORNER`): their
tests accept the failure only while it is listed.
- Process constants: `tech/sky130a_process.tsv`, regenerated by `make tech` (ngspice on the
  kit, about 2 minutes on 2 cores); see `tech/README.md`. Sizing reads only that table.
- Counter/control: `rtl/` (Verilog), synthesised by Yosys onto sky130_fd_sc_hd and mapped to
  the kit's transistor-level cell netlists (`tcl/digital/`); a 10 MHz transistor-level test at
  three corners checks the count and the phase timing.

## Where the release variants stand (make check, short form, schematic netlists, 2026-12-16)
- housekeep8: DNL 0.007 LSB, INL 0.36 LSB, i_analog 10.7 uA, ripple 1 LSB, start-up 5.9 us, area
  0.0333 mm2 pass; gain +42.1 % at hh/-40/1.62 unmet (and 1.3 V clips above code 255: 8 codes of room
  cannot hold the untrimmed gain error). datasheets/housekeep8.md.
- meter10: i_analog 44.8 uA passes; DNL/INL, ripple (10 LSB), gain, PSRR, start-up and area are
  unmet. Its transfer is not monotonic (0.31 V -> 151, 0.45 V -> 34, 0.8 V -> 404): V_x, a 1.2 MOhm
  node, is pushed 0.2 V by the comparator during auto-zero and is still settling when integration
  starts (spec/unmet.tsv, row dnl). datasheets/meter10.md.
spec/unmet.tsv holds every figure not met with its measured value, cause and fix.

## Design decisions the sizing writes out
- meter10: `-rint 200k -cint 4p` cannot hold a 2^10-clock integrate phase at 10 MHz (it would
  swing 132 V). Sizing keeps the user's values, integrates for N1 = 6 clocks and de-integrates with
  I_ref = N1·LSB/R_int from an nfet cascode mirror; it prints the nearest values that would allow
  the classic N1 = 2^10. The gain is referred to I_ref·R_int, i.e. to the reference's
  V = V_BE + (R2/R1)·ΔV_BE through resistor ratios, so C_int, the clock and the resistor TC cancel.
- The reference is a ΔV_BE/R bootstrap (self-biased) with a V_BE/R2 branch (current-mode
  bandgap); R2/R1 is chosen per architecture: I·R flat for dual-slope, I flat for single-slope.
- The resistor temperature coefficient is missing from the ngspice model of res_xhigh_po: the
  model card's tc1/tc2 are read into the table and applied explicitly by the sizing; benches
  must apply them too.
- housekeep8's untrimmed gain-error limit is revised from 20 % to 35 % (reason in spec/spec.tsv).

## Tools and packages
| tool | used for | Debian package (installed by .ci/install-tools if missing) |
|---|---|---|
| tclsh 8.6, tcltest | the package and its tests | tcl, tcllib |
| ngspice | process constants, benches | ngspice |
| magic | layout, DRC, extraction; loading the package at its prompt | magic |
| netgen | LVS | netgen-lvs |
| xschem | schematics | xschem |
| Xvfb | pictures of the schematics (`make views`; xschem draws them) | xvfb |
| yosys | counter/control synthesis onto sky130_fd_sc_hd | yosys |
| klayout | pictures of layouts | klayout |
| sky130A kit | models, cells, tech files | not packaged in Debian: set `PDK_ROOT` to an installed sky130A (this machine: /opt/pdk) |

Every package the brief names is used as named. Device choices beyond the brief's list: none
(nfet_01v8, pfet_01v8, pnp_05v5, res_xhigh_po, cap_mim_m3_1 only; the comparator's preamp loads
are res_xhigh_po, because sky130's |V_TH,p| of about 1.0 V leaves a diode-loaded preamp no room
at 1.62 V).

## Layout of the repository
    tcl/itslope.tcl  loader and ensemble     tcl/variant.tcl  options, validation, load/save
    tcl/units.tcl    SPICE values            tcl/tech.tcl     process-constant table reader
    tcl/sizing/      hand analysis, one file per block, each equation citing its source
    tcl/spec.tcl     the spec table          tcl/layout/      Magic Tcl generators
    tcl/digital/     Yosys + SPICE mapping   tech/            constant extraction (make tech)
    variants/        release variants        spec/            spec table (fixed at M1)
    tests/           tcltest files (tests/all.tcl runs them), cases/ (own inputs), fixtures/ (taken from elsewhere)

## Benches and the spec check

    make check                 # both release variants: short form of every bench whose results are missing
                               # or stale, then the spec table; exit 1 on any FAIL (make check V=NAME: one)
    make report                # datasheets/NAME.md from the results (no simulation)
    bin/itslope bench meter10 -bench psrr -corners tt,ss,ff     # one bench by hand, three corners
    bin/itslope bench housekeep8 -bench comparator -mc 100 -seed 3 -full
    bin/itslope bench housekeep8 -bench current -corners ll -temps 125
    bin/itslope bench meter10 -check                            # the table alone

Each run writes build/NAME/bench/B/: the ngspice decks (`*.sp`, runnable by hand: `cd` there and
`ngspice -b X.sp`; `.spiceinit` is copied beside them), their logs, `results.tsv` (one measured number a
line: bench, figure, spec row, corner, temp, vdd, value, unit, netlist source, note) and
`run-schematic.tcl` (form, conditions, options, seconds). `-source extracted` runs the layout's
extracted netlists into `results-extracted.tsv`. Decks run as separate ngspice processes,
`ITSLOPE_JOBS` at a time (default: the machine's cores), single-threaded each, with a progress line per
finished run. `itslope help bench`:

    usage: itslope bench NAME -bench B|all ?-corners LIST? ?-temps LIST? ?-vdd LIST? ?-mc N -seed S? ?-full? ?-source schematic|extracted? ?-vin V? ?-check?
    Run ngspice bench B (or every registered bench: all; several: a list) on the xschem netlists of NAME,
    in parallel (ITSLOPE_JOBS processes at once), under build/NAME/bench/B/ (decks, logs, results.tsv),
    and print the measured figures. LIST: comma or space separated.
      -corners  tt ss ff sf fs (FETs), ll hh hl lh (R, C, pnp)     -temps  degC within the variant's range
      -vdd      volts within the variant's supply range           (a list not given: 27 degC / nominal
                supply where the bench's own conditions have it, else the bench's own values)
      -full     the full form (all corners, temperatures, supplies; >= 100 Monte Carlo runs) instead of
                the short form CI runs     -mc N -seed S  Monte Carlo runs and their fixed seed
      -source   extracted runs on the layout's extracted netlists (results-extracted.tsv)
      -vin V    input voltage for the benches that convert one input
      -check    then hold every figure against spec/spec.tsv (as make check V=NAME): row, brief, limit,
                worst measured and where, margin, PASS/UNMET/FAIL; benches whose results are missing or
                stale run first in short form; exits 1 on any FAIL. -check alone needs no -bench.
    Benches: (every registered bench, with its description)

**The resistor temperature coefficient.** ngspice drops res_xhigh_po's tc1/tc2 (its body is an
expression resistor; skywater-pdk issue 169). Every bench applies it once, to the netlist text it
includes, with `::itslope::bench::rtc_netlist TEXT TEMP` (tcl/bench/01_driver.tcl): each res_xhigh_po
instance's body length becomes L' = 0.0592 + f (L - 0.0592) um, f = 1 + tc1 (T - 25) + tc2 (T - 25)^2
from the model card's coefficients (read into tech/sky130a_process.tsv), so the body resistance
r_sheet L_eff/W_eff scales by f and the contact heads keep their value. The TC is applied nowhere else
(not in the model library, not twice by a bench that includes two netlists).

**Writing a bench** (the contract is the header of tcl/bench/01_driver.tcl): a file tcl/bench/B.tcl
that calls `::itslope::bench::register B "description"` and defines `conds {s mode}` and
`run {s dir conds opts}`, returning records made by `::itslope::bench::record`; a record's `row` names
the spec row (or its figure key: `inl`, `gain`, which the checker maps by architecture). The command,
the checker and the datasheet find every registered bench. `::itslope::bench::fast_lib_line CORNER`
gives a section of the combined library with only itslope's devices (0.07 s to load instead of 3-5 s;
identical numbers: tests/bench_comparator.test), which makes Monte Carlo loops with `mc_source` cheap.

**The spec check.** Rows of spec/spec.tsv apply by architecture (`applies`: all, single, dual), so a
variant the project has not seen gets its architecture's full table. For every row: the worst measured
value and where (corner/temperature/supply, bench and figure), the brief's figure, the limit in force,
the margin and PASS / UNMET / FAIL. A row no bench measures is a FAIL. spec/unmet.tsv (variant, row,
corner, measured, limit, why, fix) is the one list of figures not met: a failing row passes the check
only if listed, and a listed row that passes fails it. CI prints the list before `make test`.
(`ITSLOPE_UNMET=FILE` makes the checker read another list; the tests use it.)

Benches of this release: **comparator** -- offset in a fixed-seed Monte Carlo with and without
auto-zero (16 runs at tt/27 in the short form, 100 at every condition in the full form; a run without
mismatch first finds the systematic offset and the Monte Carlo ramps are centred on it), kickback on a
C_int node, preamp noise by `.noise` against the sizing (15 % tolerance, reasons in the file);
**current** -- VDDA current of the whole analog core (the xschem top netlist, the control block played
by bench sources) through power-up, auto-zero and converting, at 1.98 V (short: tt/27, ll/125, ff/125,
ss/-40; full: 9 corners x 3 temperatures), row i_analog; VDDD of the transistor-level control block
counting, reported apart.
**ripple** and **step** -- the reason itslope exists: the whole converter at transistor level (xschem
top, the Yosys control block counting: the aggressor), both supplies through the bench's package and
rail model (`conv::pkg_lines`: 0.2 Ohm lead, 20 pF / 50 pF of on-chip rail decoupling, 1 Ohm of rail,
the ground returns the same way), a 50 mV p-p 1 MHz square on VDDA, then on VDDD (ripple), or a
+50 mV step at mid-conversion (step); the code shift is |code - quiet code| of the same conversion.
The lead's 1 nH is left out on purpose: with the decap it resonates at 0.7-1.1 GHz, its impedance at
the clock (63 mOhm) and the ripple (6 mOhm) is a tenth of the resistances, and it held ngspice at
0.16 ns steps (23 800 time points for a 0.45 V conversion instead of 2 860); with and without it the
five housekeep8 conversions of the short form gave the same codes (46 46 44 46 46, measured before the V_r0 redesign and the ripple start fix).
The square starts at its first level and the reference's `.ic` is taken at that VDDA: a square that
began from the 1.8 V state at t = 0 disturbed the reference for microseconds (+8 mV on V_r0 at the
end of auto-zero, 3 LSB), which is the bench's start, not a ripple.
CI (tests/bench_ripple.test, housekeep8 tt/27/1.8, six conversions): at 0.45 V (quiet code 48) the
ripple on VDDA at phase 0.5 (its +50 mV edge 0.45 us before auto-zero ends) and on VDDD at
phase 0, and the +50 mV VDDA step at mid-conversion. Measured: VDDA ripple 47 (shift 1), VDDD
ripple 48, step 48 (shift 0): the 1 LSB row is met at this condition. `make check V=housekeep8`
runs the short forms of both benches: ripple over 0.45 and 0.65 V, phases 0 and 0.5, both rails,
worst 1 LSB; steps at mid-conversion (0.8 V): VDDA 139 against 139, VDDD 140 against 139.
**V_r0 and the supply edge.** Auto-zero samples V_r0 through R_X onto C_az, whose far side is the
preamp output, resistor-loaded from VDDA: a supply edge moves it with tau_o = R_L (C_L + C_az) =
0.53 us and drives C_az dV/tau_o into V_r0's node. With R_X = 436 kOhm (one copy of I_br into six
resistor units) an edge 0.45 us before the end of auto-zero left +4.0 mV (1 LSB) on the sampled V_r0;
the sizing now feeds V_r0 from six copies into one unit (72.7 kOhm, bound LSB tau_o/(2 C_az 50 mV) =
106 kOhm; sizing/35_bias.tcl): +0.94 mV there (0.8 mV in the converter), for 3 uA more current.
**Ripple and the mirror fault**: the brief's planted fault (the ramp mirror's bias from VDD instead
of the reference; `faults {mirror_vdd I_ramp VDD}` puts a current I_ramp V(VDDA)/VDD in place of the
bias cell's sink, 2.8 % per 50 mV) is caught through the step: a +50 mV VDDA step as the ramp starts
makes the whole ramp 2.8 % faster, 3 LSB at 0.70 V (code 108 -> 105; at code 70 the crossing moved
1.8 LSB and the clock read it as 1). A 1 MHz square averages out over a conversion of several of its
periods (the unbalanced half period leaves about 0.1 LSB), so the ripple row alone cannot see it.
