"""Edge timing and supply power from a transient, as docs/blocks.md defines the loop bench's figures.

hold_err_ps: FB rising edge minus REF rising edge (pins, 50%), wrapped to one period, as a 32-cycle running
mean; the largest magnitude over the 64-cycle hold window at the end of the run.
hold_drift_ps: that running mean at the hold window's end minus at its start.
power_mw: mean power from VDD over the same 64 cycles.
"""

import numpy as np


class MeasureError(Exception):
    """The waveform cannot give the figure asked for (too few edges, bad input)."""


def rising_crossings(t, v, level):
    """Times at which v crosses level going up, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and voltage must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    below = v[:-1] < level
    above = v[1:] >= level
    idx = np.nonzero(below & above)[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def phase_errors(ref_edges, fb_edges, period):
    """For each REF edge, the nearest-following FB edge minus it, wrapped into [-period/2, period/2).

    Each REF edge is paired with the FB edge closest to it modulo one period; the result has one value a REF
    edge from the first REF edge that has an FB edge within half a period either side.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("the period must be positive")
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no edges to compare")
    out = []
    for r in ref:
        k = np.searchsorted(fb, r)
        near = [fb[j] - r for j in (k - 1, k) if 0 <= j < fb.size and abs(fb[j] - r) <= period / 2]
        if not near:
            out.append(np.nan)
            continue
        d = min(near, key=abs)
        out.append((d + period / 2) % period - period / 2)
    return np.asarray(out)


def running_mean(x, n):
    """Mean of each window of n consecutive values; element i covers x[i-n+1 .. i] (first n-1 dropped)."""
    x = np.asarray(x, dtype=float)
    if n < 1 or x.size < n:
        raise MeasureError(f"a running mean of {n} needs at least {n} values, got {x.size}")
    c = np.cumsum(np.concatenate([[0.0], x]))
    return (c[n:] - c[:-n]) / n


def _window_means(errors, end, window, n):
    """The running means of n that end at each of the `window` cycles before index `end` (exclusive)."""
    e = np.asarray(errors, dtype=float)
    if window < 1 or end > e.size or end - window - n + 1 < 0:
        raise MeasureError(f"the hold window of {window} cycles before cycle {end} needs {window + n - 1} cycles of data")
    part = e[end - window - n + 1:end]
    if not np.all(np.isfinite(part)):
        raise MeasureError("a cycle in the hold window has no returned edge near its reference edge")
    means = running_mean(part, n)
    assert means.size == window
    return means


def hold_error(errors, end, window=64, n=32):
    """Largest |running mean of n| over the `window` cycles ending before index `end` (exclusive).

    errors holds one phase error a cycle; the running mean at cycle i covers cycles i-n+1..i.
    Returns the signed value of largest magnitude.
    """
    means = _window_means(errors, end, window, n)
    return float(means[np.argmax(np.abs(means))])


def hold_drift(errors, end, window=64, n=32):
    """The running mean of n at the hold window's last cycle (end - 1) minus at its first (end - window).

    Positive when FB moves later across the window.
    """
    means = _window_means(errors, end, window, n)
    return float(means[-1] - means[0])


def mean_power(t, i_supply, volts, t0, t1):
    """Mean power drawn from a supply over [t0, t1]; i_supply is the source's current (SPICE sign:
    negative while the source delivers power), so power is -i*volts."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    if t.shape != i.shape or t.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"the power window {t0:g}..{t1:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    grid_t = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    grid_i = np.interp(grid_t, t, i)
    charge = np.sum(0.5 * (grid_i[1:] + grid_i[:-1]) * np.diff(grid_t))
    return float(-charge * volts / (t1 - t0))
