## Power-down and wake-up

### Design

pd enters pb_wake (block 7), which makes pdi and pdib for blocks 1 to 4 and en and enb for blocks 5
and 6. In power-down the core is held in its dead state with the guard disabled, so every wake-up is a
rescue by the guard. The guard's decision, buffered as alive, starts a timer charged by itim (one more
PMOS unit on the guard's ithr diode, ithr/4); its end raises en, which steers the output paths from
their dumps to the pins, and rdy follows about 0.4 us later. The timer is held in reset while pdi is
high, alive is low, or the supply detector reads vdd below its trip.

| pin | dir | what |
|---|---|---|
| pd | in | power-down, CMOS level, any level at power-up |
| alive | in | guard's decision, high while icopy beats ithr, low in power-down (pb_guard) |
| itim | in | timer node: ithr/4 from pb_guard charges it; tied to vdd once en is high |
| vref | in | detector reference from pb_ztc, 0.60 V nominal |
| pdi, pdib | out | power-down levels for blocks 1 to 4 |
| en, enb | out | output release for blocks 5 and 6; en's high level comes from vddf, a filtered vdd |
| rdy | out | wake-up done, drives 100 fF |

Inner nets that benches reach: xdut.alive, xdut.en, xdut.itim (timer node), xdut.pdi,
xdut.xwake.ok (detector output, high above the trip), xdut.xwake.rst, xdut.xwake.tap.

Devices added to the drawn blocks (their layouts are redrawn later):

| block | device | size | job |
|---|---|---|---|
| pb_core | Mpdp | pfet_01v8 w=1 l=1, gate pdib | pg to vdd in power-down |
| pb_core | Mpdn | nfet_01v8 w=1 l=1, gate pdi | ng to vss in power-down |
| pb_thr | Mpd | pfet_01v8 w=1 l=0.5, gate pdi | cuts the res_xhigh_po branch at its top |
| pb_guard | Ptm | pfet_01v8_lvt w=2 l=4, gate ithr | itim, one more ithr unit |
| pb_guard | Mhl, Mcl | nfet_01v8 w=0.42 l=1, gate pdi | h and the corrective gate cg to vss |
| pb_guard | Ips | pfet_01v8 w=2 l=0.5, gate pdi | cuts the cg inverter's pull-up |
| pb_guard | Ap1, Ap2, An1, An2 | pfet w=0.84 l=0.5, nfet w=0.42 l=0.5 | alive = nor(cg, pdi) |

pb_casbias gains NST (nfet w=1 l=0.5, gate pdib) in the start-up device's drain, NPD (vcn to vss)
and PPD (vcp to vdd). pb_mirrors steers at each output cascode's drain: sources pass through an lvt
pair (nfet w=2, pfet w=8, l=0.5) and dump to vss; sinks pass through an lvt nfet w=4 and a standard
pfet w=4 (l=0.5) and dump to vdd. Each pass PMOS sits in its own n-well on its pin-side or dump-side
node.

The supply detector compares a res_high_po divider (13 units above the tap, 8.04 below, 0.36 unit
shorted below the trip for hysteresis, about 1 uA, cut in power-down) against vref with an lvt PMOS
pair, then a second stage to rail levels. The timer is a 1.9 pF PMOS capacitor on itim, read by a
long-L inverter near vdd/2.

The timer was first sized at 1.9 pF (10.7 us at ss_cold with a steady vref); with pb_ztc's vref the
detector restarts it (see Open), and release_low then took 20.5 us at ss_cold against 20. At 1.6 pF
release_low takes 12.8 us there and the timer's margin over the outputs' own settling is 2.0 us at
ff_hot.

### Figures

Schematic, `signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2 --schematic`
with the timer capacitor at 1.6 pF (the commit that adds these notes; pb_ztc from its branch, merged).
The rows below psrr come from commit cb830c8, whose only difference is the timer capacitor (1.9 pF).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake.rdy_us | 12.6 | 15.2 | 10.1 | <= 20 |
| wake.settle_us | 11.9 | 14.2 | 9.3 | <= 20 |
| wake.overshoot_pct | 87.8 | 22.6 | 26.3 | <= 2, missed |
| wake.early_pct | 0.66 | 0.39 | 0.34 | <= 2 |
| wake.rdy_err_pct | 0.67 | 0.39 | 0.37 | <= 2 |
| wake.core_en_err_pct | 0.15 | 0.19 | 0.29 | <= 2 |
| wake.timer_us | 10.2 | 12.4 | 8.05 | <= 12, missed at ss_cold |
| wake.settle_alive_us | 5.6 | 5.3 | 5.0 | |
| wake.timer_margin_us | 3.6 | 6.2 | 2.0 | >= 0 |
| ramp_fast.settle_us | 11.4 | 18.4 | 9.6 | <= 20 |
| ramp_fast.overshoot_pct | 14.1 | 30.8 | 10.5 | <= 2, missed |
| ramp_slow.settle_us | 0 | 0 | 0 | <= 20 |
| ramp_slow.overshoot_pct | 0.02 | 0.05 | 0.004 | <= 2 |
| release_high.settle_us | 11.1 | 13.5 | 9.1 | <= 20 |
| release_low.settle_us | 11.8 | 12.8 | 9.9 | <= 20 |
| pd_idle.idd_pd_na | 0.53 | 0.14 | 175 | 100, 100, 2000 |
| pd_idle.iout_pd_na | 0.006 | 0.005 | 0.30 | <= 10 |
| leak.leak_pct (corrective) | 2.3e-5 | 2.3e-5 | 2.8e-4 | <= 1 |
| leak.pullup_pct (pg pull-up) | 1.4e-5 | 2.3e-5 | 1.7e-4 | with the corrective <= 0.1 |
| psrr.rej_dc_db, codes 8, 0, 15 | 56.3, 55.3, 54.8 | 50.0, 48.6, 49.7 | 60.9, 58.4, 57.6 | >= 40 |
| psrr.rej_1mhz_db, codes 8, 0, 15 | 31.9, 30.9, 33.9 | 29.2, 27.5, 30.4 | 34.5, 34.1, 36.8 | >= 26 |
| supply.iq_ua | 38.5 | 29.7 | 53.0 | <= 100 at tt |
| pb_wake running (scratch deck, port current) | 1.94 | 1.50 | 2.59 | 2 |

Before the modes (commit 50d1bf6, same command) the rejection at 1 MHz was 31.0, 31.4, 34.3 dB (tt,
codes 8, 0, 15) and 28.3, 27.8, 30.7 dB at ss_cold; DC at ss_cold 50.7, 49.1, 50.5 dB. The steering
costs 0.3 dB at 1 MHz at ss_cold code 0 and 0.5 to 0.9 dB at DC at ss_cold; it gains 0.9 dB at 1 MHz
at code 8.

The detector's trips, from a supply ramped up to 1.95 V in 1 ms and down to 1.3 V in 1 ms (scratch
deck): rising 1.607, 1.638, 1.616 V and falling 1.565, 1.594, 1.575 V at tt, ss_cold and ff_hot,
hysteresis 41 to 44 mV.

### Failures and fixes

**14.8 uA in power-down** (pd_idle, tt): the comparator's output was pulled to vdd in power-down
and drove current backwards through the input pair into the load diode. Fix: the output pulled to vss
and the second stage's output to vdd; 0.53 nA.

**alive high for 2 us at every wake-up** (wake, tt): h was pulled to vdd in power-down, which reads
as alive, and only the restarting ithr could pull it down. Fix: h and cg held at vss and the cg
inverter's pull-up cut in power-down, so the guard rescues at once.

**Timer 4.9 us at tt against a 6.4 us floor** (wake, tt): the reading inverter tripped at 0.69 V.
Fix: its nfet at l=4 and the capacitor from 1.0 to 1.9 pF.

**Standard-threshold pass gates dropped 0.32 V at 10 uA** (psrr, tt: DC rejection 33.8 dB): at a
0.9 V pin neither device is on at 1.8 V. Fix: lvt pass devices; 12 to 31 mV (single-gate deck).

**An lvt pass PMOS dumped at vdd leaks 0.35 uA at ff_hot** (single-gate deck): the sinks' pass PMOS
is standard (26 pA).

**Pass PMOS wells at vdd cost 2.4 dB at 1 MHz** (psrr, ss_cold code 0: 25.4 dB): the well couples
the supply into the pin. Fix: each pass PMOS in a well on its pin-side (sources) or dump-side (sinks)
node.

**en's gate charge carried the supply into the pins** (psrr, ss_cold code 0: 25.4 dB at 1 MHz): the
pass nfets' gates sit at vdd. Fix: en's driver from vddf, vdd through a long pmos in triode (about
1 Mohm) into 0.84 pF; 27.5 dB.

**res_xhigh_po fell into false solutions** (ramp_fast and ramp_slow, ss_cold): a filter node at
-460 V, and on a 1 ms ramp the detector's tap at -6e7 V, so the detector never released. Fix: no
res_xhigh_po in pb_wake (the filter and the rdy delay are long pmos devices in triode, the divider is
res_high_po).

**The operating point at ss_cold ends with en low** (psrr, ss_cold: no figure): gmin and source
stepping fail there (design review V1) and ngspice's transient fallback runs 10 us, less than the
timer. The decks that take an operating point now set `optran 1 1 1 100n 40u 0`. The decks written
by pucker_bias/*.py need the same while V1 stands.

### Open

**Overshoot at the release** (wake_overshoot, ramp_fast_overshoot). Each pin is held through 1 kohm
and 2 pF, so 0.4 fC moved onto it at the hand-over reads as 2% of 10 uA. The cascodes' drains swing
from the dump rail to the pin and the pass gates' channel charge lands on the pins within a few
nanoseconds (tt, 1 ns steps: isnk0 dips to 0.3 uA, then reaches 16 uA at 3.5 ns, within 10% by 8 ns).
Attempts: standard pass gates w=2 (tt 7.1%, with a stand-in for pb_ztc; the gates cost the rejection
rows); lvt gates with en from vddf (24.7, 70.9, 23.3%); sinks without their pass PMOS (19.9, 99.7,
21.6%). Next: slow, make-before-break edges on en and enb (about 0.5 us each), with rdy after them.

**Timer at ss_cold, 12.4 us from alive** (wake_timer): vref peaks at 1.52 V (ss_cold) and 1.80 V
(ff_hot) while the core's current overshoots after the rescue, the detector reads the supply as low and
resets the timer, which then restarts about 2.5 us after alive. Without pb_ztc's vref (a stand-in
that holds 0.6 V) the timer at 1.9 pF gave 10.7 us at ss_cold. Not attempted in pb_wake yet: a vref that
stays within its band while the core is alive (pb_ztc), or a detector that ignores a reference above
its band.

pd_idle's 175 nA at ff_hot is inside its 2 uA row. pb_wake draws 2.59 uA running at ff_hot (1.94 uA
at tt), the divider about 1 uA of it.
