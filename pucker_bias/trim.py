"""Trim search: the best of the 16 trim codes of pucker-bias at one corner.

One transient run: the supply ramps 0 to vdd in 1 us at code 0, then the trim pins step through codes
0 to 15 (vdd-referred levels with 1 ns edges, through the bench fixture's 1 kohm), one window of
WINDOW each. Each output's current is averaged over the last AVG of its window; a window whose
outputs still move by more than SETTLED between the two halves of that span is not settled and the
search fails (no figure). The best code is the one whose worst output lies nearest the 10 uA target:

    err(code) = max over the four outputs of |I - 10 uA| / 10 uA,    best = argmin err

Usage (from the project's root, as the sign-off command runs it, at 27 C):

    python3 -m pucker_bias.trim --vdd "$SIGNOFF_VDD"

It prints `trimmed_min_ua` and `trimmed_max_ua` (the smallest and largest output at the best code),
`untrimmed_ua` (the mean output at code 8) and `itc_trimmed_ua` (itc at the best code, which the four
outputs choose), or nothing of that form and exit status 1.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .spice import SimError, check_rails, read_rails, read_table, refuse, run_folder, run_ngspice, thr_columns

TARGET = 10e-6          # A, the specified output current
CODES = range(16)
UNTRIMMED = 8           # code 1000, the untrimmed centre
T_RAMP = 1e-6           # s, supply ramp
T_FIRST = 30e-6         # s, power-up at code 0 before the first window ends
WINDOW = 15e-6          # s, one code
AVG = 4e-6              # s, the outputs are averaged over the last AVG of each window
SETTLED = 1e-3          # relative: the two halves of AVG agree within 0.1%
EDGE = 1e-9             # s, trim edges
OUTPUTS = ("isnk0", "isnk1", "isrc0", "isrc1")
COLUMNS = ("time", "i(vl_isnk0)", "i(vl_isnk1)", "i(vl_isrc0)", "i(vl_isrc1)")
SIGNS = (-1.0, -1.0, 1.0, 1.0)      # sinks draw from their 0.9 V source, sources push into it
ITC_COLUMN = "i(vl_itc)"            # itc sinks as isnk does; the same code trims it
ITC_SIGN = -1.0
SAVED = (*COLUMNS, ITC_COLUMN, *thr_columns())    # pb_thr's chain for the rails check


def window_end(code):
    """End time of the window in which `code` is applied."""
    return T_FIRST + code * WINDOW


def bit_pwl(bit):
    """PWL control (0 or 1) of one trim bit across codes 0..15, with EDGE-long edges."""
    pts = [(0.0, float(0 >> bit & 1))]
    for code in CODES[1:]:
        t = window_end(code - 1)
        old, new = (code - 1) >> bit & 1, code >> bit & 1
        if old != new:
            pts += [(t, float(old)), (t + EDGE, float(new))]
    return "pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in pts) + ")"


def write_deck(folder, header, leaves, top, fixture):
    """The trim deck: header, leaves, pb_top, the benches' fixture, the code steps."""
    lines = ["* pucker-bias trim search: codes 0 to 15 in one transient", f".include {header}"]
    lines += [f".include {f}" for f in leaves]
    lines += [f".include {top}", f".include {fixture}",
              "xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top", "Vcpd cpd 0 dc 0",
              f"Vsup vsup 0 dc {{vdd}} pwl(0 0 {T_RAMP:g} {{vdd}})",
              # Newton's iterations for the operating point at t = 0, so that it converges without the
              # gmin stepping that the log check refuses
              ".options itl1=500"]
    lines += [f"Vc{b} c{b} 0 {bit_pwl(b)}" for b in range(4)]
    stop = window_end(CODES[-1])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(SAVED[1:]),
              f"tran 10n {stop:.9g} 0 100n",
              "wrdata trim.dat " + " ".join(SAVED[1:]), ".endc", ".end"]
    deck = Path(folder) / "trim.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def code_currents(t, currents, signs=SIGNS, names=OUTPUTS):
    """Mean output currents (A, positive) of each code's window: array [code, output].

    `currents` holds the columns as ngspice wrote them (source currents), with their signs and names.
    Fails when time does not reach the last window, or a window is not settled."""
    t = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise SimError("trim: time is not finite and increasing")
    if t[-1] < window_end(CODES[-1]) * (1 - 1e-9):
        raise SimError(f"trim: the run stops at {t[-1] * 1e6:.2f} us, before the last window ends "
                       f"at {window_end(CODES[-1]) * 1e6:.2f} us")
    if not len(currents) == len(signs) == len(names):
        raise SimError(f"trim: {len(currents)} current columns for {len(names)} outputs")
    out = np.zeros((len(CODES), len(currents)))
    for k, (col, sign) in enumerate(zip(currents, signs)):
        i = sign * np.asarray(col, dtype=float)
        if not np.all(np.isfinite(i)):
            raise SimError(f"trim: {names[k]} is not finite")
        for code in CODES:
            end = window_end(code)
            first = _mean(t, i, end - AVG, end - AVG / 2)
            second = _mean(t, i, end - AVG / 2, end)
            if abs(second - first) > SETTLED * abs(second):
                raise SimError(f"trim: {names[k]} at code {code} is not settled "
                               f"({first * 1e6:.4f} then {second * 1e6:.4f} uA)")
            out[code, k] = second
    return out


def settled(t):
    """The points inside each code's averaging span, where pb_thr's band must hold."""
    t = np.asarray(t, dtype=float)
    return np.any([(t > window_end(c) - AVG) & (t <= window_end(c)) for c in CODES], axis=0)


def _mean(t, y, a, b):
    """Time average of y over [a, b] (trapezoids on the simulator's points, ends interpolated)."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(tt)) / (b - a))


def best_code(table, target=TARGET):
    """(code, err) of the code whose worst output is nearest the target; the lowest such code."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(CODES), len(OUTPUTS)):
        raise SimError(f"trim: expected {len(CODES)} codes x {len(OUTPUTS)} outputs, got {table.shape}")
    err = np.max(np.abs(table - target), axis=1) / target
    code = int(np.argmin(err))
    return code, float(err[code])


def figures(table, itc):
    """The bench's figures (uA) from the code table and itc by code: trimmed_min_ua, trimmed_max_ua,
    untrimmed_ua, itc_trimmed_ua (itc at the code that the four outputs pick)."""
    itc = np.asarray(itc, dtype=float)
    if itc.shape != (len(CODES),):
        raise SimError(f"trim: expected itc at {len(CODES)} codes, got {itc.shape}")
    code, _ = best_code(table)
    return {"trimmed_min_ua": table[code].min() * 1e6,
            "trimmed_max_ua": table[code].max() * 1e6,
            "untrimmed_ua": table[UNTRIMMED].mean() * 1e6,
            "itc_trimmed_ua": itc[code] * 1e6}


def say(line, stream=None):
    """An information line: never in the figure form 'name = number'."""
    print(line.replace(" = ", " is "), file=stream or sys.stdout)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m pucker_bias.trim", description=__doc__.split("\n")[0])
    ap.add_argument("--vdd", type=float, required=True, help="the corner's supply in volts (no default)")
    ap.add_argument("--root", default=".", help="the project's root (default: the working directory)")
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else a temporary folder)")
    ap.add_argument("--timeout", type=float, default=1800, help="seconds for the ngspice run")
    a = ap.parse_args(argv)
    try:
        if not (math.isfinite(a.vdd) and a.vdd > 0):
            raise SimError(f"--vdd {a.vdd} V is not a supply")
        root = Path(a.root).resolve()
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        files = [Path(header), Path(netlist), root / "spice" / "pb_top.spice",
                 root / "benches" / "fixture.spice"]
        for f in files:
            if not f.is_file():
                raise SimError(f"missing file {f}")
        header, netlist, top, fixture = (f.resolve() for f in files)
        lim = read_rails(root / "benches" / "rails.ctl")
        with run_folder(a.dir, "trim_") as folder:
            (folder / "trim.dat").unlink(missing_ok=True)
            run_ngspice(write_deck(folder, header, [netlist], top, fixture), a.timeout)
            d = read_table(folder / "trim.dat", SAVED)
        check_rails(d["time"], d, lim, band=settled(d["time"]), name="trim")
        table = code_currents(d["time"], [d[c] for c in COLUMNS[1:]])
        itc = code_currents(d["time"], [d[ITC_COLUMN]], (ITC_SIGN,), ("itc",))[:, 0]
        code, err = best_code(table)
        figs = figures(table, itc)
    except SimError as exc:
        return refuse("trim", exc, "the trim result")
    say(f"trim search at vdd {a.vdd:.4f} V; outputs isnk0 isnk1 isrc0 isrc1, then itc (uA) by code:")
    for c in CODES:
        say(f"  code {c:2d}: " + " ".join(f"{x * 1e6:8.4f}" for x in (*table[c], itc[c])))
    say(f"best code {code}: worst output {err * 100:.2f}% from 10 uA")
    for name, value in figs.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
