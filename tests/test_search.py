"""Known-answer tests of bench search (benches/search.py): the edge readings on a synthetic run of known edges,
BBQ's rule at each boundary, the judge, the inversion count, the Icarus run of the logic on known flag tables, and
the failures on missing or garbled inputs."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402
import search  # noqa: E402
from gen_table import read_svh  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from line_netlists import LINE_SCHEMATIC  # noqa: E402

VDD = 1.8
T = 5e-9  # the deck's period (200 MHz)
RAMP = 20e-12  # the synthetic edges' 0-100% time
DT = 5e-12  # the synthetic run's sample step (the edges are linear, so crossings read exactly)
# Each band's known figures (s): distinct values, so that a reading taken from the wrong edge is seen.
TD = (100e-12, 150e-12, 250e-12, 400e-12)
T_FIX = (900e-12, 950e-12, 1000e-12, 1050e-12)
A_R = 120e-12   # REFB - REF
A_F = 110e-12   # FBB - FB
H_F = 2600e-12  # FBB's high time: s_f 100 ps
H_R = 2530e-12  # REFB's high time: s_r 30 ps
T0_DELAY = 100e-12  # REF pin to T0
VC = 0.68
WINDOW = 157.5e-12  # the flop copy's reset window (midway between two of its 15 ps steps)


def band_of_pulse(k):
    """The band a pulse is launched in: the one set by the last switch at or before its edge."""
    band = 0
    for b, row in enumerate(search.SCHEDULE):
        if row["switch"] is not None and k > row["switch"]:
            band = b
    return band


def trace(t, intervals):
    """A 0..VDD waveform high over each (rise 50%, fall 50%) interval, with linear edges of RAMP."""
    v = np.zeros_like(t)
    for rise, fall in intervals:
        lo, hi = np.searchsorted(t, [rise - RAMP, fall + RAMP])
        part = t[lo:hi]
        up = np.clip((part - (rise - RAMP / 2)) / RAMP, 0, 1)
        down = np.clip((part - (fall - RAMP / 2)) / RAMP, 0, 1)
        v[lo:hi] = np.maximum(v[lo:hi], up - down)
    return v * VDD


def synthetic_raw(td=TD, t_fix=T_FIX, t10_stages=10, drop=(), bbq=(0, 1, 0, 1), harm=(0, 0, 1, 0), window=WINDOW,
                  vc=None):
    """A run of the search deck's edges with known figures: REF edges 0..LAST_EDGE at the pins; pulse k through
    T0, T8, T10, FB, FBB and REFB at the delays of its band. t10_stages puts T10 that many stages after T0 (10 on
    the line); drop lists vectors to leave out; bbq and harm give each band's flag over its dwell (from its switch
    to the next); the flop copy's output is 1 where its x lies above H_R - window; vc is VC's waveform (a function
    of time), constant VC by default."""
    t_ref = [2.2e-9 + k * T for k in range(search.LAST_EDGE + 1)]
    stop = t_ref[-1] + search.STOP_AFTER_S
    t = np.arange(0.0, stop, DT)
    iv = {n: [] for n in ("ref", "t0", "t8", "t10", "fb", "fbb", "refb", "fl_refb", "fl_fbb", "fl_bbq")}
    for k, r in enumerate(t_ref):
        b = band_of_pulse(k)
        t0 = r + T0_DELAY
        fb = r + t_fix[b] + 8 * td[b]
        iv["ref"].append((r, r + T / 2))
        iv["t0"].append((t0, t0 + T / 2))
        iv["t8"].append((t0 + 8 * td[b], t0 + 8 * td[b] + T / 2))
        iv["t10"].append((t0 + t10_stages * td[b], t0 + t10_stages * td[b] + T / 2))
        iv["fb"].append((fb, fb + T / 2))
        iv["fbb"].append((fb + A_F, fb + A_F + H_F))
        iv["refb"].append((r + A_R, r + A_R + H_R))
        # the flop copy: its REF on the same edges, REFB 50 ps later, FBB x_k after REFB, the output after REFB falls
        rb = r + 50e-12
        x = search.flop_x(k, T)
        iv["fl_refb"].append((rb, rb + H_R))
        iv["fl_fbb"].append((rb + x, rb + x + search.FLOP_FB_HIGH * T))
        if x > H_R - window:
            iv["fl_bbq"].append((rb + H_R + 200e-12, rb + H_R + 200e-12 + T))
    raw = {"time": t}
    names = {"ref": "v(ref)", "fb": "v(fb)", "t0": "v(xcore.t0)", "t8": "v(xcore.t8)", "t10": "v(xcore.t10)",
             "refb": "v(xcore.refb)", "fbb": "v(xcore.fbb)", "fl_refb": "v(fl_refb)", "fl_fbb": "v(fl_fbb)",
             "fl_bbq": "v(fl_bbq)"}
    for n, vec in names.items():
        raw[vec] = trace(t, iv[n])
    raw["v(fl_ref)"] = raw["v(ref)"].copy()
    # the flags: each band's level from its switch's edge to the next switch's (band 0 from the start)
    starts = [0.0] + [t_ref[row["switch"]] + T / 4 for row in search.SCHEDULE[1:]]
    ends = starts[1:] + [stop]
    raw["v(bbq)"] = trace(t, [(s, e) for s, e, x in zip(starts, ends, bbq) if x])
    raw["v(harm)"] = trace(t, [(s, e) for s, e, x in zip(starts, ends, harm) if x])
    raw["v(xcore.vc)"] = vc(t) if vc else np.full_like(t, VC)
    for vec in drop:
        del raw[vec]
    # REF's source edge 0 as the deck has it (the pin's edge comes later): the switches are timed from it
    return raw, t_ref[0] - 0.15e-9, stop


def reading(s_f=100e-12, s_r=30e-12, window=WINDOW, **more):
    """A band's reading with the rule's figures (and any others given)."""
    return dict(s_f=s_f, s_r=s_r, window=window, **more)


def test_definitions():
    # band 0 is read once the tap mux has walked and VC has settled, each later band five edges after its switch
    assert search.SCHEDULE[0]["read"] >= 20
    for row in search.SCHEDULE[1:]:
        assert row["read"] == row["switch"] + 5
    for a, b in zip(search.SCHEDULE, search.SCHEDULE[1:]):
        assert a["flags_before"] == b["switch"]
    assert search.SCHEDULE[-1]["flags_before"] == search.LAST_EDGE
    assert search.SEL_TAP == 8 and search.K_CODE == 16 and search.IP_CODE == 0
    assert len(search.SWEEP_MHZ) == 801
    assert search.SWEEP_MHZ[0] == 200.0 and search.SWEEP_MHZ[-1] == 400.0
    assert search.SWEEP_MHZ[1] - search.SWEEP_MHZ[0] == pytest.approx(0.25)


# ---- the deck ----

STAND_INS = """* stand-ins for the cells the deck reads from $SIGNOFF_NETLIST
.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
X0 VPWR A X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt ord_ibuf IN EN OUT VDD VSS
r1 IN OUT 1k
.ends
.subckt ord_bbpd CK D Q VDD VSS
r1 D Q 1k
.ends
"""


@pytest.fixture
def env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_INS + LINE_SCHEMATIC)
    return {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}


def test_deck_op_and_transient(env):
    op, period, t_first, stop = search.deck_text(env)
    assert period == pytest.approx(5e-9)
    assert re.search(r"(?m)^op$", op) and search.OP_LINE in op
    assert ".tran" not in op and ".ic" not in op
    deck, *_ = search.deck_text(env, 0.7)
    assert "set num_threads=1" in deck and ".option klu" in deck
    assert re.search(r"(?m)^\.ic v\(xcore\.xcp\.dum\)=0\.700000 v\(xcore\.xcp\.zp\)=0\.700000 "
                     r"v\(xcore\.xcp\.zn\)=0\.700000$", deck)
    assert f"0 {search.MAX_STEP_S:.4e}" in deck
    assert re.search(r"(?m)^\.save " + re.escape(" ".join(search.BENCH_VECTORS)) + "$", deck)
    assert stop == pytest.approx(t_first + search.LAST_EDGE * period + search.STOP_AFTER_S)
    # HOLD and EN high, SEL one-hot at tap 8, K = 16, IP = 0
    wires = dict(re.findall(r"(?m)^rw_(\w+) (code_hi|code_lo) ", deck))
    assert wires["hold"] == wires["en"] == "code_hi"
    assert [wires[f"sel{j}"] for j in range(5)] == ["code_lo", "code_lo", "code_hi", "code_lo", "code_lo"]
    assert [wires[f"k{j}"] for j in range(5)] == ["code_lo"] * 4 + ["code_hi"]
    assert all(wires[f"ip{j}"] == "code_lo" for j in range(5))
    assert "b0" not in wires and "b1" not in wires


def test_band_sources_step_the_bands(env):
    deck, period, t_first, _ = search.deck_text(env, 0.7)

    def level(bit, t):
        pwl = re.search(rf"(?m)^vb{bit}src b{bit}s 0 PWL\(([^)]*)\)", deck)[1].split()
        ts, vs = [float(x) for x in pwl[0::2]], [float(x) for x in pwl[1::2]]
        return round(float(np.interp(t, ts, vs)) / 1.8)

    for band, row in enumerate(search.SCHEDULE):
        # each band's bits over its dwell, between its switch and the next
        for k in (row["read"] - 1, row["read"], row["flags_before"] - 1):
            t = t_first + (k + 0.5) * period
            assert (level(0, t), level(1, t)) == search.band_bits(band)
    # a switch comes SWITCH_AFTER of a period after REF's source edge
    s = search.SCHEDULE[1]["switch"]
    assert level(0, t_first + (s + search.SWITCH_AFTER - 0.05) * period) == 0
    assert level(0, t_first + (s + search.SWITCH_AFTER + 0.05) * period) == 1


def test_op_vcp():
    assert search.op_vcp(f"noise\n{search.OP_LINE} 7.214e-01\nmore\n") == pytest.approx(0.7214)
    for text in ("nothing\n", f"{search.OP_LINE} 0.7\n{search.OP_LINE} 0.7\n", f"{search.OP_LINE} x\n",
                 f"{search.OP_LINE} nan\n"):
        with pytest.raises(edges.MeasureError):
            search.op_vcp(text)


# ---- the readings ----

def test_measure_known():
    raw, t_first, stop = synthetic_raw()
    got = search.measure(raw, VDD, T, t_first, stop)
    assert [r["band"] for r in got] == [0, 1, 2, 3]
    for b, r in enumerate(got):
        # td read as (T10 - T0)/10: /5 or /20 would be twice or half; t_fix from FB (not FBB or T8)
        assert r["td"] == pytest.approx(TD[b], abs=0.2e-12)
        assert r["t_fix"] == pytest.approx(T_FIX[b], abs=0.5e-12)
        # a_r from REFB's rise, a_f from FBB's rise (not its fall), h_f FBB's high time, h_r REFB's
        assert r["a_r"] == pytest.approx(A_R, abs=0.2e-12)
        assert r["a_f"] == pytest.approx(A_F, abs=0.2e-12)
        assert r["h_f"] == pytest.approx(H_F, abs=0.2e-12)
        assert r["s_f"] == pytest.approx(H_F - T / 2, abs=0.2e-12)
        assert r["h_r"] == pytest.approx(H_R, abs=0.2e-12)
        assert r["s_r"] == pytest.approx(H_R - T / 2, abs=0.2e-12)
        assert r["g"] == pytest.approx(T_FIX[b] + 8 * TD[b] + A_F - A_R, abs=0.5e-12)
        assert r["vc"] == pytest.approx(VC)
        assert r["window"] == pytest.approx(WINDOW, abs=0.5e-12)
        assert abs(r["settle"]) < 0.1e-12
    assert [r["bbq"] for r in got] == [0, 1, 0, 1]
    assert [r["harm"] for r in got] == [0, 0, 1, 0]


def test_g_of_taps():
    r = {"t_fix": 1e-9, "td": 0.2e-9, "a_f": 0.1e-9, "a_r": 0.12e-9}
    assert search.g_of(r, 6) == pytest.approx(1e-9 + 1.2e-9 - 0.02e-9)
    assert search.g_of(r, 10) - search.g_of(r, 6) == pytest.approx(0.8e-9)


def test_measure_t10_twice_as_far_fails():
    # T10 20 stages after T0 (a T10 of another pulse, or twice the delay) is not 10/8 of T8's: caught
    raw, t_first, stop = synthetic_raw(t10_stages=20)
    with pytest.raises(edges.MeasureError, match="10/8"):
        search.measure(raw, VDD, T, t_first, stop)


def test_measure_swapped_taps_fails():
    # T8 and T10 swapped: T10 comes before T8
    raw, t_first, stop = synthetic_raw()
    raw["v(xcore.t8)"], raw["v(xcore.t10)"] = raw["v(xcore.t10)"], raw["v(xcore.t8)"]
    with pytest.raises(edges.MeasureError, match="10/8"):
        search.measure(raw, VDD, T, t_first, stop)


def test_measure_swapped_ref_fb_fails():
    # REF and FB swapped: T0 no longer follows REF within half a period edge for edge
    raw, t_first, stop = synthetic_raw()
    raw["v(ref)"], raw["v(fb)"] = raw["v(fb)"], raw["v(ref)"]
    with pytest.raises(edges.MeasureError):
        search.measure(raw, VDD, T, t_first, stop)


def test_measure_read_pulse_past_next_switch_fails():
    # band 2 so slow that its read pulse's FBB falls after band 3's switch
    raw, t_first, stop = synthetic_raw(td=(100e-12, 150e-12, 1500e-12, 1550e-12))
    with pytest.raises(edges.MeasureError, match="next switch|in flight"):
        search.measure(raw, VDD, T, t_first, stop)


def clear_edges(period=T):
    """Per-pulse edges as pulse_edges gives them, REF rise k at k periods: REFB 50 ps later, FBB rising 1 ns after
    REF and high for 0.6 of a period."""
    k = np.arange(search.LAST_EDGE + 1)
    ref = 1e-9 + k * period
    p = {"ref": ref, "refb": ref + 50e-12, "fbb": ref + 1e-9, "fbb_fall": ref + 1e-9 + 0.6 * period}
    return p, float(ref[0]) - 0.15e-9, float(ref[-1]) + search.STOP_AFTER_S


def test_check_clear_merged_pulse_in_flight():
    # band 2's switch: the pulse in flight at S stays high across the next pulse's rise (merged, no fall of its own);
    # FBB's stream falls after the merged high, before the sample: clear. Falling late instead: not clear.
    band, row = 2, search.SCHEDULE[2]
    p, t_first, stop = clear_edges()
    s = row["switch"]
    p["fbb_fall"][s] = np.nan
    falls = [x for i, x in enumerate(p["fbb_fall"]) if i != s and np.isfinite(x)]
    search.check_clear(p, band, row, T, t_first, stop, falls)  # the stream has pulse S + 1's fall after S's rise
    sample = p["refb"][row["flags_before"] - 1]
    late = [x for x in falls if x < p["fbb"][s]] + [sample + 1e-12]
    with pytest.raises(edges.MeasureError, match="not before the sample"):
        search.check_clear(p, band, row, T, t_first, stop, late)
    with pytest.raises(edges.MeasureError, match="never"):
        search.check_clear(p, band, row, T, t_first, stop, [x for x in falls if x < p["fbb"][s]])
    # no pulse in flight with an FBB rise: the check cannot decide, and fails
    p["fbb"][s - 2:s + 1] = np.nan
    with pytest.raises(edges.MeasureError, match="no pulse in flight"):
        search.check_clear(p, band, row, T, t_first, stop, falls)


def test_measure_unsettled_fails():
    # FB of the read edge of band 1 moved 10 ps from the edge before it (the check allows 8)
    raw, t_first, stop = synthetic_raw()
    t = raw["time"]
    r = search.SCHEDULE[1]["read"]
    fb = 2.2e-9 + r * T + T_FIX[1] + 8 * TD[1]
    window = (t > fb - T / 4) & (t < fb + T / 4)
    shifted = np.interp(t - 10e-12, t, raw["v(fb)"])
    raw["v(fb)"] = np.where(window, shifted, raw["v(fb)"])
    with pytest.raises(edges.MeasureError, match="not settled"):
        search.measure(raw, VDD, T, t_first, stop)


def test_measure_vc_not_settled_fails():
    # VC still falling by 0.3 mV a cycle at band 0's read (1.2 mV over the four edges checked)
    raw, t_first, stop = synthetic_raw(vc=lambda t: VC + 0.3e-3 * (400e-9 - t) / T)
    with pytest.raises(edges.MeasureError, match="VC moved"):
        search.measure(raw, VDD, T, t_first, stop)
    # at 0.1 mV a cycle it passes, and VC is read at each band's own read edge
    raw, t_first, stop = synthetic_raw(vc=lambda t: VC + 0.1e-3 * (400e-9 - t) / T)
    got = search.measure(raw, VDD, T, t_first, stop)
    edges_apart = search.SCHEDULE[1]["read"] - search.SCHEDULE[0]["read"]
    assert got[0]["vc"] - got[1]["vc"] == pytest.approx(0.1e-3 * edges_apart, abs=0.01e-3)


@pytest.mark.parametrize("vec", list(search.BENCH_VECTORS))
def test_measure_missing_vector_fails(vec):
    raw, t_first, stop = synthetic_raw(drop=(vec,))
    with pytest.raises(edges.MeasureError, match="no vector"):
        search.measure(raw, VDD, T, t_first, stop)


def test_measure_flag_between_levels_fails():
    raw, t_first, stop = synthetic_raw()
    raw["v(bbq)"] = np.full_like(raw["time"], VDD / 2)
    with pytest.raises(edges.MeasureError, match="no logic level"):
        search.measure(raw, VDD, T, t_first, stop)


# ---- the flop copy's reset window ----

@pytest.mark.parametrize("window", [112.5e-12, 157.5e-12, 412.5e-12])
def test_flop_window_known(window):
    raw, _, _ = synthetic_raw(window=window)
    assert search.flop_window(raw, VDD, T) == pytest.approx(window, abs=0.5e-12)


def test_flop_window_outside_sweep_fails():
    # a window so wide that every step resets: the output never changes
    raw, _, _ = synthetic_raw(window=2e-9)
    with pytest.raises(edges.MeasureError, match="does not change"):
        search.flop_window(raw, VDD, T)


def test_flop_window_mixed_fails():
    # a 1 read among the 0s, below the boundary: the reset does not follow FBB's rise
    raw, _, _ = synthetic_raw()
    t = raw["time"]
    k = search.FLOP_FIRST + 3
    at = 2.2e-9 + (k + 1) * T - search.READ_BEFORE_S
    raw["v(fl_bbq)"] = np.where(np.abs(t - at) < 0.3e-9, VDD, raw["v(fl_bbq)"])
    with pytest.raises(edges.MeasureError, match="does not follow"):
        search.flop_window(raw, VDD, T)


# ---- BBQ's rule ----

@pytest.mark.parametrize("x_ps, want", [
    # s_f 466, s_r 30, w 160 (as at ff, 125 C): reset bound 2370 ps, set bound 2034: no kept range
    (2370 - 1, 0), (2370 + 1, 1),        # lag below the reset bound, lead above it
    (2300, 0),                           # FBB high at REFB's rise, but its next rise resets (the rule of FBB alone
                                         # would read a lead from 2034 ps)
    (5000 - 1, 1), (5000 + 1, 0),        # a period: lead just short of it, lag just past it
    (7370 - 1, 0), (7370 + 1, 1),        # the next period's bound
])
def test_bbq_rule_boundaries(x_ps, want):
    r = reading(s_f=466e-12, s_r=30e-12, window=160e-12)
    assert search.bbq_rule(x_ps * 1e-12, T, r) == want


@pytest.mark.parametrize("x_ps, want", [
    # s_f 50, s_r 0, w 200: reset bound 2300 ps, set bound 2450: the flop keeps its output in between
    (2300 - 1, 0), (2300 + 1, None), (2450 - 1, None), (2450 + 1, 1),
])
def test_bbq_rule_kept_range(x_ps, want):
    r = reading(s_f=50e-12, s_r=0.0, window=200e-12)
    assert search.bbq_rule(x_ps * 1e-12, T, r) == want


def test_bbq_rule_fixed_offsets():
    # at 400 MHz the same offsets in ps: reset bound 1250 + 30 - 160 = 1120 ps
    r = reading(s_f=466e-12, s_r=30e-12, window=160e-12)
    assert search.bbq_rule(1119e-12, 2.5e-9, r) == 0
    assert search.bbq_rule(1121e-12, 2.5e-9, r) == 1
    assert search.lead_offset(r, 2.5e-9) == pytest.approx(130e-12)
    assert search.lead_offset(r, T) == pytest.approx(130e-12)
    assert search.lead_offset(reading(s_f=50e-12, s_r=0.0, window=200e-12), T) == pytest.approx(50e-12)


def test_boundary_distance():
    r = reading(s_f=466e-12, s_r=30e-12, window=160e-12)  # reset bound 2370, no kept range
    assert search.boundary_distance(2400e-12, T, r) == pytest.approx(30e-12)
    assert search.boundary_distance(2040e-12, T, r) == pytest.approx(330e-12)  # the set bound is no boundary here
    assert search.boundary_distance(5020e-12, T, r) == pytest.approx(20e-12)
    assert search.boundary_distance(4990e-12, T, r) == pytest.approx(10e-12)
    r = reading(s_f=50e-12, s_r=0.0, window=200e-12)  # reset 2300, set 2450
    assert search.boundary_distance(2440e-12, T, r) == pytest.approx(10e-12)


def test_self_check():
    base = reading(s_f=466e-12, s_r=30e-12, window=160e-12, t_fix=1000e-12, a_f=0.0, a_r=0.0)  # bound 2370 ps
    # band 0: G at tap 8 = 1800 ps (lag, clear); band 1: 2390 ps (20 ps from the bound: not compared);
    # band 2: 3400 ps (lead); band 3: 2300 ps (lag, the reset's case)
    rs = [dict(base, band=0, td=100e-12, bbq=0), dict(base, band=1, td=173.75e-12, bbq=0),
          dict(base, band=2, td=300e-12, bbq=1), dict(base, band=3, td=162.5e-12, bbq=0)]
    assert search.self_check(rs, T) == (3, [])
    rs[2]["bbq"] = 0
    assert search.self_check(rs, T) == (3, [2])
    # a band in the kept range is not compared
    kept = dict(reading(s_f=50e-12, s_r=0.0, window=200e-12, t_fix=1000e-12, a_f=0.0, a_r=0.0), band=0,
                td=175e-12, bbq=1)  # G 2400 ps, between 2300 and 2450
    assert search.self_check([kept], T) == (0, [])


# ---- the judge ----

def flags_with(entries):
    """A full flag set: every pair at G = 0.3 T, lagging, HARM low, except the entries given {(b, ti): (G, bbq,
    harm)}."""
    out = {(b, ti): (0.3 * T, 0, 0) for b in range(4) for ti in range(5)}
    out.update(entries)
    return out


def test_judge_found_half_period_short_is_bad():
    # the fault's pattern: the pair lags because it lies under half a period, not past a period
    flags = flags_with({(1, 0): (0.48 * T, 0, 0)})
    assert not search.judge_point("found", 1, 6, flags, T)


def test_judge_found_past_a_period_is_good():
    flags = flags_with({(1, 0): (T + 20e-12, 0, 0)})
    assert search.judge_point("found", 1, 6, flags, T)
    assert search.judge_point("trial", 1, 6, flags, T)
    # past a period in the flop's kept range: the loop still closes
    assert search.judge_point("found", 1, 6, flags_with({(1, 0): (1.45 * T, None, 0)}), T)


def test_judge_found_leading_past_a_period_is_bad():
    # past a period but leading (beyond the lead boundary): the loop would have to lower VC far
    flags = flags_with({(2, 3): (1.8 * T, 1, 0)})
    assert not search.judge_point("found", 2, 9, flags, T)


def test_judge_fail():
    # no pair closes: FAIL is good
    assert search.judge_point("fail", 0, 6, flags_with({}), T)
    # one pair does, with HARM low: FAIL is bad
    assert not search.judge_point("fail", 0, 6, flags_with({(3, 4): (T + 100e-12, 0, 0)}), T)
    # the same pair with HARM high cannot be taken: FAIL is good
    assert search.judge_point("fail", 0, 6, flags_with({(3, 4): (T + 100e-12, 0, 1)}), T)


def test_judge_none_is_bad():
    flags = flags_with({(1, 0): (T + 20e-12, 0, 0)})
    assert not search.judge_point("none", 1, 6, flags, T)


def test_judge_sweep():
    # every band's pairs 1300 ps apart in t_fix, td 200 ps: at 400 MHz band 1's tap 6 closes (a found there is
    # good), at 200 MHz band 3's pairs close, so a found on band 2 (under a period) is a missed crossing
    readings = [dict(reading(s_f=0.0, s_r=0.0, window=0.0), band=b, td=200e-12, t_fix=1000e-12 + 1300e-12 * b,
                     a_f=0.0, a_r=0.0) for b in range(4)]
    freqs = (200.0, 400.0)
    out = {0: ("found", 2, 6, 100), 1: ("found", 1, 6, 100)}
    # 200 MHz: band 2, tap 6: G = 3600 + 1200 = 4800 ps < 5000: under a period, missed (band 3 tap 6, 6100 ps,
    # x 1100 ps, closes); 400 MHz: band 1, tap 6: G = 2300 + 1200 = 3500 ps: floor(3500/2500) = 1, x 1000 < 1250
    got = search.judge(readings, out, freqs)
    assert got["missed"] == [200.0] and got["unreached"] == []
    assert got["missed_by"] == {"found": [200.0], "trial": [], "fail": [], "none": []}
    assert got["worst_excess"] == pytest.approx((3500 - 2500) / (6 * 200))


def test_judge_sweep_beyond_reach_is_apart():
    # the line 1.5 ns shorter on every band: at 200 MHz the slowest pair (band 3 tap 10, 4900 + 2000 - 1500 = 5400
    # ps, x 400 ps) still closes, at 150 MHz (6667 ps) none does: the point is unreached whatever the outcome, and
    # not a missed crossing; a trial on a pair that does not close at 200 MHz is missed
    readings = [dict(reading(s_f=0.0, s_r=0.0, window=0.0), band=b, td=200e-12, t_fix=-500e-12 + 1300e-12 * b,
                     a_f=0.0, a_r=0.0) for b in range(4)]
    freqs = (150.0, 200.0)
    out = {0: ("trial", 0, 6, 300), 1: ("trial", 0, 6, 300)}
    got = search.judge(readings, out, freqs)
    assert got["unreached"] == [150.0]
    assert got["missed"] == [200.0] and got["missed_by"]["trial"] == [200.0]
    # the same with FAIL at 150 MHz: still unreached, still not missed
    got = search.judge(readings, {0: ("fail", 0, 6, 300), 1: ("found", 3, 10, 300)}, freqs)
    assert got["unreached"] == [150.0] and got["missed"] == []


def test_inversions_both_orders():
    order = [(0, 4), (1, 0)]
    assert search.inversions(order, {(0, 4): 1.0, (1, 0): 2.0}) == 0
    assert search.inversions(order, {(0, 4): 2.0, (1, 0): 1.0}) == 1
    assert search.inversions(order, {(0, 4): 1.0, (1, 0): 1.0}) == 1  # equal is not increasing


def test_table_words_index():
    readings = [dict(reading(s_f=50e-12, s_r=0.0, window=200e-12), band=b, td=100e-12 * (b + 1), t_fix=1e-9,
                     a_f=0.0, a_r=0.0) for b in range(4)]
    words = search.table_words(readings, (200.0, 300.0))
    assert len(words) == 40 and all(len(w) == 3 and set(w) <= {"0", "1"} for w in words)
    for f_i, f in enumerate((200.0, 300.0)):
        flags = search.pair_flags(readings, 1e-6 / f)
        for b in range(4):
            for ti in range(5):
                _, bbq, harm = flags[(b, ti)]
                want = f"1{harm}0" if bbq is None else f"0{harm}{bbq}"
                assert words[f_i * 20 + b * 5 + ti] == want
    assert any(w[0] == "1" for w in words)  # some pair lies in the kept range (G 1800 ps at band 1, tap 8, 200 MHz)


# ---- the Icarus output ----

def tb_text(lines, n):
    return "\n".join(lines + [f"search_tb: end {n}"]) + "\n"


def test_parse_tb_known():
    text = tb_text(["search point 0 found 1 6 250", "search point 1 fail 0 6 400", "search point 2 none 3 10 3000"],
                   3)
    got = search.parse_tb(text, 3)
    assert got == {0: ("found", 1, 6, 250), 1: ("fail", 0, 6, 400), 2: ("none", 3, 10, 3000)}


@pytest.mark.parametrize("lines, n", [
    (["search point 0 found 1 6 250", "search point 1 fond 0 6 400"], 2),    # garbled outcome
    (["search point 0 found 1 6 250", "search point 1 found 0 5"], 2),       # a field missing
    (["search point 0 found 1 6 250", "search point 1 from5 0 6 9"], 2),     # RELEASE from an unexpected state
    (["search point 0 found 1 6 250"], 2),                                   # a point missing
    (["search point 0 found 1 6 250", "search point 0 found 1 6 250"], 2),   # a point twice
    (["search point 0 found 1 11 250"], 1),                                  # a tap out of range
])
def test_parse_tb_garbled_or_missing_fails(lines, n):
    with pytest.raises(search.BenchError):
        search.parse_tb(tb_text(lines, n), n)


def test_parse_tb_no_end_fails():
    with pytest.raises(search.BenchError, match="end"):
        search.parse_tb("search point 0 found 1 6 250\n", 1)


def test_icarus_known_tables(tmp_path):
    # The committed RTL on five flag tables, the table's order from rtl/ord_ctrl_table.svh:
    #   0: every pair lags (HARM low): the first pair lags, none leads, so the first pair's trial
    #   1: the pairs of table index 0..4 lead, the rest lag: found on index 5
    #   2: every pair leads: FAIL
    #   3: index 0..4 lead, the rest lag with HARM high: no pair usable, FAIL
    #   4: index 0..4 lead, the rest in the flop's kept range: they keep the lead (against case 1), so FAIL
    order = [(b, ti) for b, ti, _ in read_svh(search.TABLE_SVH)]
    tables = []
    for case in range(5):
        word = {}
        for i, key in enumerate(order):
            lead = case == 2 or (case in (1, 3, 4) and i <= 4)
            harm = case == 3 and i > 4
            keep = case == 4 and i > 4
            word[key] = f"{int(keep)}{int(harm)}{int(lead)}"
        tables += [word[(b, ti)] for b in range(4) for ti in range(5)]
    got, cpu = search.run_icarus(tables, tmp_path, 5)
    assert cpu > 0
    b0, t0 = order[0]
    b5, t5 = order[5]
    assert got[0][:3] == ("trial", b0, search.TAPS[t0])
    assert got[1][:3] == ("found", b5, search.TAPS[t5])
    assert got[2][0] == "fail"
    assert got[3][0] == "fail"
    assert got[4][0] == "fail"
    assert all(0 < o[3] < search.MAX_CYCLES for o in got.values())


def test_icarus_short_table_fails(tmp_path):
    # a table with a word missing: the testbench stops on the unknown word, and the bench fails
    with pytest.raises(search.BenchError):
        search.run_icarus(["000"] * 19, tmp_path, 1)


def test_every_outcome_has_a_judge():
    flags = flags_with({})
    for outcome in ("found", "trial", "fail", "none"):
        assert search.judge_point(outcome, 0, 6, flags, T) in (True, False)
    assert math.isfinite(search.boundary_distance(1e-9, T, reading()))
