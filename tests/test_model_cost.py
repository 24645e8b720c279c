"""Tests of what keeps bench model's block decks cheap (model/blocks.py, model/bench.py): the line's stage-delay and
mid-VC runs in one ngspice process, the bang-bang deck's one sweep, and the CPU figures the bench prints."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import bench  # noqa: E402
import blocks  # noqa: E402
from edges import MeasureError  # noqa: E402
from test_model_bench import PORTS, T, VDD, clock, netlist, sweep_raw  # noqa: E402


def env_for(tmp_path):
    return {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(netlist(tmp_path, PORTS))}


def control_lines(deck):
    return deck.split(".control\n", 1)[1].splitlines()


# ---- the line deck: stage-delay runs, then the mid-VC runs, in one process ----

def test_line_deck_runs_the_mid_vc_runs_after_the_stage_delay_runs(tmp_path):
    deck = blocks.line_deck(env_for(tmp_path), mid_period=T)
    lines = control_lines(deck)
    trans = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    writes = [line.split()[1] for line in lines if line.startswith("write ")]
    n_td = 4 * len(blocks.LINE_VC)
    assert len(trans) == n_td + 4
    assert writes[:n_td] == [f"{name}.raw" for _, name in sorted(blocks.line_runs(), key=lambda r: (r[0][0], -blocks.LINE_VC[r[0][1]]))]
    assert writes[n_td:] == [f"{name}.raw" for _, name in blocks.line_mid_runs()]
    # the mid-VC runs write their eight vectors, the stage-delay runs their three
    assert all(line.endswith(blocks.LINE_SAVED) for line in lines if line.startswith("write line_"))
    assert all(line.endswith(blocks.LINE_MID_SAVED) for line in lines if line.startswith("write linemid_"))
    save = [line for line in lines if line.startswith("save ")]
    assert len(save) == 1 and set(save[0].split()[1:]) == set((blocks.LINE_MID_SAVED + " " + blocks.CV_SAVED).split())
    # the converter's ac runs come after every transient, one a VC of CV_VC, each writing its own file
    last_tran = max(i for i, line in enumerate(lines) if line.startswith("tran "))
    acs = [i for i, line in enumerate(lines) if line.startswith("ac ")]
    assert len(acs) == len(blocks.CV_VC) and min(acs) > last_tran
    assert [line for line in lines if line.startswith("wrdata ")] == [
        f"wrdata cv_{i}.txt hn hp" for i in range(len(blocks.CV_VC))]
    # REF's and D's sources get the mid-VC points once, before the first mid-VC run and after the last stage-delay run
    alters = [k for k, line in enumerate(lines) if line.startswith("alter @")]
    assert len(alters) == 2 and trans[n_td - 1] < alters[0] < alters[1] < trans[n_td]
    rises = [blocks.T_FIRST + k * T for k in range(blocks.LINE_MID_EDGES)]
    assert lines[alters[0]] == f"alter @vrefsrc[pwl] = [ {blocks._pulse_train(rises, T, 1.8)} ]"
    assert lines[alters[1]].startswith("alter @vdsrc[pwl] = [ 0 0 ")
    # each mid-VC run's largest step is the mid-VC runs' own, the stage-delay runs' 1/150 of their period
    steps = [float(lines[k].split()[4]) for k in trans]
    assert steps[:n_td] == pytest.approx([blocks.LINE_TD_PERIOD / 150] * n_td, rel=1e-3)
    assert steps[n_td:] == pytest.approx([min(T / blocks.LINE_MID_STEP, blocks.LINE_MID_STEP_MAX)] * 4, rel=1e-3)


def test_line_deck_mid_vc_stop_is_each_bands_own_measured_delay(tmp_path):
    deck = blocks.line_deck(env_for(tmp_path), mid_period=T)
    lines = control_lines(deck)
    mid_i = blocks.LINE_VC.index(blocks.VC_MID)
    for band in range(4):
        # measured in that band's stage-delay run at VC_MID, kept in control variables
        run = f"write line_{blocks._id(band, mid_i)}.raw"
        at = next(k for k, line in enumerate(lines) if line.startswith(run))
        block = lines[at:at + 8]
        assert f"meas tran tmid0_b{band} when v(t0)=0.9 rise=1" in block
        assert f"meas tran tmid10_b{band} when v(t10)=0.9 rise=1" in block
        assert f"set tmid10_b{band} = $&tmid10_b{band}" in block
        # and used by that band's mid-VC run alone
        mid_run = next(k for k, line in enumerate(lines) if line.startswith(f"write linemid_b{band}.raw"))
        lets = [line for line in lines[:mid_run] if line.startswith("let tstop_mid")]
        last = blocks.T_FIRST + (blocks.LINE_MID_EDGES - 1) * T + blocks.LINE_MID_STOP
        assert lets[-1] == f"let tstop_mid = {last:.6e} + ($tmid10_b{band} - $tmid0_b{band})"
        assert lines[mid_run - 1].startswith("tran 2p $&tstop_mid ")
    # the band's bits are set for its mid-VC run
    mid_b2 = next(k for k, line in enumerate(lines) if line.startswith("write linemid_b2.raw"))
    assert "alter vb0src 0.0" in lines[mid_b2 - 6:mid_b2] and "alter vb1src 1.8" in lines[mid_b2 - 6:mid_b2]


def test_line_deck_two_edges_reads_the_second_edge_for_the_stop(tmp_path):
    deck = blocks.line_deck(env_for(tmp_path), blocks.VC_GRID, 2, mid_period=T)
    assert "meas tran tmid10_b3 when v(t10)=0.9 rise=2" in deck
    assert deck.count("\ntran ") == 4 * len(blocks.VC_GRID) + 4


def test_line_deck_without_mid_period_has_no_mid_runs(tmp_path):
    deck = blocks.line_deck(env_for(tmp_path))
    assert "linemid" not in deck and "tmid" not in deck and "alter @" not in deck


def test_line_deck_tree_on_the_merged_buffer(tmp_path):
    """Both line decks carry the replica tree on the merged clkbuf_16 (benches/loop.py's tree_text, as bench loop):
    the fixture's six buffers use the merged cell, whose devices are the kit cell's with m, and no deck includes
    the fixture on the kit cell itself; without the kit cell in the netlists the deck fails."""
    env = env_for(tmp_path)
    for deck in (blocks.line_deck(env, mid_period=T), blocks.line_mid_deck(env, T, [200e-12] * 4)):
        uses = re.findall(r"^x\S*\s.*\s(\S+)\s*$", deck, re.M | re.I)
        assert uses.count("bench_clkbuf_16_merged") == 6
        assert "sky130_fd_sc_hd__clkbuf_16" not in uses
        assert str(blocks.TREE_SPICE) not in deck and ".subckt ord_tree IN OUT VDDT VSS" in deck
        merged = deck.split(".subckt bench_clkbuf_16_merged", 1)[1].split(".ends", 1)[0]
        assert sorted(re.findall(r"m=(\d+)", merged)) == ["1", "1", "2", "2"]  # the stand-in's 6 devices as 4
        assert "xtr tree fb vddt 0 ord_tree" in deck
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().split(".subckt sky130_fd_sc_hd__clkbuf_16")[0])
    with pytest.raises(MeasureError):
        blocks.line_deck(env, mid_period=T)


def test_pump_deck_starved_cells_as_one_instance_with_m(tmp_path):
    """The pump deck's LINE_STARVED ord_dcell (inputs low, band 0, EN high: the same circuit on the same nodes) are
    one instance with m = LINE_STARVED on an output net of its own; ord_hcell, a different cell, stays apart."""
    pump, _ = blocks.pump_deck(env_for(tmp_path), blocks.PUMP_PERIOD)
    cells = [line for line in pump.splitlines() if line.startswith("x") and " ord_dcell" in line]
    assert blocks.LINE_STARVED == 12
    assert cells == ["xsd lo so vn vp lo lo en enb vdd 0 ord_dcell m=12"]
    hcells = [line for line in pump.splitlines() if line.endswith(" ord_hcell")]
    assert hcells == ["xsh lo soh vn vp lo lo en enb vdd 0 ord_hcell"]


def test_line_deck_needs_vc_mid_in_its_set(tmp_path):
    with pytest.raises(MeasureError):
        blocks.line_deck(env_for(tmp_path), (0.5, 0.7, 1.1, 1.3), mid_period=T)


def test_sequential_control_per_run_vectors_and_step():
    text = blocks._sequential_control([("a", [], 1e-9, []), ("b", ["x"], "$&s", ["y"], "v(p) v(q)", 5e-12)],
                                      "v(p)", 1e-11)
    lines = text.splitlines()
    assert "save v(p) v(q)" in lines
    assert "tran 2p 1.000000e-09 0 1.0000e-11" in lines and "write a.raw v(p)" in lines
    assert "tran 2p $&s 0 5.0000e-12" in lines and "write b.raw v(p) v(q)" in lines
    assert lines.index("x") < lines.index("tran 2p $&s 0 5.0000e-12") < lines.index("y")


# ---- the bang-bang deck's one sweep ----

def test_bbpd_steps_fine_inside_coarse_outside():
    steps = blocks.bbpd_steps()
    assert list(steps) == sorted(set(steps))
    inner = [s for s in steps if abs(s) <= blocks.BBPD_WINDOW]
    assert inner == list(range(-blocks.BBPD_WINDOW, blocks.BBPD_WINDOW + 1))
    outer = [s for s in steps if abs(s) > blocks.BBPD_WINDOW]
    assert outer == [-150, -110, -70, -30, 30, 70, 110, 150]
    assert blocks.bbpd_steps(100, 25, 5) == (-100, -75, -50, -25, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 25, 50, 75, 100)
    # fewer cycles than the two runs it replaces (31 steps of 10 ps, then 25 of 1 ps)
    assert len(steps) == 33 < 31 + len(blocks.BBPD_FINE)


@pytest.mark.parametrize("offset_ps, inside", [(0.0, True), (9.9, True), (-10.0, True), (10.6, False),
                                               (-11.0, False), (35.0, False), (-140.0, False)])
def test_bbpd_in_window(offset_ps, inside):
    assert blocks.bbpd_in_window(offset_ps * 1e-12) is inside


@pytest.mark.parametrize("flip_ps", [-6.5, 1.7, 8.2])
def test_one_sweep_reads_a_flip_in_the_window_to_a_step(flip_ps):
    steps = blocks.bbpd_steps()
    raw = sweep_raw(steps, flip_ps)
    got = blocks.bbpd_figures(raw, VDD, T, len(steps))["bb_offset"]
    assert got == pytest.approx(flip_ps * 1e-12, abs=0.6e-12)


def test_one_sweep_outside_the_window_is_coarse_only():
    steps = blocks.bbpd_steps()
    raw = sweep_raw(steps, 43.0)
    coarse = blocks.bbpd_figures(raw, VDD, T, len(steps), max_mixed=25e-12)["bb_offset"]
    assert coarse == pytest.approx(50e-12, abs=1e-12)  # the midpoint of the 30 and 70 ps steps
    assert not blocks.bbpd_in_window(coarse)  # so measure_bbpd reads it again in 1 ps steps


class FakeRun:
    """Stands in for run_block_deck in measure_bbpd: writes each deck's raw from a flip at flip_ps, and notes the
    nodeset each run was given."""

    def __init__(self, folder, flip_ps):
        self.folder, self.flip_ps, self.names, self.nodesets = folder, flip_ps, [], []

    def __call__(self, folder, name, text, nodeset=None):
        self.names.append(name)
        self.nodesets.append(nodeset)
        steps = blocks.bbpd_steps() if name == "bbpd" else tuple(self.centre + s for s in blocks.BBPD_FINE)
        (folder / f"{name}.raw").write_bytes(b"")
        self.raws[name] = sweep_raw(steps, self.flip_ps)
        return "", nodeset or folder / f"{name}_nodeset.inc"


@pytest.mark.parametrize("flip_ps, centre, runs", [(2.3, None, ["bbpd"]), (-47.0, -50, ["bbpd", "bbpd_fine"]),
                                                   (13.5, 21, ["bbpd", "bbpd_fine"])])
def test_measure_bbpd_runs_a_second_sweep_only_outside_the_window(tmp_path, monkeypatch, flip_ps, centre, runs):
    fake = FakeRun(tmp_path, flip_ps)
    fake.raws = {}
    fake.centre = centre  # the coarse reading's midpoint, rounded to a ps (-70/-30: -50; 12/30: 21)
    monkeypatch.setattr(bench, "run_block_deck", fake)
    monkeypatch.setattr(bench.rawfile, "read", lambda path: fake.raws[Path(path).stem])
    env = env_for(tmp_path)
    got = bench.measure_bbpd(env, tmp_path, T)["bb_offset"]
    assert fake.names == runs
    # the first sweep makes its own nodeset; the fine sweep, the same circuit at the same start, takes that one
    assert fake.nodesets == [None, tmp_path / "bbpd_nodeset.inc"][:len(runs)]
    assert got == pytest.approx(flip_ps * 1e-12, abs=0.6e-12)


# ---- CPU figures ----

def test_run_ngspice_adds_its_process_cpu(tmp_path, monkeypatch):
    seconds = iter([10.0, 12.5, 12.5, 13.0])
    monkeypatch.setattr(bench, "children_cpu", lambda: next(seconds))
    monkeypatch.setattr(bench, "CPU", {})
    monkeypatch.setattr(bench, "GMIN_OPS", {})
    deck = "* cpu\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    bench.run_ngspice(tmp_path, "one", deck)
    bench.run_ngspice(tmp_path, "one", deck)
    assert bench.CPU == {"one": pytest.approx(3.0)}
    assert bench.GMIN_OPS == {"one": 0}  # a resistor's operating point converges directly


def test_run_ngspice_counts_gmin_stepping(tmp_path, monkeypatch):
    """Each operating point that leaves direct Newton for gmin stepping is counted, from ngspice's own note."""
    monkeypatch.setattr(bench, "GMIN_OPS", {})
    log = "x\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" * 2
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{log}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{__import__('os').environ['PATH']}")
    (tmp_path / "ngspice").symlink_to(fake)
    bench.run_ngspice(tmp_path, "two", "* two\n.end\n")
    assert bench.GMIN_OPS == {"two": 2}


def test_print_cpu_names_each_deck_and_the_sum(monkeypatch, capsys):
    monkeypatch.setattr(bench, "CPU", {"line": 100.0, "bbpd": 20.5, "pump": 7.25})
    monkeypatch.setattr(bench, "GMIN_OPS", {"line": 36, "bbpd": 0})
    bench.print_cpu()
    out = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = ([-0-9.]+)$", out, re.M))
    assert figures == {"cpu_bbpd_s": "20.5", "cpu_line_s": "100.0", "cpu_pump_s": "7.2", "cpu_blocks_s": "127.8",
                       "gmin_ops_line": "36", "gmin_ops_bbpd": "0"}
    assert "cpu_s" not in figures  # the bench's own total is printed once, at its end


def test_children_cpu_grows_with_a_child():
    before = bench.children_cpu()
    import subprocess  # noqa: PLC0415

    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert bench.children_cpu() > before


def test_any_named_corner_reaches_the_measurements(tmp_path, monkeypatch, capsys):
    """A corner named as the configuration names it (not only tt, ss, ff) runs: its figures come from $SIGNOFF_*."""
    reached = {}

    def stub(env, folder, period):
        reached["corner"] = env["SIGNOFF_CORNER"]
        reached["netlist"] = env["SIGNOFF_NETLIST"]
        raise MeasureError("stub measurement")

    monkeypatch.setattr(bench, "measure_blocks", stub)
    (tmp_path / "n.spice").write_text("* the cells\n")  # bench.py writes its copy of the netlist first
    for key, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", str(tmp_path / "n.spice")),
                       ("SIGNOFF_DIR", str(tmp_path)),
                       ("SIGNOFF_VDD", "1.62"), ("SIGNOFF_CORNER", "slow_hot"), ("SIGNOFF_FREF_MHZ", "200")):
        monkeypatch.setenv(key, value)
    with pytest.raises(SystemExit) as out:
        bench.main(["model"])
    assert out.value.code != 0 and reached["corner"] == "slow_hot"
    # the decks get the bench's copy of the netlist, each subcircuit defined once (benches/loop.py)
    assert reached["netlist"] == str(tmp_path / "cells_first.spice") and (tmp_path / "cells_first.spice").is_file()
    printed = capsys.readouterr().out
    assert "stub measurement" in printed
    assert len(re.findall(r"^cpu_s = [0-9.]+$", printed, re.M)) == 1  # a failed run's cost is printed, once


def test_a_failed_agree_run_prints_its_cost_once(tmp_path, monkeypatch, capsys):
    """Bench agree stopped before its transistor run (a lock outside the control range, say) still prints cpu_s,
    once; stopped after it (agree printed cpu_s itself), bench.py adds none."""
    import agree  # noqa: PLC0415

    (tmp_path / "n.spice").write_text("* the cells\n")  # bench.py writes its copy of the netlist first
    for key, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", str(tmp_path / "n.spice")),
                       ("SIGNOFF_DIR", str(tmp_path)),
                       ("SIGNOFF_VDD", "1.71"), ("SIGNOFF_CORNER", "ss"), ("SIGNOFF_FREF_MHZ", "400")):
        monkeypatch.setenv(key, value)
    class Blocks:
        def to_json(self, path):
            path.write_text("{}")

    monkeypatch.setattr(bench, "measure_blocks", lambda env, folder, period: (Blocks(), {}))
    monkeypatch.setattr(bench, "print_blocks", lambda params, extra: None)
    monkeypatch.setattr(bench, "print_cpu", lambda: None)
    for printed_before, expected in ((False, 1), (True, 0)):
        def stub(env, folder, params, fref_mhz, printed_before=printed_before):
            agree.cpu_printed = printed_before
            raise MeasureError("stub lock outside the control range")

        monkeypatch.setattr(agree, "run", stub)
        monkeypatch.setattr(agree, "cpu_printed", False)
        with pytest.raises(SystemExit) as out:
            bench.main(["agree"])
        printed = capsys.readouterr().out
        assert out.value.code != 0 and "stub lock outside" in printed
        assert len(re.findall(r"^cpu_s = [0-9.]+$", printed, re.M)) == expected
