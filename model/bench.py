#!/usr/bin/env python3
"""Benches `model` and `agree`: the z-domain model with this corner's block figures, and its check on transistors.

A signoff command bench, run as `python3 model/bench.py model` or `python3 model/bench.py agree`.

Both first measure the block figures that the model takes (model/blocks.py), at this corner and at
$SIGNOFF_FREF_MHZ, with short decks written and run in $SIGNOFF_DIR through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(nothing is shared between benches or cached): the line's td(band, VC) and t_fix, the converter's lags (VN and VP
behind VC, from an ac analysis in the line deck's process), the pump's unit currents against
VC with the PFD and its reset pulse, the filter's C1, R and C2, its hold level and standby leakage, and ord_bbpd's
offset. They write the Params set to params.json in $SIGNOFF_DIR and print the block figures. Each block deck
starts its operating points from a nodeset that a short run of its own circuit made in this run, at the deck's
first condition (run_block_deck; for the line, after a settling run of six REF edges that sets its latches).

`model` then runs the logic's RTL around the model (benches/logic/cosim.py, Icarus through cocotb) for the cold lock
and, at 200 MHz, relock after standby lengths from 1 us to 10 ms; at the lock point that the cold lock leaves
(band, tap, pump code, VC) it prints, as docs/blocks.md defines them:
  fref_over_bw   f_ref over the closed loop's -3 dB frequency (z-domain, from the model's gains at the lock point)
  pm_deg         the open loop's phase margin
  dj_pp_ps       (200 MHz) peak to peak of FB - REF in steady state from the dither, worst of the 32 fine codes
  cold_lock_us   (200 MHz) reset to LOCK
  relock_us      (200 MHz) standby exit to LOCK, worst over the standby lengths

`agree` (400 MHz) goes on to the corner's whole transistor deck (model/agree.py): a 100 ps step in the returned
clock's phase, transistors against the model; it prints step_err_pct, a_tr, a_model and the step's size.

Every figure is printed as `name = value`; the script exits non-zero when a simulation or a measurement fails.
After the block figures it prints cpu_DECK_s, the CPU seconds (user + system) of each block deck's ngspice process
(cpu_DECK_nodeset_s for its short run), gmin_ops_DECK, its operating points that fell back to gmin stepping, and
cpu_blocks_s, the sum of the CPU figures; `model` ends with cpu_s, the CPU seconds of every process it ran (the block decks and
the logic's Icarus runs), which a cost target reads (`agree` prints its own cpu_s). Any corner that the
configuration names runs: its supply, temperature and models come from $SIGNOFF_VDD, $SIGNOFF_TEMP and the header.
"""

from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import loop  # noqa: E402  (benches/loop.py: with_first_definitions)
import loop_model as lm  # noqa: E402
import rawfile  # noqa: E402
from edges import MeasureError  # noqa: E402

# ngspice log lines that void a run: errors (an operating point that no method solves prints one), a step failure,
# an abort, an initial condition on a net the deck lacks. A "singular matrix"
# warning alone does not: ngspice prints it at a Newton iteration where every device on a node is off (ord_tmux5's
# M and an ord_ibuf output at the first iterations from zero) and goes on to solve the point; the loop bench's
# list has never held it.
LOG_FAILURES = r"^\s*(Error|ERROR)\b|Timestep too small|aborted|IC on non-existent node"
STANDBY_SPAN_S = (1e-6, 10e-3)  # relock's standby lengths must reach from 1 us to 10 ms
STANDBY_LEAST = 3  # and be at least this many
DJ_SETTLE_CYCLES = 1200  # model cycles for each fine code to settle before dj_pp_ps is read
DJ_READ_CYCLES = 320  # ten periods of the longest modulator pattern (32 cycles)


def fail(message):
    print(f"model bench error: {message}", file=sys.stderr)
    print(f"Error: model bench: {message}")
    sys.exit(1)


CPU = {}  # deck name: CPU seconds (user + system) of its ngspice process, summed over the runs of that name
GMIN_OPS = {}  # deck name: its operating points that failed direct Newton and fell back to gmin stepping
GMIN_NOTE = "Starting dynamic gmin stepping"  # ngspice's note as an operating point leaves direct Newton


def children_cpu():
    """CPU seconds (user + system) of every child process this bench has run and waited for."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def run_ngspice(folder, name, text):
    """Writes NAME.sp in folder, runs it in batch, and returns its log text; fails on any ngspice error. The
    process's CPU seconds are added to CPU[name] (the children's rusage before and after: the bench runs one
    child at a time)."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = children_cpu()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    CPU[name] = CPU.get(name, 0.0) + children_cpu() - before
    log_text = log.read_text(errors="replace")
    GMIN_OPS[name] = GMIN_OPS.get(name, 0) + log_text.count(GMIN_NOTE)
    bad = [line for line in log_text.splitlines() if re.search(LOG_FAILURES, line, re.I)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return log_text


NODESET_SKIP = "m."  # node names of this prefix are device-internal (the BSIM4 instances' body nodes): left out
_ANALYSIS = re.compile(r"^\s*(tran|op|ac|dc|noise|run)\b", re.I)
_DOT_DROP = re.compile(r"^\s*\.(save|tran|op|ac|dc|noise|end)\b", re.I)
_IC = re.compile(r"\bv\(\s*([^)\s]+)\s*\)\s*=", re.I)


def nodeset_deck(text, raw, settle=None):
    """The deck that gives a block deck's circuit its start at its first condition: the netlist part of `text` (the
    lines before .control) without its .save and analysis lines, then a control block of the deck's own `set` and
    `alter` lines before its first analysis (the first run's condition), and `op` with an ASCII write of every
    vector to `raw`; or, with `settle` (control lines that end in a transient), those lines and a binary write of
    every vector. Fails on a deck with no control block or no analysis in it."""
    lines = text.splitlines()
    start = next((j for j, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if start is None:
        raise MeasureError("the deck has no .control block: no first condition to take its operating point at")
    first = None
    kept = []
    for line in lines[start + 1:]:
        if line.strip().lower() == ".endc":
            break
        if _ANALYSIS.match(line):
            first = line
            break
        word = line.split()[0].lower() if line.split() else ""
        if word == "alter" or (word == "set" and "filetype" not in line.lower()):
            kept.append(line)
    if first is None:
        raise MeasureError("the deck's control block runs no analysis: no first condition")
    netlist = [line for line in lines[:start] if not _DOT_DROP.match(line)]
    if settle:
        if not _ANALYSIS.match(settle[-1]):
            raise MeasureError(f"the settling lines end in {settle[-1]!r}, not an analysis")
        run = list(settle) + ["set filetype=binary", f"write {raw} all"]
    else:
        run = ["op", "set filetype=ascii", f"write {raw} all"]
    return "\n".join(netlist + [".control"] + kept + run + ["quit", ".endc", ".end", ""])


def nodeset_last(vectors, rails, skip=()):
    """`.nodeset v(NODE)=VALUE` for every node voltage of a transient ({name: array}, rawfile.read) at its last
    point, put within rails (low, high); nodes whose name starts with NODESET_SKIP and the nodes of `skip` are left
    out. A transient's end leaves the charge of switching on nodes that only leakage sets at DC (inner nodes of
    stacks, beyond the rails by up to 0.27 V in the line's settling run at ff): from those values direct Newton
    failed at ff, -40 C, on every operating point, and from the same values put on the rails it converged (47
    iterations: one operating point of the line at ff, a trial deck run outside the bench, 2026-12-20). Fails on
    no node voltage or a value that is not finite."""
    low, high = rails
    skip = {s.lower() for s in skip}
    out = []
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith(NODESET_SKIP) or node in skip:
            continue
        if len(values) == 0 or not math.isfinite(float(values[-1])):
            raise MeasureError(f"the settling run gives {name} no finite last value")
        out.append(f".nodeset v({node})={min(max(float(values[-1]), low), high):.10g}")
    if not out:
        raise MeasureError("the settling run's raw file holds no node voltage")
    return out


def ic_nodes(text):
    """The nodes that the deck's .ic lines set (lower case): a nodeset leaves them to the .ic."""
    out = set()
    for line in text.splitlines():
        if line.strip().lower().startswith(".ic"):
            out.update(n.lower() for n in _IC.findall(line))
    return out


def nodeset_lines(raw_text, skip=()):
    """`.nodeset v(NODE)=VALUE` for every node voltage of an ASCII raw file of one operating point (ngspice's
    `write`), in its order; currents, nodes whose name starts with NODESET_SKIP and the nodes of `skip` are left
    out. Fails on a raw without its Variables or Values section, a count that does not match, more than one point,
    a garbled line or a value that is not a finite number."""
    head, sep, body = raw_text.partition("\nValues:")
    if not sep:
        raise MeasureError("the operating point's raw file has no Values section")
    fields, names, in_vars = {}, [], False
    for line in head.splitlines():
        if in_vars:
            parts = line.split()
            if len(parts) != 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"the operating point's raw file has a garbled variable line: {line!r}")
            names.append((parts[1], parts[2].lower()))
            continue
        if line.startswith("Variables:"):
            in_vars = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        nvars, npoints = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError("the operating point's raw file gives no number of variables or points") from None
    if npoints != 1 or nvars < 1 or nvars != len(names):
        raise MeasureError(f"the operating point's raw file announces {nvars} variables and {npoints} points and "
                           f"lists {len(names)} variables: one point of every listed variable is needed")
    words = body.split()
    if len(words) != nvars + 1 or words[0] != "0":
        raise MeasureError(f"the operating point's raw file holds {len(words)} words of values, "
                           f"{nvars + 1} expected (the point's index, then one value a variable)")
    skip = {s.lower() for s in skip}
    out = []
    for (name, kind), word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"the operating point's raw file gives {name} the value {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"the operating point's raw file gives {name} the value {word!r}")
        if kind != "voltage":
            continue
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if node.lower().startswith(NODESET_SKIP) or node.lower() in skip:
            continue
        out.append(f".nodeset v({node})={value:.10g}")
    if not out:
        raise MeasureError("the operating point's raw file holds no node voltage")
    return out


def with_nodeset(text, inc_name):
    """The deck text with `.include "inc_name"` before its .control block."""
    lines = text.splitlines()
    at = next((j for j, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if at is None:
        raise MeasureError("the deck has no .control block to put its nodeset before")
    return "\n".join(lines[:at] + [f'.include "{inc_name}"'] + lines[at:]) + "\n"


def run_block_deck(folder, name, text, nodeset=None, settle=None, rails=None):
    """Runs a block deck from a nodeset of its own circuit's operating point, made in this run: NAME_nodeset.sp
    (nodeset_deck: the same circuit at the deck's first condition, `op` only) writes every node voltage, which
    becomes NAME_nodeset.inc in folder (nodeset_lines); then the deck runs with that file included (run_ngspice).
    From ngspice's default start direct Newton fails at -40 C on every operating point of the block decks at ff
    ("Design failures", its entry on the block decks' operating points); from a nodeset of the circuit's every
    node it converges in a few iterations at the deck's other conditions too, and the latches of ord_tmux5,
    ord_dmux2 and ord_pfd keep the state that the nodeset gives them.
    With `settle` (control lines ending in a transient), NAME_settle.sp first runs them at the first condition, and
    its node voltages at the transient's end, put within `rails`, become NAME_settle.inc, which the operating point
    starts from: the op keeps the latches in the state that the settling run left them in, and the deck still
    starts from a true operating point (the line deck started from a transient's end itself, whose stack nodes hold
    charge beyond the rails, fell back to gmin stepping on every operating point: at ff as it was, at tt within
    the rails; runs of 2026-12-20). The short runs' CPU seconds and gmin-stepped points are counted under
    NAME_settle and NAME_nodeset. With `nodeset` (the path of an .inc made earlier in this run from the same
    circuit at the same first condition) no short run is made. Returns (the deck's log text, the .inc's path)."""
    if nodeset is None:
        skip = ic_nodes(text)
        op_text = text
        if settle:
            if rails is None:
                raise MeasureError(f"{name}'s settling run needs the rails to put its node voltages within")
            raw = f"{name}_settle.raw"
            run_ngspice(folder, f"{name}_settle", nodeset_deck(text, raw, settle))
            lines = nodeset_last(rawfile.read(folder / raw), rails, skip)
            (folder / raw).unlink()  # every vector at every step (28 MB for the line): the .inc keeps what is used
            start = folder / f"{name}_settle.inc"
            start.write_text(f"* Node voltages of {name}'s circuit at its first condition at the end of this run's "
                             f"settling run ({name}_settle.sp), within the rails\n" + "\n".join(lines) + "\n")
            op_text = with_nodeset(text, start.name)
        raw = f"{name}_nodeset.raw"
        run_ngspice(folder, f"{name}_nodeset", nodeset_deck(op_text, raw))
        try:
            raw_text = (folder / raw).read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"the operating point of {name}'s circuit wrote no raw file: {error}") from None
        nodeset = folder / f"{name}_nodeset.inc"
        nodeset.write_text(
            f"* Node voltages of {name}'s circuit at its first condition: this run's own operating point "
            f"({name}_nodeset.sp{', from the settling run' if settle else ''}), the start of each of the deck's "
            "operating points\n" + "\n".join(nodeset_lines(raw_text, skip)) + "\n")
    return run_ngspice(folder, name, with_nodeset(text, Path(nodeset).name)), Path(nodeset)


def measure_blocks(env, folder, period):
    """Runs the four block decks one after another; returns the Params set and the extra figures."""
    vdd = float(env["SIGNOFF_VDD"])
    line = measure_line(env, folder, period)
    pump = measure_pump(env, folder, period)
    text, _ = blocks.filter_deck(env)
    filt = blocks.filter_figures(run_block_deck(folder, "filter", text)[0], vdd=vdd)
    bb = measure_bbpd(env, folder, period)
    corner = env["SIGNOFF_CORNER"]
    params = lm.Params(
        corner=corner, vdd=vdd, vc_grid=list(blocks.VC_GRID), td=line["td"], t_fix=line["t_fix"],
        t_tree=line["t_tree"], icp_unit_up=pump["icp_unit_up"], icp_unit_dn=pump["icp_unit_dn"],
        t_pfd_reset=pump["t_pfd_reset"], c1=filt["c1"], c2=filt["c2"], r=filt["r"], v_mid=filt["v_mid"],
        i_leak=filt["i_leak"], bb_offset=bb["bb_offset"], half_stage=line["half_stage"],
        dither_step=line["dither_step"],
        pump_codes=pump["pump_codes"], icp_up_codes=pump["up_codes"], icp_dn_codes=pump["dn_codes"],
        q0_codes=pump["q0_codes"], leak_vc=filt["leak_vc"], leak_i=filt["leak_i"], hold_t=filt["hold_t"],
        hold_vc_vss=filt["hold_vc_vss"], hold_vc_vdd=filt["hold_vc_vdd"],
        t_fix_band=list(line["t_fix_band"]) if line.get("t_fix_band") is not None else [],
        cv_vc=list(blocks.CV_VC), tau_cvn=list(line["tau_cvn"]), tau_cvp=list(line["tau_cvp"]),
        source=(f"generated by model/bench.py (bench model's block decks: line, pump, filter, bbpd in model/blocks.py) "
                f"at corner {corner}, {vdd:g} V, {env.get('SIGNOFF_TEMP', '?')} C, REF at {1e-6 / period:g} MHz, "
                f"line measured at VC {line['line_vc']} V (the converter's lags at {list(blocks.CV_VC)} V) and the "
                f"pump at {pump['pump_vc']} V (codes "
                f"{pump['pump_codes']}), put on vc_grid "
                f"(model/blocks.py, line_table and pump_table), schematic netlists of the tree at {tree_state()}"))
    extra = {"bands_lost": line["bands_lost"], "t0": line["t0"], "td_edge_diff": line.get("td_edge_diff"), "t_fix_spread": line["t_fix_spread"], "q0_mid": pump["q0_mid"], "r_spread": filt["r_spread"],
             "filter_freq": filt["filter_freq"], "hold_settle_vss": filt["hold_settle_vss"],
             "hold_settle_vdd": filt["hold_settle_vdd"]}
    return params, extra


def full_grid(env):
    """True when the line and pump decks are to measure at every point of the model's grid (the reference run)."""
    return env.get(blocks.FULL_GRID_ENV, "") == "1"


def measure_line(env, folder, period):
    """The stage-delay table (REF edges from rest, at the short set of VC, put on the model's grid), then the fixed
    delays at VC mid at the bench's frequency: both sets of runs in one ngspice process (blocks.line_deck)."""
    vdd = float(env["SIGNOFF_VDD"])
    full = full_grid(env)
    vcs = blocks.VC_GRID if full else blocks.LINE_VC
    n_edges = 2 if full else blocks.LINE_TD_EDGES
    run_block_deck(folder, "line", blocks.line_deck(env, vcs, n_edges, mid_period=period),
                   settle=blocks.line_settle(vdd), rails=(0.0, vdd))
    raws = {key: rawfile.read(folder / f"{name}.raw") for key, name in blocks.line_runs(vcs)}
    td_meas = blocks.line_td(raws, vdd, vcs, edge=0)
    out = {}
    if full:  # the second edge, 10 ns after the first: how far the first edge's reading is from a running line's
        td_second = blocks.line_td(raws, vdd, vcs, edge=1)
        out["td_edge_diff"] = float(np.max(np.abs(np.asarray(td_second) - np.asarray(td_meas))))
        td = td_second
        t0s = [blocks.fit_t0(vcs, row) for row in td]
    else:
        td, t0s = blocks.line_table(vcs, td_meas)
    raws = {band: rawfile.read(folder / f"{name}.raw") for band, name in blocks.line_mid_runs()}
    out.update(blocks.line_mid_figures(raws, vdd, period))
    out["td"] = td
    out["td_measured"] = td_meas
    out["line_vc"] = list(vcs)
    out["t0"] = t0s
    texts = {}
    for i, name in blocks.converter_runs():
        path = folder / name
        if path.exists():
            texts[i] = path.read_text(errors="replace")
    out["tau_cvn"], out["tau_cvp"] = blocks.converter_figures(texts)
    return out


def measure_pump(env, folder, period):
    """The pump's unit currents at the short set of VC (PUMP_VC), put on the model's grid; at REF PUMP_PERIOD."""
    vcs = blocks.VC_GRID if full_grid(env) else blocks.PUMP_VC
    text, _ = blocks.pump_deck(env, blocks.PUMP_PERIOD, vcs)
    run_block_deck(folder, "pump", text)
    raws = {key: rawfile.read(folder / f"{name}.raw") for key, name in blocks.pump_runs(vcs)}
    out = blocks.pump_figures(raws, float(env["SIGNOFF_VDD"]), blocks.PUMP_PERIOD, vcs)
    out["pump_vc"] = list(vcs)
    out["icp_unit_up"] = blocks.pump_table(vcs, out["icp_unit_up"])
    out["icp_unit_dn"] = blocks.pump_table(vcs, out["icp_unit_dn"])
    out["up_codes"] = [blocks.pump_table(vcs, row) for row in out["up_codes"]]
    out["dn_codes"] = [blocks.pump_table(vcs, row) for row in out["dn_codes"]]
    out["q0_codes"] = [blocks.pump_table(vcs, row, positive=False) for row in out["q0_codes"]]
    return out


def measure_bbpd(env, folder, period):
    """ord_bbpd's offset: one sweep in 1 ps steps within blocks.BBPD_WINDOW of zero and blocks.BBPD_OUTER steps
    outside it (blocks.bbpd_steps); a flip outside the 1 ps window is read again with 1 ps steps about it, in a
    second run."""
    vdd = float(env["SIGNOFF_VDD"])
    steps = blocks.bbpd_steps()
    text, _ = blocks.bbpd_deck(env, period, steps, raw="bbpd.raw")
    _, nodeset = run_block_deck(folder, "bbpd", text)
    raw = rawfile.read(folder / "bbpd.raw")
    coarse = blocks.bbpd_figures(raw, vdd, period, len(steps), max_mixed=25e-12)["bb_offset"]
    if blocks.bbpd_in_window(coarse):
        return blocks.bbpd_figures(raw, vdd, period, len(steps))
    centre = int(round(coarse * 1e12))
    steps = tuple(centre + s for s in blocks.BBPD_FINE)
    text, _ = blocks.bbpd_deck(env, period, steps, raw="bbpd_fine.raw")
    run_block_deck(folder, "bbpd_fine", text, nodeset=nodeset)  # the same circuit, and at t = 0 the same sources
    return blocks.bbpd_figures(rawfile.read(folder / "bbpd_fine.raw"), vdd, period, len(steps))


def print_cpu():
    """The block decks' CPU seconds: cpu_DECK_s for each deck, and their sum (bench model's whole cost, cpu_s,
    is printed at its end: every child process, its logic cosim's Icarus runs too; bench agree prints its own);
    and gmin_ops_DECK, how many of each deck's operating points fell back to gmin stepping (each costs thousands
    of iterations: at ff, -40 C, every one of the line's from ngspice's default start; DECK_settle and
    DECK_nodeset are a deck's short runs, run_block_deck)."""
    for name in sorted(CPU):
        print(f"cpu_{name}_s = {CPU[name]:.1f}")
    print(f"cpu_blocks_s = {sum(CPU.values()):.1f}")
    for name in sorted(GMIN_OPS):
        print(f"gmin_ops_{name} = {GMIN_OPS[name]}")


def tree_state():
    """The project's commit (with -dirty when files differ from it), for the Params set's source."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30)
    except (OSError, subprocess.SubprocessError):
        return "an unknown commit"
    return f"commit {done.stdout.strip()}" if done.returncode == 0 and done.stdout.strip() else "an unknown commit"


def print_blocks(params, extra):
    mid = int(np.argmin(np.abs(np.asarray(params.vc_grid) - blocks.VC_MID)))
    for b in range(4):
        print(f"td_b{b}_fast_ps = {params.td[b][-1] * 1e12:.2f}")
        print(f"td_b{b}_mid_ps = {params.td[b][mid] * 1e12:.2f}")
        print(f"td_b{b}_slow_ps = {params.td[b][0] * 1e12:.2f}")
    for b in range(4):
        print(f"t0_b{b}_ps = {extra['t0'][b] * 1e12:.2f}")
    if extra.get("td_edge_diff") is not None:
        print(f"td_edge_diff_ps = {extra['td_edge_diff'] * 1e12:.3f}")
    print(f"mid_bands_lost = {len(extra['bands_lost'])}")
    print(f"t_fix_ps = {params.t_fix * 1e12:.2f}")
    print(f"t_fix_spread_ps = {extra['t_fix_spread'] * 1e12:.2f}")
    print(f"t_tree_ps = {params.t_tree * 1e12:.2f}")
    print(f"half_stage = {params.half_stage:.4f}")
    print(f"dither_step = {params.dither_step:.4f}")
    print(f"icp_unit_up_mid_ua = {params.icp_unit_up[mid] * 1e6:.4f}")
    print(f"icp_unit_dn_mid_ua = {params.icp_unit_dn[mid] * 1e6:.4f}")
    print(f"t_pfd_reset_ps = {params.t_pfd_reset * 1e12:.2f}")
    print(f"pump_q0_mid_fc = {extra['q0_mid'] * 1e15:.4f}")
    for j, code in enumerate(params.pump_codes):
        print(f"icp_up_c{code}_mid_ua = {params.icp_up_codes[j][mid] * 1e6 * (lm.PUMP_FIXED + code):.4f}")
        print(f"icp_dn_c{code}_mid_ua = {params.icp_dn_codes[j][mid] * 1e6 * (lm.PUMP_FIXED + code):.4f}")
        print(f"pump_q0_c{code}_mid_fc = {params.q0_codes[j][mid] * 1e15:.4f}")
    for b, t in enumerate(params.t_fix_band):
        if t is not None:  # None: the band's line lost pulses at the bench's frequency
            print(f"t_fix_b{b}_ps = {t * 1e12:.2f}")
    print(f"c1_pf = {params.c1 * 1e12:.4f}")
    print(f"c2_pf = {params.c2 * 1e12:.4f}")
    print(f"r_kohm = {params.r / 1e3:.3f}")
    print(f"r_spread_pct = {extra['r_spread'] * 100:.2f}")
    print(f"filter_solved_at_mhz = {extra['filter_freq'] / 1e6:g}")
    print(f"ripple_pole_mhz = {1 / (2 * math.pi * params.r * params.c2) / 1e6:.3f}")
    print(f"v_mid_v = {params.v_mid:.4f}")
    print(f"i_leak_pa = {params.i_leak * 1e12:.3f}")
    for v, i in zip(params.leak_vc, params.leak_i):
        print(f"i_leak_{v * 1e3:.0f}mv_pa = {i * 1e12:.3f}")
    print(f"hold_settle_vss_ns = {extra['hold_settle_vss'] * 1e9:.2f}")
    print(f"hold_settle_vdd_ns = {extra['hold_settle_vdd'] * 1e9:.2f}")
    print(f"bb_offset_ps = {params.bb_offset * 1e12:.2f}")
    for v, tn, tp in zip(params.cv_vc, params.tau_cvn, params.tau_cvp):
        print(f"tau_cvn_{v * 1e3:.0f}mv_ns = {tn * 1e9:.3f}")
        print(f"tau_cvp_{v * 1e3:.0f}mv_ns = {tp * 1e9:.3f}")


# ---------------------------------------------------------------------------------------------------------------
# Loop figures
# ---------------------------------------------------------------------------------------------------------------

def dither_jitter(params, fref_hz, band, tap, ip, vc):
    """Peak to peak of FB - REF in steady state for each fine code from a locked start at vc; returns
    (worst over the codes, {code: pp})."""
    pp = {}
    for k in range(32):
        m = lm.LoopModel(params, fref_hz)
        m.start_locked(band, tap, vc)
        for _ in range(DJ_SETTLE_CYCLES):
            m.cycle(band, tap, k, 0, 1, ip)
        err = np.array([m.cycle(band, tap, k, 0, 1, ip)["err_s"] for _ in range(DJ_READ_CYCLES)])
        if not np.all(np.isfinite(err)):
            raise MeasureError(f"fine code {k}: the model's error is not finite")
        drift = abs(err[-32:].mean() - err[:32].mean())
        if drift > 0.1 * max(np.ptp(err), 1e-12):
            raise MeasureError(f"fine code {k}: not settled after {DJ_SETTLE_CYCLES} cycles (drift {drift * 1e12:.2f} ps)")
        pp[k] = float(np.ptp(err))
    return max(pp.values()), pp


def worst_code(pp):
    """The code with the largest peak to peak (the first of equals)."""
    return max(sorted(pp), key=lambda k: pp[k])


def check_relock(relock):
    """The relock times ({standby s: us}) must span STANDBY_SPAN_S with STANDBY_LEAST lengths, each finite."""
    if len(relock) < STANDBY_LEAST:
        raise MeasureError(f"relock ran {len(relock)} standby lengths, {STANDBY_LEAST} needed: {relock}")
    if min(relock) > STANDBY_SPAN_S[0] * 1.001 or max(relock) < STANDBY_SPAN_S[1] * 0.999:
        raise MeasureError(f"relock's standby lengths {sorted(relock)} do not span 1 us to 10 ms")
    bad = {s: v for s, v in relock.items() if v is None or not math.isfinite(v)}
    if bad:
        raise MeasureError(f"no relock after standby lengths {sorted(bad)}")


def load_cosim():
    sys.path.append(str(ROOT / "benches" / "logic"))
    try:
        import cosim  # noqa: PLC0415
    except ImportError as error:
        raise MeasureError(f"the logic's cosim bench (benches/logic/cosim.py) cannot be imported: {error}") from None
    return cosim


def lock_state(result):
    """The lock point from the cold-lock run: (band, tap index 0..4, k, ip, vc). Fails on a missing field."""
    try:
        s = result["lock_state"]
        band, tap, k, ip, vc = (s["band"], s["tap"], s["k"], s["ip"], float(s["vc"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the cold-lock run gives no lock state: {error}") from None
    if not (0 <= band <= 3 and 0 <= tap <= 4 and 0 <= k <= 31 and 0 <= ip <= 31 and math.isfinite(vc)):
        raise MeasureError(f"the cold-lock run's lock state is out of range: {s}")
    return int(band), int(tap), int(k), int(ip), vc


REACH_STEP_S = 10e-12  # the coarse-search rule's scan of the extra delay (model/gen_table.py's rule on the model)
REACH_RUNS = 6  # cosim runs a side at most (about 3.5 s of CPU each at 200 MHz)


def with_extra_delay(params, extra):
    """The set with the returned clock `extra` seconds later after the replica tree: t_fix and t_fix_band + extra."""
    data = {f: getattr(params, f) for f in params.__dataclass_fields__}
    data["t_fix"] = params.t_fix + extra
    data["t_fix_band"] = [None if t is None else t + extra for t in params.t_fix_band]
    data["source"] = f"{params.source}; the returned clock {extra * 1e12:+.1f} ps after the replica tree (reach)"
    return lm.Params(**data)


def rule_locks(params, fref_hz, table, extra):
    """The coarse-search rule (model/gen_table.py: search, lock_vc) on the model with FB `extra` later: True when
    it ends on a pair whose lock VC lies in the control range."""
    import gen_table  # noqa: PLC0415

    m = lm.LoopModel(params, fref_hz)
    m.set_fb_step(extra)
    pairs = [(0.0, b, t) for b, t, _ in table]
    found = gen_table.search(m, pairs)
    if found is None:
        return False
    _, band, tap = pairs[found[0]]
    return gen_table.lock_vc(m, band, tap) is not None


def reach_limit(params, fref_hz, sign):
    """The scan's end on a side: a period above (the same clock again), and below, the fixed path's vanishing: the
    shortest of t_fix and the bands' own t_fix_band, so that every band's shifted set stays a valid one."""
    fixed = [params.t_fix] + [t for t in params.t_fix_band if t is not None]
    return 1.0 / fref_hz - REACH_STEP_S if sign > 0 else -(min(fixed) - 2 * REACH_STEP_S)


def rule_transitions(params, fref_hz, table, sign):
    """The rule stepped by REACH_STEP_S from 0 toward sign up to reach_limit: ([(last extra delay that locks, first
    that does not)] at every change from lock to no lock, in order; the last x scanned, when the rule locks there,
    else None)."""
    limit = reach_limit(params, fref_hz, sign)
    out, prev_x, prev_ok = [], 0.0, True
    n = 1
    while True:
        x = sign * n * REACH_STEP_S
        if abs(x) > abs(limit):
            return out, (prev_x if prev_ok else None)
        ok = rule_locks(params, fref_hz, table, x)
        if prev_ok and not ok:
            out.append((prev_x, x))
        prev_x, prev_ok = x, ok
        n += 1


def reach_side(locks, transitions, last_ok, runs=REACH_RUNS):
    """The largest |x| on one side at which locks(x) is True (x = 0 locks: the bench's own cold lock), from at most
    `runs` calls of locks. The rule's changes from lock to no lock (transitions) are tried in order at their first
    failing x: the first that also fails in locks ends the search, which then tries the rule's last lock before it
    and bisects between the largest x that locked and the least that did not. When none fails, last_ok (the rule
    still locking at the scan's limit) is tried: locking there, the side is bounded by the limit. Returns (x,
    resolution s, bounded); fails when the runs end before a failing x or the limit is reached."""
    lo, hi, calls = 0.0, None, 0

    def test(x):
        nonlocal lo, hi, calls
        calls += 1
        if locks(x):
            if abs(x) > abs(lo):
                lo = x
            return True
        if hi is None or abs(x) < abs(hi):
            hi = x
        return False

    before = None
    for ok, bad in transitions:
        if calls >= runs:
            break
        if not test(bad):
            before = ok
            break
    if hi is None and calls < runs and last_ok is not None and abs(last_ok) > abs(lo):
        if test(last_ok):
            return lo, REACH_STEP_S, True
    if hi is None:
        raise MeasureError(f"the calibration still locks {lo * 1e12:+.0f} ps from the replica tree after {calls} "
                           "runs: no edge of its reach found")
    if before is not None and abs(before) > abs(lo) and calls < runs:
        test(before)
    while calls < runs and abs(hi - lo) > REACH_STEP_S * 1.01:
        test(round(0.5 * (lo + hi) / REACH_STEP_S) * REACH_STEP_S)
    return lo, abs(hi - lo), False


def reach(params, fref_mhz, folder, cosim):
    """reach_ps and reach_min_ps: the largest and least extra delay of the returned clock, after the replica tree,
    with which the logic's cold calibration (rtl/ord_ctrl.sv in Icarus around the model, case cold_lock) still
    reaches LOCK. Each side: the coarse-search rule on the model (rule_transitions, 10 ps steps) gives where it
    stops locking, and reach_side tests and refines those points with at most REACH_RUNS cosim runs of the set
    shifted by the extra delay. A side that still locks at its limit (a period above; below, the fixed path's
    vanishing) is bounded there. Returns {"reach": s, "reach_min": s, "reach_res":
    s (the coarser side's), "reach_runs": cosim runs, "reach_bounded": [side names bounded by their limit]}."""
    import gen_table  # noqa: PLC0415

    fref = fref_mhz * 1e6
    table = gen_table.read_svh()
    work = folder / "reach"
    work.mkdir(parents=True, exist_ok=True)
    runs = []

    def locks(x):
        path = work / f"params_{x * 1e12:+.1f}ps.json"
        with_extra_delay(params, x).to_json(path)
        try:
            out = cosim.run(str(path), fref_mhz, ["cold_lock"], str(work / f"cosim_{x * 1e12:+.1f}ps"))
        except (RuntimeError, ValueError) as error:
            raise MeasureError(f"the logic's cosim failed at {x * 1e12:+.0f} ps: {error}") from None
        runs.append(x)
        return out.get("cold_lock_us") is not None

    out = {"reach_bounded": []}
    res = []
    for key, sign in (("reach", 1.0), ("reach_min", -1.0)):
        transitions, last_ok = rule_transitions(params, fref, table, sign)
        x, r, bounded = reach_side(locks, transitions, last_ok)
        out[key] = x
        res.append(r)
        if bounded:
            out["reach_bounded"].append(key)
    out["reach_res"] = max(res)
    out["reach_runs"] = len(runs)
    return out


def model_figures(params, fref_mhz, folder):
    fref = fref_mhz * 1e6
    cosim = load_cosim()
    pfile = folder / "params.json"
    work = folder / "cosim"
    work.mkdir(exist_ok=True)
    cases = ["cold_lock"] + (["relock"] if fref_mhz == 200 else [])
    try:
        result = cosim.run(str(pfile), fref_mhz, cases, str(work))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the logic's cosim failed: {error}") from None
    if result.get("cold_lock_us") is None:
        raise MeasureError("the logic did not lock from reset around the model (cold_lock_us is None)")
    band, tap, k, ip, vc = lock_state(result)
    m = lm.LoopModel(params, fref)
    print(f"lock_band = {band}")
    print(f"lock_tap = {lm.TAPS[tap]}")
    print(f"lock_k = {k}")
    print(f"lock_ip = {ip}")
    print(f"lock_vc_v = {vc:.4f}")
    f = lm.loop_figures(m, band, tap, ip, vc, k=16)
    print(f"loop_gain_a = {f['a']:.5f}")
    print(f"loop_latency = {m.latency(band, tap, vc):.4f}")
    print(f"fref_over_bw = {f['fref_over_bw']:.3f}")
    print(f"pm_deg = {f['pm_deg']:.3f}")
    if fref_mhz == 200:
        dj, pp = dither_jitter(params, fref, band, tap, ip, vc)
        print(f"dj_worst_code = {worst_code(pp)}")
        print(f"dj_pp_ps = {dj * 1e12:.3f}")
        try:
            cold = float(result["cold_lock_us"])
            relock = {float(s): (None if v is None else float(v)) for s, v in result["relock_us"].items()}
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise MeasureError(f"the logic's cosim gave no cold-lock or relock times: {error}") from None
        check_relock(relock)
        print(f"cold_lock_us = {cold:.4f}")
        for s in sorted(relock):
            print(f"relock_{s * 1e6:g}us_us = {relock[s]:.4f}")
        print(f"relock_us = {max(relock.values()):.4f}")
    r = reach(params, fref_mhz, folder, cosim)
    print(f"reach_ps = {r['reach'] * 1e12:.1f}")
    print(f"reach_min_ps = {r['reach_min'] * 1e12:.1f}")
    print(f"reach_res_ps = {r['reach_res'] * 1e12:.1f}")
    print(f"reach_cosim_runs = {r['reach_runs']}")
    print(f"reach_bounded = {len(r['reach_bounded'])}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "agree"):
        fail("usage: bench.py model|agree")
    mode = argv[0]
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                "SIGNOFF_FREF_MHZ"):
        if not env.get(key):
            fail(f"{key} is not set: run this as signoff's command bench")
    try:
        fref_mhz = float(env["SIGNOFF_FREF_MHZ"])
    except ValueError:
        fail(f"SIGNOFF_FREF_MHZ is not a number: {env['SIGNOFF_FREF_MHZ']!r}")
    # Any corner the configuration names: its figures come from $SIGNOFF_VDD, $SIGNOFF_TEMP and the header
    folder = Path(env["SIGNOFF_DIR"])
    period = 1e-6 / fref_mhz
    try:
        env = loop.with_first_definitions(env)
        params, extra = measure_blocks(env, folder, period)
        params.to_json(folder / "params.json")
        print_blocks(params, extra)
        print_cpu()
        if mode == "model":
            model_figures(params, fref_mhz, folder)
        else:
            import agree  # noqa: PLC0415
            agree.run(env, folder, params, fref_mhz)
    except (MeasureError, rawfile.RawError, ValueError) as error:
        # What a failed run cost is counted too, once: bench agree prints its own cpu_s after its transistor run,
        # so a failure after that run has printed it already.
        agree_module = sys.modules.get("agree")
        if mode == "model" or not getattr(agree_module, "cpu_printed", False):
            print(f"cpu_s = {children_cpu():.1f}")
        fail(str(error))
    if mode == "model":
        print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    main()
