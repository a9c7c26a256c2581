# Crossings record

The crossings that the specification's ranges allow, run once outside CI before the corners count as
closed. The configuration is `benches/crossings.toml` (kind models, its own corners); `make crossings`
runs it whole with `signoff run`, then bench psrr_code at each corner's trimmed code, the best code of
the trim bench at 27 C for that corner's process and resistor corner. Figures are from the schematic
unless a run says that a block was extracted. Tables below were copied from the run's
`build/signoff/crossings/spec/values.csv` and `build/crossings/psrr_trimmed.txt`.

## Corners

| corner | process | vdd (V) | temp (C) | res, cap | why |
|---|---|---|---|---|---|
| ss_hot_lv | ss | 1.7 | 125 | typical | slow devices hot at low supply |
| ss_hot_lv_reslow | ss | 1.7 | 125 | low | slow devices, low resistors, hot, low supply |
| ss_hot_lv_reshigh | ss | 1.7 | 125 | high | slow devices, high resistors, hot, low supply |
| ff_hot_lv_reslow | ff | 1.7 | 125 | low | cascode headroom: highest current at the lowest supply |
| ff_cold_lv | ff | 1.7 | -40 | typical | fast devices cold at low supply |
| ff_cold_hv_reshigh | ff | 1.95 | -40 | high | fast devices, high resistors, cold, high supply |
| sf_cold_lv_reshigh | sf | 1.7 | -40 | high | the loop-break case of design review T2 |
| tt_reshigh, tt_reslow | tt | 1.8 | 27 | high, low | resistors against transistors |
| ss_cold_rx | ss | 1.7 | -40 | high | ss_cold with res_xhigh_po's sheet resistance at 2714 ohm/sq |
| ff_hot_rx | ff | 1.95 | 125 | low | ff_hot with res_xhigh_po's sheet resistance at 1360 ohm/sq |

Benches: loopbreak (codes 0, 8, 15), ramp_fast (code 8), ramp_code (codes 0 and 15), psrr (codes 0,
8, 15), psrr_code (the trimmed code), trim, leak, fvf_step, and each block's shortest bench:
core_alone (pb_core), thr_ithr (pb_thr), guard_decide (pb_guard). pb_casbias and pb_mirrors have no
bench of their own; psrr is theirs.

## First run: the first cut

Commit 83f42c5, `signoff run benches/crossings.toml -j 2 --out build/crossings_pre`, then psrr_code at
each trimmed code as separate commands (the steps that `make crossings` now makes). All blocks schematic. The two
`_rx` corners of this run did not apply their sheet resistance: a plain number does not override the
kit's definition (doc/design-notes.md, pb_thr layout), so they repeat ss_cold and ff_hot. The
core_alone, thr_ithr and guard_decide benches did not exist yet.

Failures:

| case | figure | limit | bound here |
|---|---|---|---|
| loopbreak at ff_cold_lv, code 8 | no figure: "timestep too small" at the sweep's first point | 1 crossing, stable | yes |
| psrr DC, code 8, ss_hot_lv_reslow | 34.60 dB | 40 | yes |
| psrr DC, code 8, ff_hot_lv_reslow | 34.79 dB | 40 | yes |
| psrr DC, code 8, ss_hot_lv | 39.77 dB | 40 | yes |
| psrr DC, code 15, ss_hot_lv_reslow / ff_hot_lv_reslow / ss_hot_lv / ss_hot_lv_reshigh | 27.70 / 28.10 / 32.59 / 36.86 dB | 40 | no (printed) |
| psrr 1 MHz, code 15, ff_hot_lv_reslow / ss_hot_lv_reslow | 22.89 / 24.43 dB | 26 | no (printed) |

psrr at the trimmed code (bench psrr_code; trimmed codes from this run's trim bench):

| corner | trimmed code | DC (dB) | 1 MHz (dB) |
|---|---|---|---|
| ff_hot_lv_reslow | 1 | 36.93 | 27.15 |
| ss_hot_lv_reslow | 1 | 37.73 | 30.25 |
| ss_hot_lv | 7 | 39.20 | 30.44 |
| tt_reslow | 1 | 39.62 | 31.77 |
| ss_hot_lv_reshigh | 12 | 40.53 | 32.01 |
| the other six | 1, 8, 12 or 13 | 41.81 to 44.86 | 31.96 to 34.22 |

Everything else met: one stable crossing at every other corner and code (sf_cold_lv_reshigh among
them, with the start-up from rest), settling 2.2 to 7.0 us at codes 0, 8 and 15, outputs 7.26 to
14.79 uA at code 8, trimmed outputs 9.87 to 10.10 uA, leakage at most 0.0003%, overshoot 5.6 to 7.0%.

Mends: the loop-break decks now ramp a set trim pin with the supply (P5 in doc/design_review.rst);
the core and the output paths were revised for rejection (T1, U1 to U3; doc/design-notes.md).

## Second run: the revised core, pb_thr and pb_guard extracted

Commit 3807ad1, `make crossings` (which also ran `make layout`). pb_thr and pb_guard extracted from
their layouts (`parasitics = "c"`); pb_core, pb_casbias and pb_mirrors schematic. The sheet resistance
reached pb_thr at the `_rx` corners. Verdict: SIGNOFF PASS (every bound row met; one printed row
missed).

| row | limit | worst | where |
|---|---|---|---|
| loop-break crossings and stable, codes 0, 8, 15 | 1 and 1 | 1 and 1 at every corner | |
| settle after a 1 us ramp, code 8 | <= 20 us | 7.77 us | ss_cold_rx |
| settle after a 1 us ramp, codes 0 and 15 | <= 20 us | 8.28 us | ss_cold_rx, code 0 |
| outputs after power-up, code 8 | 5 to 20 uA | 7.16 to 14.69 uA | ff_cold_hv_reshigh, ss_hot_lv_reslow |
| psrr DC, code 8 | >= 40 dB | 49.85 dB | sf_cold_lv_reshigh |
| psrr 1 MHz, code 8 | >= 26 dB | 27.77 dB | sf_cold_lv_reshigh |
| psrr DC, code 0 (printed) | >= 40 dB | 48.07 dB | sf_cold_lv_reshigh |
| psrr DC, code 15 (printed) | >= 40 dB | 37.94 dB, missed | ss_hot_lv_reslow |
| psrr 1 MHz, code 15 (printed) | >= 26 dB | 30.57 dB | sf_cold_lv_reshigh |
| trimmed outputs, 27 C | 9.5 to 10.5 uA | 9.88 to 10.14 uA | |
| corrective leakage | <= 1% | 0.0003% | ss_hot_lv_reshigh |
| guard follower overshoot (extracted guard) | <= 20% | 10.2% | tt_reslow |
| ithr with the coefficient applied (extracted pb_thr) | 0.30 to 0.86 uA | 0.308 to 0.815 uA | ss_cold_rx, ff_hot_rx |
| core_alone supply slope, worst code | <= 0.2 %/V | 0.130 %/V | ss_hot_lv_reslow |
| core_alone smallest PMOS margin, codes 0, 8, 15 | >= 50 mV | 62.5 mV | ff_cold_lv |
| guard_decide icopy/ithr at the switch-over (extracted guard) | 0.5 to 1.0 | 0.767 to 0.779 | |

psrr at the trimmed code (bench psrr_code):

| corner | trimmed code | DC (dB) | 1 MHz (dB) |
|---|---|---|---|
| ff_hot_lv_reslow | 2 | 52.85 | 34.77 |
| ss_hot_lv_reslow | 1 | 54.02 | 33.38 |
| ss_hot_lv | 8 | 54.36 | 33.10 |
| tt_reslow | 1 | 56.44 | 32.68 |
| ss_hot_lv_reshigh | 13 | 52.61 | 34.77 |
| ff_cold_lv | 8 | 54.75 | 30.00 |
| the other five | 2 or 13 | 50.70 to 59.50 | 31.77 to 35.69 |

The printed miss, code 15 at ss_hot_lv_reslow (37.94 dB): at 18.3 uA the source main and its cascode
have no room together within the 0.8 V below the supply. Code 15 is never the trimmed code at a
low-resistor corner (the trim bench picks codes 1 and 2 there), so the row is printed, not bound, as
design review U3 states.

Operating points: ngspice's .op reached its point only through its transient fallback in psrr at
sf_cold_lv_reshigh, in fvf_step at three cold corners and in core_alone at three cold corners; psrr's
printed DC outputs there (7.20 uA) equal the loop-break's stable crossing at code 8.

## Third run: the follower sink lengthened

The tree of commit 5768b3e, where pb_core's follower sink Mfs went from l=4 to l=8 (block supply
current 19.7 uA at ff_hot, extracted). `make crossings`, same configuration and netlists as the second
run (pb_thr and pb_guard extracted, pb_core schematic). Verdict: SIGNOFF PASS. The worst figures
move little from the second run's; the largest change is the 1 us settling, 7.77 to 7.88 us:

| row | limit | worst | where |
|---|---|---|---|
| loop-break crossings and stable, codes 0, 8, 15 | 1 and 1 | 1 and 1 at every corner | |
| settle after a 1 us ramp, code 8 | <= 20 us | 7.88 us | ff_cold_hv_reshigh |
| settle after a 1 us ramp, codes 0 and 15 | <= 20 us | 8.28 us | ff_cold_hv_reshigh, code 0 |
| outputs after power-up, code 8 | 5 to 20 uA | 7.16 to 14.69 uA | ff_cold_hv_reshigh, ss_hot_lv_reslow |
| psrr DC, code 8 | >= 40 dB | 49.86 dB | sf_cold_lv_reshigh |
| psrr 1 MHz, code 8 | >= 26 dB | 27.75 dB | sf_cold_lv_reshigh |
| psrr DC, code 0 (printed) | >= 40 dB | 48.09 dB | sf_cold_lv_reshigh |
| psrr DC, code 15 (printed) | >= 40 dB | 37.95 dB, missed | ss_hot_lv_reslow |
| psrr 1 MHz, code 15 (printed) | >= 26 dB | 30.51 dB | sf_cold_lv_reshigh |
| trimmed outputs, 27 C | 9.5 to 10.5 uA | 9.88 to 10.13 uA | |
| corrective leakage | <= 1% | 0.0003% | ss_hot_lv_reshigh |
| guard follower overshoot (extracted guard) | <= 20% | 10.2% | tt_reslow |
| ithr with the coefficient applied (extracted pb_thr) | 0.30 to 0.86 uA | 0.308 to 0.815 uA | ss_cold_rx, ff_hot_rx |
| core_alone supply slope, worst code | <= 0.2 %/V | 0.138 %/V | ss_hot_lv_reslow |
| core_alone smallest PMOS margin, codes 0, 8, 15 | >= 50 mV | 62.3 mV | ff_cold_lv |
| guard_decide icopy/ithr at the switch-over (extracted guard) | 0.5 to 1.0 | 0.767 to 0.779 | |

psrr at the trimmed code: 50.45 to 59.33 dB at DC and 30.00 to 35.70 dB at 1 MHz over the eleven
corners (ff_cold_lv at code 8 the lowest at 1 MHz, sf_cold_lv_reshigh at code 13 the lowest at DC).

## Kept as rows

The cases that failed once are rows of `signoff/pucker_bias_crossings.toml`, which CI runs: the
loop-break at ff_cold_lv; psrr DC at code 8 and at the trimmed code at ss_hot_lv, ss_hot_lv_reslow,
ff_hot_lv_reslow and tt_reslow; code 15 at those four, printed.

## Not run here

pb_core extracted: the second run simulates pb_core's schematic. The extracted core is judged at the
locked corners in CI (signoff/pucker_bias.toml) and at the kept crossings (signoff/pucker_bias_crossings.toml).

## Wake-up timer at the res_xhigh_po corners

The wake-up timer is charged by a copy of ithr, which follows res_xhigh_po's sheet resistance. Bench
wake at the two `_rx` corners, once: `signoff sim benches/crossings.toml wake --corner
ss_cold_rx,ff_hot_rx -j 2` at commit 3ef81d3 (timer capacitor about 1.45 pF), blocks 1 to 3 extracted, the others
schematic.

| corner | timer, alive to en (us) | outputs' own settling after alive (us) | margin (us) | limit |
|---|---|---|---|---|
| ss_cold_rx | 12.75 | 5.21 | 6.53 | timer <= 12: missed |
| ff_hot_rx | 6.67 | 5.33 | 0.35 | timer <= 12, margin >= 0: met |

ithr spans about 2:1 between these corners, and the timer with it (6.7 to 12.7 us), against a window of
6.3 to 12 us. The miss is listed in signoff/pending; the timer's reference is not mended in this version.
