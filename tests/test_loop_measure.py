"""Known-answer tests of the loop bench (benches/loop.py: measure, check_start, the deck's code drive and supplies)
and of its cost script (benches/cycle_cost.py).

The measurement is tested on a raw file from a real ngspice run of tests/cases/loop_measure.sp (the fixture
loop_case, tests/conftest.py), whose REF and FB edges and VDD current are known; and on synthetic waveforms.
"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cycle_cost  # noqa: E402
import edges  # noqa: E402
import loop  # noqa: E402
import rawfile  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from line_netlists import LINE_EXTRACTED, LINE_SCHEMATIC  # noqa: E402

T = 2.5e-9
VDD = 1.8
CASE_END = 120  # the case deck's hold window ends before its REF edge 120 (cycles 56 .. 119)
END = loop.RUN_CYCLES
N = END + loop.TAIL_CYCLES + 1
ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice",
       "SIGNOFF_CORNER": "tt"}
PORTS_OF_BLOCKS_MD = ("REF FB B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 K0 K1 K2 K3 K4 IP0 IP1 IP2 IP3 IP4 HOLD EN RST_B TREE BBQ "
                      "HARM LCLK VDD VSS")


def test_definitions():
    # docs/blocks.md: a 64-cycle hold window, a 32-cycle running mean, a start 150 ps or more from lock
    assert loop.HOLD_CYCLES == 64
    assert loop.MEAN_CYCLES == 32
    assert loop.START_PS == 150.0
    assert loop.RUN_CYCLES == loop.SETTLE_CYCLES + loop.HOLD_CYCLES
    assert " ".join(loop.CORE_PORTS) == PORTS_OF_BLOCKS_MD


# ---- measure, on the raw file of a real ngspice run ----

def case_raw(folder, fb):
    raw = rawfile.read(folder / "loop_measure.raw")
    return {"time": raw["time"], "v(ref)": raw["v(ref)"], "v(fb)": raw[fb], "i(vdd)": raw["i(vdd)"]}


@pytest.mark.parametrize("fb, init, hold, drift", [
    ("v(fba)", 200.0, 52.0, -32.0),   # one excursion at the window's start, late
    ("v(fbb)", -300.0, -50.0, 92.0),  # -50 at the start, +42 at the end: the larger magnitude, with its sign
    ("v(fbc)", 250.0, -50.0, -92.0),  # the other order: +42 at the start, -50 at the end
])
def test_measure_real_run_known(loop_case, fb, init, hold, drift):
    got = loop.measure(case_raw(loop_case, fb), T, CASE_END, VDD)
    assert got["init_err_ps"] == pytest.approx(init, abs=0.2)
    # A hold window of half the length reads 20, 42 or -50 with the wrong sign or none; a running mean of 16
    # reads 84 or -100, of 31 or 33 cycles a value 1 ps or more away.
    assert got["hold_err_ps"] == pytest.approx(hold, abs=0.2)
    assert got["hold_drift_ps"] == pytest.approx(drift, abs=0.2)
    # 1 mA over the hold window, 5 mA outside: a window one cycle off reads 1.9 mW
    assert got["power_mw"] == pytest.approx(1.8, rel=2e-3)


def test_measure_real_run_fails_on_a_small_start(loop_case):
    with pytest.raises(edges.MeasureError, match="starts only"):
        loop.measure(case_raw(loop_case, "v(fbs)"), T, CASE_END, VDD)


def test_measure_real_run_fails_on_a_missing_returned_edge(loop_case):
    # cycle 90 has no FB edge: the neighbours lie a period away and must not stand in for it
    with pytest.raises(edges.MeasureError, match="no returned edge"):
        loop.measure(case_raw(loop_case, "v(fbg)"), T, CASE_END, VDD)


def test_measure_real_run_fails_on_a_missing_vector(loop_case):
    raw = case_raw(loop_case, "v(fba)")
    del raw["i(vdd)"]
    with pytest.raises(edges.MeasureError, match="no vector"):
        loop.measure(raw, T, CASE_END, VDD)


def test_measure_real_run_fails_on_a_run_cut_short(loop_case):
    raw = case_raw(loop_case, "v(fba)")
    keep = raw["time"] < 2e-9 + 100 * T
    with pytest.raises(edges.MeasureError):
        loop.measure({name: values[keep] for name, values in raw.items()}, T, CASE_END, VDD)


def test_raw_of_the_real_run_cut_short_or_garbled(loop_case, tmp_path):
    data = (loop_case / "loop_measure.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(rawfile.RawError, match="cut short"):
        rawfile.read(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "garbled.raw")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "missing.raw")


# ---- measure, on synthetic waveforms ----

def pwl_wave(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def synthetic(offsets_ps, current):
    """REF from the bench's own PWL; FB = REF one period later plus offsets_ps[k] on cycle k."""
    points, t_first = loop.ref_pwl(T, 50e-12, N)
    t = np.arange(0, t_first + (N + 1) * T, 5e-12)
    ref = pwl_wave([(a, b * VDD) for a, b in points], t)
    fb_points = [(0.0, 0.0)]
    for k in range(1, N):
        edge = t_first + k * T + offsets_ps[k] * 1e-12
        fb_points += [(edge - 25e-12, 0.0), (edge + 25e-12, VDD), (edge + T / 2 - 25e-12, VDD),
                      (edge + T / 2 + 25e-12, 0.0)]
    fb = pwl_wave(fb_points, t)
    return {"time": t, "v(ref)": ref, "v(fb)": fb, "i(vdd)": current(t)}, t_first


def test_measure_sign_of_early_feedback():
    offsets = np.full(N, -35.0)
    offsets[:8] = -300.0
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -2e-3))
    got = loop.measure(raw, T, END, VDD)
    assert got["init_err_ps"] == pytest.approx(-300.0, abs=0.5)
    assert got["hold_err_ps"] == pytest.approx(-35.0, abs=0.5)
    assert got["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_measure_drift_of_a_ramp():
    # FB moving 0.2 ps later each cycle, 0 ps at cycle END: the running mean moves 0.2 ps a cycle, and the
    # window's first and last means are 63 cycles apart: +12.6 ps. The first mean (cycles END-95 .. END-64,
    # centred on END-79.5) is the largest magnitude: -15.9 ps.
    offsets = 0.2 * (np.arange(N) - END)
    offsets[:8] = 200.0
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -1e-3))
    got = loop.measure(raw, T, END, VDD)
    assert got["hold_drift_ps"] == pytest.approx(12.6, abs=0.3)
    assert got["hold_err_ps"] == pytest.approx(-15.9, abs=0.3)


def test_measure_fails_on_returned_edges_stuck_low():
    offsets = np.full(N, 20.0)
    offsets[:8] = 200.0
    raw, _ = synthetic(offsets, lambda t: np.full_like(t, -1e-3))
    t = raw["time"]
    t_mid = 2e-9 + (END - 10) * T
    raw["v(fb)"] = np.where((t > t_mid - T) & (t < t_mid + 3 * T), 0.0, raw["v(fb)"])
    with pytest.raises(edges.MeasureError):
        loop.measure(raw, T, END, VDD)


def test_ref_pwl_period_and_first_edge():
    points, t_first = loop.ref_pwl(T, 50e-12, 10)
    rises = [a for (a, va), (b, vb) in zip(points, points[1:]) if va == 0 and vb == 1]
    mids = np.array(rises) + 25e-12
    assert mids.size == 10
    assert np.allclose(np.diff(mids), T)
    assert mids[0] == pytest.approx(t_first)


def test_check_start_guard():
    loop.check_start(150.0)
    loop.check_start(-151.0)
    for bad in (149.0, -149.9, 0.0, float("nan")):
        with pytest.raises(edges.MeasureError):
            loop.check_start(bad)


# ---- the deck: the logic's codes, the supplies, ord_core's ports ----

def code_levels(frame):
    """{code net: 0 or 1} from the frame's text: each net's route to one of the two level buffers on VDDL, whose
    inputs are tied high (code_hi) and low (code_lo)."""
    drivers = {}
    for line in frame.splitlines():
        m = re.match(r"^x_code(hi|lo)\s+(\S+)\s+0\s+0\s+vddl\s+vddl\s+(\S+)\s+sky130_fd_sc_hd__buf_2\s*$", line)
        if m:
            assert m.group(3) == f"code_{m.group(1)}"
            drivers[m.group(3)] = {"vddl": 1, "0": 0}[m.group(2)]
    assert drivers == {"code_hi": 1, "code_lo": 0}
    levels = {}
    for line in frame.splitlines():
        m = re.match(r"^rw_(\S+)\s+(code_hi|code_lo)\s+(\S+)\s+(\S+)\s*$", line)
        if m:
            assert m.group(1) == m.group(3)
            assert m.group(3) not in levels, f"{m.group(3)} driven twice"
            assert float(m.group(4)) == loop.CODE_WIRE_OHM
            levels[m.group(3)] = drivers[m.group(2)]
    return levels


def preset(**codes):
    base = {"band": 0, "tap": 6, "k": 0, "ip": 0, "vc0": 0.8}
    return base | codes


@pytest.mark.parametrize("codes, high", [
    ({"band": 1, "tap": 7, "k": 1, "ip": 1}, {"b0", "sel1", "k0", "ip0"}),
    ({"band": 2, "tap": 10, "k": 16, "ip": 8}, {"b1", "sel4", "k4", "ip3"}),
    ({"band": 3, "tap": 8, "k": 6, "ip": 6}, {"b0", "b1", "sel2", "k1", "k2", "ip1", "ip2"}),
    ({"band": 0, "tap": 9, "k": 25, "ip": 13}, {"sel3", "k0", "k3", "k4", "ip0", "ip2", "ip3"}),
    ({"band": 1, "tap": 6, "k": 0, "ip": 20}, {"b0", "sel0", "ip2", "ip4"}),
])
def test_code_drive_known_bits(codes, high):
    frame, _ = loop.frame_text(ENV, preset(**codes), T, 4)
    levels = code_levels(frame)
    names = {"b0", "b1", "hold", "en"} | {f"sel{j}" for j in range(5)} | {f"k{j}" for j in range(5)} | \
        {f"ip{j}" for j in range(5)}
    assert set(levels) == names
    assert {name for name, level in levels.items() if level} == high | {"en"}  # HOLD low, EN high


@pytest.mark.parametrize("codes", [{"band": 4}, {"tap": 5}, {"tap": 11}, {"k": 32}, {"ip": 32}, {"ip": -1},
                                   {"k": 1.5}])
def test_code_drive_rejects_out_of_range(codes):
    with pytest.raises(ValueError):
        loop.frame_text(ENV, preset(**codes), T, 4)


def test_presets_are_in_range():
    for corner, codes in loop.PRESET.items():
        loop.code_bits(codes)
        assert 0.4 < codes["vc0"] < 1.4, corner


def table_codes(text):
    """{(band, tap): pump code} from the logic's table (cand_index and cand_ip of rtl/ord_ctrl_table.svh)."""
    index = {(int(b), int(t) + 6): int(i) for b, t, i in
             re.findall(r"\{2'd(\d), 3'd(\d)\}: cand_index = 5'd(\d+);", text)}
    code = {int(i): int(c) for i, c in re.findall(r"5'd(\d+): cand_ip = 5'd(\d+);", text)}
    assert len(index) == 20 and sorted(code) == list(range(20)), "the table is not 20 pairs"
    return {pair: code[i] for pair, i in index.items()}


def test_table_codes_known():
    text = "{2'd0, 3'd1}: cand_index = 5'd1;\n5'd1: cand_ip = 5'd10;\n"
    with pytest.raises(AssertionError):  # a table of one pair is not the logic's
        table_codes(text)


def test_presets_carry_the_logics_pump_codes():
    # each preset's pump code is the one the logic's table gives its (band, tap) pair
    codes = table_codes((loop.ROOT / "rtl" / "ord_ctrl_table.svh").read_text())
    for corner, preset_codes in loop.PRESET.items():
        assert preset_codes["ip"] == codes[(preset_codes["band"], preset_codes["tap"])], corner


def write_core(path, ports):
    path.write_text(f"* a stand-in\n.subckt ord_core {ports[0]}\n+ {' '.join(ports[1:])}\nr1 VDD VSS 1k\n.ends\n")


@pytest.fixture(autouse=True)
def kit_netlist(tmp_path, monkeypatch):
    """The deck reads the kit's clkbuf_16 and ord_line from $SIGNOFF_NETLIST: a stand-in netlist that defines
    them (ord_line's schematic)."""
    path = tmp_path / "cells.spice"
    path.write_text(KIT_CELL.replace("kitbuf", "sky130_fd_sc_hd__clkbuf_16") + LINE_SCHEMATIC)
    monkeypatch.setitem(ENV, "SIGNOFF_NETLIST", str(path))
    return path


@pytest.fixture
def core_file(tmp_path, monkeypatch):
    path = tmp_path / "ord_core.spice"
    write_core(path, list(reversed(loop.CORE_PORTS)))  # any order: the deck connects by name
    monkeypatch.setattr(loop, "CORE_SPICE", path)
    return path


def instances(deck):
    return [line.split() for line in deck.splitlines() if re.match(r"^x", line, re.I)]


def test_deck_connects_ord_core_by_name(core_file):
    deck, period, end_cycle, _ = loop.deck_text(ENV, loop.PRESET["tt"], 400e6)
    core = [words for words in instances(deck) if words[-1] == "ord_core"]
    assert len(core) == 1
    ports = list(reversed(loop.CORE_PORTS))
    assert core[0][1:-1] == ["0" if port == "VSS" else port.lower() for port in ports]
    assert end_cycle == loop.SETTLE_CYCLES + loop.HOLD_CYCLES
    assert period == pytest.approx(2.5e-9)


def test_deck_takes_the_line_from_the_netlist(core_file, kit_netlist):
    # ord_line is signoff's (the netlist's), never the hand-written file; the deck names the view it was handed
    deck, *_ = loop.deck_text(ENV, loop.PRESET["tt"], 400e6)
    includes = re.findall(r'(?m)^\.include "([^"]+)"', deck)
    assert includes == [ENV["SIGNOFF_HEADER"], str(kit_netlist), str(loop.CORE_SPICE)]
    assert "* ord_line: its schematic netlist, from $SIGNOFF_NETLIST" in deck
    kit_netlist.write_text(KIT_CELL.replace("kitbuf", "sky130_fd_sc_hd__clkbuf_16") + LINE_EXTRACTED)
    deck, *_ = loop.deck_text(ENV, loop.PRESET["tt"], 400e6)
    assert "* ord_line: its extracted netlist, from $SIGNOFF_NETLIST" in deck
    kit_netlist.write_text(KIT_CELL.replace("kitbuf", "sky130_fd_sc_hd__clkbuf_16"))  # ord_line not listed
    with pytest.raises(edges.MeasureError, match="ord_line"):
        loop.deck_text(ENV, loop.PRESET["tt"], 400e6)


def test_deck_feeds_only_the_ip_from_vdd(core_file):
    deck, *_ = loop.deck_text(ENV, loop.PRESET["tt"], 400e6)
    on_vdd = [words[0] for words in instances(deck) if "vdd" in words[1:-1]]
    assert on_vdd == ["xcore"]
    sources = [line.split() for line in deck.splitlines() if re.match(r"^v\S*\s+vdd\s", line, re.I)]
    assert [words[0] for words in sources] == ["vdd"]
    # the tree on VDDT, the stand-ins and loads on VDDL, REF's driver on VDRV
    supplies = {words[0]: set(words[1:-1]) & {"vddt", "vddl", "vdrv"} for words in instances(deck)}
    assert supplies["xtree"] == {"vddt"}
    assert supplies["xrefdrv"] == {"vdrv"}
    for name in ("x_codehi", "x_codelo", "x_rst", "xlbb", "xlha"):
        assert supplies[name] == {"vddl"}, name
    # the code nets' routes join only the two level buffers' outputs and the code nets
    wires = [line.split() for line in deck.splitlines() if re.match(r"^rw_", line)]
    assert len(wires) == 19  # B0 B1 HOLD EN, SEL0..4, K0..4, IP0..4
    assert {words[1] for words in wires} == {"code_hi", "code_lo"}


# ---- the merged kit cell of the replica tree ----

KIT_CELL = """* a stand-in for a kit cell
.subckt kitbuf A VGND VNB VPB VPWR X
X0 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u
+ l=150000u
X7 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=150000u
.ends kitbuf
"""


def merged_devices(text):
    return sorted((tuple(w[1:6]), " ".join(w[6:-1]), w[-1]) for w in (line.split() for line in text.splitlines())
                  if w and w[0].startswith("x"))


def test_merged_cell_known():
    text, before, after = loop.merged_cell(KIT_CELL, "kitbuf", "kitbuf_m")
    assert (before, after) == (8, 5)
    assert text.splitlines()[0] == ".subckt kitbuf_m A VGND VNB VPB VPWR X"
    assert text.splitlines()[-1] == ".ends kitbuf_m"
    # three output PMOS either way round (X0, X2, X4) and two NMOS (X1, X3) merge; the wider PMOS X7 does not;
    # X6's continuation line is read
    assert merged_devices(text) == sorted([
        (("VPWR", "n1", "X", "VPB", "sky130_fd_pr__pfet_01v8_hvt"), "w=1e+06u l=150000u", "m=3"),
        (("X", "n1", "VGND", "VNB", "sky130_fd_pr__nfet_01v8"), "w=420000u l=150000u", "m=2"),
        (("n1", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt"), "w=1e+06u l=150000u", "m=1"),
        (("n1", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8"), "w=420000u l=150000u", "m=1"),
        (("VPWR", "n1", "X", "VPB", "sky130_fd_pr__pfet_01v8_hvt"), "w=2e+06u l=150000u", "m=1"),
    ])


@pytest.mark.parametrize("text, match", [
    ("* nothing\n", "0 times"),
    (KIT_CELL + KIT_CELL, "2 times"),
    (KIT_CELL.replace("X5 n1 A", "R5 n1 A"), "not a kit MOSFET"),
    (KIT_CELL.replace("l=150000u\nX5", "l=150000u m=2\nX5"), "multiplier"),
    (KIT_CELL.replace(".ends kitbuf\n", ""), "no .ends"),
])
def test_merged_cell_fails(text, match):
    with pytest.raises(edges.MeasureError, match=match):
        loop.merged_cell(text, "kitbuf", "kitbuf_m")


def test_tree_on_the_merged_buffer(tmp_path):
    kit = KIT_CELL.replace("kitbuf", "sky130_fd_sc_hd__clkbuf_16")
    text = loop.tree_text(kit)
    fixture = loop.TREE_SPICE.read_text()
    uses = re.findall(r"^x\S*\s.*\s(\S+)\s*$", text, re.M | re.I)
    assert uses.count("bench_clkbuf_16_merged") == 6
    assert "sky130_fd_sc_hd__clkbuf_16" not in [u for u in uses]
    # nothing else of the fixture changes: its lines less the buffers' are all there
    kept = [line for line in fixture.splitlines() if "sky130_fd_sc_hd__clkbuf_16" not in line or line.startswith("*")]
    assert all(line in text.splitlines() for line in kept)
    with pytest.raises(edges.MeasureError):
        loop.tree_text(KIT_CELL)  # no clkbuf_16 in the netlist
    with pytest.raises(edges.MeasureError):
        loop.tree_text(kit, tmp_path / "none.spice")
    (tmp_path / "plain.spice").write_text(".subckt ord_tree IN OUT VDDT VSS\nr1 IN OUT 1\n.ends\n")
    with pytest.raises(edges.MeasureError, match="no sky130_fd_sc_hd__clkbuf_16"):
        loop.tree_text(kit, tmp_path / "plain.spice")


def test_run_ngspice_cpu_seconds(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 2p 2u\n.control\n"
                    "set num_threads=1\nrun\nquit\n.endc\n.end\n")
    code, cpu = loop.run_ngspice(deck, tmp_path / "rc.log")
    assert code == 0
    assert 0.05 < cpu < 120  # a million time points take a measurable part of a second, not nothing
    (tmp_path / "bad.sp").write_text("bad\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n")
    code, _ = loop.run_ngspice(tmp_path / "bad.sp", tmp_path / "bad.log")
    with pytest.raises(edges.MeasureError):
        loop.check_log((tmp_path / "bad.log").read_text(), code)


def test_deck_starts_both_filter_nodes_and_echoes_its_cycles(core_file):
    preset = dict(loop.PRESET["ss"], vc0=0.85)
    deck, *_ = loop.deck_text(ENV, preset, 400e6)
    assert re.search(r"^\.ic v\(xcore\.vcp\)=0\.85 v\(xcore\.vc\)=0\.85$", deck, re.M)
    n = 140 + loop.HOLD_CYCLES + loop.TAIL_CYCLES + 1  # ss settles for 140 cycles
    assert f'echo "{loop.CYCLES_LINE} {n}"' in deck
    assert re.search(r"^rusage", deck, re.M)


def test_deck_fails_on_ord_core_without_the_pump_code(tmp_path, monkeypatch):
    path = tmp_path / "ord_core.spice"
    write_core(path, [p for p in loop.CORE_PORTS if not p.startswith("IP")])
    monkeypatch.setattr(loop, "CORE_SPICE", path)
    with pytest.raises(edges.MeasureError, match="IP0"):
        loop.deck_text(ENV, loop.PRESET["tt"], 400e6)
    monkeypatch.setattr(loop, "CORE_SPICE", tmp_path / "none.spice")
    with pytest.raises(edges.MeasureError):
        loop.deck_text(ENV, loop.PRESET["tt"], 400e6)


def test_the_cell_file_has_the_bench_ports():
    # cells/ord_core.spice and the bench must agree on ord_core's ports (docs/blocks.md)
    assert sorted(loop.subckt_ports(loop.CORE_SPICE, "ord_core")) == sorted(loop.CORE_PORTS)


def test_check_log():
    loop.check_log("Total analysis time (seconds) = 3\n", 0)
    for text, code in (("", 1), ("Error: too few nodes\n", 0), ("doAnalyses: TRAN:  Timestep too small\n", 0),
                       ("Warning : IC on non-existent node - xcore.vcp, ignored\n", 0)):
        with pytest.raises(edges.MeasureError):
            loop.check_log(text, code)


# ---- benches/cycle_cost.py ----

def test_cycle_cost_known():
    text = "Total elapsed time (seconds) = 99.0\nTotal analysis time (seconds) = 1220.5\n" \
           "Transient analysis time = 1200.1\nloop bench: reference cycles = 122\n"
    cycles, seconds, each = cycle_cost.cycle_cost(text)
    assert (cycles, seconds) == (122, 1220.5)
    assert each == pytest.approx(10.004, abs=1e-3)


@pytest.mark.parametrize("text", [
    "loop bench: reference cycles = 122\n",                                    # no analysis time (run cut off)
    "Total analysis time (seconds) = 12.0\n",                                  # no cycle count
    "Total analysis time (seconds) = 12.0\nloop bench: reference cycles = 0\n",
    "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\nloop bench: reference cycles = 4\n",
])
def test_cycle_cost_garbled(text):
    with pytest.raises(cycle_cost.CostError):
        cycle_cost.cycle_cost(text)


def test_cycle_cost_of_a_real_log(loop_case, capsys):
    log = loop_case / "loop_measure.log"
    cycles, seconds, each = cycle_cost.cycle_cost(log.read_text())
    assert cycles == 122
    assert 0 < seconds < 600 and each == pytest.approx(seconds / 122)
    assert cycle_cost.main([str(log)]) == 0
    assert "cycles = 122" in capsys.readouterr().out
    assert cycle_cost.main([str(loop_case / "none.log")]) == 1


def test_cycle_cost_adds_the_printed_cpu_seconds(tmp_path, capsys):
    run = tmp_path / "tt_fref_mhz_400"
    run.mkdir()
    (run / "loop.log").write_text("Total analysis time (seconds) = 1220.5\nTransient analysis time = 1200.1\n"
                                  "loop bench: reference cycles = 122\n")
    (run / "command.log").write_text("hold_err_ps = 12.0\ncpu_s = 976.0\n")
    assert cycle_cost.main([str(run)]) == 0
    out = capsys.readouterr().out
    assert "cpu_s = 976.0, cpu_s_per_cycle = 8.00" in out
    (run / "command.log").write_text("hold_err_ps = 12.0\ncpu_s = 976.0\ncpu_s = 976.0\n")
    assert cycle_cost.main([str(run)]) == 1
    assert "printed 2 times" in capsys.readouterr().out


def test_settle_count_per_preset():
    # ss settles longer (its loop is the slowest); the others take SETTLE_CYCLES; a bad count is refused
    assert loop.settle_cycles(loop.PRESET["tt"]) == loop.SETTLE_CYCLES
    assert loop.settle_cycles(loop.PRESET["ss"]) == 140
    _, _, end_cycle, _ = loop.deck_text(ENV, loop.PRESET["ss"], 400e6)
    assert end_cycle == 140 + loop.HOLD_CYCLES
    for bad in (99, 120.0, "140", True):
        with pytest.raises(ValueError):
            loop.settle_cycles(dict(loop.PRESET["ss"], settle=bad))
