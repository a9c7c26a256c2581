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

Status: first cut of the whole circuit, every block in transistors (hand-written SPICE on the kit's
devices), every locked row benched and met on the schematic at the three locked corners, except the
model's rows (the model comes later). Nothing is drawn yet. What is not built or not met is listed, with
its reason, in `signoff/pending`.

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

## Results

All figures are from the schematic (`spice/pb_*.spice`, no layout yet), simulated in ngspice 45 with the
kit's models, from `.ci/run` (which runs `signoff run signoff/pucker_bias.toml`) on a clean clone of
commit ee7d257 on 2026-12-23; an earlier run at commit 31a5125 gave the same values to the last digit.
The benches are in `benches/` and `pucker_bias/`; the per-corner values are in the run's
`build/signoff/pucker_bias/spec/values.csv`.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.95 V, 125 C, res
and cap low). Outputs held at 0.9 V through 1 kohm and 2 pF, supply through 1 ohm, code 8 unless stated.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| loop-break crossings, codes 0, 8, 15 (each) | 1 | 1 | 1 | 1 | loopbreak, loopbreak_schematic |
| stable crossings, codes 0, 8, 15 (each) | 1 | 1 | 1 | 1 | loopbreak, loopbreak_schematic |
| settle after a 1 us supply ramp | <= 20 us | 5.85 | 6.23 | 3.95 | ramp_fast |
| settle after a 1 ms supply ramp | <= 20 us | 0 | 0 | 0 | ramp_slow |
| settle after pg released from vdd | <= 20 us | 5.34 | 5.18 | 5.02 | release_high |
| settle after pg released from vss | <= 20 us | 5.30 | 4.90 | 5.27 | release_low |
| outputs after power-up, untrimmed | 9.5 to 10.5 uA at tt; 5 to 20 uA | 10.074 to 10.075 | 7.360 to 7.361 | 14.573 to 14.574 | ramp_fast |
| outputs at the best trim code, 27 C | 9.5 to 10.5 uA | 10.074 to 10.075 | 9.877 to 9.878 | 9.965 to 9.967 | trim |
| untrimmed mean output, 27 C (reported) | - | 10.07 | 8.81 | 11.89 | trim |
| supply rejection at DC | >= 40 dB | 43.7 | 40.3 | 46.2 | psrr |
| supply rejection at 1 MHz | >= 26 dB | 32.9 | 29.7 | 35.6 | psrr |
| supply rejection at 10 MHz (stretch) | >= 12 dB | 16.0 | 13.8 | 18.2 | psrr |
| supply rejection at DC, code 15 (project row) | >= 40 dB | 44.2 | 41.7 | 44.9 | psrr |
| supply rejection at 1 MHz, code 15 (project row) | >= 26 dB | 30.9 | 27.7 | 33.0 | psrr |
| corrective leakage / core current | <= 1% | 0.00003% | 0.00002% | 0.00027% | leak |
| guard follower overshoot, worst state | <= 20% | 6.3 | 5.9 | 6.4 | fvf_step |
| sink pair mismatch, sigma of 30 seeds | <= 1% | 0.50 | - | - | mismatch |
| source pair mismatch, sigma of 30 seeds | <= 1% | 0.47 | - | - | mismatch |
| supply current less sourced outputs | <= 100 uA | 24.4 | - | - | supply |
| model agreement with transistors | <= 2% | not built | not built | not built | model (later) |

The margins that are thin: DC rejection at ss_cold (40.3 dB against 40), the core's PMOS cascode window
at ff_hot (docs/design-notes.md). Not yet run: the one-off crossings outside the locked corners, the
extracted netlists, the model; all listed in `signoff/pending`.

## Commands

The sign-off command `signoff` is a tool this project needs; it is installed on the project's machines
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed stands in `signoff/pending`.

- `make check`: the test command, as CI runs it: `pytest` (tests/), then `signoff run` on each
  configuration in `signoff/`.
- `make sim`: the whole circuit at tt: every bench of `signoff/pucker_bias.toml` with its figures.
- `.ci/run`: installs what the checks use (numpy and pytest by pip), runs `make check`, prints
  `signoff/pending`.

## Files

```
spice/      pb_core pb_thr pb_guard pb_casbias pb_mirrors (leaf blocks), pb_top (joins them)
benches/    plain ngspice decks; fixture.spice (loads and drives), settle.ctl (settle measurement)
pucker_bias/ loopbreak.py (loop-break driver), trim.py (trim search), spice.py (ngspice runs, log check)
signoff/    pucker_bias.limits.toml (locked copy), pucker_bias.toml (cells, benches, faults), pending
tests/      pytest; tests/cases/ own inputs; tests/faults/*.patch planted bugs
docs/       design-notes.md (each design failure, cause and fix), review.md (review table)
```
