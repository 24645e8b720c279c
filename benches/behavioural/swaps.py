#!/usr/bin/env python3
"""Bench `swaps`: the behavioural loop with its blocks put back as transistor leaves one at a time.

A DESIGN AID, NOT A SIGN-OFF BENCH: no row of the specification reads its figures. It is a signoff command bench
(it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks and works in $SIGNOFF_DIR) so that its transistor
leaves are the corner's and the netlists' own. The blocks that are still behavioural in a step are ngspice
B-sources with ideal R and C only; nothing here writes a behavioural model of a block into the IP.

The loop is the IP's at the reference frequency (400 MHz unless $SIGNOFF_FREF_MHZ says otherwise), with the loop
bench's preset codes for the corner (benches/loop.py, PRESET: at tt band 0, tap 7, fine code K = 16), the loop
bench's REF driver (a PWL source through a kit clkbuf_4) and the logic's static codes through kit buf_2 cells.
Each step is one ngspice deck, run by a fixed count of reference cycles, cumulative:

  S0  every block behavioural: the line as ramp stages (benches/behavioural/loop.sp), its stage fitted to the
      transistor line's delay and delay slope at the lock point of the preset band and tap; the fixed path (input
      stage, tree mux, output buffer) and the replica tree as fixed delays equal to the transistor path's; the
      dither mux and its matched-path copy as ideal muxes with the delay of ord_dmux2 from T0; the half stage as
      half the fitted stage; the modulator as a first-order 5-bit accumulator clocked by T0; the detector as two
      edge-triggered flops with a 100 ps reset; the pump as a 20 uA B-source; the filter as ideal R = 1 kohm,
      C1 = 0.1 pF, C2 = 1.1 pF (docs/loop-design.md, section 5);
  S1  the detector as ord_pfd;
  S2  the pump as ord_cp with ord_bias;
  S3  the filter as ord_lpf;
  S4  the dither as ord_dsm and ord_dmux2, and the matched path's mux copy as ord_dmux2 (D tied low);
  S5  the line as ord_line (input stage, converter, ten stages, tree mux, matched path) with ord_obuf and the
      replica tree (benches/fixtures/tree.spice): the transistor loop of bench `loop` without ord_bbpd, ord_ahd,
      ord_div4 and the two ord_ibuf copies that feed ord_bbpd, which do not act on the loop while the logic's codes
      are static. (S6, the whole ord_core, is bench `loop` itself; it is not rerun here.)

The fit. Before the steps, short decks of the transistor line (ord_line with ord_obuf, the replica tree fed back to
FB, a real ord_pfd on R and F and a kit clkbuf_1 on T0 standing for ord_dsm's clock input) are run at fixed VC:
first at five VC values around the preset's starting VC, which give the REF-to-FB delay against VC and so the lock
point (FB aligned with the next REF edge) and the VC at which the run starts; then at the lock point +-20 mV, which
give the stage delay (T0 to the preset tap, over the number of stages) and its slope there, and the fixed delays
that S0 uses. The S0 to S4 line is linear in VC about the lock point; S5 is the transistor line itself.

Start. Every step starts from the same phase error, FB late by START_ERR_PS: VC is held by a bench clamp (a
10 ohm B-source, the same in every step) for PRE_CYCLES reference cycles, at the VC that gives that error on the
step's own line (from the fit: linear for S0 to S4, the measured curve for S5), and is then released mid-cycle.
The clamp is stimulus, not a block of the loop.

Printed for each step n (name = value; times in ps, FB minus REF at the pins, rising edges at VDD/2, wrapped to
one period, as bench `loop` measures them with benches/edges.py):
  sN_init_err_ps    the mean of the 4 cycles before the release (the starting phase error)
  sN_hold_err_ps    the mean of the last 32 cycles of the run
  sN_a              the per-cycle loop gain read off the settling: 1 - ((m(100) - m(68))/(m(68) - m(36)))^(1/32),
                    m(c) the 32-cycle running mean ending at cycle c after the release; benches/behavioural/loop.sp
                    reads 1 - ((m(68) - m_end)/(m(36) - m_end))^(1/32) with m_end from a 300-cycle run, and the
                    third window stands for m_end in a run of 120 cycles
  sN_vc_lock_v      the time mean of VC over the last 32 cycles
  sN_dj_pp_ps       the peak-to-peak of the single-cycle FB - REF over the last 32 cycles
  sN_drift_ps       the mean of the last 32 cycles minus the mean of the 32 before: small once the loop holds
and, from the fit: fit_vc_lock_v, fit_stage_ps, fit_kd_ps_per_v (the stage's delay slope, -d td/dVC),
fit_step1_ps (T0 to T1, the dither's step), fit_ibuf_ps, fit_tmux_ps, fit_obuf_ps, fit_tree_ps, fit_dmux_t0_ps,
fit_dmux_t1_ps (ord_dmux2, tap to R),
fit_match_ps (F minus the mean of R over D = 0 and D = 1, less FB minus REF: the transistor matched path's
centring error at K = 16; 0 is centred), fit_vc_start_v (S5's starting VC), fit_vc_start_b_v (S0 to S4's) and
fit_edge_spread_ps (the largest spread of REF to FB over the measured edges of one fit deck, at fixed VC: the
transistor decks' own cycle-to-cycle scatter at these numerics).

Runs: `set num_threads=1` in every deck, one folder a deck inside $SIGNOFF_DIR, at most MAX_PARALLEL ngspice
processes at once. Numerics: the decks with the behavioural line (S0 to S4) use reltol = 1e-5 and a 5 ps largest
step (benches/behavioural/loop.sp: the ramp stages' edges drift at looser settings); the transistor-line decks (the
fit and S5) use bench `loop`'s own settings (KLU, default reltol, a largest step of 1/50 of a period). The wall
time of each deck is written to timing.txt in $SIGNOFF_DIR. The script exits non-zero when a simulation fails or a
figure cannot be measured (after printing the figures that could).
"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import edges  # noqa: E402
import loop  # noqa: E402  (PRESET and frame_text: bench loop's codes, REF driver and static codes)
import rawfile  # noqa: E402

START_ERR_PS = 180.0    # every step starts with FB this late (at least 150 ps)
PRE_CYCLES = 8          # cycles with VC clamped, before the release
RUN_CYCLES = 120        # cycles after the release; S5 costs about 6 s of ngspice a cycle at tt
MEAN_N = 32             # running mean and end window, cycles
GAIN_C1, GAIN_SPAN = 36, 32  # running means ending at cycles 36, 68 and 100 give the per-cycle gain
MAX_PARALLEL = 3
CLAMP_S = 0.1           # the start clamp's conductance (10 ohm: 0.2 mV under a 20 uA pulse)
FIT_OFFSETS = (-0.08, -0.04, 0.0, 0.04, 0.08)  # first fit pass, VC about the preset's starting VC
FIT_DV = 0.02           # second fit pass: lock point +- this
FIT_CYCLES = 12         # REF edges in a fit deck; edges 7 to 12 are measured, once the line has settled
FIT_D0 = (7, 8, 9)      # edges that reach R from T0 (D low); D rises after edge 9's T0 edge
FIT_D1 = (10, 11, 12)   # edges that reach R from T1
BEH_EDGE = 50e-12       # 10-90% edge of every behavioural block's output
ICP = 20e-6             # behavioural pump current (docs/loop-design.md)
RF, C1F, C2F = 1e3, 0.1e-12, 1.1e-12  # behavioural filter
PFD_TRST = 100e-12      # behavioural detector's reset delay
STEPS = ("s0", "s1", "s2", "s3", "s4", "s5")
TRANSISTOR_STEPS = 50   # the fit's and S5's largest time step is a period over this: T/50, bench loop's setting when
                        # the study was recorded (docs/loop-design.md, section 10); bench loop now runs at T/150


class BenchError(Exception):
    """A simulation failed or a figure cannot be measured."""


# ---------------------------------------------------------------------------------------------------------------
# Measurement (FB - REF from benches/edges.py; the figures below are this bench's own)

def next_after(times, t0):
    """The first instant in the sorted array `times` later than t0; MeasureError if there is none."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or not np.isfinite(t0):
        raise edges.MeasureError("edge times must be a finite 1-D array and t0 finite")
    if np.any(np.diff(times) < 0):
        raise edges.MeasureError("edge times are not sorted")
    k = np.searchsorted(times, t0, side="right")
    if k >= times.size:
        raise edges.MeasureError(f"no edge after {t0:g} s")
    return float(times[k])


def settling_gain(errors, c1=GAIN_C1, span=GAIN_SPAN, n=MEAN_N):
    """Per-cycle loop gain from a first-order settling, read off three running means.

    errors[c - 1] is the phase error of cycle c (c = 1 .. len). m(c) is the n-cycle running mean ending at cycle c.
    a = 1 - ((m(c1 + 2*span) - m(c1 + span))/(m(c1 + span) - m(c1)))^(1/span). For e(c) = E*(1 - a)^c + e_end the
    running means decay by (1 - a) a cycle towards e_end, so the figure is a itself, whatever e_end is. It is
    benches/behavioural/loop.sp's a_meas (windows ending at cycles 36 and 68) with the end value taken out by a
    third window rather than by the run's last mean, which lies too close to the settling in a 120-cycle run.
    """
    e = np.asarray(errors, dtype=float)
    c3 = c1 + 2 * span
    if not (n <= c1 and span >= 1 and c3 <= e.size):
        raise edges.MeasureError(f"the gain windows ending at {c1}, {c1 + span}, {c3} need {n} <= {c1} and "
                                 f"{c3} <= {e.size} cycles of data")
    if not np.all(np.isfinite(e)):
        raise edges.MeasureError("a cycle has no phase error")
    m = edges.running_mean(e, n)  # m[i] ends at cycle i + n
    m1, m2, m3 = m[c1 - n], m[c1 + span - n], m[c3 - n]
    d1, d2 = m2 - m1, m3 - m2
    if d1 == 0 or not (0 < d2 / d1 < 1):
        raise edges.MeasureError(f"the running mean does not settle geometrically over cycles {c1} to {c3} "
                                 f"(steps {d1:.3g} then {d2:.3g} ps): no first-order settling to read")
    return float(1.0 - (d2 / d1) ** (1.0 / span))


def peak_to_peak(values):
    """Largest minus least of a window of values, all finite."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise edges.MeasureError("a peak-to-peak needs two or more finite values")
    return float(v.max() - v.min())


def time_mean(t, v, t0, t1):
    """Mean of v(t) over [t0, t1], trapezoidal on the samples, interpolated at both ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise edges.MeasureError("time and value must be equal finite 1-D arrays")
    if np.any(np.diff(t) < 0):
        raise edges.MeasureError("time does not increase")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise edges.MeasureError(f"the window {t0:g}..{t1:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    val = np.interp(grid, t, v)
    return float(np.sum(0.5 * (val[1:] + val[:-1]) * np.diff(grid)) / (t1 - t0))


def loop_figures(raw, period, vdd, t_release):
    """The step's figures from its waveforms: v(ref), v(fb), v(vc)."""
    t = raw["time"]
    ref = edges.rising_crossings(t, raw["v(ref)"], vdd / 2)
    fb = edges.rising_crossings(t, raw["v(fb)"], vdd / 2)
    err = edges.phase_errors(ref, fb, period) * 1e12
    before = np.nonzero(ref < t_release - 0.2 * period)[0]
    after = np.nonzero(ref > t_release)[0]
    if before.size < 4 or after.size < RUN_CYCLES:
        raise edges.MeasureError(f"{before.size} REF edges before the release and {after.size} after; "
                                 f"4 and {RUN_CYCLES} needed")
    init = err[before[-4:]]
    run = err[after[:RUN_CYCLES]]
    if not (np.all(np.isfinite(init)) and np.all(np.isfinite(run))):
        raise edges.MeasureError("a cycle has no returned edge within half a period of its reference edge")
    end = run[-MEAN_N:]
    t_end0 = ref[after[RUN_CYCLES - MEAN_N]]
    t_end1 = ref[after[RUN_CYCLES - 1]]
    return {
        "init_err_ps": float(np.mean(init)),
        "hold_err_ps": float(np.mean(end)),
        "a": settling_gain(run),
        "vc_lock_v": time_mean(t, raw["v(vc)"], t_end0, t_end1),
        "dj_pp_ps": peak_to_peak(end),
        "drift_ps": float(np.mean(end) - np.mean(run[-2 * MEAN_N:-MEAN_N])),
    }, run


# ---------------------------------------------------------------------------------------------------------------
# Decks

BEHAVIOURAL = r"""
* ---- behavioural blocks (B-sources and ideal R, C; design aid only) ----
.func hi(v) {0.5*(1+tanh((v-vdd/2)/(0.02*vdd)))}
.func hq(v) {0.5*(1+tanh((v-0.5)/0.02))}
* ramp stage: x runs 0..1 at 1/(2*td(VC)) while IN is high (back while low); OUT switches as x crosses 0.5
.subckt bh_stage in out vc td0=100p kd=0 vc0=0.9 w=0.05
bx 0 x i = 1e-12*(hi(v(in))*min(1,max(0,(1-v(x))/0.02)) - (1-hi(v(in)))*min(1,max(0,v(x)/0.02)))
+ /(2*max(td0-kd*(v(vc)-vc0),10p))
cx x 0 1p
bo out 0 v = vdd*0.5*(1+tanh((v(x)-0.5)/w))
.ends bh_stage
* dither mux (ord_dmux2's ports): the select takes D while T0 and T1 are both low; OUT = the selected tap, delayed
.subckt bh_dmux2 t0 t1 d out pvdd pvss tdm=100p w=0.1
bwl wl 0 v = (1-hi(v(t0)))*(1-hi(v(t1)))
bsl 0 sl i = 0.5m*v(wl)*(hi(v(d))-v(sl))
csl sl 0 1f
rsl sl 0 1g
bmx mx 0 v = v(t0)*(1-v(sl)) + v(t1)*v(sl)
xo mx out 0 bh_stage td0={tdm} w={w}
.ends bh_dmux2
* first-order 5-bit delta-sigma modulator (ord_dsm's ports): state s = accumulator/32, D its registered carry;
* master latches (s + K/32) mod 1 and the carry while CK is low, slave copies while CK is high; RST_B low clears
.subckt bh_dsm ck rst_b k0 k1 k2 k3 k4 d pvdd pvss
bkf kf 0 v = (hi(v(k0))+2*hi(v(k1))+4*hi(v(k2))+8*hi(v(k3))+16*hi(v(k4)))/32
bsm sm 0 v = v(s)+v(kf)
bcy cy 0 v = 0.5*(1+tanh((v(sm)-(1-1/64))/0.002))
brb rb 0 v = hi(v(rst_b))
bm 0 m i = 0.5m*(v(rb)*(1-hi(v(ck)))*((v(sm)-v(cy))-v(m)) - (1-v(rb))*v(m))
bmc 0 mc i = 0.5m*(v(rb)*(1-hi(v(ck)))*(v(cy)-v(mc)) - (1-v(rb))*v(mc))
bs 0 s i = 0.5m*(v(rb)*hi(v(ck))*(v(m)-v(s)) - (1-v(rb))*v(s))
bq 0 q i = 0.5m*(v(rb)*hi(v(ck))*(v(mc)-v(q)) - (1-v(rb))*v(q))
cm m 0 1f
cmc mc 0 1f
cs s 0 1f
cq q 0 1f
rm m 0 1g
rmc mc 0 1g
rs s 0 1g
rq q 0 1g
bd d 0 v = vdd*hq(v(q))
.ends bh_dsm
* phase-frequency detector (ord_pfd's ports): two edge-triggered flops (D = 1) and a delayed reset
.subckt bh_pfd r f up up_b dn dn_b pvdd pvss trst=100p
bmu 0 mu i = 0.5m*((1-hi(v(r)))*(1-v(rs))*(1-v(mu)) - v(rs)*v(mu))
cmu mu 0 1f
bqu 0 qu i = 0.5m*(hi(v(r))*(1-v(rs))*(v(mu)-v(qu)) - v(rs)*v(qu))
cqu qu 0 1f
bmd 0 md i = 0.5m*((1-hi(v(f)))*(1-v(rs))*(1-v(md)) - v(rs)*v(md))
cmd md 0 1f
bqd 0 qd i = 0.5m*(hi(v(f))*(1-v(rs))*(v(md)-v(qd)) - v(rs)*v(qd))
cqd qd 0 1f
rlmu mu 0 1g
rlqu qu 0 1g
rlmd md 0 1g
rlqd qd 0 1g
bup up 0 v = vdd*hq(v(qu))
bupb up_b 0 v = vdd*(1-hq(v(qu)))
bdn dn 0 v = vdd*hq(v(qd))
bdnb dn_b 0 v = vdd*(1-hq(v(qd)))
ba a0 0 v = hq(v(qu))*hq(v(qd))
by 0 y i = 1m*(v(a0)*(0.9/trst)*1p*min(1,max(0,(1-v(y))/0.02)) - (1-v(a0))*1m*min(1,max(0,v(y)/0.02)))
cy y 0 1f
brs rs 0 v = 0.5*(1+tanh((v(y)-0.9)/0.01))
.ends bh_pfd
* charge pump (ord_cp's ports): an ideal current, steered by UP_B (low while UP) and DN as ord_cp's output switches
.subckt bh_cp up up_b dn dn_b out en vbn vbnc vbp vbpc pvdd pvss icp=20u
bp pvss out i = icp*(min(1,max(0,(vdd-v(up_b))/vdd)) - min(1,max(0,v(dn)/vdd)))
.ends bh_cp
* filter (ord_lpf's ports): C2 on VC, R in series with C1; HOLD is not modelled (held low in every step)
.subckt bh_lpf vc hold pvdd pvss rf=1k c1f=0.1p c2f=1.1p
c2 vc pvss {c2f}
r1 vc n1 {rf}
c1 n1 pvss {c1f}
.ends bh_lpf
"""


def edge_width(td):
    """The tanh width, in x, that gives a ramp stage of delay td an output edge of BEH_EDGE (10-90%), at most 0.1."""
    return min(0.1, BEH_EDGE / (2.1972 * 2 * td))


def common_text(env, preset, n_cycles, title):
    """Includes, then bench loop's own frame (supplies, REF's driver, the logic's static codes): every deck's."""
    period = 1.0 / fref_hz(env)
    frame, t_first = loop.frame_text(env, preset, period, n_cycles)
    text = f"""* {title}
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
.include "{ROOT}/cells/ord_line.spice"
.include "{ROOT}/benches/fixtures/tree.spice"
{frame}"""
    return text, t_first, period


def fref_hz(env):
    return float(env.get("SIGNOFF_FREF_MHZ") or 400) * 1e6


def tap_vector(tap):
    """The selected tap's vector: T6, T8 and T10 are ord_line's ports, the odd taps its inner nets."""
    return f"v(t{tap})" if tap % 2 == 0 else f"v(xline.t{tap})"


def fit_deck(env, preset, vc):
    """The transistor line at a fixed VC: ord_line, ord_obuf, the tree fed back, ord_pfd on R and F."""
    text, t_first, period = common_text(env, preset, FIT_CYCLES, f"swap study fit: ord_line at VC = {vc:.4f} V")
    vdd = float(env["SIGNOFF_VDD"])
    t_d = t_first + (FIT_D0[-1] - 1) * period + 0.3e-9  # D rises while T0 is high after REF edge 9
    stop = t_first + (FIT_CYCLES - 1) * period + period + 1.2e-9
    text += f"""vc vc 0 {vc:.5f}
vds ds 0 PWL(0 0 {t_d:.6e} 0 {t_d + 80e-12:.6e} {vdd})
x_d ds 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xline ref fb vc en b0 b1 sel0 sel1 sel2 sel3 sel4 d t0 t2 t4 t6 t8 t10 tm r f vdd 0 ord_line
* T0's load from ord_dsm: its clock input is a kit clkbuf_1
xt0l t0 0 0 vdd vdd t0l sky130_fd_sc_hd__clkbuf_1
xpfd r f up upb dn dnb vdd 0 ord_pfd
xobuf tm en tree vdd 0 ord_obuf
xtree tree fb vddt 0 ord_tree
.option klu
.tran 2p {stop:.6e} 0 {period / TRANSISTOR_STEPS:.4e}
.control
set num_threads=1
run
write fit.raw v(ref) v(t0) v(xline.t1) {tap_vector(preset['tap'])} v(tm) v(tree) v(fb) v(r) v(xline.fi) v(xline.fm) v(f)
quit
.endc
.end
"""
    return text, t_first, period


def fit_measure(raw, preset, vdd, period):
    """Delays of one fit deck, as means over REF edges FIT_D0 + FIT_D1 (each hop timed to the first edge after the
    previous hop's); R from T0 on the FIT_D0 edges and from T1 on the FIT_D1 edges."""
    t = raw["time"]
    tap = preset["tap"]
    names = {"ref": "v(ref)", "t0": "v(t0)", "t1": "v(xline.t1)", "tap": tap_vector(tap), "tm": "v(tm)",
             "tree": "v(tree)", "fb": "v(fb)", "r": "v(r)", "fi": "v(xline.fi)", "fm": "v(xline.fm)", "f": "v(f)"}
    cross = {key: edges.rising_crossings(t, raw[name], vdd / 2) for key, name in names.items()}
    need = max(FIT_D1)
    if cross["ref"].size < need:
        raise edges.MeasureError(f"only {cross['ref'].size} REF edges in a fit deck, {need} needed")
    rows = []
    for k in FIT_D0 + FIT_D1:
        e = {"ref": cross["ref"][k - 1]}
        for key, prev in (("t0", "ref"), ("t1", "t0"), ("tap", "t1"), ("tm", "tap"), ("tree", "tm"), ("fb", "tree"),
                          ("fi", "fb"), ("fm", "fi"), ("f", "fm")):
            e[key] = next_after(cross[key], e[prev])
        e["r"] = next_after(cross["r"], e["t0"] if k in FIT_D0 else e["t1"])
        rows.append(e)
    d0, d1 = rows[:len(FIT_D0)], rows[len(FIT_D0):]

    def mean(f, part=rows):
        return float(np.mean([f(e) for e in part]))

    # R after REF, mean of D = 0 and D = 1 (K = 16)
    r_mean = 0.5 * (mean(lambda e: e["r"] - e["ref"], d0) + mean(lambda e: e["r"] - e["ref"], d1))
    return {
        "total": mean(lambda e: e["fb"] - e["ref"]),
        "ibuf": mean(lambda e: e["t0"] - e["ref"]),
        "stage": mean(lambda e: (e["tap"] - e["t0"]) / tap),
        "step1": mean(lambda e: e["t1"] - e["t0"]),
        "tmux": mean(lambda e: e["tm"] - e["tap"]),
        "obuf": mean(lambda e: e["tree"] - e["tm"]),
        "tree": mean(lambda e: e["fb"] - e["tree"]),
        "dmux_t0": mean(lambda e: e["r"] - e["t0"], d0),
        "dmux_t1": mean(lambda e: e["r"] - e["t1"], d1),
        "match": mean(lambda e: e["f"] - e["fb"]) - r_mean,
        "mpath": mean(lambda e: e["f"] - e["fb"]),
        "total_spread": float(np.ptp([e["fb"] - e["ref"] for e in rows])),
    }


def step_deck(env, preset, step, fit):
    """The loop deck of one step (s0 .. s5), cumulative swaps."""
    n = int(step[1])
    tap = preset["tap"]
    n_cycles = PRE_CYCLES + RUN_CYCLES + 2
    text, t_first, period = common_text(env, preset, n_cycles, f"swap study step S{n}, tap {tap}")
    t_release = t_first + (PRE_CYCLES - 1) * period + period / 2
    stop = t_first + (n_cycles - 1) * period + 0.6 * period
    vcs = fit["vc_start"] if n >= 5 else fit["vc_start_b"]
    b = []
    b.append(f"* start: VC held at {vcs:.5f} V until {t_release * 1e9:.4f} ns (bench clamp, the same in every step)")
    b.append(f"vrel rel 0 PWL(0 1 {t_release:.6e} 1 {t_release + 20e-12:.6e} 0)")
    b.append(f"bclamp 0 vc i = v(rel)*({vcs:.6f}-v(vc))*{CLAMP_S:g}")
    b.append("* wire load of VC at ord_core's level")
    b.append("cw_vc vc 0 3f")
    if n >= 5:
        b.append("* S5: the line, output buffer and tree as transistors")
        b.append("xline ref fb vc en b0 b1 sel0 sel1 sel2 sel3 sel4 d t0 t2 t4 t6 t8 t10 tm r f vdd 0 ord_line")
        b.append("xobuf tm en tree vdd 0 ord_obuf")
        b.append("xtree tree fb vddt 0 ord_tree")
    else:
        st, kd, vl = fit["stage"], fit["kd"], fit["vc_lock"]
        w = edge_width(st)
        b.append(f"* behavioural line: {tap} stages of {st * 1e12:.3f} ps at VC = {vl:.5f} V, slope {kd * 1e12:.2f} ps/V a stage")
        b.append(f"xib ref t0 0 bh_stage td0={fit['ibuf']:.6e} w={edge_width(fit['ibuf']):.4f}")
        nodes = ["t0"] + [f"t{j}" for j in range(1, tap + 1)]
        for j in range(tap):
            b.append(f"xs{j + 1} {nodes[j]} {nodes[j + 1]} vc bh_stage td0={st:.6e} kd={kd:.6e} vc0={vl:.6f} w={w:.4f}")
        b.append(f"xtm t{tap} tm 0 bh_stage td0={fit['tmux']:.6e} w={edge_width(fit['tmux']):.4f}")
        b.append(f"xob tm tree 0 bh_stage td0={fit['obuf']:.6e} w={edge_width(fit['obuf']):.4f}")
        half_tree = fit["tree"] / 2
        b.append(f"xtr1 tree trm 0 bh_stage td0={half_tree:.6e} w={edge_width(half_tree):.4f}")
        b.append(f"xtr2 trm fb 0 bh_stage td0={half_tree:.6e} w={edge_width(half_tree):.4f}")
        b.append("* matched path: input stage copy, mux copy, half stage")
        b.append(f"xibf fb fi 0 bh_stage td0={fit['ibuf']:.6e} w={edge_width(fit['ibuf']):.4f}")
        b.append(f"xhc fm f vc bh_stage td0={st / 2:.6e} kd={kd / 2:.6e} vc0={vl:.6f} w={edge_width(st / 2):.4f}")
        if n >= 4:
            b.append("* S4: the dither as transistors")
            b.append("xdsm t0 rst_b k0 k1 k2 k3 k4 d vdd 0 ord_dsm")
            b.append("xdm t0 t1 d r vdd 0 ord_dmux2")
            b.append("xdmf fi fi 0 fm vdd 0 ord_dmux2")
        else:
            tdm = fit["dmux_t0"]
            b.append("xdsm t0 rst_b k0 k1 k2 k3 k4 d vdd 0 bh_dsm")
            b.append(f"xdm t0 t1 d r vdd 0 bh_dmux2 tdm={tdm:.6e} w={edge_width(tdm):.4f}")
            b.append(f"xdmf fi fi 0 fm vdd 0 bh_dmux2 tdm={tdm:.6e} w={edge_width(tdm):.4f}")
    if n >= 5:
        b.append("xdsm t0 rst_b k0 k1 k2 k3 k4 d vdd 0 ord_dsm")
    b.append("xpfd r f up upb dn dnb vdd 0 " + ("ord_pfd" if n >= 1 else f"bh_pfd trst={PFD_TRST:g}"))
    if n >= 2:
        b.append("xbias en vbn vbnc vbp vbpc vdd 0 ord_bias")
        b.append("xcp up upb dn dnb vc en vbn vbnc vbp vbpc vdd 0 ord_cp")
    else:
        b.append(f"xcp up upb dn dnb vc en vbn vbnc vbp vbpc vdd 0 bh_cp icp={ICP:g}")
    if n >= 3:
        b.append("xlpf vc hold vdd 0 ord_lpf")
    else:
        b.append(f"xlpf vc hold vdd 0 bh_lpf rf={RF:g} c1f={C1F:g} c2f={C2F:g}")
    if n >= 5:
        opts = ".option klu"
        tran = f".tran 2p {stop:.6e} 0 {period / TRANSISTOR_STEPS:.4e}"
    else:
        opts = ".options reltol=1e-5"
        tran = f".tran 2p {stop:.6e} 0 5p"
    text += (BEHAVIOURAL if n < 5 else "") + "\n".join(b) + f"""
{opts}
{tran}
.control
set num_threads=1
run
write step.raw v(ref) v(fb) v(vc)
quit
.endc
.end
"""
    return text, t_release, period


# ---------------------------------------------------------------------------------------------------------------
# Running

def run_deck(folder, name, text, timing):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    timing[str(folder.name)] = time.monotonic() - start
    log_text = log.read_text(errors="replace")
    bad = [line for line in log_text.splitlines()
           if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {folder} (exit {done.returncode}): {bad[:2]}; see {log}")
    return folder


def run_fit_point(env, preset, top, label, vc, timing):
    text, _, period = fit_deck(env, preset, vc)
    folder = run_deck(top / f"fit_{label}", "fit", text, timing)
    raw = rawfile.read(folder / "fit.raw")
    return vc, fit_measure(raw, preset, float(env["SIGNOFF_VDD"]), period)


def lock_point(points, period):
    """VC where REF to FB is one period, by linear interpolation on the fit points (the delay falls with VC)."""
    vcs = np.array([p[0] for p in points])
    err = np.array([p[1]["total"] - period for p in points])
    order = np.argsort(vcs)
    vcs, err = vcs[order], err[order]
    if not np.all(np.diff(err) < 0):
        raise edges.MeasureError(f"REF to FB does not fall with VC over the fit points: {err * 1e12}")
    if not (err[0] > 0 > err[-1]):
        raise edges.MeasureError(f"the fit points {vcs} do not bracket the lock point (errors {err * 1e12} ps)")
    return float(np.interp(0.0, err[::-1], vcs[::-1])), vcs, err


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            print(f"Error: swaps bench: {key} is not set: run this as signoff's command bench")
            sys.exit(1)
    corner = env["SIGNOFF_CORNER"]
    if corner not in loop.PRESET:
        print(f"Error: swaps bench: no preset codes for corner {corner} in benches/loop.py")
        sys.exit(1)
    preset = loop.PRESET[corner]
    top = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    timing = {}
    failures = []
    fit = {}
    results = {}
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        try:
            # Fit, pass 1: the REF-to-FB delay against VC, the lock point and the transistor line's start.
            base = preset["vc0"]
            jobs = [pool.submit(run_fit_point, env, preset, top, f"a{j}", base + dv, timing)
                    for j, dv in enumerate(FIT_OFFSETS)]
            pass1 = [job.result() for job in jobs]
            period = 1.0 / fref_hz(env)
            vc_lock1, vcs, err = lock_point(pass1, period)
            target = START_ERR_PS * 1e-12
            if not (err[0] > target):
                raise edges.MeasureError(f"the fit points reach only {err[0] * 1e12:.1f} ps of FB lateness, "
                                         f"{START_ERR_PS} needed")
            vc_start0 = float(np.interp(target, err[::-1], vcs[::-1]))
            # Fit, pass 2: the lock point +- FIT_DV, and the start VC checked.
            jobs = [pool.submit(run_fit_point, env, preset, top, label, vc, timing)
                    for label, vc in (("b_lo", vc_lock1 - FIT_DV), ("b_hi", vc_lock1 + FIT_DV),
                                      ("b_start", vc_start0))]
            (vlo, lo), (vhi, hi_), (_, st) = [job.result() for job in jobs]
            kd = -(hi_["stage"] - lo["stage"]) / (vhi - vlo)
            ktot = -(hi_["total"] - lo["total"]) / (vhi - vlo)
            if kd <= 0 or ktot <= 0:
                raise edges.MeasureError(f"the line does not speed up with VC at the lock point (kd {kd:g} s/V)")
            # the lock point refined on the two close points
            vc_lock = vlo + (lo["total"] - period) / ktot
            mid = {key: 0.5 * (lo[key] + hi_[key]) for key in lo}
            stage_lock = mid["stage"] - kd * (vc_lock - 0.5 * (vlo + vhi))
            # the transistor line's start, one Newton step on pass 1's slope
            slope1 = -np.polyfit(vcs, err, 1)[0]
            vc_start = vc_start0 + (st["total"] - period - target) / slope1
            fixed = mid["ibuf"] + mid["tmux"] + mid["obuf"] + mid["tree"]
            n_st = preset["tap"]
            # the behavioural line's start: N*(stage - kd*(VC - vc_lock)) + fixed - T = target
            vc_start_b = vc_lock + (n_st * stage_lock + fixed - period - target) / (n_st * kd)
            fit = {"vc_lock": vc_lock, "stage": stage_lock, "kd": kd, "ibuf": mid["ibuf"], "tmux": mid["tmux"],
                   "obuf": mid["obuf"], "tree": mid["tree"], "dmux_t0": mid["dmux_t0"], "dmux_t1": mid["dmux_t1"],
                   "match": mid["match"], "vc_start": vc_start, "vc_start_b": vc_start_b, "step1": mid["step1"],
                   "spread": max(p[1]["total_spread"] for p in pass1 + [(vlo, lo), (vhi, hi_)])}
        except (BenchError, edges.MeasureError, rawfile.RawError) as error:
            print(f"Error: swaps bench: the fit failed: {error}")
            sys.exit(1)
        print(f"fit_vc_lock_v = {fit['vc_lock']:.5f}")
        print(f"fit_stage_ps = {fit['stage'] * 1e12:.3f}")
        print(f"fit_kd_ps_per_v = {fit['kd'] * 1e12:.2f}")
        print(f"fit_step1_ps = {fit['step1'] * 1e12:.3f}")
        for key in ("ibuf", "tmux", "obuf", "tree", "dmux_t0", "dmux_t1", "match"):
            print(f"fit_{key}_ps = {fit[key] * 1e12:.3f}")
        print(f"fit_vc_start_v = {fit['vc_start']:.5f}")
        print(f"fit_vc_start_b_v = {fit['vc_start_b']:.5f}")
        print(f"fit_edge_spread_ps = {fit['spread'] * 1e12:.2f}")
        sys.stdout.flush()

        def run_step(step):
            text, t_release, period = step_deck(env, preset, step, fit)
            folder = run_deck(top / step, "step", text, timing)
            raw = rawfile.read(folder / "step.raw")
            figures, run = loop_figures(raw, period, vdd, t_release)
            np.savetxt(folder / "errors_ps.txt", run, fmt="%.4f",
                       header="FB - REF (ps) of cycles 1.. after the release, wrapped to one period")
            return figures

        jobs = {step: pool.submit(run_step, step) for step in sorted(STEPS, reverse=True)}
        for step in STEPS:
            try:
                results[step] = jobs[step].result()
            except (BenchError, edges.MeasureError, rawfile.RawError) as error:
                failures.append(f"{step}: {error}")
    for step in STEPS:
        if step in results:
            for key in ("init_err_ps", "hold_err_ps", "a", "vc_lock_v", "dj_pp_ps", "drift_ps"):
                value = results[step][key]
                print(f"{step}_{key} = {value:.5f}" if key in ("a", "vc_lock_v") else f"{step}_{key} = {value:.4f}")
    with open(top / "timing.txt", "w") as out:
        for name in sorted(timing):
            out.write(f"{name} {timing[name]:.1f} s\n")
    if failures:
        for line in failures:
            print(f"Error: swaps bench: {line}")
        sys.exit(1)


if __name__ == "__main__":
    main()
