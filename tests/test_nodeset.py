"""Tests of how bench model's block decks reach their operating points (model/bench.py): the short operating-point
deck of a block deck's circuit at its first condition, the reader of its ASCII raw file into .nodeset lines, and
the deck run from that nodeset."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
from edges import MeasureError  # noqa: E402

RAW = """Title: * a deck
Date: Sun Dec 20 03:20:33  2026
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xl.xd5.b0b)\tvoltage
\t2\tv(m.xl.xd5.m1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\tv(x_b0.a_27_47#)\tvoltage
\t4\ti(vdd)\tcurrent
\t5\tv(vcz)\tvoltage
Values:
 0\t1.890000000000000e+00
\t4.123456789012345e-01
\t7.000000000000000e-01
\t-2.5e-09
\t-1.142440000000000e-04
\t3.000000000000000e-01
"""


def test_nodeset_lines_give_each_node_voltage_in_order():
    assert bench.nodeset_lines(RAW) == [".nodeset v(vdd)=1.89", ".nodeset v(xl.xd5.b0b)=0.4123456789",
                                        ".nodeset v(x_b0.a_27_47#)=-2.5e-09", ".nodeset v(vcz)=0.3"]


def test_nodeset_lines_leave_out_device_nodes_currents_and_the_nodes_asked():
    lines = bench.nodeset_lines(RAW, skip={"VCZ"})
    text = "\n".join(lines)
    assert "m." not in text and "i(" not in text and "vcz" not in text
    assert len(lines) == 3


def test_nodeset_lines_fail_without_values():
    with pytest.raises(MeasureError, match="no Values"):
        bench.nodeset_lines(RAW.split("Values:")[0])


@pytest.mark.parametrize("bad, good", [("\t1\tv(xl.xd5.b0b)\tvoltage", "\t1\tv(xl.xd5.b0b)"),  # a variable cut
                                       ("\t3\tv(x_b0.a_27_47#)", "\t7\tv(x_b0.a_27_47#)"),  # an index out of order
                                       ("\t-2.5e-09", "\t-2.5e-0x9"),  # a value that is no number
                                       ("\t-2.5e-09", "\tnan"),  # nor finite
                                       ("\t-2.5e-09\n", ""),  # a value missing
                                       ("No. Variables: 6", "No. Variables: 5"),  # a count that does not match
                                       ("No. Points: 1", "No. Points: 2"),  # more than one point
                                       ("No. Points: 1\n", "")])  # no count
def test_nodeset_lines_fail_on_a_garbled_raw(bad, good):
    assert bad in RAW
    with pytest.raises(MeasureError):
        bench.nodeset_lines(RAW.replace(bad, good, 1))


def test_nodeset_lines_fail_on_a_second_point():
    with pytest.raises(MeasureError):
        bench.nodeset_lines(RAW + " 1\t1.0\n\t1.0\n\t1.0\n\t1.0\n\t1.0\n\t1.0\n")


def test_nodeset_lines_fail_with_no_node_voltage():
    raw = RAW.replace("No. Variables: 6", "No. Variables: 1").split("Variables:\n")
    only_current = raw[0] + "Variables:\n\t0\ti(vdd)\tcurrent\nValues:\n 0\t1e-3\n"
    with pytest.raises(MeasureError, match="no node voltage"):
        bench.nodeset_lines(only_current)


DECK = """* deck
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.ic v(b)=0.1 v( a )=0
.save v(a) v(b)
.option klu
.tran 1n 2n
.control
set num_threads=1
set filetype=binary
save v(b)
alter v1 2
stop when v(b) > 0.5
tran 1p 1n
write one.raw v(b)
alter v1 4
tran 1p 1n
write two.raw v(b)
quit
.endc
.end
"""


def test_nodeset_deck_is_the_circuit_at_its_first_condition_with_op_only():
    text = bench.nodeset_deck(DECK, "d_nodeset.raw")
    lines = text.splitlines()
    assert lines[:5] == ["* deck", "v1 a 0 1", "r1 a b 1k", "r2 b 0 1k", ".ic v(b)=0.1 v( a )=0"]
    assert ".option klu" in lines  # the deck's own solver
    assert not any(line.startswith((".save", ".tran", "save", "stop", "tran")) for line in lines)
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control == ["set num_threads=1", "alter v1 2", "op", "set filetype=ascii", "write d_nodeset.raw all",
                       "quit"]  # the first run's alter, not the second's
    assert lines[-1] == ".end"


def test_nodeset_deck_of_a_deck_run_by_its_dot_analysis():
    deck = "* d\nv1 a 0 1\n.save v(a)\n.tran 1n 2n\n.control\nset num_threads=1\nrun\nquit\n.endc\n.end\n"
    assert bench.nodeset_deck(deck, "x.raw").splitlines() == [
        "* d", "v1 a 0 1", ".control", "set num_threads=1", "op", "set filetype=ascii", "write x.raw all", "quit",
        ".endc", ".end"]


@pytest.mark.parametrize("deck", ["* d\nv1 a 0 1\n.tran 1n 2n\n.end\n",
                                  "* d\nv1 a 0 1\n.control\nset num_threads=1\nquit\n.endc\n.end\n"])
def test_nodeset_deck_fails_without_a_first_condition(deck):
    with pytest.raises(MeasureError):
        bench.nodeset_deck(deck, "x.raw")


def test_ic_nodes_and_the_include_before_control():
    assert bench.ic_nodes(DECK) == {"a", "b"}
    text = bench.with_nodeset(DECK, "d_nodeset.inc")
    lines = text.splitlines()
    assert lines[lines.index(".control") - 1] == '.include "d_nodeset.inc"'
    assert text.replace('.include "d_nodeset.inc"\n', "") == DECK
    with pytest.raises(MeasureError):
        bench.with_nodeset("* d\nv1 a 0 1\n.end\n", "d_nodeset.inc")


NONLINEAR = """* a diode behind a divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
d1 b c dmod
r3 c 0 10k
.model dmod d is=1e-14
.control
set num_threads=1
alter v1 2
tran 10p 1n
write first.raw v(b) v(c)
alter v1 4
tran 10p 1n
write second.raw v(b) v(c)
quit
.endc
.end
"""


def test_run_block_deck_starts_the_deck_from_its_first_conditions_operating_point(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setattr(bench, "CPU", {})
    monkeypatch.setattr(bench, "GMIN_OPS", {})
    log, inc = bench.run_block_deck(tmp_path, "d", NONLINEAR)
    assert inc == tmp_path / "d_nodeset.inc"
    values = {line.split("=")[0]: float(line.split("=")[1]) for line in inc.read_text().splitlines()
              if line.startswith(".nodeset")}
    # at the first condition (v1 = 2 V, not the netlist's 1 V nor the second run's 4 V): b = 1 V less the diode's
    # share, which r3 makes small; c below b by a diode's drop
    assert values[".nodeset v(a)"] == pytest.approx(2.0)
    assert 0.9 < values[".nodeset v(b)"] < 1.0
    assert 0.3 < values[".nodeset v(b)"] - values[".nodeset v(c)"] < 0.8
    assert '.include "d_nodeset.inc"' in (tmp_path / "d.sp").read_text()
    assert set(bench.CPU) == {"d", "d_nodeset"} and set(bench.GMIN_OPS) == {"d", "d_nodeset"}
    import rawfile  # noqa: PLC0415

    second = rawfile.read(tmp_path / "second.raw")
    assert second["v(b)"][0] > 1.5  # the second run found its own operating point, not the nodeset's


def test_run_block_deck_takes_a_nodeset_of_this_run_and_runs_no_second_op(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, text: ran.append((name, text)) or "log")
    inc = tmp_path / "d_nodeset.inc"
    inc.write_text(".nodeset v(a)=1\n")
    log, got = bench.run_block_deck(tmp_path, "d_fine", NONLINEAR, nodeset=inc)
    assert got == inc and log == "log"
    assert [name for name, _ in ran] == ["d_fine"]
    assert '.include "d_nodeset.inc"' in ran[0][1]


def test_run_block_deck_fails_when_the_op_writes_no_raw(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, text: "log")
    with pytest.raises(MeasureError, match="no raw file"):
        bench.run_block_deck(tmp_path, "d", NONLINEAR)


def test_nodeset_deck_with_settling_lines_runs_them_and_writes_binary():
    settle = ["alter @v1[pwl] = [ 0 0 1n 1 ]", "tran 1p 2n 0 10p"]
    text = bench.nodeset_deck(DECK, "d_nodeset.raw", settle)
    lines = text.splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control == ["set num_threads=1", "alter v1 2"] + settle + ["set filetype=binary",
                                                                      "write d_nodeset.raw all", "quit"]
    assert "op" not in control
    with pytest.raises(MeasureError, match="not an analysis"):
        bench.nodeset_deck(DECK, "d_nodeset.raw", ["alter v1 3"])


def test_nodeset_last_takes_each_node_at_the_last_point():
    import numpy as np  # noqa: PLC0415

    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 1.8, 0.25]),
               "v(xl.xtm.g0)": np.array([0.0, 0.9, 1.8]), "v(m.xl.m1.msky130_fd_pr__nfet_01v8#body)": np.ones(3),
               "i(v1)": np.array([1.0, 2.0, 3.0]), "v(vcz)": np.zeros(3),
               "v(xs.n1)": np.array([0.0, 0.1, -0.26]), "v(xs.n2)": np.array([1.8, 1.8, 2.16])}
    assert bench.nodeset_last(vectors, (0.0, 1.8), skip={"vcz"}) == [
        ".nodeset v(a)=0.25", ".nodeset v(xl.xtm.g0)=1.8", ".nodeset v(xs.n1)=0", ".nodeset v(xs.n2)=1.8"]
    with pytest.raises(MeasureError):
        bench.nodeset_last({"time": np.zeros(2), "v(a)": np.array([0.0, float("nan")])}, (0.0, 1.8))
    with pytest.raises(MeasureError, match="no node voltage"):
        bench.nodeset_last({"time": np.zeros(2), "i(v1)": np.zeros(2)}, (0.0, 1.8))


def test_line_settle_gives_ref_its_edges_holds_d_low_and_runs_past_the_last():
    import blocks  # noqa: PLC0415
    import numpy as np  # noqa: PLC0415

    lines = blocks.line_settle(1.8)
    ref = next(line for line in lines if line.startswith("alter @vrefsrc[pwl]"))
    pts = np.array([float(x) for x in ref.split("[")[2].split("]")[0].split()]).reshape(-1, 2)
    rises = pts[1:][(pts[1:, 1] > 0.9) & (np.roll(pts[:, 1], 1)[1:] < 0.9)]
    assert len(rises) == blocks.LINE_SETTLE_EDGES
    assert np.allclose(np.diff(rises[:, 0]), blocks.LINE_SETTLE_PERIOD)
    assert "alter @vdsrc[pwl] = [ 0 0 1 0 ]" in lines
    stop = float(lines[-1].split()[2])
    last = blocks.T_FIRST + (blocks.LINE_SETTLE_EDGES - 1) * blocks.LINE_SETTLE_PERIOD
    assert lines[-1].startswith("tran ") and stop == pytest.approx(last + blocks.LINE_FIRST_STOP)


LATCH = """* two cross-coupled inverters (level-1 devices), a current source that a settling run may pulse into Q
vdd vdd 0 1.8
.model nm nmos level=1 vto=0.5 kp=1e-4
.model pm pmos level=1 vto=-0.5 kp=4e-5
m1 q qb 0 0 nm w=1u l=1u
m2 q qb vdd vdd pm w=1u l=1u
m3 qb q 0 0 nm w=1u l=1u
m4 qb q vdd vdd pm w=1u l=1u
cq q 0 10f
cqb qb 0 10f
iset 0 q PWL(0 0 1 0)
.control
set num_threads=1
tran 10p 1n
write first.raw v(q) v(qb)
quit
.endc
.end
"""


def _nodesets(path):
    return {line.split("=")[0][len(".nodeset "):]: float(line.split("=")[1]) for line in path.read_text().splitlines()
            if line.startswith(".nodeset")}


@pytest.mark.parametrize("sign, q, qb", [(1, 1.8, 0.0), (-1, 0.0, 1.8)])
def test_run_block_deck_with_settling_keeps_the_latch_where_the_settling_run_left_it(tmp_path, monkeypatch, sign,
                                                                                      q, qb):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setattr(bench, "CPU", {})
    monkeypatch.setattr(bench, "GMIN_OPS", {})
    settle = [f"alter @iset[pwl] = [ 0 0 0.1n {sign * 1e-3:g} 0.3n {sign * 1e-3:g} 0.4n 0 ]", "tran 10p 2n"]
    with pytest.raises(MeasureError, match="rails"):
        bench.run_block_deck(tmp_path, "d", LATCH, settle=settle)
    _, inc = bench.run_block_deck(tmp_path, "d", LATCH, settle=settle, rails=(0.0, 1.8))
    assert inc == tmp_path / "d_nodeset.inc"
    # the operating point (the final nodeset) holds the state that the pulse set, at the rails
    got = _nodesets(inc)
    assert got["v(q)"] == pytest.approx(q, abs=1e-3) and got["v(qb)"] == pytest.approx(qb, abs=1e-3)
    assert '.include "d_settle.inc"' in (tmp_path / "d_nodeset.sp").read_text()
    assert set(bench.CPU) == {"d", "d_settle", "d_nodeset"}
    assert not (tmp_path / "d_settle.raw").exists()  # the settling run's vectors are not kept
    import rawfile  # noqa: PLC0415

    first = rawfile.read(tmp_path / "first.raw")  # and the deck's own run starts there
    assert first["v(q)"][0] == pytest.approx(q, abs=1e-3)


def test_settling_values_are_put_within_the_rails(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    settle = ["alter @iset[pwl] = [ 0 0 0.1n 1m 0.3n 1m 0.4n 0 ]", "tran 10p 2n"]
    bench.run_block_deck(tmp_path, "d", LATCH, settle=settle, rails=(0.0, 1.0))
    start = _nodesets(tmp_path / "d_settle.inc")
    assert start["v(q)"] == pytest.approx(1.0) and start["v(vdd)"] == pytest.approx(1.0)
    assert start["v(qb)"] == pytest.approx(0.0, abs=1e-3)
