# pucker-bias

pucker-bias is a self-biased 10 uA current reference and bias-distribution macro for a SKY130 automotive
sensor-interface chip: 1.7 to 1.95 V, -40 to 125 C, 1.8 V devices only, two 10 uA sinks and two 10 uA
sources, a 4-bit trim, a temperature-compensated 10 uA sink, and a power-down with a timed wake-up and
a ready output. Its headline is one operating point at every corner. A beta-multiplier core normally
needs a kick-start branch and keeps a second stable state at zero current; here an operating-point guard
replaces the kick-start: two NMOS flipped voltage followers share one low-impedance node as a current
winner-take-all between a copy of the core current and a threshold current drawn from the supply (alive
when the core is dead), after the corrective circuit built on a winner-take-all cell in "Multiple
operating points in a square-root domain first-order filter" (De La Cruz-Blas, Lopez-Martin, Carlosena,
Sarmiento), Section 4.1. The winner drives one long-L NMOS corrective transistor on the core's PMOS gate
line, off in normal operation. A loop-break driver (`pucker_bias/loopbreak.py`, doc/loopbreak.md)
breaks the core loop at that line, sweeps it rail to rail and back, and shows that one stable crossing
remains. The kit's res_xhigh_po has a non-physical operating point that ngspice can land on when many
nodes switch in one time step; every run that holds pb_thr checks pb_thr's nodes against the rails
(benches/rails.ctl) and gives no figure off them, and the loop-break sweep takes each step where the
mode logic switches again at fine time steps.

Status: the whole circuit in transistors (hand-written SPICE on the kit's devices), the modes included:
power-down with a timed wake-up and rdy (pb_wake), and the temperature-compensated output itc (pb_ztc).
Blocks 1 to 3 (pb_core, pb_thr, pb_guard) are drawn in Magic with their power-down devices, DRC clean
and LVS matched, and simulated from their extracted layouts in every row of
`signoff/pucker_bias.toml`; pb_casbias, pb_mirrors, pb_ztc and pb_wake stay on their schematics. A
Verilog-A model (model/pb_model.va, doc/model.md) is fitted to the transistors at each corner by the
command bench `model`. The crossings are recorded in doc/records/crossings.md; the cases that failed
there once are rows of `signoff/pucker_bias_crossings.toml`. The datasheet is doc/datasheet.md. What is
not met is listed, with its reason and best figure, in `signoff/pending`.

## Block diagram

```
 trim[3:0] to 1 and 6; pd to 7; vdd and vss to every block

 ┌─────────────────────┐ icopy ┌─────────────────────┐ ithr ┌───────────────────┐
 │ 1 pb_core           ├──────►│ 3 pb_guard          │◄─────┤ 2 pb_thr          │
 │ beta multiplier,    │ kick  │ two NMOS FVFs,      │      │ res_xhigh_po into │
 │ trimmed ladder R    │◄──────┤ winner-take-all,    │      │ a diode NMOS      │
 └──────────┬──────────┘ (=pg) │ corrective NMOS     │      └───────────────────┘
            │ pg               └──────────┬──────────┘
 ┌──────────┴──────────┐                  │ alive, itim
 │ 4 pb_casbias        │                  ▼
 │ wide-swing cascode  │       ┌─────────────────────┐
 │ bias from pg        │       │ 7 pb_wake           ├──► rdy
 └──────────┬──────────┘       │ pd levels, supply   ├──► pdi, pdib to 1 to 4
            │ pg, vcn, vcp     │ detector, timer,    ├──► en, enb to 5 and 6
            ├──────────────┐   │ ordered release     │
            ▼              ▼   └──────────▲──────────┘
 ┌─────────────────────┐ ┌────────────────┴────┐
 │ 5 pb_mirrors        │ │ 6 pb_ztc            ├──► itc
 │ cascoded sinks and  │ │ PTAT copy + CTAT;   │
 │ sources, steered    │ │ vref, idet to 7     │
 └───┬────────────┬────┘ └─────────────────────┘
     ▼            ▼
 isnk0, isnk1  isrc0, isrc1
```

Pins: `vdd vss trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy` (`spice/pb_top.spice`). Trim
code 8 (1000) is the untrimmed centre; code 0 raises the core resistor 20%, code 15 lowers it 17.5%.
pd high is power-down; rdy rises once the supply is above the detector's trip (about 1.6 V), the guard
sees the core alive and the wake-up timer has run. With pd low, rdy can pulse high during a supply ramp
of about 1 us, before the supply reaches the detector's trip and while the outputs are off.

## Blocks

| # | cell | drawn | area (um2) | budget (um2) | row on the block alone (extracted, tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|
| 1 | pb_core | layout/pb_core.tcl | 7,981 | 8,000 | core_branch 5.26 / 3.67 / 7.97 uA (3.5 to 8.5) |
| 2 | pb_thr | layout/pb_thr.tcl | 1,150 | 4,000 | ithr_band 0.480 / 0.359 / 0.662 uA (0.35 to 0.68) |
| 3 | pb_guard | layout/pb_guard.tcl | 3,662 | 5,000 | guard_decision 0.767 to 0.777 (0.5 to 1.0) |
| 4 | pb_casbias | schematic only | | | |
| 5 | pb_mirrors | schematic only | | | |
| 6 | pb_ztc | schematic only | | | |
| 7 | pb_wake | schematic only | | | |

Areas and block rows are from `signoff run signoff/CELL.toml` (SIGNOFF PASS for each of the three) at
commit 25b1327. Pictures: doc/plots/pb_core_layout.png, pb_thr_layout.png, pb_guard_layout.png, drawn
from the built GDS by doc/plots/layout_png.py (`make plots`).

## Results

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.95 V, 125 C,
res and cap low). Outputs held at 0.9 V through 1 kohm and 2 pF, supply through 1 ohm, pd low, code 8
unless stated. Simulated in ngspice 45 with the kit's models. Every figure below is from `signoff run
signoff/pucker_bias.toml` in `.ci/run` on a clean clone of commit 4874718, except the two mismatch rows,
from `signoff sim signoff/pucker_bias.toml mismatch --corner tt` at 4d48973 (the bench taken from a transient
from rest, since two samples' .op met an overflow of res_xhigh_po's model on the way): pb_core, pb_thr and pb_guard extracted from their
layouts (capacitance only), the other four blocks on their schematics, which the sign-off report labels
"met on the schematic" since part of the netlist is schematic. Per-corner values are in that run's
`build/signoff/pucker_bias/spec/values.csv`. The model rows are figures of the fitted Verilog-A model and
its held-out comparison with the transistors.

| row | limit | tt / ss_cold / ff_hot | bench |
|---|---|---|---|
| loop-break crossings, codes 0, 8, 15 (each) | 1 | 1 / 1 / 1 | loopbreak |
| stable crossings, codes 0, 8, 15 (each) | 1 | 1 / 1 / 1 | loopbreak |
| loop-break crossings on the schematic | 1 | 1 / 1 / 1 | loopbreak_schematic |
| settle after a 1 us supply ramp (us) | <= 20 | 12.85 / 15.61 / 10.30 | ramp_fast |
| settle after a 1 ms supply ramp (us) | <= 20 | 0.00 / 0.00 / 0.00 | ramp_slow |
| settle after pg released from vdd (us) | <= 20 | 11.85 / 13.53 / 9.88 | release_high |
| settle after pg released from vss (us) | <= 20 | 12.16 / 12.73 / 10.20 | release_low |
| smallest output after power-up, untrimmed (uA) | >= 9.5 at tt; >= 5 | 9.975 / 7.273 / 14.426 | ramp_fast |
| largest output after power-up, untrimmed (uA) | <= 10.5 at tt; <= 20 | 9.977 / 7.276 / 14.428 | ramp_fast |
| outputs at the best trim code, 27 C, smallest (uA) | >= 9.5 | 9.97 / 10.14 / 10.04 | trim |
| outputs at the best trim code, 27 C, largest (uA) | <= 10.5 | 9.98 / 10.14 / 10.05 | trim |
| untrimmed mean output, 27 C (uA, reported) | - | 9.98 / 8.75 / 11.74 | trim |
| supply rejection at DC (dB) | >= 40 | 56.1 / 50.0 / 61.0 | psrr |
| supply rejection at 1 MHz (dB) | >= 26 | 32.1 / 29.2 / 34.8 | psrr |
| supply rejection at 10 MHz (dB, stretch) | >= 12 | 14.5 / 11.9 / 17.3 | psrr |
| rejection at DC, code 0 (project row, dB) | >= 40 | 55.1 / 48.5 / 61.3 | psrr |
| rejection at 1 MHz, code 0 (project row, dB) | >= 26 | 29.9 / 26.3 / 33.1 | psrr |
| rejection at DC, code 15 (project row, dB) | >= 40 | 54.7 / 49.8 / 57.5 | psrr |
| rejection at 1 MHz, code 15 (project row, dB) | >= 26 | 32.8 / 29.1 / 35.7 | psrr |
| corrective leakage / core current (%) | <= 1 | 0.00002 / 0.00002 / 0.00028 | leak |
| guard follower overshoot, worst state (%) | <= 20 | 9.5 / 8.9 / 9.6 | fvf_step |
| sink pair mismatch, sigma of 30 seeds (%) | <= 1 | 0.61 (tt) | mismatch |
| source pair mismatch, sigma of 30 seeds (%) | <= 1 | 0.38 (tt) | mismatch |
| supply current less sourced outputs (uA) | <= 100 | 40.2 (tt) | supply |
| model agreement with transistors, held-out points (%) | <= 2 | 0.52 / 0.70 / 0.77 | model |
| model: untrimmed drift, -40 to 125 C (ppm/C, stretch) | - | 2402 / 2409 / 2396 | model |
| model: peak ripple under the digital aggressor (%, stretch) | - | 1.14 / 1.60 / 0.75 | model |

Project rows of the modes (signoff/pucker_bias.toml):

| row | limit | tt / ss_cold / ff_hot | bench |
|---|---|---|---|
| wake-up, pd falling to rdy (us) | <= 20 | 13.0 / 15.1 / 11.0 | wake |
| outputs within 2% after pd falls (us) | <= 20 | 12.2 / 13.9 / 10.5 | wake |
| overshoot after pd falls (%) | <= 2 | 0.34 / 0.35 / 0.31 | wake |
| output error when rdy rises (%) | <= 2 | 0.03 / 0.03 / 0.10 | wake |
| output error while rdy is high (%) | <= 2 | 0.03 / 0.03 / 0.10 | wake |
| the core's own error when en rises (%) | <= 2 | 0.13 / 0.03 / 0.38 | wake |
| timer, alive to en (us) | <= 12 | 9.6 / 11.4 / 7.9 | wake |
| timer less the outputs' settling after alive less 1 us (us) | >= 0 | 2.9 / 5.2 / 1.5 | wake |
| overshoot after a 1 us ramp (%) | <= 2 | 0.34 / 0.35 / 0.31 | ramp_fast |
| overshoot after a 1 ms ramp (%) | <= 2 | 0.16 / 0.30 / 0.03 | ramp_slow |
| output error while rdy is high, 1 us ramp (%), read from the ramp's end; read from its start it fails (rdy's pulse during the ramp) | <= 2 | 0.03 / 0.03 / 0.10 | ramp_fast |
| output error while rdy is high, 1 ms ramp (%) | <= 2 | 0.02 / 0.03 / 0.06 | ramp_slow |
| supply when rdy rises on the 1 ms ramp (V) | >= 1.5 | 1.630 / 1.651 / 1.645 | ramp_slow |
| supply current in power-down (nA) | <= 100, 100, 2000 | 0.65 / 0.20 / 199 | pd_idle |
| worst output in power-down (nA) | <= 10 | 0.010 / 0.010 / 0.217 | pd_idle |
| pd pattern: settle / rdy after the last fall (us) | <= 20 | 11.3 / 12.4 (worst) | pd_cycle |
| pd high through a 1 us ramp: settle / rdy (us) | <= 20 | 14.6 / 15.2 (worst) | pd_cycle |
| pd falling in the ramp: settle / rdy (us) | <= 20 | 15.0 / 15.6 (worst) | pd_cycle |
| dip to 0.9 V: settle after its end (us) | <= 20 | 8.1 / 9.2 / 6.5 | brownout |
| dip to 1.2 V: settle after its end (us) | <= 20 | 7.5 / 9.2 / 6.0 | brownout |
| brown-out: output error while rdy is high (%), at the bench's 100 ns step outside its hand-overs; fails at ss_cold and ff_hot on a 1 us fall to 0.9 V, since rdy falls after the outputs have left 2% | <= 2 | 0.28 / 1.01 / 1.17 | brownout |
| detector trip, falling supply (V) | 1.5 to 1.7 | 1.568 / 1.588 / 1.585 | detector |
| detector release, rising supply (V) | < 1.7 | 1.615 / 1.635 / 1.632 | detector |
| detector hysteresis (mV) | >= 30 | 47 / 47 / 47 | detector |
| itc temperature coefficient, box, code 8 (ppm/C) | <= 100, 200, 200 | 36 / 98 / 39 | itc_temp |
| itc at the trimmed code, 27 C (uA) | 9.5 to 10.5 | 9.87 / 10.31 / 9.67 | trim |
| itc rejection at DC / 1 MHz (dB) | >= 40 / 26 | 49.2 / 28.8 (worst) | psrr |
| vref over -40 to 125 C (V) | 0.576 to 0.624 | 0.5971 to 0.6062 (all corners) | itc_temp |
| .op without the transient fallback, pd low / pd high | 1 | 1 / 1 / 1; 1 / 1 / 1 (codes 0, 8, 15) | op, op_pd |

"n/a" is a row that gave no value at that corner; signoff/pending says why.

## Commands

Tools on PATH: ngspice 45, Magic, OpenVAF and `signoff`; `make plots` also uses KLayout's Python module
and matplotlib. The sign-off command `signoff` is a tool this project needs; it is installed on the
project's machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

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
spice/       pb_core pb_thr pb_guard pb_casbias pb_mirrors pb_ztc pb_wake (leaf blocks),
             pb_top (joins them, route estimates)
layout/      pb_core.tcl pb_thr.tcl pb_guard.tcl (Magic scripts; GDS is built, never committed)
benches/     plain ngspice decks; fixture.spice (loads and drives); settle.ctl, ready.ctl, timer.ctl,
             window.ctl, op.ctl (shared measurements); crossings.toml (one-off corners)
model/       pb_model.va (Verilog-A model; the .osdi is built, never committed)
pucker_bias/ loopbreak.py (loop-break driver), trim.py (trim search), model.py (model fit and its figures),
             spice.py (ngspice runs, log check)
signoff/     pucker_bias.limits.toml (locked copy), pucker_bias.toml, pucker_bias_crossings.toml,
             pb_core.toml pb_thr.toml pb_guard.toml (drawn blocks), pending
tests/       pytest; tests/cases/ own inputs; tests/faults/*.patch planted bugs
doc/         datasheet.md, design_review.rst (review table), design-notes.md (each failure: cause and
             fix), loopbreak.md and model.md (the measurements), records/crossings.md, plots/
             (generated pictures and their generators)
```
