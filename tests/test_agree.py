"""Known-answer tests of bench agree's measurements (model/agree.py): the step's size and base, the transistors'
state, the fitted gains, the comparison window and step_err_pct, the logic's fine code, the model's locks over the
fixture's step, the deck's fixture (switches and chain, REF straight to its pin, the tree's fingers merged), and the
model against itself with the pump's current scaled."""

import copy
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
import loop  # noqa: E402
import loop_model as lm  # noqa: E402
from edges import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from test_model_bench import T, VDD, clock  # noqa: E402
from line_netlists import LINE_SCHEMATIC  # noqa: E402



def params_tt():
    return lm.Params.from_json(ROOT / "tests" / "cases" / "params_tt.json")


def response(n, start, first, a, level, decay, jump, ripple=3e-12):
    """B + A*(1 - a)^(i - start) + C*(1 - a)^(i - first) after the step, with the K = 16 dither's two-cycle ripple;
    NaN before start."""
    i = np.arange(n, dtype=float)
    r = 1.0 - a
    e = level + decay * r ** (i - start) + np.where(i >= first, jump * r ** np.maximum(i - first, 0), 0.0)
    e += np.where(np.arange(n) % 2 == 0, ripple, -ripple)
    e[:start] = np.nan
    return e


# ---- the fitted gain and the comparison ----

def test_fit_response_known_answer():
    e = response(100, 4, 35, 0.06, 5e-12, -20e-12, -110e-12, ripple=0.0)
    f = agree.fit_response(e, 4, 35)
    assert f["a"] == pytest.approx(0.06, rel=1e-3)
    assert f["A"] == pytest.approx(-20e-12, abs=0.05e-12) and f["B"] == pytest.approx(5e-12, abs=0.05e-12)
    assert f["C"] == pytest.approx(-110e-12, abs=0.1e-12)
    with pytest.raises(MeasureError):  # too few cycles after the step
        agree.fit_response(e[:40], 4, 35)
    with pytest.raises(MeasureError):  # too few before it
        agree.fit_response(e, 33, 35)
    bad = e.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):  # a cycle with no returned edge
        agree.fit_response(bad, 4, 35)


@pytest.mark.parametrize("a_tr, a_mo", [(0.06, 0.06), (0.06, 0.08), (0.08, 0.06)])
def test_compare_known_answer(a_tr, a_mo):
    # unequal pre-step decays and levels in the two runs are taken off before the comparison
    n, start, step_cycle, step = 100, 4, 34, -108e-12
    first = step_cycle + 1
    tr = response(n, start, first, a_tr, 6e-12, 25e-12, step)
    mo = response(n, start, first, a_mo, -3e-12, -12e-12, step)
    got = agree.compare(tr, mo, start, step_cycle, step, 2)
    assert got["a_tr"] == pytest.approx(a_tr, rel=0.02) and got["a_model"] == pytest.approx(a_mo, rel=0.02)
    window = math.ceil(3 / min(a_tr, a_mo))
    assert got["window"] == window
    k = np.arange(window)

    def mean2(a):  # the two-cycle pattern mean ending at each cycle after the step (the first holds one pre cycle)
        s = (1 - a) ** k
        prev = np.concatenate([[0.0], s[:-1]])
        return 0.5 * (s + prev)

    want = 100 * np.max(np.abs(mean2(a_tr) - mean2(a_mo)))
    assert got["step_err_pct"] == pytest.approx(want, abs=0.3)
    assert got["pre_residual"] < 0.5e-12


def test_compare_first_order_bound():
    # a pure first-order response with the gain off by 1.5: max |r1^n - r2^n| is 14.8% of the step for continuous
    # exponentials whatever a is (15.3% per cycle at a = 0.05 against 0.075); off by 2: 25%
    n, start, step_cycle = 100, 4, 30
    for ratio, low, high in ((1.5, 14.8, 15.5), (2.0, 25.0, 26.0)):
        tr = response(n, start, step_cycle + 1, 0.05 * ratio, 0.0, 0.0, -100e-12, ripple=0.0)
        mo = response(n, start, step_cycle + 1, 0.05, 0.0, 0.0, -100e-12, ripple=0.0)
        got = agree.compare(tr, mo, start, step_cycle, -100e-12, 1)
        k = np.arange(got["window"])
        want = 100 * np.max(np.abs((1 - 0.05 * ratio) ** k - 0.95 ** k))
        assert low <= want <= high
        assert got["step_err_pct"] == pytest.approx(want, abs=0.05)


def test_compare_bad_input_fails():
    n, start, step_cycle = 100, 4, 34
    e = response(n, start, step_cycle + 1, 0.06, 0.0, 0.0, -100e-12)
    with pytest.raises(MeasureError):  # no step
        agree.compare(e, e, start, step_cycle, 0.0, 2)
    with pytest.raises(MeasureError):  # the step's sign swapped against the responses
        agree.compare(e, e, start, step_cycle, 100e-12, 2)
    with pytest.raises(MeasureError):  # unequal lengths
        agree.compare(e, e[:-1], start, step_cycle, -100e-12, 2)
    with pytest.raises(MeasureError):  # three time constants at a = 0.02 need 150 cycles after the step
        slow = response(n, start, step_cycle + 1, 0.02, 0.0, 0.0, -100e-12)
        agree.compare(slow, e, start, step_cycle, -100e-12, 2)
    with pytest.raises(MeasureError):  # a pattern period longer than the cycles before the step
        agree.compare(e, e, start, step_cycle, -100e-12, 32)
    bad = e.copy()
    bad[60] = np.nan
    with pytest.raises(MeasureError):
        agree.compare(bad, e, start, step_cycle, -100e-12, 2)


def test_pattern_mean_and_period():
    assert [agree.pattern_period(k) for k in (0, 1, 8, 16, 23, 24, 31)] == [1, 32, 4, 2, 32, 4, 32]
    x = np.array([1.0, 3.0, 5.0, 7.0])
    m = agree.pattern_mean(x, 2)
    assert np.isnan(m[0]) and list(m[1:]) == [2.0, 4.0, 6.0]


# ---- the run's length ----

def test_run_length_and_step_cycle():
    assert agree.step_cycle_for(2) == agree.MODEL_START + agree.PRE_CYCLES
    assert agree.step_cycle_for(32) == agree.MODEL_START + 40
    sc = agree.step_cycle_for(2)
    assert agree.run_length(0.1, sc, "test") == sc + 1 + math.ceil(agree.RUN_MARGIN * 30) + 1
    assert agree.run_length(0.001, sc, "test") == agree.MAX_CYCLES  # never longer than MAX_CYCLES
    assert agree.run_length(0.0186, sc, "test") == sc + 1 + math.ceil(agree.RUN_MARGIN * 3 / 0.0186) + 1  # ss: 246
    for bad in (0.0, -0.03, float("nan")):
        with pytest.raises(MeasureError):
            agree.run_length(bad, sc, "test")


def test_check_lock():
    grid = [0.5, 0.9, 1.3]
    agree.check_lock(0.75, grid, 108e-12, "test")
    for bad in (1.706, 0.45, float("nan")):  # beyond the top (ss with two buffers), below the bottom, no lock
        with pytest.raises(MeasureError):
            agree.check_lock(bad, grid, 108e-12, "test")


def test_fixture_locks_follow_the_step():
    # FB later asks the line for less delay: the lock VC rises from the tree alone to the tree and the chain (tt
    # figures, the logic's pair for the tree alone: band 0, tap 9, pump code 9, K 8)
    p = params_tt()
    m = lm.LoopModel(p, 400e6)
    locks = agree.fixture_locks(m, (0, 3, 8, 9), 108e-12, p.vc_grid, "test")
    assert len(locks) == agree.LOCK_POINTS
    assert locks[0][0] == 0.0 and locks[-1][0] == pytest.approx(108e-12)
    vcs = [vc for _, vc, _ in locks]
    assert all(b > a for a, b in zip(vcs, vcs[1:]))
    assert locks[0][1] == pytest.approx(agree.model_lock_vc(m, 0, 3, 8, 9, 0.0), abs=1e-9)
    assert all(0 < a < 0.2 for _, _, a in locks)


def test_fixture_locks_fail_past_the_range_at_ss():
    # at ss the logic's pair (band 0, tap 6, pump code 18: the preset) absorbs one buffer (124 ps, the guess) and
    # 200 ps, but not 250 ps: its lock then leaves the control range (the model on tests/cases/params_ss.json of
    # 2026-12-21, the tree mux of kit cells); on the former figures the pair band 0 tap 7 took 143 ps but not 200
    p = lm.Params.from_json(ROOT / "tests" / "cases" / "params_ss.json")
    m = lm.LoopModel(p, 400e6)
    codes = (0, 0, 16, 18)
    agree.fixture_locks(m, codes, agree.CHAIN_GUESS["ss"], p.vc_grid, "test")  # one buffer: inside
    agree.fixture_locks(m, codes, 200e-12, p.vc_grid, "test")
    with pytest.raises(MeasureError, match="outside the control range"):
        agree.fixture_locks(m, codes, 250e-12, p.vc_grid, "test")


# ---- measurements on the transistor run's waveforms ----

TREE_PS = 560.0  # the tree's delay in these waveforms (ps), the model's t_tree
T_SWITCH_AT = 0.8e-9  # s after a cycle's REF edge


def step_raw(tree_before, tree_after, chain, step_cycle, n=30, switch=0.0):
    """Rising edges a cycle: TREE, FBT = TREE + tree delay (its value before and after the switching), FB = FBT +
    switch before and FBT + chain after; REF at the pin. Returns (raw, t_switch)."""
    t = np.arange(0, n * T, 1e-12)
    ref_r = np.array([2e-9 + k * T for k in range(n)])
    t_switch = ref_r[step_cycle] + T_SWITCH_AT
    tree_r = ref_r - 300e-12 - tree_before
    fbt_r = np.where(tree_r + tree_before < t_switch, tree_r + tree_before, tree_r + tree_after)
    fb_r = np.where(fbt_r < t_switch, fbt_r + switch, fbt_r + chain)
    raw = {"time": t, "v(ref)": clock(t, ref_r, T / 2), "v(tree)": clock(t, tree_r, T / 2),
           "v(fbt)": clock(t, fbt_r, T / 2), "v(fb)": clock(t, fb_r, T / 2)}
    return raw, t_switch


def test_measure_step_known_answer():
    # the chain 100 ps, the tree 1.5 ps faster once the FB pin's load leaves it: a step of 98.5 ps from the TREE pin
    raw, t_sw = step_raw(561e-12, 559.5e-12, 100e-12, 10, switch=0.2e-12)
    got = agree.measure_step(raw, VDD, t_sw, T, TREE_PS * 1e-12)
    assert got["step"] == pytest.approx(98.5e-12, abs=0.3e-12)
    assert got["base"] == pytest.approx(1.2e-12, abs=0.3e-12)  # 561 + 0.2 against the model's 560
    assert got["switch"] == pytest.approx(0.2e-12, abs=0.3e-12)
    assert got["chain"] == pytest.approx(100e-12, abs=0.3e-12)
    assert got["tree_shift"] == pytest.approx(-1.5e-12, abs=0.3e-12)
    agree.check_step(got)
    # the other way: FB earlier across the switching (a chain before the tree's own output), which the fixture does
    # not do
    raw, t_sw = step_raw(660e-12, 560e-12, 0.2e-12, 10, switch=0.2e-12)
    got = agree.measure_step(raw, VDD, t_sw, T, TREE_PS * 1e-12)
    assert got["step"] == pytest.approx(-100e-12, abs=0.3e-12)
    with pytest.raises(MeasureError, match="step"):
        agree.check_step(got)


@pytest.mark.parametrize("step, base", [(0.0, 0.0), (30e-12, 0.0), (200e-12, 0.0), (100e-12, 25e-12),
                                        (100e-12, -25e-12), (float("nan"), 0.0), (100e-12, float("nan"))])
def test_check_step_fails(step, base):
    with pytest.raises(MeasureError):
        agree.check_step({"step": step, "base": base})


def test_measure_step_bad_input_fails():
    raw, t_sw = step_raw(560e-12, 560e-12, 100e-12, 10)
    with pytest.raises(MeasureError):  # the step too near the run's end to read
        agree.measure_step(raw, VDD, raw["time"][-1] - 2 * T, T, TREE_PS * 1e-12)
    for name in ("v(tree)", "v(fbt)", "v(fb)"):
        missing = dict(raw)
        del missing[name]
        with pytest.raises(MeasureError):
            agree.measure_step(missing, VDD, t_sw, T, TREE_PS * 1e-12)
    for bad in (float("nan"), 0.0, 3e-9):  # the model's tree delay garbled
        with pytest.raises(MeasureError):
            agree.measure_step(raw, VDD, t_sw, T, bad)
    flat = dict(raw)
    flat["v(fb)"] = np.zeros_like(raw["time"])  # no FB edges at all
    with pytest.raises(MeasureError):
        agree.measure_step(flat, VDD, t_sw, T, TREE_PS * 1e-12)


def test_state_at():
    t = np.linspace(0, 10e-9, 11)
    raw = {"time": t, "v(xcore.vcp)": 0.7 + 0.01 * t / 1e-9, "v(xcore.vc)": 0.6 + 0.02 * t / 1e-9}
    vcp, vc = agree.state_at(raw, 2.5e-9)
    assert vcp == pytest.approx(0.725) and vc == pytest.approx(0.65)
    with pytest.raises(MeasureError):
        agree.state_at(raw, 11e-9)
    with pytest.raises(MeasureError):
        agree.state_at({"time": t, "v(xcore.vc)": raw["v(xcore.vc)"]}, 2e-9)


# ---- the codes and the model's run ----

def test_rtl_counts(tmp_path):
    c = agree.rtl_counts()
    assert c == {"REL_SETTLE": 24, "BIT_SETTLE": 12, "BIT_SAMPLES": 8, "K_MID": 16}
    bad = tmp_path / "ord_ctrl.sv"
    bad.write_text("localparam int REL_SETTLE = 24;\nlocalparam int BIT_SETTLE = 12;\n")
    with pytest.raises(MeasureError):
        agree.rtl_counts(bad)
    with pytest.raises(MeasureError):
        agree.rtl_counts(tmp_path / "none.sv")


def test_logic_fine_code_follows_the_flop():
    # FB - REF = td*(K*dither_step/32 - half_stage) at the pump's balance, and the SAR ends where it meets the
    # bang-bang flop's threshold: a threshold a quarter stage later asks for 8/dither_step codes more
    p = params_tt()
    m = lm.LoopModel(p, 400e6)
    band, tap, ip = 0, 4, 10
    k0 = agree.logic_fine_code(m, band, tap, ip, 0.0)
    vc = agree.model_lock_vc(m, band, tap, k0, ip, 0.0)
    td = m.td(band, vc)
    q = copy.deepcopy(p)
    q.bb_offset = p.bb_offset + 0.25 * td
    k1 = agree.logic_fine_code(lm.LoopModel(q, 400e6), band, tap, ip, 0.0)
    assert 0 < k0 < 31
    assert k1 - k0 == pytest.approx(8 / p.dither_step, abs=2)


def test_modulator_state_matches_the_model():
    p = params_tt()
    for k in (16, 23):
        m = lm.LoopModel(p, 400e6)
        m.start_locked(0, 4, 0.75)
        m.cycle(0, 4, k, 0, 1, 10, rst_b=0)
        for cycle in range(1, 12):
            assert agree.modulator_state(k, cycle) == (m.acc, m.d)
            m.cycle(0, 4, k, 0, 1, 10)


def test_model_run_from_state_applies_the_step_once():
    p = params_tt()
    m = lm.LoopModel(p, 400e6)
    codes = (0, 3, 16, 14)
    vc0 = agree.model_lock_vc(m, *codes, 150e-12)
    e = agree.model_run(p, 400e6, codes, (vc0, vc0), 150e-12, -100e-12, 200, 100)
    assert np.all(np.isnan(e[:agree.MODEL_START])) and np.all(np.isfinite(e[agree.MODEL_START:]))
    pre = e[93:101].mean()
    assert abs(e[agree.MODEL_START:101] - pre).max() < 4e-12  # started at lock: no kick of its own
    jump = e[101:103].mean() - pre
    assert jump == pytest.approx(-100e-12, abs=12e-12)  # the step, less one cycle's correction
    # and the loop takes it out again, to the static error of its new lock: the pump's charge at zero error moves with
    # VC, by -2.47 ps from the first lock's on the tt figures of 2026-12-21 (the same after 300 and 400 cycles)
    assert abs(e[-8:].mean() - pre) < 3e-12


def test_run_code():
    assert [agree.run_code(k) for k in (0, 3, 6, 10, 16, 22, 23, 31)] == [4, 4, 8, 8, 16, 24, 24, 28]
    for k in (23, 17, 9):
        assert abs(agree.run_code(k) - k) <= 2 and agree.pattern_period(agree.run_code(k)) <= 8
    for bad in (-1, 32, 16.0, None):
        with pytest.raises(MeasureError):
            agree.run_code(bad)


# the ranges hold today's tt figures at the fixture's step from the tree alone (20.3% at 1.5, 35.9% at 2; with the
# earlier fixture's base of 256 ps and step of -108 ps, band 0, tap 8, pump code 19, K 24: 31.5% and 56.4%); the
# scales' ranges do not overlap
@pytest.mark.parametrize("scale, low, high", [(1.0, 0.0, 0.01), (1.5, 17.0, 28.0), (2.0, 30.0, 48.0)])
def test_model_against_itself_with_the_pump_scaled(scale, low, high):
    # the model with the pump's current scaled against the model, both from one state off lock (so both carry a
    # pre-step decay), the bench's step (FB later by the tree alone's 108 ps chain), fit and window, at the pair on
    # which the logic's search ends at tt for the tree alone (band 0, tap 9, pump code 9) and its run code (8): a
    # gain off by 1.5 fails the 20% limit
    p = params_tt()
    m = lm.LoopModel(p, 400e6)
    codes = (0, 3, 8, 9)
    base, step = 0.0, 108e-12
    vc0 = agree.model_lock_vc(m, *codes, base)
    sc = agree.step_cycle_for(agree.pattern_period(8))
    locks = agree.fixture_locks(m, codes, step, p.vc_grid, "test")
    n = agree.run_length(min(a for _, _, a in locks), sc, "test")
    state = (vc0 + 0.01, vc0 + 0.005)
    ref = agree.model_run(p, 400e6, codes, state, base, step, n - 1, sc)
    q = copy.deepcopy(p)
    q.icp_unit_up = [x * scale for x in p.icp_unit_up]
    q.icp_unit_dn = [x * scale for x in p.icp_unit_dn]
    # the currents and zero-error charge measured at the pump codes too (the model uses them where they are given)
    q.icp_up_codes = [[x * scale for x in row] for row in p.icp_up_codes]
    q.icp_dn_codes = [[x * scale for x in row] for row in p.icp_dn_codes]
    q.q0_codes = [[x * scale for x in row] for row in p.q0_codes]
    scaled = agree.model_run(q, 400e6, codes, state, base, step, n - 1, sc)
    got = agree.compare(scaled, ref, agree.MODEL_START, sc, step, agree.pattern_period(8))
    assert low <= got["step_err_pct"] <= high
    assert got["a_tr"] == pytest.approx(scale * got["a_model"], rel=0.15)


# ---- the deck ----

KIT_CLKBUF_16 = """* a stand-in for the kit's clkbuf_16: two parallel fingers of one size
.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
X0 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def deck_env(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(KIT_CLKBUF_16 + LINE_SCHEMATIC)
    return {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(path), "SIGNOFF_CORNER": "tt"}


@pytest.mark.parametrize("chain", [1, 2])
def test_deck_text_fixture(tmp_path, chain):
    env = deck_env(tmp_path)
    preset = dict(loop.PRESET["tt"])
    preset.update(band=0, tap=9, k=8, ip=9)
    text, t_first = agree.deck_text(env, preset, T, 139, 34, (0.5, 0.72), chain)
    lines = text.splitlines()
    assert ".ic v(xcore.vcp)=0.50000 v(xcore.vc)=0.72000" in text
    assert "set num_threads=1" in text
    core = next(line for line in lines if line.startswith("xcore "))
    assert core.split()[1] == "ref" and core.split()[2] == "fb"  # REF straight from its driver, no copy in front
    assert "xtree tree fbt vddt 0 ord_tree" in text
    # the chain: `chain` copies of the tree's clkbuf_16 (the merged copy, as the tree is merged here) on VDDT from
    # FBT to FBD, nothing else of the kit's in the fixture (no mux)
    cells = [line.split() for line in lines if line.startswith("xfc")]
    assert len(cells) == chain and all(c[-1] == loop.TREE_MERGED_CELL and c[4:6] == ["vddt", "vddt"] for c in cells)
    assert cells[0][1] == "fbt" and cells[-1][6] == "fbd"
    assert "mux2" not in text and "sky130_fd_sc_hd__buf_1" not in text
    # two ideal switches into FB, each on a control source of its own
    assert "ssa fbt fb csa 0 sw_step" in lines and "ssb fbd fb csb 0 sw_step" in lines
    model = next(line for line in lines if line.startswith(".model sw_step"))
    assert f"ron={agree.SWITCH_RON:g}" in model and f"roff={agree.SWITCH_ROFF:g}" in model

    def pwl(name):
        src = next(line for line in lines if line.startswith(name + " "))
        return [float(x) for x in src[src.index("PWL(") + 4:src.index(")")].split()]

    t_sw = t_first + 34 * T + agree.SWITCH_AT * T
    assert agree.switch_time(t_first, 34, T) == pytest.approx(t_sw, abs=1e-15)
    sb, sa = pwl("vsb"), pwl("vsa")
    assert sb[1] == 0 and sb[-1] == 1 and sb[2] == pytest.approx(t_sw, rel=1e-6)  # SB on in cycle 34
    assert sa[1] == 1 and sa[-1] == 0 and sa[2] == pytest.approx(t_sw + agree.SWITCH_GAP, rel=1e-6)  # SA off after
    # the tree on the merged clkbuf_16 (loop.tree_text), not the kit's own cells
    assert ".subckt bench_clkbuf_16_merged" in text and f'.include "{loop.TREE_SPICE}"' not in text
    assert "v(tree)" in text and "v(fbt)" in text and "v(refp)" not in text
    assert "rusage all" in text and "write agree.raw" in text


def test_deck_text_kit_tree_and_bad_chain(tmp_path):
    env = deck_env(tmp_path)
    preset = dict(loop.PRESET["tt"])
    preset.update(band=0, tap=9, k=8, ip=9)
    merged, _ = agree.deck_text(env, preset, T, 60, 34, (0.7, 0.7), 2)
    kit, _ = agree.deck_text(env, preset, T, 60, 34, (0.7, 0.7), 2, merged=False)
    assert f'.include "{loop.TREE_SPICE}"' in kit and "bench_clkbuf_16_merged" not in kit
    # the two decks differ in the tree and in the chain's cell alone (the merged copy of the tree's clkbuf_16, or
    # the kit's own)
    after_tree = kit.split(f'.include "{loop.TREE_SPICE}"\n', 1)[1]
    merged_after = merged.split(".ends ord_tree\n", 1)[1].lstrip("\n")
    assert merged_after != after_tree
    assert merged_after.replace(loop.TREE_MERGED_CELL, loop.TREE_KIT_CELL) == after_tree
    assert merged.split("* The kit's")[0] == kit.split("* The replica tree on")[0]
    for bad in (0, 1.5, None):
        with pytest.raises(MeasureError):
            agree.deck_text(env, preset, T, 60, 34, (0.7, 0.7), bad)
    env["SIGNOFF_NETLIST"] = str(tmp_path / "none.spice")
    with pytest.raises(MeasureError):
        agree.deck_text(env, preset, T, 60, 34, (0.7, 0.7), 2)


def test_cpu_seconds_counts_children():
    before = agree.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    after = agree.cpu_seconds()
    assert math.isfinite(before) and before >= 0 and after - before > 0.05


# ---- the converter's state at the model's start (agree.lagged, agree.converter_at) ----

def test_lagged_ramp_and_step():
    """A ramp v = t from 0 through a lag tau reads t - tau*(1 - exp(-t/tau)); a step held at 1 from 0 V,
    1 - exp(-t/tau); tau 0 gives v itself. Catches a factor of 2 in tau."""
    tau = 4e-9
    t = np.linspace(0, 20e-9, 401)
    x = agree.lagged(t, t * 1e8, tau, 12e-9)  # v in volts: 0.1 V/ns
    assert x == pytest.approx(1e8 * (12e-9 - tau * (1 - math.exp(-3))), rel=1e-9)
    step = np.where(t > 0, 1.0, 0.0)
    step[1] = 1.0
    t2 = t.copy()
    t2[1] = 1e-15  # the step's edge
    assert agree.lagged(t2, step, tau, 8e-9) == pytest.approx(1 - math.exp(-2), abs=1e-5)
    assert agree.lagged(t, t * 1e8, 0.0, 12e-9) == pytest.approx(1.2)


@pytest.mark.parametrize("edit", ["nan", "short", "outside"])
def test_lagged_bad_input_fails(edit):
    t = np.linspace(0, 20e-9, 401)
    v = np.full(t.size, 0.7)
    when = 10e-9
    if edit == "nan":
        v[5] = np.nan
    elif edit == "short":
        t, v = t[:1], v[:1]
    else:
        when = 30e-9
    with pytest.raises(agree.MeasureError):
        agree.lagged(t, v, 3e-9, when)
