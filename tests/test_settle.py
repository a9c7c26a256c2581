"""Tests of the settle measurement (benches/settle.ctl), run in ngspice on outputs of known shape.

Each output's current is a behavioural source (test only) with a known waveform, read in its 0.9 V
line source as the benches read the macro's outputs; references are 10 uA and the event is at 1 us.
"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SETTLE = (ROOT / "benches" / "settle.ctl").read_text()
REF = 10e-6
TEV = 1e-6


def run(tmp_path, waves, tstop=40e-6):
    """waves: ngspice expressions of time (A) for isnk0 isnk1 isrc0 isrc1 and optionally itc, which
    otherwise holds its reference. Returns the output."""
    lines = ["* settle.ctl test"]
    waves = [*waves, f"{REF:g}"] if len(waves) == 4 else list(waves)
    for k, (name, sign) in enumerate((("isnk0", 1), ("isnk1", 1), ("isrc0", -1), ("isrc1", -1), ("itc", 1))):
        # a sink draws its current out of the line source's node, a source pushes it in
        lines += [f"Vl_{name} l{k} 0 0", f"B{k} l{k} 0 I={sign}*({waves[k]})"]
    lines += [".control", "set num_threads=1", f"tran 10n {tstop:g} 0 10n"]
    lines += [f"let rr{k} = {REF:g}" for k in range(5)] + [f"let tev = {TEV:g}", SETTLE, ".endc", ".end"]
    deck = tmp_path / "t.sp"
    deck.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


def figure(out, name):
    m = re.findall(rf"^{name} = (\S+)$", out, re.M)
    return float(m[-1]) if m else None


def expo(tau, start=0.5):
    """10 uA after the event, approached from (1 - start) * 10 uA with time constant tau."""
    return f"{REF:g}*(1-{start}*exp(-max(time-{TEV:g},0)/{tau:g}))"


SETTLE_FACTOR = math.log(0.5 / 0.02)       # 0.5*exp(-t/tau) falls to 2% at tau*ln(25)


@pytest.mark.parametrize("slow", [0, 3])
def test_settle_is_the_slowest_output_in_either_place(tmp_path, slow):
    taus = [1e-6, 1.5e-6, 2e-6, 1.2e-6]
    taus[slow] = 4e-6
    out = run(tmp_path, [expo(t) for t in taus])
    assert figure(out, "settle_us") == pytest.approx(4 * SETTLE_FACTOR, rel=0.01)


def test_settle_is_the_last_excursion_not_the_first_entry(tmp_path):
    glitch = f"{REF:g}*(1+0.05*(time>20e-6)*(time<21e-6))"      # 5% out from 20 to 21 us
    out = run(tmp_path, [expo(1e-6), glitch, expo(1e-6), expo(1e-6)])
    assert figure(out, "settle_us") == pytest.approx(20.0, abs=0.05)


def test_never_outside_gives_zero(tmp_path):
    out = run(tmp_path, [f"{REF:g}*1.01"] * 4)
    assert figure(out, "settle_us") == 0.0


def test_excursion_before_the_event_does_not_count(tmp_path):
    early = f"{REF:g}*(1-0.5*(time<0.9e-6))"                   # away only before the event
    out = run(tmp_path, [early] + [f"{REF:g}"] * 3)
    assert figure(out, "settle_us") == 0.0


@pytest.mark.parametrize("which", [1, 2])
def test_an_output_ending_away_gives_no_settle_figure(tmp_path, which):
    waves = [expo(1e-6)] * 4
    waves[which] = f"{REF:g}*1.03"                             # lands 3% from its reference
    out = run(tmp_path, waves)
    assert figure(out, "settle_us") is None
    assert "no settle figure" in out


def test_end_currents_min_and_max(tmp_path):
    out = run(tmp_path, ["9.0e-6", "10.5e-6", "11.0e-6", "8.5e-6"])
    assert figure(out, "iout_min_ua") == pytest.approx(8.5, rel=1e-6)
    assert figure(out, "iout_max_ua") == pytest.approx(11.0, rel=1e-6)


def test_itc_counts_in_the_settle_time_but_not_in_the_end_currents(tmp_path):
    out = run(tmp_path, [expo(1e-6)] * 4 + [expo(4e-6)])
    assert figure(out, "settle_us") == pytest.approx(4 * SETTLE_FACTOR, rel=0.01)
    out = run(tmp_path, ["9.0e-6", "10.5e-6", "11.0e-6", "8.5e-6", "20e-6"])
    assert figure(out, "iout_max_ua") == pytest.approx(11.0, rel=1e-6)
    assert figure(out, "settle_us") is None                 # itc ends far from its reference
