import argparse
import json
import math
import os
import sys
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from .spice import (SimError, check_log, check_rails, read_rails, read_table, refuse, run_folder, run_ngspice,
                    thr_columns)

OUTPUTS = ("isnk0", "isnk1", "isrc0", "isrc1", "itc")
SINKS, SOURCES, ITC = (0, 1), (2, 3), 4
MAINS = (0, 1, 2, 3)
CURRENTS = ("i(vl_isnk0)", "i(vl_isnk1)", "i(vl_isrc0)", "i(vl_isrc1)", "i(vl_itc)")
SIGNS = np.array([-1.0, -1.0, 1.0, 1.0, -1.0])  # sinks draw from their 0.9 V line, sources push into it
PINS = ("v(isnk0)", "v(isnk1)", "v(isrc0)", "v(isrc1)", "v(itc)")
NOUT = len(OUTPUTS)
COLUMNS = ("time", *CURRENTS, "i(vsup)", "v(vdd)", *PINS)

CODES = tuple(range(16))
FIT_CODES = (0, 8, 15)
SUPPLIES = (1.70, 1.75, 1.80, 1.85, 1.90, 1.95)
TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)
FIT_TEMPS = (-40, 0, 50, 100, 125)
KNEE_LEVELS = (0.5, 0.35, 0.25, 0.2, 0.15, 0.1, 0.05)   # V: sink pin, source headroom
LINE = 0.9                  # V, the fixture's output lines

T_RAMP = 1e-6               # s, supply ramp from rest
T_FIRST = 30e-6             # s, power-up and the first window
WINDOW = 30e-6              # s, every later window: a code or supply step can drop the outputs for a
                            # full wake-up (about 9 us at tt, 11 us at ss 125 C) before they settle
AVG = 4e-6                  # s, averaged at each window's end
SETTLED = 1e-3              # relative, the two halves of AVG
EDGE_CODE = 1e-9            # s, trim edges
EDGE_V = 1e-6               # s, supply and line steps
T_MAX_STEP = 100e-9         # s
POINTS_FACTOR = 20          # a transient may take this many times T/T_MAX_STEP timepoints
OP_MATCH = 1e-3             # relative, the ac run's operating point against the main run
F_RIPPLE = (1e6, 10e6)      # Hz, the ripple fit's frequencies
AC_POINTS = "dec 10 1 100meg"
# ngspice's transient op runs 10 us by default, shorter than the wake-up timer at ss_cold: it then
# ends with the outputs still dumped. At 50 us they are still 0.27% low there; 200 us settles them.
OPTRAN = "optran 1 1 1 100n 200u 0"

AGGRESSOR_BIT = 20e-9       # s, one bit of the aggressor: a 50 Mb/s digital line
AGGRESSOR_EDGE = 1e-9       # s
AGGRESSOR_SWING = 0.1       # V peak to peak, centred on the corner's supply
AGGRESSOR_START = 2e-6      # s
AGGRESSOR_TIME = 100e-6     # s
AGGRESSOR_STEP = 0.25e-9    # s, max step
AGGRESSOR_SEED = 0x5A       # PRBS7 start state (x^7 + x^6 + 1)
DRIFT_TEMPS = (-40, 125, 1)
DRIFT_CODES = (8, 0, 15)      # code 8 gives the drift; 0 and 15 are drawn in the datasheet
COMPLIANCE = 0.01             # relative drop that bounds the output's range
T_PD = 30e-6                  # s, pd falls after a settled power-down (pd high from the supply ramp)
T_WAKE = 40e-6                # s, run after pd falls: rdy is due within 20 us
WAKE_COLUMNS = ("time", "v(rdy)", "i(vl_isrc0)", "v(vdd)")
WAKE_TAIL = 2e-6              # s, isrc0's final value: its mean over the run's last 2 us

# trim ladder in units of one body: the fixed part, then the segments of bits 0 to 3 (pb_core.spice)
LADDER_FIXED = 8.25
LADDER_SEGMENTS = (0.25, 0.5, 1.0, 2.0)


@dataclass(frozen=True)
class State:
    """One window: trim code, supply source, isnk0's line and isrc0's line (V)."""
    code: int
    vsup: float
    vsnk: float = LINE
    vsrc: float = LINE


@dataclass
class Params:
    """pb_model.va's parameters, names and defaults as in the .va (its fit at tt)."""
    inom: float = 9.9825e-06
    tnom: float = 27.0
    vnom: float = 1.8
    vout0: float = 0.9
    tcr1: float = 3.9e-4
    tcr2: float = 0.93e-6
    kt1: float = -0.000546374
    kt2: float = 2.39772e-06
    pexp: float = 1.11101
    gsnk0: float = 1.00013
    gsnk1: float = 1.00013
    gsrc0: float = 0.999874
    gsrc1: float = 0.999874
    ssnk: float = 0.000776814
    ssrc: float = 0.00380006
    grsnk: float = 0.00840592
    tpsnk: float = 1.59155e-06
    grsrc: float = 0.156817
    tpsrc: float = 1.40023e-08
    vksnk: float = 0.135924
    nksnk: float = 1.0601
    gosnk: float = -0.00101088
    vksrc: float = 0.14794
    nksrc: float = 1
    gosrc: float = -0.00309346
    iq: float = 4.02387e-05
    itnom: float = 9.8702e-06
    kc1: float = -2.72471e-05
    kc2: float = -2.43977e-07
    pitc: float = 1.09652
    sitc: float = 0.000844793
    tw: float = 1.87501e-05
    sen: float = 0.475704
    srdy: float = 0.5

    def gains(self):
        return np.array([self.gsnk0, self.gsnk1, self.gsrc0, self.gsrc1])


# fitted at each corner; the rest keep the .va's values
FITTED = ("inom", "kt1", "kt2", "pexp", "gsnk0", "gsnk1", "gsrc0", "gsrc1", "ssnk", "ssrc", "grsnk",
          "tpsnk", "grsrc", "tpsrc", "vksnk", "nksnk", "gosnk", "vksrc", "nksrc", "gosrc", "iq",
          "itnom", "kc1", "kc2", "pitc", "sitc", "tw", "sen", "srdy")


# the model's equations (the .va's, for the fit)

def ladder(code):
    """Ladder resistance in units of one body: the segments of the bits that are 0 stay in."""
    code = np.asarray(code, dtype=int)
    r = np.full(code.shape, LADDER_FIXED, dtype=float)
    for b, seg in enumerate(LADDER_SEGMENTS):
        r = r + seg * (1 - ((code >> b) & 1))
    return r


def rho(code):
    """R(code) / R(8)."""
    return ladder(code) / ladder(8)


def knee(v, vk, n, go, v0=LINE):
    """Output factor against pin voltage (sinks) or headroom (sources), 1 at v0."""
    def k(x):
        ax = np.maximum(np.abs(x), 1e-6)
        return np.sign(x) * np.tanh(ax ** n) ** (1 / n)
    v = np.asarray(v, dtype=float)
    return (1 + go * (v - v0)) * k(v / vk) / k(v0 / vk)


def core(p, code, temp_c):
    """I_core (A) at a trim code and temperature (C)."""
    tk = np.asarray(temp_c, dtype=float) + 273.15
    tn = p.tnom + 273.15
    dt = tk - tn
    rt = 1 + p.tcr1 * dt + p.tcr2 * dt ** 2
    kt = 1 + p.kt1 * dt + p.kt2 * dt ** 2
    return p.inom * (tk / tn) * kt / (rt * rho(code) ** p.pexp)


def itc_core(p, code, temp_c):
    """itc (A) at a trim code and temperature (C), before supply and knee: its own law."""
    dt = np.asarray(temp_c, dtype=float) - p.tnom
    return p.itnom * (1 + p.kc1 * dt + p.kc2 * dt ** 2) / rho(code) ** p.pitc


def outputs(p, code, temp_c, vdd, vpin):
    """The five output currents (A, positive), shape (n, 5), at DC and awake: V_lp = V_dd."""
    vdd = np.asarray(vdd, dtype=float)
    vpin = np.atleast_2d(np.asarray(vpin, dtype=float))
    ic = core(p, code, temp_c)
    out = np.empty(vpin.shape)
    g = p.gains()
    for k in SINKS:
        out[:, k] = g[k] * ic * (1 + p.ssnk * (vdd - p.vnom)) * knee(vpin[:, k], p.vksnk, p.nksnk, p.gosnk, p.vout0)
    for k in SOURCES:
        h = vdd - vpin[:, k]
        out[:, k] = g[k] * ic * (1 + p.ssrc * (vdd - p.vnom)) * knee(h, p.vksrc, p.nksrc, p.gosrc,
                                                                     p.vnom - p.vout0)
    out[:, ITC] = itc_core(p, code, temp_c) * (1 + p.sitc * (vdd - p.vnom)) * knee(
        vpin[:, ITC], p.vksnk, p.nksnk, p.gosnk, p.vout0)
    return out


def ripple_mag(s, gr, tp, f):
    """|dI/dV| / I of s + gr * (s tp)/(1 + s tp) at frequencies f (Hz)."""
    x = 2j * np.pi * np.asarray(f, dtype=float) * tp
    return np.abs(s + gr * x / (1 + x))


# stimulus

def main_plan(vdd):
    """Windows of the main run at the corner's supply."""
    plan = [State(c, vdd) for c in CODES]
    plan += [State(8, v) for v in SUPPLIES]
    plan += [State(8, vdd)]
    plan += [State(8, vdd, lv, vdd - lv) for lv in KNEE_LEVELS]
    return plan


def temp_plan(vdd):
    """Windows of each temperature's run."""
    return [State(8, vdd), State(0, vdd), State(15, vdd), State(8, SUPPLIES[0]), State(8, SUPPLIES[-1])]


def window_ends(n):
    return [T_FIRST + k * WINDOW for k in range(n)]


def _pwl(values, ends, edge, start=None):
    """PWL points holding values[k] in window k, each change taking `edge` after the window's end;
    with `start`, the first value is ramped to from `start` over T_RAMP."""
    pts = [(0.0, values[0])] if start is None else [(0.0, start), (T_RAMP, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = ends[k - 1]
            pts += [(t, values[k - 1]), (t + edge, values[k])]
    return "[ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in pts) + " ]"


def stimulus(plan):
    """alter lines that load a plan into the deck's sources."""
    ends = window_ends(len(plan))
    lines = [f"alter @vsup[pwl] = {_pwl([s.vsup for s in plan], ends, EDGE_V, start=0.0)}"]
    for b in range(4):
        lines.append(f"alter @vc{b}[pwl] = {_pwl([float(s.code >> b & 1) for s in plan], ends, EDGE_CODE)}")
    lines.append(f"alter @vl_isnk0[pwl] = {_pwl([s.vsnk for s in plan], ends, EDGE_V)}")
    lines.append(f"alter @vl_isrc0[pwl] = {_pwl([s.vsrc for s in plan], ends, EDGE_V)}")
    return lines


def prbs7(n, seed=AGGRESSOR_SEED):
    """n bits of the PRBS7 sequence x^7 + x^6 + 1 from a non-zero 7-bit state."""
    state = seed & 0x7F
    if not state:
        raise ValueError("PRBS7 needs a non-zero start state")
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def aggressor_pwl(vdd):
    """The supply under the digital aggressor: vdd -+ SWING/2 by PRBS7 bits, AGGRESSOR_EDGE edges."""
    n = round(AGGRESSOR_TIME / AGGRESSOR_BIT)
    lo, hi = vdd - AGGRESSOR_SWING / 2, vdd + AGGRESSOR_SWING / 2
    pts, level = [(0.0, vdd), (AGGRESSOR_START, vdd)], vdd
    for k, b in enumerate(prbs7(n)):
        new = hi if b else lo
        t = AGGRESSOR_START + k * AGGRESSOR_BIT
        if new != level:
            pts += [(t, level), (t + AGGRESSOR_EDGE, new)] if k else [(t + AGGRESSOR_EDGE, new)]
            level = new
    t_end = AGGRESSOR_START + n * AGGRESSOR_BIT
    pts += [(t_end, level), (t_end + AGGRESSOR_EDGE, vdd)]
    return pts


# decks

def _control_head(columns):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(columns)]


THR = thr_columns()          # pb_thr's chain and ithr, for the rails check of the transistor runs


def thr_name(out):
    """The rails check's data file beside a run's own."""
    return out.replace(".dat", "_thr.dat")


def _tran(plan, temp, out, thr=False):
    stop = window_ends(len(plan))[-1]
    return [f"option temp={temp:g}", *stimulus(plan), "delete all",
            f"stop after {POINTS_FACTOR * round(stop / T_MAX_STEP)}",
            f"tran 10n {stop:.9g} 0 {T_MAX_STEP:g} uic",
            f"wrdata {out} " + " ".join(COLUMNS[1:]),
            *([f"wrdata {thr_name(out)} " + " ".join(THR)] if thr else [])]


def wake_tran(out, vdd, thr=False):
    """pd high from rest through the supply ramp, falling at T_PD; code 8; pd back low afterwards."""
    stop = T_PD + T_WAKE
    return [f"alter @vsup[pwl] = [ 0 0 {T_RAMP:g} {vdd:.9g} ]",
            *[f"alter @vc{b}[pwl] = [ 0 {8 >> b & 1} ]" for b in range(4)],
            f"alter @vcpd[pwl] = [ 0 1 {T_PD:.9g} 1 {T_PD + EDGE_CODE:.9g} 0 ]", "delete all",
            f"stop after {POINTS_FACTOR * round(stop / T_MAX_STEP)}",
            f"tran 10n {stop:.9g} 0 {T_MAX_STEP:g} uic",
            f"wrdata {out} " + " ".join(WAKE_COLUMNS[1:]),
            *([f"wrdata {thr_name(out)} " + " ".join(THR)] if thr else []),
            "alter @vcpd[pwl] = [ 0 0 ]"]


def _sources():
    # dc values: code 8 at the corner's supply, for the .op and .ac; transients load PWLs by alter
    return ["Vsup vsup 0 dc {vdd} ac 1", "Vc0 c0 0 dc 0", "Vc1 c1 0 dc 0", "Vc2 c2 0 dc 0", "Vc3 c3 0 dc 1",
            "Vcpd cpd 0 dc 0"]


def transistor_deck(folder, includes, vdd, temp):
    """The transients of the fit and held-out windows."""
    lines = ["* pucker-bias model fit: transistor transients", *[f".include {f}" for f in includes],
             "xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top", *_sources(),
             *_control_head(COLUMNS[1:] + THR[1:])]
    lines += _tran(main_plan(vdd), temp, "main.dat", thr=True)
    for k, t in enumerate(TEMPS):
        lines += _tran(temp_plan(vdd), t, f"temp_{k}.dat", thr=True)
    lines += [f"option temp={temp:g}", "save " + " ".join(WAKE_COLUMNS[1:] + THR[1:]),
              *wake_tran("wake.dat", vdd, thr=True)]
    lines += [".endc", ".end"]
    deck = Path(folder) / "model_tr.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


AC_COLUMNS = ("frequency", "re0", "im0", "re1", "im1", "re2", "im2", "re3", "im3", "re4", "im4")
OP_COLUMNS = ("vddop", "i0", "i1", "i2", "i3", "i4")


def _op_control(prefix):
    return ["op", "let vddop = v(vdd)", *[f"let i{k} = {CURRENTS[k]}" for k in range(NOUT)],
            f"wrdata {prefix}_op.dat " + " ".join(OP_COLUMNS)]


def _ac_control(prefix, thr=False):
    lines = [*_op_control(prefix),
             *([f"wrdata {prefix}_op_thr.dat " + " ".join(THR)] if thr else []),
             f"ac {AC_POINTS}"]
    for k in range(NOUT):
        lines += [f"let re{k} = real({CURRENTS[k]})", f"let im{k} = imag({CURRENTS[k]})"]
    lines.append(f"wrdata {prefix}_ac.dat " + " ".join(AC_COLUMNS[1:]))
    return lines


def ac_deck(folder, includes):
    lines = ["* pucker-bias model fit: transistor operating point and supply ac",
             *[f".include {f}" for f in includes],
             "xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top", *_sources(),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTRAN,
             *_ac_control("tr", thr=True), ".endc", ".end"]
    deck = Path(folder) / "model_ac.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def model_line(p):
    """The .model card: p's values, or none (the .va's defaults) for p None."""
    if p is None:
        return ".model pbm pb_model"
    values = " ".join(f"{f.name}={getattr(p, f.name):.10g}" for f in fields(p))
    return f".model pbm pb_model {values}"


def _model_head(title, osdi, fixture, p, vdd, temp):
    return [f"* pucker-bias model: {title}", f".param vdd={vdd:.9g}", f".temp {temp:g}", f".include {fixture}",
            "Nmod vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pbm", model_line(p),
            *_sources(),
            ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def model_deck(folder, osdi, fixture, p, vdd, temp):
    """The fitted model: the same transients, the .ac, the fine temperature sweep, the aggressor."""
    lines = [*_model_head("pb_model.va with the fitted parameters", osdi, fixture, p, vdd, temp),
             "save " + " ".join(COLUMNS[1:])]
    lines += _tran(main_plan(vdd), temp, "mod_main.dat")
    for k, t in enumerate(TEMPS):
        lines += _tran(temp_plan(vdd), t, f"mod_temp_{k}.dat")
    lines += [f"option temp={temp:g}", "save " + " ".join(WAKE_COLUMNS[1:]), *wake_tran("mod_wake.dat", vdd)]
    lines += ["save " + " ".join(COLUMNS[1:]), "delete all", *_ac_control("mod")]
    for code in DRIFT_CODES:
        lines += [f"alter @vc{b}[dc] = {code >> b & 1}" for b in range(4)]
        lines += [f"dc temp {DRIFT_TEMPS[0]} {DRIFT_TEMPS[1]} {DRIFT_TEMPS[2]}",
                  f"wrdata mod_drift_c{code}.dat " + " ".join(CURRENTS)]
    lines += [".endc", ".end"]
    deck = Path(folder) / "model_va.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def defaults_deck(folder, osdi, fixture, vdd, temp):
    """The compiled model as shipped, a .model card with no parameters: the op at each of FIT_CODES."""
    lines = _model_head("pb_model.va with its own defaults", osdi, fixture, None, vdd, temp)
    for code in FIT_CODES:
        lines += [f"alter @vc{b}[dc] = {code >> b & 1}" for b in range(4)]
        lines += _op_control(f"def_c{code}")
    lines += [".endc", ".end"]
    deck = Path(folder) / "model_defaults.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def aggressor_deck(folder, osdi, fixture, p, vdd, temp):
    """The fitted model at code 8 under the digital aggressor on the supply."""
    agg = aggressor_pwl(vdd)
    stop = agg[-1][0] + 1e-6
    pts = [f"{t:.9g} {v:.9g}" for t, v in agg]
    lines = ["* pucker-bias model: the digital aggressor on the supply",
             f".param vdd={vdd:.9g}", f".temp {temp:g}", f".include {fixture}",
             "Nmod vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pbm", model_line(p),
             "Vsup vsup 0 pwl("]
    lines += ["+ " + " ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
    lines += ["+ )", "Vc0 c0 0 0", "Vc1 c1 0 0", "Vc2 c2 0 0", "Vc3 c3 0 1", "Vcpd cpd 0 0",
              ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(CURRENTS),
              f"stop after {POINTS_FACTOR * round(stop / AGGRESSOR_STEP)}",
              f"tran 1n {stop:.9g} 0 {AGGRESSOR_STEP:g}",
              "wrdata mod_aggressor.dat " + " ".join(CURRENTS), ".endc", ".end"]
    deck = Path(folder) / "model_aggressor.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# reading

@dataclass
class Windows:
    """Window means of one run: currents (n, 5) positive, supply current, v(vdd), pins (n, 5)."""
    cur: np.ndarray
    isup: np.ndarray
    vdd: np.ndarray
    pin: np.ndarray


def _mean(t, y, a, b):
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(tt)) / (b - a))


def windows(data, n, name):
    """Window means of a wrdata table of COLUMNS over n windows; fails on an unsettled current."""
    t = np.asarray(data["time"], dtype=float)
    ends = window_ends(n)
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise SimError(f"{name}: time is not finite and increasing")
    if t[-1] < ends[-1] * (1 - 1e-9):
        raise SimError(f"{name}: the run stops at {t[-1] * 1e6:.2f} us, before its last window ends "
                       f"at {ends[-1] * 1e6:.2f} us")
    for c in COLUMNS[1:]:
        if not np.all(np.isfinite(data[c])):
            raise SimError(f"{name}: {c} is not finite")
    cur, isup, vdd, pin = np.zeros((n, NOUT)), np.zeros(n), np.zeros(n), np.zeros((n, NOUT))
    for w, end in enumerate(ends):
        for k, c in enumerate(CURRENTS):
            y = SIGNS[k] * np.asarray(data[c])
            first, second = _mean(t, y, end - AVG, end - AVG / 2), _mean(t, y, end - AVG / 2, end)
            if abs(second - first) > SETTLED * abs(second):
                raise SimError(f"{name}: {OUTPUTS[k]} in window {w} is not settled "
                               f"({first * 1e6:.4f} then {second * 1e6:.4f} uA)")
            cur[w, k] = second
            pin[w, k] = _mean(t, np.asarray(data[PINS[k]]), end - AVG / 2, end)
        vdd[w] = _mean(t, np.asarray(data["v(vdd)"]), end - AVG / 2, end)
        isup[w] = -_mean(t, np.asarray(data["i(vsup)"]), end - AVG / 2, end)
    return Windows(cur, isup, vdd, pin)


def _read_op(path, columns=OP_COLUMNS):
    """An .op's wrdata: a scale column whose name ngspice picks, then columns, one row."""
    try:
        lines = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    except OSError as exc:
        raise SimError(f"data file {Path(path).name} cannot be read: {exc.strerror}") from None
    if len(lines) != 2 or [c.lower() for c in lines[0][1:]] != list(columns) or len(lines[1]) != len(lines[0]):
        raise SimError(f"data file {Path(path).name}: not one row of {' '.join(columns)}")
    try:
        row = [float(x) for x in lines[1][1:]]
    except ValueError:
        raise SimError(f"data file {Path(path).name} is garbled") from None
    return {c: np.array([v]) for c, v in zip(columns, row)}


def settled_mask(t, n):
    """The points inside the averaging span at the end of each of n windows."""
    t = np.asarray(t, dtype=float)
    return np.any([(t > e - AVG) & (t <= e) for e in window_ends(n)], axis=0)


def check_thr(folder, vdd, lim):
    """The rails check on the transistor runs: pb_thr's chain and ithr inside the rails at every point
    of every transient and at the ac run's operating point; nd and ithr's diode inside their bands
    over each window's averaging span, the wake run's last WAKE_TAIL and the operating point."""
    folder = Path(folder)
    runs = [("main.dat", len(main_plan(vdd)))] + [(f"temp_{k}.dat", len(temp_plan(vdd))) for k in range(len(TEMPS))]
    for out, n in runs:
        d = read_table(folder / thr_name(out), ("time", *THR))
        check_rails(d["time"], d, lim, band=settled_mask(d["time"], n), name=out.replace(".dat", ""))
    d = read_table(folder / thr_name("wake.dat"), ("time", *THR))
    check_rails(d["time"], d, lim, band=d["time"] > d["time"][-1] - WAKE_TAIL, name="wake")
    d = _read_op(folder / "tr_op_thr.dat", [c.lower() for c in THR])
    d = {c: d[c.lower()] for c in THR}
    check_rails(np.zeros(1), d, lim, band=np.ones(1, bool), name="the ac run's operating point")


def _first_rise(t, y, level, after):
    """First time after `after` that y rises through level (linear interpolation), or None."""
    k = np.nonzero((t[1:] > after) & (y[:-1] < level) & (y[1:] >= level))[0]
    if not len(k):
        return None
    j = int(k[0])
    return float(t[j] + (level - y[j]) / (y[j + 1] - y[j]) * (t[j + 1] - t[j]))


def wake_times(t, rdy, isrc, vdd, t_pd=T_PD):
    """(t_en, t_rdy) in s after pd falls at t_pd: isrc0 through half its final value (its mean over
    the last WAKE_TAIL), rdy through half the supply. Fails unless both are low when pd falls, rise
    once after it, and end high."""
    t, rdy, isrc, vdd = (np.asarray(a, dtype=float) for a in (t, rdy, isrc, vdd))
    if not (len(t) == len(rdy) == len(isrc) == len(vdd)) or len(t) < 10:
        raise SimError("wake: columns of unequal length or too few points")
    if not all(np.all(np.isfinite(a)) for a in (t, rdy, isrc, vdd)) or np.any(np.diff(t) <= 0):
        raise SimError("wake: data not finite or time not increasing")
    if not t[0] < t_pd < t[-1] - WAKE_TAIL:
        raise SimError(f"wake: the run does not span pd falling at {t_pd * 1e6:g} us and its tail")
    final = _mean(t, isrc, t[-1] - WAKE_TAIL, t[-1])
    half = vdd[-1] / 2
    at_pd = lambda y: float(np.interp(t_pd, t, y))
    if final <= 0 or at_pd(isrc) > 0.5 * final or at_pd(rdy) > half or rdy[-1] < half:
        raise SimError("wake: isrc0 and rdy are not low when pd falls and high at the end")
    t_en, t_rdy = _first_rise(t, isrc, 0.5 * final, t_pd), _first_rise(t, rdy, half, t_pd)
    if t_en is None or t_rdy is None:
        raise SimError("wake: isrc0 or rdy never rises after pd falls")
    return t_en - t_pd, t_rdy - t_pd


def fit_wake(t_en, t_rdy, srdy=0.5):
    """(tw, sen, srdy) of the model's wake state x = 1 - exp(-t/tw): rdy at x = srdy, the outputs at
    x = sen."""
    if not (0 < t_en < t_rdy and math.isfinite(t_rdy)):
        raise SimError(f"wake fit: the outputs at {t_en * 1e6:.3f} us and rdy at {t_rdy * 1e6:.3f} us "
                       "are not in that order after pd falls")
    tw = -t_rdy / math.log(1 - srdy)
    return tw, 1 - math.exp(-t_en / tw), srdy


def read_wake(path):
    d = read_table(path, WAKE_COLUMNS)
    return wake_times(d["time"], d["v(rdy)"], SIGNS[2] * d["i(vl_isrc0)"], d["v(vdd)"])


def read_ac(prefix, folder):
    """(vdd, dc currents (5,), frequencies, complex dI/dV (n, 5)) of an op + ac run."""
    op = _read_op(Path(folder) / f"{prefix}_op.dat")
    ac = read_table(Path(folder) / f"{prefix}_ac.dat", AC_COLUMNS)
    idc = np.array([SIGNS[k] * op[f"i{k}"][0] for k in range(NOUT)])
    h = np.stack([SIGNS[k] * (ac[f"re{k}"] + 1j * ac[f"im{k}"]) for k in range(NOUT)], axis=1)
    f = ac["frequency"]
    if np.any(idc <= 0) or not np.all(np.isfinite(h)) or np.any(np.diff(f) <= 0):
        raise SimError(f"{prefix} ac: outputs not positive or the data not finite")
    return float(op["vddop"][0]), idc, f, h


def read_defaults(folder):
    """The shipped model's five outputs (A, positive) at each of FIT_CODES, shape (3, 5)."""
    cur = []
    for code in FIT_CODES:
        op = _read_op(Path(folder) / f"def_c{code}_op.dat")
        i = np.array([SIGNS[k] * op[f"i{k}"][0] for k in range(NOUT)])
        if not np.all(np.isfinite(i)) or np.any(i <= 0):
            raise SimError(f"defaults: an output at code {code} is not positive and finite")
        cur.append(i)
    return np.array(cur)


def defaults_agreement(main_cur, dflt):
    """(defaults_pct, code, output index) of the shipped model's ops dflt (3, 5) at FIT_CODES against the
    main run's windows main_cur, whose first 16 are codes 0 to 15 at the corner's supply."""
    main_cur = np.asarray(main_cur, float)
    if main_cur.ndim != 2 or len(main_cur) < len(CODES):
        raise SimError("defaults: the main run has fewer windows than trim codes")
    pct, w, k = agreement(main_cur[list(FIT_CODES)], dflt, np.ones(len(FIT_CODES), bool))
    return pct, FIT_CODES[w], k


def check_aided_log(text, name):
    """check_log, except that the .op may be found by gmin stepping, source stepping or ngspice's
    transient op; any other message, or a transient op that does not finish, voids the run. The
    caller then holds the .op's outputs to the main run's settled code-8 window (OP_MATCH)."""
    aids = ("starting dynamic gmin", "dynamic gmin stepping failed", "dynamic gmin stepping completed",
            "starting true gmin", "true gmin stepping failed", "true gmin stepping completed",
            "starting source stepping", "source stepping failed", "source stepping completed",
            "transient op started", "transient op finished successfully")
    kept = [ln for ln in text.splitlines() if not any(a in ln.lower() for a in aids)]
    check_log("\n".join(kept), name)


# the fit

@dataclass
class Data:
    """Transistor (or model) windows: the main run and one run per temperature."""
    main: Windows
    temps: list


def fit_knee(v, y, v0):
    """(vk, n, go) of knee() through ratios y = I(v) / I(v[0]): v[0] is the reference window (0.9 V on
    the line), v[1] the highest knee level. For each (vk, n) of a grid, go is the value that puts the
    curve through v[1]; the grid point of least worst error over all levels wins."""
    v, y = np.asarray(v, dtype=float), np.asarray(y, dtype=float)
    if len(v) < 4 or len(v) != len(y) or not np.all(np.isfinite(y)) or np.any(y <= 0) \
            or np.any(np.diff(v) >= 0):
        raise SimError("knee fit: needs the reference and three falling levels with positive currents")
    def search(vks, ns):
        vk = vks[:, None]
        best = None
        for n in ns:
            shape = knee(v[None, :], vk, n, 0.0, v0)
            shape = shape / shape[:, :1]
            # y1 / shape1 = (1 + go (v1 - v0)) / (1 + go (v_ref - v0))
            r = y[1] / shape[:, 1]
            go = (r - 1) / (v[1] - v0 - r * (v[0] - v0))
            pred = shape * (1 + go[:, None] * (v[None, :] - v0)) / (1 + go[:, None] * (v[0] - v0))
            err = np.max(np.abs(pred / y[None, :] - 1), axis=1)
            j = int(np.argmin(err))
            if best is None or err[j] < best[0]:
                best = (float(err[j]), float(vk[j, 0]), float(n), float(go[j]))
        return best

    # a coarse grid, then two finer ones about its best point
    _, vk, n, go = search(np.geomspace(0.01, 1.0, 401), np.linspace(1.0, 6.0, 101))
    for span_vk, span_n in ((1.03, 0.06), (1.002, 0.004)):
        _, vk, n, go = search(np.geomspace(vk / span_vk, vk * span_vk, 81),
                              np.linspace(max(1.0, n - span_n), n + span_n, 41))
    return vk, n, go


def fit_ripple(s, f, a):
    """(g_r, tp) so that ripple_mag(s, g_r, tp) equals a at the two frequencies f (first order);
    where no first-order curve passes both, the geometric mean of the two at both."""
    (f1, f2), (a1, a2) = f, a
    if not (f2 > f1 > 0 and a1 > 0 and a2 > 0 and math.isfinite(s)):
        raise SimError("ripple fit: needs two rising frequencies and two magnitudes")
    s_ = s if abs(s) > 1e-12 else 1e-12
    m1, m2 = a1 / abs(s_), a2 / abs(s_)
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    # |(1 + j w tz)/(1 + j w tp)|^2 = m^2  ->  w^2 u - m^2 w^2 v = m^2 - 1, u = tz^2, v = tp^2
    mat = np.array([[w1 ** 2, -(m1 ** 2) * w1 ** 2], [w2 ** 2, -(m2 ** 2) * w2 ** 2]])
    u, v = np.linalg.solve(mat, [m1 ** 2 - 1, m2 ** 2 - 1])
    if u >= 0 and v > 0:
        tp, tz = math.sqrt(v), math.sqrt(u)
    else:
        tp = 10 / w1
        tz = math.sqrt(m1 * m2) * tp
    return s_ * (tz / tp - 1), tp


def points(data, vdd, temp):
    """Every window as (code, temp, vdd, pin, cur, fit, held, label, group); group is one of code,
    supply, knee (the main run) and temp (the temperature runs). The fit takes codes FIT_CODES, the
    0.9 V window before the knee steps, and code 8 at FIT_TEMPS; the knee steps serve the knee alone."""
    rows = []
    n_supply = len(CODES) + len(SUPPLIES)
    for k, st in enumerate(main_plan(vdd)):
        group = "code" if k < len(CODES) else "supply" if k < n_supply else "knee"
        is_fit = (group == "code" and st.code in FIT_CODES) or k == n_supply
        held = not is_fit and group != "knee"
        rows.append((st.code, temp, data.main.vdd[k], data.main.pin[k], data.main.cur[k], is_fit, held,
                     f"{temp:g} C, code {st.code}, supply {st.vsup:g} V" +
                     (f", isnk0 line {st.vsnk:g} V, isrc0 line {st.vsrc:g} V" if k > n_supply else ""), group))
    for t, w in zip(TEMPS, data.temps):
        for k, st in enumerate(temp_plan(vdd)):
            is_fit = k == 0 and t in FIT_TEMPS
            rows.append((st.code, t, w.vdd[k], w.pin[k], w.cur[k], is_fit, not is_fit,
                         f"{t:g} C, code {st.code}, supply {st.vsup:g} V", "temp"))
    return rows


def dc_slope(p, temp, vdd, pin, dv=1e-3):
    """dI/dV / I of each output at code 8 with the pins held (central difference of outputs())."""
    pin = np.asarray(pin, dtype=float)[None, :]
    up, dn, mid = (outputs(p, 8, temp, vdd + d, pin)[0] for d in (dv, -dv, 0.0))
    return (up - dn) / (2 * dv) / mid


def fit(data, ac, vdd, temp):
    """Fitted Params from transistor windows and the ac run (vdd_op, idc, f, h)."""
    p = Params()
    m = data.main
    plan = main_plan(vdd)
    i_ref = len(CODES) + len(SUPPLIES)
    knees = list(range(i_ref, len(plan)))

    # knee of each family: isnk0 against its pin, isrc0 against its headroom
    p.vksnk, p.nksnk, p.gosnk = fit_knee(m.pin[knees, 0], m.cur[knees, 0] / m.cur[i_ref, 0], p.vout0)
    p.vksrc, p.nksrc, p.gosrc = fit_knee(m.vdd[knees] - m.pin[knees, 2], m.cur[knees, 2] / m.cur[i_ref, 2],
                                         p.vnom - p.vout0)

    # static supply slope of each family: the ac's dI/dV / I at its lowest frequency, less what the
    # knee adds through the pin (a source's headroom moves with the supply)
    _, idc, f, hh = ac
    s_ac = np.real(hh[0]) / idc
    p.ssnk = p.ssrc = p.sitc = 0.0
    s_knee = dc_slope(p, temp, m.vdd[i_ref], m.pin[i_ref])
    p.ssnk = float(np.mean((s_ac - s_knee)[list(SINKS)]))
    p.ssrc = float(np.mean((s_ac - s_knee)[list(SOURCES)]))
    p.sitc = float((s_ac - s_knee)[ITC])

    # temperature: code 8 at the fit temperatures, the PTAT, resistor, supply and knee factors divided out
    p.kt1 = p.kt2 = 0.0
    unit = replace(p, inom=1.0, gsnk0=1.0, gsnk1=1.0, gsrc0=1.0, gsrc1=1.0)
    ts = [t for t in TEMPS if t in FIT_TEMPS]
    ws = [data.temps[TEMPS.index(t)] for t in ts]
    kt = []
    for k in range(4):
        y = np.array([w.cur[0, k] / outputs(unit, 8, t, w.vdd[0], w.pin[0])[0, k] for t, w in zip(ts, ws)])
        a2, a1, a0 = np.polyfit(np.array(ts, dtype=float) - p.tnom, y, 2)
        kt.append((a1 / a0, a2 / a0))
    p.kt1, p.kt2 = (float(x) for x in np.mean(kt, axis=0))

    # current against the ladder ratio: codes 0 and 15 against code 8, corner temperature
    num = den = 0.0
    for c in FIT_CODES:
        if c == 8:
            continue
        lr = math.log(float(rho(c)))
        for k in range(4):
            num += -math.log(m.cur[c, k] / m.cur[8, k]) * lr
            den += lr * lr
    p.pexp = num / den

    # inom and each output's ratio over every fit window
    rows = [r for r in points(data, vdd, temp) if r[5]]
    unit = replace(p, inom=1.0, gsnk0=1.0, gsnk1=1.0, gsrc0=1.0, gsrc1=1.0)
    ratio = np.array([r[4] / outputs(unit, r[0], r[1], r[2], r[3])[0] for r in rows])
    g = np.mean(ratio[:, list(MAINS)], axis=0)
    p.inom = float(np.mean(g))
    p.gsnk0, p.gsnk1, p.gsrc0, p.gsrc1 = (float(x) for x in g / p.inom)

    # itc by its own law: temperature from code 8 at the fit temperatures, then its code exponent,
    # then its scale over every fit window
    p.kc1 = p.kc2 = 0.0
    p.pitc = p.itnom = 1.0
    y = np.array([w.cur[0, ITC] / outputs(p, 8, t, w.vdd[0], w.pin[0])[0, ITC] for t, w in zip(ts, ws)])
    a2, a1, a0 = np.polyfit(np.array(ts, dtype=float) - p.tnom, y, 2)
    p.kc1, p.kc2 = float(a1 / a0), float(a2 / a0)
    lr = [math.log(float(rho(c))) for c in FIT_CODES if c != 8]
    li = [-math.log(m.cur[c, ITC] / m.cur[8, ITC]) for c in FIT_CODES if c != 8]
    p.pitc = float(np.dot(lr, li) / np.dot(lr, lr))
    p.itnom = 1.0
    p.itnom = float(np.mean([r[4][ITC] / outputs(p, r[0], r[1], r[2], r[3])[0, ITC] for r in rows]))

    # ripple of each family at the two frequencies, on top of the whole dc slope
    rel = np.abs(hh) / idc[None, :]
    slope = dc_slope(p, temp, m.vdd[i_ref], m.pin[i_ref])
    for fam, g_name, t_name in ((SINKS, "grsnk", "tpsnk"), (SOURCES, "grsrc", "tpsrc")):
        a = [float(np.mean([np.interp(math.log(fr), np.log(f), rel[:, k]) for k in fam])) for fr in F_RIPPLE]
        gr, tp = fit_ripple(float(np.mean(slope[list(fam)])), F_RIPPLE, a)
        setattr(p, g_name, gr)
        setattr(p, t_name, tp)

    # supply current less the sourced outputs
    p.iq = float(m.isup[i_ref] - m.cur[i_ref, 2] - m.cur[i_ref, 3])
    return p


def compliance(p, drop=COMPLIANCE):
    """(sink pin voltage, source headroom) at which knee() has fallen by `drop` from 0.9 V (bisection)."""
    out = []
    for vk, n, go, v0 in ((p.vksnk, p.nksnk, p.gosnk, p.vout0), (p.vksrc, p.nksrc, p.gosrc, p.vnom - p.vout0)):
        lo, hi = 1e-4, v0
        if knee(hi, vk, n, go, v0) < 1 - drop or knee(lo, vk, n, go, v0) > 1 - drop:
            raise SimError("compliance: the knee does not cross its bound between 0 and 0.9 V")
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if knee(mid, vk, n, go, v0) >= 1 - drop else (mid, hi)
        out.append(hi)
    return tuple(out)


def agreement(tr_cur, mod_cur, held):
    """(agree_pct, index of the worst window, index of its output) over the held-out windows."""
    tr_cur, mod_cur, held = np.asarray(tr_cur, float), np.asarray(mod_cur, float), np.asarray(held, bool)
    if tr_cur.shape != mod_cur.shape or tr_cur.ndim != 2 or tr_cur.shape[1] != NOUT or len(held) != len(tr_cur):
        raise SimError("agreement: transistor and model tables differ in shape")
    if not held.any():
        raise SimError("agreement: no held-out window")
    if np.any(tr_cur[held] <= 0) or not np.all(np.isfinite(mod_cur[held])):
        raise SimError("agreement: a held-out current is not positive and finite")
    err = np.abs(mod_cur / np.where(tr_cur > 0, tr_cur, 1) - 1) * 100
    err[~held] = -1
    w, k = np.unravel_index(int(np.argmax(err)), err.shape)
    return float(err[w, k]), int(w), int(k)


def drift_ppm(temps, cur):
    """Box drift (ppm/C) of the worst output over a temperature sweep: (max - min) / I(27 C) / span."""
    temps, cur = np.asarray(temps, float), np.asarray(cur, float)
    if cur.ndim != 2 or len(temps) != len(cur) or len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise SimError("drift: the temperature sweep is not a rising table")
    if not (temps[0] <= 27 <= temps[-1]) or np.any(cur <= 0):
        raise SimError("drift: the sweep misses 27 C or a current is not positive")
    ref = np.array([np.interp(27.0, temps, cur[:, k]) for k in range(cur.shape[1])])
    span = temps[-1] - temps[0]
    return float(np.max((cur.max(axis=0) - cur.min(axis=0)) / ref / span * 1e6))


def ripple_pct(t, cur, t_start):
    """Peak |I - I_before| / I_before (%), worst output; I_before is the mean before t_start."""
    t, cur = np.asarray(t, float), np.asarray(cur, float)
    before = t < t_start
    if before.sum() < 2 or (~before).sum() < 2:
        raise SimError("aggressor: the run does not span the aggressor's start")
    i0 = cur[before].mean(axis=0)
    if np.any(i0 <= 0):
        raise SimError("aggressor: an output is not positive before the aggressor")
    return float(np.max(np.abs(cur[~before] - i0) / i0) * 100)


def rejection_db(vdd, idc, f, h, at):
    """20 log10((dV/V)/(dI/I)) of the worst output at frequencies `at` (by interpolation in log f)."""
    rel = np.abs(h) / idc[None, :]
    out = []
    for fr in at:
        worst = max(np.interp(math.log(fr), np.log(f), rel[:, k]) for k in MAINS)
        out.append(20 * math.log10(1 / vdd / worst))
    return out


# the bench

def read_runs(folder, vdd, prefix=""):
    d = read_table(Path(folder) / f"{prefix}main.dat", COLUMNS)
    main = windows(d, len(main_plan(vdd)), f"{prefix}main")
    temps = []
    for k, t in enumerate(TEMPS):
        d = read_table(Path(folder) / f"{prefix}temp_{k}.dat", COLUMNS)
        temps.append(windows(d, len(temp_plan(vdd)), f"{prefix}temp {t:g} C"))
    return Data(main, temps)


def say(line, stream=None):
    """An information line: never in the figure form 'name = number'."""
    print(line.replace(" = ", " is "), file=stream or sys.stdout)


def run(folder, root, header, netlist, osdi, vdd, temp, timeout):
    folder = Path(folder)
    top, fixture = root / "spice" / "pb_top.spice", root / "benches" / "fixture.spice"
    for f in (header, netlist, top, fixture, osdi):
        if not Path(f).is_file():
            raise SimError(f"missing file {f}")
    for f in folder.glob("*.dat"):
        f.unlink()
    includes = [header, netlist, top, fixture]
    lim = read_rails(root / "benches" / "rails.ctl")
    run_ngspice(transistor_deck(folder, includes, vdd, temp), timeout)
    tr = read_runs(folder, vdd)
    deck = ac_deck(folder, includes)
    run_ngspice(deck, timeout, check=check_aided_log)
    ac = read_ac("tr", folder)
    check_thr(folder, vdd, lim)
    i8 = tr.main.cur[8]
    if np.any(np.abs(ac[1] / i8 - 1) > OP_MATCH):
        raise SimError("the ac run's operating point is not the transient's: outputs "
                       + " ".join(f"{x * 1e6:.4f}" for x in ac[1]) + " uA against "
                       + " ".join(f"{x * 1e6:.4f}" for x in i8) + " uA")
    p = fit(tr, ac, vdd, temp)
    wake_tr = read_wake(folder / "wake.dat")
    p.tw, p.sen, p.srdy = fit_wake(*wake_tr)
    run_ngspice(model_deck(folder, osdi, fixture, p, vdd, temp), timeout)
    run_ngspice(aggressor_deck(folder, osdi, fixture, p, vdd, temp), timeout)
    mod = read_runs(folder, vdd, "mod_")
    mac = read_ac("mod", folder)
    dr = {c: read_table(folder / f"mod_drift_c{c}.dat", ("temp-sweep", *CURRENTS)) for c in DRIFT_CODES}
    ag = read_table(folder / "mod_aggressor.dat", ("time", *CURRENTS))
    wake_mod = read_wake(folder / "mod_wake.dat")
    run_ngspice(defaults_deck(folder, osdi, fixture, vdd, temp), timeout)
    dflt = read_defaults(folder)
    return tr, ac, p, mod, mac, dr, ag, (wake_tr, wake_mod), dflt


def stack(data):
    cur = [data.main.cur] + [w.cur for w in data.temps]
    return np.concatenate(cur)


def record(path, vdd, temp, rows, p, tr, mod, ac, mac, dr):
    """The run's tables for doc/plots (make plots): windows, ac and the fine temperature sweeps."""
    tr_cur, mod_cur = stack(tr), stack(mod)
    def acj(x):
        return {"vdd": x[0], "idc": list(x[1]), "f": list(x[2]), "mag": np.abs(x[3]).tolist()}
    out = {"vdd": vdd, "temp": temp, "params": asdict(p),
           "windows": [{"code": r[0], "temp": r[1], "fit": r[5], "held": r[6],
                        "label": r[7], "group": r[8], "supply": float(r[2]),
                        "pin": [float(x) for x in r[3]], "tr": list(tr_cur[j]), "model": list(mod_cur[j])}
                       for j, r in enumerate(rows)],
           "ac": {"tr": acj(ac), "model": acj(mac)},
           "drift": {str(code): {"temp": list(d["temp-sweep"]),
                                 "model": [list(SIGNS[j] * d[c]) for j, c in enumerate(CURRENTS)]}
                     for code, d in dr.items()}}
    Path(path).write_text(json.dumps(out, default=float))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m pucker_bias.model",
                                 description="Fit the Verilog-A model to the transistors at one corner "
                                             "and hold it to points that the fit did not use (doc/model.md).")
    ap.add_argument("--vdd", type=float, required=True, help="the corner's supply in volts (no default)")
    ap.add_argument("--temp", type=float, required=True, help="the corner's temperature in C (no default)")
    ap.add_argument("--root", default=".", help="the project's root (default: the working directory)")
    ap.add_argument("--osdi", default="build/model/pb_model.osdi", help="the compiled model, from the root")
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else a temporary folder)")
    ap.add_argument("--timeout", type=float, default=1800, help="seconds for one ngspice run")
    a = ap.parse_args(argv)
    try:
        if not (math.isfinite(a.vdd) and a.vdd > 0) or not math.isfinite(a.temp):
            raise SimError(f"--vdd {a.vdd} V or --temp {a.temp} C is not a corner")
        root = Path(a.root).resolve()
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        with run_folder(a.dir, "model_") as folder:
            tr, ac, p, mod, mac, dr, ag, wake, dflt = run(folder, root, Path(header).resolve(), Path(netlist).resolve(),
                                              (root / a.osdi).resolve(), a.vdd, a.temp, a.timeout)
            rows = points(tr, a.vdd, a.temp)
            record(folder / "model.json", a.vdd, a.temp, rows, p, tr, mod, ac, mac, dr)
        fit_mask = np.array([r[5] for r in rows])
        held = np.array([r[6] for r in rows])
        tr_cur, mod_cur = stack(tr), stack(mod)
        mirror = np.concatenate([outputs(p, r[0], r[1], r[2], r[3]) for r in
                                 points(mod, a.vdd, a.temp)])
        miss = np.max(np.abs(mirror / mod_cur - 1))
        if miss > 1e-4:
            raise SimError(f"the compiled model differs from the fit's equations by {miss * 100:.3f}%")
        agree, w, k = agreement(tr_cur, mod_cur, held)
        fit_pct, wf, kf = agreement(tr_cur, mod_cur, fit_mask)
        dflt_pct, cd, kd = defaults_agreement(tr.main.cur, dflt)
        d8 = dr[8]
        drift = drift_ppm(d8["temp-sweep"], np.stack([SIGNS[j] * d8[CURRENTS[j]] for j in MAINS], 1))
        comp_snk, comp_src = compliance(p)
        agg = ripple_pct(ag["time"], np.stack([SIGNS[j] * ag[c] for j, c in enumerate(CURRENTS)], 1),
                         AGGRESSOR_START)
        rej_tr = rejection_db(ac[0], ac[1], ac[2], ac[3], (1.0, 1e6, 1e7))
        rej_mod = rejection_db(mac[0], mac[1], mac[2], mac[3], (1.0, 1e6, 1e7))
    except SimError as exc:
        return refuse("model", exc, "the model's figures")
    say(f"model at vdd {a.vdd:.4f} V, {a.temp:g} C; fitted parameters:")
    for name in FITTED:
        say(f"  {name} {getattr(p, name):.6g}")
    say(f"{int(held.sum())} held-out and {int(fit_mask.sum())} fit windows, five outputs each")
    say(f"worst held-out: {rows[w][7]}, {OUTPUTS[k]}: model {mod_cur[w, k] * 1e6:.4f} uA, "
        f"transistors {tr_cur[w, k] * 1e6:.4f} uA")
    say(f"worst fit: {rows[wf][7]}, {OUTPUTS[kf]}")
    say(f"shipped defaults, worst: code {cd}, {OUTPUTS[kd]}: model {dflt[FIT_CODES.index(cd), kd] * 1e6:.4f} uA, "
        f"transistors {tr.main.cur[cd, kd] * 1e6:.4f} uA")
    err_itc = np.abs(mod_cur[held, ITC] / tr_cur[held, ITC] - 1) * 100
    say(f"itc, worst held-out: {err_itc.max():.4f}% (within agree_pct)")
    (en_tr, rdy_tr), (en_mod, rdy_mod) = wake
    say(f"wake-up after pd falls: outputs released at {en_tr * 1e6:.3f} us (transistors), "
        f"{en_mod * 1e6:.3f} us (model); the model's wake state is fitted to the transistors' two times")
    say("rejection at DC, 1 MHz, 10 MHz (dB, worst output): transistors "
        + " ".join(f"{x:.1f}" for x in rej_tr) + ", model " + " ".join(f"{x:.1f}" for x in rej_mod))
    print(f"agree_pct = {agree:.4f}")
    print(f"fit_pct = {fit_pct:.4f}")
    print(f"defaults_pct = {dflt_pct:.4f}")
    print(f"drift_ppm_per_c = {drift:.2f}")
    print(f"aggressor_ripple_pct = {agg:.4f}")
    for name, x in zip(("rej_dc_db", "rej_1mhz_db", "rej_10mhz_db"), rej_mod):
        print(f"{name} = {x:.2f}")
    print(f"compliance_snk_v = {comp_snk:.4f}")
    print(f"compliance_src_v = {comp_src:.4f}")
    print(f"rdy_us = {rdy_mod * 1e6:.4f}")
    print(f"rdy_tr_us = {rdy_tr * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
