# tech/ — SKY130 process constants for hand analysis

`sky130a_process.tsv` is the table the sizing room reads through `tcl/tech.tcl`
(`::itslope::tech::get device param ?-corner C? ?-temp T? ?-L L?`). It is committed,
and `make tech` (`make -C tech`) regenerates it from the decks in `extract.tcl`.
Decks, logs and sweep data are written to `build/tech/`.

- Generated 2026-12-16 with ngspice-45 (KLU) on sky130A at `$PDK_ROOT=/opt/pdk`,
  combined library `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, `.lib`
  sections, `libs.tech/ngspice/spinit` copied as `.spiceinit` beside the decks.
- Run time: 40 s on 8 cores, 110 s with `ITSLOPE_JOBS=2`. There are 43 decks, one
  ngspice process each (`OMP_NUM_THREADS=1` when running in parallel).
- Running it twice gives the same table, byte for byte (the Monte Carlo seed is fixed).

## Format

Tab-separated, with the header `device param corner temp L value unit note`. `temp` is in °C,
and `L` is the channel length in µm. A `-` means the value does not depend on that
column, and the reader matches it for any request. Values are in SI base units,
except that lengths are in µm: V, A/V², S/A, F/µm², F/µm, Ohm/µm, Ohm, V·µm,
fraction·µm, 1/K, 1/K². The reader interpolates linearly in 1/L between
the tabled lengths, and clamps outside them. Mismatch rows are stored under corner `tt_mm`,
and a request for corner `tt` finds them.

## Benches

### 1. MOS op points: `nfet_01v8`, `pfet_01v8` (`fet_deck`)
- W = 4 µm, nf = 1, L ∈ {0.15, 0.5, 1, 2, 4} µm. Each L is a separate transistor in
  one deck. There is one deck per device × corner (tt ss ff sf fs) × temperature
  (−40, 27, 125 °C).
- |Vds| = 0.9 V. Source and bulk are at the rail (0 V for the nfet, 1.8 V for the pfet).
  AD = AS = 0.29·W and PD = PS = 2(W+0.29), as xschem/magic draw a single finger.
- The gate is iterated four times so that |Vgs| − vth = 0.2 V. Here vth is the BSIM op
  `@m[vth]`, taken at the actual Vds and Vbs, so it includes DIBL. The correction
  uses the op `vgs`, which differs from the applied value by about 0.1 mV.
- `vth` is |op vth|. `kp` = 2·ID/((W/L)·Vov²), where Vov is the op value (0.2000).
  `va` = ID/gds, so rds = va/ID. `gmid` = gm/ID and `vdsat` = |op vdsat|, both at Vov = 0.2 V.
- `gmid_wi` is gm/ID with the gate iterated to |Vgs| = vth − 0.1 V (weak inversion).
- `cgg_area` = op `cgg`/(W·L), in F/µm². This figure includes the overlap capacitances.
- `cdb_w` = op `capbd`/W, in F/µm. It is the drain-bulk junction capacitance only, at
  |Vdb| = 0.9 V with the AD/PD above. It does not include the intrinsic `cdb`.
- pfet values are magnitudes. Sections are used as named: `sf` is a slow nfet and a fast pfet.

### 2. Pelgrom: `avt`, `abeta` (`mc_deck`)
- Section `tt_mm`, 27 °C, `.option seed=20261` (reproducible).
- 200 pairs of W = 2, L = 1 µm nfets and 200 such pairs of pfets in one deck. Each instance
  draws its own AGAUSS value.
- The gates are set to the mean vth + 0.15 V, then to mean vth + 0.35 V, at |Vds| = 0.9 V.
- `avt` = σ(vth₁ − vth₂)·√(WL), using the op vth.
- `abeta` = σ(Δβ/β)·√(WL). Here β is the slope of √(2·ID) against Vgs between those two
  gate voltages, so a vth offset is not counted as a β error.
- The kit's mismatch model perturbs only vth (delvto). `abeta` is therefore only the
  residue of the vth shift through a non-square-law device: 0.06 %·µm for the nfet and
  0.65 %·µm for the pfet. Treat it as "not modelled", not as a silicon figure.
- Run time is about 12 s.

### 3. pnp: `pnp_05v5` = `sky130_fd_pr__pnp_05v5_W3p40L3p40` (`pnp_deck`)
- Diode-connected: base and collector go to ground through 0 V sources, and the emitter is fed 1 µA.
  A second device with `m=8` is fed the same 1 µA total, so the current-density ratio is 8.
- `.dc temp -40 125 1` in each section tt ll hh hl lh.
- `vbe` is VBE(m=1, 1 µA). `dvbe8` = VBE(m=1, 1 µA) − VBE(m=8, 1 µA total).
  `beta` = IC/IB at IE = 1 µA and VCB = 0.
- `dvbe_dt` (tt, temp `-`) is the least-squares slope of VBE(m=1) from −40 to 125 °C.
- The pnp follows the first (resistor) letter of the passive corners: hh = hl and
  ll = lh. VBE moves by about ±4 mV at 27 °C.
- ss and ff are not in the table: `make tech` prints a comparison against tt.
  - ss and ff move VBE by at most 0.44 mV and dvbe8 by at most 0.008 mV.
  - They do move beta: ss gives +25 % (17.9 at 27 °C) and ff −18 %.
  - Any bias that depends on the base current of this device must therefore also be checked at ss/ff.

### 4. `res_xhigh_po_0p35`, `_0p69`, `_1p41` (`rc_deck`)
- Lengths 10 and 100 µm, with 0.1 V across each. r1 and the substrate are at 0 V, at 27 °C.
  The sections are tt ll hh hl lh.
- `r_per_um` is the slope of R(L). `r_end` = R(L) − r_per_um·L.
- For the 0p35 resistor, `r_end` is negative (−213 Ω at tt). The model's Leff = L − 0.0592 µm
  takes away more than the two heads (about 110 Ω each) add. Use R = r_per_um·L + r_end.
- `tc1`, `tc2` (body) and `tc1_head`, `tc2_head` (contact heads) are parsed by `tc_rows`
  from the subcircuit `sky130_fd_pr__res_xhigh_po` in
  `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice`:
  - The body is at line 195: `.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25`.
    It is evaluated with sw_…_rs = 2000 from `parameters_res_nom.spice`, giving tc1 = −2.47e-3/K and tc2 = 2.7e-6/K².
  - The heads are at line 197: tc1 = −4.3e-4 and tc2 = −1.3e-5.
  - The rows carry corner `-` and temp `-`, and tnom = 25 °C.
- **Caveat: ngspice-45 ignores these coefficients.** The body is a behavioural
  (expression) resistor. The same deck reads R(−40 °C)/R(27 °C) − 1 = −8e-6 and
  R(125 °C)/R(27 °C) − 1 = −5e-5, so the simulated resistor is flat in temperature.
  skywater-pdk issue 169 reports this upstream. Any temperature figure that depends on this resistor must apply
  `tc1`/`tc2` explicitly, with R(T) = R(25 °C)·(1 + tc1·ΔT + tc2·ΔT²).
- TOOLCHAIN.md quotes tc1 "about −1.5e-3/K". That is only the constant term of the expression.
  With the nominal 2 kΩ/sq the card gives −2.47e-3/K. The card also says it was fitted on
  1.4 kΩ/sq silicon, where the expression would give −2.17e-3/K.
- Only the ll/hh/hl/lh sections move the resistor: tt, ss and ff are identical.

### 5. `cap_mim_m3_1` (`rc_deck`)
- Squares with W = L = 10 and 30 µm, at 1 MHz AC and 27 °C. The sections are tt ll hh hl lh.
- C = c_area·A + c_perim·P is solved exactly on the two squares.
- The model is ca·(W+dw)(L+dw). c_perim absorbs the dw term, and the dw² term
  shifts c_area by less than 0.1 %.
- The capacitor follows the second (capacitor) letter of the section: hl = ll and lh = hh.

## Key values (tt, 27 °C)

| | L=0.5 | L=1 | L=2 |
|---|---|---|---|
| nfet vth (V) | 0.629 | 0.594 | 0.550 |
| nfet kp (µA/V²) | 286 | 286 | 240 |
| nfet va (V) | 11.7 | 15.2 | 18.4 |
| pfet vth (V) | 0.977 | 1.014 | 1.030 |
| pfet kp (µA/V²) | 85.6 | 88.7 | 85.2 |
| pfet va (V) | 11.4 | 33.3 | 56.3 |

Other values at tt and 27 °C, unless stated:

| Quantity | Value |
|---|---|
| avt, nfet / pfet | 5.26 / 7.90 mV·µm |
| pnp vbe at −40 / 27 / 125 °C | 0.8041 / 0.6796 / 0.4846 V |
| pnp dvbe8 at −40 / 27 / 125 °C | 42.26 / 54.42 / 72.28 mV |
| pnp dvbe_dt | −1.939 mV/K |
| pnp beta | 14.2 |
| res_xhigh_po_0p35 r_per_um | 7376 Ω/µm (ll 6270, hh 8482) |
| res_xhigh_po_0p69 r_per_um | 3155 Ω/µm |
| res_xhigh_po_1p41 r_per_um | 1477 Ω/µm |
| cap_mim_m3_1 c_area | 2.000 fF/µm² (ll 1.780, hh 2.230) |
| cap_mim_m3_1 c_perim | 0.152 fF/µm |

dvbe8 is proportional to absolute temperature within 0.2 %.

## Tests

`tests/tech.test` checks:
- sanity bounds on every parameter family;
- reader errors and 1/L interpolation;
- freshness, in `tech-4.1`: it re-runs the nfet L=1 tt 27 °C deck and the tt pnp deck with
  the same code and compares kp and dvbe8 with the table within 0.5 %. It takes about 5 s.
