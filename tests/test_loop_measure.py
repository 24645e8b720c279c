"""Known-answer tests of the loop bench's figures (benches/loop.py: measure, ref_pwl)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import loop  # noqa: E402

T = 2.5e-9
VDD = 1.8


def pwl_wave(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def synthetic(offsets_ps, current):
    """REF from the bench's own PWL; FB = REF one period later plus offsets_ps[k] on cycle k."""
    step_cycle = loop.SETTLE_CYCLES + loop.HOLD_CYCLES
    n = step_cycle + loop.STEP_CYCLES + 4
    points, t_first = loop.ref_pwl(T, 50e-12, n, step_cycle, loop.STEP_PS * 1e-12)
    t = np.arange(0, t_first + (n + 1) * T, 5e-12)
    ref = pwl_wave([(a, b * VDD) for a, b in points], t)
    # FB: the REF edge of cycle k-1, one period later, plus the offset of cycle k.
    fb_points = [(0.0, 0.0)]
    for k in range(1, n):
        base = t_first + k * T + (loop.STEP_PS * 1e-12 if k - 1 >= step_cycle else 0.0)
        edge = base + offsets_ps[k] * 1e-12
        fb_points += [(edge - 25e-12, 0.0), (edge + 25e-12, VDD), (edge + T / 2 - 25e-12, VDD), (edge + T / 2 + 25e-12, 0.0)]
    fb = pwl_wave(fb_points, t)
    raw = {"time": t, "v(ref)": ref, "v(fb)": fb, "i(vdd)": current(t), "v(xcore.vc)": np.zeros_like(t)}
    return raw, step_cycle, n


def test_measure_known_offset_and_power():
    n = loop.SETTLE_CYCLES + loop.HOLD_CYCLES + loop.STEP_CYCLES + 4
    offsets = np.full(n, 20.0)
    offsets[:8] = 200.0  # the start: 200 ps late
    raw, step_cycle, _ = synthetic(offsets, lambda t: np.full_like(t, -1e-3))
    got = loop.measure(raw, T, step_cycle, VDD)
    assert got["init_err_ps"] == pytest.approx(200.0, abs=0.5)
    assert got["hold_err_ps"] == pytest.approx(20.0, abs=0.5)
    assert got["power_mw"] == pytest.approx(1.8, rel=1e-3)
    # The REF step moves REF 100 ps later one cycle before FB follows: one cycle of -80 ps (20 - 100).
    errors = got["errors"]
    assert errors[step_cycle] == pytest.approx(-80.0, abs=0.5)
    assert errors[step_cycle + 1] == pytest.approx(20.0, abs=0.5)


def test_measure_sign_of_early_feedback():
    n = loop.SETTLE_CYCLES + loop.HOLD_CYCLES + loop.STEP_CYCLES + 4
    offsets = np.full(n, -35.0)
    offsets[:8] = -300.0
    raw, step_cycle, _ = synthetic(offsets, lambda t: np.full_like(t, -2e-3))
    got = loop.measure(raw, T, step_cycle, VDD)
    assert got["init_err_ps"] == pytest.approx(-300.0, abs=0.5)
    assert got["hold_err_ps"] == pytest.approx(-35.0, abs=0.5)
    assert got["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_measure_fails_on_too_short_run():
    n = loop.SETTLE_CYCLES + loop.HOLD_CYCLES + loop.STEP_CYCLES + 4
    raw, step_cycle, _ = synthetic(np.zeros(n), lambda t: np.full_like(t, -1e-3))
    cut = raw["time"] < raw["time"][-1] / 2
    short = {name: values[cut] for name, values in raw.items()}
    with pytest.raises(edges.MeasureError):
        loop.measure(short, T, step_cycle, VDD)


def test_ref_pwl_step():
    points, t_first = loop.ref_pwl(T, 50e-12, 10, 5, 100e-12)
    rises = [a for (a, va), (b, vb) in zip(points, points[1:]) if va == 0 and vb == 1]
    mids = np.array(rises) + 25e-12
    assert np.allclose(np.diff(mids), [T, T, T, T, T + 100e-12, T, T, T, T])
    assert mids[0] == pytest.approx(t_first)
