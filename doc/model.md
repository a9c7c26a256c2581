# Model bench

`pucker_bias/model.py` fits the Verilog-A model `model/pb_model.va` to the transistors at one corner,
then holds it to points that the fit did not use. It is the command bench `model`.

## Equations

```
I_out  = on * g_out * I_core * (1 + s (V_dd - vnom) + g_r (V_dd - V_lp)) * knee(V_pin) / knee(0.9 V)
I_core = inom * (T/Tnom) * (1 + kt1 dT + kt2 dT^2) / ((1 + tcr1 dT + tcr2 dT^2) * rho(code)^pexp)
I_itc  = on * itnom * (1 + kc1 dT + kc2 dT^2) / rho(code)^pitc
            * (1 + sitc (V_dd - vnom) + g_r,snk (V_dd - V_lp,snk)) * knee_snk(V_itc) / knee_snk(0.9 V)
V_lp   = V_dd / (1 + j w tp)
knee(v) = (1 + go (v - 0.9)) * tanh(x^n)^(1/n),   x = v / vk
tw dx/dt = (1 - pd) - x,  and (1 + kreset) times faster while pd is high
on  = (1 + tanh((x - sen) / sw)) / 2
rdy = V_dd * (1 + tanh((x - srdy) / sw)) / 2,  through 10 kohm
I_dd = iq * (1 - pd)
```

A source's knee runs on its headroom V_dd - V_pin. rho(code) is the trim ladder's designed ratio to
code 8. pd is the pin's level as a smooth logic value (threshold half the supply). The state x stands
for the guard and the wake-up timer together: it empties in power-down, and after pd falls it rises as
1 - exp(-t/tw), so the outputs are released at t = -tw ln(1 - sen) and rdy rises at -tw ln(1 - srdy).
It is continuous in time (ddt only: no timer, cross or transition). itc has the sinks' knee and ripple
and its own temperature law; its line is not stepped in the compliance windows.

| pin | dir | model |
|---|---|---|
| vdd, vss | supply | I_dd besides the outputs |
| trim0..trim3 | in | smooth logic level, rho(code) |
| pd | in | smooth logic level; empties x |
| isnk0, isnk1, isrc0, isrc1, itc | out | I_out, I_itc |
| rdy | out | V_dd or 0 through 10 kohm |

| constant | value |
|---|---|
| kreset | 100 |
| sw | 0.01 |

## Transistor runs

Each run includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST, spice/pb_top.spice and benches/fixture.spice,
with pd held low.

| run | what it does |
|---|---|
| main | one transient from rest at the corner's temperature and supply: windows at trim codes 0 to 15, then code 8 at each supply of 1.70 to 1.95 V in 50 mV steps, then code 8 with isnk0's pin and isrc0's headroom stepped down through 0.5, 0.35, 0.25, 0.2, 0.15, 0.1 and 0.05 V |
| temp_N | one transient at each of -40, -20, 0, 27, 50, 75, 100 and 125 C: code 8, code 0, code 15, then code 8 at 1.7 and 1.95 V |
| ac | the operating point at code 8 and 1 V of ac on the supply |
| wake | code 8, pd high from rest through the 1 us supply ramp, pd falling at 30 us (1 ns edge), 40 us more |

Every run reads itc (its line at 0.9 V) beside the four outputs.

Every window lasts 30 us, since a step of the code or the supply can restart the wake-up timer (the
outputs are dumped for about 9 us at tt and 11 us at ss and 125 C); each window's currents are averaged over its last
4 us, and a window whose two halves differ by more than 0.1% stops the bench. The ac run's operating
point may need gmin stepping, source stepping or a transient op, so that run is kept only if its five
outputs equal the main run's settled code-8 window within 0.1%. Its transient op runs 200 us
(`optran 1 1 1 100n 200u 0`): ngspice's 10 us would end inside the wake-up, the outputs still dumped.

## Fit

Taken in the order of the equations.

| parameters | from |
|---|---|
| vk, n, go of each output family | the compliance windows, as ratios to the 0.9 V window |
| s | each family's static supply slope, from the ac run's lowest frequency |
| kt1, kt2 | code 8 at -40, 0, 50, 100 and 125 C |
| pexp | codes 0, 8 and 15 at the corner's temperature |
| inom, g of each output | every fit window |
| g_r, tp | the first-order ripple that gives the ac run's \|dI/dV\| at 1 MHz and 10 MHz |
| iq | supply current less the sourced outputs, code 8, 0.9 V pins |
| sitc | itc's static supply slope from the ac run, as s |
| kc1, kc2 | itc at code 8 at -40, 0, 50, 100 and 125 C |
| pitc | itc at codes 0, 8 and 15 at the corner's temperature |
| itnom | itc over every fit window |
| tw, sen | the wake run: rdy through half the supply sets tw with srdy = 0.5; isrc0 through half its final value sets sen |

Held out from the fit: codes other than 0, 8 and 15, every supply window, each temperature's codes 0
and 15 and supplies 1.7 and 1.95 V, and code 8 at -20, 27 and 75 C.

## Model runs

The fitted model (`build/model/pb_model.osdi`, every parameter on its `.model` card) runs the same
transients and the `.ac`, then runs of its own. The .va's defaults are this bench's fit at tt; the
defaults run holds them to the transistors.

| run | what it does |
|---|---|
| aggressor | 100 us of a 50 Mb/s PRBS7 digital line on the supply, 0.1 V peak to peak about the corner's supply, 1 ns edges |
| drift | code 8 (and 0 and 15 for the datasheet) from -40 to 125 C in 1 C steps at the corner's supply |
| defaults | the model with its shipped defaults (`.model pbm pb_model`, no parameters): the op at codes 0, 8 and 15 at the corner's supply and temperature |

## Figures

| figure | meaning | source |
|---|---|---|
| agree_pct | worst \|I_model - I_transistors\| / I_transistors over the held-out windows, any of the five outputs (itc included) | model against transistors |
| fit_pct | the same over the fit windows | model against transistors |
| defaults_pct | the same for the defaults run against the main run's settled windows at codes 0, 8 and 15; judged at tt only (row model_defaults), the corner the defaults are fitted at | shipped model against transistors |
| drift_ppm_per_c | code 8: (max - min) / I(27 C) / 165 C, worst of the four main outputs | model |
| aggressor_ripple_pct | peak \|I - I_before\| / I_before at the loads over the aggressor, worst output | model |
| rej_dc_db, rej_1mhz_db, rej_10mhz_db | supply rejection, worst of the four main outputs | model |
| rdy_us | pd falling to rdy rising (half the supply) in the model's wake run | model |
| rdy_tr_us | the same in the transistors' wake run; a fit point, so the two agree by construction | transistors |
| compliance_snk_v, compliance_src_v | lowest sink pin voltage and least source headroom at which the output stays within 1% of its 0.9 V value | model |

Any failed run, unsettled window, or missing or garbled data file prints no figure and exits with
status 1.

## Use

From the project's root, as the sign-off command runs it:

```
python3 -m pucker_bias.model --vdd "$SIGNOFF_VDD" --temp "$SIGNOFF_TEMP" --osdi build/model/pb_model.osdi
```
