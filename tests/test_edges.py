"""Known-answer tests of the loop bench's measurements (benches/edges.py, benches/rawfile.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import rawfile  # noqa: E402

T = 2.5e-9


def clock(t, period, delay, rise=50e-12, vdd=1.8):
    """A trapezoid clock, 50% duty, first rising edge's midpoint at `delay`."""
    phase = ((t - delay + rise / 2) % period) / period
    up = np.clip(phase * period / rise, 0, 1)
    down = np.clip((phase * period - period / 2) / rise, 0, 1)
    return vdd * (up - down)


def test_crossings_known_times():
    t = np.linspace(0, 10e-9, 20001)
    v = clock(t, T, 0.3e-9)
    got = edges.rising_crossings(t, v, 0.9)
    assert np.allclose(got, 0.3e-9 + T * np.arange(4), atol=0.05e-12)


def test_crossings_ignore_falling_edges():
    t = np.linspace(0, 10e-9, 20001)
    v = 1.8 - clock(t, T, 0.3e-9)  # inverted: its rising edges are the first clock's falling ones
    got = edges.rising_crossings(t, v, 0.9)
    assert np.allclose(got, 0.3e-9 + T / 2 + T * np.arange(4), atol=0.05e-12)


def test_phase_error_sign_and_wrap():
    ref = 1e-9 + T * np.arange(10)
    late = edges.phase_errors(ref, ref + 30e-12 + T, T)  # FB a period and 30 ps later: +30 ps
    early = edges.phase_errors(ref, ref - 40e-12 + 2 * T, T)  # 40 ps early: -40 ps
    assert np.allclose(late[1:], 30e-12)
    assert np.allclose(early[2:], -40e-12)


def test_phase_error_unequal_both_orders():
    ref = T * np.arange(1, 6)
    fb = ref + np.array([10e-12, -20e-12, 30e-12, -50e-12, 5e-12])
    got = edges.phase_errors(ref, fb, T)
    assert np.allclose(got, [10e-12, -20e-12, 30e-12, -50e-12, 5e-12])
    got_rev = edges.phase_errors(ref, ref + np.array([5e-12, -50e-12, 30e-12, -20e-12, 10e-12]), T)
    assert np.allclose(got_rev, [5e-12, -50e-12, 30e-12, -20e-12, 10e-12])


def test_phase_error_pairs_within_half_a_period_only():
    # one FB edge missing (cycle 5): its REF edge has no partner; its neighbours a period away must not stand in
    ref = 1e-9 + T * np.arange(10)
    fb = np.delete(ref + 20e-12, 5)
    got = edges.phase_errors(ref, fb, T)
    assert np.isnan(got[5])
    assert np.allclose(np.delete(got, 5), 20e-12)
    # FB 0.6 of a period after each REF edge is 0.4 of a period before the next: the nearer edge is taken
    got = edges.phase_errors(ref[1:], ref + 0.6 * T, T)
    assert np.allclose(got, -0.4 * T)


def test_running_mean_known():
    assert np.allclose(edges.running_mean([1, 2, 3, 4, 5], 2), [1.5, 2.5, 3.5, 4.5])
    with pytest.raises(edges.MeasureError):
        edges.running_mean([1, 2], 3)


def test_hold_error_picks_largest_magnitude_either_sign():
    base = np.zeros(200)
    pos = base.copy()
    pos[150] = 64.0  # one cycle at 64: a 32-mean of 2 wherever it is inside
    neg = base.copy()
    neg[150] = 64.0
    neg[160] = -128.0  # larger negative excursion wins with its sign
    assert edges.hold_error(pos, end=200) == pytest.approx(2.0)
    assert edges.hold_error(neg, end=200) == pytest.approx(-4.0)
    flipped = -neg
    assert edges.hold_error(flipped, end=200) == pytest.approx(4.0)


def test_hold_error_window_is_before_end():
    e = np.zeros(300)
    e[250:] = 1000.0  # after the window: must not count
    assert edges.hold_error(e, end=250) == pytest.approx(0.0)
    e2 = np.zeros(300)
    e2[249] = 32.0  # last cycle inside the window
    assert edges.hold_error(e2, end=250) == pytest.approx(1.0)


def test_hold_error_needs_data_and_finite():
    with pytest.raises(edges.MeasureError):
        edges.hold_error(np.zeros(50), end=50)
    e = np.zeros(200)
    e[190] = np.nan
    with pytest.raises(edges.MeasureError):
        edges.hold_error(e, end=200)


def test_hold_drift_known_ramp_and_sign():
    # FB - REF rising 0.1 ps a cycle: the 32-cycle mean moves 0.1 ps a cycle, so across a 64-cycle window
    # (its first and last means 63 cycles apart) the drift is +6.3 ps; a window of half the length gives 3.1.
    e = 0.1 * np.arange(300)
    assert edges.hold_drift(e, end=250) == pytest.approx(6.3)
    assert edges.hold_drift(e, end=250, window=32) == pytest.approx(3.1)
    assert edges.hold_drift(-e, end=250) == pytest.approx(-6.3)
    # A flat error has no drift, whatever its level; a step inside the window shows as its size.
    assert edges.hold_drift(np.full(300, -17.0), end=250) == pytest.approx(0.0)
    s = np.zeros(300)
    s[200:] = 8.0  # the means at 186 (first) and 249 (last): 0 and 8
    assert edges.hold_drift(s, end=250) == pytest.approx(8.0)
    assert edges.hold_drift(s, end=200) == pytest.approx(0.0)  # the step after the window


def test_hold_drift_needs_data_and_finite():
    with pytest.raises(edges.MeasureError):
        edges.hold_drift(np.zeros(90), end=90)  # 64 + 31 = 95 cycles needed
    e = np.zeros(200)
    e[150] = np.inf
    with pytest.raises(edges.MeasureError):
        edges.hold_drift(e, end=200)


def test_mean_power_known():
    t = np.linspace(0, 10e-9, 1001)
    i = -1e-3 * np.ones_like(t)  # the source delivers 1 mA
    assert edges.mean_power(t, i, 1.8, 2e-9, 8e-9) == pytest.approx(1.8e-3)
    i2 = np.where(t < 5e-9, -1e-3, -3e-3)  # 1 mA then 3 mA: mean over 4..6 ns is 2 mA
    assert edges.mean_power(t, i2, 1.8, 4e-9, 6e-9) == pytest.approx(3.6e-3, rel=1e-2)
    with pytest.raises(edges.MeasureError):
        edges.mean_power(t, i, 1.8, 5e-9, 20e-9)


def test_crossings_reject_garbled():
    with pytest.raises(edges.MeasureError):
        edges.rising_crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(edges.MeasureError):
        edges.rising_crossings([0, 1, 2], [0, np.nan, 1], 0.5)


def write_raw(path, names, table, binary=True):
    head = ["Title: test", "Date: x", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{j}\t{name}\tvoltage" for j, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = "".join(f" {k}\t" + "\n\t".join(f"{x:.17g}" for x in row) + "\n" for k, row in enumerate(table))
        path.write_text("\n".join(head) + "\nValues:\n" + rows)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 1.7, -3.0]])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(ref)", "i(vdd)"], table, binary)
    got = rawfile.read(path)
    assert np.allclose(got["v(ref)"], [1.0, 1.5, 1.7])
    assert np.allclose(got["i(vdd)"], [-2.0, -2.5, -3.0])


def test_raw_cut_short_or_missing(tmp_path):
    table = np.zeros((10, 2))
    path = tmp_path / "b.raw"
    write_raw(path, ["time", "v(x)"], table)
    path.write_bytes(path.read_bytes()[:-9])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
    (tmp_path / "c.raw").write_text("not a raw file\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "c.raw")
