"""docs/sweep.py: the table of bench search at every crossing, from a sweep's run folders."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("sweep", Path(__file__).resolve().parents[1] / "docs" / "sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

GOOD = """note: a line
missed_crossings = 0
points = 801
unreached_points = 0
reach_lo_mhz = 110.24
inversions = 0
vc_hold_v = 0.6768
td_b0_ps = 160.00
td_b1_ps = 280.00
cpu_s = 773.1
"""
MISSED = GOOD.replace("missed_crossings = 0", "missed_crossings = 20\nmissed_lo_mhz = 236.25\nmissed_hi_mhz = 241.00")
MISSED = MISSED.replace("unreached_points = 0", "unreached_points = 112\nunreached_lo_mhz = 200.00\n"
                        "unreached_hi_mhz = 227.75").replace("td_b1_ps = 280.00", "td_b1_ps = 176.00")


def point(tmp_path, name, text):
    d = tmp_path / "spec" / "search" / name
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_rows_sorted_with_spans_and_a_failed_run(tmp_path):
    point(tmp_path, "ff_temp_125.0_vdd_1.89", MISSED)
    point(tmp_path, "tt_temp_-40.0_vdd_1.71", GOOD)
    point(tmp_path, "ss_temp_-40.0_vdd_1.71", "Error: search bench: band 2: the line has not settled\n")
    rows = sweep.point_rows(tmp_path)
    assert [(c, v, t) for c, v, t, _, _ in rows] == [("tt", 1.71, -40.0), ("ss", 1.71, -40.0), ("ff", 1.89, 125.0)]
    out = sweep.table(rows, "the run X")
    assert out.startswith("<!-- sweep:begin -->\nFrom the run X.") and out.endswith("<!-- sweep:end -->")
    lines = out.splitlines()
    tt, ss, ff = (next(x for x in lines if x.startswith(f"| {c} |")) for c in ("tt", "ss", "ff"))
    assert "| 0 | 0 | 110.24 | 0 | 1.750 | 0.6768 | 773 |" in tt
    assert "no figure: Error: search bench: band 2: the line has not settled" in ss
    assert "| 20 (236.25 to 241.00 MHz) | 112 (200.00 to 227.75 MHz) |" in ff and "| 1.100 |" in ff


def test_garbled_missing_and_misnamed_fail(tmp_path):
    with pytest.raises(SystemExit):
        sweep.point_rows(tmp_path)  # no folder
    point(tmp_path, "tt_temp_27.0_vdd_1.8", GOOD.replace("inversions = 0", "inversions = two"))
    with pytest.raises(SystemExit, match="not a number"):
        sweep.point_rows(tmp_path)
    other = tmp_path / "b"
    point(other, "tt_27", GOOD)
    with pytest.raises(SystemExit, match="not a point"):
        sweep.point_rows(other)
    third = tmp_path / "c"
    (third / "spec" / "search" / "tt_temp_27.0_vdd_1.8").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no command.log"):
        sweep.point_rows(third)


def test_replace_needs_one_pair_of_markers():
    text = "a\n<!-- sweep:begin -->\nold\n<!-- sweep:end -->\nb"
    assert sweep.replace(text, "<!-- sweep:begin -->new<!-- sweep:end -->") == \
        "a\n<!-- sweep:begin -->new<!-- sweep:end -->\nb"
    with pytest.raises(SystemExit):
        sweep.replace("no markers", "x")
