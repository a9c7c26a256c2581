import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pucker_bias import loopbreak as lb
from pucker_bias.loopbreak import LoopBreakError, Sweep

CASES = Path(__file__).resolve().parent / "cases" / "loopbreak"
ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 1e-3


def sweeps(f, vdd=VDD, step=STEP, iout=lambda v: 12.5e-6 * v):
    """Up and down sweeps of the current f(V) into pg, sampled as ngspice samples them."""
    v = np.linspace(0.0, vdd, int(round(vdd / step)) + 1)
    return Sweep(v, f(v), iout(v)), Sweep(v[::-1], f(v[::-1]), iout(v[::-1]))


def cubic(v):
    """Three crossings, between samples: 0.3004 V stable, 0.9004 V unstable, 1.5004 V stable."""
    return 10e-6 * (v - 0.3004) * (v - 0.9004) * (v - 1.5004)


# curves with known answers

def test_one_stable_crossing_position_and_output():
    # exponential I(V), crossing at 0.8613 V between the 2 mV samples; isrc0 output 10 uA * (V/0.8)^2
    f = lambda v: 2e-6 * (np.exp((v - 0.8613) / 0.08) - 1.0)
    iout = lambda v: 10e-6 * (v / 0.8) ** 2
    up, down = sweeps(f, step=2e-3, iout=iout)
    xs = lb.find_crossings(up, down, VDD, 2e-3, pg_start=0.8620)
    assert len(xs) == 1
    assert abs(xs[0].v - 0.8613) < 0.1e-3
    assert xs[0].stable and xs[0].slope == pytest.approx(2e-6 / 0.08, rel=0.02)
    assert xs[0].iout == pytest.approx(10e-6 * (0.8613 / 0.8) ** 2, rel=0.01)


def test_three_crossings_stable_unstable_stable():
    up, down = sweeps(cubic)
    xs = lb.find_crossings(up, down, VDD, STEP, pg_start=0.3)
    assert [x.v for x in xs] == pytest.approx([0.3004, 0.9004, 1.5004], abs=20e-6)
    assert [x.stable for x in xs] == [True, False, True]
    assert [x.slope * 1e6 for x in xs] == pytest.approx([7.2, -3.6, 7.2], rel=1e-3)
    assert [x.iout * 1e6 for x in xs] == pytest.approx([3.755, 11.255, 18.755], rel=1e-3)
    # the start-up may rest on either stable crossing: the nearest one is picked, in both orders
    assert len(lb.find_crossings(up, down, VDD, STEP, pg_start=1.5)) == 3


def test_slope_signs_both_ways():
    rising = lambda v: 10e-6 * (v - 0.8604)
    up, down = sweeps(rising)
    (x,) = lb.find_crossings(up, down, VDD, STEP, pg_start=0.86)
    assert x.stable and x.slope == pytest.approx(10e-6)
    falling = lambda v: -rising(v)
    (y,) = lb.place_crossings(lb.check_sweep(sweeps(falling)[0], VDD, STEP, True, "up"))
    assert not y.stable and y.slope == pytest.approx(-10e-6)
    assert y.v == pytest.approx(0.8604, abs=1e-6)


def test_swapped_sign_is_caught_by_the_convention_check():
    # I read as i(Vbrk) instead of -i(Vbrk): the stable points are called unstable
    up, down = sweeps(lambda v: -cubic(v))
    with pytest.raises(LoopBreakError, match="unstable"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=0.3)


def test_single_sample_below_floor_is_a_crossing():
    # a crossing 2 fV from a sample: one point below 10 pA is a sign change, not an undecided span
    up, down = sweeps(lambda v: 10e-6 * (v - 0.860000000000002))
    assert np.sum(np.abs(up.i) < lb.FLOOR) == 1
    assert len(lb.find_crossings(up, down, VDD, STEP, pg_start=0.86)) == 1


# each failure of design review R3

def good():
    return sweeps(lambda v: 10e-6 * (v - 0.8604))


def cut(sw, keep):
    return Sweep(sw.v[keep], sw.i[keep], sw.iout[keep])


def test_truncated_sweep_fails():
    up, down = good()
    with pytest.raises(LoopBreakError, match="runs from 0.0000 V to 1.2000 V"):
        lb.find_crossings(cut(up, slice(0, 1201)), down, VDD, STEP, 0.86)
    with pytest.raises(LoopBreakError, match="down sweep runs from 1.8000 V to 0.5000 V"):
        lb.find_crossings(up, cut(down, slice(0, 1301)), VDD, STEP, 0.86)


def test_missing_points_fail():
    up, down = good()
    keep = np.ones(len(up.v), bool)
    keep[700] = False
    with pytest.raises(LoopBreakError, match="points missing, 1800 of 1801"):
        lb.find_crossings(cut(up, keep), down, VDD, STEP, 0.86)


def test_non_monotonic_sweep_fails():
    up, down = good()
    order = np.arange(len(up.v))
    order[[500, 501]] = [501, 500]
    with pytest.raises(LoopBreakError, match="not monotonic at 0.5010 V"):
        lb.find_crossings(cut(up, order), down, VDD, STEP, 0.86)


def test_nan_fails():
    up, down = good()
    i = up.i.copy()
    i[900] = np.nan
    with pytest.raises(LoopBreakError, match="point 900 is not finite"):
        lb.find_crossings(Sweep(up.v, i, up.iout), down, VDD, STEP, 0.86)
    iout = down.iout.copy()
    iout[3] = np.inf
    with pytest.raises(LoopBreakError, match="down sweep: point 3 is not finite"):
        lb.find_crossings(up, Sweep(down.v, down.i, iout), VDD, STEP, 0.86)


def test_exact_zero_fails():
    # crossing exactly on a sample: 0.0 has no sign
    up, down = sweeps(lambda v: np.where(np.abs(v - 0.86) < 1e-9, 0.0, 10e-6 * (v - 0.86)))
    assert np.any(up.i == 0.0)
    with pytest.raises(LoopBreakError, match="exactly zero at 0.8600 V"):
        lb.find_crossings(up, down, VDD, STEP, 0.86)


def test_wrong_end_voltage_fails():
    # a sweep that ends at 1.8 V at a corner whose vdd is 1.95 V
    up, down = sweeps(lambda v: 10e-6 * (v - 0.86), vdd=1.8)
    with pytest.raises(LoopBreakError, match="to 1.8000 V, not from 0.0000 V to 1.9500 V"):
        lb.find_crossings(up, down, 1.95, STEP, 0.86)
    # and the reverse: a 1.95 V sweep judged at 1.8 V
    up, down = sweeps(lambda v: 10e-6 * (v - 0.86), vdd=1.95)
    with pytest.raises(LoopBreakError, match="to 1.9500 V, not from 0.0000 V to 1.8000 V"):
        lb.find_crossings(up, down, 1.8, STEP, 0.86)


def test_up_down_disagreement_fails_in_both_orders():
    up, down = good()
    shifted = sweeps(lambda v: 10e-6 * (v - 0.8634))[1]         # 3 steps away
    with pytest.raises(LoopBreakError, match="0.8604 V, down sweep at 0.8634 V"):
        lb.find_crossings(up, shifted, VDD, STEP, 0.86)
    near = sweeps(lambda v: 10e-6 * (v - 0.8619))[1]             # 1.5 steps away: agrees
    assert len(lb.find_crossings(up, near, VDD, STEP, 0.86)) == 1
    up3, down3 = sweeps(cubic)
    with pytest.raises(LoopBreakError, match="up sweep finds 3 crossings, down sweep 1"):
        lb.find_crossings(up3, down, VDD, STEP, 0.3)
    with pytest.raises(LoopBreakError, match="up sweep finds 1 crossings, down sweep 3"):
        lb.find_crossings(up, down3, VDD, STEP, 0.86)


def test_undecided_span_below_floor_fails():
    # a dead state: above 1.6 V only 1 pA flows, no sign can be trusted
    f = lambda v: np.where(v < 1.5995, 10e-6 * (v - 0.8604), 1e-12)
    up, down = sweeps(f)
    with pytest.raises(LoopBreakError, match="below the 10 pA floor from 1.6000 V to 1.8000 V"):
        lb.find_crossings(up, down, VDD, STEP, 0.86)
    # 15 pA everywhere above 1.6 V is decided; two points at 7 pA are already a span
    up, down = sweeps(lambda v: np.where(v < 1.5995, 10e-6 * (v - 0.8604), 15e-12))
    assert len(lb.find_crossings(up, down, VDD, STEP, 0.86)) == 1
    up, down = sweeps(lambda v: np.where(np.abs(v - 1.7005) < 0.001, 7e-12, 10e-6 * (v - 0.8604)))
    with pytest.raises(LoopBreakError, match="from 1.7000 V to 1.7010 V"):
        lb.find_crossings(up, down, VDD, STEP, 0.86)


def dead_core():
    """sweep_dead.dat: a core without its guard, 2 mV steps at 1.8 V, on the 0.1 s grid from 1 s on
    (pg, i(vbrk), isrc0's line and the supply only). I(V) = 10 uA/V2 * (V - 0.8604) * (1.4504 - V)
    below 1.6 V (A stable at 0.8604 V, B unstable at 1.4504 V), then a dead state from 1.600 V to vdd
    where 3 pA flips sign from point to point; isrc0 gives 12.5 uA/V2 * (1.8 - V)^2."""
    d = lb.read_table(CASES / "sweep_dead.dat", lb.SWEEP_COLUMNS[:5])
    keep = d["time"] >= lb.T_PRE - 1e-6
    sw = lb.sweep_of({c: x[keep] for c, x in d.items()}, VDD, "sweep_dead.dat")
    return lb.split_sweep(d["time"][keep], sw, lb.T_PRE + 900 * lb.T_PER_STEP, lb.T_PER_STEP)


def test_undecided_span_holding_the_rest_is_a_stable_crossing():
    up, down = dead_core()
    xs = lb.find_crossings(up, down, VDD, 2e-3, pg_start=1.7972)
    assert [x.v for x in xs] == pytest.approx([0.8604, 1.4504, 1.7972], abs=20e-6)
    assert [x.stable for x in xs] == [True, False, True]
    assert xs[0].span is None and xs[1].span is None
    assert xs[2].span == pytest.approx((1.600, 1.800)) and np.isnan(xs[2].slope)
    assert xs[2].iout == pytest.approx(0.110e-9, rel=1e-3)                 # interpolated on the 2 mV grid
    assert xs[0].iout * 1e6 == pytest.approx(11.04, abs=0.01)
    # the sign flips inside the span are not crossings; the span's edges hold the rest within 10 mV
    assert len(lb.find_crossings(up, down, VDD, 2e-3, pg_start=1.5905)) == 3
    assert len(lb.find_crossings(up, down, VDD, 2e-3, pg_start=1.8)) == 3


def test_undecided_span_without_the_rest_fails():
    up, down = dead_core()
    for rest in (0.8604, 1.585):
        with pytest.raises(LoopBreakError, match="floor from 1.6000 V to 1.8000 V, which holds no resting point"):
            lb.find_crossings(up, down, VDD, 2e-3, pg_start=rest)


def test_two_undecided_spans_fail_whichever_holds_the_rest():
    # a second span at 0.300 to 0.310 V: only one of the two can hold the start-up's rest
    f = lambda v: np.where(np.abs(v - 0.305) < 0.0055, 2e-12, 10e-6 * (v - 0.8604))
    f2 = lambda v: np.where(v > 1.5995, 2e-12, f(v))
    up, down = sweeps(f2)
    with pytest.raises(LoopBreakError, match="from 0.3000 V to 0.3100 V, which holds no resting point"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=1.79)
    with pytest.raises(LoopBreakError, match="from 1.6000 V to 1.8000 V, which holds no resting point"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=0.305)


def test_undecided_span_on_one_sweep_only_fails():
    up, _ = dead_core()
    _, down = sweeps(lambda v: 10e-6 * (v - 0.8604) * (1.4504 - v), step=2e-3)
    with pytest.raises(LoopBreakError, match="up sweep finds 1 undecided spans, down sweep 0"):
        lb.find_crossings(up, down, VDD, 2e-3, pg_start=1.7972)
    with pytest.raises(LoopBreakError, match="up sweep finds 0 undecided spans, down sweep 1"):
        lb.find_crossings(down_as_up(down), dead_core()[1], VDD, 2e-3, pg_start=1.7972)


def down_as_up(down):
    return Sweep(down.v[::-1], down.i[::-1], down.iout[::-1])


def test_undecided_spans_far_apart_on_the_two_sweeps_fail():
    up, _ = sweeps(lambda v: np.where(v > 1.5995, 2e-12, 10e-6 * (v - 0.8604)))
    _, down = sweeps(lambda v: np.where(np.abs(v - 0.305) < 0.0055, 2e-12, 10e-6 * (v - 0.8604)))
    with pytest.raises(LoopBreakError, match="from 1.6000 V to 1.8000 V on the up sweep meets none"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=1.79)


def test_startup_matching_no_crossing_fails():
    up, down = good()
    with pytest.raises(LoopBreakError, match="rests at 0.8750 V and matches no crossing .nearest 0.8604 V"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=0.875)
    assert len(lb.find_crossings(up, down, VDD, STEP, pg_start=0.8694)) == 1  # within 10 mV
    assert len(lb.find_crossings(up, down, VDD, STEP, pg_start=0.8514)) == 1
    with pytest.raises(LoopBreakError, match="matches no crossing"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=0.845)
    with pytest.raises(LoopBreakError, match="not finite"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=float("nan"))


def test_startup_on_unstable_crossing_fails():
    up, down = sweeps(cubic)
    with pytest.raises(LoopBreakError, match="crossing 2, which the slope sign calls unstable"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=0.9)


def test_no_crossing_at_all_fails():
    up, down = sweeps(lambda v: 1e-6 + 1e-6 * v)
    with pytest.raises(LoopBreakError, match="finds no crossing"):
        lb.find_crossings(up, down, VDD, STEP, pg_start=1.8)


def test_margin_is_the_closest_approach_to_zero_that_is_not_a_crossing():
    up, _ = good()
    assert lb.margin(up) == pytest.approx((8.604e-6, 0.0))             # low end
    up, _ = sweeps(lambda v: 10e-6 * (1.2404 - v))
    assert lb.margin(up) == pytest.approx((5.596e-6, 1.8))             # high end
    up, _ = sweeps(lambda v: np.where(v < 1.5995, 10e-6 * (v - 0.8604), 15e-12))
    assert lb.margin(up) == pytest.approx((15e-12, 1.6))
    up, _ = sweeps(lambda v: np.where(np.abs(v - 1.4) < 0.5e-3, 20e-12, 10e-6 * (v - 0.8604)))
    assert lb.margin(up) == pytest.approx((20e-12, 1.4))                # a dip that does not cross
    up, _ = dead_core()
    assert lb.margin(up) == pytest.approx((12.479e-6, 0.0), rel=1e-3)   # the undecided span is no margin


# start-up transient

def test_resting_pg_is_the_mean_of_the_last_10_us():
    t = np.linspace(0.0, 200e-6, 2001)                        # 0.1 us grid
    v = np.where(t < 189.95e-6, 0.84, 0.86) + 3.5e-3 * np.sin(2 * np.pi * t / 2e-6)
    vsup = np.full_like(t, VDD)
    assert lb.resting_pg(t, v, VDD, vsup) == pytest.approx(0.86, abs=50e-6)


def test_startup_not_at_rest_fails():
    t = np.linspace(0.0, 200e-6, 2001)
    v = 0.5 + 1.5e3 * t                                       # 1.5 mV/us: 15 mV over the window
    with pytest.raises(LoopBreakError, match="moves 15.0 mV"):
        lb.resting_pg(t, v, VDD, np.full_like(t, VDD))


def test_startup_truncated_or_wrong_supply_fails():
    t = np.linspace(0.0, 150e-6, 1501)
    with pytest.raises(LoopBreakError, match="to 150.000 us"):
        lb.resting_pg(t, np.full_like(t, 0.86), VDD, np.full_like(t, VDD))
    t = np.linspace(5e-9, 200e-6, 2001)                       # the first 5 ns missing
    with pytest.raises(LoopBreakError, match="from 5.000 ns"):
        lb.resting_pg(t, np.full_like(t, 0.86), VDD, np.full_like(t, VDD))
    t = np.linspace(0.0, 200e-6, 2001)
    with pytest.raises(LoopBreakError, match="supply ends at 1.8000 V, not at vdd 1.9500 V"):
        lb.resting_pg(t, np.full_like(t, 0.86), 1.95, np.full_like(t, 1.8))
    v = np.full_like(t, 0.86)
    v[-3] = np.nan
    with pytest.raises(LoopBreakError, match="not finite"):
        lb.resting_pg(t, v, VDD, np.full_like(t, VDD))


# ngspice logs

def test_clean_log_passes():
    lb.check_log((CASES / "log_clean.txt").read_text())


@pytest.mark.parametrize("name, what", [
    ("log_gmin.txt", "line 1 shows gmin stepping"),
    ("log_source.txt", "line 1 shows source stepping"),
    ("log_noconv.txt", "shows convergence failure: doAnalyses: TRAN:  Timestep too small"),
    ("log_singular.txt", "line 1 shows singular matrix"),
    ("log_interrupted.txt", "shows a stop at its timepoint limit: 1 : condition met: stop  after 36000"),
    ("log_transient_op.txt", "shows transient operating point"),
])
def test_log_with_convergence_aid_or_failure_fails(name, what):
    with pytest.raises(LoopBreakError, match=re.escape(what)):
        lb.check_log((CASES / name).read_text())


# data files

def test_sample_reads_each_column_at_the_read_times_and_the_current_delivered():
    d = lb.read_table(CASES / "sweep_good.dat", lb.SWEEP_COLUMNS)
    pts = lb.sample(d, np.array([0.5e-3, 2e-3]), "sweep_good.dat")
    sw = lb.sweep_of(pts, VDD, "sweep_good.dat")
    assert list(sw.v) == pytest.approx([0.5e-3, 2e-3])
    assert list(sw.i) == pytest.approx([-8.595e-6, -8.58e-6])      # I = -i(Vbrk), interpolated
    assert sw.iout[1] == 2.5e-8                                      # + i(Vhold_isrc0), out of the pin
    with pytest.raises(LoopBreakError, match="ends at 0.002 s, before its last point at 0.0021 s"):
        lb.sample(d, np.array([1e-3, 2.1e-3]), "sweep_good.dat")


def test_sweep_checks_the_deck_supply_against_vdd():
    d = lb.read_table(CASES / "sweep_good.dat", lb.SWEEP_COLUMNS)
    with pytest.raises(LoopBreakError, match="supply is 1.8000 V but --vdd is 1.9500 V"):
        lb.sweep_of(d, 1.95, "sweep_good.dat")


@pytest.mark.parametrize("name, what", [
    ("absent.dat", "cannot be read"),
    ("sweep_garbled.dat", "line 3 is garbled"),
    ("sweep_short_row.dat", "line 3 has 3 fields, not 19"),
    ("sweep_wrong_header.dat", "header is not"),
])
def test_missing_or_garbled_sweep_file_fails(name, what):
    assert (CASES / name).exists() == (name != "absent.dat")
    with pytest.raises(LoopBreakError, match=what):
        lb.read_table(CASES / name, lb.SWEEP_COLUMNS)


def test_split_sweep_halves_share_the_top_and_a_short_sweep_fails():
    x = np.arange(0, 7) * 0.3                                  # 0 .. 1.8 .. 0 with vdd 0.9
    v = 0.9 - np.abs(0.9 - x)
    sw = lb.Sweep(v=v, i=v - 0.45, iout=np.zeros_like(v))
    up, down = lb.split_sweep(x, sw, 0.9, 0.3)
    assert list(up.v) == pytest.approx([0, 0.3, 0.6, 0.9]) and list(down.v) == pytest.approx([0.9, 0.6, 0.3, 0])
    up, down = lb.split_sweep(x[:5], lb.Sweep(v=v[:5], i=v[:5] - 0.45, iout=v[:5]), 0.9, 0.3)
    with pytest.raises(LoopBreakError, match="down sweep runs from 0.9000 V to 0.6000 V"):
        lb.check_sweep(down, 0.9, 0.3, False, "down")


# deck writer

def test_sweep_step_divides_the_range():
    assert lb.sweep_step(1.95) == pytest.approx(1e-3)
    assert lb.sweep_step(1.7, 2e-3) == pytest.approx(2e-3)
    s = lb.sweep_step(1.8, 0.7e-3)
    assert s <= 0.7e-3 and round(1.8 / s) == pytest.approx(1.8 / s)


def test_decks_drive_the_code_bits_and_break_only_the_sweep(tmp_path):
    sweep, start = lb.write_decks(tmp_path, "/h.spice", ["/leaf.spice"], "/top.spice", 5, 1.95, 1e-3)
    s, t = sweep.read_text(), start.read_text()
    for b, high in enumerate([True, False, True, False]):      # 5 = 0101: trim0 and trim2 high
        for d in (s, t):
            assert f"Vc{b} c{b} 0 dc {int(high)}\n" in d
            assert f"Bt{b} t{b}d 0 V=v(vdd)*v(c{b})\nRt{b} t{b}d trim{b} 1k\n" in d
    assert s.index("/h.spice") < s.index("/leaf.spice") < s.index("/top.spice")
    # the first pass: one ramp up and one down, as before the refined spans
    assert "Vbrk xdut.pg 0 pwl(\n+ 0 0 1 0 196 1.95 391 0\n+ )\n" in s and "Vbrk" not in t
    assert "tran 0.1 391 0 0.1 uic\n" in s and "linearize" not in s
    # the opening at fine steps: a clock corner every 1 us for 300 us
    clock = s[s.index("Vclk clk 0 pwl("):s.index("Rclk clk 0 1k")]
    nums = [float(x) for x in clock.replace("+", " ").split()[4:-1]]
    assert nums[0::2] == pytest.approx([k * 1e-6 for k in range(301)]) and nums[1::2] == [k % 2 for k in range(301)]
    # the most timepoints a run may take: five times its least (1950 steps up, 1950 down, 10 at rest
    # and 301 clock corners; 4000 for the start-up at its largest step)
    assert "stop after 21055\n" in s and "stop after 20000\n" in t
    assert "Vsup vsup 0 pwl(0 0 0.0001 {vdd})\n" in s and "Vsup vsup 0 pwl(0 0 1e-06 {vdd})\n" in t
    assert "tran 10n 0.0002 0 5e-08 uic\n" in t
    # the quasi-static sweep integrates by gear; the start-up keeps the trapezoidal rule
    assert ".options method=gear\n" in s and "method" not in t
    # both save and write pb_thr's nodes and ithr for the rails check; the sweep the mode levels too
    for d in (s, t):
        for n in ("xdut.xthr.rt", "xdut.xthr.r1", "xdut.xthr.r7", "xdut.xthr.nd", "xdut.ithr", "vdd"):
            assert f" v({n})" in d.split("\nsave ")[1].split("\n")[0]
            assert f" v({n})" in d.split("\nwrdata ")[1].split("\n")[0]
    for n in ("xdut.alive", "xdut.xwake.ok", "xdut.en"):
        assert f" v({n})" in s.split("\nwrdata ")[1] and f"v({n})" not in t
    for d in (s, t):
        assert "Rsup vsup vdd 1\n" in d and ".options gmin=1e-15 abstol=1e-15" in d
        assert "set num_threads=1" in d
        assert "xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top\n" in d
        for p in ("isnk0", "isnk1", "isrc0", "isrc1", "itc"):
            assert f"Rline_{p} {p} hold_{p} 1k\n" in d and f"Cline_{p} {p} 0 2p\n" in d
            assert f"Vhold_{p} hold_{p} 0 dc 0.9\n" in d
        # pd held low through 1k for the whole run; rdy loaded as a CMOS pin
        assert "Bpd pdd 0 V=v(vdd)*v(cpd)\nRpd pdd pd 1k\nVcpd cpd 0 dc 0\n" in d
        assert "Cl_rdy rdy 0 100f\n" in d


# the rails check's limits

def test_rails_limits_read_from_the_project_file():
    lim = lb.read_rails(ROOT / "benches" / "rails.ctl")
    assert lim == {"rails_margin_v": 0.5, "nd_min_v": 0.15, "nd_max_v": 0.8,
                   "ithr_dio_min_v": 0.15, "ithr_dio_max_v": 0.9}


@pytest.mark.parametrize("name, what", [
    ("absent.ctl", "rails limits absent.ctl cannot be read"),
    ("rails_missing_line.ctl", "has no line for nd_max_v"),
    ("rails_garbled.ctl", "line 3 is garbled: let nd_min_v = 0.1.5"),
    ("rails_twice.ctl", "line 6 sets nd_min_v a second time"),
    ("rails_empty_band.ctl", "a band that is empty"),
])
def test_rails_limits_missing_or_garbled_fail(name, what):
    assert (CASES / name).exists() == (name != "absent.ctl")
    with pytest.raises(LoopBreakError, match=re.escape(what)):
        lb.read_rails(CASES / name)


# the rails check on sweeps cut from real runs: loopbreak_schematic at ss_cold, code 0, before the
# refined spans (pass 1, the detector switching within one 0.1 s step at pg 1.0607 V) and after them
# (pass 3, the same pg taken at 30 us a point)

LIM = {"rails_margin_v": 0.2, "nd_min_v": 0.15, "nd_max_v": 0.8, "ithr_dio_min_v": 0.15, "ithr_dio_max_v": 0.9}


def test_rails_check_refuses_the_false_root_and_names_the_node():
    d = lb.read_table(CASES / "sweep_root_ss_cold.dat", lb.SWEEP_COLUMNS)
    trips = lb.rails_trips(d["time"], d, LIM, band=np.ones(len(d["time"]), bool), pg=d["v(xdut.pg)"])
    first = trips[0]
    assert first.node == "xdut.xthr.rt" and first.value == pytest.approx(-500.8, abs=0.1)
    assert first.time == pytest.approx(107.0663, abs=1e-4) and first.pg == pytest.approx(1.0607, abs=1e-4)
    assert str(first) == "xdut.xthr.rt at -500.8 V, below -0.2 V at 107.066 s, pg 1.0607 V"
    got = {(tr.node, tr.what.split()[0]) for tr in trips}
    assert ("xdut.xthr.r4", "below") in got and ("xdut.xthr.nd", "above") in got
    assert ("xdut.xthr.nd", "outside") in got                      # nd at 3.1 V
    assert ("the guard's ithr diode v(vdd) - v(xdut.ithr)", "outside") in got   # 1.63 V
    # every trip falls in the step from 1.060 to 1.061 V of the first pass
    sch = lb.schedule(lb.sweep_points(1.7, 1e-3), np.zeros(3401, bool))
    assert {lb.trip_step(sch.reads, tr.time) for tr in trips} == {1061}
    # the band alone, at the point read before the root and at the one after it
    pts = lb.sample(d, sch.reads[1060:1062], "cut")
    band = lb.rails_trips(sch.reads[1060:1062], pts, LIM, band=[True, True], rails=False)
    assert [tr.node.split()[-1] for tr in band] == ["xdut.xthr.nd", "v(xdut.ithr)"]
    assert all(tr.time == pytest.approx(sch.reads[1061]) for tr in band)


def test_rails_check_accepts_the_refined_run():
    d = lb.read_table(CASES / "sweep_refined_ss_cold.dat", lb.SWEEP_COLUMNS)
    assert np.max(np.diff(d["time"][-100:])) <= lb.T_CLOCK * 1.001     # the fine point's steps
    assert lb.rails_trips(d["time"], d, LIM, band=np.ones(len(d["time"]), bool)) == []
    nd, dio = d["v(xdut.xthr.nd)"], d["v(vdd)"] - d["v(xdut.ithr)"]
    assert 0.47 < nd.min() and nd.max() < 0.48 and 0.69 < dio.min() and dio.max() < 0.71


def test_rails_check_each_bound_in_both_directions():
    t = np.arange(6.0)
    base = {"v(vdd)": np.full(6, 1.8), "v(xdut.ithr)": np.full(6, 1.3)}
    base.update({f"v({n})": np.full(6, 0.5) for n in lb.THR_NODES if n != "xdut.ithr"})
    assert lb.rails_trips(t, base, LIM, band=np.ones(6, bool)) == []
    for node, x, what in [("xdut.xthr.r3", -0.21, "below -0.2 V"), ("xdut.xthr.r3", 2.01, "above v(vdd) + 0.2 V"),
                          ("xdut.xthr.r7", np.nan, "below -0.2 V"),
                          ("xdut.xthr.nd", 0.14, "outside its band 0.15 to 0.8 V"),
                          ("xdut.xthr.nd", 0.81, "outside its band 0.15 to 0.8 V")]:
        d = dict(base)
        d[f"v({node})"] = np.where(t == 3, x, 0.5)
        trips = lb.rails_trips(t, d, LIM, band=np.ones(6, bool))
        assert [(tr.node, tr.time, tr.what) for tr in trips][:1] == [(node, 3.0, what)]
    for ithr, ok in [(1.66, False), (1.64, True), (0.91, True), (0.89, False)]:   # diode 0.14 .. 0.91 V
        d = dict(base, **{"v(xdut.ithr)": np.full(6, ithr)})
        assert (lb.rails_trips(t, d, LIM, band=np.ones(6, bool)) == []) == ok
    # the band binds only where asked: nd at 0.9 V outside the settled points passes
    d = dict(base, **{"v(xdut.xthr.nd)": np.full(6, 0.9)})
    assert lb.rails_trips(t, d, LIM, band=np.zeros(6, bool)) == []
    assert len(lb.rails_trips(t, d, LIM, band=t > 4)) == 1


# the refined spans

def steps_of(n, vdd=1.8, **events):
    """Levels at n points, each name falling (or rising, for a negative index) at its step."""
    out = {}
    for name, k in events.items():
        hi = np.arange(n) < abs(k)
        out[name] = np.where(hi if k > 0 else ~hi, vdd, 0.0)
    return out


def test_level_steps_rising_falling_and_at_both_ends():
    n = 21
    got = lb.level_steps(steps_of(n, alive=7, en=-12), 1.8)
    assert got == {7: ["alive"], 12: ["en"]}
    assert lb.level_steps(steps_of(n, ok=1), 1.8) == {1: ["ok"]}             # the sweep's first step
    assert lb.level_steps(steps_of(n, ok=-20), 1.8) == {20: ["ok"]}          # and its last
    assert lb.level_steps(steps_of(n, a=5, b=5), 1.8) == {5: ["a", "b"]}
    # a level read at 0.95 V against vdd/2 = 0.9 V is high; at 0.85 V low
    x = np.full(n, 0.95)
    x[9:] = 0.85
    assert lb.level_steps({"ok": x}, 1.8) == {9: ["ok"]} and lb.level_steps({"ok": x}, 1.95) == {}


def test_refine_pads_merges_and_clips():
    fine = lb.refine(np.zeros(41, bool), [10], pad=3)
    assert lb.fine_spans(fine) == [(6, 13)]                   # from the last good point 6, 7 .. 13 fine
    assert lb.fine_spans(lb.refine(fine, [15], pad=3)) == [(6, 18)]      # two events merged
    assert lb.fine_spans(lb.refine(fine, [21], pad=3)) == [(6, 13), (17, 24)]
    assert lb.fine_spans(lb.refine(np.zeros(41, bool), [1], pad=3)) == [(0, 4)]      # first step
    assert lb.fine_spans(lb.refine(np.zeros(41, bool), [40], pad=3)) == [(36, 40)]   # last step
    with pytest.raises(LoopBreakError, match="step 41 is outside"):
        lb.refine(np.zeros(41, bool), [41])


def test_needs_refines_coarse_steps_and_refuses_a_trip_it_cannot_refine():
    fine = lb.refine(np.zeros(41, bool), [10], pad=3)
    trip = lambda: lb.Trip("xdut.xthr.r4", 4e10, 2.5, "above v(vdd) + 0.2 V", 0.833)
    assert lb.needs(fine, {10: ["alive"], 30: ["en"]}, []) == [(30, 1)]      # 10 already fine
    assert lb.needs(fine, {}, [(20, trip())]) == [(20, 1)]
    # a trip inside a refined span: the span again at the finer clock, then refused
    assert lb.needs(fine, {}, [(12, trip())]) == [(12, 2)]
    finer = lb.refine(fine, [12], pad=3, level=2)
    assert list(finer[7:17]) == [1, 1, 2, 2, 2, 2, 2, 2, 2, 0]
    with pytest.raises(LoopBreakError, match=r"inside a refined span at its finest clock \(0.25 us\): "
                                             r"xdut.xthr.r4 at 4e.10 V"):
        lb.needs(finer, {}, [(12, trip())])
    with pytest.raises(LoopBreakError, match="in the opening, before the sweep"):
        lb.needs(fine, {}, [(0, trip())])


def test_schedule_takes_a_finer_clock_where_asked():
    v = lb.sweep_points(0.02, 1e-3)
    fine = lb.refine(lb.refine(np.zeros(41, bool), [10], pad=1), [10], pad=0, level=2)   # 9, 11 at 1 us, 10 at 0.25 us
    sch = lb.schedule(v, fine)
    clock = np.array(sch.clock)
    for k, dt in ((9, 1e-6), (10, 0.25e-6), (11, 1e-6)):
        inside = clock[(clock > sch.reads[k] - lb.T_FINE + 1e-9) & (clock <= sch.reads[k] + 1e-12)]
        assert np.allclose(np.diff(inside), dt) and abs(inside[-1] - sch.reads[k]) < 1e-12
        assert len(inside) == round(lb.T_FINE / dt)


def test_schedule_times_fine_steps_holds_and_reads():
    v = lb.sweep_points(0.02, 1e-3)                          # 0 .. 20 mV .. 0: 41 points, top at 20
    fine = lb.refine(np.zeros(41, bool), [5, 20], pad=2)     # 3..7 and 18..22, across the top
    sch = lb.schedule(v, fine)
    tp = np.array([t for t, _ in sch.pwl])
    vp = np.array([x for _, x in sch.pwl])
    assert np.all(np.diff(tp) > 0) and np.all(np.diff(sch.reads) > 0) and np.all(np.diff(sch.clock) > 0)
    assert sch.reads[0] == lb.T_PRE and sch.reads[2] == pytest.approx(lb.T_PRE + 0.2)
    dt = np.diff(sch.reads)
    assert list(np.nonzero(dt < 1e-3)[0] + 1) == [3, 4, 5, 6, 7, 18, 19, 20, 21, 22]
    assert dt[2:7] == pytest.approx([lb.T_FINE] * 5) and dt[7] == pytest.approx(lb.T_PER_STEP)
    # Vbrk at each read point is that point's pg; a fine point is reached within T_RISE and held
    assert np.interp(sch.reads, tp, vp) == pytest.approx(v, abs=1e-12)
    for k in (3, 19, 22):
        t0 = sch.reads[k] - lb.T_FINE
        assert np.interp([t0 + lb.T_RISE, t0 + lb.T_FINE / 2], tp, vp) == pytest.approx([v[k], v[k]])
        assert np.interp(t0 + lb.T_RISE / 2, tp, vp) == pytest.approx((v[k - 1] + v[k]) / 2)
    # the clock's corners: every 1 us over the opening and over each fine point, nowhere else
    c = np.array(sch.clock)
    assert c[0] == 0 and np.max(np.diff(c[c <= lb.T_OPEN])) == pytest.approx(lb.T_CLOCK)
    inside = (c > sch.reads[2]) & (c <= sch.reads[7])
    assert np.count_nonzero(inside) == 5 * 30 and np.max(np.diff(c[inside])) == pytest.approx(lb.T_CLOCK)
    assert not np.any((c > sch.reads[8]) & (c < sch.reads[17]))
    # coarse ramps keep one corner for a run of steps in one direction
    assert len(tp) == 2 + 1 + 2 * 5 + 1 + 2 * 5 + 1
    assert sch.end == pytest.approx(sch.reads[-1]) and sch.least == 30 + 10 + len(sch.clock)


def test_schedule_without_fine_points_is_the_first_pass():
    sch = lb.schedule(lb.sweep_points(1.8, 1e-3), np.zeros(3601, bool))
    assert sch.pwl == [(0.0, 0.0), (1.0, 0.0), pytest.approx((181.0, 1.8)), pytest.approx((361.0, 0.0))]
    assert sch.reads == pytest.approx(1.0 + 0.1 * np.arange(3601))
    with pytest.raises(LoopBreakError, match="marks the first"):
        lb.schedule([0.0, 1e-3], [True, False])


def fake_pass(vdd, event, tripped=None, stopped=None, halt=False):
    """A pass of a toy sweep read at its own points: I = 10 uA/V * (V - 0.8604), alive falling at the
    step event(p), pb_thr at rest unless tripped(p) names a step whose point reads rt at -500 V, and
    run to the end unless stopped(p) names a step where ngspice's time step fails."""
    calls = []

    def simulate(fine, p):
        calls.append(fine.copy())
        v = lb.sweep_points(vdd, 1e-3)
        sch = lb.schedule(v, fine)
        t = np.concatenate(([0.0, lb.T_OPEN], sch.reads))
        vv = np.concatenate(([0.0, 0.0], v))
        k = np.arange(len(t)) - 2
        d = {"time": t, "v(xdut.pg)": vv, "i(vbrk)": -10e-6 * (vv - 0.8604), "i(vhold_isrc0)": 12.5e-6 * vv,
             "v(vsup)": np.full(len(t), vdd), "v(xdut.alive)": np.where(k < event(p), vdd, 0.0),
             "v(xdut.xwake.ok)": np.full(len(t), vdd), "v(xdut.en)": np.full(len(t), vdd),
             "v(vdd)": np.full(len(t), vdd), "v(xdut.ithr)": np.full(len(t), vdd - 0.3)}
        d.update({f"v({n})": np.full(len(t), 0.2) for n in lb.THR_NODES if n != "xdut.ithr"})
        if tripped and tripped(p) is not None:
            d["v(xdut.xthr.rt)"] = np.where(k == tripped(p), -500.0, 0.2)
        stall = None
        if stopped and stopped(p) is not None:
            # ngspice stops within the step to point stopped(p) and writes what it has
            t_stop = sch.reads[stopped(p)] - lb.T_PER_STEP / 2 if not fine[stopped(p)] else sch.reads[stopped(p)] - 1e-6
            keep = t <= t_stop
            d = {c: x[keep] for c, x in d.items()}
            stall = lb.Halt(t_stop, "") if halt else lb.Stall(t_stop, "xdut.pdi")
        return d, sch, f"pass{p}.dat", stall
    return simulate, calls


def test_passes_refine_until_no_level_change_falls_across_a_coarse_step():
    sim, calls = fake_pass(0.2, lambda p: 50)
    sw, pts, passes, spans = lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert len(calls) == 2 and spans == [(46, 53)] and len(sw.v) == 401
    # the event moves into the padding on pass 2 (still fine): no third pass
    sim, calls = fake_pass(0.2, lambda p: 50 + 2 * (p - 1))
    assert len(lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)[3]) == 1 and len(calls) == 2
    # a trip at a coarse step is refined like a level change; once refined, the pass is accepted
    sim, calls = fake_pass(0.2, lambda p: 50, tripped=lambda p: 300 if p == 1 else None)
    _, _, passes, spans = lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert spans == [(46, 53), (296, 303)] and [b for _, _, b in passes] == [300, 401]


def test_passes_are_bounded():
    # the event moves past the refined span on every pass: refused after PASSES runs
    sim, calls = fake_pass(0.2, lambda p: 40 + 10 * p)
    with pytest.raises(LoopBreakError, match=r"after 4 passes a step still needs refining: pg "
                                             r"0\.0790 to 0\.0800 V \(xdut\.alive\)"):
        lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert len(calls) == lb.PASSES == 4
    # a trip that comes back inside the refined span is taken once more at the finer clock, then
    # refused, naming the node
    sim, calls = fake_pass(0.2, lambda p: 50, tripped=lambda p: 300)
    with pytest.raises(LoopBreakError, match=r"inside a refined span at its finest clock \(0.25 us\): "
                                             r"xdut.xthr.rt at -500 V, below -0.2 V"):
        lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert len(calls) == 3 and calls[1][300] == 1 and calls[2][300] == 2


def test_agreement_compares_with_the_last_coarse_pass_on_the_rails():
    sim, _ = fake_pass(0.2, lambda p: 50)
    _, pts, passes, spans = lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    di, count, p = lb.agreement(pts, passes, *spans[0])
    assert (di, count, p) == (0.0, 5, 1)          # the two points beside the event left out


# the command, end to end on a toy top cell

def figures(text):
    return re.findall(r"^(\w+) = (\S+)$", text, re.M)


def run_driver(tmp_path, *args, leaves="toy_leaves.spice", header="toy_header.spice", schematic=False,
               top="toy_top.spice", rails=True):
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    if rails:
        shutil.copy(ROOT / "benches" / "rails.ctl", root / "benches" / "rails.ctl")
    shutil.copy(CASES / top, root / "spice" / "pb_top.spice")
    if schematic:
        shutil.copy(CASES / leaves, root / "spice" / "pb_core.spice")
        for c in lb.LEAVES[1:]:
            (root / "spice" / f"{c}.spice").write_text(f"* {c}: no part in the toy\n")
    netlist = CASES / ("absent.spice" if schematic else leaves)   # --schematic must not read it
    env = dict(os.environ, SIGNOFF_HEADER=str(CASES / header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "pucker_bias.loopbreak", "--root", str(root), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("schematic", [False, True])
def test_end_to_end_on_toy_top(tmp_path, schematic):
    r = run_driver(tmp_path, "--vdd", "1.8", *(["--schematic"] if schematic else []), schematic=schematic)
    assert r.returncode == 0, r.stdout + r.stderr
    got = figures(r.stdout)
    assert [n for n, _ in got] == ["crossings", "stable", "code0_x1_v", "code0_x1_iout_ua"] + \
        ["crossings", "stable", "code8_x1_v", "code8_x1_iout_ua"] + \
        ["crossings", "stable", "code15_x1_v", "code15_x1_iout_ua"]
    val = [float(x) for _, x in got]
    assert val[0::4] == [1, 1, 1] and val[1::4] == [1, 1, 1]
    assert val[2::4] == pytest.approx([0.70, 0.86, 1.00], abs=0.1e-3)
    assert val[3::4] == pytest.approx([8.75, 10.75, 12.5], rel=1e-3)
    for line in r.stdout.splitlines():
        assert " = " not in line or re.match(r"^\w+ = \S+$", line)
    assert (tmp_path / "run" / "lb_code08_sweep_p2.sp").is_file()
    # the toy's alive falls as pg passes 1.2005 V: two passes, each event refined, up and down
    for code in (0, 8, 15):
        assert f"code {code} pass 1: level changes: xdut.alive at pg 1.2000 to 1.2010 V; xdut.alive at pg " \
               f"1.2010 to 1.2000 V" in r.stdout
        assert f"code {code} pass 2: no level change across a coarse step, pb_thr on the rails" in r.stdout
        assert f"code {code}: refined up sweep, pg 1.1980 to 1.2040 V, 7 points, 30 us a point, time steps of " \
               f"at most 1 us; I within " \
               f"0.000 nA of pass 1's coarse points at 5 points away from events" in r.stdout
        assert f"code {code}: refined down sweep, pg 1.2030 to 1.1970 V, 7 points" in r.stdout


def test_end_to_end_dead_state_at_one_code_prints_no_figure(tmp_path):
    r = run_driver(tmp_path, "--vdd", "1.8", leaves="toy_leaves_dead.spice")
    assert r.returncode == 1
    assert figures(r.stdout) == []
    # the load drops to 1 pA above 1.5005 V; the first point on the step grid wholly past it is 1.501 V,
    # or 1.502 V where the transient's own point falls after 1.501 V and linearize interpolates
    assert re.search(r"FAIL code 15: up sweep: \|I\| below the 10 pA floor from 1\.50[12]0 V to 1\.8000 V",
                     r.stdout)
    assert r.stdout.count("loopbreak FAIL code") == 1


def test_end_to_end_start_up_resting_in_the_dead_state_is_counted(tmp_path):
    r = run_driver(tmp_path, "--vdd", "1.8", leaves="toy_leaves_rest_dead.spice")
    assert r.returncode == 0, r.stdout + r.stderr
    got = dict(figures(r.stdout)[-6:])
    assert [float(x) for n, x in figures(r.stdout) if n == "crossings"] == [1, 1, 2]
    assert [float(x) for n, x in figures(r.stdout) if n == "stable"] == [1, 1, 2]
    assert float(got["code15_x1_v"]) == pytest.approx(1.0, abs=0.1e-3)
    # the supply ramp lifts pg through 100 pF past 1.5005 V, and code 15's 1 pA load leaves it there
    assert 1.51 < float(got["code15_x2_v"]) < 1.8
    assert re.search(r"code 15: crossing 2 at 1\.\d{4} V, the resting pg inside an undecided span from "
                     r"1\.50[12]0 V to 1\.8000 V", r.stdout)


def test_end_to_end_false_root_that_refining_cannot_cure_prints_no_figure(tmp_path):
    r = run_driver(tmp_path, "--vdd", "1.8", "--codes", "8", top="toy_top_root.spice")
    assert r.returncode == 1 and figures(r.stdout) == []
    # pass 1 meets the root on the way up, in the step from 1.300 to 1.301 V (1 s + 1301 steps)
    assert re.search(r"code 8 pass 1: pb_thr off the rails: xdut.xthr.rt at -1 V, below -0.5 V at 131.0\d* s, "
                     r"pg 1.300\d V", r.stdout)
    # pass 2 takes 1.298 to 1.304 V at fine steps, 0.7 s earlier, and meets it again at once; pass 3
    # at the finer clock too
    assert re.search(r"FAIL code 8: pb_thr off the rails inside a refined span at its finest clock \(0.25 us\): "
                     r"xdut.xthr.rt at -1 V, below "
                     r"-0.5 V at 129.9\d* s, pg 1.300\d V", r.stdout)


def test_end_to_end_without_the_rails_limits_prints_no_figure(tmp_path):
    r = run_driver(tmp_path, "--vdd", "1.8", "--codes", "8", rails=False)
    assert r.returncode == 1 and figures(r.stdout) == []
    assert "rails limits rails.ctl cannot be read" in r.stderr


def test_end_to_end_gmin_stepping_in_the_log_prints_no_figure(tmp_path):
    r = run_driver(tmp_path, "--vdd", "1.8", "--codes", "8", header="toy_header_noopiter.spice")
    assert r.returncode == 1 and figures(r.stdout) == []
    assert "lb_code08_sweep_p1.log line" in r.stdout and "shows gmin stepping" in r.stdout


def test_startup_deck_starts_from_rest(tmp_path):
    # the toy's operating point at t = 0 holds pg at 1 V; from rest it starts at 0 V and rises as 1 - exp(-t/1 us)
    top = tmp_path / "top.spice"
    top.write_text((CASES / "toy_top.spice").read_text())
    _, start = lb.write_decks(tmp_path, CASES / "toy_header.spice", [CASES / "toy_leaves_biased.spice"],
                              top, 8, VDD, STEP)
    lb.run_ngspice(start, 120)
    d = lb.read_table(tmp_path / "lb_code08_startup.dat", lb.START_COLUMNS)
    t, pg = d["time"], d["v(xdut.pg)"]
    assert t[0] <= lb.T_FIRST and pg[0] < 1e-3
    assert np.interp(1e-6, t, pg) == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert pg[-1] == pytest.approx(1.0, abs=1e-3)


def test_end_to_end_wrong_vdd_prints_no_figure(tmp_path):
    # the toy header sets vdd 1.8 V; the corner says 1.95 V
    r = run_driver(tmp_path, "--vdd", "1.95")
    assert r.returncode == 1 and figures(r.stdout) == []
    assert "supply is 1.8000 V but --vdd is 1.9500 V" in r.stdout


def test_command_without_vdd_or_files_fails(tmp_path):
    r = run_driver(tmp_path)
    assert r.returncode != 0 and figures(r.stdout) == []
    r = run_driver(tmp_path / "b", "--vdd", "1.8", leaves="absent.spice")
    assert r.returncode == 1 and figures(r.stdout) == [] and "missing file" in r.stderr


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice stand-in on PATH, for the runner's own checks."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", str(bindir))


def test_runner_fails_on_ngspice_exit_status(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Simulation executed from .control section'; exit 3")
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.end\n")
    with pytest.raises(LoopBreakError, match="exited with status 3"):
        lb.run_ngspice(deck, 60)


def test_runner_fails_on_a_missing_data_file(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Simulation executed from .control section'")
    with pytest.raises(LoopBreakError, match="lb_code08_sweep_p1.dat cannot be read"):
        lb.run_code(tmp_path, "/h", ["/l"], "/t", 8, VDD, STEP, 60, LIM)


def test_runner_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.end\n")
    with pytest.raises(LoopBreakError, match="ngspice is not on PATH"):
        lb.run_ngspice(deck, 60)


def test_agreement_leaves_out_the_points_beside_an_event():
    # tt, code 15, down sweep (blocks 1 to 3 extracted): the coarse read at 1.227 V falls within the step
    # where alive rises and carries 18.0 uA against the fine run's 18.8 uA; the steady points agree
    n = 12
    lv = lambda k0: {f"v({x})": np.where(np.arange(n) < k0, 0.0, 1.8) for x in lb.LEVELS}
    base = {"v(vdd)": np.full(n, 1.8)}
    fine_i = np.where(np.arange(n) < 5, 18.8e-6, 1.35e-6)
    coarse_i = fine_i.copy()
    coarse_i[4] = 18.0e-6
    coarse_i[8] += 0.2e-9
    q = {**base, **lv(5), "i(vbrk)": coarse_i}
    pts = {**base, **lv(5), "i(vbrk)": fine_i}
    fine = np.zeros(n, bool)
    fine[2:10] = True
    di, count, p = lb.agreement(pts, [(q, np.zeros(n, bool), n), (pts, fine, n)], 1, 9)
    assert (count, p) == (6, 1) and di == pytest.approx(0.2e-9)
    # a pass with a trip before the span is not compared with
    assert lb.agreement(pts, [(q, np.zeros(n, bool), 3), (pts, fine, n)], 1, 9) == (None, 0, None)


def test_a_level_that_changes_in_the_coarse_rest_before_the_sweep_fails():
    sch = lb.schedule(lb.sweep_points(0.02, 1e-3), np.zeros(41, bool))
    t = np.array([0.0, lb.T_OPEN, 0.5, lb.T_PRE])
    d = {"time": t, **{f"v({n})": np.full(4, 1.8) for n in lb.LEVELS}}
    lb.opening_levels(d, sch, 1.8)
    d["v(xdut.en)"] = np.array([0.0, 0.0, 1.8, 1.8])
    with pytest.raises(LoopBreakError, match=r"xdut.en changes level between the end of the fine opening \(300 us\)"):
        lb.opening_levels(d, sch, 1.8)


def test_describe_span_names_the_direction():
    v = lb.sweep_points(0.02, 1e-3)
    assert lb.describe_span(v, 2, 7, 20) == "up sweep, pg 0.0030 to 0.0070 V, 5 points"
    assert lb.describe_span(v, 22, 25, 20) == "down sweep, pg 0.0170 to 0.0150 V, 3 points"
    assert lb.describe_span(v, 18, 22, 20) == "up and down sweeps across vdd, pg 0.0190 to 0.0180 V, 4 points"


def test_a_pass_that_ngspice_stops_is_judged_up_to_there_and_refined():
    # ss_cold-like: pass 1 stops in the coarse step to point 300, after the event at 50
    sim, calls = fake_pass(0.2, lambda p: 50, stopped=lambda p: 300 if p == 1 else None)
    _, _, passes, spans = lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert len(calls) == 2 and spans == [(46, 53), (296, 303)]
    assert len(passes[0][0]["time"]) == 300 and passes[0][2] == 300      # read up to the stop
    # a stop that comes back inside the refined span refuses, saying where
    # (pass 2 at the 1 us clock, pass 3 at 0.25 us)
    sim, calls = fake_pass(0.2, lambda p: 50, stopped=lambda p: 300)
    with pytest.raises(LoopBreakError, match=r"inside a refined span at its finest clock \(0.25 us\), ngspice "
                                             r"ended the pass at [0-9.]+ s with its step at the floor \(node xdut.pdi\)"):
        lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert len(calls) == 3 and calls[2][300] == 2


def test_a_pass_stopped_by_count_is_refined_only_after_a_trip():
    # the root's crawl: rt off the rails at point 290, then the timepoint limit within the step to 300
    sim, calls = fake_pass(0.2, lambda p: 50, tripped=lambda p: 290 if p == 1 else None,
                           stopped=lambda p: 300 if p == 1 else None, halt=True)
    _, _, passes, spans = lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert len(calls) == 2 and spans == [(46, 53), (286, 293), (296, 303)]
    # the same stop with pb_thr on the rails may be an oscillation: refused
    sim, calls = fake_pass(0.2, lambda p: 50, stopped=lambda p: 300, halt=True)
    with pytest.raises(LoopBreakError, match=r"timepoint limit, pb_thr on the rails up to there"):
        lb.run_passes(sim, lb.sweep_points(0.2, 1e-3), 0.2, LIM)
    assert len(calls) == 1


def test_stall_read_from_the_log():
    st = lb.stalled((CASES / "log_noconv.txt").read_text())
    assert (st.time, st.node) == (4.99001e-07, "xdut.pg")
    text = 'doAnalyses: TRAN:  Timestep too small; time = 254.704, timestep = 1.25e-13: trouble with node "bpd#branch"'
    st = lb.stalled("x\n" + text + "\n")
    assert (st.time, st.node) == (254.704, "bpd#branch")
    # the driver's words only: the sign-off command reads ngspice's own as a failed run
    assert str(st) == "ngspice ended the pass at 254.704 s with its step at the floor (node bpd#branch)"
    assert "timestep" not in str(st).lower() and "too small" not in str(st).lower()
    assert lb.stalled((CASES / "log_clean.txt").read_text()) is None
    assert lb.stalled((CASES / "log_interrupted.txt").read_text()) is None      # a stop by count is no stall


def test_halt_at_the_timepoint_limit_read_from_the_log():
    text = "Warning: 1 : condition met: stop after 5075\n"
    h = lb.stalled("x\n" + text, end=246.5)
    assert isinstance(h, lb.Halt) and h.time == 246.5
    assert str(h) == "ngspice ended the pass at 246.5 s at its timepoint limit"
    assert lb.stalled("x\n" + text) is None                  # no data to read it to: not refined
    assert lb.stalled((CASES / "log_clean.txt").read_text(), end=1.0) is None
