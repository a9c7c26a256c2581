"""Tests of the trim search (pucker_bias/trim.py): known answers, both orders, bad inputs."""

import numpy as np
import pytest

from pucker_bias import trim
from pucker_bias.spice import SimError, read_table

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "trim"


def synthetic_run(table_ua, settle=True):
    """Time and the four source-current columns of a run whose outputs hold table_ua[code] (uA)
    in each code's window; sinks negative as ngspice writes them."""
    # the grid holds each window's end, as ngspice places a point on every PWL corner
    t = np.union1d(np.linspace(0, trim.window_end(15), 40001), [trim.window_end(c) for c in trim.CODES])
    cols = []
    for k, sign in enumerate(trim.SIGNS):
        y = np.zeros_like(t)
        for code in trim.CODES:
            start = 0.0 if code == 0 else trim.window_end(code - 1)
            y[t > start] = table_ua[code][k] * 1e-6     # the code changes just after start
        if not settle:       # code 6 of isrc0 still creeps: 1% across the averaging span
            end = trim.window_end(6)
            ramp = (t > end - trim.AVG) & (t <= end)
            if k == 2:
                y[ramp] *= 1 + 0.01 * (t[ramp] - (end - trim.AVG)) / trim.AVG
        cols.append(sign * y)
    return t, cols


def table_with(best, worst_elsewhere=0.5):
    """16 codes x 4 outputs (uA): code `best` is within 0.2 uA of 10 uA; every other code has one
    output `worst_elsewhere` away or more."""
    tab = np.array([[10 + 0.3 * (c - best)] * 4 for c in range(16)], dtype=float)
    tab[best] = [9.9, 10.2, 10.1, 9.95]
    return tab


def test_windows_recover_each_code_and_sign():
    tab = np.array([[8 + 0.25 * c, 8.1 + 0.25 * c, 8.2 + 0.25 * c, 8.3 + 0.25 * c] for c in range(16)])
    t, cols = synthetic_run(tab)
    got = trim.code_currents(t, cols) * 1e6
    assert np.allclose(got, tab, rtol=1e-9)
    assert np.all(got > 0)                       # sinks flipped to positive, sources kept


def test_swapped_output_sign_shows_as_negative():
    tab = np.full((16, 4), 10.0)
    t, cols = synthetic_run(tab)
    cols[0] = -cols[0]                           # a sink read with the source's sign
    got = trim.code_currents(t, cols) * 1e6
    assert np.allclose(got[:, 0], -10.0) and np.allclose(got[:, 1:], 10.0)


def test_best_code_is_the_worst_output_nearest_target():
    code, err = trim.best_code(table_with(11) * 1e-6)
    assert code == 11
    assert err == pytest.approx(0.02, rel=1e-9)  # 10.2 uA is the worst output at code 11


def test_best_code_judges_the_worst_output_not_the_mean():
    tab = np.full((16, 4), 12.0)
    tab[3] = [10.0, 10.0, 10.0, 11.2]            # mean 10.3, worst 12%
    tab[9] = [10.6, 10.6, 10.6, 10.6]            # mean 10.6, worst 6%
    assert trim.best_code(tab * 1e-6)[0] == 9
    assert trim.best_code(tab[::-1] * 1e-6)[0] == 15 - 9      # same pick in the other order


def test_best_code_above_and_below_target_in_both_orders():
    tab = np.full((16, 4), 14.0)
    tab[4] = 9.7                                 # 3% low
    tab[12] = 10.4                               # 4% high
    assert trim.best_code(tab * 1e-6)[0] == 4
    tab[4], tab[12] = 10.4, 9.7
    assert trim.best_code(tab * 1e-6)[0] == 12  # 4% high now, 3% low at 12: 12 wins
    tab[4] = 10.2
    assert trim.best_code(tab * 1e-6)[0] == 4


def test_figures_take_min_max_at_best_code_and_mean_at_code_8():
    tab = table_with(5)
    tab[8] = [11.0, 11.2, 11.4, 11.6]
    f = trim.figures(tab * 1e-6, np.full(16, 10e-6))
    assert f["trimmed_min_ua"] == pytest.approx(9.9)
    assert f["trimmed_max_ua"] == pytest.approx(10.2)
    assert f["untrimmed_ua"] == pytest.approx(11.3)


@pytest.mark.parametrize("best", [3, 12])
def test_itc_is_read_at_the_code_the_outputs_pick(best):
    itc = np.array([9.0 + 0.125 * c for c in range(16)]) * 1e-6     # itc nearest 10 uA at code 8
    f = trim.figures(table_with(best) * 1e-6, itc)
    assert f["itc_trimmed_ua"] == pytest.approx(9.0 + 0.125 * best)


def test_itc_column_with_its_sink_sign_reads_positive():
    t, cols = synthetic_run(np.full((16, 4), 10.0))
    got = trim.code_currents(t, [cols[0]], (trim.ITC_SIGN,), ("itc",))[:, 0] * 1e6
    assert np.allclose(got, 10.0)


def test_itc_at_fewer_codes_fails():
    with pytest.raises(SimError):
        trim.figures(table_with(5) * 1e-6, np.full(15, 10e-6))


def test_unsettled_window_fails():
    tab = np.full((16, 4), 10.0)
    t, cols = synthetic_run(tab, settle=False)
    with pytest.raises(SimError, match="code 6 is not settled"):
        trim.code_currents(t, cols)


def test_run_that_stops_early_fails():
    tab = np.full((16, 4), 10.0)
    t, cols = synthetic_run(tab)
    cut = t < trim.window_end(14)
    with pytest.raises(SimError, match="before the last window"):
        trim.code_currents(t[cut], [c[cut] for c in cols])


def test_nan_current_fails():
    tab = np.full((16, 4), 10.0)
    t, cols = synthetic_run(tab)
    cols[3][100] = np.nan
    with pytest.raises(SimError, match="isrc1 is not finite"):
        trim.code_currents(t, cols)


def test_wrong_table_shape_fails():
    with pytest.raises(SimError, match="16 codes x 4 outputs"):
        trim.best_code(np.full((15, 4), 10e-6))


def test_bit_pwl_applies_each_code_in_its_window():
    def level(pwl, t):
        nums = [float(x) for x in pwl[4:-1].split()]
        ts, vs = nums[0::2], nums[1::2]
        return np.interp(t, ts, vs)
    pwls = [trim.bit_pwl(b) for b in range(4)]
    for code in trim.CODES:
        mid = trim.window_end(code) - trim.WINDOW / 2
        got = sum(int(round(level(pwls[b], mid))) << b for b in range(4))
        assert got == code


def test_bit_pwl_edges_are_one_nanosecond():
    nums = [float(x) for x in trim.bit_pwl(3)[4:-1].split()]
    ts = nums[0::2]
    assert len(ts) == 3                          # start, and one 0-to-1 edge at code 8
    assert ts[2] - ts[1] == pytest.approx(1e-9)
    assert ts[1] == pytest.approx(trim.window_end(7))


def test_garbled_and_missing_data_files_fail(tmp_path):
    with pytest.raises(SimError, match="garbled"):
        read_table(CASES / "trim_garbled.dat", trim.COLUMNS)
    with pytest.raises(SimError, match="cannot be read"):
        read_table(tmp_path / "absent.dat", trim.COLUMNS)


def test_main_without_environment_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert trim.main(["--vdd", "1.8"]) == 1
    out = capsys.readouterr().out
    assert " = " not in out and "FAIL" in out


def test_deck_saves_and_writes_pb_thr_for_the_rails_check(tmp_path):
    text = trim.write_deck(tmp_path, "/h", ["/n"], "/t", "/f").read_text()
    save = text.split("\nsave ")[1].split("\n")[0].split()
    wr = text.split("\nwrdata trim.dat ")[1].split("\n")[0].split()
    for n in ("v(vdd)", "v(xdut.xthr.rt)", "v(xdut.xthr.r4)", "v(xdut.xthr.nd)", "v(xdut.ithr)"):
        assert n in save and n in wr
    assert wr == list(trim.SAVED[1:])


def test_band_binds_over_each_codes_averaging_span_only():
    ends = [trim.window_end(c) for c in trim.CODES]
    t = np.array([ends[0] - trim.AVG - 1e-7, ends[0] - trim.AVG / 2, ends[0], ends[0] + 1e-7, ends[15]])
    assert list(trim.settled(t)) == [False, True, True, False, True]


def test_rails_trip_in_the_trim_run_fails():
    from pucker_bias.spice import THR_NODES, check_rails
    lim = {"rails_margin_v": 0.2, "nd_min_v": 0.15, "nd_max_v": 0.8, "ithr_dio_min_v": 0.15, "ithr_dio_max_v": 0.9}
    t = np.linspace(0, trim.window_end(15), 1001)
    d = {"v(vdd)": np.full_like(t, 1.8), "v(xdut.ithr)": np.full_like(t, 1.1)}
    d.update({f"v({n})": np.full_like(t, 0.5) for n in THR_NODES if n != "xdut.ithr"})
    check_rails(t, d, lim, band=trim.settled(t), name="trim")
    d["v(xdut.xthr.r1)"] = np.where(t > 100e-6, 269.0, 0.5)
    with pytest.raises(SimError, match=r"trim: pb_thr off the rails: xdut.xthr.r1 at 269 V, above v\(vdd\) \+ 0.2 V"):
        check_rails(t, d, lim, band=trim.settled(t), name="trim")
