## Loop-break and the model on the macro with its modes

### Timestep too small in the loop-break sweep at tt

**The sweep stopped at codes 0 and 15 and printed no figure.** `signoff sim signoff/pucker_bias.toml
loopbreak_schematic --corner tt` (schematic, pb_wake and pb_ztc of the modes' first cut): code 0 stopped at
177.26 s (pg 1.763 V on the way up, "trouble with node xdut.vref"), code 15 at 270.57 s (pg 0.904 V on
the way down, "trouble with node xdut.pdi"). Code 8 ran. The nodes named are not the cause: with every
node saved (scratch copies of the sweep decks), the divider of pb_wake's supply detector left the
supply first, at 123.6 s (pg 1.226 V) at code 0 and 184.9 s (pg 1.761 V) at code 15, and reached 1e11
to 6e12 V on db1 to db7 and tap, while dt fell to -384 V. Cause: the divider's res_xhigh_po bodies took
a false solution of the kit's model, as the tools notes warn; the run then lost its step where the
false solution moved. Fix: the divider and the rdy delay resistor on res_high_po and a long PMOS, made
in pb_wake for a false solution first seen there on a 1 ms ramp at ss_cold (its own notes). No
other node of pb_wake or pb_ztc floated or latched in these runs.

### Ringing on the down sweep at ss_cold

**The down sweep found 55 crossings at code 0, ss_cold, against one on the way up.** Scratch run of the
driver on the present schematic leaves, pb_wake with the res_high_po divider: below pg 0.85 V on
the way down, I(V) alternated from step to step by about 5.5 uA (-1.1 / +4.3 uA at 0.814 V), and en,
rst, ok, alive, cg and itim alternated with it by millivolts, while their means and I's mean equalled
the up sweep's. Cause: the trapezoidal rule. As the guard lets go near 0.85 V, the logic edges in
pb_guard and pb_wake put capacitor currents into the step; at 0.1 s steps trapezoidal integration
keeps a stiff node's capacitor current alternating, undamped, and i(vbrk) carries it. It is the deck's
fault, not the circuit's: the means agree. Fix: the sweep deck integrates by gear (`.options
method=gear`); the start-up deck keeps the trapezoidal rule. The same sweep then gives one crossing at
0.8707 V on both sweeps, and up and down differ by at most 0.56 nA anywhere. No check of the driver
changed.

An earlier state of these circuits showed alive falling near pg 1.25 V at tt, code 15, and not
returning on the way down. In the code 15 run of the first paragraph (modes' nets saved) it returns:
alive falls at pg 1.23 to 1.30 V on the way up and is high again below 1.205 V on the way down, and
the later runs agree up and down; no hysteresis of the guard was found.

### Loop-break figures

One stable crossing at every code and corner; crossing voltage at pg (V) and isrc0 there (uA),
codes 0 / 8 / 15.

| run | leaves | corner | crossings | pg (V) | isrc0 (uA) |
|---|---|---|---|---|---|
| scratch driver run, the present leaves, trapezoidal | schematic | tt | 1 / 1 / 1 | 1.1137 / 1.0888 / 1.0601 | 8.158 / 9.972 / 12.368 |
| the same | schematic | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.944 |
| the same, gear | schematic | ss_cold | 1 / 1 / 1 | 0.8707 / 0.8528 / 0.8321 | 5.945 / 7.269 / 9.012 |
| `signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner tt,ss_cold,ff_hot -j 2`, merged leaves, gear | schematic | tt | 1 / 1 / 1 | 1.1137 / 1.0888 / 1.0601 | 8.158 / 9.972 / 12.368 |
| the same | schematic | ss_cold | 1 / 1 / 1 | 0.87074 / 0.85276 / 0.83212 | 5.945 / 7.269 / 9.012 |
| the same | schematic | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.944 |
| `signoff sim signoff/pucker_bias.toml loopbreak --corner tt,ss_cold,ff_hot -j 2` | blocks 1 to 3 extracted | tt | 1 / 1 / 1 | 1.1137 / 1.0888 / 1.0600 | 8.160 / 9.975 / 12.373 |
| the same | blocks 1 to 3 extracted | ss_cold | 1 / 1 / 1 | 0.87069 / 0.85270 / 0.83205 | 5.949 / 7.273 / 9.018 |
| the same | blocks 1 to 3 extracted | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.945 |

Rows one_crossing and crossing_stable (and their _schematic rows) met at the three corners; the
extracted run is "met on the schematic", pb_casbias, pb_mirrors, pb_ztc and pb_wake being schematic.

### The fitted model's decks on the new pins

**The model bench printed no figure at tt.** `signoff sim signoff/pucker_bias.toml model --corner tt`
(schematic of pb_casbias, pb_mirrors, pb_ztc, pb_wake; blocks 1 to 3 extracted): the transistor runs
passed, the fitted model's deck stopped on "singular matrix: check node rdy". Cause: pb_model.va had
the old pins, so in the fixture rdy hung on Cl_rdy alone and nothing drove pd's load or itc. Fix: the
model takes pb_top's pins (pd, itc, rdy); rdy is driven through 10 kohm, itc follows its own law (below).

**itc was not settled in a temperature run at ss_cold.** Scratch run of the bench (schematic leaves,
ss process, 1.7 V, 125 C run): "itc in window 1 is not settled (7.1878 then 7.1951 uA)". Cause: the step
from code 8 to code 0 restarts the wake-up timer, so every output is dumped from 30.1 to 38.6 us and
comes back with 4 us left in a 15 us window. The same happens at tt (dumped 8 to 9 us after the steps
to code 0 and to 1.70 V), inside the window there. Fix: every window lasts 30 us. Not mended and
not judged: whether a trim step should drop rdy for a full timer; the trip is probably the
supply detector seeing vref move with the code before the core follows (not traced).

**The ac run's operating point had every output off at ss_cold.** `signoff sim
signoff/pucker_bias.toml model --corner tt,ss_cold,ff_hot -j 2` (blocks 1 to 3 extracted): at ss_cold
"tr ac: outputs not positive"; the .op fell through gmin and source stepping to the transient op and
returned the outputs at 0.76 nA. Cause: ngspice's transient op runs 10 us by default, and the wake-up
takes longer at ss_cold, so the op ends with en low and the outputs in their dumps (before the modes
the op ended at the core's point). It is the operating point of design review V1, now also reached
only by the fallback. Fix: the ac deck sets `optran 1 1 1 100n 200u 0`, a transient op long enough
for a whole wake-up and the settling after it; its outputs are still held to the main run's settled
code-8 window within 0.1%. A first try at 50 us failed that hold at ss_cold (7.2560 against 7.2755 uA,
0.27% low, the start-up not settled); the same deck at 200 us gave 7.27548 uA (scratch rerun).

### The model with modes

pb_model.va gains pd, itc and rdy (doc/model.md). itc: itnom (1 + kc1 dT + kc2 dT^2) / rho^pitc with
its own supply slope, the sinks' knee and ripple, fitted from the transistors as the core's law is;
model_agreement's held-out windows now include itc. pd and rdy: one state x through ddt, tw dx/dt =
(1 - pd) - x, emptied 100 times faster in power-down; the outputs are released at x = sen and rdy at
x = srdy = 0.5. tw and sen come from a transistor wake run (pd falling at 30 us after a power-down held
from the supply ramp), so the model's rdy_us equals the transistors' rdy_tr_us by construction.

| run | leaves | corner | agree_pct (worst window) | itc worst held-out (%) | fit_pct | rdy_us / rdy_tr_us | drift_ppm_per_c |
|---|---|---|---|---|---|---|---|
| `signoff sim signoff/pucker_bias.toml model --corner ss_cold,tt -j 2` | blocks 1 to 3 extracted | tt | 0.5149 (itc, 125 C, code 15) | 0.5149 | 0.2408 | 12.876 / 12.876 | 2401.9 |
| the same | blocks 1 to 3 extracted | ss_cold | 0.7073 (itc, 125 C, code 15) | 0.7073 | 0.2947 | 15.699 / 15.699 | 2408.7 |
| `signoff sim signoff/pucker_bias.toml model --corner ff_hot` | blocks 1 to 3 extracted | ff_hot | 0.7659 (itc, -40 C, code 0) | 0.7659 | 0.2261 | 10.542 / 10.542 | 2396.4 |
| earlier scratch runs (15 us windows, schematic leaves): tt 0.5104, ff_hot 0.7641, ss_cold no figure (itc unsettled, above) | | | | | | | |

model_agreement is met at the three corners; the worst held-out window is itc's each time (at 125 C and code 15 at
tt and ss_cold, at -40 C and code 0 at ff_hot); the four main outputs agree better. Fitted at tt: itnom 9.870 uA, kc1 -2.72e-5/K, kc2
-2.42e-7/K2, pitc 1.0965, sitc 8.4e-4/V, tw 18.58 us, sen 0.4710; at ss_cold: itnom 8.917 uA, kc1
-8.44e-5/K, kc2 -3.92e-7/K2, pitc 1.0766, tw 22.65 us, sen 0.4709. Outputs released after pd falls:
11.830 us at tt, 14.419 us at ss_cold (transistors; the model within 1 ns). The wake bench's own figure,
`signoff sim signoff/pucker_bias.toml wake --corner tt` (blocks 1 to 3 extracted), is rdy_us 12.917
against the model bench's 12.876 (its transistor wake run) and the model's 12.876.

The planted fault trim_bit1_wrong_tap, applied by hand to a scratch copy of the tree (`make layout
model`, then `signoff sim signoff/pucker_bias.toml model --corner tt`, before the 200 us transient op):
agree_pct 12.042, so model_agreement still sees it. The fault check itself (`signoff run`) was not run.

