# pucker-bias datasheet

pucker-bias is a self-biased 10 uA current reference and bias-distribution macro for SKY130 (1.8 V
devices only): two 10 uA sinks and two 10 uA sources from one beta-multiplier core with a 4-bit trim of
its resistor, a temperature-compensated 10 uA sink, and a power-down with a timed wake-up and a ready
output. An operating-point guard replaces the usual kick-start branch: two NMOS flipped voltage
followers compare a copy of the core current with a threshold current drawn from the supply and, only
while the core is dead, pull the PMOS gate line down ("Multiple operating points in a square-root domain
first-order filter", De La Cruz-Blas, Lopez-Martin, Carlosena, Sarmiento, Section 4.1). The loop-break
sweep of every run finds one operating point, and it is stable.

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

Blocks 1 to 3 are drawn (layout/*.tcl); 4 to 7 are schematics (spice/).

| block | area (um2) | picture |
|---|---|---|
| pb_core | 7,981 | [pb_core_layout.png](plots/pb_core_layout.png) |
| pb_thr | 1,150 | [pb_thr_layout.png](plots/pb_thr_layout.png) |
| pb_guard | 3,662 | [pb_guard_layout.png](plots/pb_guard_layout.png) |

## Pins

| pin | type | function |
|---|---|---|
| vdd | supply | 1.7 to 1.95 V |
| vss | ground | |
| trim0..trim3 | digital input, vdd-referred | trim code, trim3 the MSB; 1000 (code 8) is the untrimmed centre; drive rail to rail |
| pd | digital input, vdd-referred | power-down, active high; any level at power-up |
| isnk0, isnk1 | analog output | 10 uA sinks: current flows into the pin |
| isrc0, isrc1 | analog output | 10 uA sources: current flows out of the pin |
| itc | analog output | 10 uA sink, temperature-compensated |
| rdy | digital output | high once the supply is above the detector's trip, the guard sees the core alive and the wake-up timer has run; drives 100 fF; with pd low, rdy can pulse high during a supply ramp of about 1 us, before the supply reaches the detector's trip and while the outputs are off |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.95 | V |
| temperature | -40 | 27 | 125 | C |
| sink pin voltage (isnk, itc), output within 1% of its 0.9 V value | 0.45 | | vdd | V |
| source pin voltage, output within 1% of its 0.9 V value | 0 | | vdd - 0.5 | V |
| trim and pd inputs, low | 0 | | 0 | V |
| trim and pd inputs, high | vdd | | vdd | V |

The sink and source ranges are the model's fit to the compliance windows of bench model at the three
corners (commit 5768b3e, before the modes), rounded outwards; itc's range is from pb_ztc's own
compliance runs (doc/design-notes.md, pb_ztc). The steering gates added since then sit at the cascodes'
drains and were not refitted: that run is not repeated here.

## Electrical characteristics

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.95 V, 125 C,
res and cap low). Outputs at 0.9 V through 1 kohm and 2 pF, supply through 1 ohm, pd low, code 8 unless
stated. Min and max are over the three corners; typ is tt. Sources:

- **E**: `signoff run signoff/pucker_bias.toml` in `.ci/run` on a clean clone of commit 4874718:
  pb_core, pb_thr and pb_guard extracted from their layouts with capacitance, pb_casbias, pb_mirrors,
  pb_ztc and pb_wake on their schematics.
- **E'**: `signoff sim signoff/pucker_bias.toml mismatch --corner tt` at commit 4d48973, the same
  netlists, the bench taken from a transient from rest.
- **M**: the Verilog-A model, model/pb_model.va, fitted at each corner by bench model in run E.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| output current, trimmed | best code at 27 C, each process | 9.97 | 9.97 | 10.14 | uA | E, bench trim |
| output current, untrimmed | code 8, each corner | 7.27 | 9.97 | 14.43 | uA | E, ramp_fast |
| untrimmed mean at 27 C | code 8, each process | 8.75 | 9.98 | 11.74 | uA | E, trim |
| supply rejection, DC | worst output, code 8 | 50.0 | 56.1 | 61.0 | dB | E, psrr |
| supply rejection, DC | worst output, codes 0 and 15 | 48.5, 49.8 | 55.1, 54.7 | | dB | E, psrr |
| supply rejection, 1 MHz | worst output, code 8 | 29.2 | 32.1 | 34.8 | dB | E, psrr |
| supply rejection, 1 MHz | worst output, codes 0 and 15 | 26.3, 29.1 | 29.9, 32.8 | | dB | E, psrr |
| supply rejection, 10 MHz | worst output, code 8 | 11.9 | 14.5 | 17.3 | dB | E, psrr |
| temperature drift, untrimmed | code 8, -40 to 125 C, box | 2,396 | 2,402 | 2,409 | ppm/C | M |
| ripple under a digital aggressor | 100 mV p-p PRBS7, 50 Mb/s, 1 ns edges, 100 us; the model's one-pole ripple only; the transistors' ripple under this aggressor is larger and is not given here | 0.75 | 1.14 | 1.60 | % | M |
| settling after a 1 us supply ramp | 2% band, all outputs, the wake-up timer inside | 10.30 | 12.85 | 15.61 | us | E, ramp_fast |
| settling after a 1 ms supply ramp | 2% band | 0.00 | 0.00 | 0.00 | us | E, ramp_slow |
| settling after pg released from vdd | 2% band, the guard's rescue and the timer inside | 9.88 | 11.85 | 13.53 | us | E, release_high |
| settling after pg released from vss | 2% band | 10.20 | 12.16 | 12.73 | us | E, release_low |
| operating points | loop-break sweep, codes 0, 8, 15 | 1 | 1 | 1 | stable crossing | E, loopbreak |
| corrective-transistor leakage | share of core current | | 0.00002 | 0.00028 | % | E, leak |
| mismatch, sink pair and source pair | sigma, 30 fixed seeds, tt, settled after a 1 us ramp | | 0.61 / 0.38 | | % | E', mismatch |
| supply current less sourced outputs | code 8, tt | | 40.2 | | uA | E, supply |
| model agreement | worst output, held-out points | 0.52 | 0.52 | 0.77 | % | E, model |

The untrimmed core is PTAT by design (n*UT*ln(K)/R); itc is the temperature-compensated output.

## Power-down and wake-up

pd high puts the macro into power-down: pb_wake holds the core in its dead state (pg at vdd, the core's
NMOS line at vss), cuts the threshold resistor, the supply detector and the casbias start-up branch,
holds the guard's corrective off, and steers every output into its dump. pd falling starts a wake-up,
which is a rescue by the guard. Once the guard sees the core alive and the supply is above the detector's
trip, a timer charged by a copy of the threshold current runs; its end raises en, which hands each
output from its dump to its pin, and rdy follows. No load sees the core's start-up transient: until en
rises the current goes to the dump, at each output cascode's drain, so the mains and cascodes are at
their operating point when the pin takes over. rdy falls when pd rises, when the supply falls below the
detector's trip, and when the guard sees the core dead; it does not watch the outputs' accuracy against
a node forced from outside.

| parameter | condition | tt | ss_cold | ff_hot | limit | unit | source |
|---|---|---|---|---|---|---|---|
| wake-up, pd falling to rdy | 1 ns edge, settled power-down, supply steady | 13.0 | 15.1 | 11.0 | <= 20 | us | E, wake |
| outputs within 2% after pd falls | | 12.2 | 13.9 | 10.5 | <= 20 | us | E, wake |
| timer, alive to en | | 9.6 | 11.4 | 7.9 | <= 12 | us | E, wake |
| timer less the outputs' own settling less 1 us | | 2.9 | 5.2 | 1.5 | >= 0 | us | E, wake |
| worst output error when rdy rises | | 0.03 | 0.03 | 0.10 | <= 2 | % | E, wake |
| worst output error while rdy is high | | 0.03 | 0.03 | 0.10 | <= 2 | % | E, wake |
| the core's own error when en rises | current into the dumps | 0.13 | 0.03 | 0.38 | <= 2 | % | E, wake |
| overshoot above the final value | after pd falls | 0.34 | 0.35 | 0.31 | <= 2 | % | E, wake |
| overshoot above the final value | after a 1 us supply ramp | 0.34 | 0.35 | 0.31 | <= 2 | % | E, ramp_fast |
| overshoot above the final value | after a 1 ms supply ramp | 0.16 | 0.30 | 0.03 | <= 2 | % | E, ramp_slow |
| supply current in power-down | settled transient | 0.65 | 0.20 | 199 | 100, 100, 2000 | nA | E, pd_idle |
| worst output current in power-down | pins at 0.9 V | 0.010 | 0.010 | 0.217 | <= 10 | nA | E, pd_idle |
| detector trip, falling supply | | 1.568 | 1.588 | 1.585 | 1.5 to 1.7 | V | E, detector |
| detector release, rising supply | | 1.615 | 1.635 | 1.632 | < 1.7 | V | E, detector |
| detector hysteresis | | 47 | 47 | 47 | >= 30 | mV | E, detector |
| supply when rdy rises on a 1 ms ramp | | 1.630 | 1.651 | 1.645 | >= 1.5 | V | E, ramp_slow |
| outputs within 2% after a dip to 0.9 V | 10 us dip, 1 us edges; rdy drops, the timer restarts | 8.1 | 9.2 | 6.5 | <= 20 | us | E, brownout |
| outputs within 2% after a dip to 1.2 V | as above; the core lives, the detector trips | 7.5 | 9.2 | 6.0 | <= 20 | us | E, brownout |
| rdy after the last fall of a pd pattern | pulses and gaps of 100 ns to 100 us | 11.0 | 12.4 | 9.3 | <= 20 | us | E, pd_cycle |
| rdy after pd falls, pd high through a 1 us ramp | | 12.9 | 15.2 | 11.1 | <= 20 | us | E, pd_cycle |
| rdy after pd falls halfway up a 1 us ramp | | 13.3 | 15.6 | 11.1 | <= 20 | us | E, pd_cycle |

![wake-up](plots/wakeup.png)

After a wake-up or a power-up the outputs stay at their dumps until en rises, so the start-up
transient of the core, several times the final current for a microsecond or two, never reaches a load.
The hand-over is ordered make before break: en rises first, enb falls slowly some 0.2 us later, and
each dump holds its node near the pin's level, so the pin sees no spike above its final current; a pin
held at a fixed voltage carries a brief reverse current (a sink sources, a source sinks) between en's
rise and rdy's. The overshoot figures above are taken at time steps of at most 1 ns over the hand-over;
the charge moved onto a pin above its final current there is at most 36 fC (sinks, ff_hot). The plots
in this datasheet are from the run at commit 25b1327, before the ordered release was restored, and were
not regenerated.

## Temperature-compensated output

itc sinks 10 uA, the sum of a PTAT copy of the core current and a CTAT current, the gate-source voltage
of an nfet_01v8 in weak inversion held across a resistor of long res_high_po bodies. The two are weighted
so that their slopes cancel at 42.5 C, the middle of the range. The CTAT resistor repeats the core
ladder's pattern and takes the core's trim code, so the code that trims the four outputs also trims itc.
pb_ztc has no loop of its own that could rest at zero current: every current in it is a copy of pg, or
is set by a cell biased from one. Its copies of pg are cascoded, so pg sees no drain swing through them.

| parameter | condition | tt | ss_cold | ff_hot | limit | unit | source |
|---|---|---|---|---|---|---|---|
| itc, trimmed | best code of the four outputs, 27 C | 9.87 | 10.31 | 9.67 | 9.5 to 10.5 | uA | E, trim |
| temperature coefficient | box method, -40 to 125 C in 15 C steps, code 8 | 35 | 98 | 39 | 100, 200, 200 | ppm/C | E, itc_temp |
| supply rejection, DC | code 8 | 56.4 | 49.2 | 61.9 | >= 40 | dB | E, psrr |
| supply rejection, 1 MHz | code 8 | 31.8 | 29.1 | 34.3 | >= 26 | dB | E, psrr |
| detector reference vref, lowest | -40 to 125 C, code 8 | 0.5986 | 0.5971 | 0.5992 | >= 0.576 | V | E, itc_temp |
| detector reference vref, highest | -40 to 125 C, code 8 | 0.6023 | 0.6062 | 0.6057 | <= 0.624 | V | E, itc_temp |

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
| wake-up after a settled power-down | ![](plots/wakeup.png) |
| itc against temperature, codes 0, 8, 15 | ![](plots/itc_vs_temp.png) |

## Model

model/pb_model.va, compiled with OpenVAF (`make model`, build/model/pb_model.osdi; in ngspice
`pre_osdi build/model/pb_model.osdi`, then an N instance on a `.model NAME pb_model`). Pins as the
macro's. Its defaults are the fit at tt of `signoff sim signoff/pucker_bias.toml model --corner tt` at
commit aae659e (pb_core, pb_thr and pb_guard extracted). With them, a `.model` card with no parameters
gives the five outputs within 0.11% of the transistors at codes 0, 8 and 15, 1.8 V, 27 C, pins at 0.9 V
(row model_defaults), and 14.1% and 15.4% off at ss_cold and ff_hot, so there give it the corner's
fitted set from bench model's log. Figures from `signoff run signoff/pucker_bias.toml` in `.ci/run` on
a clean clone of 5109afb.

    I_out  = g_out * I_core * (1 + s (vdd - 1.8) + g_r (vdd - V_lp)) * knee(V_pin) / knee(0.9 V)
    I_core = inom * (T / 300.15 K) * (1 + kt1 dT + kt2 dT^2) / ((1 + tcr1 dT + tcr2 dT^2) * rho^pexp)
    I_itc  = itnom * (1 + kc1 dT + kc2 dT^2) / rho^pitc * (1 + sitc (vdd - 1.8) + g_r,snk (vdd - V_lp))
             * knee_snk(V_itc) / knee_snk(0.9 V)
    rho    = R(code) / R(8), the ladder's designed ratio; V_lp = vdd / (1 + j w tp)

It holds: output current against supply, temperature, trim code and pin voltage, the supply ripple to
first order (one pole: the DC, 1 MHz and 10 MHz rejection of the transistors, not the shape between),
and the supply current. It does not hold: start-up, the guard, mismatch, noise, or anything outside
1.7 to 1.95 V.

## Integration notes

**Load compliance.** Keep each sink pin (isnk0, isnk1, itc) at or above 0.45 V and each source pin at or
below vdd - 0.5 V: there the output stays within 1% of its value at 0.9 V at every corner. Beyond them
the output falls off as its cascode enters triode. In power-down the pins carry no current; between en's
rise and rdy a pin held at a fixed voltage carries a brief reverse current. A pin's own line must hold its
voltage.

**Decoupling.** The macro decouples its own internal lines (pg and vcp to vdd, ng and vcn to vss)
and brings none of them out; the benches load each output with 2 pF through 1 kohm and feed the
supply through 1 ohm. Route the supply as a quiet analog supply: rejection is 26 dB or more at 1 MHz
but falls to about 12 dB at 10 MHz. Keep digital lines away from the core's pg route: every
femtofarad from pg to vss costs about 0.04%/V of rejection at 1 MHz (the budget is 5 fF).

**Trim.** Code 8 is the centre; higher codes give more current. Search the 16 codes at 27 C and keep
the one whose worst output is nearest 10 uA, as bench trim does; the same code trims itc. Drive the
trim pins rail to rail from the vdd domain, since they are the gates of the ladder's switches. A change
of code while running moves the outputs and vref with it; rdy need not fall on a code change, so set the
code before pd falls.

**Power-down and start-up.** pd may be at any level while the supply comes up. The guard needs no
enable or kick: from any supply ramp between 1 us and 1 ms, and after any pd pattern, the outputs reach
their pins only shortly before rdy's last rise, and rdy rises within 20 us. Read the outputs after rdy's
last rise, qualified by the chip's power-on reset: on a fast supply ramp rdy can pulse high while the
outputs are still off. rdy is a CMOS output for 100 fF; it falls when pd rises, when the supply dips
below the detector's trip (about 1.6 V), and when the guard sees the core dead.

**Operating point in a chip-level simulation.** The macro's .op converges by gmin or source stepping
at the three corners in ngspice (bench op, pd low and high), but with a thin margin: at ss_cold (1.7 V,
-40 C) earlier versions of the same circuit needed ngspice's transient op, whose point lies inside the
wake-up timer (en low, outputs in their dumps). Start a chip-level simulation from a supply ramp, or
let a transient op run 40 us or more (ngspice: `optran 1 1 1 100n 40u 0`), and read the outputs only
after rdy's last rise.
