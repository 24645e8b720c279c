"""Known-answer tests of the loop bench's figures (benches/loop.py: measure, ref_pwl, check_start)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import loop  # noqa: E402

T = 2.5e-9
VDD = 1.8
END = loop.SETTLE_CYCLES + loop.HOLD_CYCLES  # the hold window is cycles END - HOLD_CYCLES .. END - 1
N = END + loop.TAIL_CYCLES + 1


def pwl_wave(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def synthetic(offsets_ps, current):
    """REF from the bench's own PWL; FB = REF one period later plus offsets_ps[k] on cycle k."""
    points, t_first = loop.ref_pwl(T, 50e-12, N)
    t = np.arange(0, t_first + (N + 1) * T, 5e-12)
    ref = pwl_wave([(a, b * VDD) for a, b in points], t)
    fb_points = [(0.0, 0.0)]
    for k in range(1, N):
        edge = t_first + k * T + offsets_ps[k] * 1e-12
        fb_points += [(edge - 25e-12, 0.0), (edge + 25e-12, VDD), (edge + T / 2 - 25e-12, VDD),
                      (edge + T / 2 + 25e-12, 0.0)]
    fb = pwl_wave(fb_points, t)
    raw = {"time": t, "v(ref)": ref, "v(fb)": fb, "i(vdd)": current(t), "v(xcore.vc)": np.zeros_like(t)}
    return raw, t_first


def test_measure_known_offset_and_power():
    offsets = np.full(N, 20.0)
    offsets[:8] = 200.0  # the start: 200 ps late
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -1e-3))
    got = loop.measure(raw, T, END, VDD)
    assert got["init_err_ps"] == pytest.approx(200.0, abs=0.5)
    assert got["hold_err_ps"] == pytest.approx(20.0, abs=0.5)
    assert got["hold_drift_ps"] == pytest.approx(0.0, abs=0.5)
    assert got["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_measure_sign_of_early_feedback():
    offsets = np.full(N, -35.0)
    offsets[:8] = -300.0
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -2e-3))
    got = loop.measure(raw, T, END, VDD)
    assert got["init_err_ps"] == pytest.approx(-300.0, abs=0.5)
    assert got["hold_err_ps"] == pytest.approx(-35.0, abs=0.5)
    assert got["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_measure_hold_window_reaches_back_31_cycles():
    # 16 cycles at +84 ps that end on the window's first cycle, 20 ps elsewhere: the window's first 32-cycle
    # mean reads (16 x 84 + 16 x 20) / 32 = 52 ps. A window of half the length or one that starts later reads
    # 20 ps or less; a running mean of 16 reads 84 ps.
    offsets = np.full(N, 20.0)
    first = END - loop.HOLD_CYCLES
    offsets[first - 15:first + 1] = 84.0
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -1e-3))
    got = loop.measure(raw, T, END, VDD)
    assert got["hold_err_ps"] == pytest.approx(52.0, abs=0.5)
    assert got["hold_drift_ps"] == pytest.approx(-32.0, abs=0.5)


def test_hold_window_is_the_definitions():
    # docs/blocks.md: a 64-cycle hold window and the least starting error of 150 ps
    assert loop.HOLD_CYCLES == 64
    assert loop.START_PS == 150.0


def test_measure_drift_of_a_ramp():
    # FB moving 0.2 ps later each cycle, 0 ps at cycle END: the running mean moves 0.2 ps a cycle, and the
    # window's first and last means are 63 cycles apart: +12.6 ps. The first mean (cycles END-95 .. END-64,
    # centred on END-79.5) is the largest magnitude: -15.9 ps.
    offsets = 0.2 * (np.arange(N) - END)
    offsets[:8] = 200.0
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -1e-3))
    got = loop.measure(raw, T, END, VDD)
    assert got["hold_drift_ps"] == pytest.approx(12.6, abs=0.3)
    assert got["hold_err_ps"] == pytest.approx(-15.9, abs=0.3)


def test_measure_power_window_is_the_hold_window():
    # 1 mA inside the hold window, 5 mA outside: one cycle more or less in the window moves the mean by 6%.
    offsets = np.full(N, 0.0)
    offsets[:8] = 200.0
    points, t_first = loop.ref_pwl(T, 50e-12, N)
    t0 = t_first + (END - loop.HOLD_CYCLES) * T
    t1 = t_first + END * T
    raw, _ = synthetic(offsets, lambda t: np.where((t >= t0) & (t <= t1), -1e-3, -5e-3))
    got = loop.measure(raw, T, END, VDD)
    assert got["power_mw"] == pytest.approx(1.8, rel=5e-3)


def test_measure_fails_on_too_short_run():
    raw, _ = synthetic(np.zeros(N), lambda t: np.full_like(t, -1e-3))
    cut = raw["time"] < raw["time"][-1] / 2
    short = {name: values[cut] for name, values in raw.items()}
    with pytest.raises(edges.MeasureError):
        loop.measure(short, T, END, VDD)


def test_measure_fails_on_missing_returned_edges():
    offsets = np.full(N, 20.0)
    offsets[:8] = 200.0
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -1e-3))
    t = raw["time"]
    t_mid = 2e-9 + (END - 10) * T
    raw["v(fb)"] = np.where((t > t_mid - T) & (t < t_mid + 3 * T), 0.0, raw["v(fb)"])  # FB stuck low in the window
    with pytest.raises(edges.MeasureError):
        loop.measure(raw, T, END, VDD)


def test_ref_pwl_period_and_first_edge():
    points, t_first = loop.ref_pwl(T, 50e-12, 10)
    rises = [a for (a, va), (b, vb) in zip(points, points[1:]) if va == 0 and vb == 1]
    mids = np.array(rises) + 25e-12
    assert mids.size == 10
    assert np.allclose(np.diff(mids), T)
    assert mids[0] == pytest.approx(t_first)


def test_check_start_guard():
    loop.check_start(150.0)
    loop.check_start(-151.0)
    for bad in (149.0, -149.9, 0.0, float("nan")):
        with pytest.raises(edges.MeasureError):
            loop.check_start(bad)
