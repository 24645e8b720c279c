"""Known-answer tests of bench model's measurements (model/blocks.py, model/bench.py) and of the table generator
(model/gen_table.py); bench agree's are in tests/test_agree.py."""

import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import blocks  # noqa: E402
import gen_table  # noqa: E402
import loop_model as lm  # noqa: E402
from edges import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from line_netlists import LINE_EXTRACTED, LINE_SCHEMATIC  # noqa: E402

VDD = 1.8
T = 2.5e-9


def clock(t, rises, width, vdd=VDD, edge=20e-12):
    """A clock with 50% rising points at `rises`, high for `width`, linear edges."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (r + width - edge / 2)) / edge, 0, 1)
        v = np.maximum(v, vdd * (up - down))
    return v


# ---- line ----

def synthetic_td_raws(td_of):
    """Raw dicts as the stage-delay runs would give: REF, T0, T10 for each (band, VC index)."""
    t = np.arange(0, 40e-9, 5e-12)
    raws = {}
    rises = [blocks.T_FIRST + k * blocks.LINE_TD_PERIOD for k in range(blocks.LINE_TD_EDGES)]
    for band in range(4):
        for i, vc in enumerate(blocks.LINE_VC):
            td = td_of(band, vc)
            t0 = [r + 70e-12 for r in rises]
            raws[(band, i)] = {"time": t, "v(ref)": clock(t, rises, 5e-9), "v(t0)": clock(t, t0, 5e-9),
                               "v(t10)": clock(t, [x + 10 * td for x in t0], 5e-9)}
    return raws


def synthetic_mid_raws(td_of, t_fix=1.1e-9, tree=0.55e-9, half=0.5, extra_t1=0.0, drop_fb=False):
    """Raw dicts as the mid-VC runs would give (bench period T): REF, T0, T8, T10, TREE, FB, R, F per band. With
    drop_fb, the first two FB, TREE and F edges are missing (the tree mux starting)."""
    t = np.arange(0, 30e-9, 2e-12)
    raws = {}
    rises = [blocks.T_FIRST + k * T for k in range(blocks.LINE_MID_EDGES)]
    for band in range(4):
        td = td_of(band, blocks.VC_MID)
        t0 = [r + 70e-12 for r in rises]
        t8 = [x + 8 * td for x in t0]
        t10 = [x + 10 * td for x in t0]
        fb = [r + t_fix + blocks.LINE_TAP * td for r in rises]
        tr = [x - tree for x in fb]
        r_ = [x + 100e-12 + (td + extra_t1 if k > blocks.LINE_D0_EDGE else 0) for k, x in enumerate(t0)]
        f_ = [x + 70e-12 + 100e-12 + half * td for x in fb]
        if drop_fb:
            fb, tr, f_ = fb[2:], tr[2:], f_[2:]
        raws[band] = {"time": t}
        for name, e in (("ref", rises), ("t0", t0), ("t8", t8), ("t10", t10), ("tree", tr), ("fb", fb),
                        ("r", r_), ("f", f_)):
            raws[band][f"v({name})"] = clock(t, e, 1.0e-9)
    return raws


def td_of(band, vc):
    return (200e-12 + 60e-12 * band) * (1.4 - 0.5 * (vc - 0.5))


def test_line_td_known_answer():
    got = blocks.line_td(synthetic_td_raws(td_of), VDD)
    for band in range(4):
        for i, vc in enumerate(blocks.LINE_VC):
            assert got[band][i] == pytest.approx(td_of(band, vc), abs=0.05e-12)


@pytest.mark.parametrize("drop_fb", [False, True])
def test_line_mid_figures_known_answer(drop_fb):
    got = blocks.line_mid_figures(synthetic_mid_raws(td_of, extra_t1=20e-12, drop_fb=drop_fb), VDD, T)
    assert got["t_fix"] == pytest.approx(1.1e-9, abs=0.2e-12)
    assert got["t_tree"] == pytest.approx(0.55e-9, abs=0.2e-12)
    assert got["half_stage"] == pytest.approx(0.5, abs=0.002)
    want = np.mean([1 + 20e-12 / td_of(b, blocks.VC_MID) for b in range(4)])
    assert got["dither_step"] == pytest.approx(want, abs=0.002)
    assert got["t_fix_spread"] < 0.5e-12


def degenerated(t0, q, g, vx):
    """td(VC) of a stage whose starving current is linear in VC: t0 + q/(g*(VC - vx))."""
    return lambda vc: t0 + q / (g * (vc - vx))


@pytest.mark.parametrize("t0", [40e-12, 150e-12])
def test_fit_t0_known_answer(t0):
    f = degenerated(t0, 40e-15, 900e-6, 0.43)
    assert blocks.fit_t0(blocks.LINE_VC, [f(v) for v in blocks.LINE_VC]) == pytest.approx(t0, abs=0.5e-12)


def test_line_table_on_the_grid():
    """The measured points of a degenerated stage put on the 0.1 V grid within 0.1 ps (a linear interpolation of td
    itself is off by tens of ps at 0.8 V); the measured points are kept exactly."""
    rows = [degenerated(t0, q, 900e-6, 0.43) for t0, q in ((90e-12, 18e-15), (240e-12, 104e-15))]
    meas = [[f(v) for v in blocks.LINE_VC] for f in rows]
    td, t0s = blocks.line_table(blocks.LINE_VC, meas)
    for f, row, t0 in zip(rows, td, t0s):
        for vc, x in zip(blocks.VC_GRID, row):
            assert x == pytest.approx(f(vc), abs=0.1e-12)
    assert t0s[0] == pytest.approx(90e-12, abs=0.5e-12) and t0s[1] == pytest.approx(240e-12, abs=0.5e-12)
    assert abs(np.interp(0.8, blocks.LINE_VC, meas[1]) - rows[1](0.8)) > 20e-12


def test_line_table_garbled_fails():
    f = degenerated(90e-12, 18e-15, 900e-6, 0.43)
    good = [f(v) for v in blocks.LINE_VC]
    for bad in (good[:2], good[:3] + [float("nan")] + good[4:], list(reversed(good))):
        with pytest.raises(MeasureError):
            blocks.fit_t0(blocks.LINE_VC[:len(bad)], bad)
    with pytest.raises(MeasureError):  # a grid beyond the measured VC
        blocks.line_table((0.7, 0.9, 1.1), [good[1:4]])


def test_pump_table_known_answer():
    unit = lambda vc: 1e-6 * (0.2 + 2.0 * vc - 0.3 * vc ** 2)  # noqa: E731
    got = blocks.pump_table(blocks.PUMP_VC, [unit(v) for v in blocks.PUMP_VC])
    assert got == pytest.approx([unit(v) for v in blocks.VC_GRID], rel=1e-9)
    with pytest.raises(MeasureError):
        blocks.pump_table(blocks.PUMP_VC, [1e-6, 2e-6])
    with pytest.raises(MeasureError):
        blocks.pump_table(blocks.PUMP_VC, [1e-6, float("nan"), 2e-6])


def test_line_mid_figures_skip_a_band_that_loses_pulses():
    mids = synthetic_mid_raws(td_of)
    t = mids[3]["time"]
    td3 = td_of(3, blocks.VC_MID)
    rises = [blocks.T_FIRST + k * T + 70e-12 + 10 * td3 for k in range(blocks.LINE_MID_EDGES - 1)]
    mids[3]["v(t10)"] = clock(t, rises, 1.0e-9)  # one edge lost on the way
    got = blocks.line_mid_figures(mids, VDD, T)
    assert got["bands_lost"] == [3] and got["t_fix"] == pytest.approx(1.1e-9, abs=0.2e-12)
    for b in (1, 2):
        mids[b]["v(t10)"] = mids[3]["v(t10)"]
    with pytest.raises(MeasureError):  # three of four bands lost
        blocks.line_mid_figures(mids, VDD, T)


def test_line_td_rising_delay_fails():
    with pytest.raises(MeasureError):  # slower as VC rises: the wrong way
        blocks.line_td(synthetic_td_raws(lambda band, vc: 200e-12 * (1 + 0.5 * (vc - 0.5))), VDD)


def test_line_missing_input_fails():
    raws = synthetic_td_raws(td_of)
    del raws[(2, 3)]["v(t10)"]
    with pytest.raises(MeasureError):
        blocks.line_td(raws, VDD)
    raws = synthetic_td_raws(td_of)
    del raws[(1, 0)]
    with pytest.raises(MeasureError):
        blocks.line_td(raws, VDD)
    mids = synthetic_mid_raws(td_of)
    mids[3]["v(f)"] = np.zeros_like(mids[3]["time"])  # no F edge
    with pytest.raises(MeasureError):
        blocks.line_mid_figures(mids, VDD, T)


# ---- pump ----

@pytest.mark.parametrize("iup, idn", [(12e-6, 10e-6), (10e-6, 12e-6)])
def test_pump_currents_from_charges(iup, idn):
    """Charges with a 266 ps reset pulse at offsets 0, +400 ps and -400 ps give back Iup and Idn per code unit."""
    rst = 266e-12
    q0 = (iup - idn) * rst
    qu = iup * (400e-12 + rst) - idn * rst
    qd = iup * rst - idn * (400e-12 + rst)
    u, d = blocks.pump_currents(q0, qu, qd)
    # the pump deck's code 8 carries 1 + 8 = 9 units (ord_cp: Icp = (1 + c) units)
    assert u == pytest.approx(iup / 9, rel=1e-9) and d == pytest.approx(idn / 9, rel=1e-9)


def test_pump_currents_wrong_sign_fails():
    with pytest.raises(MeasureError):
        blocks.pump_currents(0.0, -4e-15, 4e-15)  # UP lowers VC: a swapped pump


def test_pump_charges_integrate_each_block():
    t = np.arange(0, 12 * T + 2e-9, 1e-12)
    r_edges = np.array([blocks.T_FIRST + k * T for k in range(12)])
    i = np.zeros_like(t)
    for k, r in enumerate(r_edges):
        amp = (1e-6, 10e-6, -10e-6)[k // blocks.PUMP_BLOCK]
        i[(t >= r) & (t < r + 400e-12)] = amp
    q0, qu, qd = blocks.pump_charges(t, i, r_edges, T)
    assert q0 == pytest.approx(0.4e-15, rel=0.01)
    assert qu == pytest.approx(4e-15, rel=0.01) and qd == pytest.approx(-4e-15, rel=0.01)


def test_pulse_widths():
    t = np.arange(0, 10e-9, 1e-12)
    v = clock(t, [1e-9, 3.5e-9], 266e-12)
    w = blocks._widths(t, v, VDD / 2)
    assert np.allclose(w, 266e-12, atol=2e-12)


# ---- filter ----

def ac_point(f, c1, r, c2):
    """Node voltages for 1 A into VCP of C1 || (R + C2)."""
    s = 2j * math.pi * f
    z2 = 1 / (s * c2)
    z = 1 / (s * c1 + 1 / (r + z2))
    return z, z * z2 / (r + z2)


def filter_log(c1, r, c2, hold=0.9, leak=3e-12):
    lines = [f"filter_hold_v = {hold}", f"filter_leak_a = {leak}"]
    for j, f in enumerate(blocks.FILTER_FREQS):
        v1, v2 = ac_point(f, c1, r, c2)
        lines += [f"vr_vcpa_{j} = {v1.real:.9e}", f"vi_vcpa_{j} = {v1.imag:.9e}",
                  f"vr_vca_{j} = {v2.real:.9e}", f"vi_vca_{j} = {v2.imag:.9e}"]
    return "\n".join(lines)


@pytest.mark.parametrize("c1, r, c2", [(1.0e-12, 80e3, 0.2e-12), (0.2e-12, 80e3, 1.0e-12), (0.1e-12, 1e3, 1.1e-12)])
def test_filter_solves_c1_r_c2(c1, r, c2):
    got = blocks.filter_figures(filter_log(c1, r, c2))
    assert got["c1"] == pytest.approx(c1, rel=1e-4)
    assert got["r"] == pytest.approx(r, rel=1e-3)
    assert got["c2"] == pytest.approx(c2, rel=1e-4)
    assert got["v_mid"] == 0.9 and got["i_leak"] == 3e-12


def test_filter_missing_point_fails():
    text = "\n".join(x for x in filter_log(1e-12, 80e3, 0.2e-12).splitlines() if not x.startswith("vi_vca_2"))
    with pytest.raises(MeasureError):
        blocks.filter_figures(text)


def test_filter_not_a_two_node_network_fails():
    lines = []
    for x in filter_log(1e-12, 80e3, 0.2e-12).splitlines():
        if x.startswith("vr_vcpa_1 "):
            x = f"vr_vcpa_1 = {float(x.split('=')[1]) * 3:.9e}"
        lines.append(x)
    with pytest.raises(MeasureError):
        blocks.filter_figures("\n".join(lines))


def test_filter_picks_the_pole_frequency():
    """At R = 34 kohm, C2 = 0.21 pF the pole is 22 MHz: the 20 MHz point is taken."""
    got = blocks.filter_figures(filter_log(0.96e-12, 34e3, 0.21e-12))
    assert got["filter_freq"] == 2e7 and got["r"] == pytest.approx(34e3, rel=1e-3)


# ---- bang-bang flop ----

@pytest.mark.parametrize("offset_ps", [-7.0, 0.0, 12.0])
def test_bbpd_offset(offset_ps):
    shifts = np.arange(-20, 21) * 1e-12
    q = (shifts < offset_ps * 1e-12 - 0.3e-12).astype(int)
    got = blocks.bbpd_offset(shifts, q)
    assert got == pytest.approx(offset_ps * 1e-12, abs=0.8e-12)
    assert blocks.bbpd_offset(shifts[::-1], q[::-1]) == got  # order of the sweep does not matter


def test_bbpd_swapped_sense_fails():
    shifts = np.arange(-20, 21) * 1e-12
    with pytest.raises(MeasureError):
        blocks.bbpd_offset(shifts, (shifts > 0).astype(int))


def test_bbpd_no_flip_fails():
    with pytest.raises(MeasureError):
        blocks.bbpd_offset(np.arange(-5, 6) * 1e-12, np.ones(11, dtype=int))


def sweep_raw(steps, flip_ps):
    """The bang-bang deck's waveforms for `steps` (ps): Q, valid from CK's fall to the next edge, is 1 while FB - REF is
    below flip_ps."""
    n = blocks.BBPD_SETTLE + len(steps)
    t = np.arange(0, (n + 2) * T, 1e-12)
    ref_r = [blocks.T_FIRST + k * T for k in range(n)]
    shifts = [steps[0]] * blocks.BBPD_SETTLE + list(steps)
    fb_r = [r + s * 1e-12 for r, s in zip(ref_r, shifts)]
    q = np.zeros_like(t)
    for r, s in zip(ref_r, shifts):
        q[(t >= r + 0.6 * T) & (t < r + T)] = VDD * (s < flip_ps)
    return {"time": t, "v(ref)": clock(t, ref_r, 0.5 * T), "v(fb)": clock(t, fb_r, 0.44 * T), "v(bbq)": q}


def test_bbpd_figures_from_waveforms():
    steps = tuple(range(-10, 11))
    raw = sweep_raw(steps, 3.5)
    got = blocks.bbpd_figures(raw, VDD, T, len(steps))
    assert got["bb_offset"] == pytest.approx(3.5e-12, abs=0.6e-12)


# ---- model bench figures ----

def params_tt():
    return lm.Params.from_json(ROOT / "tests" / "cases" / "params_tt.json")


def test_dither_jitter_known_scale():
    """First-order modulator ripple with no ripple pole (R = 0) and no converter lag: about a*td/2 at K = 16 and up
    to about a*td at the worst codes; the ripple pole and the converter's lags then smooth it."""
    p = params_tt()
    filtered = params_tt()
    p.r = 0.0
    p.cv_vc, p.tau_cvn, p.tau_cvp = [], [], []
    m = lm.LoopModel(p, 200e6)
    band, tap, ip = 3, 2, 0
    grid = np.linspace(0.5, 1.3, 801)
    vc = float(grid[int(np.argmin([abs(m.delay(band, tap, v) - 5e-9) for v in grid]))])
    worst, pp = bench.dither_jitter(p, 200e6, band, tap, ip, vc)
    a = m.loop_gain(band, tap, ip, vc)
    td = m.td(band, vc)
    assert pp[16] == pytest.approx(a * td / 2, rel=0.35)
    assert pp[0] < 1e-13  # no dither at K = 0
    assert a * td / 2 < worst < 1.6 * a * td
    worst_f, pp_f = bench.dither_jitter(filtered, 200e6, band, tap, ip, vc)
    assert pp_f[16] < 0.5 * pp[16] and worst_f < worst
    assert bench.worst_code({3: 1.0, 5: 2.0, 7: 2.0}) == 5 and bench.worst_code({5: 2.0, 3: 1.0}) == 5


def test_check_relock():
    bench.check_relock({1e-6: 1.0, 1e-4: 2.0, 1e-2: 3.0})
    for bad in ({1e-6: 1.0, 1e-2: 3.0}, {1e-5: 1.0, 1e-4: 2.0, 1e-2: 3.0}, {1e-6: 1.0, 1e-4: None, 1e-2: 3.0},
                {1e-6: 1.0, 1e-4: float("nan"), 1e-2: 3.0}):
        with pytest.raises(MeasureError):
            bench.check_relock(bad)


def test_lock_state_checks():
    assert bench.lock_state({"lock_state": {"band": 1, "tap": 2, "k": 16, "ip": 5, "vc": 0.8}}) == (1, 2, 16, 5, 0.8)
    for bad in ({}, {"lock_state": None}, {"lock_state": {"band": 4, "tap": 2, "k": 16, "ip": 5, "vc": 0.8}},
                {"lock_state": {"band": 1, "tap": 2, "k": 16, "ip": 5}}):
        with pytest.raises(MeasureError):
            bench.lock_state(bad)


# ---- the table ----

def test_gen_table_order_and_codes(tmp_path):
    p = params_tt()
    rows, missed, points, outliers = gen_table.table(p)
    assert len(rows) == 20 and len({(b, t) for _, b, t, *_ in rows}) == 20
    delays = [d for d, *_ in rows]
    assert delays == sorted(delays)
    m = lm.LoopModel(p, 400e6)
    assert points, "no lock point at tt from 200 to 400 MHz"
    for i, (d, b, t, c, a_lo, a_hi, how) in enumerate(rows):
        assert d == pytest.approx(lm.TAPS[t] * m.td(b, p.v_mid))
        assert 0 <= c <= 31 and 0 < a_lo <= a_hi
        if i in points:
            # the code: the fewest points at 200 and 400 MHz (the rows' own) outside f_ref/BW 80..200 or under
            # 55 deg, then the fewest of all the pair's points, then the least worst distance from 126.5 in
            # ln(f_ref/BW), all from loop_figures at each point's own frequency; the neighbours' points at 200 and 400
            # MHz at a boundary with this pair (gen_table.boundary_points) are judged with the pair's own
            pts = points[i] + gen_table.boundary_points(points, i)

            def score(x):
                figs = [lm.loop_figures(lm.LoopModel(p, f * 1e6), b, t, x, vc, points=gen_table.BW_POINTS)
                        for _, f, vc in pts]
                bws = [g["fref_over_bw"] for g in figs]
                miss = [not (80 <= bw <= 200) or g["pm_deg"] < 55 for bw, g in zip(bws, figs)]
                own = sum(m_ for (_, f, _), m_ in zip(pts, miss) if f in (200, 400))
                n = len(points[i])
                return (own, sum(miss), max(abs(math.log(bw / math.sqrt(80 * 200))) for bw in bws), bws[:n],
                        sum(miss[:n]))
            got = score(c)
            assert how == "points" and got[:3] == min(score(x)[:3] for x in range(32))
            assert (a_lo, a_hi) == (min(got[3]), max(got[3]))
            assert sum(1 for o in outliers if o[2] == i) == got[4]
            for _, f, vc in points[i]:
                mf = lm.LoopModel(p, f * 1e6)
                assert p.v_mid <= vc <= p.vc_grid[-1]
                # at the lock VC the wrapped FB - REF sits on the bang-bang threshold
                assert abs(mf.wrap(mf.delay(b, t, vc) - p.bb_offset)) < 0.05e-12
            continue
        # no lock point: the code is set at the middle of the tt lock interval, between the previous pair's nominal
        # delay and this pair's (pair 0: from its least delay), at a VC at or above mid-range
        before = rows[i - 1][0] if i else lm.TAPS[t] * m.td(b, p.vc_grid[-1])
        target = min(max(0.5 * (before + d), lm.TAPS[t] * m.td(b, p.vc_grid[-1])), d)
        vc = gen_table.vc_for_delay(m, b, t, 0.5 * (before + d), p.v_mid, p.vc_grid[-1])
        assert p.v_mid <= vc <= p.vc_grid[-1] and f"VC {vc:.3f} V" in how
        assert lm.TAPS[t] * m.td(b, vc) == pytest.approx(target, abs=0.05e-12)
        gains = [m.loop_gain(b, t, x, vc) for x in range(32)]
        assert a_lo == gains[c] and abs(a_lo - 0.05) == min(abs(g - 0.05) for g in gains)
    text = gen_table.svh_text(rows, missed, points, [p], ["params_tt.json"], outliers)
    assert "outside the bandwidth or phase margin row" in text
    assert "localparam int NCAND = 20;" in text and "Generated by model/gen_table.py" in text
    assert text.count("cand_index = 5'd") == 21  # 20 pairs and the default
    assert text.count("cand_ip = 5'd") == 21


def test_gen_table_search_rule():
    # the rule checked against its definition, recomputed here from the wrapped error at VC mid of each pair in
    # order: the search ends at the first lag after a lead in the pair's down-set (or on the first pair's trial)
    p = params_tt()
    pairs = gen_table.order(p)
    for f in (200e6, 400e6):
        m = lm.LoopModel(p, f)
        found = gen_table.search(m, pairs)
        assert found is not None
        i, how = found
        leads = [m.wrap(m.delay(b, t, p.v_mid) - p.bb_offset) < 0 for _, b, t in pairs]

        def validated(j):
            _, b, t = pairs[j]
            return (not leads[j] and not m.harm_flag(b, p.v_mid, t)
                    and any(leads[k] and pairs[k][1] <= b and pairs[k][2] <= t for k in range(j)))

        if how == "found":
            assert validated(i) and not any(validated(j) for j in range(i))
        else:
            assert not leads[0] and i == 0
    # a second corner given twice is refused
    with pytest.raises(ValueError):
        gen_table.table(p, [p])


class StandInModel:
    """Pairs' FB - REF given directly (s), a period of 4 ns, the threshold at zero, HARM from a set."""

    def __init__(self, delays, harm=()):
        self.T = 4e-9
        self.p = types.SimpleNamespace(v_mid=0.7, bb_offset=0.0)
        self.delays, self.harm = delays, set(harm)

    def delay(self, band, tap, v):
        return self.delays[(band, tap)]

    def wrap(self, t):
        return (t + self.T / 2) % self.T - self.T / 2

    def harm_flag(self, band, v, tap):
        return int((band, tap) in self.harm)


def stand_in_pairs(delays):
    return [(0.0, b, t) for b, t in delays]


def test_gen_table_search_out_of_order_known_answers():
    # A lead reads 2 to 4 ns mod 4 ns. Band 1's tap 6 (1.95 ns) is shorter than band 0's tap 8 (2.05 ns), against the
    # table's order, with the half-period boundary between them: it lags below half a period. Its down-set, band 0's
    # tap 6, lagged, so the search goes on to band 1's tap 8 (4.2 ns: past a period), whose down-set holds leads.
    d = {(0, 0): 1.2e-9, (0, 1): 1.6e-9, (0, 2): 2.05e-9, (1, 0): 1.95e-9, (1, 1): 2.6e-9, (0, 3): 3.0e-9,
         (0, 4): 3.6e-9, (1, 2): 4.2e-9}
    assert gen_table.search(StandInModel(d), stand_in_pairs(d)) == (7, "found")
    # the same with the later pair's HARM high: not taken, and nothing after it: the first pair lagged, so its trial
    assert gen_table.search(StandInModel(d, harm={(1, 2)}), stand_in_pairs(d)) == (0, "trial")
    # band 1's tap 6 just past a period, its down-set (band 0's tap 6) leading: found at once
    d2 = {(0, 0): 2.2e-9, (0, 1): 2.6e-9, (0, 2): 3.0e-9, (1, 0): 4.1e-9, (1, 1): 4.8e-9}
    assert gen_table.search(StandInModel(d2), stand_in_pairs(d2)) == (3, "found")
    # a step moves every pair: 1.9 ns later, band 0's taps 6 and 7 (4.1, 4.5) lag past a period; tap 7's down-set
    # (tap 6) lagged, and the first pair has no down-set, so nothing is found: the first pair's trial
    assert gen_table.search(StandInModel(d2), stand_in_pairs(d2), step=1.9e-9) == (0, "trial")
    # every pair leads: no pair, no trial
    d3 = {(0, 0): 2.2e-9, (0, 1): 2.6e-9, (1, 0): 3.1e-9}
    assert gen_table.search(StandInModel(d3), stand_in_pairs(d3)) is None


def test_gen_table_search_harm_bars_the_up_set():
    # band 1's tap 6 reads HARM high; band 3's tap 6, longer, reads HARM low (the decode aliasing) and lags after a
    # lead in its down-set: barred all the same, the search goes on to band 0's tap 10, which also lags after a
    # lead (tap 9) and has no HARM below it
    d = {(0, 0): 4.1e-9, (1, 0): 2.5e-9, (2, 0): 2.8e-9, (3, 0): 4.3e-9, (0, 3): 3.0e-9, (0, 4): 4.2e-9}
    pairs = stand_in_pairs(d)
    assert gen_table.search(StandInModel(d, harm={(1, 0)}), pairs) == (5, "found")
    # without band 1's HARM, band 3's tap 6 is taken
    assert gen_table.search(StandInModel(d), pairs) == (3, "found")
    # HARM on the first pair bars every pair, and its trial
    assert gen_table.search(StandInModel(d, harm={(0, 0)}), pairs) is None


def test_gen_table_order_needs_the_down_set_first():
    gen_table.check_order(gen_table.order(params_tt()))  # the tt order visits every pair after its down-set
    every = [(0.0, b, t) for b in range(4) for t in range(5)]
    gen_table.check_order(every)  # band by band is another such order
    # a pair moved before a pair of its down-set fails: each (pair, shorter pair) swapped in the band-by-band order
    for pair, shorter in (((0, 1), (0, 0)), ((1, 0), (0, 0)), ((3, 4), (2, 4))):
        bad = list(every)
        i, j = bad.index((0.0, *pair)), bad.index((0.0, *shorter))
        bad[i], bad[j] = bad[j], bad[i]
        with pytest.raises(ValueError):
            gen_table.check_order(bad)


def test_gen_table_vc_for_delay_clamps():
    p = params_tt()
    m = lm.LoopModel(p, 400e6)
    lo, hi = p.v_mid, p.vc_grid[-1]
    assert gen_table.vc_for_delay(m, 0, 0, 1.0, lo, hi) == lo  # a delay above the pair's at mid-range
    assert gen_table.vc_for_delay(m, 0, 0, 0.0, lo, hi) == hi  # below its least


def test_gen_table_needs_tt(tmp_path):
    p = params_tt()
    p.corner = "ss"
    with pytest.raises(ValueError):
        gen_table.table(p)


# ---- the command bench's own checks ----

def test_bench_needs_signoff_environment(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                "SIGNOFF_FREF_MHZ"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit) as out:
        bench.main(["model"])
    assert out.value.code != 0
    with pytest.raises(SystemExit) as out:
        bench.main(["other"])
    assert out.value.code != 0


def test_run_ngspice_failure_is_an_error(tmp_path):
    """A deck that ngspice cannot run fails the bench (no figure from a failed simulation)."""
    with pytest.raises(MeasureError):
        bench.run_ngspice(tmp_path, "bad", "* bad deck\nx1 a b no_such_subckt\n.tran 1n 2n\n.end\n")


PORTS = {
    "ord_bias": "EN VBN VBP VDD VSS", "ord_vcvt": "VC EN VBN VN VP VDD VSS", "ord_ibuf": "IN EN OUT VDD VSS",
    "ord_pfd": "R F UP UP_B DN DN_B VDD VSS", "ord_obuf": "IN EN OUT VDD VSS", "ord_bbpd": "CK D Q VDD VSS",
    "ord_cp": "UP UP_B DN DN_B OUT EN VN VP IP0 IP1 IP2 IP3 IP4 VBNC VBPC VBN VDD VSS",
    "ord_lpf": "VCP VC HOLD EN VBP VDD VSS",
    "ord_ahd": "CK RST_B T2 T4 T6 T8 T10 SEL2 SEL3 SEL4 HARM VDD VSS", "ord_div4": "CK RST_B EN Q VDD VSS",
    "ord_dcell": "IN OUT VN VP B0 B1 EN ENB VDD VSS", "ord_hcell": "IN OUT VN VP B0 B1 EN ENB VDD VSS",
}


# A stand-in for the kit's clkbuf_16 in the leaf netlists, which the line deck's replica tree merges (two fingers of
# each output device in parallel, one inverter before them: 6 devices, 4 after merging)
KIT_CLKBUF_16 = """.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
X0 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__clkbuf_16
"""


def netlist(tmp_path, ports=PORTS, line=LINE_SCHEMATIC):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {c} {p}\n.ends {c}\n" for c, p in ports.items()) + KIT_CLKBUF_16 + line)
    return path


def test_inst_by_port_name(tmp_path):
    path = netlist(tmp_path)
    line = blocks.inst(path, "ord_ahd", "xa", blocks._ports("CK=c RST_B=r T2=a T4=b T6=d T8=e T10=f HARM=h VDD=v VSS=0"),
                       tie={"SEL2": "0", "SEL3": "0", "SEL4": "0"})
    assert line == "xa c r a b d e f 0 0 0 h v 0 ord_ahd"
    with pytest.raises(MeasureError):  # a port left unconnected
        blocks.inst(path, "ord_ahd", "xa", blocks._ports("CK=c RST_B=r T2=a T4=b T6=d T8=e T10=f HARM=h VDD=v VSS=0"))
    with pytest.raises(MeasureError):  # a port the cell lacks
        blocks.inst(path, "ord_ibuf", "xb", blocks._ports("IN=a OUT=b EN=e DLY=d VDD=v VSS=0"))
    with pytest.raises(MeasureError):  # no such cell
        blocks.inst(path, "ord_nothing", "xc", {})


def test_line_deck_takes_the_line_from_the_netlist(tmp_path):
    # ord_line is signoff's ($SIGNOFF_NETLIST), instantiated by the ports it has there, in either view
    for line, view in ((LINE_SCHEMATIC, "schematic"), (LINE_EXTRACTED, "extracted")):
        env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(netlist(tmp_path, line=line))}
        text = blocks.line_deck(env)
        assert f"* ord_line: its {view} netlist, from $SIGNOFF_NETLIST" in text
        assert "ord_line.spice" not in text
        assert [inc for inc in text.splitlines() if inc.startswith(".include")] == \
            ['.include "h.spice"', f'.include "{env["SIGNOFF_NETLIST"]}"']
        assert "xl ref fb vc en b0 b1 sel0 sel1 sel2 sel3 sel4 dd t0 t2 t4 t6 t8 t10 tm r f vn vp vbnl vbpl vdd 0 ord_line" \
            in text
    # the ports as the netlist has them: a line with another port order is wired by name all the same
    moved = LINE_SCHEMATIC.replace("REF FB VC", "VC FB REF", 1)
    env["SIGNOFF_NETLIST"] = str(netlist(tmp_path, line=moved))
    assert "xl vc fb ref en b0" in blocks.line_deck(env)
    env["SIGNOFF_NETLIST"] = str(netlist(tmp_path, line=""))  # ord_line not listed in the bench's cells
    with pytest.raises(MeasureError, match="ord_line"):
        blocks.line_deck(env)


def test_deck_texts_use_the_new_ports(tmp_path):
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(netlist(tmp_path))}
    line = blocks.line_deck(env)
    assert " vn vp vbnl vbpl vdd 0 ord_line" in line and "num_threads=1" in line
    assert line.count("\ntran ") == 4 * len(blocks.LINE_VC)
    assert "xahd refa rst_b t2 t4 t6 t8 t10 sel2 sel3 sel4 harm vdd 0 ord_ahd" in line
    assert "ord_bias" not in line  # ord_line carries its own bias inside
    assert "xbr ref en refb vdd 0 ord_ibuf" in line and "cwt0 t0 0 3.4f" in line
    mid = blocks.line_mid_deck(env, T, [200e-12] * 4)
    assert mid.count("\ntran ") == 4
    pump, _ = blocks.pump_deck(env, T)
    assert "pen vn vp ip0 ip1 ip2 ip3 ip4 vbnc vbpc vbnl vdd 0 ord_cp" in pump  # the IP's one bias: the line's
    assert "xbl en vbnl vbpl vdd 0 ord_bias" in pump and "xvc vc en vbnl vn vp vdd 0 ord_vcvt" in pump
    assert pump.count("ord_bias\n") == 1
    filt, _ = blocks.filter_deck(env)
    assert "xlpfa vcpa vca lo en vbpl vdd 0 ord_lpf" in filt and "xlpfl vcpl vcl lo lo vbpll vdd 0 ord_lpf" in filt
    assert "xcvl vcl lo vbnll vnl vpl vdd 0 ord_vcvt" in filt and "xbll lo vbnll vbpll vdd 0 ord_bias" in filt
    assert filt.count("ord_bias\n") == 2  # the IP's one bias, and the standby copies' own
    bb, _ = blocks.bbpd_deck(env, T, blocks.BBPD_FINE)
    assert "xdiv refa rst_b en lclk vdd 0 ord_div4" in bb
    assert "xahd refa rst_b 0 0 0 0 0 0 0 0 harm vdd 0 ord_ahd" in bb
    assert "xbb refb fbb bbq vdd 0 ord_bbpd" in bb and "xlr ref en lr vdd 0 ord_ibuf" in bb
    ports = dict(PORTS, ord_cp="UP UP_B DN DN_B OUT EN VN VP IP0 IP1 IP2 IP3 IP4 VBNC VBPC VDD VSS")  # the pump before VBN: fails
    env["SIGNOFF_NETLIST"] = str(netlist(tmp_path, ports))
    with pytest.raises(MeasureError):
        blocks.pump_deck(env, T)


class FakeCosim:
    """Stands in for the logic's cosim: a fixed result."""

    def __init__(self, result):
        self.result = result

    def run(self, params_json, fref_mhz, cases, workdir):
        assert Path(params_json).is_file() and cases[0] == "cold_lock"
        if "reach" in Path(workdir).parts:  # bench.reach's cold locks: LOCK where the coarse-search rule locks
            p = lm.Params.from_json(params_json)
            return {"cold_lock_us": 7.0 if bench.rule_locks(p, fref_mhz * 1e6, gen_table.read_svh(), 0.0) else None}
        assert ("relock" in cases) == (fref_mhz == 200)
        return self.result


def test_model_figures_from_a_lock_point(tmp_path, monkeypatch, capsys):
    p = params_tt()
    p.to_json(tmp_path / "params.json")
    result = {"cold_lock_us": 7.0, "relock_us": {1e-6: 2.0, 1e-4: 1.5, 1e-2: 3.25},
              "lock_state": {"band": 2, "tap": 3, "k": 16, "ip": 2, "vc": 0.704}}  # the tt 200 MHz lock
    monkeypatch.setattr(bench, "load_cosim", lambda: FakeCosim(result))
    bench.model_figures(p, 200, tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    m = lm.LoopModel(p, 200e6)
    f = lm.loop_figures(m, 2, 3, 2, 0.704)
    assert float(out["fref_over_bw"]) == pytest.approx(f["fref_over_bw"], rel=1e-3)
    assert float(out["relock_us"]) == 3.25 and float(out["cold_lock_us"]) == 7.0
    assert 0 < float(out["dj_pp_ps"]) < 50


def test_model_figures_no_lock_fails(tmp_path, monkeypatch):
    p = params_tt()
    p.to_json(tmp_path / "params.json")
    for result in ({"cold_lock_us": None, "relock_us": {}, "lock_state": None},
                   {"cold_lock_us": 7.0, "relock_us": {1e-6: 2.0}, "lock_state": {"band": 3, "tap": 4, "k": 16,
                                                                                 "ip": 0, "vc": 0.953}}):
        monkeypatch.setattr(bench, "load_cosim", lambda r=result: FakeCosim(r))
        with pytest.raises(MeasureError):
            bench.model_figures(p, 200, tmp_path)


def test_log_failures_keep_errors_and_pass_a_recovered_singular_warning():
    """An Error line, a step failure or an abort voids a run; a singular-matrix warning that ngspice went on from
    does not (it solved the point by gmin stepping)."""
    import re
    bad = lambda text: [ln for ln in text.splitlines() if re.search(bench.LOG_FAILURES, ln, re.I)]  # noqa: E731
    assert bad("Warning: singular matrix:  check node xl.xtm.m\nNote: Dynamic gmin stepping completed\n") == []
    assert bad("Error: The operating point could not be simulated successfully.\n")
    assert bad("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert bad("simulation(s) aborted\n")


def test_gen_table_outside_the_rows():
    # the bandwidth row is 80 to 200 on f_ref/BW, the phase margin row 55 deg at the least: each end, both rows
    assert not gen_table.outside((80.0, 55.0)) and not gen_table.outside((200.0, 90.0))
    assert gen_table.outside((79.9, 80.0)) and gen_table.outside((200.1, 80.0))
    assert gen_table.outside((120.0, 54.9)) and gen_table.outside((float("inf"), 0.0))
    assert gen_table.BW_MID == pytest.approx(126.49, abs=0.01)


def test_boundary_points():
    """A neighbour's point at 200 or 400 MHz counts for a pair whose own points hold the next sweep point at the same
    corner; other corners, other frequencies and points two steps away do not."""
    import gen_table  # noqa: PLC0415
    pts = {11: [("ss", 210, 0.70)], 12: [("ss", 200, 0.69), ("ss", 190, 0.71)], 13: [("tt", 400, 0.68)],
           14: [("tt", 380, 0.70)], 20: [("ff", 200, 0.7)], 21: [("ss", 210, 0.7)]}
    assert gen_table.boundary_points(pts, 11) == [("ss", 200, 0.69)]
    assert gen_table.boundary_points(pts, 12) == []  # 210 MHz is no row frequency
    assert gen_table.boundary_points(pts, 14) == []  # 380 MHz is two steps from 400
    assert gen_table.boundary_points(pts, 21) == []  # another corner's point
    assert gen_table.boundary_points(pts, 5) == []
