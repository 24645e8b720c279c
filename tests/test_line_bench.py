"""Tests of bench line's command (benches/line.py) and of what keeps its deck short (benches/line.sp)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import line  # noqa: E402
from bench import nodeset_deck, with_nodeset  # noqa: E402
from edges import MeasureError  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def test_deck_text_known(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text('my bench\n.include cells/a.spice\n.include "/abs/b.spice"\nv1 a 0 {vdd}\n.control\nop\n.endc\n.end\n')
    text = line.deck_text(ENV, deck, root="/proj")
    lines = text.splitlines()
    assert lines[:3] == ["my bench", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert lines[3] == '.include "/proj/cells/a.spice"'
    assert lines[4] == '.include "/abs/b.spice"'  # an absolute path is kept
    assert "v1 a 0 {vdd}" in lines and text.endswith(".end\n")


@pytest.mark.parametrize("content", ["", ".include x.spice\nv1 a 0 1\n", "\nv1 a 0 1\n"])
def test_deck_text_needs_a_title(tmp_path, content):
    deck = tmp_path / "d.sp"
    deck.write_text(content)
    with pytest.raises(MeasureError):
        line.deck_text(ENV, deck)
    with pytest.raises(MeasureError):
        line.deck_text(ENV, tmp_path / "none.sp")


def test_the_line_deck_itself():
    """The project's line deck: its includes resolve from the root, and its nodeset deck is the first condition's
    operating point alone (no breakpoint, no transient), which the deck then includes before its control block."""
    text = line.deck_text(ENV)
    assert f'.include "{ROOT / "cells" / "ord_line.spice"}"' in text
    assert f'.include "{ROOT / "benches" / "fixtures" / "tree.spice"}"' in text
    ns = nodeset_deck(text, "line_nodeset.raw")
    control = ns.split(".control\n", 1)[1].splitlines()
    assert control[:2] == ["set num_threads=1", "op"] and "write line_nodeset.raw all" in control
    assert not any(c.startswith(("tran", "stop", "alter")) for c in control)
    main = with_nodeset(text, "line_nodeset.inc")
    assert main.index('.include "line_nodeset.inc"') < main.index(".control")


@pytest.mark.parametrize("temp, want", [(-40, True), ("-40", True), (-0.5, True), (0, False), (27, False),
                                        ("125", False)])
def test_wants_nodeset_both_sides(temp, want):
    assert line.wants_nodeset(temp) is want


@pytest.mark.parametrize("temp", ["cold", None, "nan", "inf"])
def test_wants_nodeset_garbled(temp):
    with pytest.raises(MeasureError):
        line.wants_nodeset(temp)


def test_gmin_ops_counts_each_point_once():
    log = "\n".join(["Note: Starting dynamic gmin stepping", "Trying gmin =   1.0E-03 Note: One successful gmin step",
                     "Note: Dynamic gmin stepping completed", "Initial Transient Solution",
                     "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"])
    assert line.gmin_ops(log) == 2
    assert line.gmin_ops("Initial Transient Solution\n") == 0


def test_run_ngspice_fails_on_an_error_not_on_a_measure(tmp_path):
    bad = "rc\nv1 a 0 1\nx1 a 0 nosuch\n.control\nset num_threads=1\nop\nquit\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        line.run_ngspice(tmp_path, "bad", bad)
    # a measure that finds no crossing prints an Error line of its own: left to line_post's missing figure
    good = ("rc\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\nset num_threads=1\ntran 1n 20n\n"
            "meas tran y when v(a)=0.5 rise=5\nprint v(a)[0]\nquit\n.endc\n.end\n")
    log, cpu = line.run_ngspice(tmp_path, "good", good)
    assert "Error: measure" in log and cpu >= 0


def test_line_deck_stops_at_its_last_measure():
    """benches/line.sp: the eight runs' breakpoint (after the fourth REF edge, R and F high, T10 low) is set after the
    first operating point and before the first run, and deleted before the standby runs, which run to 40 ns."""
    lines = (ROOT / "benches" / "line.sp").read_text().splitlines()
    control = lines[lines.index(".control") + 1:]
    stops = [k for k, c in enumerate(control) if c.startswith("stop ")]
    assert len(stops) == 1
    assert control[stops[0]] == ("stop when time > 16n when v(r) > $halfv when v(f) > $halfv "
                                 "when v(t10) < $halfv")
    runs = [k for k, c in enumerate(control) if c == "tran 20p 32n"]
    standby = [k for k, c in enumerate(control) if c == "tran 100p 40n"]
    deletes = [k for k, c in enumerate(control) if c == "delete all"]
    assert len(runs) == 8 and len(standby) == 5 and len(deletes) == 1
    assert control.index("op") < stops[0] < runs[0] and runs[-1] < deletes[0] < standby[0]
    # the fourth REF edge is at 16 ns: REF's pulse starts at 1 ns with a 5 ns period
    assert "vref refs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)" in lines
