"""Known-answer and garbled-input tests of the swap study's own measurements (benches/behavioural/swaps.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "behavioural"))
import swaps  # noqa: E402
from swaps import edges  # noqa: E402

T = 2.5e-9
VDD = 1.8


def clock(t, rising, high=T / 2, edge=40e-12):
    """A 0..VDD clock on the time grid t with rising edges (50% points) at the given instants."""
    points = [(0.0, 0.0)]
    for r in rising:
        points += [(r - edge / 2, 0.0), (r + edge / 2, VDD), (r + high - edge / 2, VDD), (r + high + edge / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


# ---- next_after ----

def test_next_after_known():
    times = np.array([1.0, 2.0, 3.0])
    assert swaps.next_after(times, 1.5) == 2.0
    assert swaps.next_after(times, 2.0) == 3.0  # strictly later
    assert swaps.next_after(times, 0.0) == 1.0


@pytest.mark.parametrize("times, t0", [([1.0, 2.0], 2.5), ([2.0, 1.0], 0.0), ([1.0, np.nan], 0.0), ([], 0.0)])
def test_next_after_garbled(times, t0):
    with pytest.raises(edges.MeasureError):
        swaps.next_after(np.array(times), t0)


# ---- settling_gain ----

def settling(a, start, end, n=120, dither=3.0):
    c = np.arange(1, n + 1)
    return start * (1 - a) ** c + end + dither * np.where(c % 2, 1.0, -1.0)


@pytest.mark.parametrize("a", [0.03, 0.05, 0.1])
@pytest.mark.parametrize("start", [180.0, -180.0])
def test_settling_gain_known(a, start):
    # a first-order decay from either side to a 2 ps offset, with the K = 16 dither's alternation on top
    got = swaps.settling_gain(settling(a, start, 2.0))
    assert got == pytest.approx(a, rel=0.02)


def test_settling_gain_garbled():
    with pytest.raises(edges.MeasureError):  # growing, not settling
        swaps.settling_gain(settling(-0.02, 50.0, 0.0))
    with pytest.raises(edges.MeasureError):  # a lost cycle
        e = settling(0.05, 180.0, 0.0)
        e[50] = np.nan
        swaps.settling_gain(e)
    with pytest.raises(edges.MeasureError):  # too short for the windows
        swaps.settling_gain(settling(0.05, 180.0, 0.0, n=90))
    with pytest.raises(edges.MeasureError):  # flat: nothing settles
        swaps.settling_gain(np.full(120, 5.0))


# ---- peak_to_peak and time_mean ----

def test_peak_to_peak():
    assert swaps.peak_to_peak([1.0, -2.5, 4.0]) == pytest.approx(6.5)
    for bad in ([1.0], [1.0, np.nan]):
        with pytest.raises(edges.MeasureError):
            swaps.peak_to_peak(bad)


def test_time_mean_known():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.8 + 0.1 * np.sin(2 * np.pi * t / T)
    assert swaps.time_mean(t, v, 0.0, 4 * T) == pytest.approx(0.8, abs=1e-4)
    ramp = 0.5 + 1e8 * t  # 0.5 V + 0.1 V/ns
    assert swaps.time_mean(t, ramp, 2e-9, 6e-9) == pytest.approx(0.5 + 0.1 * 4, abs=1e-6)


def test_time_mean_garbled():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(edges.MeasureError):
        swaps.time_mean(t, np.ones_like(t), 5e-9, 12e-9)
    with pytest.raises(edges.MeasureError):
        swaps.time_mean(t[::-1], np.ones_like(t), 1e-9, 2e-9)
    with pytest.raises(edges.MeasureError):
        swaps.time_mean(t, np.ones(5), 1e-9, 2e-9)


# ---- lock_point ----

def fit_points(vcs, lock, gain):
    return [(vc, {"total": T - gain * (vc - lock)}) for vc in vcs]


def test_lock_point_known():
    vc, _, err = swaps.lock_point(fit_points([0.72, 0.76, 0.80, 0.84, 0.88], 0.79, 4.5e-9), T)
    assert vc == pytest.approx(0.79, abs=1e-9)
    assert err[0] > 0 > err[-1]  # FB late (positive) at low VC


def test_lock_point_garbled():
    with pytest.raises(edges.MeasureError):  # lock outside the points
        swaps.lock_point(fit_points([0.72, 0.76], 0.79, 4.5e-9), T)
    with pytest.raises(edges.MeasureError):  # the delay rises with VC
        swaps.lock_point(fit_points([0.72, 0.76, 0.80, 0.84], 0.79, -4.5e-9), T)


# ---- loop_figures: a whole step's waveforms ----

def step_waves(errors_ps, t_release_index, vc_end=0.85):
    """REF every T from 2 ns; FB = REF + errors_ps[j] for REF edge j; VC a ramp to vc_end then flat."""
    n = len(errors_ps)
    ref_edges = 2e-9 + T * np.arange(n)
    fb_edges = ref_edges + np.asarray(errors_ps) * 1e-12
    t = np.arange(0, ref_edges[-1] + T, 2e-12)
    t_release = ref_edges[t_release_index] + T / 2
    vc = np.where(t < t_release + 50 * T, 0.75 + (vc_end - 0.75) * (t / (t_release + 50 * T)), vc_end)
    raw = {"time": t, "v(ref)": clock(t, ref_edges), "v(fb)": clock(t, fb_edges), "v(vc)": vc}
    return raw, t_release


def test_loop_figures_known():
    pre, n = swaps.PRE_CYCLES, swaps.RUN_CYCLES
    a = 0.1
    c = np.arange(1, n + 1)
    run = 180.0 * (1 - a) ** c - 10.0 + 3.0 * np.where(c % 2, 1.0, -1.0)
    errors = np.concatenate([np.full(pre, 180.0), run, [run[-1]]])
    raw, t_release = step_waves(errors, pre - 1)
    got, cycles = swaps.loop_figures(raw, T, VDD, t_release)
    assert cycles.size == n
    assert got["init_err_ps"] == pytest.approx(180.0, abs=0.3)
    assert got["hold_err_ps"] == pytest.approx(np.mean(run[-32:]), abs=0.3)
    assert got["hold_err_ps"] == pytest.approx(-10.0, abs=0.5)  # FB early: negative
    assert got["a"] == pytest.approx(a, rel=0.03)
    assert got["dj_pp_ps"] == pytest.approx(6.0, abs=0.5)
    assert got["vc_lock_v"] == pytest.approx(0.85, abs=1e-3)
    assert got["drift_ps"] == pytest.approx(np.mean(run[-32:]) - np.mean(run[-64:-32]), abs=0.3)
    assert got["drift_ps"] < 0  # still falling towards -10 ps


def test_loop_figures_garbled():
    pre, n = swaps.PRE_CYCLES, swaps.RUN_CYCLES
    errors = np.full(pre + n + 1, 20.0)
    raw, t_release = step_waves(errors, pre - 1)
    raw["v(fb)"][raw["time"] > t_release + 40 * T] = 0.0  # FB stops
    with pytest.raises(edges.MeasureError):
        swaps.loop_figures(raw, T, VDD, t_release)
    raw, t_release = step_waves(np.full(pre + 40, 20.0), pre - 1)  # too few cycles
    with pytest.raises(edges.MeasureError):
        swaps.loop_figures(raw, T, VDD, t_release)


# ---- fit_measure: the chain of delays in a fit deck ----

DELAYS = {"t0": 76e-12, "t1": 180e-12, "tap": 6 * 200e-12, "tm": 296e-12, "tree": 172e-12, "fb": 545e-12,
          "fi": 70e-12, "fm": 110e-12, "f": 95e-12}


def fit_waves(r_from_t0=102e-12, r_from_t1=144e-12):
    n = swaps.FIT_CYCLES
    ref = 2e-9 + T * np.arange(n)
    node = {"ref": ref}
    prev = "ref"
    for key in ("t0", "t1", "tap", "tm", "tree", "fb", "fi", "fm", "f"):
        node[key] = node[prev] + DELAYS[key]
        prev = key
    # D = 0 up to REF edge FIT_D0[-1], 1 after: R from T0, then from T1
    node["r"] = np.where(np.arange(1, n + 1) <= swaps.FIT_D0[-1], node["t0"] + r_from_t0, node["t1"] + r_from_t1)
    t = np.arange(0, ref[-1] + 2 * T + 2e-9, 1e-12)
    names = {"ref": "v(ref)", "t0": "v(t0)", "t1": "v(xline.t1)", "tap": "v(xline.t7)", "tm": "v(tm)",
             "tree": "v(tree)", "fb": "v(fb)", "r": "v(r)", "fi": "v(xline.fi)", "fm": "v(xline.fm)", "f": "v(f)"}
    raw = {"time": t}
    for key, name in names.items():
        raw[name] = clock(t, node[key], high=0.9e-9)
    return raw


def test_fit_measure_known():
    preset = {"band": 0, "tap": 7, "k": 16}
    got = swaps.fit_measure(fit_waves(), preset, VDD, T)
    total = sum(DELAYS[k] for k in ("t0", "t1", "tap", "tm", "tree", "fb"))
    assert got["total"] == pytest.approx(total, abs=0.3e-12)
    assert got["ibuf"] == pytest.approx(76e-12, abs=0.3e-12)
    assert got["stage"] == pytest.approx((180e-12 + 1200e-12) / 7, abs=0.3e-12)
    assert got["step1"] == pytest.approx(180e-12, abs=0.3e-12)
    assert got["tmux"] == pytest.approx(296e-12, abs=0.3e-12)
    assert got["obuf"] == pytest.approx(172e-12, abs=0.3e-12)
    assert got["tree"] == pytest.approx(545e-12, abs=0.3e-12)
    assert got["dmux_t0"] == pytest.approx(102e-12, abs=0.3e-12)
    assert got["dmux_t1"] == pytest.approx(144e-12, abs=0.3e-12)
    # F after FB (70 + 110 + 95) against R after REF (76 + 102, 76 + 180 + 144), mean of the two
    assert got["match"] == pytest.approx(275e-12 - 0.5 * (178e-12 + 400e-12), abs=0.3e-12)


def test_fit_measure_garbled():
    preset = {"band": 0, "tap": 7, "k": 16}
    raw = fit_waves()
    raw["v(f)"][:] = 0.0  # F never rises
    with pytest.raises(edges.MeasureError):
        swaps.fit_measure(raw, preset, VDD, T)
    raw = fit_waves()
    raw["v(ref)"][raw["time"] > 20e-9] = 0.0  # REF stops after 8 edges
    with pytest.raises(edges.MeasureError):
        swaps.fit_measure(raw, preset, VDD, T)


def test_edge_width():
    # 10-90% of the output: 2*atanh(0.8)*w of x, which runs at 1/(2*td)
    td = 200e-12
    w = swaps.edge_width(td)
    assert 2 * np.arctanh(0.8) * w * 2 * td == pytest.approx(swaps.BEH_EDGE, rel=1e-3)
    assert swaps.edge_width(20e-12) == 0.1


# ---- the decks are built on bench loop's frame ----

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "1.8",
       "SIGNOFF_CORNER": "tt"}
FIT = {"vc_lock": 0.796, "stage": 200e-12, "kd": 600e-12, "ibuf": 76e-12, "tmux": 298e-12, "obuf": 171e-12,
       "tree": 551e-12, "dmux_t0": 106e-12, "dmux_t1": 145e-12, "match": 2.8e-12, "vc_start": 0.758,
       "vc_start_b": 0.753, "step1": 185e-12, "spread": 10e-12}


def test_step_and_fit_decks_carry_bench_loops_frame():
    preset = swaps.loop.PRESET["tt"]
    frame, _ = swaps.loop.frame_text(ENV, preset, T, swaps.PRE_CYCLES + swaps.RUN_CYCLES + 2)
    for step in swaps.STEPS:
        text, t_release, period = swaps.step_deck(ENV, preset, step, FIT)
        assert frame in text
        assert period == pytest.approx(T)
        transistor_line = any(line.startswith("xline ") and line.endswith(" ord_line") for line in text.splitlines())
        assert transistor_line == (step == "s5")
        step_line = [line for line in text.splitlines() if line.startswith(".tran")][0]
        largest = step_line.split()[-1]
        if step == "s5":
            assert float(largest) == pytest.approx(T / 50, rel=1e-3)
        else:
            assert largest == "5p"
    text, _, _ = swaps.fit_deck(ENV, preset, 0.79)
    assert swaps.loop.frame_text(ENV, preset, T, swaps.FIT_CYCLES)[0] in text
    assert "vc vc 0 0.79000" in text
