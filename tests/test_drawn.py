"""Known-answer tests of the drawn line's bench (benches/drawn.py): its deck and its measurements, on synthetic
waveforms whose answers are known (a line of 100 ps stages at 400 MHz, a mux of 150 ps delay)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import drawn  # noqa: E402
import line_post  # noqa: E402

VDD = 1.8
T = 2.5e-9
EDGE = 40e-12
STAGE = 100e-12
T0_FIRST = 1.1e-9
MUX = 150e-12
DT = 5e-12


def pulses(t, edges, vdd=VDD, edge=EDGE, peak=1.0):
    """A waveform of trapezoid pulses [(rise, fall)], each crossing 50% of vdd exactly at its rise and fall."""
    v = np.zeros_like(t)
    for r, f in edges:
        up = np.clip((t - r) / edge + 0.5, 0, 1)
        dn = np.clip((f - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, np.minimum(up, dn) * peak)
    return v * vdd


def tap_edges(n, cycles, stage=STAGE):
    return [(T0_FIRST + i * T + n * stage, T0_FIRST + i * T + n * stage + T / 2) for i in range(cycles)]


# ---------------------------------------------------------------- (a)

def first_edge(stage=STAGE, swallow=False):
    t = np.arange(0, 6e-9, DT)
    taps = {n: pulses(t, tap_edges(n, 1, stage)) for n in (0, 2, 4, 6, 8, 10)}
    if swallow:  # T10's first pulse lost: its first crossing is a period later
        taps[10] = pulses(t, [(r + T, f + T) for r, f in tap_edges(10, 1, stage)])
    return t, taps


def test_stage_known_answer():
    t, taps = first_edge()
    stage_ps, segments, width = drawn.stage_figures(t, taps, VDD)
    assert stage_ps == pytest.approx(100.0, abs=0.01)
    assert segments == pytest.approx([200.0] * 5, abs=0.01)
    assert width == pytest.approx(1.0, abs=1e-3)
    t, taps = first_edge(stage=200e-12)
    assert drawn.stage_figures(t, taps, VDD)[0] == pytest.approx(200.0, abs=0.01)


def test_stage_swallowed_pulse_fails():
    t, taps = first_edge(swallow=True)
    with pytest.raises(line_post.LineFigureError):
        drawn.stage_figures(t, taps, VDD)


def test_stage_missing_crossing_fails():
    t, taps = first_edge()
    taps[6] = np.zeros_like(t)
    with pytest.raises(drawn.DrawnError):
        drawn.stage_figures(t, taps, VDD)


def test_crossings_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert drawn.crossings(t, v, 0.25) == pytest.approx([0.25])
    assert drawn.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),        # time does not increase
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),     # not finite
    (np.array([0.0]), np.array([0.0])),                             # too short
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),              # unequal
])
def test_crossings_garbled_fails(t, v):
    with pytest.raises(drawn.DrawnError):
        drawn.crossings(t, v, 0.5)


# ---------------------------------------------------------------- (b)

def mux_case(stuck=False, glitch_at=None, runt_at=None, skip_step=None, sweep=drawn.SWEEP_400, latency=1,
             stage=STAGE):
    """Taps T6 .. T10 of a 100 ps line, SEL stepped through drawn.SEQUENCE inside the cycles as the bench does
    (one-hot, 50 ps ramps), and TM: the tap asked for at the start of the cycle `latency` cycles before, 150 ps
    later (a mux with one cycle of latency by default). stuck: TM stays on T6. glitch_at / runt_at: a 200 ps pulse
    (full, or to 60% of VDD) on TM at that time. skip_step: that step (1-based) is not taken (TM keeps the old tap
    until the next step). sweep: the period, settle and step cycles (drawn.SWEEP_400 or drawn.SWEEP_200)."""
    per = sweep.period_ns * 1e-9
    cycles = sweep.end_cycles
    t = np.arange(0, T0_FIRST + (cycles + 1) * per, DT)
    tap_at = {n: [(T0_FIRST + i * per + n * stage, T0_FIRST + i * per + n * stage + per / 2)
                  for i in range(cycles + 1)] for n in drawn.TAPS}
    waves = {n: pulses(t, tap_at[n]) for n in drawn.TAPS}
    step_t = [T0_FIRST + (sweep.settle + sweep.step_cycles * k) * per + 0.37 * per + 0.05 * per * (k % 3)
              for k in range(len(drawn.SEQUENCE) - 1)]
    for bit, (high, changes) in drawn.sel_levels().items():
        level, edges, start = high, [], 0.0 if high else None
        for k in changes:
            if level:
                edges.append((start, step_t[k - 1]))
            else:
                start = step_t[k - 1]
            level = not level
        if level:
            edges.append((start, t[-1] + 1e-9))
        waves[f"sel{bit}"] = pulses(t, [(max(r, -1.0), f) for r, f in edges], edge=50e-12)
    tm = []
    for i in range(cycles):
        start = T0_FIRST + i * per
        asked = sum(1 for x in step_t if x < start - latency * per)  # steps taken by then
        if skip_step is not None and asked == skip_step:
            asked -= 1
        tap = 6 if stuck else drawn.SEQUENCE[asked]
        r, f = tap_at[tap][i]
        tm.append((r + MUX, f + MUX))
    if glitch_at is not None:
        tm.append((glitch_at, glitch_at + 200e-12))
    v = pulses(t, sorted(tm))
    if runt_at is not None:
        v = np.maximum(v, pulses(t, [(runt_at, runt_at + 200e-12)], peak=0.6))
    waves["tm"] = v
    return t, waves


def quiet_low(t, waves, which):
    """A time in the middle of a low of TM inside the count window: early or late."""
    up = drawn.crossings(t, waves["tm"], VDD / 2)
    dn = drawn.crossings(t, waves["tm"], VDD / 2, rising=False)
    lows = [(d, up[up > d][0]) for d in dn if (up > d).any()]
    d, u = lows[8] if which == "early" else lows[-8]
    return (d + u) / 2 - 100e-12


def test_mux_known_answer():
    t, waves = mux_case()
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["tm_delay_ps"] == pytest.approx(150.0, abs=0.5)
    assert got["tm_delay_spread_ps"] == pytest.approx(0.0, abs=0.5)
    assert got["steps_done"] == 8 and got["steps"] == 8
    assert got["tm_edge_errors"] == 0
    assert got["tm_rises"] == got["tm_edges_expected"]
    # the count window spans the eight steps' cycles, STEP_CYCLES each
    assert got["tm_edges_expected"] == pytest.approx(8 * drawn.STEP_CYCLES, abs=1)
    assert got["tm_high_ps"] == pytest.approx(1250.0, abs=0.5)
    assert got["tm_low_ps"] == pytest.approx(1250.0, abs=0.5)
    assert got["tm_high_min_ps"] == pytest.approx(1250.0, abs=0.5)
    # a step to an earlier tap shortens one low by a stage
    assert got["tm_low_min_ps"] == pytest.approx(1150.0, abs=0.5)
    assert 0 < got["sel_gap_ps"] < 100


def test_mux_known_answer_200():
    sweep = drawn.SWEEP_200
    t, waves = mux_case(sweep=sweep, stage=400e-12)
    got = drawn.mux_figures(t, waves, VDD, 5e-9, 400.0, step_cycles=sweep.step_cycles)
    assert got["tm_delay_ps"] == pytest.approx(150.0, abs=0.5)
    assert got["tm_delay_spread_ps"] == pytest.approx(0.0, abs=0.5)
    assert got["steps_done"] == 8 and got["tm_edge_errors"] == 0
    assert got["tm_high_ps"] == pytest.approx(2500.0, abs=0.5)
    assert got["tm_low_min_ps"] == pytest.approx(2100.0, abs=0.5)  # a step to an earlier tap: a stage less
    # a mux four cycles late takes every step in the sweep's own window; a window of nine cycles' steps (4.5
    # periods) on its seven would reach back into the cycles before such a mux takes its step
    t, waves = mux_case(sweep=sweep, stage=400e-12, latency=4)
    assert drawn.mux_figures(t, waves, VDD, 5e-9, 400.0, step_cycles=sweep.step_cycles)["steps_done"] == 8
    assert drawn.mux_figures(t, waves, VDD, 5e-9, 400.0, step_cycles=9)["steps_done"] < 8
    t, waves = mux_case(sweep=sweep, stage=400e-12, skip_step=4)
    assert drawn.mux_figures(t, waves, VDD, 5e-9, 400.0, step_cycles=sweep.step_cycles)["steps_done"] == 6


def test_settled_window():
    assert drawn.settled_window(drawn.STEP_CYCLES) == pytest.approx(2.5)
    assert drawn.settled_window(drawn.SWEEP_200.step_cycles) == pytest.approx(2.5)
    with pytest.raises(drawn.DrawnError):
        drawn.settled_window(5)


def test_mux_latency_of_four_cycles_takes_every_step():
    """ord_tmux5 takes a step after up to about four periods: a mux four cycles late still counts all eight, one
    six cycles late (past MUX_LATENCY_CYCLES) is read as not taking them."""
    t, waves = mux_case(latency=4)
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["steps_done"] == 8 and got["tm_delay_spread_ps"] == pytest.approx(0.0, abs=0.5)
    t, waves = mux_case(latency=6)
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["steps_done"] < 8


def test_sweeps():
    fast, slow = drawn.SWEEP_400, drawn.SWEEP_200
    assert (fast.period_ns, fast.band, fast.vc, fast.name) == (2.5, 0, 1.3, "")
    assert (slow.period_ns, slow.band, slow.vc, slow.name) == (5.0, 3, 0.85, "_200")
    assert fast.end_cycles == drawn.END_CYCLES and fast.min_gap_ps == drawn.MIN_GAP_PS
    assert slow.min_gap_ps == pytest.approx(125.0)
    # the same points a period at both frequencies
    assert fast.period_ns * 1000 / fast.tstep_ps == pytest.approx(slow.period_ns * 1000 / slow.tstep_ps)


def test_mux_stuck_takes_no_step():
    t, waves = mux_case(stuck=True)
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["steps_done"] == 0
    assert got["tm_delay_spread_ps"] > 100
    assert got["tm_low_min_ps"] == pytest.approx(1250.0, abs=0.5)


def test_mux_one_step_missed():
    t, waves = mux_case(skip_step=3)
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["steps_done"] == 6  # the step not taken and the one after it
    assert got["tm_edge_errors"] == 0


@pytest.mark.parametrize("which", ["early", "late"])
def test_mux_glitch_found_either_place(which):
    t, waves = mux_case()
    at = quiet_low(t, waves, which)
    t, waves = mux_case(glitch_at=at)
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["tm_rises"] == got["tm_edges_expected"] + 1
    assert got["tm_edge_errors"] == 6
    assert got["tm_high_min_ps"] == pytest.approx(200.0, abs=0.5)


@pytest.mark.parametrize("which", ["early", "late"])
def test_mux_runt_found_either_place(which):
    t, waves = mux_case()
    at = quiet_low(t, waves, which)
    t, waves = mux_case(runt_at=at)
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["tm_edge_errors"] == 4  # crosses 10% and 50% both ways, never 90%


def test_mux_dead_tm_still_counts():
    t, waves = mux_case()
    waves["tm"] = np.zeros_like(t)
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    k = got["tm_edges_expected"]
    # 2.5 periods before the first step to MUX_LATENCY_CYCLES + 2.5 after the last
    span = 2.5 + drawn.STEP_CYCLES * (len(drawn.SEQUENCE) - 2) + drawn.MUX_LATENCY_CYCLES + 2.5
    assert k == pytest.approx(span, abs=1) and k == pytest.approx(59, abs=1)
    assert got["tm_rises"] == 0 and got["tm_edge_errors"] == 6 * k
    assert got["steps_done"] == 0
    for name in ("tm_high_min_ps", "tm_low_min_ps", "tm_high_ps", "tm_low_ps", "tm_delay_ps"):
        assert name not in got


def test_mux_stuck_high_after_one_pulse():
    t, waves = mux_case()
    waves["tm"] = pulses(t, [(5e-9, t[-1] + 1e-9)])
    got = drawn.mux_figures(t, waves, VDD, T, 100.0)
    assert got["tm_rises"] == 0 and got["steps_done"] == 0
    assert got["tm_edge_errors"] == 6 * got["tm_edges_expected"]


def test_mux_garbled_tm_fails():
    t, waves = mux_case()
    waves["tm"] = waves["tm"].copy()
    waves["tm"][100] = np.nan
    with pytest.raises(drawn.DrawnError):
        drawn.mux_figures(t, waves, VDD, T, 100.0)


def test_mux_wrong_sel_sequence_fails():
    t, waves = mux_case()
    waves["sel4"] = np.zeros_like(t)  # T10 never asked for
    with pytest.raises(drawn.DrawnError):
        drawn.mux_figures(t, waves, VDD, T, 100.0)


def test_step_times_either_order_and_least_gap():
    changes = [(1.0, 0, False), (1.1, 1, True), (2.05, 2, True), (2.0, 1, False)]
    assert drawn.step_times(sorted(changes), (6, 7, 8)) == pytest.approx([1.1, 2.05])
    edges = [0.5, 1.06, 3.0]
    assert drawn.least_gap(changes, edges) == pytest.approx(0.04)
    assert drawn.least_gap(list(reversed(changes)), list(reversed(edges))) == pytest.approx(0.04)
    with pytest.raises(drawn.DrawnError):
        drawn.step_times([(1.0, 0, False), (1.1, 2, True)], (6, 7))


def test_sel_levels():
    levels = drawn.sel_levels()
    assert levels[0] == (True, [1, 8])
    assert levels[1] == (False, [1, 2, 7, 8])
    assert levels[2] == (False, [2, 3, 6, 7])
    assert levels[3] == (False, [3, 4, 5, 6])
    assert levels[4] == (False, [4, 5])


# ---------------------------------------------------------------- the fixed path

FIX = {"ref_t0": 135e-12, "stage": 229e-12, "t6_tm": 250e-12, "tm_tree": 118e-12, "tree_fb": 817e-12}


def fixed_case(parts=None, fall_extra=300e-12, cycles=6):
    """REF at 400 MHz from 1 ns and the chain T0, T6, TM, TREE, FB, each rising edge its part later than the one
    before (T6 six stages after T0), every falling edge fall_extra later still than its rising edge's lag (the
    rising chain is the one timed). REF -> FB is 2.6 ns, over a period: FB's edge comes after the next REF edge."""
    p = dict(FIX, **(parts or {}))
    t = np.arange(0, 1e-9 + (cycles + 2) * T, DT)
    lags = {"ref": 0.0}
    lags["t0"] = p["ref_t0"]
    lags["t6"] = lags["t0"] + 6 * p["stage"]
    lags["tm"] = lags["t6"] + p["t6_tm"]
    lags["tr"] = lags["tm"] + p["tm_tree"]
    lags["fb"] = lags["tr"] + p["tree_fb"]
    waves = {}
    for net, lag in lags.items():
        extra = 0.0 if net == "ref" else fall_extra * list(lags).index(net) / 5
        waves[net] = pulses(t, [(1e-9 + i * T + lag, 1e-9 + i * T + lag + T / 2 + extra) for i in range(cycles)])
    return t, waves, p


def test_fixed_path_known_answer():
    t, waves, p = fixed_case()
    got = drawn.fixed_path(t, waves, VDD, (6.5e-9, 11.3e-9))
    total = p["ref_t0"] + 6 * p["stage"] + p["t6_tm"] + p["tm_tree"] + p["tree_fb"]
    assert got["ref_fb_ps"] == pytest.approx(total * 1e12, abs=0.1)  # 2694 ps, more than a period
    assert got["ref_t0_ps"] == pytest.approx(135.0, abs=0.1)
    assert got["t0_t6_ps"] == pytest.approx(6 * 229.0, abs=0.1)
    assert got["t6_tm_ps"] == pytest.approx(250.0, abs=0.1)
    assert got["tm_tree_ps"] == pytest.approx(118.0, abs=0.1)
    assert got["tree_fb_ps"] == pytest.approx(817.0, abs=0.1)
    assert got["t_fix_ps"] == pytest.approx(135 + 250 + 118 + 817, abs=0.1)
    # twice the stage and the mux: the parts follow, t_fix without the stages
    t, waves, p = fixed_case({"stage": 458e-12, "t6_tm": 500e-12})
    got = drawn.fixed_path(t, waves, VDD, (9e-9, 14e-9))
    assert got["t0_t6_ps"] == pytest.approx(6 * 458.0, abs=0.1)
    assert got["t6_tm_ps"] == pytest.approx(500.0, abs=0.1)
    assert got["t_fix_ps"] == pytest.approx(135 + 500 + 118 + 817, abs=0.1)


def test_fixed_path_rising_edges_only():
    # the falling chain is slower by up to 300 ps: a falling crossing taken anywhere would show
    t, waves, _ = fixed_case(fall_extra=300e-12)
    got = drawn.fixed_path(t, waves, VDD, (6.5e-9, 11.3e-9))
    assert got["ref_fb_ps"] == pytest.approx(2694.0, abs=0.1)
    # the tree inverted (FB the tree's falling edge): REF -> FB moves by about half a period
    t, waves, _ = fixed_case(fall_extra=0.0)
    waves["fb"] = VDD - waves["fb"]
    got = drawn.fixed_path(t, waves, VDD, (6.5e-9, 11.3e-9))
    assert got["ref_fb_ps"] == pytest.approx(2694.0 + 1250.0, abs=0.1)


def test_fixed_path_takes_the_last_rise_in_the_window():
    t, waves, _ = fixed_case()
    tm = drawn.crossings(t, waves["tm"], VDD / 2)
    got = drawn.fixed_path(t, waves, VDD, (tm[1] - 1e-12, tm[3] + 1e-12))
    # the third edge's chain: its REF is the third REF rise
    ref = drawn.crossings(t, waves["ref"], VDD / 2)
    assert got["ref_fb_ps"] == pytest.approx(2694.0, abs=0.1)
    assert ref[3] + 2694e-12 == pytest.approx(drawn.crossings(t, waves["fb"], VDD / 2)[3], abs=1e-13)


def test_fixed_path_no_tm_edge_is_none():
    t, waves, _ = fixed_case()
    waves["tm"] = np.zeros_like(t)
    assert drawn.fixed_path(t, waves, VDD, (6.5e-9, 11.3e-9)) is None


@pytest.mark.parametrize("net", ["tr", "fb", "t6", "ref"])
def test_fixed_path_missing_edge_fails(net):
    t, waves, _ = fixed_case()
    waves[net] = np.zeros_like(t)
    with pytest.raises(drawn.DrawnError):
        drawn.fixed_path(t, waves, VDD, (6.5e-9, 11.3e-9))


def test_fixed_path_missing_or_garbled_wave_fails():
    t, waves, _ = fixed_case()
    del waves["tr"]
    with pytest.raises(drawn.DrawnError):
        drawn.fixed_path(t, waves, VDD, (6.5e-9, 11.3e-9))
    t, waves, _ = fixed_case()
    waves["fb"] = waves["fb"].copy()
    waves["fb"][50] = np.nan
    with pytest.raises(drawn.DrawnError):
        drawn.fixed_path(t, waves, VDD, (6.5e-9, 11.3e-9))


# ---------------------------------------------------------------- the deck

LEAF = """** sch_path: cells/ord_obuf.sch
**.subckt ord_obuf IN EN OUT VDD VSS
*.ipin IN
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1
**.ends
.end
"""
NETLIST = (".subckt ord_line " + " ".join(drawn.LINE_PORTS) + "\nR1 REF FB 1\n.ends\n"
           ".subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X\n"
           "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX1 VGND A X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
           ".ends\n")


def test_load_cell_renamed():
    text = drawn.load_cell(LEAF, "ord_obuf")
    lines = text.splitlines()
    assert lines[0] == ".subckt ld_ord_obuf IN EN OUT VDD VSS"
    assert lines[-1] == ".ends ld_ord_obuf"
    assert "XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1" in lines


@pytest.mark.parametrize("text", [
    LEAF.replace("**.ends\n", ""),
    LEAF.replace("**.subckt ord_obuf", "**.subckt ord_other"),
    LEAF.replace("*.ipin IN", ".include x.spice"),
    "",
])
def test_load_cell_garbled_fails(text):
    with pytest.raises(drawn.DrawnError):
        drawn.load_cell(text, "ord_obuf")


def test_line_instance():
    line = drawn.line_instance(list(drawn.LINE_PORTS))
    words = line.split()
    assert words[0] == "xl" and words[-1] == "ord_line"
    assert words[1:4] == ["ref", "fb", "vc"]
    assert words[-3:-1] == ["vddl", "0"]
    with pytest.raises(drawn.DrawnError):
        drawn.line_instance(list(drawn.LINE_PORTS[:-1]))


def test_deck_text():
    loads = {cell: LEAF.replace("ord_obuf", cell) for cell in drawn.LOAD_CELLS}
    deck = drawn.deck_text("h.spice", "n.spice", NETLIST, loads, VDD)
    assert ".subckt ld_ord_ahd" in deck and "ld_ord_ahd\n" in deck
    for k in range(1, len(drawn.SEQUENCE)):
        assert f"set ts{k} = $&ts{k}v" in deck
    assert deck.count("alter @vs") == 15  # tran 2's steps, tran 3's SEL held on T6, tran 4's steps
    assert "vc vcs 0 1.3" in deck and "vb0 b0 0 0" in deck and "vb1 b1 0 0" in deck
    with pytest.raises(drawn.DrawnError):
        drawn.deck_text("h.spice", "n.spice", "* no line here\n", loads, VDD)


def test_deck_tree_and_sweep_200():
    loads = {cell: LEAF.replace("ord_obuf", cell) for cell in drawn.LOAD_CELLS}
    deck = drawn.deck_text("h.spice", "n.spice", NETLIST, loads, VDD)
    # TM drives the tree fixture; its return is FB, the line's FB pin and ord_bbpd's ord_ibuf copy
    assert "xtree tr fb vdd 0 ord_tree" in deck and ".subckt ord_tree IN OUT VDDT VSS" in deck
    assert "bench_clkbuf_16_merged" in deck and "2 devices as 1" in deck
    # TM drives ord_obuf (EN high), whose output is the IP's TREE pin, the tree's route
    assert "xob tm en tr vdd 0 ld_ord_obuf" in deck and ".subckt ld_ord_obuf" in deck
    assert "vfb " not in deck and "xbf " not in deck
    assert "xbfb fb en fbb vdd 0 ld_ord_ibuf" in deck
    # the 200 MHz sweep: band 11, VC 0.85 V, REF at 5 ns, its own step times, its first-edge and step transients
    assert "alter @vref[pulse] = [ 0 $vddv 1.0e-9 60e-12 60e-12 2.4400e-9 5.0e-9 ]" in deck
    assert "alter @vb0[dc] = $vddv" in deck and "alter @vb1[dc] = $vddv" in deck and "alter @vc[dc] = 0.85" in deck
    assert "tran 40p 16.0n" in deck and "write drawn_c.raw" in deck and "write drawn_d.raw" in deck
    assert f"tran 40p {1 + 5 * drawn.SWEEP_200.end_cycles:.3f}n" in deck
    assert "echo step8_200_source_s = $ts8w" in deck and "let bdr0 = $bdr0k" in deck
    assert deck.index("set bdr0k = $&bdr0") < deck.index("* tran 2")
    alters = [line for line in deck.splitlines() if line.startswith("alter @vs")]
    assert len(alters) == 15  # tran 2's steps, tran 3's static SEL on T6, tran 4's steps
    assert alters[5] == "alter @vs0[pwl] = [ 0 $vddv 1e-6 $vddv ]" and alters[6] == "alter @vs1[pwl] = [ 0 0 1e-6 0 ]"
    assert alters[10].startswith("alter @vs0[pwl] = [ 0 $vddv $ts1w $vddv $te1w 0 ")
    assert deck.index("write drawn_b.raw") < deck.index("alter @vb0") < deck.index("write drawn_c.raw")
    for raw in ("drawn_b.raw", "drawn_d.raw"):
        line = next(x for x in deck.splitlines() if x.startswith(f"write {raw}"))
        assert "v(tr) v(fb)" in line and "v(t0)" in line
    with pytest.raises(drawn.DrawnError):  # no clkbuf_16 for the tree
        drawn.deck_text("h.spice", "n.spice", NETLIST.split(".subckt sky130")[0], loads, VDD)


KIT_CLKBUF_16 = """.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
X0 VPWR a_1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X a_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def test_tree_on_the_kits_own_cell():
    kit = "* the kit\n.subckt sky130_fd_sc_hd__buf_1 A X\nX0 X A 0 0 n w=1 l=1\n.ends\n" + KIT_CLKBUF_16
    cell = drawn.kit_cell_text(kit)
    assert cell.startswith(".subckt sky130_fd_sc_hd__clkbuf_16 ") and cell.endswith(".ends")
    assert "sky130_fd_sc_hd__buf_1" not in cell
    with pytest.raises(drawn.DrawnError):
        drawn.kit_cell_text(kit.replace("clkbuf_16", "clkbuf_8"))
    with pytest.raises(drawn.DrawnError):
        drawn.kit_cell_text(kit + KIT_CLKBUF_16)
    fixture = "x1 in 0 0 v v n1 sky130_fd_sc_hd__clkbuf_16\nx2 n1 0 0 v v out sky130_fd_sc_hd__clkbuf_16\n"
    tree = drawn.tree_fixture_text(cell, fixture)
    assert "x2 n1 0 0 v v out bench_clkbuf_16_merged" in tree and "(3 devices as 2" in tree
    assert ".subckt bench_clkbuf_16_merged A VGND VNB VPB VPWR X" in tree and "m=2" in tree
    with pytest.raises(drawn.DrawnError):  # a kit cell with wiring capacitors (an extraction) is not the kit's own
        drawn.tree_fixture_text(cell.replace(".ends", "Cw0 A VGND 1e-16\n.ends"), fixture)
    with pytest.raises(drawn.DrawnError):
        drawn.tree_fixture_text(cell, "r1 a b 1\n")
    # the deck takes the tree's cell from tree_kit, not from the line's netlist
    loads = {c: LEAF.replace("ord_obuf", c) for c in drawn.LOAD_CELLS}
    deck = drawn.deck_text("h.spice", "n.spice", NETLIST, loads, VDD, tree_kit=cell)
    assert "(3 devices as 2" in deck


def test_check_log():
    drawn.check_log("Circuit: x\nNo. of Data Rows : 10\n", 0)
    with pytest.raises(drawn.DrawnError):
        drawn.check_log("Error: no such vector v(xl.t7)\n", 0)
    with pytest.raises(drawn.DrawnError):
        drawn.check_log("", 1)


def placed_steps(stage, tmp_path, sweep=drawn.SWEEP_400):
    """ts1 .. ts8 (s) as the control block sets them in ngspice, from the crossings of a line of this stage delay
    (REF's first rise at 1 ns, T0 0.1 ns later, half-period pulses) and a SEL buffer of 50 ps."""
    rref = 1.0e-9
    per = sweep.period_ns * 1e-9
    v = sweep.var
    lets = [f"let rref{v} = {rref}"] + [f"let bd{x}{b} = 50e-12" for b in range(5) for x in "rf"]
    for tap in drawn.TAPS:
        rise = rref + 0.1e-9 + tap * stage
        lets += [f"let r{tap}{v} = {rise}", f"let f{tap}{v} = {rise + per / 2}"]
    lines = lets + drawn.control_steps(sweep) + [f"echo ts{k} = $ts{k}{v}" for k in range(1, 9)]
    deck = tmp_path / "steps.sp"
    deck.write_text("steps\nr1 a 0 1k\nv1 a 0 1\n.control\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n")
    import subprocess
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    got = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("ts") and words[1] == "=":
            got[int(words[0][2:])] = float(words[2])
    assert sorted(got) == list(range(1, 9)), done.stdout + done.stderr
    return rref, [got[k] for k in range(1, 9)]


@pytest.mark.parametrize("stage, sweep", [(83e-12, drawn.SWEEP_400), (100e-12, drawn.SWEEP_400),
                                          (240e-12, drawn.SWEEP_400), (306e-12, drawn.SWEEP_400),
                                          (417e-12, drawn.SWEEP_400), (340e-12, drawn.SWEEP_200),
                                          (600e-12, drawn.SWEEP_200), (810e-12, drawn.SWEEP_200)])
def test_control_steps_clear_of_tap_edges(stage, sweep, tmp_path):
    rref, ts = placed_steps(stage, tmp_path, sweep)
    per = sweep.period_ns * 1e-9
    edges = []
    for tap in drawn.TAPS:
        rise = rref + 0.1e-9 + tap * stage
        edges += [rise + i * per for i in range(-1, 60)] + [rise + per / 2 + i * per for i in range(-1, 60)]
    edges = np.array(edges)
    offsets = []
    for k, x in enumerate(ts, start=1):
        pin = x + drawn.SEL_EDGE_PS * 1e-12 / 2 + 50e-12  # the source's mid-ramp plus the buffer
        cycle = sweep.settle + sweep.step_cycles * (k - 1)
        assert rref + cycle * per <= pin < rref + (cycle + 1) * per  # inside its own cycle
        offsets.append(pin - rref - cycle * per)
        # every step midway in a gap wider than the sweep's min_gap_ps: at least half of that from every tap edge
        assert np.min(np.abs(edges - pin)) > sweep.min_gap_ps * 1e-12 / 2
    assert len(set(round(o * 1e12) for o in offsets)) >= 5  # different places in the cycle


def test_planned_steps_by_sweep():
    log = "\n".join(f"step{k}_source_s = {k * 1e-8:.6e}" for k in range(1, 9)) + "\n"
    log += "\n".join(f"step{k}_200_source_s = {k * 2e-8:.6e}" for k in range(1, 9)) + "\n"
    assert drawn.planned_steps(log) == pytest.approx([k * 1e-8 for k in range(1, 9)])
    assert drawn.planned_steps(log, name="_200") == pytest.approx([k * 2e-8 for k in range(1, 9)])
    with pytest.raises(drawn.DrawnError):
        drawn.planned_steps(log.replace("step5_200_source_s", "step5_2OO_source_s"), name="_200")


def test_planned_steps_and_check():
    log = "\n".join(f"step{k}_source_s = {k * 1e-8:.6e}" for k in range(1, 9)) + "\n"
    planned = drawn.planned_steps(log)
    assert planned == pytest.approx([k * 1e-8 for k in range(1, 9)])
    changes = []
    for k, (a, b) in enumerate(zip(drawn.SEQUENCE, drawn.SEQUENCE[1:]), start=1):
        changes += [(k * 1e-8 + 0.10e-9, drawn.TAPS.index(a), False), (k * 1e-8 + 0.12e-9, drawn.TAPS.index(b), True)]
    drawn.check_steps(changes, planned)
    late = list(changes)
    late[0] = (planned[0] + 1.5e-9, late[0][1], late[0][2])  # SEL0's fall an alter never moved
    with pytest.raises(drawn.DrawnError):
        drawn.check_steps(sorted(late), planned)
    with pytest.raises(drawn.DrawnError):
        drawn.planned_steps(log.replace("step3_source_s", "step3_other"))
    with pytest.raises(drawn.DrawnError):
        drawn.planned_steps(log.replace("3.000000e-08", "3.0e-08x"))


def test_alter_lines_have_no_deck_parameter():
    loads = {cell: LEAF.replace("ord_obuf", cell) for cell in drawn.LOAD_CELLS}
    deck = drawn.deck_text("h.spice", "n.spice", NETLIST, loads, VDD)
    alters = [line for line in deck.splitlines() if line.startswith("alter @vs")]
    assert len(alters) == 15 and not any("{" in line for line in alters)
    assert alters[0].startswith("alter @vs0[pwl] = [ 0 $vddv $ts1 $vddv $te1 0 ")
