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

def mux_case(stuck=False, glitch_at=None, runt_at=None, skip_step=None):
    """Taps T6 .. T10 of a 100 ps line, SEL stepped through drawn.SEQUENCE inside the cycles as the bench does
    (one-hot, 50 ps ramps), and TM: the tap asked for at the start of the previous cycle, 150 ps later (a mux with
    one cycle of latency). stuck: TM stays on T6. glitch_at / runt_at: a 200 ps pulse (full, or to 60% of VDD) on
    TM at that time. skip_step: that step (1-based) is not taken (TM keeps the old tap until the next step)."""
    cycles = drawn.END_CYCLES
    t = np.arange(0, T0_FIRST + (cycles + 1) * T, DT)
    waves = {n: pulses(t, tap_edges(n, cycles + 1)) for n in drawn.TAPS}
    step_t = [T0_FIRST + (drawn.SETTLE_CYCLES + drawn.STEP_CYCLES * k) * T + 0.37 * T + 0.05 * T * (k % 3)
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
        start = T0_FIRST + i * T
        asked = sum(1 for x in step_t if x < start - T)  # steps taken by the start of the previous cycle
        if skip_step is not None and asked == skip_step:
            asked -= 1
        tap = 6 if stuck else drawn.SEQUENCE[asked]
        r, f = tap_edges(tap, i + 1)[i]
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
    assert got["tm_edges_expected"] == pytest.approx(40, abs=1)
    assert got["tm_high_ps"] == pytest.approx(1250.0, abs=0.5)
    assert got["tm_low_ps"] == pytest.approx(1250.0, abs=0.5)
    assert got["tm_high_min_ps"] == pytest.approx(1250.0, abs=0.5)
    # a step to an earlier tap shortens one low by a stage
    assert got["tm_low_min_ps"] == pytest.approx(1150.0, abs=0.5)
    assert 0 < got["sel_gap_ps"] < 100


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
    assert k == pytest.approx(42, abs=1)  # 2.5 periods before the first step to 4.5 after the last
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


# ---------------------------------------------------------------- the deck

LEAF = """** sch_path: cells/ord_obuf.sch
**.subckt ord_obuf IN EN OUT VDD VSS
*.ipin IN
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1
**.ends
.end
"""
NETLIST = ".subckt ord_line " + " ".join(drawn.LINE_PORTS) + "\nR1 REF FB 1\n.ends\n"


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
    assert deck.count("alter @vs") == 5
    assert "vc vcs 0 1.3" in deck and "vb0 b0 0 0" in deck and "vb1 b1 0 0" in deck
    with pytest.raises(drawn.DrawnError):
        drawn.deck_text("h.spice", "n.spice", "* no line here\n", loads, VDD)


def test_check_log():
    drawn.check_log("Circuit: x\nNo. of Data Rows : 10\n", 0)
    with pytest.raises(drawn.DrawnError):
        drawn.check_log("Error: no such vector v(xl.t7)\n", 0)
    with pytest.raises(drawn.DrawnError):
        drawn.check_log("", 1)


def placed_steps(stage, tmp_path):
    """ts1 .. ts8 (s) as the control block sets them in ngspice, from the crossings of a line of this stage delay
    (REF's first rise at 1 ns, T0 0.1 ns later, half-period pulses) and a SEL buffer of 50 ps."""
    rref = 1.0e-9
    lets = [f"let rref = {rref}"] + [f"let bd{x}{b} = 50e-12" for b in range(5) for x in "rf"]
    for tap in drawn.TAPS:
        rise = rref + 0.1e-9 + tap * stage
        lets += [f"let r{tap} = {rise}", f"let f{tap} = {rise + T / 2}"]
    lines = lets + drawn.control_steps() + [f"echo ts{k} = $ts{k}" for k in range(1, 9)]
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


@pytest.mark.parametrize("stage", [83e-12, 100e-12, 240e-12, 306e-12, 417e-12])
def test_control_steps_clear_of_tap_edges(stage, tmp_path):
    rref, ts = placed_steps(stage, tmp_path)
    edges = []
    for tap in drawn.TAPS:
        rise = rref + 0.1e-9 + tap * stage
        edges += [rise + i * T for i in range(-1, 60)] + [rise + T / 2 + i * T for i in range(-1, 60)]
    edges = np.array(edges)
    offsets = []
    for k, x in enumerate(ts, start=1):
        pin = x + drawn.SEL_EDGE_PS * 1e-12 / 2 + 50e-12  # the source's mid-ramp plus the buffer
        cycle = drawn.SETTLE_CYCLES + drawn.STEP_CYCLES * (k - 1)
        assert rref + cycle * T <= pin < rref + (cycle + 1) * T  # inside its own cycle
        offsets.append(pin - rref - cycle * T)
        # every step midway in a gap wider than MIN_GAP_PS: at least half of that from every tap edge
        assert np.min(np.abs(edges - pin)) > drawn.MIN_GAP_PS * 1e-12 / 2
    assert len(set(round(o * 1e12) for o in offsets)) >= 5  # different places in the cycle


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
    assert len(alters) == 5 and not any("{" in line for line in alters)
    assert alters[0].startswith("alter @vs0[pwl] = [ 0 $vddv $ts1 $vddv $te1 0 ")
