"""Known-answer tests of benches/cost.py: the CPU cost table of a run folder (tests/cases/cost_run, a cut-down
copy of what `signoff run` leaves), and its failures on a missing log, a missing command line and a garbled or
missing figure."""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cost  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "cost_run"
START = 1_800_000_000.0  # the command lines' time (s since the epoch) that the tests set
WALL = {"line/tt": 900.0, "tuning/tt": 300.0}  # each deck's log written this long after its command line


@pytest.fixture
def run(tmp_path):
    """A copy of the case folder with its logs' names (LOG.case -> LOG) and the decks' times set."""
    top = tmp_path / "ordith"
    shutil.copytree(CASE, top)
    for path in list(top.rglob("*.case")):
        path.rename(path.with_suffix(""))
    for path in top.rglob("*.cmd"):
        os.utime(path, (START, START))
    for where, seconds in WALL.items():
        log = top / "spec" / where / "run.log"
        os.utime(log, (START + seconds, START + seconds))
    for log in top.rglob("command.log"):
        os.utime(log, (START + 7.0, START + 7.0))  # a command bench's wall time is never read
    return top


def test_costs_known(run):
    rows = {(row.bench, row.point): (row.seconds, row.source) for row in cost.costs(run)}
    assert rows == {
        ("line", "tt"): (pytest.approx(900.0, abs=0.01), "wall"),
        ("loop", "ss fref_mhz=400"): (2100.0, "cpu"),
        ("loop", "tt fref_mhz=400"): (1500.0, "cpu"),
        ("model", "ff fref_mhz=200"): (540.0, "cpu"),
        ("tuning", "tt"): (pytest.approx(300.0, abs=0.01), "wall"),
    }


def test_table_known(run):
    text = cost.table(cost.costs(run), "the case")
    lines = text.splitlines()
    assert "| loop | tt fref_mhz=400 | 25.0 | cpu |" in lines
    assert "| loop | ss fref_mhz=400 | 35.0 | cpu |" in lines
    assert "| model | ff fref_mhz=200 | 9.0 | cpu |" in lines
    assert "| line | tt | 15.0 | wall |" in lines
    assert "| tuning | tt | 5.0 | wall |" in lines
    # 5340 s = 89.0 CPU-minutes; over 2 cores 44.5 minutes against 120
    assert "| **total** | 5 runs | **89.0** | |" in lines
    estimate = "2-core estimate: 89.0 CPU-minutes over 2 cores = 44.5 minutes, against CI's 120 (within)."
    assert estimate in lines
    assert any("2 of the runs are timed by wall time" in line for line in lines)


def test_table_over_the_limit():
    rows = [cost.Cost("", "loop", "tt", 200 * 60.0, "cpu"), cost.Cost("", "agree", "ff", 50 * 60.0, "cpu")]
    text = cost.table(rows, "two runs")
    assert "| **total** | 2 runs | **250.0** | |" in text
    assert "= 125.0 minutes, against CI's 120 (over)" in text
    assert "wall time" not in text


def test_point_names():
    assert cost.point_name("tt_fref_mhz_400") == "tt fref_mhz=400"
    assert cost.point_name("ss") == "ss"
    assert cost.point_name("ff_vdd_1.89") == "ff vdd=1.89"


def test_main_prints_the_table(run, capsys):
    assert cost.main([str(run)]) == 0
    out = capsys.readouterr().out
    assert "| **total** | 5 runs | **89.0** | |" in out


def test_missing_log_fails(run, capsys):
    (run / "spec" / "line" / "tt" / "run.log").unlink()
    with pytest.raises(cost.CostError, match="0 of command.log, run.log"):
        cost.costs(run)
    assert cost.main([str(run)]) == 1
    assert "Error: cost:" in capsys.readouterr().out


def test_log_without_its_command_line_fails(run):
    (run / "spec" / "tuning" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(cost.CostError, match="no command line"):
        cost.costs(run)


@pytest.mark.parametrize("text, match", [
    ("hold_err_ps = 12.1\ncpu_s = 15OO.0\n", "not a number"),    # letters for digits
    ("hold_err_ps = 12.1\ncpu_s = -3\n", "not a time"),
    ("hold_err_ps = 12.1\ncpu_s = nan\n", "not a time"),
    ("hold_err_ps = 12.1\ncpu_s = 1500.0\ncpu_s = 1500.0\n", "2 times"),  # printed twice
    ("hold_err_ps = 12.1\n", "0 times"),                            # bench loop without its figure
])
def test_garbled_or_missing_figure_fails(run, text, match):
    (run / "spec" / "loop" / "ss_fref_mhz_400" / "command.log").write_text(text)
    with pytest.raises(cost.CostError, match=match):
        cost.costs(run)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(cost.CostError, match="not a folder"):
        cost.costs(tmp_path / "none")
    with pytest.raises(cost.CostError, match="no run folder"):
        cost.costs(tmp_path)


def test_a_fault_copys_runs_are_named_by_their_path(run):
    fault = run / "faults" / "logic_sar_polarity" / "spec" / "loop" / "tt_fref_mhz_400"
    shutil.copytree(run / "spec" / "loop" / "tt_fref_mhz_400", fault)
    (fault / "command.log").write_text("cpu_s = 60\n")
    rows = cost.costs(run)
    assert [(r.group, r.seconds) for r in rows if r.group] == [("faults/logic_sar_polarity", 60.0)]
    assert sum(r.seconds for r in rows) == pytest.approx(5340.0 + 60.0, abs=0.05)
