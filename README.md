# pucker-bias

pucker-bias is a self-biased 10 uA current reference and bias-distribution macro for a SKY130 automotive
sensor-interface chip: 1.7 to 1.95 V, -40 to 125 C, 1.8 V devices only, two 10 uA sinks and two 10 uA
sources, a 4-bit trim. Its headline is one operating point at every corner. A beta-multiplier core
normally needs a kick-start branch and keeps a second stable state at zero current; here an
operating-point guard replaces the kick-start: two NMOS flipped voltage followers share one
low-impedance node as a current winner-take-all between a copy of the core current and a threshold
current drawn from the supply (alive when the core is dead), after the corrective circuit built on a
winner-take-all cell in "Multiple operating points in a square-root domain first-order filter" (De La
Cruz-Blas, Lopez-Martin, Carlosena, Sarmiento), Section 4.1. The winner drives one long-L NMOS corrective
transistor on the core's PMOS gate line, off in normal operation. A loop-break driver
(`pucker_bias/loopbreak.py`) breaks the core loop at that line, sweeps it rail to rail and back, and
shows that one stable crossing remains.

Status: the whole circuit in transistors (hand-written SPICE on the kit's devices); blocks 1 to 3
(pb_core, pb_thr, pb_guard) drawn in Magic, DRC clean and LVS matched, and simulated from their
extracted layouts in every row of `signoff/pucker_bias.toml`; pb_casbias and pb_mirrors stay on their
schematics. A Verilog-A model (model/pb_model.va, compiled with OpenVAF) is fitted to the transistors
at each corner by the command bench `model` and held to points that the fit did not use. Every locked
row is met at the three locked corners. The crossings are run and recorded (doc/records/crossings.md);
the cases that failed there once are rows of `signoff/pucker_bias_crossings.toml`. The datasheet is
doc/datasheet.md. What is not met is listed, with its reason, in `signoff/pending`.

## Block diagram

```
  vdd ───────┬──────────────────────────────┬───────────────────┬──────────────┐
             │                              │                   │              │
 trim[3:0]─►┌┴──────────────────┐   kick   ┌┴────────────────┐ ithr ┌─────────┴──────┐
            │ 1 pb_core         │◄─────────┤ 3 pb_guard      │◄─────┤ 2 pb_thr       │
            │ beta multiplier,  │  (= pg)  │ PMOS copies ->  │      │ res_xhigh_po   │
            │ M2 weak inversion,│  icopy   │ two NMOS FVFs,  │      │ into a diode   │
            │ LV cascodes,      ├─────────►│ shared node A,  │      │ NMOS + mirror  │
            │ res_high_po ladder│          │ rail-to-rail    │      └────────────────┘
            └─────────┬─────────┘          │ stage, NMOS     │
                    pg│ (loop-break node)  │ corrective      │
            ┌─────────┴─────────┐ vcn,vcp  └─────────────────┘
            │ 4 pb_casbias      ├────────►┌──────────────────────────────┐
            │ wide-swing bias   │   pg ──►│ 5 pb_mirrors                 │──► isnk0, isnk1
            └───────────────────┘         │ own strong-inversion NMOS    │──► isrc0, isrc1
                                          │ diode; LV-cascoded outputs   │
                                          └──────────────────────────────┘
```

Pins: `vdd vss trim0 trim1 trim2 trim3 isnk0 isnk1 isrc0 isrc1` (`spice/pb_top.spice`). Trim code 8
(1000) is the untrimmed centre; code 0 raises the core resistor 20%, code 15 lowers it 17.5%.

## Blocks

| # | cell | drawn | area (um2) | budget (um2) | row on the block alone (extracted, tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|
| 1 | pb_core | layout/pb_core.tcl | 7,680 | 8,000 | core_branch 5.26 / 3.67 / 7.97 uA (3.5 to 8.5) |
| 2 | pb_thr | layout/pb_thr.tcl | 1,099 | 4,000 | ithr_band 0.481 / 0.360 / 0.664 uA (0.35 to 0.68) |
| 3 | pb_guard | layout/pb_guard.tcl | 2,997 | 5,000 | guard_decision 0.767 to 0.777 (0.5 to 1.0) |
| 4 | pb_casbias | schematic only | | | |
| 5 | pb_mirrors | schematic only | | | |

Areas and block rows are from `signoff run signoff/CELL.toml` (SIGNOFF PASS for each of the three):
pb_thr and pb_guard at commit 8bb1b0c, pb_core at commit 5768b3e, where its follower
sink was lengthened to keep the block inside its 20 uA budget (19.7 uA at ff_hot, extracted). Pictures: doc/plots/pb_core_layout.png, pb_thr_layout.png, pb_guard_layout.png, drawn
from the built GDS by doc/plots/layout_png.py (`make plots`).

## Results

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.95 V, 125 C,
res and cap low). Outputs held at 0.9 V through 1 kohm and 2 pF, supply through 1 ohm, code 8 unless
stated. Simulated in ngspice 45 with the kit's models.

The "extracted" columns are from `signoff run signoff/pucker_bias.toml` at commit 5768b3e (run E of
doc/datasheet.md): pb_core, pb_thr and pb_guard extracted from
their layouts (capacitance only), pb_casbias and pb_mirrors on their schematics, which the sign-off
report labels "met on the schematic" since part of the netlist is schematic. The "schematic" columns
are `signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot --schematic` (every block
on its schematic) on the same commit's tree. Per-corner values of the extracted run are in its
`build/signoff/pucker_bias/spec/values.csv`. The model rows are figures of the fitted Verilog-A model
and its held-out comparison with the extracted transistors. `.ci/run` on a clean clone of commit
5768b3e beside a copy of shared/, with an empty HOME, exited 0 in 8.5 minutes (90 pytest cases passed;
pb_core, pb_thr, pb_guard and pucker_bias_crossings SIGNOFF PASS; pucker_bias SIGNOFF OPEN with only
the listed miss kick_on_icopy open) and printed the same extracted values to the last digit; so did
the same run on commit c46e933 (7.6 minutes), which tidies the model bench's code.

| row | limit | schematic tt / ss_cold / ff_hot | extracted tt / ss_cold / ff_hot | bench |
|---|---|---|---|---|
| loop-break crossings, codes 0, 8, 15 (each) | 1 | 1 / 1 / 1 | 1 / 1 / 1 | loopbreak (extracted), loopbreak_schematic |
| stable crossings, codes 0, 8, 15 (each) | 1 | 1 / 1 / 1 | 1 / 1 / 1 | as above |
| settle after a 1 us supply ramp (us) | <= 20 | 6.95 / 7.33 / 5.66 | 7.07 / 7.47 / 5.80 | ramp_fast |
| settle after a 1 ms supply ramp (us) | <= 20 | 0 / 0 / 0 | 0 / 0 / 0 | ramp_slow |
| settle after pg released from vdd (us) | <= 20 | 5.92 / 5.65 / 5.66 | 5.99 / 5.78 / 5.86 | release_high |
| settle after pg released from vss (us) | <= 20 | 5.60 / 5.04 / 5.85 | 5.66 / 5.08 / 5.78 | release_low |
| outputs after power-up, untrimmed (uA) | 9.5 to 10.5 at tt; 5 to 20 | 9.972 to 9.974 / 7.27 / 14.43 | 9.975 to 9.977 / 7.27 to 7.28 / 14.43 | ramp_fast |
| outputs at the best trim code, 27 C (uA) | 9.5 to 10.5 | 9.97 / 10.13 / 10.04 | 9.98 / 10.14 / 10.04 | trim |
| untrimmed mean output, 27 C (uA, reported) | - | 9.97 / 8.75 / 11.74 | 9.98 / 8.75 / 11.74 | trim |
| supply rejection at DC (dB) | >= 40 | 56.7 / 50.7 / 61.5 | 56.7 / 50.8 / 61.5 | psrr |
| supply rejection at 1 MHz (dB) | >= 26 | 31.0 / 28.3 / 33.6 | 31.1 / 28.3 / 33.8 | psrr |
| supply rejection at 10 MHz (dB, stretch) | >= 12 | 14.7 / 12.1 / 17.5 | 14.8 / 12.2 / 17.6 | psrr |
| rejection at DC, code 0 (project row, dB) | >= 40 | 55.6 / 49.1 / 58.7 | 55.6 / 49.1 / 58.7 | psrr |
| rejection at 1 MHz, code 0 (project row, dB) | >= 26 | 31.4 / 27.8 / 34.7 | 30.3 / 26.6 / 33.6 | psrr |
| rejection at DC, code 15 (project row, dB) | >= 40 | 55.3 / 50.5 / 58.3 | 55.3 / 50.6 / 58.3 | psrr |
| rejection at 1 MHz, code 15 (project row, dB) | >= 26 | 34.3 / 30.7 / 37.4 | 33.3 / 29.6 / 36.3 | psrr |
| corrective leakage / core current (%) | <= 1 | 0.00003 / 0.00003 / 0.00028 | 0.00002 / 0.00002 / 0.00028 | leak |
| guard follower overshoot, worst state (%) | <= 20 | 6.3 / 5.9 / 6.3 | 9.5 / 8.9 / 9.6 | fvf_step |
| sink pair mismatch, sigma of 30 seeds (%) | <= 1 | 0.61 (tt) | 0.73 (tt) | mismatch |
| source pair mismatch, sigma of 30 seeds (%) | <= 1 | 0.42 (tt) | 0.59 (tt) | mismatch |
| supply current less sourced outputs (uA) | <= 100 | 27.7 (tt) | 27.7 (tt) | supply |
| model agreement with transistors, held-out points (%) | <= 2 | - | 0.43 / 0.51 / 0.46 | model |
| model: untrimmed drift, -40 to 125 C (ppm/C, stretch) | - | - | 2402 / 2409 / 2396 | model |
| model: peak ripple under the digital aggressor (%, stretch) | - | - | 1.02 / 1.44 / 0.67 | model |

At the crossings (doc/records/crossings.md, schematic core with pb_thr and pb_guard extracted) every
bound row is met: DC rejection 49.9 dB or more and 1 MHz 27.8 dB or more at code 8 and at each corner's
trimmed code, one stable crossing at codes 0, 8 and 15. One printed row misses there: code 15 at ss,
res low, 125 C, 1.7 V gives 37.9 dB at DC, a code that the trim never picks at a low-resistor corner.
The thin margins: 1 MHz rejection at code 0, ss_cold, extracted (26.6 dB against 26), and the 10 MHz
stretch row at ss_cold (12.2 dB against 12). The source outputs' compliance is 0 to vdd - 0.69 V at
1.7 V and 125 C (vdd - 0.48 V at tt), from the sized devices (doc/design-notes.md).

## Commands

Tools on PATH: ngspice 45, Magic, OpenVAF and `signoff`; `make plots` also uses KLayout's Python module
and matplotlib. The sign-off command `signoff` is a tool this project needs; it is installed on the project's machines
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed stands in `signoff/pending`.

- `make check`: the test command, as CI runs it: `pytest` (tests/), then `signoff run` on each
  configuration in `signoff/`.
- `make sim`: the whole circuit at tt: every bench of `signoff/pucker_bias.toml` with its figures.
- `make layout`: runs each Magic script in layout/, writing build/layout/CELL.gds.
- `make crossings`: the one-off crossings outside CI (benches/crossings.toml), recorded in
  doc/records/crossings.md.
- `make model`: compiles model/pb_model.va with OpenVAF into build/model/pb_model.osdi.
- `make plots`: the pictures in doc/plots/, generated: the layouts from the built GDS
  (doc/plots/layout_png.py, with `$PYTHON_EXE`, which has the klayout module) and the curves from the run
  folders of `signoff run signoff/pucker_bias.toml` (doc/plots/curves.py, matplotlib; `RUN="..."` names
  the run in each plot).
- `.ci/run`: installs what the checks use (numpy and pytest by pip), runs `make check` (pytest, the
  layouts, the model, then `signoff run` on each configuration in signoff/), prints `signoff/pending`.

## Files

```
spice/       pb_core pb_thr pb_guard pb_casbias pb_mirrors (leaf blocks), pb_top (joins them, route estimates)
layout/      pb_core.tcl pb_thr.tcl pb_guard.tcl (Magic scripts; GDS is built, never committed)
benches/     plain ngspice decks; fixture.spice (loads and drives), settle.ctl; crossings.toml (one-off corners)
model/       pb_model.va (Verilog-A model; the .osdi is built, never committed)
pucker_bias/ loopbreak.py (loop-break driver), trim.py (trim search), model.py (model fit and its figures),
             spice.py (ngspice runs, log check)
signoff/     pucker_bias.limits.toml (locked copy), pucker_bias.toml, pucker_bias_crossings.toml,
             pb_core.toml pb_thr.toml pb_guard.toml (drawn blocks), pending
tests/       pytest; tests/cases/ own inputs; tests/faults/*.patch planted bugs
doc/         datasheet.md, design_review.rst (review table), design-notes.md (each failure: cause and
             fix), records/crossings.md, plots/ (generated pictures and their generators)
```
