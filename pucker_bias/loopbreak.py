import argparse
import math
import os
import re
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import (THR_NODES, SimError, Trip, check_log, rails_trips, read_rails, read_table, run_ngspice,
                    thr_columns)

CODES = (0, 8, 15)          # untrimmed centre and both ends of the trim range (design review R6)
STEP_MAX = 2e-3             # V, coarsest sweep step allowed
STEP_DEFAULT = 1e-3         # V, resolves crossing pairs a few mV apart
FLOOR = 10e-12              # A, below this |I| has no reliable sign (gmin and abstol are 1e-15)
AGREE_STEPS = 2             # up and down crossings may differ by this many steps
START_TOL = 10e-3           # V, start-up pg to its crossing; crossings of the core lie 100s of mV apart
REST_TOL = 10e-3            # V, pg may move this much over the last 10 us and still be at rest
SUPPLY_TOL = 1e-3           # V, the deck's supply source against --vdd
T_STOP = 200e-6             # s, start-up transient length
T_RAMP = 1e-6               # s, supply ramp 0 to vdd
T_FIRST = 1e-9              # s, latest first point of the start-up: a run from rest keeps no t = 0 point
T_WINDOW = 10e-6            # s, pg is averaged over the last 10 us
T_MAX_STEP = 50e-9          # s, at least 200 points in the averaging window
T_PER_STEP = 0.1            # s of simulated time per sweep step: quasi-static (doc/loopbreak.md)
T_PRE = 1.0                 # s, supply ramp and rest with pg at 0 V before the sweep
T_OPEN_RAMP = 100e-6        # s, the sweep deck's supply ramp 0 to vdd, at fine steps
T_OPEN = 300e-6             # s, fine steps from rest through the ramp and the wake-up after it
T_FINE = 30e-6              # s a point in a refined span: a quick step of pg, then a hold; I read at its end
T_RISE = 1e-6               # s, pg's step in a refined span
T_CLOCK = 1e-6              # s, the largest time step inside the opening and the refined spans
FINER = 4                   # a trip inside a refined span reruns it with its clock this many times finer
CLOCKS = 2                  # clock levels a refined span may take: 1 us, then 0.25 us
PAD = 3                     # points refined on either side of a step where a level changes
PASSES = 4                  # sweep runs a code may take before a level change across a coarse step refuses
POINTS_FACTOR = 5           # a run may take at most this many times its least number of timepoints:
                            # an oscillating circuit is stopped by count (`stop after`), not by seconds
LEAVES = ("pb_core", "pb_thr", "pb_guard", "pb_casbias", "pb_mirrors", "pb_ztc", "pb_wake")
OUTPUTS = ("isnk0", "isnk1", "isrc0", "isrc1")
LINES = (*OUTPUTS, "itc")                   # pins held at 0.9 V through a line

LEVELS = ("xdut.alive", "xdut.xwake.ok", "xdut.en")     # the mode logic's decisions, read at vdd/2
RAILS_FILE = Path("benches") / "rails.ctl"                # the rails check's limits, shared with the decks

SWEEP_COLUMNS = ("time", "v(xdut.pg)", "i(vbrk)", "i(vhold_isrc0)", "v(vsup)",
                 *(f"v({n})" for n in LEVELS), *thr_columns())
START_COLUMNS = ("time", "v(xdut.pg)", "v(vsup)", *thr_columns())

# A loop-break result that cannot be trusted: no figure may be printed.
LoopBreakError = SimError


@dataclass(frozen=True)
class Sweep:
    v: np.ndarray       # V, pg held by Vbrk, in the order swept
    i: np.ndarray       # A, current delivered into pg (-i(Vbrk))
    iout: np.ndarray    # A, output current of isrc0


@dataclass(frozen=True)
class Crossing:
    v: float            # V, where I(V) changes sign, or the resting pg in an undecided span
    slope: float        # A/V, dI/dV there; nan in an undecided span
    iout: float         # A, isrc0 output current there
    span: tuple = None  # V, ends of the undecided span that holds the resting pg

    @property
    def stable(self):
        # the start-up transient rests in the span, so the transient itself shows it stable
        return self.span is not None or self.slope > 0


# the measurement (pure functions)

def check_sweep(sw, vdd, step, rising, name):
    """Check one sweep; return it in ascending V. Raises LoopBreakError."""
    v, i, iout = (np.asarray(a, dtype=float) for a in (sw.v, sw.i, sw.iout))
    if not (len(v) == len(i) == len(iout)):
        raise LoopBreakError(f"{name} sweep: columns of unequal length")
    if len(v) < 2:
        raise LoopBreakError(f"{name} sweep: {len(v)} points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i)) and np.all(np.isfinite(iout))):
        k = int(np.argmin(np.isfinite(v) & np.isfinite(i) & np.isfinite(iout)))
        raise LoopBreakError(f"{name} sweep: point {k} is not finite (NaN or inf)")
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    if abs(v[0] - first) > step / 2 or abs(v[-1] - last) > step / 2:
        raise LoopBreakError(f"{name} sweep runs from {v[0]:.4f} V to {v[-1]:.4f} V, "
                             f"not from {first:.4f} V to {last:.4f} V within half a step")
    expected = int(round(vdd / step)) + 1
    if len(v) < expected:
        raise LoopBreakError(f"{name} sweep: points missing, {len(v)} of {expected}")
    if len(v) > expected:
        raise LoopBreakError(f"{name} sweep: {len(v)} points, more than the {expected} swept")
    dv = np.diff(v) if rising else -np.diff(v)
    if np.any(dv <= 0):
        k = int(np.argmax(dv <= 0))
        raise LoopBreakError(f"{name} sweep is not monotonic at {v[k]:.4f} V")
    if np.any(dv > 1.5 * step):
        k = int(np.argmax(dv > 1.5 * step))
        raise LoopBreakError(f"{name} sweep: points missing after {v[k]:.4f} V")
    if not rising:
        v, i, iout = v[::-1], i[::-1], iout[::-1]
    if np.any(i == 0.0):
        k = int(np.argmax(i == 0.0))
        raise LoopBreakError(f"{name} sweep: current exactly zero at {v[k]:.4f} V has no sign")
    return Sweep(v, i, iout)


def undecided_spans(sw):
    """Index pairs (first, last) of each run of two or more points with |I| below the floor, on an
    ascending, checked sweep. A lone point below the floor is a sign change, not a span."""
    low = np.abs(np.asarray(sw.i)) < FLOOR
    out, k = [], 0
    while k < len(low) - 1:
        if low[k] and low[k + 1]:
            end = k + 1
            while end + 1 < len(low) and low[end + 1]:
                end += 1
            out.append((k, end))
            k = end + 1
        else:
            k += 1
    return out


def place_crossings(sw, spans=()):
    """Each sign change of I on an ascending, checked sweep, placed by linear interpolation. Sign
    changes that touch an undecided span belong to the span and are left out."""
    v, i, iout = sw.v, sw.i, sw.iout
    inside = np.zeros(len(v), bool)
    for a, b in spans:
        inside[a:b + 1] = True
    out = []
    for k in np.nonzero(np.sign(i[:-1]) != np.sign(i[1:]))[0]:
        if inside[k] or inside[k + 1]:
            continue
        frac = i[k] / (i[k] - i[k + 1])
        out.append(Crossing(v=float(v[k] + frac * (v[k + 1] - v[k])),
                            slope=float((i[k + 1] - i[k]) / (v[k + 1] - v[k])),
                            iout=float(iout[k] + frac * (iout[k + 1] - iout[k]))))
    return out


def find_crossings(up, down, vdd, step, pg_start):
    """Crossings of the up sweep, checked against the down sweep and the start-up pg (volts).

    up, down: Sweep as swept (0 to vdd, vdd to 0). An undecided span that holds pg_start is one
    stable crossing, placed at pg_start. Raises LoopBreakError on any check.
    """
    su, sd = check_sweep(up, vdd, step, True, "up"), check_sweep(down, vdd, step, False, "down")
    spu, spd = undecided_spans(su), undecided_spans(sd)
    xu, xd = place_crossings(su, spu), place_crossings(sd, spd)
    if len(xu) != len(xd):
        raise LoopBreakError(f"up sweep finds {len(xu)} crossings, down sweep {len(xd)}")
    for k, (a, b) in enumerate(zip(xu, xd), 1):
        if abs(a.v - b.v) > AGREE_STEPS * step:
            raise LoopBreakError(f"crossing {k}: up sweep places it at {a.v:.4f} V, down sweep at "
                                 f"{b.v:.4f} V (more than {AGREE_STEPS} steps apart)")
        if a.stable != b.stable:
            raise LoopBreakError(f"crossing {k} at {a.v:.4f} V: up and down sweeps differ in slope sign")
    ends = lambda sw, sp: [(float(sw.v[a]), float(sw.v[b])) for a, b in sp]
    eu, ed = ends(su, spu), ends(sd, spd)
    if len(eu) != len(ed):
        raise LoopBreakError(f"up sweep finds {len(eu)} undecided spans, down sweep {len(ed)}")
    for (a, b), (c, d) in zip(eu, ed):
        if a > d + AGREE_STEPS * step or c > b + AGREE_STEPS * step:
            raise LoopBreakError(f"undecided span from {a:.4f} V to {b:.4f} V on the up sweep meets none "
                                 f"on the down sweep (from {c:.4f} V to {d:.4f} V)")
    if not math.isfinite(pg_start):
        raise LoopBreakError("start-up pg is not finite")

    held = [n for n, ((a, b), (c, d)) in enumerate(zip(eu, ed))
            if min(a, c) - START_TOL <= pg_start <= max(b, d) + START_TOL]
    for n, (a, b) in enumerate(eu):
        if n not in held:
            raise LoopBreakError(f"up sweep: |I| below the {FLOOR * 1e12:.0f} pA floor from {a:.4f} V to "
                                 f"{b:.4f} V, which holds no resting point, so the crossing count is undecided")
    if held:
        (a, b), (c, d) = eu[held[0]], ed[held[0]]
        rest = Crossing(v=float(pg_start), slope=math.nan, iout=float(np.interp(pg_start, su.v, su.iout)),
                        span=(min(a, c), max(b, d)))
        return sorted(xu + [rest], key=lambda x: x.v)

    if not xu:
        raise LoopBreakError(f"start-up pg rests at {pg_start:.4f} V but the sweep finds no crossing")
    k = min(range(len(xu)), key=lambda n: abs(xu[n].v - pg_start))
    if abs(xu[k].v - pg_start) > START_TOL:
        raise LoopBreakError(f"start-up pg rests at {pg_start:.4f} V and matches no crossing (nearest "
                             f"{xu[k].v:.4f} V, tolerance {START_TOL * 1e3:.0f} mV)")
    if not xu[k].stable:
        raise LoopBreakError(f"start-up pg rests at {pg_start:.4f} V on crossing {k + 1}, which the slope "
                             f"sign calls unstable: the sign convention does not hold")
    return xu


def resting_pg(t, v, vdd, vsup):
    """Mean pg over the last 10 us of the start-up transient; checks that it is at rest."""
    t, v, vsup = (np.asarray(a, dtype=float) for a in (t, v, vsup))
    if not (len(t) == len(v) == len(vsup)) or len(t) < 2:
        raise LoopBreakError("start-up: columns of unequal length or too few points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(vsup))):
        raise LoopBreakError("start-up: a point is not finite (NaN or inf)")
    if np.any(np.diff(t) <= 0):
        raise LoopBreakError("start-up: time is not monotonic")
    if not 0 <= t[0] <= T_FIRST or abs(t[-1] - T_STOP) > 1e-9:
        raise LoopBreakError(f"start-up runs from {t[0] * 1e9:.3f} ns to {t[-1] * 1e6:.3f} us, "
                             f"not from {T_FIRST * 1e9:.0f} ns or less to {T_STOP * 1e6:.0f} us")
    if abs(vsup[-1] - vdd) > SUPPLY_TOL:
        raise LoopBreakError(f"start-up: supply ends at {vsup[-1]:.4f} V, not at vdd {vdd:.4f} V")
    t0 = T_STOP - T_WINDOW
    inside = t > t0
    if np.count_nonzero(inside) < 10:
        raise LoopBreakError("start-up: fewer than 10 points in the last 10 us")
    tw = np.concatenate(([t0], t[inside]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside]))
    if vw.max() - vw.min() > REST_TOL:
        raise LoopBreakError(f"start-up: pg moves {(vw.max() - vw.min()) * 1e3:.1f} mV over the last "
                             f"10 us, not at rest")
    return float(np.sum((vw[1:] + vw[:-1]) * np.diff(tw)) / 2 / (tw[-1] - tw[0]))


def sample(d, reads, name):
    """Each column of a run's table d at the read times, interpolated between its time points."""
    t = d["time"]
    if reads[-1] > t[-1] + 1e-9:
        raise LoopBreakError(f"data file {name} ends at {t[-1]:.6g} s, before its last point at {reads[-1]:.6g} s")
    return {c: np.interp(reads, t, x) for c, x in d.items()}


def sweep_of(pts, vdd, name):
    """The sweep read at its points: V from the node, I into it, isrc0 output current."""
    if np.any(np.abs(pts["v(vsup)"] - vdd) > SUPPLY_TOL):
        k = int(np.argmax(np.abs(pts["v(vsup)"] - vdd) > SUPPLY_TOL))
        raise LoopBreakError(f"data file {name}: the deck's supply is {pts['v(vsup)'][k]:.4f} V but --vdd "
                             f"is {vdd:.4f} V")
    return Sweep(v=pts["v(xdut.pg)"], i=-pts["i(vbrk)"], iout=pts["i(vhold_isrc0)"])


def split_sweep(x, sw, top, dx):
    """The up and down halves of one sweep, by its variable x (time, on a grid of dx): the up half is
    x <= top, the down half x >= top (both hold the top point). A sweep that stops early leaves a half
    short, which check_sweep refuses."""
    up = x <= top + dx / 2
    down = x >= top - dx / 2
    part = lambda m: Sweep(v=sw.v[m], i=sw.i[m], iout=sw.iout[m])
    return part(up), part(down)


# refined spans (pure functions)

@dataclass(frozen=True)
class Schedule:
    reads: np.ndarray   # s, the time each sweep point is read
    pwl: list           # (s, V) corners of Vbrk
    clock: list         # s, corners that hold the time step to T_CLOCK or less
    end: float          # s, the run's stop time
    least: int          # the least number of timepoints the run can take


def sweep_points(vdd, step):
    """pg at each point of the sweep in the order swept: up from 0 V to vdd, then down (the top once)."""
    up = np.linspace(0.0, vdd, int(round(vdd / step)) + 1)
    return np.concatenate((up, up[-2::-1]))


def clock_step(level):
    """The clock's period over a fine point of this level (1, 2, ...)."""
    return T_CLOCK / FINER ** (int(level) - 1)


def schedule(v, fine):
    """Vbrk's corners and the read times of a sweep whose point k is reached by a coarse step (a ramp
    over T_PER_STEP) or, where fine[k] (a clock level, 1 or more), by a fine one (a step over T_RISE,
    held to T_FINE, read at the end of the hold). Corners fall only where a segment changes: a run of
    coarse steps in one direction is one ramp, as in the first pass. The clock has a corner every
    T_CLOCK over the opening and every clock_step(level) over each fine point."""
    v, fine = np.asarray(v, float), np.asarray(fine, int)
    m = len(v)
    if len(fine) != m or m < 2 or fine[0]:
        raise LoopBreakError("sweep plan: the fine mask does not match the points, or marks the first")
    reads = np.empty(m)
    reads[0] = T_PRE
    pwl = [(0.0, 0.0), (T_PRE, float(v[0]))]
    windows = [(0.0, T_OPEN, T_CLOCK)]
    t, coarse = T_PRE, 0
    for k in range(1, m):
        if fine[k]:
            pwl += [(t + T_RISE, float(v[k])), (t + T_FINE, float(v[k]))]
            windows.append((t, t + T_FINE, clock_step(fine[k])))
            t += T_FINE
        else:
            t += T_PER_STEP
            coarse += 1
            if k == m - 1 or fine[k + 1] or (v[k + 1] - v[k]) * (v[k] - v[k - 1]) <= 0:
                pwl.append((t, float(v[k])))
        reads[k] = t
    clock = []
    for a, b, dt in windows:
        n = int(round((b - a) / dt))
        grid = [a + j * (b - a) / n for j in range(n + 1)]
        if clock and abs(grid[0] - clock[-1]) < dt / 10:
            grid = grid[1:]
        clock += grid
    least = coarse + int(round(T_PRE / T_PER_STEP)) + len(clock)
    return Schedule(reads, pwl, clock, float(t), least)


def level_steps(levels, vdd):
    """Steps k (from point k-1 to point k) where any level crosses vdd/2; levels maps a name to its
    values at the sweep points. Returns {k: [names]}."""
    out = {}
    for name, x in levels.items():
        hi = np.asarray(x, float) > vdd / 2
        for k in np.nonzero(hi[1:] != hi[:-1])[0] + 1:
            out.setdefault(int(k), []).append(name)
    return dict(sorted(out.items()))


def refine(fine, steps, pad=PAD, level=1):
    """The fine mask (clock levels, 0 coarse) with each step k refined: points k - pad .. k + pad
    reached by fine steps of at least this clock level, from the last good point k - 1 - pad on
    (clipped to the sweep). Spans that meet merge."""
    fine = np.array(fine, int)
    m = len(fine)
    for k in steps:
        if not 1 <= k < m:
            raise LoopBreakError(f"sweep plan: step {k} is outside the sweep's {m} points")
        part = slice(max(k - pad, 1), min(k + pad, m - 1) + 1)
        fine[part] = np.maximum(fine[part], level)
    return fine


def fine_spans(fine):
    """(a, b) of each run of fine points: a is the last coarse point before it, b its last point."""
    fine = np.asarray(fine, bool)
    out, k = [], 1
    while k < len(fine):
        if fine[k]:
            b = k
            while b + 1 < len(fine) and fine[b + 1]:
                b += 1
            out.append((k - 1, b))
            k = b + 1
        else:
            k += 1
    return out


def trip_step(reads, t):
    """The step k (point k-1 to point k) that holds time t; 0 for the opening, before the first point."""
    return int(np.searchsorted(reads, t - 1e-12))


class Stall:
    """A pass that ngspice stopped with its time step too small, read up to where it stopped. Its
    words are the driver's own: ngspice's message, echoed, reads as a failed run to the sign-off
    command even where the pass is refined."""

    def __init__(self, time, node):
        self.time, self.node = time, node

    def __str__(self):
        return f"ngspice ended the pass at {self.time:.6g} s with its step at the floor (node {self.node})"


class Halt(Stall):
    """A pass that ngspice stopped at its timepoint limit. Refined like a trip only where pb_thr had
    already left the rails before it (the root's slow crawl); otherwise the circuit may oscillate, and
    the pass refuses."""

    def __str__(self):
        return f"ngspice ended the pass at {self.time:.6g} s at its timepoint limit"


STALL = re.compile(r"timestep too small; time = ([-+0-9.eE]+)[^\"]*(?:\"([^\"]*)\")?", re.I)


def stalled(log, end=None):
    """The Stall in an ngspice log, or a Halt at the data's last time end where the run stopped at its
    timepoint limit, or None."""
    for line in log.splitlines():
        m = STALL.search(line)
        if m:
            return Stall(float(m.group(1)), m.group(2) or "not named")
    if end is not None and any("condition met" in line.lower() for line in log.splitlines()):
        return Halt(float(end), "")
    return None


def needs(fine, steps, trips):
    """The steps to refine next, as (step, clock level): coarse steps where a level changes (steps,
    from level_steps) or that hold a trip ((step, trip) pairs) at level 1, and a fine step that holds a
    trip at the next finer clock. A trip in the opening or at the finest clock cannot be refined
    further and is refused."""
    out = {}
    for k, tr in trips:
        if k == 0 or fine[k] >= CLOCKS:
            where = ("in the opening, before the sweep" if k == 0 else
                     f"inside a refined span at its finest clock ({clock_step(CLOCKS) * 1e6:g} us)")
            if isinstance(tr, Stall):
                raise LoopBreakError(f"{where}, {tr}")
            raise LoopBreakError(f"pb_thr off the rails {where}: {tr}")
        out[k] = max(out.get(k, 0), int(fine[k]) + 1)
    for k in steps:
        if not fine[k]:
            out.setdefault(k, 1)
    return sorted(out.items())


def describe_span(v, a, b, top):
    """Sweep direction and pg range of the fine points a+1 .. b."""
    way = "up sweep" if b <= top else "down sweep" if a >= top else "up and down sweeps across vdd"
    return f"{way}, pg {v[a + 1]:.4f} to {v[b]:.4f} V, {b - a} points"


# decks and runs

def sweep_step(vdd, step_max=STEP_DEFAULT):
    """The largest step not above step_max that divides 0..vdd into whole steps."""
    return vdd / math.ceil(vdd / step_max - 1e-9)


def _common(header, leaves, top, code, supply):
    lines = [f".include {header}"]
    lines += [f".include {f}" for f in leaves]
    lines += [f".include {top}", "",
              f"Vsup vsup 0 {supply}", "Rsup vsup vdd 1",
              "xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top",
              "* trim pins and pd from vdd-referred levels through 1k; pd low"]
    for b in range(4):
        lines += [f"Bt{b} t{b}d 0 V=v(vdd)*v(c{b})", f"Rt{b} t{b}d trim{b} 1k", f"Vc{b} c{b} 0 dc {code >> b & 1}"]
    lines += ["Bpd pdd 0 V=v(vdd)*v(cpd)", "Rpd pdd pd 1k", "Vcpd cpd 0 dc 0",
              "* each output held at 0.9 V through its line"]
    for p in LINES:
        lines += [f"Rline_{p} {p} hold_{p} 1k", f"Cline_{p} {p} 0 2p", f"Vhold_{p} hold_{p} 0 dc 0.9"]
    lines += ["Cl_rdy rdy 0 100f"]
    # gmin and abstol set the 10 pA floor. Neither deck solves an operating point (uic): at t = 0 the
    # supply is at 0 V, and that point can need gmin stepping at cold corners, which the log check refuses.
    lines += [".options gmin=1e-15 abstol=1e-15", ""]
    return lines


def _pwl(name, nodes, corners, fmt=".12g"):
    """A PWL source, its corners a few to a line."""
    pairs = [f"{t:{fmt}} {x:.9g}" for t, x in corners]
    lines = [f"{name} {nodes} pwl("]
    for k in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[k:k + 6]))
    lines.append("+ )")
    return lines


def write_sweep_deck(folder, header, leaves, top, code, vdd, step, fine, passno=1):
    """Write the sweep deck of one trim code and pass; return its path and schedule."""
    tag = f"lb_code{code:02d}"
    v = sweep_points(vdd, step)
    sch = schedule(v, fine)
    clock = [(t, float(j % 2)) for j, t in enumerate(sch.clock)]
    out = f"{tag}_sweep_p{passno}.dat"
    cols = " ".join(SWEEP_COLUMNS[1:])
    lines = [f"* pucker-bias loop-break sweep at pg, trim code {code}, pass {passno}",
             *_common(header, leaves, top, code, f"pwl(0 0 {T_OPEN_RAMP:g} {{vdd}})"),
             "* from rest, supply up with pg at 0 V; then pg up to vdd and back down, quasi-static:",
             "* T_PER_STEP seconds a step, and fine steps where the mode logic switches",
             "* gear: at 0.1 s steps the trapezoidal rule keeps a logic edge's capacitor currents",
             "* ringing from step to step, undamped, into i(vbrk)",
             ".options method=gear",
             *_pwl("Vbrk", "xdut.pg 0", sch.pwl),
             "* time step at most T_CLOCK over the opening and the fine spans: each pwl corner is a",
             "* time point, and tmax would bind the whole sweep",
             *_pwl("Vclk", "clk 0", clock),
             "Rclk clk 0 1k",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {cols}",
             f"stop after {POINTS_FACTOR * sch.least}",
             f"tran {T_PER_STEP:g} {sch.end:.12g} 0 {T_PER_STEP:g} uic",
             f"wrdata {out} {cols}",
             ".endc", ".end"]
    path = Path(folder) / f"{tag}_sweep_p{passno}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, sch


def write_start_deck(folder, header, leaves, top, code, vdd):
    """Write the start-up deck of one trim code; return its path."""
    tag = f"lb_code{code:02d}"
    cols = " ".join(START_COLUMNS[1:])
    lines = [f"* pucker-bias start-up with pg free, trim code {code}",
             *_common(header, leaves, top, code, f"pwl(0 0 {T_RAMP:g} {{vdd}})"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {cols}",
             f"stop after {POINTS_FACTOR * round(T_STOP / T_MAX_STEP)}",
             f"tran 10n {T_STOP:g} 0 {T_MAX_STEP:g} uic",
             f"wrdata {tag}_startup.dat {cols}",
             ".endc", ".end"]
    path = Path(folder) / f"{tag}_startup.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_decks(folder, header, leaves, top, code, vdd, step):
    """The first pass's sweep deck and the start-up deck of one trim code; return their paths."""
    fine = np.zeros(len(sweep_points(vdd, step)), bool)
    return write_sweep_deck(folder, header, leaves, top, code, vdd, step, fine)[0], \
        write_start_deck(folder, header, leaves, top, code, vdd)


def judge_pass(d, sch, vdd, lim, name, stall=None):
    """One sweep pass: its points, the steps where a level changes, and its trips as (step, trip).
    A stalled pass is judged up to where it stopped, the stall a trip of its own step."""
    reads = sch.reads if stall is None else sch.reads[sch.reads <= d["time"][-1] + 1e-12]
    pts = sample(d, reads, name)
    sw = sweep_of(pts, vdd, name)
    steps = level_steps({n: pts[f"v({n})"] for n in LEVELS}, vdd)
    raw = rails_trips(d["time"], d, lim, pg=d["v(xdut.pg)"])
    band = rails_trips(reads, pts, lim, band=np.ones(len(reads), bool), pg=pts["v(xdut.pg)"], rails=False)
    if isinstance(stall, Halt) and not any(tr.time < stall.time for tr in raw):
        raise LoopBreakError(f"{stall}, pb_thr on the rails up to there: the circuit may oscillate")
    trips = [(trip_step(sch.reads, tr.time), tr) for tr in raw + band + ([stall] if stall else [])]
    return pts, sw, steps, sorted(trips, key=lambda x: x[1].time)


def opening_levels(d, sch, vdd):
    """Refuse a level that changes between the end of the fine opening and the sweep's first point:
    the coarse rest between them would hold an unrefined event."""
    for n in LEVELS:
        x = np.interp([T_OPEN, sch.reads[0]], d["time"], d[f"v({n})"]) > vdd / 2
        if x[0] != x[1]:
            raise LoopBreakError(f"{n} changes level between the end of the fine opening "
                                 f"({T_OPEN * 1e6:.0f} us) and the sweep's start ({sch.reads[0]:g} s)")


def run_passes(simulate, v, vdd, lim, log=None):
    """The sweep at points v, rerun with fine spans until no level change falls across a coarse step
    and pb_thr stays on the rails, at most PASSES runs. simulate(fine, p) runs pass p with the fine
    mask and returns its table, Schedule, data file's name and Stall (or None). Returns the last
    pass's Sweep and points, the passes as (points, fine mask, first step with a trip) and the
    refined spans."""
    fine = np.zeros(len(v), int)
    passes = []
    for p in range(1, PASSES + 1):
        d, sch, name, stall = simulate(fine, p)
        pts, sw, steps, trips = judge_pass(d, sch, vdd, lim, name, stall)
        if d["time"][-1] >= sch.reads[0]:
            opening_levels(d, sch, vdd)
        passes.append((pts, fine, min((k for k, _ in trips), default=len(v))))
        todo = needs(fine, steps, trips)
        if log:
            log(p, steps, trips, todo, v)
        if not todo:
            return sw, pts, passes, fine_spans(fine)
        if p == PASSES:
            k = todo[0][0]
            why = ", ".join(steps.get(k, [])) or str(next(tr for s, tr in trips if s == k))
            raise LoopBreakError(f"after {PASSES} passes a step still needs refining: pg "
                                 f"{v[k - 1]:.4f} to {v[k]:.4f} V ({why})")
        for level in sorted({lv for _, lv in todo}):
            fine = refine(fine, [k for k, lv in todo if lv == level], level=level)


def run_sweep(folder, header, leaves, top, code, vdd, step, timeout, lim, log=None):
    """run_passes() on ngspice: one sweep deck a pass."""
    folder = Path(folder)
    tag = f"lb_code{code:02d}"

    def simulate(fine, p):
        name = f"{tag}_sweep_p{p}.dat"
        (folder / name).unlink(missing_ok=True)
        deck, sch = write_sweep_deck(folder, header, leaves, top, code, vdd, step, fine, p)
        stall = None
        try:
            run_ngspice(deck, timeout)
        except SimError:
            # a stop by time step, or by count after a trip, is judged up to there; anything else refuses
            log = deck.with_suffix(".log")
            data = folder / name
            if not (log.is_file() and data.is_file()):
                raise
            stall = stalled(log.read_text(), read_table(data, SWEEP_COLUMNS)["time"][-1])
            if stall is None:
                raise
        return read_table(folder / name, SWEEP_COLUMNS), sch, name, stall

    return run_passes(simulate, sweep_points(vdd, step), vdd, lim, log)


def agreement(pts, passes, a, b):
    """Largest |I| difference between a refined span's fine points and the same points read after
    coarse steps, in the last pass that took them coarse with no trip up to them; over the points away
    from events: every level the same at the point and at both its neighbours, in both passes.
    Returns (difference, points compared, pass number)."""
    for p in range(len(passes), 0, -1):
        q, fine, bad = passes[p - 1]
        if not fine[a + 1:b + 1].any() and b < bad and b + 1 < len(q["v(vdd)"]):
            break
    else:
        return None, 0, None
    hi = lambda r, n, k: r[f"v({n})"][k] > r["v(vdd)"][k] / 2
    m = len(pts["v(vdd)"])
    ks = [k for k in range(a + 1, b + 1) if all(
        hi(pts, n, j) == hi(pts, n, k) == hi(q, n, j) for n in LEVELS for j in (max(k - 1, 0), k, min(k + 1, m - 1)))]
    if not ks:
        return None, 0, p
    return max(abs(pts["i(vbrk)"][k] - q["i(vbrk)"][k]) for k in ks), len(ks), p


def run_code(folder, header, leaves, top, code, vdd, step, timeout, lim, log=None):
    """Sweep (with its refined spans), start-up and checks for one trim code.

    Returns the crossings, the resting start-up pg, the up sweep's margin() and the lines that
    describe each refined span."""
    folder = Path(folder)
    tag = f"lb_code{code:02d}"
    (folder / f"{tag}_startup.dat").unlink(missing_ok=True)
    sw, pts, passes, spans = run_sweep(folder, header, leaves, top, code, vdd, step, timeout, lim, log)
    n = len(sw.v) // 2
    up, down = split_sweep(np.arange(len(sw.v)), sw, n, 1)
    lines = []
    for a, b in spans:
        di, count, p = agreement(pts, passes, a, b)
        agree = (f"I within {di * 1e9:.3f} nA of pass {p}'s coarse points at {count} points away from events"
                 if count else "no coarse pass on the rails with steady levels there to compare")
        dt = clock_step(np.max(passes[-1][1][a + 1:b + 1]))
        lines.append(f"refined {describe_span(sw.v, a, b, n)}, {T_FINE * 1e6:.0f} us a point, time steps "
                     f"of at most {dt * 1e6:g} us; {agree}")
    run_ngspice(write_start_deck(folder, header, leaves, top, code, vdd), timeout)
    name = f"{tag}_startup.dat"
    d = read_table(folder / name, START_COLUMNS)
    pg = resting_pg(d["time"], d["v(xdut.pg)"], vdd, d["v(vsup)"])
    settled = d["time"] > T_STOP - T_WINDOW
    trips = rails_trips(d["time"], d, lim, band=settled, pg=d["v(xdut.pg)"])
    if trips:
        raise LoopBreakError(f"start-up: pb_thr off the rails: {trips[0]}")
    xs = find_crossings(up, down, vdd, step, pg)
    rng = lambda x: f"{np.min(x):.4f} to {np.max(x):.4f} V"
    dio = lambda q, m=slice(None): q["v(vdd)"][m] - q["v(xdut.ithr)"][m]
    lines.append(f"band held: nd {rng(pts['v(xdut.xthr.nd)'])} at the sweep's points, "
                 f"{rng(d['v(xdut.xthr.nd)'][settled])} at rest; ithr's diode {rng(dio(pts))} and "
                 f"{rng(dio(d, settled))}")
    return xs, pg, margin(up), lines


def margin(sw):
    """(|I|, V) of the closest approach of I to zero that is not a crossing: a sweep end or a dip of
    |I| with one sign on both sides, outside any undecided span. It shows how far a dead state near
    vdd is from the floor."""
    i = np.asarray(sw.i)
    a, sgn = np.abs(i), np.sign(i)
    decided = np.ones(len(i), bool)
    for lo, hi in undecided_spans(sw):
        decided[lo:hi + 1] = False
    cand = [k for k in range(1, len(i) - 1)
            if a[k] <= a[k - 1] and a[k] <= a[k + 1] and sgn[k - 1] == sgn[k] == sgn[k + 1]]
    cand += [k for k, n in ((0, 1), (len(i) - 1, len(i) - 2)) if sgn[k] == sgn[n]]
    cand = [k for k in cand if decided[k]]
    if not cand:
        return math.nan, math.nan
    k = min(cand, key=lambda n: (a[n], n))
    return float(a[k]), float(sw.v[k])


def say(line, stream=sys.stdout):
    """An information line: never in the figure form 'name = number'."""
    print(line.replace(" = ", " is "), file=stream)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m pucker_bias.loopbreak",
                                 description="Count the core loop's operating points by a loop-break "
                                             "sweep at pg (doc/loopbreak.md).")
    ap.add_argument("--vdd", type=float, required=True, help="the corner's supply in volts (no default)")
    ap.add_argument("--schematic", action="store_true",
                    help="leaves from ROOT/spice/*.spice, not from $SIGNOFF_NETLIST")
    ap.add_argument("--root", default=".", help="the project's root (default: the working directory)")
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else a temporary folder)")
    ap.add_argument("--codes", type=int, nargs="+", default=list(CODES), help="trim codes (default 0 8 15)")
    ap.add_argument("--step", type=float, default=STEP_DEFAULT, help="largest sweep step in volts (<= 2 mV)")
    ap.add_argument("--timeout", type=float, default=1800, help="seconds for one ngspice run")
    ap.add_argument("--jobs", type=int, default=0,
                    help="trim codes run side by side, one ngspice process each (default: all of them)")
    a = ap.parse_args(argv)

    try:
        if not (math.isfinite(a.vdd) and a.vdd > 0):
            raise LoopBreakError(f"--vdd {a.vdd} V is not a supply")
        if not 0 < a.step <= STEP_MAX:
            raise LoopBreakError(f"--step {a.step} V is not in (0, {STEP_MAX}] V")
        if any(not 0 <= c <= 15 for c in a.codes):
            raise LoopBreakError("trim codes are 0 to 15")
        if a.jobs < 0:
            raise LoopBreakError(f"--jobs {a.jobs} is not a count")
        root = Path(a.root).resolve()
        header = os.environ.get("SIGNOFF_HEADER")
        if not header:
            raise LoopBreakError("SIGNOFF_HEADER is not set")
        if a.schematic:
            leaves = [root / "spice" / f"{c}.spice" for c in LEAVES]
        else:
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not netlist:
                raise LoopBreakError("SIGNOFF_NETLIST is not set (use --schematic for the spice/ files)")
            leaves = [Path(netlist)]
        top = root / "spice" / "pb_top.spice"
        files = [Path(header), *leaves, top]
        for f in files:
            if not f.is_file():
                raise LoopBreakError(f"missing file {f}")
        header, *leaves, top = (f.resolve() for f in files)
        lim = read_rails(root / RAILS_FILE)
    except LoopBreakError as exc:
        say(f"loopbreak FAIL: {exc}", sys.stderr)
        return 1

    step = sweep_step(a.vdd, a.step)
    folder = a.dir or os.environ.get("SIGNOFF_DIR")
    tmp = None
    if not folder:
        tmp = tempfile.TemporaryDirectory(prefix="loopbreak_")
        folder = tmp.name
    Path(folder).mkdir(parents=True, exist_ok=True)

    printing = threading.Lock()

    def log(code):
        def one(p, steps, trips, todo, v):
            with printing:
                lines(p, steps, trips, todo, v)

        def lines(p, steps, trips, todo, v):
            ev = "; ".join(f"{', '.join(n)} at pg {v[k - 1]:.4f} to {v[k]:.4f} V" for k, n in steps.items())
            say(f"code {code} pass {p}: level changes: {ev or 'none'}")
            rails = [tr for _, tr in trips if not isinstance(tr, Stall)]
            for tr in rails[:3]:
                say(f"code {code} pass {p}: pb_thr off the rails: {tr}")
            if len(rails) > 3:
                say(f"code {code} pass {p}: {len(rails) - 3} more trips")
            for _, tr in trips:
                if isinstance(tr, Stall):
                    say(f"code {code} pass {p}: {tr}; judged up to there")
            say(f"code {code} pass {p}: {len(todo)} coarse steps to refine" if todo else
                f"code {code} pass {p}: no level change across a coarse step, pb_thr on the rails")
            sys.stdout.flush()
        return one

    # each code has its own decks and data files in the folder, so codes run side by side
    def one_code(code):
        try:
            return run_code(folder, header, leaves, top, code, a.vdd, step, a.timeout, lim, log(code))
        except LoopBreakError as exc:
            return exc

    try:
        with ThreadPoolExecutor(max_workers=a.jobs or len(a.codes)) as pool:
            done = dict(zip(a.codes, pool.map(one_code, a.codes)))
    finally:
        if tmp:
            tmp.cleanup()
    results = {c: r for c, r in done.items() if not isinstance(r, LoopBreakError)}
    failures = [f"code {c}: {r}" for c, r in done.items() if isinstance(r, LoopBreakError)]

    say(f"loop-break at pg, vdd {a.vdd:.4f} V, step {step * 1e3:.4f} mV, "
        f"{'schematic leaves' if a.schematic else 'leaves from SIGNOFF_NETLIST'}")
    if failures:
        for f in failures:
            say(f"loopbreak FAIL {f}")
            say(f"loopbreak FAIL {f}", sys.stderr)
        say("no figure printed: the loop-break result cannot be trusted")
        return 1
    for code in a.codes:
        xs, pg, (i_min, v_min), spans = results[code]
        for line in spans:
            say(f"code {code}: {line}")
        say(f"code {code}: start-up pg rests at {pg:.4f} V; closest approach of I to zero away from "
            f"crossings {i_min * 1e12:.1f} pA at {v_min:.4f} V (floor {FLOOR * 1e12:.0f} pA)")
        for k, x in enumerate(xs, 1):
            if x.span:
                say(f"code {code}: crossing {k} at {x.v:.4f} V, the resting pg inside an undecided span "
                    f"from {x.span[0]:.4f} V to {x.span[1]:.4f} V (|I| below the floor), stable by the "
                    f"start-up transient; the slope convention is not checked at this code")
            else:
                say(f"code {code}: crossing {k} at {x.v:.4f} V, dI/dV {x.slope * 1e6:.3f} uA/V, "
                    f"{'stable' if x.stable else 'unstable'}")
        print(f"crossings = {len(xs)}")
        print(f"stable = {sum(x.stable for x in xs)}")
        for k, x in enumerate(xs, 1):
            print(f"code{code}_x{k}_v = {x.v:.5f}")
            print(f"code{code}_x{k}_iout_ua = {x.iout * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
