import math
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from pucker_bias import model as m
from pucker_bias.spice import SimError

CASES = Path(__file__).parent / "cases" / "model"
VDD, TEMP = 1.8, 27.0
TRUE = m.Params(inom=9.7e-6, kt1=-4e-4, kt2=2e-6, pexp=1.15, gsnk0=1.002, gsnk1=0.999, gsrc0=1.001,
                gsrc1=0.998, ssnk=7e-4, ssrc=-2e-3, grsnk=0.012, tpsnk=3e-7, grsrc=0.15, tpsrc=2e-8,
                vksnk=0.14, nksnk=1.3, gosnk=1e-3, vksrc=0.16, nksrc=1.15, gosrc=3e-3, iq=28e-6,
                itnom=10.2e-6, kc1=3e-5, kc2=-1.5e-6, pitc=0.95, sitc=1.5e-3)


def synthetic(p, vdd=VDD, temp=TEMP):
    """Windows and an ac run that the model p gives exactly: pins at the plan's lines."""
    def run(plan, t):
        pin = np.array([[st.vsnk, m.LINE, st.vsrc, m.LINE, m.LINE] for st in plan])
        vd = np.array([st.vsup for st in plan])
        cur = np.concatenate([m.outputs(p, st.code, t, st.vsup, pin[k]) for k, st in enumerate(plan)])
        isup = p.iq + cur[:, 2] + cur[:, 3]
        return m.Windows(cur, isup, vd, pin)
    data = m.Data(run(m.main_plan(vdd), temp), [run(m.temp_plan(vdd), t) for t in m.TEMPS])
    f = np.geomspace(1, 1e8, 81)
    pin = np.array([m.LINE] * 5)
    idc = m.outputs(p, 8, temp, vdd, pin)[0]
    s_all = m.dc_slope(p, temp, vdd, pin)
    x = 2j * np.pi * f[:, None]
    gr = np.array([p.grsnk, p.grsnk, p.grsrc, p.grsrc, p.grsnk])
    tp = np.array([p.tpsnk, p.tpsnk, p.tpsrc, p.tpsrc, p.tpsnk])
    h = idc * (s_all + gr * x * tp / (1 + x * tp))
    return data, (vdd, idc, f, h)


def test_fit_recovers_known_parameters():
    data, ac = synthetic(TRUE)
    got = m.fit(data, ac, VDD, TEMP)
    for name, rel in (("inom", 1e-6), ("pexp", 1e-6), ("gsnk0", 1e-6), ("gsrc1", 1e-6), ("iq", 1e-9),
                      ("ssnk", 1e-3), ("ssrc", 1e-3), ("grsnk", 1e-3), ("grsrc", 1e-3), ("tpsnk", 1e-3),
                      ("tpsrc", 1e-3), ("gosnk", 1e-2), ("gosrc", 1e-2), ("vksnk", 0.02), ("vksrc", 0.02),
                      ("nksnk", 0.05), ("nksrc", 0.05), ("itnom", 1e-6), ("pitc", 1e-6), ("sitc", 1e-3)):
        assert getattr(got, name) == pytest.approx(getattr(TRUE, name), rel=rel), name
    assert got.kt1 == pytest.approx(TRUE.kt1, abs=1e-7)
    assert got.kt2 == pytest.approx(TRUE.kt2, abs=1e-9)
    assert got.kc1 == pytest.approx(TRUE.kc1, abs=1e-7)
    assert got.kc2 == pytest.approx(TRUE.kc2, abs=1e-9)


def test_fit_keeps_itc_apart_from_the_core():
    # itc doubled and its temperature slope reversed: the core's parameters do not move
    data, ac = synthetic(replace(TRUE, itnom=2 * TRUE.itnom, kc1=-TRUE.kc1))
    got = m.fit(data, ac, VDD, TEMP)
    assert got.itnom == pytest.approx(2 * TRUE.itnom, rel=1e-6)
    assert got.kc1 == pytest.approx(-TRUE.kc1, abs=1e-7)
    assert got.inom == pytest.approx(TRUE.inom, rel=1e-6)
    assert got.kt1 == pytest.approx(TRUE.kt1, abs=1e-7)


def test_fit_reads_a_doubled_current_and_a_swapped_ripple():
    data, ac = synthetic(replace(TRUE, inom=2 * TRUE.inom, grsnk=TRUE.grsrc, grsrc=TRUE.grsnk,
                                 tpsnk=TRUE.tpsrc, tpsrc=TRUE.tpsnk))
    got = m.fit(data, ac, VDD, TEMP)
    assert got.inom == pytest.approx(2 * TRUE.inom, rel=1e-6)
    assert got.grsnk == pytest.approx(TRUE.grsrc, rel=1e-3)
    assert got.grsrc == pytest.approx(TRUE.grsnk, rel=1e-3)


def test_ladder_ratio_is_the_designed_one():
    assert m.ladder(8) == pytest.approx(10.0)
    assert m.rho(0) == pytest.approx(1.2)          # +20%
    assert m.rho(15) == pytest.approx(0.825)       # -17.5%
    assert np.all(np.diff(m.rho(np.arange(16))) < 0)


def test_fit_ripple_known_answer_and_fallback():
    s, gr, tp = 8e-4, 0.15, 2e-8
    a = m.ripple_mag(s, gr, tp, m.F_RIPPLE)
    got_gr, got_tp = m.fit_ripple(s, m.F_RIPPLE, a)
    assert got_gr == pytest.approx(gr, rel=1e-6) and got_tp == pytest.approx(tp, rel=1e-6)
    # falling from 1 to 10 MHz: no first-order curve; both meet the geometric mean
    got_gr, got_tp = m.fit_ripple(s, m.F_RIPPLE, (0.012, 0.010))
    both = m.ripple_mag(s, got_gr, got_tp, m.F_RIPPLE)
    assert both == pytest.approx([math.sqrt(0.012 * 0.010)] * 2, rel=0.01)
    with pytest.raises(SimError):
        m.fit_ripple(s, m.F_RIPPLE[::-1], a)


def test_knee_fit_known_answer():
    v = np.array([m.LINE, *m.KNEE_LEVELS])
    y = m.knee(v, 0.15, 1.3, 2e-3) / m.knee(v[0], 0.15, 1.3, 2e-3)
    vk, n, go = m.fit_knee(v, y, m.LINE)
    assert vk == pytest.approx(0.15, rel=0.02) and n == pytest.approx(1.3, rel=0.05)
    assert go == pytest.approx(2e-3, rel=0.01)
    with pytest.raises(SimError):
        m.fit_knee(v[::-1], y[::-1], m.LINE)


def held_case():
    tr = np.full((6, 5), 10e-6)
    held = np.array([False, True, True, False, True, True])
    return tr, held


@pytest.mark.parametrize("where", [1, 5])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_sees_three_percent_at_one_held_out_point(where, sign):
    tr, held = held_case()
    mod = tr * (1 + np.array([0.001, -0.002, 0.0005, 0.0, 0.001, -0.001]))[:, None]
    mod[where, 2] = tr[where, 2] * (1 + sign * 0.03)
    pct, w, k = m.agreement(tr, mod, held)
    assert pct == pytest.approx(3.0, rel=1e-9) and (w, k) == (where, 2)
    assert pct > 2                                     # the row's limit


def test_agreement_ignores_fit_points():
    tr, held = held_case()
    mod = tr.copy()
    mod[0, 0] *= 1.03                                  # a fit window
    mod[3, 1] *= 0.99                                  # another fit window
    mod[4, 3] *= 1.01
    pct, w, k = m.agreement(tr, mod, held)
    assert pct == pytest.approx(1.0, rel=1e-9) and (w, k) == (4, 3)


def test_agreement_refuses_bad_tables():
    tr, held = held_case()
    with pytest.raises(SimError):
        m.agreement(tr, tr[:, :4], held)
    with pytest.raises(SimError):
        m.agreement(tr, tr, np.zeros(6, bool))
    bad = tr.copy()
    bad[1, 0] = np.nan
    with pytest.raises(SimError):
        m.agreement(tr, bad, held)


def test_drift_known_answer_both_orders():
    t = np.arange(-40, 126, 1.0)
    a = 10e-6 * (1 + 1000e-6 * (t - 27))
    b = 10e-6 * (1 + 2000e-6 * (t - 27))
    for cols in ((a, b, a, a), (b, a, a, a), (a, a, a, b)):
        assert m.drift_ppm(t, np.stack(cols, 1)) == pytest.approx(2000, rel=1e-9)
    with pytest.raises(SimError):
        m.drift_ppm(t[::-1], np.stack((a, a, a, a), 1))


def test_ripple_pct_known_answer_both_signs():
    t = np.linspace(0, 10e-6, 1001)
    cur = np.full((len(t), 4), 10e-6)
    cur[t > 5e-6, 1] *= 1.02
    cur[(t > 6e-6) & (t < 7e-6), 3] *= 0.97
    assert m.ripple_pct(t, cur, 2e-6) == pytest.approx(3.0, rel=1e-9)
    cur[(t > 6e-6) & (t < 7e-6), 3] = 10e-6
    assert m.ripple_pct(t, cur, 2e-6) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(SimError):
        m.ripple_pct(t, cur, 20e-6)


def test_rejection_known_answer():
    f = np.array([1.0, 1e6, 1e7])
    idc = np.full(4, 10e-6)
    h = np.array([[1e-8] * 4, [1e-7] * 4, [1e-6, 1e-6, 2e-6, 1e-6]], dtype=complex)
    got = m.rejection_db(1.8, idc, f, h, (1.0, 1e6, 1e7))
    assert got == pytest.approx([20 * math.log10(1 / 1.8 / 1e-3), 20 * math.log10(1 / 1.8 / 1e-2),
                                 20 * math.log10(1 / 1.8 / 0.2)], rel=1e-9)


def test_aggressor_is_prbs7_with_1ns_edges():
    bits = m.prbs7(254)
    assert bits[:127] == bits[127:] and sum(bits[:127]) == 64
    pts = m.aggressor_pwl(1.8)
    levels = {round(v, 9) for _, v in pts}
    assert levels == {1.75, 1.8, 1.85}
    ramps = [t2 - t1 for (t1, v1), (t2, v2) in zip(pts, pts[1:]) if v1 != v2]
    assert ramps and all(r == pytest.approx(m.AGGRESSOR_EDGE) for r in ramps)


def test_compliance_of_a_known_knee():
    p = replace(TRUE, gosnk=0.0, gosrc=0.0, nksnk=1.0, nksrc=1.0, vksnk=0.1, vksrc=0.2)
    snk, src = m.compliance(p)
    # tanh(v/vk) / tanh(0.9/vk) = 0.99
    assert math.tanh(snk / 0.1) / math.tanh(9) == pytest.approx(0.99, rel=1e-6)
    assert math.tanh(src / 0.2) / math.tanh(4.5) == pytest.approx(0.99, rel=1e-6)
    assert src > snk


def window_file(path, plan, cur_fn, settle=True):
    """A wrdata table of the plan's windows, sinks negative as ngspice writes them."""
    ends = m.window_ends(len(plan))
    t = np.unique(np.round(np.union1d(np.linspace(0, ends[-1], 20001), ends), 15))
    rows = []
    for tt in t:
        w = min(int(np.searchsorted(ends, tt)), len(plan) - 1)
        cur = cur_fn(w) * (1 + (0.0 if settle else 0.01 * (tt - ends[w] + m.AVG) / m.AVG))
        rows.append([tt, *(m.SIGNS * cur), -40e-6, 1.8, 0.89, 0.89, 0.91, 0.91, 0.9])
    lines = ["  ".join(m.COLUMNS)] + [" ".join(f"{x:.9e}" for x in r) for r in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def test_windows_recover_each_window_and_sign(tmp_path):
    plan = m.temp_plan(1.8)
    vals = [np.array([9.0, 9.1, 9.2, 9.3, 9.4]) * 1e-6 * (1 + 0.01 * w) for w in range(len(plan))]
    window_file(tmp_path / "t.dat", plan, lambda w: vals[w])
    d = m.read_table(tmp_path / "t.dat", m.COLUMNS)
    got = m.windows(d, len(plan), "t")
    assert np.allclose(got.cur, np.array(vals), rtol=1e-9)
    assert np.allclose(got.isup, 40e-6)


def test_unsettled_window_fails(tmp_path):
    plan = m.temp_plan(1.8)
    window_file(tmp_path / "t.dat", plan, lambda w: np.full(5, 10e-6), settle=False)
    d = m.read_table(tmp_path / "t.dat", m.COLUMNS)
    with pytest.raises(SimError, match="not settled"):
        m.windows(d, len(plan), "t")


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(SimError):
        m.read_runs(tmp_path, 1.8)                     # no main.dat
    (tmp_path / "main.dat").write_text((CASES / "main_garbled.dat").read_text())
    with pytest.raises(SimError, match="garbled"):
        m.read_runs(tmp_path, 1.8)
    (tmp_path / "tr_op.dat").write_text("vsup vddop i0 i1 i2 i3 i4\n1.8 1.8 -1e-5 -1e-5 x 1e-5 -1e-5\n")
    with pytest.raises(SimError):
        m.read_ac("tr", tmp_path)


def test_aided_log_keeps_failures():
    ok = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
         "Note: Starting source stepping\nNote: Source stepping completed\n"
    m.check_aided_log(ok, "x")
    with pytest.raises(SimError):
        m.check_aided_log(ok + "Note: Transient op started\nWarning: Transient op failed\n", "x")
    with pytest.raises(SimError):
        m.check_aided_log(ok + "Error: no such vector i0\n", "x")


def test_main_without_the_sign_off_environment_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert m.main(["--vdd", "1.8", "--temp", "27"]) == 1
    out = capsys.readouterr().out
    assert " = " not in out and "FAIL" in out


@pytest.mark.parametrize("itc_err", [0.03, -0.03])
def test_agreement_sees_itc(itc_err):
    tr, held = held_case()
    mod = tr.copy()
    mod[2, m.ITC] *= 1 + itc_err
    pct, w, k = m.agreement(tr, mod, held)
    assert pct == pytest.approx(3.0, rel=1e-9) and (w, k) == (2, m.ITC)


def wake_case(t_en, t_rdy, vdd=1.8, final=10e-6):
    """A wake run: isrc0 steps to its final value t_en after pd falls, rdy to vdd t_rdy after, 5 ns edges."""
    t = np.linspace(0, m.T_PD + m.T_WAKE, 70001)
    step = lambda t0: np.clip((t - m.T_PD - t0) / 5e-9, 0, 1)
    return t, vdd * step(t_rdy), final * step(t_en), np.full(len(t), vdd)


def test_wake_times_known_answer_and_swapped_edges():
    got = m.wake_times(*wake_case(8e-6, 8.5e-6))
    assert got == pytest.approx((8e-6 + 2.5e-9, 8.5e-6 + 2.5e-9), abs=2e-9)
    got = m.wake_times(*wake_case(8.5e-6, 4e-6))      # order kept as given, each edge its own
    assert got == pytest.approx((8.5e-6 + 2.5e-9, 4e-6 + 2.5e-9), abs=2e-9)
    with pytest.raises(SimError):
        m.fit_wake(*got)                               # rdy before the outputs: no wake state fits


def test_wake_fit_known_answer():
    tw, sen, srdy = m.fit_wake(6e-6, 9e-6)
    assert tw == pytest.approx(9e-6 / math.log(2), rel=1e-12) and srdy == 0.5
    assert 1 - math.exp(-6e-6 / tw) == pytest.approx(sen, rel=1e-12)
    # the state released at those levels gives back both times
    assert -tw * math.log(1 - sen) == pytest.approx(6e-6, rel=1e-12)


def test_wake_refuses_a_run_that_never_wakes_or_starts_awake():
    t, rdy, isrc, vdd = wake_case(8e-6, 8.5e-6)
    with pytest.raises(SimError):
        m.wake_times(t, np.zeros(len(t)), isrc, vdd)   # rdy never rises
    with pytest.raises(SimError):
        m.wake_times(t, np.full(len(t), 1.8), isrc, vdd)   # rdy high in power-down
    with pytest.raises(SimError):
        m.wake_times(t[:5], rdy[:5], isrc[:5], vdd[:5])
    bad = isrc.copy()
    bad[100] = np.nan
    with pytest.raises(SimError):
        m.wake_times(t, rdy, bad, vdd)


def test_wake_file_missing_and_garbled(tmp_path):
    with pytest.raises(SimError):
        m.read_wake(tmp_path / "wake.dat")
    (tmp_path / "wake.dat").write_text("time v(rdy) i(vl_isrc0) v(vdd)\n0 0 0 1.8\n1e-6 0 zz 1.8\n")
    with pytest.raises(SimError, match="garbled"):
        m.read_wake(tmp_path / "wake.dat")


def test_transistor_decks_write_pb_thr_and_the_model_deck_does_not(tmp_path):
    tr = m.transistor_deck(tmp_path, ["/h"], 1.8, 27).read_text()
    for out in ("main", "temp_0", "temp_7", "wake"):
        assert f"\nwrdata {out}_thr.dat " + " ".join(m.THR) + "\n" in tr
    assert "v(xdut.xthr.nd)" in tr.split("\nsave ")[1].split("\n")[0]
    ac = m.ac_deck(tmp_path, ["/h"]).read_text()
    assert "\nwrdata tr_op_thr.dat " + " ".join(m.THR) + "\n" in ac
    assert ac.index("tr_op_thr.dat") < ac.index("\nac ")


def test_band_binds_over_each_windows_averaging_span():
    ends = m.window_ends(3)
    t = np.array([ends[0] - m.AVG - 1e-8, ends[0] - 1e-8, ends[1] - m.AVG / 2, ends[1] + 1e-8, ends[2]])
    assert list(m.settled_mask(t, 3)) == [False, True, True, False, True]


def test_rails_check_reads_each_transistor_run(tmp_path):
    lim = {"rails_margin_v": 0.2, "nd_min_v": 0.15, "nd_max_v": 0.8, "ithr_dio_min_v": 0.15, "ithr_dio_max_v": 0.9}
    good = {"v(vdd)": 1.8, "v(xdut.ithr)": 1.1, **{c: 0.5 for c in m.THR if c not in ("v(vdd)", "v(xdut.ithr)")}}

    def write(name, n, bad=None):
        t = np.linspace(0, max(m.window_ends(n)), 50)
        rows = [" ".join(["time", *m.THR])]
        for k, x in enumerate(t):
            vals = [good[c] if (bad is None or c != bad[0] or k < 40) else bad[1] for c in m.THR]
            rows.append(" ".join(f"{v:.9e}" for v in (x, *vals)))
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    write("main_thr.dat", len(m.main_plan(1.8)))
    for k in range(len(m.TEMPS)):
        write(f"temp_{k}_thr.dat", len(m.temp_plan(1.8)))
    write("wake_thr.dat", 3)
    (tmp_path / "tr_op_thr.dat").write_text(" ".join(["v-sweep", *m.THR]) + "\n" +
                                           " ".join(f"{v:.6e}" for v in (0, *[good[c] for c in m.THR])) + "\n")
    m.check_thr(tmp_path, 1.8, lim)
    write("temp_3_thr.dat", len(m.temp_plan(1.8)), ("v(xdut.xthr.rt)", -494.0))
    with pytest.raises(SimError, match="temp_3: pb_thr off the rails: xdut.xthr.rt at -494 V"):
        m.check_thr(tmp_path, 1.8, lim)
    write("temp_3_thr.dat", len(m.temp_plan(1.8)))
    (tmp_path / "tr_op_thr.dat").write_text(" ".join(["v-sweep", *m.THR]) + "\n" + " ".join(
        f"{v:.6e}" for v in (0, *[2.25 if c == "v(xdut.xthr.nd)" else good[c] for c in m.THR])) + "\n")
    with pytest.raises(SimError, match="operating point: pb_thr off the rails: xdut.xthr.nd at 2.25 V, above"):
        m.check_thr(tmp_path, 1.8, lim)


def write_defaults(folder, cur, codes=m.FIT_CODES):
    for code, i in zip(codes, cur):
        (folder / f"def_c{code}_op.dat").write_text(
            " ".join(["v-sweep", *m.OP_COLUMNS]) + "\n"
            + " ".join(f"{x:.9e}" for x in (0, 1.8, *(m.SIGNS * i))) + "\n")


def test_defaults_read_each_code_in_order(tmp_path):
    cur = np.array([[8.15, 8.16, 8.14, 8.13, 8.33], [9.98, 9.99, 9.97, 9.96, 10.0],
                    [12.36, 12.37, 12.35, 12.34, 12.12]]) * 1e-6
    write_defaults(tmp_path, cur)
    assert np.allclose(m.read_defaults(tmp_path), cur, rtol=1e-9)


@pytest.mark.parametrize("worst", [0, 15])
def test_defaults_agreement_takes_codes_0_8_15_of_the_main_run(worst):
    main = np.outer(1 + 0.05 * np.arange(len(m.main_plan(VDD))), np.full(5, 8e-6))
    dflt = main[list(m.FIT_CODES)] * 1.0012
    dflt[m.FIT_CODES.index(worst), 4] *= 1.0307 / 1.0012
    pct, code, k = m.defaults_agreement(main, dflt)
    assert pct == pytest.approx(3.07, rel=1e-6) and (code, k) == (worst, 4)
    with pytest.raises(SimError):
        m.defaults_agreement(main[:12], dflt)


def test_defaults_missing_garbled_or_reversed_fail(tmp_path):
    cur = np.full((3, 5), 10e-6)
    write_defaults(tmp_path, cur[:2], codes=m.FIT_CODES[:2])
    with pytest.raises(SimError):
        m.read_defaults(tmp_path)                      # code 15 missing
    write_defaults(tmp_path, cur)
    (tmp_path / "def_c8_op.dat").write_text(" ".join(["v-sweep", *m.OP_COLUMNS]) + "\n0 1.8 -1e-5 x 1e-5 1e-5 -1e-5\n")
    with pytest.raises(SimError, match="garbled"):
        m.read_defaults(tmp_path)
    rev = cur.copy()
    rev[1, 2] = -rev[1, 2]                             # a source read with the sinks' sign
    write_defaults(tmp_path, rev)
    with pytest.raises(SimError, match="code 8"):
        m.read_defaults(tmp_path)


def test_defaults_deck_runs_the_model_card_bare(tmp_path):
    deck = m.defaults_deck(tmp_path, "/o.osdi", "/f.spice", 1.8, 27).read_text().splitlines()
    assert ".model pbm pb_model" in deck and not any(ln.startswith(".model pbm pb_model ") for ln in deck)
    ops = [k for k, ln in enumerate(deck) if ln == "op"]
    assert len(ops) == 3
    for code, k in zip(m.FIT_CODES, ops):
        assert deck[k - 4:k] == [f"alter @vc{b}[dc] = {code >> b & 1}" for b in range(4)]
        assert f"wrdata def_c{code}_op.dat " + " ".join(m.OP_COLUMNS) in deck[k:k + 8]


def test_params_defaults_are_the_va_defaults():
    va = (Path(__file__).parents[1] / "model" / "pb_model.va").read_text()
    found = {}
    for ln in va.splitlines():
        words = ln.split()
        if words[:2] == ["parameter", "real"]:
            found[words[2]] = float(words[4].rstrip(";"))
    # vtw, the trim inputs' logic width, is not in the fit's equations
    assert set(found) - {"vtw"} == {f.name for f in fields(m.Params)}
    found.pop("vtw")
    for name, x in found.items():
        assert getattr(m.Params(), name) == x, name
