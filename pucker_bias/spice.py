"""Running ngspice for the project's measurements (loop-break, trim) and reading what it wrote.

A run that cannot be trusted raises SimError: ngspice missing, a non-zero exit, a time-out, any
convergence aid or failure in the log (a failed DC point still returns a value), or a data file that
is missing, garbled or short.
"""

import os
import subprocess
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

import numpy as np


class SimError(Exception):
    """A simulation or data file that cannot be trusted: no figure may come from it."""


@contextmanager
def run_folder(given, prefix):
    """The run folder: `given`, else $SIGNOFF_DIR, else a temporary folder removed afterwards."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        yield Path(folder)
    else:
        with tempfile.TemporaryDirectory(prefix=prefix) as tmp:
            yield Path(tmp)


def refuse(tool, exc, what):
    """Report a SimError on stdout and stderr, never in the figure form; return the exit status 1."""
    line = f"{tool} FAIL: {exc}".replace(" = ", " is ")
    print(line)
    print(line, file=sys.stderr)
    print(f"no figure printed: {what} cannot be trusted")
    return 1


# Lower-case fragments of ngspice 45 messages that void a run. A DC point that fails Newton falls back
# to gmin stepping, source stepping and finally a transient op, and still returns a point: only the
# log tells.
LOG_FAILURES = (
    ("condition met", "a stop at its timepoint limit"),   # 1 : condition met: stop  after N
    ("pause requested", "a stop at its timepoint limit"),  # doAnalyses: pause requested
    ("gmin step", "gmin stepping"),             # Starting dynamic/true gmin stepping, gmin step failed
    ("trying gmin", "gmin stepping"),
    ("source step", "source stepping"),         # Starting source stepping, One successful source step
    ("supplies reduced", "source stepping"),
    ("transient op", "transient operating point"),  # Transient op started / finished / failed
    ("singular", "singular matrix"),            # Warning: singular matrix:  check node ...
    ("timestep too small", "convergence failure"),
    ("iteration limit", "convergence failure"),
    ("too many iterations", "convergence failure"),
    ("doanalyses", "convergence failure"),      # doAnalyses: TRAN:  Timestep too small; ...
    ("no convergence", "convergence failure"),
    ("non-convergence", "convergence failure"),
    ("solution failed", "convergence failure"),  # DC solution failed -, Transient solution failed -
    ("is nan", "convergence failure"),          # Warning: non-convergence, node ... is nan
    ("aborted", "aborted run"),                 # tran simulation(s) aborted
    ("interrupted", "aborted run"),
)



def check_log(text, name="ngspice log"):
    """Fail on any ngspice message of a convergence aid or failure."""
    for n, line in enumerate(text.splitlines(), 1):
        low = line.lower()
        for frag, what in LOG_FAILURES:
            if frag in low:
                raise SimError(f"{name} line {n} shows {what}: {line.strip()}")
        words = low.replace(":", " ").replace("(", " ").split()
        if "error" in words:
            raise SimError(f"{name} line {n} shows an error: {line.strip()}")


def read_table(path, columns):
    """Read a wrdata file (wr_singlescale, wr_vecnames); return {column: array}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise SimError(f"data file {path.name} cannot be read: {exc.strerror}") from None
    if not lines or [c.lower() for c in lines[0].split()] != list(columns):
        raise SimError(f"data file {path.name}: header is not {' '.join(columns)}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise SimError(f"data file {path.name} line {n} is garbled: {line.strip()}") from None
        if len(row) != len(columns):
            raise SimError(f"data file {path.name} line {n} has {len(row)} fields, "
                                 f"not {len(columns)}")
        rows.append(row)
    if not rows:
        raise SimError(f"data file {path.name} holds no points")
    data = np.array(rows)
    return {c: data[:, k] for k, c in enumerate(columns)}


def run_ngspice(deck, timeout, check=None):
    """Run one deck in its folder; check exit status and log (check_log, or `check`). The data files
    are read afterwards."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                           text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck.name}: ngspice ran past {timeout:.0f} s") from None
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise SimError(f"{deck.name}: ngspice exited with status {r.returncode} (see {log.name})")
    (check or check_log)(r.stdout + r.stderr, log.name)


# pb_thr's chain and the guard's threshold diode: res_xhigh_po has a false root of the body's voltage
# coefficient (zero resistance near 550 V across a unit) that ngspice can land on when many nodes move
# within one step. No figure may come from a run that sits on it.
THR_NODES = ("xdut.xthr.rt", *(f"xdut.xthr.r{k}" for k in range(1, 8)), "xdut.xthr.nd", "xdut.ithr")
RAILS_KEYS = ("rails_margin_v", "nd_min_v", "nd_max_v", "ithr_dio_min_v", "ithr_dio_max_v")


def read_rails(path):
    """The rails and band limits from benches/rails.ctl: the lines `let NAME = NUMBER` that open the
    file, the single source shared with the decks' own check, which follows them. A missing file, line
    or number fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise SimError(f"rails limits {path.name} cannot be read: {exc.strerror}") from None
    got = {}
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s:
            continue
        if not s.startswith("let "):
            break
        f = s.split()
        try:
            if len(f) != 4 or f[0] != "let" or f[2] != "=":
                raise ValueError
            value = float(f[3])
        except ValueError:
            raise SimError(f"rails limits {path.name} line {n} is garbled: {s}") from None
        if f[1] in got:
            raise SimError(f"rails limits {path.name} line {n} sets {f[1]} a second time")
        got[f[1]] = value
    missing = [k for k in RAILS_KEYS if k not in got]
    if missing:
        raise SimError(f"rails limits {path.name} has no line for {', '.join(missing)}")
    lim = {k: got[k] for k in RAILS_KEYS}
    if not (lim["rails_margin_v"] >= 0 and lim["nd_min_v"] < lim["nd_max_v"]
            and lim["ithr_dio_min_v"] < lim["ithr_dio_max_v"]):
        raise SimError(f"rails limits {path.name}: a margin below zero or a band that is empty")
    return lim


def thr_columns():
    """The saved vectors the rails check reads, as wrdata names them."""
    return ("v(vdd)", *(f"v({n})" for n in THR_NODES))


class Trip:
    """One point where pb_thr's chain leaves the rails or a band."""

    def __init__(self, node, value, time, what, pg=None):
        self.node, self.value, self.time, self.what, self.pg = node, value, time, what, pg

    def __str__(self):
        at = f" at {self.time:.6g} s" + ("" if self.pg is None else f", pg {self.pg:.4f} V")
        return f"{self.node} at {self.value:.4g} V, {self.what}{at}"


def rails_trips(t, d, lim, band=None, pg=None, rails=True):
    """Every point of a run where a node of THR_NODES leaves the rails (below -margin or above
    v(vdd) + margin; unless rails is False), and, where band (a mask over the points) is set, where nd
    or the guard's ithr diode v(vdd) - v(xdut.ithr) leaves its band. d maps thr_columns() to arrays
    over t. Returns the trips in time order, the first of each run of consecutive points per node and
    kind."""
    t = np.asarray(t, float)
    vdd = np.asarray(d["v(vdd)"], float)
    m = lim["rails_margin_v"]
    checks = []
    for n in THR_NODES if rails else ():
        x = np.asarray(d[f"v({n})"], float)
        checks.append((n, x, ~(x >= -m), f"below -{m:g} V"))
        checks.append((n, x, ~(x <= vdd + m), f"above v(vdd) + {m:g} V"))
    if band is not None:
        band = np.asarray(band, bool)
        nd = np.asarray(d["v(xdut.xthr.nd)"], float)
        dio = vdd - np.asarray(d["v(xdut.ithr)"], float)
        lo, hi = lim["nd_min_v"], lim["nd_max_v"]
        checks.append(("xdut.xthr.nd", nd, band & ~((nd >= lo) & (nd <= hi)),
                       f"outside its band {lo:g} to {hi:g} V"))
        lo, hi = lim["ithr_dio_min_v"], lim["ithr_dio_max_v"]
        checks.append(("the guard's ithr diode v(vdd) - v(xdut.ithr)", dio,
                       band & ~((dio >= lo) & (dio <= hi)), f"outside its band {lo:g} to {hi:g} V"))
    out = []
    for node, x, bad, what in checks:
        starts = np.nonzero(bad & ~np.concatenate(([False], bad[:-1])))[0]
        for k in starts:
            out.append(Trip(node, float(x[k]), float(t[k]), what,
                            None if pg is None else float(np.asarray(pg)[k])))
    return sorted(out, key=lambda r: r.time)



def check_rails(t, d, lim, band=None, name="run"):
    """Raise on the first point where rails_trips() finds pb_thr off the rails or out of its band."""
    trips = rails_trips(t, d, lim, band=band)
    if trips:
        raise SimError(f"{name}: pb_thr off the rails: {trips[0]}")
