"""Tests of bench `logic` (benches/logic/cosim.py and its cocotb cases, benches/logic/tb_cases.py)."""

import json
import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "model"))
import cosim  # noqa: E402
import loop_model as lm  # noqa: E402

import tb_cases  # noqa: E402  (imports cocotb: without it these tests fail, as they cannot run)

PARAMS = ROOT / "tests" / "cases" / "params_tt.json"
TABLE = ROOT / "rtl" / "ord_ctrl_table.svh"


# ---- the records' summary ----

def rec(case, ok, **fig):
    return {"case": case, "name": case.rsplit("_", 1)[0], "ok": ok, "message": "" if ok else "why",
            "figures": fig}


def test_summarize_counts_failures_by_name():
    records = [rec("cold_lock_200", True), rec("manual_400", False), rec("registers_200", True)]
    assert cosim.summarize(records) == (1, 3, ["manual_400"])
    records = [rec("a_1", False), rec("b_1", False)]
    assert cosim.summarize(records) == (2, 2, ["a_1", "b_1"])


@pytest.mark.parametrize("records", [[], [{"case": "x_1"}], [{"ok": True}], [{"case": "x_1", "ok": "yes"}]])
def test_summarize_refuses_empty_or_garbled(records):
    with pytest.raises(ValueError):
        cosim.summarize(records)


def test_figures_read_cold_lock_relock_and_state():
    records = [rec("cold_lock_200", True, cold_lock_us=7.5, lock_state={"band": 3, "tap": 4}),
               rec("relock_200", True, cold_lock_us=7.4, relock_us={"1e-06": 2.0, "0.01": 2.5})]
    out = cosim.figures(records)
    assert out["cold_lock_us"] == 7.5
    assert out["relock_us"] == {1e-06: 2.0, 0.01: 2.5}
    assert out["lock_state"] == {"band": 3, "tap": 4}


def test_figures_without_a_lock_give_none():
    out = cosim.figures([rec("beyond_reach_200", True)])
    assert out["cold_lock_us"] is None and out["relock_us"] == {}


# ---- pieces of the cases ----

def test_one_hot_tap():
    assert tb_cases.one_hot_tap(0b00001) == 0
    assert tb_cases.one_hot_tap(0b00100) == 2
    assert tb_cases.one_hot_tap(0b10000) == 4
    for bad in (0, 0b00110, 0b11111):
        with pytest.raises(tb_cases.CaseFailed):
            tb_cases.one_hot_tap(bad)


def test_read_table_gives_the_twenty_pairs():
    table = tb_cases.read_table(TABLE)
    assert len(table) == 20
    assert sorted((b, t) for b, t, _ in table) == [(b, t) for b in range(4) for t in range(5)]
    assert all(0 <= ip <= 31 for _, _, ip in table)


def garbled_tables(text):
    """Three broken copies of the table's text: an index given twice, an entry missing, a pair given twice."""
    table = tb_cases.read_table(TABLE)
    yield text.replace("5'd7: cand_tap", "5'd8: cand_tap", 1)
    yield re.sub(r"\n\s*5'd19: cand_band = 2'd\d;[^\n]*", "", text, count=1)
    band4, tap4, _ = table[4]
    other = next(b for b, t, _ in table if t == tap4 and b != band4)  # pair (other, tap4) is elsewhere too
    yield re.sub(r"5'd4: cand_band = 2'd\d;", f"5'd4: cand_band = 2'd{other};", text, count=1)


def test_read_table_refuses_a_garbled_table(tmp_path):
    text = TABLE.read_text()
    for n, bad_text in enumerate(garbled_tables(text)):
        assert bad_text != text
        bad = tmp_path / f"t{n}.svh"
        bad.write_text(bad_text)
        with pytest.raises(ValueError):
            tb_cases.read_table(bad)


def test_parse_cases():
    assert tb_cases.parse_cases("cold_lock:200, manual:400") == [("cold_lock", 200.0), ("manual", 400.0)]
    for bad in ("", "nosuch:200", "cold_lock:0", "cold_lock:x"):
        with pytest.raises(ValueError):
            tb_cases.parse_cases(bad)


class FakeHarness:
    def __init__(self, fref_mhz):
        self.p = lm.Params.from_json(PARAMS)
        self.model = lm.LoopModel(self.p, fref_mhz * 1e6)
        self.T = self.model.T


def nominal_table(params):
    """The 20 pairs sorted by N*td(band, VC mid), as the table orders them (pump codes not used here)."""
    m = lm.LoopModel(params, 400e6)
    rows = sorted((lm.TAPS[t] * m.td(b, params.v_mid), b, t) for b in range(4) for t in range(5))
    return [(b, t, 0) for _, b, t in rows]


def test_expected_search_known_answers(monkeypatch):
    """With the tt figures of tests/cases/params_tt.json (t_fix 1.033 ns, hold level 0.677 V, bench model at tt,
    2026-12-21, the tree mux of kit cells) at 400 MHz the total delay at the hold level, t_fix + N*td, is 2.013 to
    2.345 ns on the first three pairs (band 0, taps 6 to 8: under a period, they lead) and 2.511 ns on the fourth,
    band 0 tap 9, which lags (on the figures before the mux of kit cells, t_fix 0.913 ns, the fifth, band 0 tap 10).
    At 200 MHz the first three pairs (totals under 2.5 ns, half a period) lag, the next twelve (2.511 to 4.916 ns)
    lead, and band 3 tap 7 (5.171 ns), the sixteenth, is the first lag after a lead in its down-set (band 3 tap 6
    and band 2 tap 7 among those leads)."""
    h = FakeHarness(400)
    table = nominal_table(h.p)
    monkeypatch.setattr(tb_cases, "TABLE", table)
    i = tb_cases.expected_search(h, 0.0)
    assert table[i][:2] == (0, 3) and i == 3
    h = FakeHarness(200)
    i = tb_cases.expected_search(h, 0.0)
    assert table[i][:2] == (3, 1) and i == 15
    # half a period more delay at 200 MHz: the crossing moves, a different pair is found
    assert tb_cases.expected_search(h, 2.5e-9) != 15


def test_inverted_order_case_known_answers(monkeypatch):
    """Case inverted_order's figures: band 1's stages scaled so that table pair 5 (band 1 tap 6) is 50 ps shorter
    than pair 4 (band 0 tap 10) at the hold level, every other band unchanged. At 200 MHz with the boundary at half
    a period put between them, a rule on the table's order ends on pair 5 (below half a period), the logic's rule
    on band 3 tap 7 (table index 15 of the nominal order), past a period."""
    h = FakeHarness(200)
    table = nominal_table(h.p)
    monkeypatch.setattr(tb_cases, "TABLE", table)
    assert table[4][:2] == (0, 4) and table[5][:2] == (1, 0)
    p = tb_cases._inverted_params(h.p)
    m = lm.LoopModel(p, 200e6)
    gap = m.delay(0, 4, p.v_mid) - m.delay(1, 0, p.v_mid)
    assert gap == pytest.approx(50e-12, abs=1e-15)
    for band in (0, 2, 3):
        assert p.td[band] == h.p.td[band]
    ratio = np.asarray(p.td[1]) / np.asarray(h.p.td[1])
    assert np.allclose(ratio, ratio[0]) and 0.9 < ratio[0] < 1.0
    h.p, h.model = p, m
    step = (h.T / 2 + p.bb_offset - (m.delay(0, 4, p.v_mid) - gap / 2)) % h.T
    assert tb_cases._any_lead_rule(h, step) == 5
    assert tb_cases.expected_search(h, step) == 15
    # pairs of one band cannot be put out of order: the case refuses them
    with pytest.raises(tb_cases.CaseFailed):
        tb_cases._inverted_params(h.p, first=0)


def test_harm_alias_case_known_answers(monkeypatch):
    """Case harm_alias's figures at 400 MHz: band 3's stage made 0.455 of a period (1137.5 ps) at the hold level;
    its pairs then span 2.7 periods and more from T0 to their tap, and the decode reads HARM low on every one of
    them, while band 2's tap 6 (2585 ps, 1.03 periods) reads it high. Other bands keep their figures."""
    h = FakeHarness(400)
    monkeypatch.setattr(tb_cases, "TABLE", nominal_table(h.p))
    p = tb_cases._alias_params(h.p, 400e6)
    m = lm.LoopModel(p, 400e6)
    assert m.td(3, p.v_mid) == pytest.approx(1137.5e-12, rel=1e-9)
    for band in (0, 1, 2):
        assert p.td[band] == h.p.td[band]
    assert [m.harm_flag(3, p.v_mid, tap) for tap in range(5)] == [0, 0, 0, 0, 0]
    assert m.harm_flag(2, p.v_mid, 0) == 1
    assert 6 * m.td(3, p.v_mid) > 2.7 * m.T


def linear_harness(slope_s_per_v=-1e-9):
    """A stand-in harness: the pair's FB - REF is 2 ns + slope*VC (1.5 ns at 0.5 V, 0.7 ns at 1.3 V with the
    default slope), the period 2.5 ns, the threshold at zero."""
    model = types.SimpleNamespace(delay=lambda band, tap, v: 2e-9 + slope_s_per_v * v)
    p = types.SimpleNamespace(vc_grid=[0.5, 0.9, 1.3], bb_offset=0.0)
    return types.SimpleNamespace(model=model, p=p, T=2.5e-9)


def test_pair_aligns_known_answers():
    """FB - REF spans [0.7 + s, 1.5 + s] ns over the range: a period (2.5 ns) lies inside, 20 ps from both ends,
    for s from 1.02 to 1.78 ns."""
    h = linear_harness()
    assert tb_cases.pair_aligns(h, 0, 0, 1.4e-9)
    assert tb_cases.pair_aligns(h, 0, 0, 1.03e-9) and tb_cases.pair_aligns(h, 0, 0, 1.77e-9)
    # the crossing 10 ps inside an end of the range: short of the guard
    assert not tb_cases.pair_aligns(h, 0, 0, 1.01e-9)
    assert not tb_cases.pair_aligns(h, 0, 0, 1.79e-9)
    # no period inside the span (the nearest 8 ps beyond VC's top: a margin, not a crossing)
    assert not tb_cases.pair_aligns(h, 0, 0, 0.992e-9)
    assert not tb_cases.pair_aligns(h, 0, 0, 0.5e-9)
    # a period later the same answers (the error is taken modulo a period)
    assert tb_cases.pair_aligns(h, 0, 0, 3.9e-9) and not tb_cases.pair_aligns(h, 0, 0, 3.492e-9)
    # a delay that rises with VC is refused, not judged
    with pytest.raises(tb_cases.CaseFailed):
        tb_cases.pair_aligns(linear_harness(+1e-9), 0, 0, 1.4e-9)


# ---- the bench itself ----

def test_bench_interface_run(tmp_path):
    out = cosim.run(PARAMS, 200, ["cold_lock", "relock"], tmp_path)
    assert out["failures"] == 0, [r["message"] for r in out["cases"]]
    assert 1.0 < out["cold_lock_us"] < 20.0
    assert sorted(out["relock_us"]) == [1e-06, 1e-04, 1e-02]
    assert all(0.2 < v < 4.0 for v in out["relock_us"].values())
    assert set(out["lock_state"]) == {"band", "tap", "k", "ip", "vc", "a"}
    assert 0.01 < out["lock_state"]["a"] < 0.2


def test_bench_script_prints_its_figures(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "cosim.py"), "--workdir",
                          str(tmp_path)], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr[-2000:]
    lines = res.stdout.strip().splitlines()
    # The count of failed cases is the row logic_bench's figure, judged by signoff (a failing case stays in and is
    # listed in signoff/pending); here: the figures are printed, and they agree with the cases' own lines.
    failed = [line for line in lines if line.startswith("failed case: ")]
    assert lines[-2] == f"failures = {len(failed)}", res.stdout
    assert lines[-1] == f"cases = {len(cosim.LOGIC_CASES)}"
    assert any(line.startswith("case beyond_reach_200: ok") for line in lines)


def fault_copy(tmp_path, old=None, new=None, patch=None):
    dst = tmp_path / "proj"
    shutil.copytree(ROOT / "rtl", dst / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=dst, check=True)
    else:
        f = dst / "rtl" / "ord_ctrl.sv"
        text = f.read_text()
        assert old in text
        f.write_text(text.replace(old, new))
    return dst / "rtl"


def test_planted_logic_fault_is_caught(tmp_path):
    """The planted fault (tests/faults/logic_sar_polarity.patch) makes the cold lock fail."""
    rtl = fault_copy(tmp_path, patch=ROOT / "tests" / "faults" / "logic_sar_polarity.patch")
    records = cosim.simulate(PARAMS, [("cold_lock", 200), ("cold_lock", 400)], tmp_path / "sim", rtl)
    failures, cases, failed = cosim.summarize(records)
    assert (failures, cases) == (2, 2)


def test_dropped_harm_restart_is_caught(tmp_path):
    """HARM ignored with the loop closed: the two-period start must fail, and that case only needs HARM."""
    rtl = fault_copy(tmp_path, "if (HARM) do_harm = 1'b1;", "if (1'b0) do_harm = 1'b1;")
    records = cosim.simulate(PARAMS, [("two_period_start", 400)], tmp_path / "sim", rtl)
    assert cosim.summarize(records)[0] == 1
    assert "restart" in records[0]["message"]


def test_missing_figures_fail(tmp_path):
    with pytest.raises(RuntimeError):
        cosim.simulate(tmp_path / "none.json", [("cold_lock", 200)], tmp_path / "sim")
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "cosim.py"), "--params",
                          str(tmp_path / "none.json"), "--workdir", str(tmp_path)], capture_output=True, text=True)
    assert res.returncode != 0
    assert "failures =" not in res.stdout


def test_garbled_figures_fail(tmp_path):
    data = json.loads(PARAMS.read_text())
    data["td"] = data["td"][:3]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    with pytest.raises(RuntimeError):
        cosim.simulate(bad, [("cold_lock", 200)], tmp_path / "sim")
