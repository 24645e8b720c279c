"""Bench `agree`'s second part: a step in the returned clock's phase on the whole transistor loop, against the model.

Called by model/bench.py (as `agree`) once this corner's block figures are measured. It builds the corner's whole
transistor deck on bench `loop`'s frame (benches/loop.py: frame_text, core_instance; REF's driver, the logic's
static codes through kit buffers, ord_core and the replica tree), with the codes of bench `loop`'s preset for this
corner and a start near lock: VCP and VC start at the VC where the model, with this corner's figures, locks.

The step. The tree's output FBT feeds two kit delay paths (STEP_SHORT and STEP_LONG kit buffers) into a kit
sky130_fd_sc_hd__mux2_1, whose output is the FB pin. The mux's select rises (through a kit buffer) a quarter period
after REF edge STEP_CYCLE, while both paths are high, so FB moves later by the long path's extra delay without a
glitch. The step's size is measured in the same run: the mean of t(FB) - t(FBT) over the cycles after the step less
its mean over the cycles before it; the base, t(FB) - t(FBT) before the step, is the model's extra FB delay.

The comparison. FB - REF at the pins, a reference cycle, averaged over each period of the modulator's pattern
(32/gcd(K, 32) cycles), for the transistors and for the model started the same way (VCP = VC at the preset, the
same codes, the base delay, the step of the measured size at the same cycle). Their static offsets may differ
(mismatches that the loop cancels differently), so the difference is taken less its mean over the last
PRE_COMPARE cycles before the step. step_err_pct is the largest |difference| over the cycles after the step, as %
of the step; the window covers at least three of the model's loop time constants (1/a cycles). a_tr and a_model
are the per-cycle gains fitted to each response after the step: e = A*(1 - a)^n + B, least squares.
"""

from __future__ import annotations

import math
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

PRE_CYCLES = 60  # reference cycles from the preset start to the step: the start's kick (the PFD's first pulse
                 # lasts the whole loop delay) has decayed to (1 - a)^60, 5% at a = 0.05
STEP_CYCLE = PRE_CYCLES  # the step comes a quarter period after REF edge STEP_CYCLE
PRE_COMPARE = 8  # cycles before the step over which the static offset between transistors and model is taken
TIME_CONSTANTS = 3.0  # the comparison covers at least this many loop time constants after the step
MAX_CYCLES = 170  # the deck's largest length (reference cycles): three time constants down to a = 0.028
STEP_SHORT = 1  # kit buffers (sky130_fd_sc_hd__buf_1) on the short path
STEP_LONG = 3  # and on the long one: about 106 ps more at tt (a trial deck: 53 ps a kit buf_1 after the tree, the
               # short path and the mux 159 ps); the run measures both
STEP_CELL = "sky130_fd_sc_hd__buf_1"
BASE_GUESS = 159e-12  # s: the short path and the mux at tt (the trial deck above)
MODEL_SETTLE = 3000  # model cycles to find the model's lock VC for the preset


def pattern_period(k):
    return 32 // math.gcd(k, 32)


def pattern_means(x, start, period):
    """Means of x over consecutive periods from index start: [(index of the period's first cycle, mean)]."""
    x = np.asarray(x, dtype=float)
    out = []
    i = start
    while i + period <= x.size:
        out.append((i, float(np.mean(x[i:i + period]))))
        i += period
    return out


def fit_gain(y, period):
    """Per-cycle gain a of y[j] = A*(1 - a)^(j*period) + B (y: pattern means after the step), least squares over a
    grid of a then refined; fails on fewer than 4 points or no decay."""
    y = np.asarray(y, dtype=float)
    if y.size < 4 or not np.all(np.isfinite(y)):
        raise MeasureError("too few finite points to fit the step response")
    n = np.arange(y.size) * period

    def resid(a):
        basis = np.column_stack([(1 - a) ** n, np.ones_like(n, dtype=float)])
        coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return float(np.sum((basis @ coef - y) ** 2)), coef

    grid = np.linspace(0.002, 0.5, 500)
    errs = [resid(a)[0] for a in grid]
    i = int(np.argmin(errs))
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, grid.size - 1)]
    for _ in range(60):  # golden-section refinement
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if resid(m1)[0] < resid(m2)[0]:
            hi = m2
        else:
            lo = m1
    a = 0.5 * (lo + hi)
    _, coef = resid(a)
    if coef[0] == 0:
        raise MeasureError("the step response shows no decay")
    return float(a)


def compare(err_tr, err_model, step_cycle, step, period, post_cycles):
    """step_err_pct, a_tr, a_model from per-cycle FB - REF (s) of both, the step at cycle step_cycle (the first
    cycle that sees it is step_cycle + 1) of size step (s)."""
    err_tr = np.asarray(err_tr, dtype=float)
    err_model = np.asarray(err_model, dtype=float)
    first = step_cycle + 1
    if err_tr.size < first + post_cycles or err_model.size < first + post_cycles:
        raise MeasureError(f"the runs have {err_tr.size} and {err_model.size} cycles, {first + post_cycles} needed")
    if not step > 0:
        raise MeasureError(f"the measured step is {step * 1e12:.2f} ps: it must be positive")
    pre = slice(first - PRE_COMPARE, first)
    if not (np.all(np.isfinite(err_tr[pre])) and np.all(np.isfinite(err_model[pre]))):
        raise MeasureError("FB - REF is missing before the step")
    offset = float(np.mean(err_tr[pre]) - np.mean(err_model[pre]))
    tr = pattern_means(err_tr[:first + post_cycles], first, period)
    mo = pattern_means(err_model[:first + post_cycles], first, period)
    if not tr or len(tr) != len(mo):
        raise MeasureError("no whole pattern period after the step")
    diffs = [abs((a - b) - offset) for (_, a), (_, b) in zip(tr, mo)]
    if not np.all(np.isfinite(diffs)):
        raise MeasureError("FB - REF is missing after the step")
    return {
        "step_err_pct": 100.0 * max(diffs) / step,
        "a_tr": fit_gain([v for _, v in tr], period),
        "a_model": fit_gain([v for _, v in mo], period),
        "offset": offset,
    }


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
        raise MeasureError("the model does not settle at the preset codes")
    return float(np.mean(tail))


def model_run(params, fref_hz, preset_codes, vc0, base, step, cycles, step_cycle):
    """The model started like the transistor deck: VCP = VC = vc0, FB delayed by base, and by base + step from
    cycle step_cycle + 1 on."""
    band, tap, k, ip = preset_codes
    m = lm.LoopModel(params, fref_hz)
    m.reset()
    m.vc = m.vcp = vc0
    m.set_fb_step(base)
    out = []
    for n in range(cycles):
        if n == step_cycle + 1:
            m.set_fb_step(step)
        out.append(m.cycle(band, tap, k, 0, 1, ip)["err_s"])
    return np.asarray(out)


def step_paths_text(vdd_net="vddt"):
    short = [f"xs{j} {'fbt' if j == 0 else f'ps{j - 1}'} 0 0 {vdd_net} {vdd_net} ps{j} {STEP_CELL}"
             for j in range(STEP_SHORT)]
    long = [f"xq{j} {'fbt' if j == 0 else f'pl{j - 1}'} 0 0 {vdd_net} {vdd_net} pl{j} {STEP_CELL}"
            for j in range(STEP_LONG)]
    return "\n".join(short + long) + (f"\nxstep ps{STEP_SHORT - 1} pl{STEP_LONG - 1} sel_step 0 0 {vdd_net} {vdd_net} "
                                      f"fb sky130_fd_sc_hd__mux2_1")


def deck_text(env, preset, period, n_cycles, step_cycle, vc0):
    frame, t_first = loop.frame_text(env, preset, period, n_cycles)
    vdd = float(env["SIGNOFF_VDD"])
    t_sel = t_first + step_cycle * period + period / 4
    stop = t_first + (n_cycles - 1) * period + period / 2
    ic = " ".join(f"v(xcore.{net})={vc0:.5f}" for net in loop.IC_NETS)
    saved = "v(ref) v(fb) v(fbt) " + " ".join(f"v(xcore.{net})" for net in loop.IC_NETS)
    codes = ", ".join(f"{key} {preset[key]}" for key in ("band", "tap", "k", "ip"))
    return f"""* Ordith closed loop at {1e-6 / period:g} MHz, corner {env.get('SIGNOFF_CORNER', '?')}: {codes}, a step in FB's phase
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
.include "{loop.LINE_SPICE}"
.include "{loop.CORE_SPICE}"
.include "{loop.TREE_SPICE}"
{frame}{loop.core_instance()}
xtree tree fbt vddt 0 ord_tree
* The step: two kit delay paths from the tree's output into a kit mux, whose output is the FB pin.
{step_paths_text()}
vselsrc sels 0 PWL(0 0 {t_sel:.6e} 0 {t_sel + 50e-12:.6e} {vdd})
x_sel sels 0 0 vddl vddl sel_step sky130_fd_sc_hd__buf_2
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
write agree.raw {saved}
quit
.endc
.end
""", t_first


def measure_step(raw, vdd, step_cycle, period):
    """(base, step): t(FB) - t(FBT) before the step, and its mean change after it (s)."""
    t = raw["time"]
    fb = edges.rising_crossings(t, raw["v(fb)"], vdd / 2)
    fbt = edges.rising_crossings(t, raw["v(fbt)"], vdd / 2)
    d = []
    for x in fbt:
        later = fb[(fb > x) & (fb < x + period / 2)]
        d.append(later[0] - x if later.size else np.nan)
    d = np.asarray(d)
    ref = edges.rising_crossings(t, raw["v(ref)"], vdd / 2)
    t_step = ref[step_cycle] + period / 4
    before = d[(fbt < t_step - period) & np.isfinite(d)]
    after = d[(fbt > t_step + period) & np.isfinite(d)]
    if before.size < 4 or after.size < 4:
        raise MeasureError("too few FB edges on either side of the step")
    return float(np.mean(before[-16:])), float(np.mean(after) - np.mean(before[-16:]))


def logic_pair(model, table, extra):
    """(band, tap index, pump code) of the pair on which the logic's coarse search ends (model/gen_table.py's rule:
    the first lag after a lead at the hold level, else the first pair's trial) when FB runs extra seconds later."""
    model.reset()
    model.set_fb_step(extra)
    found = gen_table.search(model, [(0.0, b, t) for b, t, _ in table])
    model.reset()
    if found is None:
        raise MeasureError("the logic's search finds no pair for this deck's returned clock")
    return table[found[0]]


def run_length(a_lock, period_k, where):
    """(cycles after the step, cycles in all) for TIME_CONSTANTS loop time constants at gain a_lock, rounded up to
    whole modulator patterns of period_k cycles. Fails for a gain that is not positive (a lock where the measured
    tuning curve is flat, or beyond the control range) and for a run over MAX_CYCLES."""
    if not (isinstance(a_lock, float | int) and math.isfinite(a_lock) and a_lock > 0):
        raise MeasureError(f"the model's loop gain at the preset's lock ({where}) is {a_lock!r}: the lock lies where "
                           "the measured tuning curve is flat or beyond the control range, so no run length follows")
    post = int(math.ceil(TIME_CONSTANTS / a_lock / period_k) * period_k) + period_k
    n_cycles = STEP_CYCLE + 1 + post + 1
    if n_cycles > MAX_CYCLES:
        raise MeasureError(f"three time constants at a = {a_lock:.4f} need {n_cycles} cycles, more than {MAX_CYCLES}")
    return post, n_cycles


def run(env, folder, params, fref_mhz):
    corner = env["SIGNOFF_CORNER"]
    if corner not in loop.PRESET:
        raise MeasureError(f"bench loop has no preset for corner {corner}")
    preset = dict(loop.PRESET[corner])
    fref = fref_mhz * 1e6
    period = 1.0 / fref
    model = lm.LoopModel(params, fref)
    # The pair: the one the logic's search ends on for this deck's returned clock, which runs through the step's
    # short path and mux after the tree (BASE_GUESS later than bench loop's), with the table's pump code.
    band, tap, ip = logic_pair(model, gen_table.read_svh(), BASE_GUESS)
    preset.update(band=band, tap=lm.TAPS[tap], ip=ip)
    codes = (band, tap, preset["k"], ip)
    a_model_eq = model.loop_gain(codes[0], codes[1], codes[3], params.v_mid, codes[2])
    base_guess = BASE_GUESS  # the short path and the mux, for the start only; the run measures it
    vc0 = model_lock_vc(model, *codes, base_guess)
    a_lock = model.loop_gain(codes[0], codes[1], codes[3], vc0, codes[2])
    period_k = pattern_period(codes[2])
    post, n_cycles = run_length(a_lock, period_k, f"band {codes[0]}, tap {preset['tap']}, VC {vc0:.3f} V")
    preset["vc0"] = vc0
    text, _ = deck_text(env, preset, period, n_cycles, STEP_CYCLE, vc0)
    deck = folder / "agree.sp"
    deck.write_text(text)
    log = folder / "agree.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    loop.check_log(log.read_text(errors="replace"), done.returncode)
    raw = rawfile.read(folder / "agree.raw")
    vdd = float(env["SIGNOFF_VDD"])
    base, step = measure_step(raw, vdd, STEP_CYCLE, period)
    t = raw["time"]
    ref = edges.rising_crossings(t, raw["v(ref)"], vdd / 2)
    fb = edges.rising_crossings(t, raw["v(fb)"], vdd / 2)
    err_tr = edges.phase_errors(ref, fb, period)
    err_model = model_run(params, fref, codes, vc0, base, step, len(err_tr), STEP_CYCLE)
    got = compare(err_tr, err_model, STEP_CYCLE, step, period_k, post)
    np.savetxt(folder / "agree_errors_ps.txt", np.column_stack([err_tr * 1e12, err_model * 1e12]), fmt="%.4f",
               header="FB - REF (ps) a reference cycle: transistors, model")
    print(f"agree_vc0_v = {vc0:.4f}")
    print(f"agree_base_ps = {base * 1e12:.3f}")
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"agree_cycles_after_step = {post}")
    print(f"a_equation = {a_model_eq:.5f}")
    print(f"a_tr = {got['a_tr']:.5f}")
    print(f"a_model = {got['a_model']:.5f}")
    print(f"agree_static_offset_ps = {got['offset'] * 1e12:.3f}")
    print(f"step_err_pct = {got['step_err_pct']:.3f}")
