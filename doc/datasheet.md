# pucker-bias datasheet

pucker-bias is a self-biased 10 uA current reference and bias-distribution macro for SKY130 (1.8 V
devices only): two 10 uA sinks and two 10 uA sources from one beta-multiplier core with a 4-bit trim of
its resistor. An operating-point guard replaces the usual kick-start branch: two NMOS flipped voltage
followers compare a copy of the core current with a threshold current drawn from the supply and, only
while the core is dead, pull the PMOS gate line down ("Multiple operating points in a square-root domain
first-order filter", De La Cruz-Blas, Lopez-Martin, Carlosena, Sarmiento, Section 4.1). The loop-break
sweep of every run finds one operating point, and it is stable.

## Block diagram

```
  vdd ───────┬──────────────────────────────┬───────────────────┬──────────────┐
             │                              │                   │              │
 trim[3:0]─►┌┴──────────────────┐   kick   ┌┴────────────────┐ ithr ┌─────────┴──────┐
            │ 1 pb_core         │◄─────────┤ 3 pb_guard      │◄─────┤ 2 pb_thr       │
            │ beta multiplier,  │  (= pg)  │ two NMOS FVFs   │      │ threshold from │
            │ trimmed ladder R  ├─────────►│ winner-take-all,│      │ res_xhigh_po   │
            └─────────┬─────────┘  icopy   │ corrective NMOS │      └────────────────┘
                    pg│                    └─────────────────┘
            ┌─────────┴─────────┐ vcn,vcp ┌──────────────────────────────┐
            │ 4 pb_casbias      ├────────►│ 5 pb_mirrors                 │──► isnk0, isnk1
            └───────────────────┘   pg ──►│ cascoded sinks and sources   │──► isrc0, isrc1
                                          └──────────────────────────────┘
```

Blocks 1 to 3 are drawn (layout/*.tcl); 4 and 5 are schematics (spice/).

| block | area (um2) | picture |
|---|---|---|
| pb_core | 7,680 | [pb_core_layout.png](plots/pb_core_layout.png) |
| pb_thr | 1,099 | [pb_thr_layout.png](plots/pb_thr_layout.png) |
| pb_guard | 2,997 | [pb_guard_layout.png](plots/pb_guard_layout.png) |

## Pins

| pin | type | function |
|---|---|---|
| vdd | supply | 1.7 to 1.95 V |
| vss | ground | |
| trim0..trim3 | digital input, vdd-referred | trim code, trim3 the MSB; 1000 (code 8) is the untrimmed centre; drive rail to rail |
| isnk0, isnk1 | analog output | 10 uA sinks: current flows into the pin |
| isrc0, isrc1 | analog output | 10 uA sources: current flows out of the pin |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.95 | V |
| temperature | -40 | 27 | 125 | C |
| sink pin voltage, output within 1% of its 0.9 V value | 0.45 | | vdd | V |
| source pin voltage, output within 1% of its 0.9 V value | 0 | | vdd - 0.5 | V |
| trim input low | 0 | | 0 | V |
| trim input high | vdd | | vdd | V |

The pin ranges are the model's fit to the compliance windows of bench model in run E (below) at the
three corners, ff_hot the worst (0.440 V and vdd - 0.490 V), rounded outwards; the sized devices give
the same order (doc/design-notes.md, pb_mirrors).

## Electrical characteristics

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.95 V, 125 C,
res and cap low). Outputs at 0.9 V through 1 kohm and 2 pF, supply through 1 ohm, code 8 unless stated.
Min and max are over the three corners; typ is tt. Sources:

- **E**: `signoff run signoff/pucker_bias.toml` at commit 5768b3e, repeated to the last digit by
  `.ci/run` on a clean clone of that commit: pb_core, pb_thr and pb_guard extracted from their layouts
  with capacitance, pb_casbias and pb_mirrors on their schematics.
- **S**: the same rows with every block on its schematic, `signoff sim signoff/pucker_bias.toml BENCH
  --schematic` on the tree of commit 5768b3e (README.md).
- **M**: the Verilog-A model, model/pb_model.va, fitted at each corner by bench model in run E.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| output current, trimmed | best code at 27 C, each process | 9.98 | 9.98 | 10.14 | uA | E, bench trim |
| output current, untrimmed | code 8, each corner | 7.27 | 9.98 | 14.43 | uA | E, ramp_fast |
| untrimmed mean at 27 C | code 8, each process | 8.75 | 9.98 | 11.74 | uA | E, trim |
| trim range, low end | I(code 0) / I(code 8) | 0.816 | 0.818 | 0.818 | | E, model |
| trim range, high end | I(code 15) / I(code 8) | 1.240 | 1.240 | 1.244 | | E, model |
| trim step | between neighbouring codes | 2.3 | | 3.5 | % | E, model |
| supply rejection, DC | worst output, codes 0, 8, 15 | 49.1 | 55.3 | 61.5 | dB | E, psrr |
| supply rejection, 1 MHz | worst output, codes 0, 8, 15 | 26.6 | 30.3 | 36.3 | dB | E, psrr |
| supply rejection, 10 MHz | worst output, code 8 | 12.2 | 14.8 | 17.6 | dB | E, psrr |
| temperature drift, untrimmed | code 8, -40 to 125 C, box | 2396 | 2402 | 2409 | ppm/C | M |
| ripple under a digital aggressor | 100 mV p-p PRBS7, 50 Mb/s, 1 ns edges, 100 us | 0.67 | 1.02 | 1.44 | % | M |
| settling after a 1 us supply ramp | 2% band, all outputs | 5.80 | 7.07 | 7.47 | us | E, ramp_fast |
| settling after a 1 ms supply ramp | 2% band | 0 | 0 | 0 | us | E, ramp_slow |
| settling after pg released from a rail | 2% band | 5.08 | 5.99 | 5.99 | us | E, release_high, release_low |
| operating points | loop-break sweep, codes 0, 8, 15 | 1 | 1 | 1 | stable crossing | E and S, loopbreak |
| corrective-transistor leakage | share of core current | | 0.00002 | 0.00028 | % | E, leak |
| mismatch, sink pair and source pair | sigma, 30 fixed seeds, tt | | 0.73 / 0.59 (E); 0.61 / 0.42 (S) | | % | E and S, mismatch |
| supply current less sourced outputs | code 8 | 20.1 | 27.7 | 40.3 | uA | E, supply (tt); M, iq (corners) |
| model agreement | worst output, held-out points | 0.43 | 0.43 | 0.51 | % | E, model |

The typical column of the rejection rows is the worst code at tt. The untrimmed core is PTAT by design
(n*UT*ln(K)/R); a temperature-compensated output is not part of this version.

## Curves

Each plot is generated by doc/plots/curves.py (`make plots`) from the run folders of run E, and says so
in its footer. Circles are transistors (blocks 1 to 3 extracted), lines the fitted model.

| curve | plot |
|---|---|
| output current against supply (change from 1.8 V) | ![](plots/iout_vs_supply.png) |
| output current against temperature, codes 0, 8, 15 | ![](plots/iout_vs_temp.png) |
| output current against trim code | ![](plots/iout_vs_code.png) |
| supply rejection against frequency, worst output | ![](plots/rejection_vs_freq.png) |
| start-up from a 1 us supply ramp | ![](plots/startup.png) |
| loop-break curve I(V) at pg, three corners | ![](plots/loopbreak_iv.png) |

## Model

model/pb_model.va, compiled with OpenVAF (`make model`, build/model/pb_model.osdi; in ngspice
`pre_osdi build/model/pb_model.osdi`, then an N instance on a `.model NAME pb_model`). Pins as the
macro's. Defaults are the fit at tt; bench model prints each corner's fitted set in its log.

    I_out  = g_out * I_core * (1 + s (vdd - 1.8) + g_r (vdd - V_lp)) * knee(V_pin) / knee(0.9 V)
    I_core = inom * (T / 300.15 K) * (1 + kt1 dT + kt2 dT^2) / ((1 + tcr1 dT + tcr2 dT^2) * rho^pexp)
    rho    = R(code) / R(8), the ladder's designed ratio; V_lp = vdd / (1 + j w tp)

It holds: output current against supply, temperature, trim code and pin voltage, the supply ripple to
first order (one pole: the DC, 1 MHz and 10 MHz rejection of the transistors, not the shape between),
and the supply current. It does not hold: start-up, the guard, mismatch, noise, or anything outside
1.7 to 1.95 V.

## Integration notes

**Load compliance.** Keep each sink pin at or above 0.45 V and each source pin at or below vdd - 0.5 V:
there the output stays within 1% of its value at 0.9 V at every corner (at tt the bounds are 0.33 V and
vdd - 0.37 V). Beyond them the output falls off as its cascode enters triode; run E's compliance
windows are in build/signoff/pucker_bias/spec/model/CORNER/model.json.

**Decoupling.** The macro decouples its own internal lines (pg and vcp to vdd, ng and vcn to vss)
and brings none of them out; the benches load each output with 2 pF through 1 kohm and feed the
supply through 1 ohm. Route the supply as a quiet analog supply: rejection is 26 dB or more at 1 MHz
but falls to 12 dB at 10 MHz. Keep digital lines away from the core's pg route: every
femtofarad from pg to vss costs about 0.04%/V of rejection at 1 MHz (the budget is 5 fF; the drawn
blocks have 0.26 fF extracted, 2.26 fF with pb_top's route estimate).

**Trim.** Code 8 is the centre; each code moves the current by 2.3 to 3.5% (higher codes give more
current). Search the 16 codes at 27 C and keep the one whose worst output is nearest 10 uA, as bench trim
does; drive the trim pins rail to rail from the vdd domain, since they are the gates of the ladder's
switches. A trimmed part holds 10 uA within 1.5% at 27 C at every process corner (run E).

**Start-up.** The guard needs no enable or kick: from any supply ramp between 1 us and 1 ms the outputs
settle within 7.5 us of the ramp's end. During the first microseconds the outputs overshoot to several
times their final value (plots/startup.png); loads that cannot take this need their own settling time.
