#!/usr/bin/env python3
"""Bench `loop`: the whole transistor IP (ord_core, every analog block) closing the loop at {fref_mhz}.

A signoff command bench. It writes one ngspice deck with the corner's header ($SIGNOFF_HEADER) and the leaf
netlists ($SIGNOFF_NETLIST), the hand-written levels (ord_line, ord_core) and the replica tree fixture, runs it
by cycle count, and prints, as docs/blocks.md defines them:

  hold_err_ps    the largest |32-cycle running mean of FB - REF| over the 64-cycle hold window at the end of the run
  hold_drift_ps  that running mean at the hold window's end minus at its start (small once the loop has settled)
  power_mw       mean power from VDD over the same 64 cycles (the tree's VDDT and the bench's drivers excluded)
  init_err_ps    the phase error the run starts from (the mean of cycles 2..5); it must be 150 ps or more

The response to a phase step is not this bench's: docs/blocks.md defines it on a step in the returned clock's
phase, for bench `agree`, which compares it with the model (not built yet; signoff/pending).

The logic is not in this deck: its outputs (band, tap select, fine code, HOLD, EN, RST_B) are static codes driven
through sky130_fd_sc_hd buffers on VDD, as its registers would. The codes and the starting VC are preset for each
corner in PRESET below. The error the run starts from is measured (init_err_ps, cycles 2 to 5) and must be 150 ps
or more, else the bench fails. It is not the error that the preset VC gives on its own: the swap study
(docs/loop-design.md, section 10) found that at tt VC = 0.80 V held steady puts FB 23 ps early; the run's first
cycles, while ord_bias starts up and the detector pumps before the first FB edge has come round, move VC and give
the starting error (docs/failures.md).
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

# Preset codes a corner: band (B1 B0), tap (6..10), fine code K, starting VC (V). The band and tap are those at
# which the line bench puts the stage delay that a 400 MHz lock needs inside the band's control range (line bench,
# schematic, clean-clone run of 2026-12-19: band 0 spans 127-313 ps a stage at tt, 167-458 at ss, 97-209 at ff;
# band 1 137-331 at ff), with the
# fixed path (input buffer, tree mux, output buffer, tree) taken from the block decks. The starting VC was chosen
# from runs of this bench so that the error it starts from (the first cycles included, see above) is 150 ps or
# more. At ss the lock needs tap 6 near the band's fast end, where the line's delay gain is small, so the loop
# there is slow.
PRESET = {
    "tt": {"band": 0, "tap": 7, "k": 16, "vc0": 0.78},
    "ss": {"band": 0, "tap": 6, "k": 16, "vc0": 0.85},
    "ff": {"band": 1, "tap": 8, "k": 16, "vc0": 0.75},
}

SETTLE_CYCLES = 56    # from the preset start to the hold window: the 8-cycle mean of the error comes within 10 ps
                      # of its final value by cycle 42 at tt and 28 at ff, and only by cycle 90 at ss (clean-clone
                      # run at e637a23), so the hold window's first running means still see the settling's tail
HOLD_CYCLES = 64      # the hold window of hold_err_ps, hold_drift_ps and power_mw
TAIL_CYCLES = 1       # reference cycles after the hold window, so that the window's last FB edge is in the run
MAXSTEP_PER_CYCLE = 150  # the largest time step, T/150 (16.7 ps at 400 MHz). Runs of the first 16 cycles of this
                         # deck (ngspice's rusage, the cells of commit 855799b): at ff T/150 took 121 s of analysis
                         # against 190 s at T/50, with 70 rejected time points against 415, as the step no longer
                         # grows past an edge between two edges; at tt 87 s against 77 s. It also puts more points
                         # on each edge, where T/50 scattered the returned edge by several ps (docs/failures.md).
START_PS = 150.0      # the least phase error the run starts from
EDGE_PS = 50.0        # REF source edge (10-90%) before the bench's clock buffer
RESET_NS = 4.0        # RST_B held low this long, so the modulator and detectors start from a known state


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
        raise edges.MeasureError(f"the run starts only {init_err_ps:.1f} ps from lock; the bench needs {START_PS:g} ps or more")


def frame_text(env, preset, period, n_cycles):
    """The bench's frame around the IP: supplies, REF's driver and the logic's static codes with RST_B.

    REF is n_cycles rising edges of a real-edge source through a kit clock buffer; the codes are the preset's
    (band, tap, fine code K; HOLD low, EN high), each through a kit buffer as the logic's registers would drive it.
    Returns the SPICE lines and the first REF edge's time (its 50% point).
    """
    vdd = float(env["SIGNOFF_VDD"])
    points, t_first = ref_pwl(period, EDGE_PS * 1e-12 / 0.8, n_cycles)
    pwl = " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)
    band, tap, k = preset["band"], preset["tap"], preset["k"]
    bits = {"b0": band & 1, "b1": band >> 1 & 1, "hold": 0, "en": 1}
    bits |= {f"sel{j}": int(tap - 6 == j) for j in range(5)}
    bits |= {f"k{j}": k >> j & 1 for j in range(5)}
    drivers = "\n".join(
        f"x_{name} {'hi' if value else '0'} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name, value in bits.items())
    return f"""* Supplies: VDD feeds the IP alone; the tree (VDDT) and the bench's REF driver (VDRV) have their own.
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vdrv vdrv 0 {vdd}
vhi hi 0 {vdd}
* REF: a real-edge source through a kit clock buffer, as the reference's own driver would be.
vrefsrc refs 0 PWL({pwl})
xrefdrv refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4
* The logic's outputs, static here, through kit buffers on VDD as its registers would drive them.
{drivers}
vrst rsts 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {vdd})
x_rst rsts 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
""", t_first


def deck_text(env, preset, fref_hz):
    period = 1.0 / fref_hz
    end_cycle = SETTLE_CYCLES + HOLD_CYCLES  # the hold window is cycles end_cycle - HOLD_CYCLES .. end_cycle - 1
    n_cycles = end_cycle + TAIL_CYCLES + 1
    frame, t_first = frame_text(env, preset, period, n_cycles)
    stop = t_first + (n_cycles - 1) * period + period / 2
    band, tap, k = preset["band"], preset["tap"], preset["k"]
    ports = "ref fb b0 b1 sel0 sel1 sel2 sel3 sel4 k0 k1 k2 k3 k4 hold en rst_b tree bbq harm lclk vdd 0"
    return f"""* Ordith closed loop at {fref_hz / 1e6:g} MHz, corner {env.get('SIGNOFF_CORNER', '?')}: band {band}, tap {tap}, K {k}
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
.include "{ROOT}/cells/ord_line.spice"
.include "{ROOT}/cells/ord_core.spice"
.include "{ROOT}/benches/fixtures/tree.spice"
{frame}xcore {ports} ord_core
xtree tree fb vddt 0 ord_tree
* The logic's inputs, as loads: a flop's D for the bang-bang and harmonic flags, a clock pin for LCLK.
xlbb lclk bbq 0 0 vdd vdd qbb sky130_fd_sc_hd__dfxtp_1
xlha lclk harm 0 0 vdd vdd qha sky130_fd_sc_hd__dfxtp_1
.ic v(xcore.vc)={preset['vc0']}
.option klu
.tran 2p {stop:.6e} 0 {period / MAXSTEP_PER_CYCLE:.4e}
.control
set num_threads=1
run
write loop.raw v(ref) v(fb) i(vdd) v(xcore.vc)
quit
.endc
.end
""", period, end_cycle, t_first


def measure(raw, period, end_cycle, vdd):
    """The loop bench's figures from a run: the hold window is the HOLD_CYCLES cycles before index end_cycle."""
    t = raw["time"]
    half = vdd / 2
    ref_edges = edges.rising_crossings(t, raw["v(ref)"], half)
    fb_edges = edges.rising_crossings(t, raw["v(fb)"], half)
    if ref_edges.size < end_cycle + TAIL_CYCLES:
        raise edges.MeasureError(f"only {ref_edges.size} REF edges, {end_cycle + TAIL_CYCLES} needed")
    err = edges.phase_errors(ref_edges, fb_edges, period) * 1e12
    init = err[2:6]
    if not np.all(np.isfinite(init)):
        raise edges.MeasureError("no returned edges at the start of the run")
    hold = edges.hold_error(err, end_cycle, HOLD_CYCLES, 32)
    drift = edges.hold_drift(err, end_cycle, HOLD_CYCLES, 32)
    t0, t1 = ref_edges[end_cycle - HOLD_CYCLES], ref_edges[end_cycle]
    power = edges.mean_power(t, raw["i(vdd)"], vdd, t0, t1)
    return {
        "init_err_ps": float(np.mean(init)),
        "hold_err_ps": hold,
        "hold_drift_ps": drift,
        "power_mw": power * 1e3,
        "errors": err,
        "vc": raw["v(xcore.vc)"],
    }


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            fail(f"{key} is not set: run this as signoff's command bench")
    corner = env["SIGNOFF_CORNER"]
    if corner not in PRESET:
        fail(f"no preset codes for corner {corner}")
    fref_hz = float(env.get("SIGNOFF_FREF_MHZ") or 400) * 1e6
    folder = Path(env["SIGNOFF_DIR"])
    text, period, end_cycle, _ = deck_text(env, PRESET[corner], fref_hz)
    deck = folder / "loop.sp"
    deck.write_text(text)
    log = folder / "loop.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    bad = [line for line in log_text.splitlines() if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed (exit {done.returncode}): {bad[:2]}; see {log}")
    try:
        raw = rawfile.read(folder / "loop.raw")
        got = measure(raw, period, end_cycle, float(env["SIGNOFF_VDD"]))
    except (rawfile.RawError, edges.MeasureError) as error:
        fail(str(error))
    try:
        check_start(got["init_err_ps"])
    except edges.MeasureError as error:
        fail(str(error))
    np.savetxt(folder / "errors_ps.txt", got["errors"], fmt="%.4f",
               header="FB - REF (ps) a reference cycle, wrapped to one period")
    print(f"init_err_ps = {got['init_err_ps']:.4f}")
    print(f"hold_err_ps = {got['hold_err_ps']:.4f}")
    print(f"hold_drift_ps = {got['hold_drift_ps']:.4f}")
    print(f"power_mw = {got['power_mw']:.5f}")


if __name__ == "__main__":
    main()
