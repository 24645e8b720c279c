"""Bench `agree`'s second part: a step in the returned clock's phase on the whole transistor loop, against the model.

Called by model/bench.py (as `agree`) once this corner's block figures are measured. It builds the corner's whole
transistor deck on bench `loop`'s frame (benches/loop.py: frame_text, core_instance, tree_text; REF's driver, the
logic's static codes through kit buffers, ord_core and the replica tree with its kit buffers' fingers merged) and
compares the loop's response to a step in FB's phase with the model's, as docs/blocks.md defines step_err_pct.
The merge leaves the figures as they were: 24-cycle copies of the tt run's deck with the merged and with the kit's
own clkbuf_16 (deck_text's merged; ngspice outside signoff on that run's files, 2026-12-20) gave FB - REF within
0.05 ps on every cycle and the step 138.841 against 138.839 ps, in 224.4 against 255.2 CPU-s (docs/model.md).

The fixture, a bench part that stands for the tree's delay changing (not a circuit of the IP). The tree's output
FBT drives a chain of STEP_CHAIN[corner] kit sky130_fd_sc_hd__clkbuf_16 cells (its end FBD: the tree's own leaf
cell, so that the FB pin's edge is the same from the chain as from the tree) and, through an ideal
switch SA (ngspice's S element, SWITCH_RON on, SWITCH_ROFF off), the FB pin; a second switch SB joins FBD to the
FB pin. Each switch has a control source of its own. SA starts on and SB off; in the step's cycle, while FBT and
FBD are both high, SB turns on and SA off SWITCH_GAP later, so that FB moves later by the chain's delay without a
glitch. The chain's input hangs on FBT all through, so it loads the tree alike before and after the step, and the
switches (SWITCH_RON into the FB pin's few fF) add no delay: before the step FB is the tree's output, and nothing
but the step enters the loop. REF reaches the IP's pin from its driver directly (bench loop's frame): a copy of a
fixture in front of REF would not take a fixture's delay out of the loop, which locks on its own delay from the REF
pin to the FB pin (docs/failures.md).

The codes. The pair and pump code are those on which the logic's coarse search ends for this deck's returned clock
before the step, the tree alone (model/gen_table.py's rule on the model), and the fine code K is the one that the
logic's SAR leaves there (logic_fine_code: rtl/ord_ctrl.sv's fine search, its counts read from the RTL, worked on
the model), rounded to a multiple of K_STEP so that the modulator's pattern stays short. The run starts with VCP and
VC at the VC where the model, with these codes, locks; the model's locks from there to the chain's delay
(CHAIN_GUESS) must lie inside the measured control range.

The measurement. FB - REF at the IP's pins, a reference cycle. The step's size and the base (the model's extra FB
delay before the step) are measured in the same run (measure_step) from the IP's TREE pin to the FB pin: the step
is the change of t(FB) - t(TREE) across the switching, the chain and any change of the tree's own delay as the FB
pin's load moves from FBT to FBD; the base is t(FB) - t(TREE) before it less the model's tree delay t_tree (bench
model's line deck, the tree driving the FB pin alone), about zero. The model starts from the transistors' own
state at cycle MODEL_START (VCP and VC read at REF's edge there, the converter's state as the transistors' VC from
the run's start through the model's two converter lags, the detector's pairing of a running loop, the modulator
where its reset left it), so the start's kick is the same in both, and neither carries one of its own from there.
Each response, from MODEL_START, is fitted with one gain (fit_response: e = B + A*(1 - a)^n + C*(1 - a)^(n - n1)
after the step at n1, least squares), and its pre-step decay A*(1 - a)^n and level B are taken off. The rest is
averaged over each period of the modulator's pattern (a running mean of 32/gcd(K, 32) cycles), and step_err_pct is
the largest difference between transistors and model over the comparison window, as % of the step's size. The
window covers TIME_CONSTANTS time constants at the smaller of the two fitted gains (1/a cycles each); a run too
short for it fails.

The run is sized from the least of the model's gains at its locks from the tree alone to the tree and the chain,
and is at most MAX_CYCLES reference cycles; the bench prints cpu_s, the CPU seconds of every process it ran (the
block decks' and this deck's ngspice), read from the operating system at the end.
"""

from __future__ import annotations

import math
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
import edges  # noqa: E402
import gen_table  # noqa: E402
import loop  # noqa: E402
import loop_model as lm  # noqa: E402
import rawfile  # noqa: E402
from edges import MeasureError  # noqa: E402

RTL = ROOT / "rtl" / "ord_ctrl.sv"
MAX_CYCLES = 260  # the deck's largest length (reference cycles): the transistor run is this bench's cost. At ss the
                  # model's least gain over the fixture's locks is 0.013 to 0.019 (tests/cases/params_ss.json: band
                  # 0, tap 6, pump code 19, K = 16; 0.030 at the tree alone, 0.018 at 40 to 50 ps more, 0.013 at
                  # 110 ps), which asks for more than three time constants can cost, so ss runs MAX_CYCLES; its run
                  # of commit 59d91ca (246 cycles, the chain then guessed at 71 ps) fitted a = 0.031 to 0.035, a
                  # window of 98 cycles after the step at cycle 34. At tt and ff the gains (0.038 to 0.050) size the
                  # run at 125 to 140 cycles
MODEL_START = 12  # the cycle from which the model runs on the transistors' state, once the start's pulses are over:
                  # in a run of this deck started with VCP = VC at the model's lock (tt, 2026-12-19) they moved VCP
                  # by +0.36 V over cycles 1 to 4, and VCP and VC were still 118 mV apart at cycle 4. (A start with
                  # VCP lowered by the model's first-pulse charge, in a second run, gave a smaller kick of the
                  # other sign and FB 630 ps late at cycle 8: the start's charge is not the model's first pulse.)
PRE_CYCLES = 22  # cycles from MODEL_START to the step at the least: the pre-step decay's fit (about 1.7 time
                 # constants at a = 0.08); and a whole pattern period and 8 cycles more where the pattern is longer
TIME_CONSTANTS = 3.0  # the comparison covers at least this many loop time constants after the step
RUN_MARGIN = 1.3  # the run is sized for TIME_CONSTANTS at the model's gain divided by this (the fitted gains are
                  # not known before the run), and at most MAX_CYCLES
STEP_CELL = loop.TREE_KIT_CELL  # the chain's cell: the tree's own clkbuf_16 (its merged copy where the tree is
                                # merged), so that the chain drives the FB pin's load (two ord_ibuf inputs and
                                # wire) with the edge that the tree's leaf gives it. With sky130_fd_sc_hd__buf_1 the
                                # FB edge after the step was slower than before, and the input stages' delay from
                                # it longer: at ss one buf_1 read 174.5 ps from FBT to FB on the input stage sized
                                # for speed (bench agree, signoff sim, 2026-12-20), 109.4 ps on the former one, and
                                # the transistors' level after the step moved by -28.0, -50.4 and -15.7 ps at tt, ss
                                # and ff against the model's -7.5, +16.4 and -4.9 (docs/failures.md)
STEP_CHAIN = {"tt": 1, "ss": 1, "ff": 2}  # copies of clkbuf_16, the count whose chain is nearest 100 ps: one at tt
                                          # and ss (85.3 and 124.1 ps into the FB pin in bench agree's runs, signoff
                                          # sim, 2026-12-20), two at ff, where one read 62.9 ps
CHAIN_GUESS = {"tt": 85e-12, "ss": 124e-12, "ff": 126e-12}  # s: the chain's delay, for the lock check and the
                                                          # run's length only (the run measures it): the runs named
                                                          # in STEP_CHAIN's comment, twice one buffer's at ff
SWITCH_RON = 1.0  # ohm: each switch on; into the FB pin's few fF (two ord_ibuf inputs and their wire) a time
                  # constant of femtoseconds, so the switches add no delay
SWITCH_ROFF = 1e12  # ohm: each switch off (1.8 pA across it at most)
SWITCH_AT = 1.0 / 3.0  # of a period: SB turns on this long after REF's source edge in the step's cycle. FB's edge
                       # is due at REF's pin edge (the driver's delay, about 0.1 ns, after the source's) when in lock;
                       # FBD follows FBT by the chain, and both stay high for about half a period: at 400 MHz the
                       # switching (0.83 ns) is inside that window for a pre-step error within about -0.3 to +0.3 ns
SWITCH_GAP = 20e-12  # s: SA turns off this long after SB turns on (both sources high: FB is never left floating)
SWITCH_EDGE = 20e-12  # s: each control source's ramp (0 to 1 V; the switches' threshold is 0.5 V)
MODEL_SETTLE = 3000  # model cycles to find the model's lock VC for the codes
LCLK_DIV = 4  # the logic's clock is REF/4 (ord_div4)
K_STEP = 4  # the run's fine code is the SAR's rounded to a multiple of K_STEP (within 2 codes, a sixteenth of a
            # stage), so that the modulator's pattern is at most 8 cycles. An odd code's pattern is 32 cycles, and
            # its mean blurs a response whose time constant is 12 to 17 cycles: the model against itself with the
            # pump's current doubled read 19.7% at K = 23 against 38.7% at K = 16 and 40.4% at K = 24 (model, tt
            # figures of tests/cases/params_tt.json, band 0, tap 8, pump code 17, 2026-12-19)
STEP_RANGE = (40e-12, 160e-12)  # a step outside this (FB later by the chain) is not the fixture's: the run is void
BASE_LIMIT = 20e-12  # s: |base| above this is not the tree alone. The runs of commit 59d91ca read -3.2 ps at tt and
                     # -2.6 ps at ss (this deck's tree against bench model's line deck's, the chain's input on it)


def pattern_period(k):
    return 32 // math.gcd(k, 32)


# ---------------------------------------------------------------------------------------------------------------
# The codes and the start, on the model
# ---------------------------------------------------------------------------------------------------------------

def rtl_counts(path=RTL):
    """The fine search's counts from the logic's source: REL_SETTLE, BIT_SETTLE, BIT_SAMPLES (logic cycles) and
    K_MID. Fails when one is missing."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the logic's source {path}: {error}") from None
    out = {}
    for name in ("REL_SETTLE", "BIT_SETTLE", "BIT_SAMPLES"):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not m:
            raise MeasureError(f"the logic's source has no localparam {name}")
        out[name] = int(m.group(1))
    m = re.search(r"localparam\s+logic\s*\[4:0\]\s*K_MID\s*=\s*5'd(\d+)\s*;", text)
    if not m:
        raise MeasureError("the logic's source has no localparam K_MID")
    out["K_MID"] = int(m.group(1))
    return out


def logic_pair(model, table, extra):
    """(band, tap index, pump code) of the pair on which the logic's coarse search ends (model/gen_table.py's rule:
    the first lag after a lead in its down-set at the hold level, else the first pair's trial) when FB runs extra
    seconds later."""
    model.reset()
    model.set_fb_step(extra)
    found = gen_table.search(model, [(0.0, b, t) for b, t, _ in table])
    model.reset()
    if found is None:
        raise MeasureError("the logic's search finds no pair for this deck's returned clock")
    return table[found[0]]


def logic_fine_code(model, band, tap, ip, extra, counts=None):
    """The fine code K that the logic's SAR leaves on the model (rtl/ord_ctrl.sv, the fine search): HOLD falls
    with VC at the hold level, REL_SETTLE logic cycles at K_MID, then bits 4 to 0 in turn, each set, BIT_SETTLE
    logic cycles, and BIT_SAMPLES samples of BBQ (one a logic cycle of LCLK_DIV reference cycles); a majority of
    leads (BBQ = 1) keeps the bit. FB runs extra seconds later."""
    c = counts or rtl_counts()
    model.reset()
    model.set_fb_step(extra)
    model.start_locked(band, tap, model.p.v_mid)
    k = c["K_MID"]

    def logic_cycle(code):
        out = None
        for _ in range(LCLK_DIV):
            out = model.cycle(band, tap, code, 0, 1, ip)
        return out["bbq"]

    for _ in range(c["REL_SETTLE"]):
        logic_cycle(k)
    for bit in range(4, -1, -1):
        for _ in range(c["BIT_SETTLE"]):
            logic_cycle(k)
        ones = sum(logic_cycle(k) for _ in range(c["BIT_SAMPLES"]))
        if not 2 * ones > c["BIT_SAMPLES"]:
            k &= ~(1 << bit)
        if bit:
            k |= 1 << (bit - 1)
    model.reset()
    return k


def run_code(k_sar):
    """The run's fine code: the SAR's rounded to the nearest multiple of K_STEP, within K_STEP..32 - K_STEP."""
    if not (isinstance(k_sar, int) and 0 <= k_sar <= 31):
        raise MeasureError(f"the SAR's fine code {k_sar!r} is not a code 0..31")
    return int(min(max(K_STEP * round(k_sar / K_STEP), K_STEP), 32 - K_STEP))


def model_lock_vc(model, band, tap, k, ip, extra):
    """VC at which the model, given an extra FB delay, holds lock with these codes (mean over a pattern)."""
    model.reset()
    model.set_fb_step(extra)
    # start where FB aligns with REF on the tables, then let the loop settle
    grid = np.linspace(model.p.vc_grid[0], model.p.vc_grid[-1], 801)
    d = [abs(model.delay(band, tap, v) - model.T) for v in grid]
    model.start_locked(band, tap, float(grid[int(np.argmin(d))]))
    vcs = [model.cycle(band, tap, k, 0, 1, ip)["vc"] for _ in range(MODEL_SETTLE)]
    tail = np.asarray(vcs[-64:])
    if np.ptp(tail) > 0.02:
        raise MeasureError("the model does not settle at these codes")
    return float(np.mean(tail))


def step_cycle_for(period_k):
    """The cycle in which the select falls (cycle + 1 is the first to see the step): PRE_CYCLES after MODEL_START,
    or a pattern period and 8 cycles more."""
    return MODEL_START + max(PRE_CYCLES, period_k + 8)


def check_lock(vc0, vc_grid, extra, where):
    """Fails when the model's lock VC, with FB later by `extra` seconds than the tree alone, lies outside the
    measured control range (vc_grid)."""
    lo, hi = vc_grid[0], vc_grid[-1]
    if not (math.isfinite(vc0) and lo <= vc0 <= hi):
        raise MeasureError(f"the model's lock with FB {extra * 1e12:.0f} ps later than the tree alone lies at VC "
                           f"{vc0:.3f} V, outside the control range ({lo:g} to {hi:g} V) on the logic's pair "
                           f"({where}): this corner's line cannot absorb the fixture's step")


LOCK_POINTS = 5  # the model's locks checked and its gains taken from the tree alone to the tree and the chain


def fixture_locks(model, codes, chain, vc_grid, where):
    """[(extra, VC, a)] of the model's locks at LOCK_POINTS extra FB delays from 0 (the tree alone, before the step)
    to chain (after it); fails when one lies outside the control range (check_lock)."""
    band, tap, k, ip = codes
    out = []
    for extra in np.linspace(0.0, chain, LOCK_POINTS):
        vc = model_lock_vc(model, band, tap, k, ip, float(extra))
        check_lock(vc, vc_grid, float(extra), where)
        out.append((float(extra), vc, model.loop_gain(band, tap, ip, vc, k)))
    model.reset()
    return out


def run_length(a_least, step_cycle, where):
    """Cycles in all: TIME_CONSTANTS loop time constants after the step at the model's least gain a_least over the
    fixture's locks, widened by RUN_MARGIN, at most MAX_CYCLES. Fails for a gain that is not positive (a lock where
    the measured tuning curve is flat, or beyond the control range)."""
    if not (isinstance(a_least, float | int) and math.isfinite(a_least) and a_least > 0):
        raise MeasureError(f"the model's loop gain at a lock ({where}) is {a_least!r}: the lock lies where "
                           "the measured tuning curve is flat or beyond the control range, so no run length follows")
    post = int(math.ceil(RUN_MARGIN * TIME_CONSTANTS / a_least))
    return min(step_cycle + 1 + post + 1, MAX_CYCLES)


def modulator_state(k, cycle):
    """(acc, d) of ord_dsm at the start of reference cycle `cycle`: reset (RST_B low) in cycle 0, then K added a
    cycle, the carry registered for the next cycle (the model's own update)."""
    acc, d = 0, 0
    for _ in range(1, cycle):
        s = acc + k
        d = int(s >= lm.MOD_SIZE)
        acc = s % lm.MOD_SIZE
    return acc, d


def model_run(params, fref_hz, codes, state, base, step, cycles, step_cycle, start=MODEL_START, converter=None):
    """The model from the transistors' state at cycle `start` (state = (VCP, VC); converter = (VXn, VXp), the
    converter's lagged state, or None: settled at VC): the detector's pairing of a running loop, FB later by base,
    and by base + step from cycle step_cycle + 1 on. Returns FB - REF (s) a cycle, NaN before `start`."""
    band, tap, k, ip = codes
    m = lm.LoopModel(params, fref_hz)
    m.reset()
    m.set_fb_step(base)
    m.acc, m.d = modulator_state(k, start)
    vcp, vc = state
    m.start_locked(band, tap, vc)
    m.vcp = float(vcp)
    if converter is not None:
        m.set_converter(*converter)
    out = np.full(cycles, np.nan)
    for n in range(start, cycles):
        if n == step_cycle + 1:
            m.set_fb_step(step)
        out[n] = m.cycle(band, tap, k, 0, 1, ip)["err_s"]
    return out


# ---------------------------------------------------------------------------------------------------------------
# The comparison
# ---------------------------------------------------------------------------------------------------------------

def fit_response(e, start, first):
    """One gain for a response from index start with a step seen from index first on:
    e[n] = B + A*r^(n - start) + (C*r^(n - first) + D)*(n >= first), r = 1 - a (D: the static level's change with
    the lock's move, as the pump's offset follows VC); least squares over a grid of a, then refined. Returns {a, A,
    B, C, D}. Fails on missing values or too few points on either side of the step."""
    e = np.asarray(e, dtype=float)
    if not (0 <= start < first) or first - start < 4 or e.size - first < 8:
        raise MeasureError(f"the response has {first - start} cycles before the step and {e.size - first} after it: "
                           "at least 4 and 8 needed")
    y = e[start:]
    if not np.all(np.isfinite(y)):
        raise MeasureError("FB - REF is missing in the fitted cycles")
    n = np.arange(y.size, dtype=float)
    after = n >= first - start

    def solve(a):
        r = 1.0 - a
        basis = np.column_stack([np.ones_like(n), r ** n,
                                 np.where(after, r ** np.maximum(n - (first - start), 0), 0), after.astype(float)])
        coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return float(np.sum((basis @ coef - y) ** 2)), coef

    grid = np.linspace(0.003, 0.5, 498)
    errs = [solve(a)[0] for a in grid]
    i = int(np.argmin(errs))
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, grid.size - 1)]
    for _ in range(60):  # golden-section refinement
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if solve(m1)[0] < solve(m2)[0]:
            hi = m2
        else:
            lo = m1
    a = 0.5 * (lo + hi)
    _, (b, amp, c, d) = solve(a)
    if c == 0:
        raise MeasureError("the step response shows no step")
    return {"a": float(a), "A": float(amp), "B": float(b), "C": float(c), "D": float(d)}


def without_decay(e, fit, start):
    """e less the fitted level B and pre-step decay A*r^(n - start), from index start (NaN before)."""
    e = np.asarray(e, dtype=float)
    out = np.full(e.size, np.nan)
    n = np.arange(e.size - start, dtype=float)
    out[start:] = e[start:] - fit["B"] - fit["A"] * (1.0 - fit["a"]) ** n
    return out


def pattern_mean(x, period):
    """Mean over one period of the modulator's pattern ending at each index (NaN where the period is not whole)."""
    x = np.asarray(x, dtype=float)
    out = np.full(x.size, np.nan)
    for i in range(period - 1, x.size):
        out[i] = float(np.mean(x[i - period + 1:i + 1]))
    return out


def compare(err_tr, err_model, start, step_cycle, step, period):
    """step_err_pct and the fitted gains from per-cycle FB - REF (s) of transistors and model, both from index
    start, the step (size `step`, s, either sign) seen first in cycle step_cycle + 1."""
    err_tr = np.asarray(err_tr, dtype=float)
    err_model = np.asarray(err_model, dtype=float)
    if err_tr.size != err_model.size:
        raise MeasureError(f"the runs have {err_tr.size} and {err_model.size} cycles")
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"the measured step is {step!r} s")
    first = step_cycle + 1
    if start + period - 1 >= first:
        raise MeasureError(f"no whole pattern period of {period} cycles between cycle {start} and the step")
    fits = {"tr": fit_response(err_tr, start, first), "model": fit_response(err_model, start, first)}
    for name, f in fits.items():
        if not f["C"] * step > 0:
            raise MeasureError(f"the {name} response jumps by {f['C'] * 1e12:.1f} ps against a step of "
                               f"{step * 1e12:.1f} ps: a swapped sign or no response")
    a_least = min(f["a"] for f in fits.values())
    window = int(math.ceil(TIME_CONSTANTS / a_least))
    if first + window > err_tr.size:
        raise MeasureError(f"{TIME_CONSTANTS:g} time constants at the fitted gain a = {a_least:.4f} need {window} "
                           f"cycles after the step, and the run has {err_tr.size - first}")
    y_tr = pattern_mean(without_decay(err_tr, fits["tr"], start), period)
    y_mo = pattern_mean(without_decay(err_model, fits["model"], start), period)
    diff = y_tr - y_mo
    post = diff[first:first + window]
    pre = diff[start + period - 1:first]
    if not (np.all(np.isfinite(post)) and np.all(np.isfinite(pre))):
        raise MeasureError("FB - REF is missing in the comparison window")
    return {
        "step_err_pct": 100.0 * float(np.max(np.abs(post))) / abs(step),
        "a_tr": fits["tr"]["a"],
        "a_model": fits["model"]["a"],
        "window": window,
        "pre_residual": float(np.max(np.abs(pre))),
        "jump_tr": fits["tr"]["C"],
        "jump_model": fits["model"]["C"],
        "decay_tr": fits["tr"]["A"],
        "decay_model": fits["model"]["A"],
        "level_tr": fits["tr"]["D"],
        "level_model": fits["model"]["D"],
    }


# ---------------------------------------------------------------------------------------------------------------
# The transistor deck
# ---------------------------------------------------------------------------------------------------------------

def switch_time(t_first, step_cycle, period):
    """When SB turns on: SWITCH_AT of a period after REF's source edge of the step's cycle (t_first: the first
    edge's 50% point); SA turns off SWITCH_GAP later."""
    return t_first + step_cycle * period + SWITCH_AT * period


def fixture_text(chain, t_switch, cell=STEP_CELL):
    """The step fixture: the tree's output FBT through `chain` cells `cell` on VDDT to FBD; switch SA joins FBT
    to the FB pin until t_switch + SWITCH_GAP, switch SB joins FBD to it from t_switch, each with a control source
    of its own (0/1 V, SWITCH_EDGE ramps, threshold 0.5 V)."""
    if not (isinstance(chain, int) and chain >= 1):
        raise MeasureError(f"the fixture's chain of {chain!r} buffers is not a whole number of at least 1")
    lines, prev = [], "fbt"
    for j in range(chain):
        node = "fbd" if j == chain - 1 else f"fbc{j}"
        lines.append(f"xfc{j} {prev} 0 0 vddt vddt {node} {cell}")
        prev = node
    t_off = t_switch + SWITCH_GAP
    lines += [
        f".model sw_step sw vt=0.5 vh=0 ron={SWITCH_RON:g} roff={SWITCH_ROFF:g}",
        f"vsa csa 0 PWL(0 1 {t_off:.6e} 1 {t_off + SWITCH_EDGE:.6e} 0)",
        f"vsb csb 0 PWL(0 0 {t_switch:.6e} 0 {t_switch + SWITCH_EDGE:.6e} 1)",
        "ssa fbt fb csa 0 sw_step",
        "ssb fbd fb csb 0 sw_step",
    ]
    return "\n".join(lines)


def deck_text(env, preset, period, n_cycles, step_cycle, start, chain, merged=True):
    """The deck; start = (VCP, VC) at the start (ord_core's two filter nodes, loop.IC_NETS); chain: the fixture's
    buffers. The tree's kit clkbuf_16 cells have their fingers merged (loop.tree_text) unless merged is False (the
    kit's cells as they are, for a comparison). Returns the text and the first REF edge's time."""
    frame, t_first = loop.frame_text(env, preset, period, n_cycles)
    if not re.search(r"^x\S*\s.*\sref\s+sky130_fd_sc_hd__clkbuf_4\s*$", frame, re.M):
        raise MeasureError("bench loop's frame no longer drives net ref from a kit clock buffer")
    vdd = float(env["SIGNOFF_VDD"])
    t_switch = switch_time(t_first, step_cycle, period)
    stop = t_first + (n_cycles - 1) * period + period / 2
    if len(start) != len(loop.IC_NETS):
        raise MeasureError(f"the start gives {len(start)} voltages for the nets {loop.IC_NETS}")
    ic = " ".join(f"v(xcore.{net})={v:.5f}" for net, v in zip(loop.IC_NETS, start))
    saved = "v(ref) v(fb) v(fbt) v(tree) " + " ".join(f"v(xcore.{net})" for net in loop.IC_NETS)
    codes = ", ".join(f"{key} {preset[key]}" for key in ("band", "tap", "k", "ip"))
    if merged:
        try:
            netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"cannot read the leaf netlists: {error}") from None
        tree = loop.tree_text(netlist)
    else:
        tree = f'* The replica tree on the kit\'s own clkbuf_16 cells.\n.include "{loop.TREE_SPICE}"'
    view = loop.line_view(env["SIGNOFF_NETLIST"])
    return f"""* Ordith closed loop at {1e-6 / period:g} MHz, corner {env.get('SIGNOFF_CORNER', '?')}: {codes}, a step in FB's phase
* {loop.LINE_CELL}: its {view} netlist, from $SIGNOFF_NETLIST
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
.include "{loop.CORE_SPICE}"
{tree}
{frame}{loop.core_instance()}
xtree tree fbt vddt 0 ord_tree
* The step (a bench part standing for the tree's delay changing): the tree's output FBT drives a chain of {chain}
* copies of the tree's own clkbuf_16 to FBD all through; ideal switches put FB on FBT, then from cycle {step_cycle} (both high) on FBD:
* FB moves later by the chain's delay.
{fixture_text(chain, t_switch, loop.TREE_MERGED_CELL if merged else STEP_CELL)}
xlbb lclk bbq 0 0 vddl vddl qbb sky130_fd_sc_hd__dfxtp_1
xlha lclk harm 0 0 vddl vddl qha sky130_fd_sc_hd__dfxtp_1
.ic {ic}
.save {saved}
.option klu
.tran 2p {stop:.6e} 0 {period / loop.MAXSTEP_PER_CYCLE:.4e}
.control
set num_threads=1
run
rusage all
echo "{loop.CYCLES_LINE} {n_cycles}"
write agree.raw {saved}
quit
.endc
.end
""", t_first


def check_vectors(raw, names):
    for name in names:
        if name not in raw:
            raise MeasureError(f"the run has no vector {name}")


def _delays(t, v_from, v_to, vdd, period):
    """(times, delays): each rising 50% crossing of v_from and the time to the first rising crossing of v_to after
    it, within a period (NaN where there is none)."""
    a = edges.rising_crossings(t, v_from, vdd / 2)
    b = edges.rising_crossings(t, v_to, vdd / 2)
    d = []
    for x in a:
        later = b[(b > x) & (b < x + period)]
        d.append(later[0] - x if later.size else np.nan)
    return a, np.asarray(d, dtype=float)


def measure_step(raw, vdd, t_switch, period, t_tree):
    """The fixture's figures from the run (s), from the rising edges of the IP's TREE pin, the tree's output FBT
    and the FB pin, split at the switching time t_switch by the FB edge's time:
      step        the change of t(FB) - t(TREE) across the switching (the mean after it less the mean of the last
                  16 before it): the chain, and the tree's own change as the FB pin's load moves
      base        t(FB) - t(TREE) before the switching less t_tree, the model's tree (bench model's line deck)
      switch      t(FB) - t(FBT) before the switching (SA: about zero)
      chain       t(FB) - t(FBT) after it (the chain, through SB)
      tree_shift  the change of t(FBT) - t(TREE) across the switching
    Fails on missing vectors or fewer than 4 edges on either side."""
    check_vectors(raw, ("time", "v(tree)", "v(fb)", "v(fbt)"))
    if not (math.isfinite(t_tree) and 0 < t_tree < period):
        raise MeasureError(f"the model's tree delay {t_tree!r} s is not within a period")
    t = raw["time"]
    out, parts = {}, {}
    for name, v_from, v_to in (("tree_fb", "v(tree)", "v(fb)"), ("fbt_fb", "v(fbt)", "v(fb)"),
                               ("tree_fbt", "v(tree)", "v(fbt)")):
        x, d = _delays(t, raw[v_from], raw[v_to], vdd, period)
        end = x + np.nan_to_num(d, nan=0.0)
        ok = np.isfinite(d)
        before = d[ok & (end < t_switch)]
        after = d[ok & (x > t_switch)]
        if before.size < 4 or after.size < 4:
            raise MeasureError(f"too few {v_to} edges after {v_from} on either side of the step ({before.size} "
                               f"before, {after.size} after)")
        parts[name] = (float(np.mean(before[-16:])), float(np.mean(after)))
    out["step"] = parts["tree_fb"][1] - parts["tree_fb"][0]
    out["base"] = parts["tree_fb"][0] - t_tree
    out["switch"] = parts["fbt_fb"][0]
    out["chain"] = parts["fbt_fb"][1]
    out["tree_shift"] = parts["tree_fbt"][1] - parts["tree_fbt"][0]
    return out


def check_step(got):
    """The step must move FB later by about the chain (STEP_RANGE), and the base must be the tree alone
    (BASE_LIMIT): a step of the other sign, none, or one far off, or a base far from the tree's, is a broken
    fixture."""
    step, base = got["step"], got["base"]
    if not (STEP_RANGE[0] <= step <= STEP_RANGE[1]):
        raise MeasureError(f"the measured step is {step * 1e12:+.1f} ps; the fixture moves FB later by "
                           f"{STEP_RANGE[0] * 1e12:.0f} to {STEP_RANGE[1] * 1e12:.0f} ps")
    if not abs(base) <= BASE_LIMIT:
        raise MeasureError(f"FB's path before the step is {base * 1e12:+.1f} ps off the model's tree; the fixture "
                           f"must leave the tree alone (within {BASE_LIMIT * 1e12:.0f} ps)")


def state_at(raw, when):
    """(VCP, VC) of the transistor run at time `when` (linear between time points)."""
    check_vectors(raw, ("time", "v(xcore.vcp)", "v(xcore.vc)"))
    t = raw["time"]
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"no state at {when:g} s: the run spans {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(when, t, raw["v(xcore.vcp)"])), float(np.interp(when, t, raw["v(xcore.vc)"]))


def lagged(t, v, tau, when):
    """A first-order lag tau (s) of the waveform v(t), linear between its points, at `when`, from v(t[0]) at t[0]
    (the operating point: the converter settled). Each step is exact for a linear input:
    x1 = v1 - m*tau + (x0 - v0 + m*tau)*exp(-h/tau), m the step's slope. tau 0 gives v itself."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) < 0) or not np.all(np.isfinite(v)):
        raise MeasureError("the waveform for the converter's lag is missing or garbled")
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"no converter state at {when:g} s: the run spans {t[0]:g} to {t[-1]:g} s")
    end = float(np.interp(when, t, v))
    if tau <= 0:
        return end
    keep = t < when
    tt = np.append(t[keep], when)
    vv = np.append(v[keep], end)
    x = vv[0]
    for j in range(1, tt.size):
        h = tt[j] - tt[j - 1]
        if h <= 0:
            continue
        m = (vv[j] - vv[j - 1]) / h
        x = vv[j] - m * tau + (x - vv[j - 1] + m * tau) * math.exp(-h / tau)
    return float(x)


def converter_at(raw, when, model):
    """(VXn, VXp): the transistors' VC from the run's start through the model's two converter lags (at VC at
    `when`), the converter's state that the model starts from."""
    check_vectors(raw, ("time", "v(xcore.vc)"))
    t, vc = raw["time"], raw["v(xcore.vc)"]
    tn, tp = model.cv_taus(float(np.interp(when, t, vc)))
    return lagged(t, vc, tn, when), lagged(t, vc, tp, when)


cpu_printed = False  # set once run() has printed cpu_s: model/bench.py prints it on a failure before that


def cpu_seconds():
    """CPU seconds (user and system) of every child process this bench has run and waited for."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def run(env, folder, params, fref_mhz):
    corner = env["SIGNOFF_CORNER"]
    if corner not in loop.PRESET or corner not in STEP_CHAIN or corner not in CHAIN_GUESS:
        raise MeasureError(f"bench agree has no preset for corner {corner}")
    preset = dict(loop.PRESET[corner])
    fref = fref_mhz * 1e6
    period = 1.0 / fref
    model = lm.LoopModel(params, fref)
    chain = STEP_CHAIN[corner]
    # The pair and pump code on which the logic's search ends for this deck's returned clock before the step (the
    # tree alone), and the fine code that its SAR leaves there.
    band, tap, ip = logic_pair(model, gen_table.read_svh(), 0.0)
    k_sar = logic_fine_code(model, band, tap, ip, 0.0)
    k = run_code(k_sar)
    preset.update(band=band, tap=lm.TAPS[tap], k=k, ip=ip)
    codes = (band, tap, k, ip)
    where = f"band {band}, tap {lm.TAPS[tap]}"
    locks = fixture_locks(model, codes, CHAIN_GUESS[corner], params.vc_grid, where)
    vc0, a_lock = locks[0][1], locks[0][2]
    a_least = min(a for _, _, a in locks)
    period_k = pattern_period(k)
    step_cycle = step_cycle_for(period_k)
    n_cycles = run_length(a_least, step_cycle, where)
    preset["vc0"] = vc0
    vcp0 = vc0
    print(f"agree_band = {band}")
    print(f"agree_tap = {preset['tap']}")
    print(f"agree_k_sar = {k_sar}")
    print(f"agree_k = {k}")
    print(f"agree_ip = {ip}")
    print(f"agree_chain_buffers = {chain}")
    print(f"agree_vc0_v = {vc0:.4f}")
    print(f"agree_vcp0_v = {vcp0:.4f}")
    print(f"agree_vc_after_v = {locks[-1][1]:.4f}")
    print(f"a_equation = {a_lock:.5f}")
    print(f"a_equation_least = {a_least:.5f}")
    print(f"cycles = {n_cycles}")
    text, t_first = deck_text(env, preset, period, n_cycles, step_cycle, (vcp0, vc0), chain)
    deck = folder / "agree.sp"
    deck.write_text(text)
    log = folder / "agree.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    global cpu_printed
    print(f"cpu_s = {cpu_seconds():.1f}")
    cpu_printed = True
    loop.check_log(log.read_text(errors="replace"), done.returncode)
    raw = rawfile.read(folder / "agree.raw")
    vdd = float(env["SIGNOFF_VDD"])
    fix = measure_step(raw, vdd, switch_time(t_first, step_cycle, period), period, params.t_tree)
    base, step = fix["base"], fix["step"]
    print(f"agree_base_ps = {base * 1e12:.3f}")
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"agree_switch_ps = {fix['switch'] * 1e12:.3f}")
    print(f"agree_chain_ps = {fix['chain'] * 1e12:.3f}")
    print(f"agree_tree_shift_ps = {fix['tree_shift'] * 1e12:.3f}")
    check_step(fix)
    t = raw["time"]
    ref = edges.rising_crossings(t, raw["v(ref)"], vdd / 2)
    fb = edges.rising_crossings(t, raw["v(fb)"], vdd / 2)
    err_tr = edges.phase_errors(ref, fb, period)
    if err_tr.size < n_cycles - 1:
        raise MeasureError(f"the run gives {err_tr.size} cycles of FB - REF, {n_cycles - 1} expected")
    state = state_at(raw, ref[MODEL_START])
    print(f"agree_start_vcp_v = {state[0]:.4f}")
    print(f"agree_start_vc_v = {state[1]:.4f}")
    converter = converter_at(raw, ref[MODEL_START], model)
    print(f"agree_start_vxn_v = {converter[0]:.4f}")
    print(f"agree_start_vxp_v = {converter[1]:.4f}")
    err_model = model_run(params, fref, codes, state, base, step, err_tr.size, step_cycle, converter=converter)
    np.savetxt(folder / "agree_errors_ps.txt", np.column_stack([err_tr * 1e12, err_model * 1e12]), fmt="%.4f",
               header="FB - REF (ps) a reference cycle: transistors, model (from cycle MODEL_START)")
    got = compare(err_tr, err_model, MODEL_START, step_cycle, step, period_k)
    print(f"agree_window_cycles = {got['window']}")
    print(f"agree_jump_tr_ps = {got['jump_tr'] * 1e12:.3f}")
    print(f"agree_jump_model_ps = {got['jump_model'] * 1e12:.3f}")
    print(f"agree_decay_tr_ps = {got['decay_tr'] * 1e12:.3f}")
    print(f"agree_decay_model_ps = {got['decay_model'] * 1e12:.3f}")
    print(f"agree_level_tr_ps = {got['level_tr'] * 1e12:.3f}")
    print(f"agree_level_model_ps = {got['level_model'] * 1e12:.3f}")
    print(f"agree_pre_residual_ps = {got['pre_residual'] * 1e12:.3f}")
    print(f"a_tr = {got['a_tr']:.5f}")
    print(f"a_model = {got['a_model']:.5f}")
    print(f"step_err_pct = {got['step_err_pct']:.3f}")
