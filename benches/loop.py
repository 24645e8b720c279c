#!/usr/bin/env python3
"""Bench `loop`: the whole transistor IP (ord_core, every analog block) closing the loop at {fref_mhz}.

A signoff command bench. It writes one ngspice deck with the corner's header ($SIGNOFF_HEADER), the cells' netlists
($SIGNOFF_NETLIST: the leaves and ord_line, the drawn block, as signoff hands them), the hand-written level ord_core
and the replica tree fixture, runs it
for SETTLE_CYCLES (or the preset's own settle count) + HOLD_CYCLES reference cycles (and a tail), and prints, as
docs/blocks.md defines them:

  hold_err_ps    the largest |32-cycle running mean of FB - REF| over the 64-cycle hold window at the end of the run
  hold_drift_ps  that running mean at the hold window's end minus at its start (small once the loop has settled)
  power_mw       mean power from VDD over the same 64 cycles: VDD feeds ord_core alone
  init_err_ps    the phase error the run starts from (the mean of cycles 2..5); it must be 150 ps or more
  cpu_s          the CPU seconds of the run's ngspice process (its user and system times), the bench's cost

The response to a phase step is not this bench's: docs/blocks.md defines it on a step in the returned clock's
phase, for bench `agree`, which compares it with the model.

Supplies. VDD feeds ord_core, the IP, and nothing else, so that power_mw is the IP's. The bench's own parts have
supplies of their own: the replica tree VDDT, REF's clock buffer VDRV, and the logic's stand-ins VDDL (the kit
buffers that drive its codes and RST_B, and the kit flops that load BBQ, HARM and LCLK).

The logic is not in this deck: its outputs (band, tap select, fine code K, pump code IP, HOLD, EN, RST_B) are
driven by sky130_fd_sc_hd buffers (frame_text), as its registers would drive them: the static codes by one buffer
a level, RST_B low for the first 4 ns. The codes and the starting VC are preset for each corner in PRESET below; the
run starts with VCP and VC (ord_lpf's two nodes) at the preset VC. The error the run starts from is measured
(init_err_ps, cycles 2 to 5) and must be 150 ps or more, else the bench fails. It is not the error that the preset
VC gives on its own: in the first cycle the detector pumps before the first FB edge has come round, up or down as
the operating point left its flops, and moves VC by tens of mV (docs/failures.md).

Cost. Each MOSFET costs ngspice a model evaluation at every Newton iteration, about 4.6 iterations a time point and
about 166 time points a cycle here, so the bench's own parts are kept few: one code buffer a level, and the replica
tree's kit clkbuf_16 cells with their parallel fingers merged into devices with m (merged_cell: 240 devices as 24,
the same transistors on the same nodes). In 14-cycle private runs of this deck at tt (2026-12-19, schematic
netlists, both with HOLD held high for the first 1.5 periods, a start tried and dropped: docs/failures.md; from VC
0.66 V) the two together took FB - REF within 0.12 ps of the deck with one buffer a net and the fixture's own tree
on every cycle, in 14% less CPU time (142 against 165 s), with the same time points (2339) and iterations (10717).

ord_core is instantiated by port name: the bench reads the port list from the cell file and fails unless it is
CORE_PORTS, the list of docs/blocks.md.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE_SPICE = ROOT / "cells" / "ord_core.spice"
# ord_line, the drawn block, is a [[cell]] of signoff/ordith.toml: signoff puts its netlist in $SIGNOFF_NETLIST, the
# schematic (cells/ord_line.spice over the leaves' netlists, with its wire estimates) until the cell has its layout
# key, then the extraction (one flat subcircuit of the same name and ports). No bench includes cells/ord_line.spice.
LINE_CELL = "ord_line"
TREE_SPICE = ROOT / "benches" / "fixtures" / "tree.spice"

# ord_core's ports (docs/blocks.md); the deck connects each to the bench net of the same name in lower case
# (VSS to ground).
CORE_PORTS = ("REF FB B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 K0 K1 K2 K3 K4 IP0 IP1 IP2 IP3 IP4 HOLD EN RST_B TREE BBQ HARM "
              "LCLK VDD VSS").split()
# ord_core's filter nodes that start at the preset VC: the pump's node VCP (C1) and the converter's gate VC (C2).
IC_NETS = ("vcp", "vc")

# Preset codes a corner at PRESET_FREF_MHZ: band (B1 B0, 0..3), tap (6..10), fine code K (0..31), pump code IP
# (IP4..IP0, 0..31) and the starting VC (V). Plain data: change a corner's line to move its start.
# Band and tap: the pair on which the logic's coarse search ends at 400 MHz at that corner, worked on the model with
# bench model's block figures (tests/cases/params_{tt,ss,ff}.json, from bench model at tt, ss and ff, 400 MHz,
# schematic netlists, 2026-12-21, the tree mux of kit cells, ord_ibuf widened, ord_hcell's unstarved devices
# widened, by model/gen_table.py's search rule): tt band 0, tap 9 (model lock at VC 0.679 V); ss band 0, tap 6, the
# first pair's trial (VC 0.713 V); ff band 1, tap 8 (VC 0.708 V). On the figures before the mux of kit cells the
# pairs were band 0 tap 10, band 0 tap 7 and band 1 tap 8, with pump codes 7, 15 and 3.
# Pump code: the pump current is (1 + IP)/80 of four starving units' current (a stage's inverter has eight). Each
# preset carries the code of the logic's table (rtl/ord_ctrl_table.svh, generated from the same figures) for its
# pair; a test holds the two together: 7, 18 and 3 (the model's a at those locks 0.0484, 0.0371 and 0.0504).
# Starting VC: so that the error the run starts from (init_err_ps, the mean over cycles 2..5, by which the loop has
# already taken 15 to 40% off) is 150 ps or more. On earlier cells, runs of this bench gave init_err_ps of 0.65 to
# 2 times the model's start error (2026-12-19 and 2026-12-20). tt and ff start where the model's FB - REF at the
# preset pair is about +330 ps (gen_table's model, VC below the lock): 0.59 V and 0.645 V (+330 ps each on the figures
# above); ss from 0.61 V, +155 ps on the model, the start error that on earlier cells (from 0.67 V, +154 ps on the
# model then) read 311.8 ps on transistors, undershot to -17.8 ps by cycle 66 and came back with a time constant of
# about 25 cycles (the model's 1/a at ss is about 30), so ss settles for 140 cycles ("settle"), over four of the
# model's time constants; the other corners keep SETTLE_CYCLES (1/a of 18 to 23 cycles).
PRESET_FREF_MHZ = 400
PRESET = {
    "tt": {"band": 0, "tap": 9, "k": 16, "ip": 7, "vc0": 0.59},
    "ss": {"band": 0, "tap": 6, "k": 16, "ip": 18, "vc0": 0.61, "settle": 140},
    "ff": {"band": 1, "tap": 8, "k": 16, "ip": 3, "vc0": 0.645},
}

SETTLE_CYCLES = 100   # from the preset start to the hold window. The hold window's first 32-cycle mean (cycles
                      # SETTLE - 31 .. SETTLE) must not still hold the settling. In the private run named above (80
                      # settling cycles) the error at ff alternated by 2 to 5 ps from cycle to cycle up to cycle 102
                      # (the dither's two-cycle pattern at K = 16 as the loop came in) and sat within 0.3 ps of -0.6 ps
                      # after it: hold_drift_ps -4.37 from that change alone; at ss the start's overshoot to -170 ps
                      # (cycle 20) came back within 2 ps of its final value by cycle 80 (drift +4.30). 100 cycles put
                      # the hold window past both. With a = 0.035, the loop design's lowest aim, a 250 ps error
                      # would still leave 8 ps at cycle 70 (equations): the project's row hold_settled
                      # (hold_drift_ps within 5 ps) is what catches a start that has not settled.
HOLD_CYCLES = 64      # the hold window of hold_err_ps, hold_drift_ps and power_mw (docs/blocks.md)
MEAN_CYCLES = 32      # the running mean of hold_err_ps and hold_drift_ps (docs/blocks.md)
TAIL_CYCLES = 1       # reference cycles after the hold window, so that the window's last FB edge is in the run
RUN_CYCLES = SETTLE_CYCLES + HOLD_CYCLES  # a preset without its own settle count: the hold window is cycles
                                          # RUN_CYCLES - HOLD_CYCLES .. RUN_CYCLES - 1
INIT_CYCLES = (2, 6)  # init_err_ps is the mean over cycles 2..5
MAXSTEP_PER_CYCLE = 150  # the largest time step, T/150 (16.7 ps at 400 MHz). Runs of the first 16 cycles of this
                         # deck (ngspice's rusage, the cells of commit 855799b): at ff T/150 took 121 s of analysis
                         # against 190 s at T/50, with 70 rejected time points against 415, as the step no longer
                         # grows past an edge between two edges; at tt 87 s against 77 s. It also puts more points
                         # on each edge, where T/50 scattered the returned edge by several ps (docs/failures.md).
                         # 14-cycle runs of this deck at tt (the cells of a730df4, 2026-12-19) against one at T/300
                         # (11.8 s of analysis a cycle): T/150 6.2 s a cycle, FB - REF within 10 ps of T/300's on
                         # every cycle; T/75 3.5 s, off by up to 34 ps; T/50 with trtol=3 5.9 s, off by up to 26 ps;
                         # T/50 with trtol=1 10.0 s, within 5 ps; gear at T/150 8.1 s, off by up to 24 ps; device
                         # bypass (option bypass=1) 4.3 s, but the error wrong by up to 330 ps. abstol 1e-10 with
                         # vntol 1e-5 saved nothing. The step stays at T/150 with ngspice's default tolerances.
START_PS = 150.0      # the least phase error the run starts from
EDGE_PS = 50.0        # REF source edge (10-90%) before the bench's clock buffer
RESET_NS = 4.0        # RST_B held low this long, so the modulator and detectors start from a known state
CODE_WIRE_OHM = 20.0  # each static code net's route from its level's buffer: about 22 um of met1 at the minimum
                      # width (0.125 ohm/sq over 0.14 um, the technology LEF: 0.89 ohm/um). One buffer a level in
                      # place of one a net (19 static nets: 17 kit buffers and 102 transistors fewer, each evaluated
                      # at every iteration): the nets are static, so what the IP sees is a kit buffer's output
                      # impedance either way.
CYCLES_LINE = "loop bench: reference cycles ="  # the deck echoes its cycle count into the log (benches/cycle_cost.py)
# ngspice log lines that void a run: errors, a step failure, and an initial condition on a net the deck lacks.
LOG_FAILURES = r"^\s*(Error|ERROR)\b|Timestep too small|aborted|IC on non-existent node"


def fail(message):
    print(f"loop bench error: {message}", file=sys.stderr)
    print(f"Error: loop bench: {message}")
    sys.exit(1)


def ref_pwl(period, edge, n_cycles):
    """A 50% clock as PWL points: n_cycles rising edges, the first (at its 50% point) at t_first."""
    points = [(0.0, 0.0)]
    t_first = 2e-9
    for k in range(n_cycles):
        t = t_first + k * period
        for start, v0, v1 in ((t - edge / 2, 0, 1), (t + period / 2 - edge / 2, 1, 0)):
            points.append((start, v0))
            points.append((start + edge, v1))
    return points, t_first


def check_start(init_err_ps):
    """The run must start at least START_PS from lock (docs/blocks.md's loop bench: 150 ps of phase error)."""
    if not abs(init_err_ps) >= START_PS:
        raise edges.MeasureError(f"the run starts only {init_err_ps:.1f} ps from lock; "
                                 f"the bench needs {START_PS:g} ps or more")


def code_bits(preset):
    """The logic's static outputs for a preset, as {bench net: 0 or 1}: B1 B0 the band, SEL0..SEL4 one-hot for taps
    6..10, K4..K0 the fine code, IP4..IP0 the pump code; HOLD low, EN high."""
    band, tap, k, ip = preset["band"], preset["tap"], preset["k"], preset["ip"]
    for name, value, low, high in (("band", band, 0, 3), ("tap", tap, 6, 10), ("k", k, 0, 31), ("ip", ip, 0, 31)):
        if not (isinstance(value, int) and low <= value <= high):
            raise ValueError(f"preset {name} = {value!r} is not an integer in {low}..{high}")
    bits = {"b0": band & 1, "b1": band >> 1 & 1, "hold": 0, "en": 1}
    bits |= {f"sel{j}": int(tap - 6 == j) for j in range(5)}
    bits |= {f"k{j}": k >> j & 1 for j in range(5)}
    bits |= {f"ip{j}": ip >> j & 1 for j in range(5)}
    return bits


def frame_text(env, preset, period, n_cycles):
    """The bench's frame around the IP: supplies, REF's driver and the logic's static codes with RST_B.

    REF is n_cycles rising edges of a real-edge source through a kit clock buffer on VDRV. The static codes are the
    preset's (code_bits): one kit buffer on VDDL for each level (x_codehi, input high; x_codelo, input low) drives
    every code net of that level through the net's own wire (CODE_WIRE_OHM). RST_B is low for RESET_NS, through a
    kit buffer of its own. VDD is defined here and feeds the IP alone; VDDT is the tree's. Returns the SPICE lines and
    the first REF edge's time (its 50% point).
    """
    return frame_with_levels(float(env["SIGNOFF_VDD"]), code_bits(preset), period, n_cycles)


def frame_with_levels(vdd, levels, period, n_cycles, extra=""):
    """frame_text's frame with the static levels given ({bench net: 0 or 1}) and `extra` SPICE lines (sources of
    the logic's outputs that are not static, say) before RST_B's; bench search's deck takes it with its band
    sources. Returns the SPICE lines and the first REF edge's time (its 50% point)."""
    points, t_first = ref_pwl(period, EDGE_PS * 1e-12 / 0.8, n_cycles)
    pwl = " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)
    wires = "\n".join(f"rw_{name} {'code_hi' if value else 'code_lo'} {name} {CODE_WIRE_OHM:g}"
                       for name, value in levels.items())
    return f"""* Supplies: VDD feeds the IP alone; the tree (VDDT), REF's driver (VDRV) and the logic's stand-ins (VDDL)
* have their own.
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vdrv vdrv 0 {vdd}
vddl vddl 0 {vdd}
* REF: a real-edge source through a kit clock buffer, as the reference's own driver would be.
vrefsrc refs 0 PWL({pwl})
xrefdrv refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4
* The logic's static codes: a kit buffer on VDDL a level, its input tied high or low, a real source impedance (its
* output stage) as the logic's registers' would be; each code net hangs on its level's buffer through its own
* route, {CODE_WIRE_OHM:g} ohm.
x_codehi vddl 0 0 vddl vddl code_hi sky130_fd_sc_hd__buf_2
x_codelo 0 0 0 vddl vddl code_lo sky130_fd_sc_hd__buf_2
{wires}
{extra}vrst rsts 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {vdd})
x_rst rsts 0 0 vddl vddl rst_b sky130_fd_sc_hd__buf_2
""", t_first


def _joined_lines(path):
    """The lines of a SPICE file with continuation lines joined; fails (MeasureError) when it cannot be read."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise edges.MeasureError(f"cannot read {path}: {error}") from None
    return spice_lines(text)


def spice_lines(text):
    """SPICE lines with continuation lines (+) joined to the line before (benches/drawn.py uses it too)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    """The port list of subcircuit `name` in a SPICE file (continuation lines joined), in upper case. ngspice keeps
    a subcircuit's first definition and ignores the others, and signoff's $SIGNOFF_NETLIST may define a leaf twice
    (its own netlist, and again under ord_line's schematic), so the first definition is taken; fails when there is
    none, or when two definitions differ in their ports. model/blocks.py uses it too."""
    heads = [line.split() for line in _joined_lines(path)
             if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if not heads:
        raise edges.MeasureError(f"{path} does not define subckt {name}")
    ports = [[word.upper() for word in head[2:] if "=" not in word] for head in heads]
    if any(other != ports[0] for other in ports[1:]):
        raise edges.MeasureError(f"{path} defines subckt {name} {len(heads)} times with different ports")
    return ports[0]


FIRST_NETLIST = "cells_first.spice"  # the bench's copy of $SIGNOFF_NETLIST, each subcircuit defined once


def first_definitions(text):
    """The SPICE text with every repeated definition of a subcircuit taken out, the first of each kept: the circuit
    that ngspice builds from the text, since it keeps a subcircuit's first definition and ignores the later ones.
    Returns (text, the names whose repeats were taken out, in order). With ord_line listed, $SIGNOFF_NETLIST
    defines each of the line's leaves twice (under the line's schematic, and in its own netlist), and ngspice 45
    then fails on a subcircuit instance with a multiplier (bench model's pump deck: docs/failures.md). Fails
    (MeasureError) when a repeat has other ports than the first (ngspice would wire the first's), or on a .subckt
    with no .ends, or an .ends with no .subckt."""
    lines = text.split("\n")
    kept, dropped, ports, depth, skipping = [], [], {}, 0, False
    j = 0
    while j < len(lines):
        line = lines[j]
        head = line
        k = j + 1
        while k < len(lines) and lines[k].startswith("+"):
            head += " " + lines[k][1:]
            k += 1
        words = head.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if len(words) < 2:
                raise edges.MeasureError(f"a .subckt line with no name: {line!r}")
            if depth == 0:
                name = words[1].lower()
                these = [w.upper() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                if name in ports:
                    if these != ports[name]:
                        raise edges.MeasureError(f"the netlist defines subckt {words[1]} twice with different ports")
                    skipping = True
                    dropped.append(words[1])
                else:
                    ports[name] = these
            depth += 1
        elif first.startswith(".ends"):
            if depth == 0:
                raise edges.MeasureError(f"an .ends with no .subckt: {line!r}")
            depth -= 1
            if depth == 0 and skipping:
                skipping = False
                j = k
                continue
        if not skipping:
            kept.extend(lines[j:k])
        j = k
    if depth:
        raise edges.MeasureError("a .subckt with no .ends")
    return "\n".join(kept), dropped


INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)


def with_includes(path, depth=0):
    """The text of a SPICE file with its .include lines replaced by the files they name (a path relative to the
    including file's folder, else as it is), read in the same way. signoff includes a cell's netlist that the
    project gives (its netlist key) by such a line, and writes every other cell's text into the file. Fails
    (MeasureError) on a file that cannot be read, or includes nested more than eight deep."""
    path = Path(path)
    if depth > 8:
        raise edges.MeasureError(f"{path}: includes nested more than eight deep")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise edges.MeasureError(f"cannot read the cells' netlists: {error}") from None
    out = []
    for line in text.split("\n"):
        match = INCLUDE.match(line)
        if match:
            name = Path(match[1])
            other = name if name.is_absolute() or not (path.parent / name).exists() else path.parent / name
            out.append(f"* {line.strip()}, read in")
            out.append(with_includes(other, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def with_first_definitions(env):
    """A copy of the environment whose SIGNOFF_NETLIST is FIRST_NETLIST in $SIGNOFF_DIR: signoff's netlist with
    its includes read in (with_includes) as first_definitions leaves it, written there with a header that says so.
    Every deck of the bench includes that copy; it is signoff's netlist, less the definitions that ngspice would
    ignore."""
    source = Path(env["SIGNOFF_NETLIST"])
    body, dropped = first_definitions(with_includes(source))
    path = Path(env["SIGNOFF_DIR"]) / FIRST_NETLIST
    path.write_text(f"* {source} with each subcircuit's repeated definitions taken out, the first kept (as ngspice"
                    f"\n* keeps it): {len(dropped)} taken out, by benches/loop.py's first_definitions\n{body}\n")
    return dict(env) | {"SIGNOFF_NETLIST": str(path)}


def line_view(path, name=LINE_CELL):
    """Which netlist of the drawn block signoff handed the bench in the SPICE file `path` ($SIGNOFF_NETLIST):
    "extracted" when the first definition of subckt `name` (the one ngspice keeps) is flat, every instance in it a
    kit device (sky130_fd_pr__...), as signoff's extraction is (Magic's devices and wiring capacitors, flat, the
    schematic's ports); "schematic" when it instantiates other subcircuits (ord_line's leaves). Fails
    (MeasureError) when the file does not define it, when the definition has no .ends, or when it holds no device
    at all."""
    return line_view_text(_joined_lines(path), name, path)


def line_view_text(lines, name=LINE_CELL, where="the netlist"):
    """line_view on SPICE text (a string, or its lines with continuation lines joined)."""
    if isinstance(lines, str):
        lines = spice_lines(lines)
    path = where
    starts = [i for i, line in enumerate(lines) if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if not starts:
        raise edges.MeasureError(f"{path} does not define subckt {name}: list {name} in the bench's cells")
    models = []
    for line in lines[starts[0] + 1:]:
        words = re.split(r"\s+(?:params:|\S+\s*=)", line.strip())[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith(".ends"):
            break
        if words[0].lower().startswith(".subckt"):
            raise edges.MeasureError(f"{path}: subckt {name} has no .ends before the next .subckt")
        if words[0][0] in "xX" and len(words) > 1:
            models.append(words[-1])
    else:
        raise edges.MeasureError(f"{path}: subckt {name} has no .ends")
    if not models:
        raise edges.MeasureError(f"{path}: subckt {name} holds no device")
    return "extracted" if all(re.match(r"^sky130_fd_pr__", m, re.I) for m in models) else "schematic"


def core_instance(path=None):
    """ord_core's instance line, each port on the bench net of its name (VSS on ground); fails unless the cell's
    ports are CORE_PORTS."""
    ports = subckt_ports(path or CORE_SPICE, "ord_core")
    if sorted(ports) != sorted(CORE_PORTS) or len(set(ports)) != len(ports):
        missing = [p for p in CORE_PORTS if p not in ports]
        extra = [p for p in ports if p not in CORE_PORTS]
        raise edges.MeasureError(f"ord_core's ports are not the bench's: missing {missing}, unknown {extra}")
    nets = ["0" if port == "VSS" else port.lower() for port in ports]
    return "xcore " + " ".join(nets) + " ord_core"


def merged_cell(netlist_text, cell, name):
    """A kit cell's subcircuit with its parallel fingers merged: the devices of one model and size on the same gate,
    bulk and pair of channel nets (either way round) become one device with m = their count. The kit's cells draw
    a wide output stage as parallel fingers of one size (clkbuf_16: 40 devices, 4 distinct); the merged cell has
    the same devices between the same nodes, and each MOSFET costs ngspice a model evaluation at every iteration
    whatever its m. Returns (text, devices before, devices after); fails unless netlist_text defines the cell once,
    with devices only (X lines of sky130_fd_pr__ MOSFETs)."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [i for i, line in enumerate(lines) if re.match(rf"^\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise edges.MeasureError(f"the netlist defines subckt {cell} {len(starts)} times, once needed")
    ports = lines[starts[0]].split()[2:]
    groups = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if not re.match(r"^x", words[0], re.I) or len(words) < 6 or not re.match(r"^sky130_fd_pr__[np]fet_", words[5]):
            raise edges.MeasureError(f"subckt {cell} holds {words[0]}, not a kit MOSFET")
        if any(re.match(r"^(m|mult)=", word, re.I) for word in words[6:]):
            raise edges.MeasureError(f"subckt {cell}: {words[0]} has a multiplier already")
        d, g, s_, b, model = words[1:6]
        rest = tuple(words[6:])
        key = (d, g, s_, b, model, rest)
        if (s_, g, d, b, model, rest) in groups:
            key = (s_, g, d, b, model, rest)
        groups[key] = groups.get(key, 0) + 1
    else:
        raise edges.MeasureError(f"subckt {cell} has no .ends")
    body = [f"x{j} {' '.join(key[:5])} {' '.join(key[5])} m={count}" for j, (key, count) in enumerate(groups.items())]
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])
    return text, sum(groups.values()), len(groups)


TREE_KIT_CELL = "sky130_fd_sc_hd__clkbuf_16"  # every buffer of the replica tree (benches/fixtures/tree.spice)
TREE_MERGED_CELL = "bench_clkbuf_16_merged"  # tree_text's copy of it with its parallel fingers merged


def tree_text(netlist_text, tree_spice=None):
    """The replica tree fixture (TREE_SPICE) on a merged copy of the kit's clkbuf_16 (merged_cell): the same
    devices, 24 of them in place of 240. Returns the SPICE text: the merged cell, then the fixture."""
    kit, mine = TREE_KIT_CELL, TREE_MERGED_CELL
    cell, before, after = merged_cell(netlist_text, kit, mine)
    try:
        fixture = Path(tree_spice or TREE_SPICE).read_text()
    except OSError as error:
        raise edges.MeasureError(f"cannot read the tree fixture: {error}") from None
    instances = re.findall(rf"^x\S*\s.*\s{kit}\s*$", fixture, re.M | re.I)
    if not instances:
        raise edges.MeasureError(f"the tree fixture has no {kit}")
    body = re.sub(rf"(?im)^(x\S*\s.*\s){kit}(\s*)$", rf"\g<1>{mine}\g<2>", fixture)
    return (f"* The kit's {kit} with its parallel fingers merged ({before} devices as {after}, benches/loop.py's\n"
            f"* merged_cell), for the replica tree's {len(instances)} buffers.\n{cell}\n{body}")


def settle_cycles(preset):
    """The preset's settling count (its "settle" entry, a whole number of at least SETTLE_CYCLES), else
    SETTLE_CYCLES."""
    n = preset.get("settle", SETTLE_CYCLES)
    if not isinstance(n, int) or isinstance(n, bool) or n < SETTLE_CYCLES:
        raise ValueError(f"preset settle = {n!r} is not a whole number of at least {SETTLE_CYCLES} cycles")
    return n


def deck_text(env, preset, fref_hz):
    """The whole deck; returns it with the period, the hold window's end cycle and the first REF edge's time."""
    period = 1.0 / fref_hz
    end_cycle = settle_cycles(preset) + HOLD_CYCLES
    n_cycles = end_cycle + TAIL_CYCLES + 1
    frame, t_first = frame_text(env, preset, period, n_cycles)
    stop = t_first + (n_cycles - 1) * period + period / 2
    codes = ", ".join(f"{key} {preset[key]}" for key in ("band", "tap", "k", "ip"))
    ic = " ".join(f"v(xcore.{net})={preset['vc0']}" for net in IC_NETS)
    saved = "v(ref) v(fb) i(vdd) " + " ".join(f"v(xcore.{net})" for net in IC_NETS)
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    except OSError as error:
        raise edges.MeasureError(f"cannot read the leaf netlists: {error}") from None
    view = line_view(env["SIGNOFF_NETLIST"])
    return f"""* Ordith closed loop at {fref_hz / 1e6:g} MHz, corner {env.get('SIGNOFF_CORNER', '?')}: {codes}
* {LINE_CELL}: its {view} netlist, from $SIGNOFF_NETLIST
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
.include "{CORE_SPICE}"
{tree_text(netlist)}
{frame}{core_instance()}
xtree tree fb vddt 0 ord_tree
* The logic's inputs, as loads on VDDL: a flop's D for the bang-bang and harmonic flags, a clock pin for LCLK.
xlbb lclk bbq 0 0 vddl vddl qbb sky130_fd_sc_hd__dfxtp_1
xlha lclk harm 0 0 vddl vddl qha sky130_fd_sc_hd__dfxtp_1
.ic {ic}
* Only the vectors the bench reads are kept: ngspice otherwise stores every node of the IP at every time point.
.save {saved}
.option klu
.tran 2p {stop:.6e} 0 {period / MAXSTEP_PER_CYCLE:.4e}
.control
set num_threads=1
run
rusage all
echo "{CYCLES_LINE} {n_cycles}"
write loop.raw {saved}
quit
.endc
.end
""", period, end_cycle, t_first


def measure(raw, period, end_cycle, vdd):
    """The loop bench's figures from a run: the hold window is the HOLD_CYCLES cycles before index end_cycle.

    raw is {vector: array} with time, v(ref), v(fb) and i(vdd); REF's rising edge k is cycle k. Fails (MeasureError)
    on a missing vector, too few edges, a cycle of the start or of the hold window with no returned edge within
    half a period, or a start less than START_PS from lock.
    """
    for name in ("time", "v(ref)", "v(fb)", "i(vdd)"):
        if name not in raw:
            raise edges.MeasureError(f"the run has no vector {name}")
    t = raw["time"]
    half = vdd / 2
    ref_edges = edges.rising_crossings(t, raw["v(ref)"], half)
    fb_edges = edges.rising_crossings(t, raw["v(fb)"], half)
    if ref_edges.size < end_cycle + TAIL_CYCLES:
        raise edges.MeasureError(f"only {ref_edges.size} REF edges, {end_cycle + TAIL_CYCLES} needed")
    err = edges.phase_errors(ref_edges, fb_edges, period) * 1e12
    init = err[INIT_CYCLES[0]:INIT_CYCLES[1]]
    if not np.all(np.isfinite(init)):
        raise edges.MeasureError("no returned edges at the start of the run")
    init_err = float(np.mean(init))
    check_start(init_err)
    hold = edges.hold_error(err, end_cycle, HOLD_CYCLES, MEAN_CYCLES)
    drift = edges.hold_drift(err, end_cycle, HOLD_CYCLES, MEAN_CYCLES)
    t0, t1 = ref_edges[end_cycle - HOLD_CYCLES], ref_edges[end_cycle]
    power = edges.mean_power(t, raw["i(vdd)"], vdd, t0, t1)
    return {
        "init_err_ps": init_err,
        "hold_err_ps": hold,
        "hold_drift_ps": drift,
        "power_mw": power * 1e3,
        "errors": err,
    }


def check_log(log_text, returncode):
    """Fails (MeasureError) when ngspice exited non-zero or its log holds a line of LOG_FAILURES."""
    bad = [line for line in log_text.splitlines() if re.search(LOG_FAILURES, line)]
    if returncode != 0 or bad:
        raise edges.MeasureError(f"ngspice failed (exit {returncode}): {bad[:2]}")


def run_ngspice(deck, log):
    """Runs ngspice on the deck in its folder, its output into log; returns (exit code, CPU seconds). The CPU
    seconds are the process's own user and system times (the kernel's, from wait4): the whole run, the kit's model
    files' loading included. (ngspice's rusage lines time its analyses by the clock, not the CPU.)"""
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            fail(f"{key} is not set: run this as signoff's command bench")
    corner = env["SIGNOFF_CORNER"]
    if corner not in PRESET:
        fail(f"no preset codes for corner {corner}")
    fref_mhz = float(env.get("SIGNOFF_FREF_MHZ") or PRESET_FREF_MHZ)
    if fref_mhz != PRESET_FREF_MHZ:
        fail(f"the preset codes are for {PRESET_FREF_MHZ} MHz, not {fref_mhz:g} MHz")
    folder = Path(env["SIGNOFF_DIR"])
    try:
        env = with_first_definitions(env)
        text, period, end_cycle, _ = deck_text(env, PRESET[corner], fref_mhz * 1e6)
    except (edges.MeasureError, ValueError) as error:
        fail(str(error))
    deck = folder / "loop.sp"
    deck.write_text(text)
    log = folder / "loop.log"
    returncode, cpu_s = run_ngspice(deck, log)
    try:
        check_log(log.read_text(errors="replace"), returncode)
        raw = rawfile.read(folder / "loop.raw")
        got = measure(raw, period, end_cycle, float(env["SIGNOFF_VDD"]))
    except (rawfile.RawError, edges.MeasureError) as error:
        fail(f"{error}; see {log}")
    np.savetxt(folder / "errors_ps.txt", got["errors"], fmt="%.4f",
               header="FB - REF (ps) a reference cycle, wrapped to one period")
    print(f"init_err_ps = {got['init_err_ps']:.4f}")
    print(f"hold_err_ps = {got['hold_err_ps']:.4f}")
    print(f"hold_drift_ps = {got['hold_drift_ps']:.4f}")
    print(f"power_mw = {got['power_mw']:.5f}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
