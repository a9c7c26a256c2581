## Wake-up: the release, the timer and pb_wake's current

### The release from dump to pin

Each output path is steered at its cascode's drain. A pass gate (an nmos on en, a pmos on enb) joins the
drain to the pin, and a dump holds it while the outputs are not released. The release is now ordered
make before break, and each dump holds its node near the pin's level rather than at a rail.

| signal or device | block | what it does at the release |
|---|---|---|
| en | pb_wake | rises at once (or(en2, gd)), from vddf as before |
| enb | pb_wake | falls some 0.2 us later (nand(en2, gd)) and slowly, about 0.3 to 0.5 us, through ten l=8 nfets in series and 0.3 pF; held hard low by XNk once rdy is high |
| gd | pb_wake | en2 delayed on both edges by a long-l inverter into 0.3 pF |
| sink dumps XDK0, XDK1; itc dump XDP | pb_mirrors, pb_ztc | lvt nmos followers from vdd on enb; the drain node sits about 1 V, above the pin, and follows enb down during its fall |
| source dumps XDS0, XDS1 | pb_mirrors | lvt pmos to vss, their gate on ed; the drain node sits about a threshold up, below the pin |
| ed | pb_mirrors | en through a long pmos into 0.14 pF, held empty while enb is high, so the source dumps let go only once enb is low |
| rdy | pb_wake | its delay node is held empty while enb is high, so rdy follows the end of the hand-over |

Which pass device carries the current decides the order. A sink's current reaches its cascode through the
pass nmos (its source on the cascode's drain), so a sink dump may let go only once en is high. A source's
current reaches the pin through the pass pmos only: the pass nmos then has its source on the pin and, with
the body effect at ss_cold, passes almost nothing with 1.6 V on its gate. A source dump may therefore let
go only once enb is low, which is why the source dumps hang on ed rather than on enb. On the way back enb
rises first, which engages every dump at once (ed is emptied by enb), and en falls some 0.3 us later.

While both are open the pin sees its dump for some 0.2 us: a dip of about 10 uA (sinks, itc) and 5 uA
(sources) at tt, below the final value as intended. rdy rises 1.8 to 2.1 us after en.

### Figures

Schematic, `signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2 --schematic` on
the commit that adds the make-before-break release.

| figure | tt | ss_cold | ff_hot | before (tt, ss_cold, ff_hot) | limit |
|---|---|---|---|---|---|
| wake.overshoot_pct | 0.31 | 0.38 | 0.54 | 82.8, 89.4, 25.9 | <= 2 |
| wake.early_pct | 0.16 | 0.04 | 0.59 | 0.54, 0.35, 0.24 | <= 2 |
| wake.rdy_err_pct | 0.28 | 0.05 | 1.05 | 0.54, 0.55, 0.33 | <= 2 |
| wake.core_en_err_pct | 0.08 | 0.02 | 0.24 | 0.15, 0.54, 0.28 | <= 2 |
| wake.rdy_us | 13.5 | 16.0 | 11.2 | 12.8, 15.4, 10.2 | <= 20 |
| wake.settle_us | 12.7 | 14.9 | 10.6 | 11.9, 14.2, 9.4 | <= 20 |
| wake.timer_us | 10.29 | 12.55 | 8.14 | 10.32, 12.67, 8.16 | <= 12, missed at ss_cold |
| wake.timer_margin_us | 3.71 | 6.23 | 2.13 | 3.72, 6.11, 2.11 | >= 0 |
| wake.wake_run_ua (pb_wake running) | 0.99 | 0.78 | 1.31 | 1.05, 0.79, 1.37 | <= 2 |
| ramp_fast.overshoot_pct | 2.93 | 2.92 | 1.90 | 21.7, 214, 9.7 | <= 2, missed at tt and ss_cold |
| ramp_fast.overshoot_pct, deck with a 20 ns step | 0.30 | 0.35 | | | |
| ramp_fast.settle_us | 12.8 | 15.7 | 10.6 | 12.0, 14.2, 9.8 | <= 20 |
| release_high.settle_us | 13.1 | 14.4 | 10.1 | 11.5, 14.9, 9.3 | <= 20 |
| release_low.settle_us | 12.0 | 13.7 | 10.9 | 11.2, 14.2, 10.0 | <= 20 |
| ramp_slow.overshoot_pct | 0.004 | 0.007 | 0.003 | 0.01, 0.36, 0.004 | <= 2 |
| ramp_slow.rdy_err_pct | 0.35 | 210 | 0.83 | 1.77, 100.5, 1.02 | no row; see Open |
| pd_cycle.rdy_pattern_us | 9.99 | 15.73 | 8.82 | 9.30, 14.86, 7.94 | |
| pd_idle.idd_pd_na | 0.58 | 0.18 | 183 | 0.53, 0.14, 183 | 100, 100, 2000 |
| pd_idle.iout_pd_na | 0.015 | 0.010 | 0.22 | 0.006, 0.006, 0.30 | <= 10 |
| psrr.rej_dc_db, code 8 | 56.3 | 50.0 | 60.9 | ss_cold 49.99 | >= 40 |
| psrr.rej_1mhz_db, code 8 | 32.0 | 29.37 | 34.6 | ss_cold 29.22 | >= 26 |
| psrr, code 0: DC, 1 MHz | 55.3, 30.8 | 48.59, 27.41 | 58.4, 34.0 | ss_cold 48.59, 27.49 | >= 40, >= 26 |
| psrr, code 15: DC, 1 MHz | 54.8, 33.8 | 49.86, 30.36 | 57.6, 36.7 | ss_cold 49.85, 30.42 | >= 40, >= 26 |
| psrr.rej_itc_1mhz_db | | 29.14 | | ss_cold 29.24 | >= 26 |
| psrr.rej_10mhz_db, code 8 (stretch) | 14.4 | 11.86 | 17.2 | ss_cold 12.03 | >= 12, printed |

"Before" is the commit with pb_wake's current cure alone, same command (psrr at ss_cold only). The
ramp_fast deck steps at most 100 ns, and through a hand-over that lasts a few hundred nanoseconds its
figure moved between 1.2 and 2.9% for changes that do not touch the release; the same deck with a 20 ns
step (the wake deck's, scratch copy) gives 0.30 and 0.35%. The 1 MHz figures at ss_cold move by -0.08 dB
(code 0, set by the sources), +0.15 dB (code 8) and -0.06 dB (code 15); itc by -0.10 dB; the 10 MHz
stretch figure at code 8 falls 0.17 dB, below 12 dB.

Brown-out (benches/brownout.sp with `let trdy = 0` added beside `let tev = 62u`, scratch copy, since
ready.ctl reads trdy and the deck does not set it): at tt rdy falls and the timer restarts in both dips,
the outputs are back within 2% 8.9 and 8.1 us after the dips end, rdy follows at 9.8 and 9.0 us, and the
overshoot is 1.42% (13.4% before); ff_hot alike (1.23%). At ss_cold the deck gives no figure, before and
after: alive does not rise in the run, so its t_alive measure fails.

The overshoot figures before this change moved by a factor of three between runs of nearly equal
circuits (wake at ss_cold: 22.6% in the power-down notes, 89.4% here), since the spike lasted a few
nanoseconds and the figure is read at the transient's own time points.

### pb_wake's running current

The wake bench prints wake_run_ua, the sum of the drain currents of every pmos in pb_wake that draws from
vdd, averaged over the last 5 us of the run (35 to 40 us, after rdy). At ff_hot the block drew 2.77 uA
by this measure: the divider 1.06 uA, the comparator tail 0.73 uA, the second stage's pull-up 0.80 uA.
The divider's units are now twice as long (w=0.35 l=185.2, about 172 kohm each, the hysteresis and the
last unit scaled alike), and the tail and the pull-up are each two w=0.42 l=20 pmos in series.

The detector's figures after the change (bench detector, schematic): trip 1.569, 1.588, 1.586 V; release
1.618, 1.637, 1.635 V; hysteresis 48.7, 48.9, 48.9 mV at tt, ss_cold and ff_hot.

### Failures and fixes

**Slow complementary edges alone left the sinks and itc spiking** (wake, tt, attempt 4: 14.3%; sources
0.4%). en and enb were slowed to some 0.3 us each with long-l drivers, with the dumps still at the rails.
The sink's dump pmos (gate en) fades once en passes about 0.5 V, while its pass nmos conducts only from
about the pin's level plus a threshold, and the standard pass pmos has only 0.8 V of Vsg at the pin's
level. The cascode drain sagged to 0.2 V and the pin refilled it. The bench's core_en_err_pct and
timer_margin_us also broke (11% and -0.94 us), since the hand-over then began before en's mid-point.
Fix: the ordered release above.

**The kit's nfet at w=0.42 l=20 stopped the operating point at ss_cold** (wake, ss_cold: transient op
failed, timestep too small). Fix: the slow stacks use l=8 nfets, ten in series for enb's fall.

**A fast enb fall put a spike on every output at the break** (wake, tt: 22.9%, at the moment enb fell).
The pass pmos and the follower dumps couple enb's edge into the pins. Fix: the slow stack and 0.3 pF on
enb; 0.32% at tt.

**The source paths spiked at ss_cold with their dumps on enb** (wake, ss_cold: 13.5%, sources only). A
dump on enb lets go while enb is still well above the pass pmos's turn-on (about 0.4 V at ss_cold), and
the pass nmos cannot source current into the pin; the cascode's drain rose to 1.65 V. Fix: the source dumps
on ed; 0.37%.

**A weakly held enb let the supply reach the pass gates** (psrr, ss_cold code 8: 25.98 dB at 1 MHz, limit
26). With only the slow stack holding enb low, the supply coupled into it. Fix: the keeper XNk on rdy;
29.4 dB.

**A 100 ns pd pulse no longer restarted the timer** (pd_cycle, ss_cold: rdy 2.0 us after the pulse
against 14.9 before). With en falling late, the timer's tie to vdd (nand of en and go) was still armed
when go returned, and it refilled the timer. Fix: the tie on en2, the timer's own end; 15.7 us.

**rdy rose while the sources were still 17% low at ff_hot** (wake, ff_hot: early_pct 27%). With ed on
0.84 pF the source dumps let go over 1.5 us. Fix: ed on 0.14 pF.

### Open

**Timer at ss_cold, 12.52 us against 12** (wake_timer). Traced on the wake bench at ss_cold (scratch
copy writing its waveforms): vref reaches 1.6 V about 0.8 us after alive and then falls slowly, 0.76 V at
1.5 us and 0.65 V at 2.5 us, following the core's own settling (pg still 40 mV below its final 0.853 V at
2 us). vref's ptat share (0.37, a string of pg units) carries the core's excess current. At ss_cold the
detector's release (1.637 V) leaves vref only 4% of room below the 1.7 V supply, and once the detector has
tripped its tap sits at 0.630 V, so the timer is held in reset until vref is back within 5% of 0.60 V,
3.7 us after alive. No cure was tried in this round. A pb_wake cure cannot tell a high vref from a low
supply, since the detector sees only their ratio; a filter on its falling output keeps rdy high through
the start of a brown-out. The cure belongs in pb_ztc: a vref whose ptat term does not follow the core's
instantaneous current (for example a ratio of two devices' gate voltages at a fixed current ratio).

**rdy high at 1.04 V on a 1 ms ramp at ss_cold** (ramp_slow, ss_cold: rdy_err_pct 210%; 100.5% with
pb_wake as it was before this round, and 100.1% with pb_wake before its current cure, so the fault is
older than both). Traced on a scratch copy of the deck that writes its waveforms: from about 0.95 V the
guard reads the core as alive while pg sits at 0.11 to 0.26 V, pb_ztc's vref stays at 0 V, so the
detector, which compares a fraction of vdd against vref, reads the supply as good; the timer runs and rdy
rises at 0.61 ms, vdd about 1.04 V, with every output at zero. The detector needs to read an absent
reference as a low supply. Not attempted in this round.
