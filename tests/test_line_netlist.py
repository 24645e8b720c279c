"""The benches take ord_line from signoff alone (benches/loop.py: line_view, subckt_ports; model/blocks.py's line
deck; bench loop's and bench agree's decks): known answers on stand-in netlists of both views, both orders of a
netlist that defines a subcircuit twice, and garbled netlists that must fail."""

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import edges  # noqa: E402
import loop  # noqa: E402
from line_netlists import LINE_EXTRACTED, LINE_PORTS, LINE_SCHEMATIC  # noqa: E402

LEAF = ".subckt ord_dcell IN OUT VN VP B0 B1 EN ENB VDD VSS\nX0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_line_view_known(tmp_path):
    assert loop.line_view(write(tmp_path, LEAF + LINE_SCHEMATIC)) == "schematic"
    assert loop.line_view(write(tmp_path, LINE_EXTRACTED + LEAF)) == "extracted"
    # ngspice keeps the first definition: the view is the first one's, in either order
    assert loop.line_view(write(tmp_path, LINE_EXTRACTED + LINE_SCHEMATIC)) == "extracted"
    assert loop.line_view(write(tmp_path, LINE_SCHEMATIC + LINE_EXTRACTED)) == "schematic"


@pytest.mark.parametrize("text", [
    LEAF,                                                              # no ord_line: not in the bench's cells
    LINE_SCHEMATIC.replace(".ends ord_line\n", ""),                    # no .ends
    LINE_SCHEMATIC.replace(".ends ord_line\n", "") + LEAF,             # runs into the next subckt
    f".subckt ord_line {LINE_PORTS}\nCw0 T0 VSS 1f\n.ends\n",          # no device at all
    "",
])
def test_line_view_garbled(tmp_path, text):
    with pytest.raises(edges.MeasureError):
        loop.line_view(write(tmp_path, text))


def test_line_view_unreadable(tmp_path):
    with pytest.raises(edges.MeasureError):
        loop.line_view(tmp_path / "none.spice")


def test_subckt_ports_first_definition(tmp_path):
    ports = LINE_PORTS.split()
    for text in (LINE_SCHEMATIC + LINE_EXTRACTED, LINE_EXTRACTED + LINE_SCHEMATIC, LINE_EXTRACTED):
        assert loop.subckt_ports(write(tmp_path, text), "ord_line") == ports
    # two definitions with other ports: which one ngspice keeps would decide the wiring, so the read fails
    other = LINE_EXTRACTED.replace("REF FB VC", "FB REF VC", 1)
    for text in (LINE_SCHEMATIC + other, other + LINE_SCHEMATIC):
        with pytest.raises(edges.MeasureError, match="different ports"):
            loop.subckt_ports(write(tmp_path, text), "ord_line")
    with pytest.raises(edges.MeasureError):
        loop.subckt_ports(write(tmp_path, LEAF), "ord_line")


def test_no_bench_includes_the_line_file():
    # every bench takes ord_line from signoff: none includes the hand-written file itself
    for path in [*ROOT.glob("benches/**/*.sp"), *ROOT.glob("benches/*.py"), *ROOT.glob("model/*.py")]:
        text = path.read_text()
        assert not re.search(r"(?im)^\s*\.include\s+\S*ord_line\.spice", text), path
        assert not re.search(r"\.include \"\{[^}]*LINE_SPICE\}\"", text), path


def test_configuration_gives_the_line_from_signoff():
    # ord_line is a cell of its own with the hand-written level as its schematic, no layout key yet, and every
    # command bench that holds the line lists it (the deck benches find it by its instance)
    config = tomllib.loads((ROOT / "signoff" / "ordith.toml").read_text())
    line = [cell for cell in config["cell"] if cell["name"] == "ord_line"]
    assert len(line) == 1 and line[0]["schematic"] == "cells/ord_line.spice"
    assert "layout" not in line[0] and "netlist" not in line[0]
    assert "ord_line" not in config["library"]["cells"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name in ("loop", "model", "agree"):
        # last, so that the first definition of every leaf in $SIGNOFF_NETLIST is its own netlist's
        assert benches[name]["cell"][-1] == "ord_line" and benches[name]["cell"].count("ord_line") == 1, name
    for name in ("line", "blk_ord_ahd"):
        deck = (ROOT / benches[name]["deck"]).read_text()
        assert re.search(r"(?im)^x\S*\s.*\sord_line\s*$", deck), name


KIT_A = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"


def test_first_definitions_known():
    # the line's schematic repeats a leaf and a kit cell that come again in their own netlists: the repeats go,
    # every line outside them stays, and the first definition is kept whole (continuation lines included)
    text = "* head\n" + LINE_SCHEMATIC + LEAF + KIT_A + "* between\n" + LEAF + KIT_A + LINE_EXTRACTED + "* tail"
    body, dropped = loop.first_definitions(text)
    assert dropped == ["ord_dcell", "sky130_fd_sc_hd__inv_1", "ord_line"]
    assert body == "* head\n" + LINE_SCHEMATIC + LEAF + KIT_A + "* between\n" + "* ord_line, extracted by Magic\n* tail"
    # either order: the first is kept, as ngspice keeps it
    body, dropped = loop.first_definitions(LINE_EXTRACTED + LINE_SCHEMATIC)
    assert body == LINE_EXTRACTED + "* ord_line\n" and dropped == ["ord_line"]  # the comment before it stays
    assert "+ l=0.15" in body and loop.line_view_text(body) == "extracted"
    body, _ = loop.first_definitions(LINE_SCHEMATIC + LINE_EXTRACTED)
    assert loop.line_view_text(body) == "schematic" and "Cw0" not in body
    # nothing repeated: the text as it is
    assert loop.first_definitions(LEAF + KIT_A) == (LEAF + KIT_A, [])
    # a name's case does not make it another subcircuit (ngspice folds case)
    assert loop.first_definitions(LEAF + LEAF.replace("ord_dcell", "ORD_DCELL"))[1] == ["ORD_DCELL"]


@pytest.mark.parametrize("text", [
    LINE_SCHEMATIC + LINE_EXTRACTED.replace("REF FB VC", "FB REF VC", 1),   # a repeat with other ports
    LINE_EXTRACTED.replace("REF FB VC", "FB REF VC", 1) + LINE_SCHEMATIC,   # the same, the other order
    LEAF.replace(".ends\n", ""),                                             # no .ends
    ".ends\n" + LEAF,                                                        # an .ends with no .subckt
    ".subckt\n.ends\n",                                                      # no name
])
def test_first_definitions_garbled(text):
    with pytest.raises(edges.MeasureError):
        loop.first_definitions(text)


def test_with_first_definitions_writes_the_copy(tmp_path):
    source = write(tmp_path, LINE_SCHEMATIC + LEAF + LEAF)
    run = tmp_path / "run"
    run.mkdir()
    env = {"SIGNOFF_NETLIST": str(source), "SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "1.8"}
    got = loop.with_first_definitions(env)
    assert got["SIGNOFF_NETLIST"] == str(run / loop.FIRST_NETLIST) and got["SIGNOFF_VDD"] == "1.8"
    assert env["SIGNOFF_NETLIST"] == str(source)  # the caller's mapping is left as it was
    text = (run / loop.FIRST_NETLIST).read_text()
    assert text.startswith(f"* {source} with each subcircuit's repeated definitions taken out")
    assert text.count(".subckt ord_dcell") == 1 and "1 taken out" in text
    assert loop.line_view(run / loop.FIRST_NETLIST) == "schematic"
    with pytest.raises(edges.MeasureError):
        loop.with_first_definitions(dict(env, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


def test_with_first_definitions_reads_includes_in(tmp_path):
    # a cell given by its netlist key comes as an .include line: its text is read in, then the repeats go
    given = write(tmp_path, LINE_EXTRACTED + KIT_A, "given.spice")
    source = write(tmp_path, f'* The cells of bench x\n.include "{given}"\n' + KIT_A + LEAF)
    run = tmp_path / "run"
    run.mkdir()
    got = loop.with_first_definitions({"SIGNOFF_NETLIST": str(source), "SIGNOFF_DIR": str(run)})
    text = Path(got["SIGNOFF_NETLIST"]).read_text()
    assert ".include" not in text.replace(f'* .include "{given}", read in', "")
    assert text.count(".subckt sky130_fd_sc_hd__inv_1") == 1 and text.count(".subckt ord_dcell") == 1
    assert loop.line_view(got["SIGNOFF_NETLIST"]) == "extracted"
    # a relative include is read from the including file's folder
    write(tmp_path, f".include given.spice\n{LEAF}", "relative.spice")
    assert ".subckt ord_line" in loop.with_includes(tmp_path / "relative.spice")
    with pytest.raises(edges.MeasureError):  # an include that is not there
        loop.with_includes(write(tmp_path, ".include missing.spice\n", "broken.spice"))
    with pytest.raises(edges.MeasureError):  # a file that includes itself
        loop.with_includes(write(tmp_path, ".include self.spice\n", "self.spice"))
