#!/usr/bin/env python3
"""Bench `search`: the logic's coarse search on this corner's transistor readings, over 200 to 400 MHz.

A signoff command bench, in three parts (docs/blocks.md, "Changes made by the project", defines its figures):

1. One ngspice deck at the corner: ord_core whole with the replica tree, REF at 200 MHz (SEARCH_FREF_MHZ), HOLD
   high, so that VC sits where ord_lpf's hold leaves it during the coarse search (VC is not forced), SEL at tap 8,
   K = 16, IP = 0, and the band stepped 0, 1, 2, 3 within the one transient (B0 and B1 from PWL sources through kit
   buffers of their own). At each band's read edge it reads
     td_b     (T10 - T0)/10, the stage delay at the hold level
     t_fix_b  (FB - REF) - 8*td_b at the pins (SEL at tap 8)
     a_r      REFB rise - REF rise; a_f  FBB rise - FB rise (the bang-bang flop's inputs after their ord_ibuf)
     h_f      FBB's high time, s_f = h_f - T/2; h_r REFB's high time, s_r = h_r - T/2
     BBQ and HARM of the transistors, and VC
   The same deck holds a copy of the bang-bang flop (ord_bbpd behind ord_ibuf copies, on sources of its own) whose
   input is swept in 15 ps steps, one a cycle: it gives the flop's reset window w (flop_window).
2. From these, for any period T and tap N = 6..10 of band b, the detector's view of FB - REF is
     G(b, N) = t_fix_b + N*td_b + a_f - a_r,   x = G mod T  (FBB's rise after REFB's, wrapped to a period)
   and BBQ(b, N, T) follows ord_bbpd (bbq_rule): its sense stage is a latch of two NAND gates, transparent for D
   while CK is low; CK's rise sets the output when FBB is high then, and FBB's next rise within CK's high phase
   resets it, unless it comes later than w before CK's fall (the output's kit flop, clocked on CK's fall, then
   samples the set value). So BBQ = 0 (lag) when x < T/2 + s_r - w, 1 (lead) when x is also above T/2 - s_f (FBB
   still high at REFB's rise), and the flop keeps its last value in between (a window that exists only when
   s_f < w - s_r). s_f, s_r and w are taken as fixed offsets in ps at every frequency (edge delays, not shares of
   the period); the flop's few-ps offset at x = 0 (bench model's bb_offset) is not included. (The boundary was
   first taken as T/2 - s_f alone, FBB high at REFB's rise; with FB's long high time, s_f about 460 ps at ff and
   125 C, that rule read band 1 at 200 MHz as a lead where the transistors read a lag, about 290 ps from its
   boundary, and the reset window is why.) HARM(b, N, T) is the model's decode (model/loop_model.py harm_decode)
   with td_b and T. Self-check: at 200 MHz and tap 8 the predicted BBQ of each band must equal the transistors'
   wherever x lies more than BOUNDARY_PS from every boundary.
3. The logic's own search (rtl/ord_ctrl.sv, Icarus, benches/search_tb.sv) on the table of {KEEP, HARM, BBQ} for every
   pair at each of 801 frequency points, 200 to 400 MHz in 0.25 MHz steps, and the judge (judge, judge_point). A
   point where some pair with HARM low lies past one period and does not read a lead, floor(G/T) = 1, so that the
   loop closes on it by raising VC a little, holds a crossing: there a search that ends on a pair (found, or the
   first pair's trial) is good when that pair is such a one; FAIL and a search that ends in neither ("none") are
   bad, a missed crossing. A point where no pair closes lies beyond the line's reach at the hold level: counted
   apart (unreached), since no search can lock there.

Printed (name = value): missed_crossings (the row's figure), points, missed_lo_mhz and missed_hi_mhz (when a point
is missed), missed_OUTCOME_points (with _lo_mhz and _hi_mhz) for each outcome, unreached_points (with _lo_mhz and
_hi_mhz), inversions (adjacent pairs of the table's order whose G is not increasing), worst_excess_pct (the
largest (G - T)/(N*td_b) over the good found and trial outcomes, x100: the share of the pair's line delay that VC
must remove), vc_hold_v, td_bB_ps, t_fix_bB_ps, fbb_shift_bB_ps (s_f) and fbb_shift_ps (their mean), refb_shift_ps
(s_r, the mean), flop_window_ps (w), bbq_offset_bB_ps (T/2 less the lead boundary, fixed in ps), settle_ps,
bbq_checked, g_pair_I_ps for each table index I,
reach_lo_mhz (1/G of the slowest pair: below it no pair reaches a period at the hold level), and cpu_s (the CPU
seconds of the ngspice and Icarus children).

The deck's timing (REF edges k = 0, 1, ... at the pins, 5 ns apart; SCHEDULE below). VC first. The pump is off in
HOLD, but each of the PFD's UP pulses still connects the pump's switch node ZP to VCP, and between pulses ZP sits on
the idle node DUM (ord_cp's follower, off with the pump, and its 200 fF MIM capacitor), which the operating point
leaves near 1.6 V: from there VC rose from 0.721 V to 0.92 V within three cycles at ff, 125 C and came back to 0.728 V
with a time constant of about 7.5 cycles as DUM drained onto VCP (a 90-cycle trial of this deck without the start
below, 2026-12-22; at tt, 125 C the tail was still 6 mV high after 50 cycles). In use the logic holds HOLD for
INIT_HOLD (192 reference cycles at 200 MHz) before its search, long enough for DUM to reach VCP. So the bench first
runs the operating point alone (one ngspice process) and starts the transient with DUM, ZP and ZN at that VCP (.ic,
held for the operating point only; VC itself is not set): VC then settled within 0.3 mV of the trial's 0.728 V in
about 20 cycles at ff, 125 C. Band 0 runs for 28 cycles and is read on edge 26 (VC_SETTLE_V over the four edges
before); ord_tmux5's walk to SEL's tap from the operating point (up to about six cycles) is done by then. Each later
band is switched just after a REF edge S (the B sources switch SWITCH_AFTER of a period after REF's source edge),
runs for eight cycles, so that a slow corner's read pulse (G and FBB's high time up to about 12 ns) is done before
the next switch, and is read on edge S + 5: the pulses launched up to S travelled partly in the old band, the
converter's VN and VP settle after the switch (SETTLE_PS), and check_clear asks that the FBB of the pulses in flight
at the switch has fallen before the flop's sample that the bench reads; the read pulse's edges must all come before
the next switch. BBQ and HARM change at REF's falling edge (the sample of the rising edge goes to a kit flop clocked
on the inverted clock), so each is read READ_BEFORE_S ahead of the REF rise that opens the next switch, which reads
the sample of edge S + 7 (band 0: edge 27). A band's FB - REF on the edge before its read edge must agree within
SETTLE_PS.

Cost: the operating point, then 53 reference cycles of the whole IP. The largest time step is MAX_STEP_S, 12.5 ps
(T/400), finer than the 25 to 50 ps that the readings' few ps would suggest: at ff, -40 C (the fast edges of the
tree's kit buffers, about 50 ps 10-90% at FB) 25 ps steps put FB - T8 5 to 23 ps late and scattered it by 18 ps from
edge to edge, where 12.5 ps steps agreed within 2 ps with a run at 25 ps and trtol=1 and scattered it by 0.3 ps, in
the same analysis time at that corner (832 against 834 s: the coarser step was rejecting points) (this deck at ff,
-40 C, 2026-12-22). At ff and tt, 125 C, 25 ps steps scattered FB - REF by 1 to 3.5 ps.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402
import rawfile  # noqa: E402
from loop import (CODE_WIRE_OHM, CORE_SPICE, EDGE_PS, LINE_CELL, check_log, core_instance,  # noqa: E402
                  frame_with_levels, line_view, ref_pwl, run_ngspice, tree_text, with_first_definitions)
import loop_model as lm  # noqa: E402
from blocks import _pulse_train as pulse_train, inst  # noqa: E402
from gen_table import read_svh  # noqa: E402

TB = HERE / "search_tb.sv"
RTL = ROOT / "rtl" / "ord_ctrl.sv"
TABLE_SVH = ROOT / "rtl" / "ord_ctrl_table.svh"

SEARCH_FREF_MHZ = 200.0  # the deck's own reference
SEL_TAP = 8              # the deck's tap (SEL2)
K_CODE = 16              # fine code: the dither's mean at mid-stage (the logic's K at the search)
IP_CODE = 0              # pump code: the pump is off while HOLD is high, so the code does not enter
TAPS = lm.TAPS           # 6..10
N_BANDS = lm.N_BANDS
# Each band: the REF edge just after which its B sources switch (None: from the start), its read edge (td, t_fix,
# a_r, a_f, h_f, h_r, VC) and the edge before which BBQ and HARM are read (the next band's switch edge, or the end).
SCHEDULE = (
    {"switch": None, "read": 26, "flags_before": 28},
    {"switch": 28, "read": 33, "flags_before": 36},
    {"switch": 36, "read": 41, "flags_before": 44},
    {"switch": 44, "read": 49, "flags_before": 52},
)
LAST_EDGE = 52           # REF's source has edges 0..LAST_EDGE; the run stops STOP_AFTER_S after the last
STOP_AFTER_S = 0.6e-9    # past the last REF pin edge (the kit clock buffer's delay, 0.1 to 0.3 ns)
SWITCH_AFTER = 0.1       # the B sources' 50% point, as a share of a period after REF's source edge S
READ_BEFORE_S = 100e-12  # BBQ and HARM are read this long before a REF pin rise (they settle after REF's fall)
MAX_STEP_S = 12.5e-12    # the transient's largest step (the docstring says why)
SETTLE_PS = 8.0          # FB - REF of the edge before the read edge must agree within this: a walk of the tap mux
                         # moves it by a stage (100 ps or more), the first clean edge after a band switch (S + 1)
                         # lies 6 to 13 ps short of the settled value; after a switch the line's T8 - T0 settled by
                         # about a factor of 3 a cycle at tt (band 3: 12.9, 3.8 and 1.2 ps from S + 1 to S + 4) and
                         # more slowly at ss, 125 C (band 3: 2.0, 7.4 and 2.8 ps, at 25 ps steps) and at ss, 1.71 V,
                         # -40 C (band 2: FB - REF moved 53.0, 11.6 and 5.4 ps on edges S + 3, S + 4 and S + 5,
                         # where a read on S + 4 failed this check), hence the read on S + 5 (the runs of 2026-12-22)
VC_SETTLE_V = 1.0e-3     # VC may move at most this over the 4 edges before band 0's read (0.18 mV at ff, 125 C
                         # and 0.03 mV at tt, 27 C in the runs of 2026-12-22). With the hold's tail falling with a
                         # time constant of about 7.5 cycles (the trial), about 1.4 times the 4-edge change is
                         # left: G moves 0.8 ps/mV at band 0, tap 10, a few ps/mV at most on the slower bands
VC_SETTLE_EDGES = 4
BOUNDARY_PS = 30.0       # the self-check compares BBQ where x lies further than this from every boundary
LEVEL_SHARE = 0.1        # a flag read must lie within this share of VDD from a rail
T8_T10_RATIO = (1.15, 1.35)  # (T10 - T0)/(T8 - T0) of a pulse: 10/8 on an even line; else the edges are mismatched
# The flop copy's sweep: its FBB rises x_k after its REFB, x_k = T/2 + FLOP_X0_S + FLOP_STEP_S*(k - FLOP_FIRST) from
# edge FLOP_FIRST on (x_FLOP_X0 before), so that h_r - x_k crosses every reset window from about -75 to 570 ps; its FB
# is high for FLOP_FB_HIGH of a period, so that FBB is high at each REFB rise (the set) and falls before its next
# rise (the reset can happen).
FLOP_X0_S = -540e-12
FLOP_STEP_S = 15e-12
FLOP_FIRST = 2
FLOP_FB_HIGH = 0.75
SWEEP_MHZ = tuple(200.0 + 0.25 * i for i in range(801))  # the logic's sweep: 200 to 400 MHz in 0.25 MHz steps
MAX_CYCLES = 3000        # LCLK cycles a point of the Icarus run may take (search_tb.sv)
CORE_VECTORS = ("v(ref)", "v(fb)", "v(bbq)", "v(harm)", "v(xcore.t0)", "v(xcore.t8)", "v(xcore.t10)",
                "v(xcore.refb)", "v(xcore.fbb)", "v(xcore.vc)")
FLOP_VECTORS = ("v(fl_ref)", "v(fl_refb)", "v(fl_fbb)", "v(fl_bbq)")
BENCH_VECTORS = CORE_VECTORS + FLOP_VECTORS
OP_LINE = "search op: vcp ="  # the op deck echoes VCP after this
PUMP_IDLE_NETS = ("dum", "zp", "zn")  # ord_cp's idle node (the follower's 200 fF MIM cap) and the switch nodes on it
TB_LINE = re.compile(r"^search point (\d+) (found|trial|fail|none) (\d+) (\d+) (\d+)\s*$")
TB_END = re.compile(r"^search_tb: end (\d+)\s*$", re.M)


class BenchError(Exception):
    """The bench cannot give its figures: a simulation failed, or its output is missing or garbled."""


def fail(message):
    print(f"search bench error: {message}", file=sys.stderr)
    print(f"Error: search bench: {message}")
    sys.exit(1)


# ---------------------------------------------------------------------------------------------------------------
# The deck
# ---------------------------------------------------------------------------------------------------------------

def band_bits(band):
    """(B0, B1) of a band 0..3."""
    return band & 1, band >> 1 & 1


def static_codes():
    """The logic's static outputs in this deck, {bench net: 0 or 1}: HOLD and EN high, SEL one-hot at SEL_TAP, K
    and IP (RST_B and the band have sources of their own)."""
    bits = {"hold": 1, "en": 1}
    bits |= {f"sel{j}": int(TAPS[j] == SEL_TAP) for j in range(5)}
    bits |= {f"k{j}": K_CODE >> j & 1 for j in range(5)}
    bits |= {f"ip{j}": IP_CODE >> j & 1 for j in range(5)}
    return bits


def switch_time(t_first, period, edge):
    """The B sources' 50% time for a switch just after REF's source edge `edge`."""
    return t_first + (edge + SWITCH_AFTER) * period


def band_pwl(bit, vdd, t_first, period):
    """PWL points of B0 (bit 0) or B1 (bit 1) through the bands of SCHEDULE: each change a real edge (EDGE_PS,
    10-90%) centred on its switch time."""
    ramp = EDGE_PS * 1e-12 / 0.8
    level = band_bits(0)[bit]
    points = [(0.0, level * vdd)]
    for band, row in enumerate(SCHEDULE[1:], start=1):
        new = band_bits(band)[bit]
        if new != level:
            t = switch_time(t_first, period, row["switch"])
            points += [(t - ramp / 2, level * vdd), (t + ramp / 2, new * vdd)]
            level = new
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def flop_x(k, period):
    """The flop copy's FBB-after-REFB offset at its edge k (s)."""
    return period / 2 + FLOP_X0_S + FLOP_STEP_S * max(k - FLOP_FIRST, 0)


def flop_text(netlist, vdd, period, t_first):
    """The flop copy: ord_bbpd behind two ord_ibuf copies (FL_REFB, FL_FBB), each pin driven by a kit clock buffer
    on VDRV from a source of its own and loaded as ord_core loads REF (three input stages) and FB (two), BBQ's load
    the logic's flop; FL_REF at the deck's period, FL_FB high FLOP_FB_HIGH of a period, rising flop_x(k) after
    FL_REF's source edge k."""
    rises = [t_first + k * period for k in range(LAST_EDGE + 1)]
    ref = pulse_train(rises, period, vdd)
    fb = pulse_train([r + flop_x(k, period) for k, r in enumerate(rises)], period, vdd, duty=FLOP_FB_HIGH)

    def i(cell, name, spec):
        return inst(netlist, cell, name, dict(item.split("=") for item in spec.split()))

    return f"""* The flop's reset window: a copy of ord_bbpd behind its input-stage copies, on sources of its own; FL_FB
* rises {FLOP_X0_S * 1e12:+.0f} ps from half a period after FL_REF, {FLOP_STEP_S * 1e12:g} ps later each cycle.
vflref fl_refs 0 PWL({ref})
vflfb fl_fbs 0 PWL({fb})
xflrd fl_refs 0 0 vdrv vdrv fl_ref sky130_fd_sc_hd__clkbuf_4
xflfd fl_fbs 0 0 vdrv vdrv fl_fb sky130_fd_sc_hd__clkbuf_4
{i("ord_ibuf", "xfllr", "IN=fl_ref EN=en OUT=fl_lr VDD=vdd VSS=0")}
{i("ord_ibuf", "xflra", "IN=fl_ref EN=en OUT=fl_ra VDD=vdd VSS=0")}
{i("ord_ibuf", "xflbr", "IN=fl_ref EN=en OUT=fl_refb VDD=vdd VSS=0")}
{i("ord_ibuf", "xfllf", "IN=fl_fb EN=en OUT=fl_lf VDD=vdd VSS=0")}
{i("ord_ibuf", "xflbf", "IN=fl_fb EN=en OUT=fl_fbb VDD=vdd VSS=0")}
{i("ord_bbpd", "xflbb", "CK=fl_refb D=fl_fbb Q=fl_bbq VDD=vdd VSS=0")}
cflrefb fl_refb 0 3.2f
cflfbb fl_fbb 0 3.2f
xflq lclk fl_bbq 0 0 vddl vddl fl_q sky130_fd_sc_hd__dfxtp_1
"""


def frame_text(vdd, period):
    """Supplies, REF's driver, the logic's levels and RST_B as benches/loop.py's frame (frame_with_levels), with the
    static levels of static_codes and B0 and B1 each from a PWL source through a kit buffer of its own. Returns the
    SPICE text and REF's first source edge (50%)."""
    _, t_first = ref_pwl(period, EDGE_PS * 1e-12 / 0.8, LAST_EDGE + 1)
    bands = "".join(f"vb{bit}src b{bit}s 0 PWL({band_pwl(bit, vdd, t_first, period)})\n"
                    f"x_b{bit} b{bit}s 0 0 vddl vddl b{bit}d sky130_fd_sc_hd__buf_2\n"
                    f"rw_b{bit} b{bit}d b{bit} {CODE_WIRE_OHM:g}\n" for bit in (0, 1))
    extra = (f"* The band: B0 and B1 each from a PWL source through a kit buffer of its own, stepping 0, 1, 2, 3 (HOLD\n"
             f"* and EN high, SEL at tap {SEL_TAP}, K = {K_CODE}, IP = {IP_CODE} above).\n{bands}")
    return frame_with_levels(vdd, static_codes(), period, LAST_EDGE + 1, extra)


def deck_text(env, dum_v=None):
    """The deck; returns (text, period, REF's first source edge, stop time). With dum_v (V), the transient starts
    with the pump's idle node DUM and its switch nodes ZP and ZN at dum_v (.ic: held there for the operating point,
    then free); without it the deck is the operating point alone, which echoes VCP after OP_LINE."""
    vdd = float(env["SIGNOFF_VDD"])
    period = 1e-6 / SEARCH_FREF_MHZ
    frame, t_first = frame_text(vdd, period)
    stop = t_first + LAST_EDGE * period + STOP_AFTER_S
    saved = " ".join(BENCH_VECTORS)
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    except OSError as error:
        raise edges.MeasureError(f"cannot read the leaf netlists: {error}") from None
    view = line_view(env["SIGNOFF_NETLIST"])
    if dum_v is None:
        analysis = f"""* The operating point alone: VCP there, where DUM, ZP and ZN start in the transient's deck.
.option klu
.control
set num_threads=1
op
let vcp_op = v(xcore.vcp)
echo "{OP_LINE} $&vcp_op"
quit
.endc
.end
"""
    else:
        ic = " ".join(f"v(xcore.xcp.{net})={dum_v:.6f}" for net in PUMP_IDLE_NETS)
        analysis = f"""* The pump's idle node DUM and its switch nodes start at VCP, where the hold leaves them in use.
.ic {ic}
* Only the vectors the bench reads are kept.
.save {saved}
.option klu
.tran 2p {stop:.6e} 0 {MAX_STEP_S:.4e}
.control
set num_threads=1
run
rusage all
write search.raw {saved}
quit
.endc
.end
"""
    text = f"""* Ordith coarse-search readings at {SEARCH_FREF_MHZ:g} MHz, corner {env.get('SIGNOFF_CORNER', '?')}, \
{vdd:g} V, {env.get('SIGNOFF_TEMP', '?')} C: HOLD high, tap {SEL_TAP}, bands 0..3 in turn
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
{flop_text(env['SIGNOFF_NETLIST'], vdd, period, t_first)}{analysis}"""
    return text, period, t_first, stop


def op_vcp(log_text):
    """VCP at the operating point (V) from the op deck's log; fails when it printed none, or no number."""
    found = re.findall(rf"^{re.escape(OP_LINE)}\s+(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise edges.MeasureError(f"the operating point's log gives VCP {len(found)} times, once needed")
    try:
        value = float(found[0])
    except ValueError:
        raise edges.MeasureError(f"the operating point's VCP {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise edges.MeasureError(f"the operating point's VCP {found[0]!r} is not a number")
    return value


# ---------------------------------------------------------------------------------------------------------------
# The readings
# ---------------------------------------------------------------------------------------------------------------

def falling_crossings(t, v, level):
    return edges.rising_crossings(t, -np.asarray(v, dtype=float), -level)


def first_after(times, after, within, what):
    """The first time in `times` later than `after` and no later than after + within; fails when there is none."""
    times = np.asarray(times)
    hit = times[(times > after) & (times <= after + within)]
    if hit.size == 0:
        raise edges.MeasureError(f"{what}: no edge within {within * 1e9:.3f} ns after {after * 1e9:.3f} ns")
    return float(hit[0])


def level_at(t, v, when, vdd, what):
    """The logic level (0 or 1) of v at time `when`; fails unless it lies within LEVEL_SHARE of VDD of a rail."""
    if not t[0] <= when <= t[-1]:
        raise edges.MeasureError(f"{what}: {when * 1e9:.3f} ns lies outside the run")
    x = float(np.interp(when, t, v))
    if x <= LEVEL_SHARE * vdd:
        return 0
    if x >= (1 - LEVEL_SHARE) * vdd:
        return 1
    raise edges.MeasureError(f"{what}: {x:.3f} V at {when * 1e9:.3f} ns is no logic level")


def pulse_edges(vec, t, vdd, period):
    """The edges of each REF pulse k through the IP: {name: [time of pulse k]} for ref, t0, t8, t10, refb, fb, fbb
    (rises), refb_fall and fbb_fall. REF's k-th rise is pulse k; T0 and REFB are the first rises within half a
    period after it (a T0 rise that is not the k-th of T0 means an extra or a lost edge, which fails); T8 and T10 are
    the k-th rises of their nets (checked through their ratio in pulse_readings); FB the first rise within a period
    after T8's, FBB within half a period after FB's; each fall the first within a period after its rise. A pulse
    whose later edges are not in the run holds NaN there."""
    half = vdd / 2
    rise = {n: edges.rising_crossings(t, vec[n], half) for n in ("ref", "t0", "t8", "t10", "refb", "fb", "fbb")}
    fall = {n: falling_crossings(t, vec[n], half) for n in ("refb", "fbb")}
    out = {n: [] for n in ("ref", "t0", "t8", "t10", "refb", "fb", "fbb", "refb_fall", "fbb_fall")}
    nan = float("nan")
    for k, r in enumerate(rise["ref"]):
        t0 = first_after(rise["t0"], r, period / 2, f"pulse {k}, T0")
        if int(np.searchsorted(rise["t0"], t0)) != k:
            raise edges.MeasureError(f"pulse {k}: T0's rise after REF's is T0's rise "
                                     f"{int(np.searchsorted(rise['t0'], t0))}: an extra or a lost edge")
        x = {"ref": float(r), "t0": t0, "refb": first_after(rise["refb"], r, period / 2, f"pulse {k}, REFB")}
        x["t8"] = float(rise["t8"][k]) if k < rise["t8"].size else nan
        x["t10"] = float(rise["t10"][k]) if k < rise["t10"].size else nan
        x["fb"] = x["fbb"] = x["fbb_fall"] = x["refb_fall"] = nan
        try:
            x["refb_fall"] = first_after(fall["refb"], x["refb"], period, f"pulse {k}, REFB's fall")
            if math.isfinite(x["t8"]):
                x["fb"] = first_after(rise["fb"], x["t8"], period, f"pulse {k}, FB")
                x["fbb"] = first_after(rise["fbb"], x["fb"], period / 2, f"pulse {k}, FBB")
                x["fbb_fall"] = first_after(fall["fbb"], x["fbb"], period, f"pulse {k}, FBB's fall")
        except edges.MeasureError:
            pass  # left NaN; a pulse that the bench reads fails in pulse_readings
        for n in out:
            out[n].append(x[n])
    return {n: np.asarray(v) for n, v in out.items()}


def pulse_readings(p, k, period):
    """A band's figures from pulse k's edges (pulse_edges' output): td, t_fix, a_r, a_f, h_f, s_f, h_r, s_r and the
    detector's view G at tap SEL_TAP, all in s. Fails on a missing edge or on T8 and T10 that are not one
    pulse's."""
    if k >= p["ref"].size:
        raise edges.MeasureError(f"pulse {k}: only {p['ref'].size} REF edges in the run")
    x = {n: float(p[n][k]) for n in p}
    missing = [n for n, v in x.items() if not math.isfinite(v)]
    if missing:
        raise edges.MeasureError(f"pulse {k}: no {', '.join(missing)} edge")
    ratio = (x["t10"] - x["t0"]) / (x["t8"] - x["t0"]) if x["t8"] > x["t0"] else float("nan")
    if not T8_T10_RATIO[0] <= ratio <= T8_T10_RATIO[1]:
        raise edges.MeasureError(f"pulse {k}: (T10 - T0)/(T8 - T0) = {ratio:.3f}, not one pulse's 10/8")
    td = (x["t10"] - x["t0"]) / 10
    d_fb = x["fb"] - x["ref"]
    out = {"td": td, "d_fb": d_fb, "t_fix": d_fb - SEL_TAP * td, "a_r": x["refb"] - x["ref"],
           "a_f": x["fbb"] - x["fb"], "h_f": x["fbb_fall"] - x["fbb"], "h_r": x["refb_fall"] - x["refb"]}
    out["s_f"] = out["h_f"] - period / 2
    out["s_r"] = out["h_r"] - period / 2
    out["g"] = out["t_fix"] + SEL_TAP * out["td"] + out["a_f"] - out["a_r"]
    return out


def check_clear(p, band, row, period, t_first, stop, fbb_falls):
    """A band's read is clear of its switches: the read pulse's last edge (FBB's fall) comes before the next
    switch's source time (or the run's end), and the pulses launched up to the switch edge S (S - 2 .. S, those in
    flight at the switch) have let FBB fall before the flop's sample that the bench reads (REFB's rise of edge
    flags_before - 1), so that the FB pulse this sample sees, if any, was launched after S. The fall is taken from
    FBB's own falls (fbb_falls, every falling crossing of the run): the first after the latest FBB rise of those
    pulses, since a band switch can merge a pulse in flight with the next (at ss, 1.71 V, -40 C FBB stayed high 5.35
    ns across the switch from band 1 to 2), and a merged pulse has no fall of its own. Fails otherwise, and when no
    pulse in flight has an FBB rise."""
    r, j = row["read"], row["flags_before"] - 1
    if row["flags_before"] >= p["ref"].size:
        raise edges.MeasureError(f"band {band}: no REF edge {row['flags_before']} to read the flags before")
    if band == N_BANDS - 1:
        next_switch = stop
    else:
        next_switch = switch_time(t_first, period, SCHEDULE[band + 1]["switch"])
    if not p["fbb_fall"][r] < next_switch:
        raise edges.MeasureError(f"band {band}: the read pulse {r}'s FBB falls at {p['fbb_fall'][r] * 1e9:.3f} ns, "
                                 f"not before the next switch at {next_switch * 1e9:.3f} ns")
    if row["switch"] is None:
        return
    sample = p["refb"][j]
    s = row["switch"]
    rises = [x for x in p["fbb"][max(s - 2, 0):s + 1] if math.isfinite(x)]
    if not rises:
        raise edges.MeasureError(f"band {band}: no pulse in flight at the switch (edges {max(s - 2, 0)} to {s}) has "
                                 "an FBB rise")
    later = np.asarray(fbb_falls)[np.asarray(fbb_falls) > max(rises)]
    if not (later.size and later[0] < sample):
        fell = f"{later[0] * 1e9:.3f} ns" if later.size else "never"
        raise edges.MeasureError(f"band {band}: FBB, high from the last pulse in flight at the switch (its rise at "
                                 f"{max(rises) * 1e9:.3f} ns), falls {fell}, not before the sample at "
                                 f"{sample * 1e9:.3f} ns")


def flop_window(raw, vdd, period):
    """The flop copy's reset window w (s): the time before REFB's fall after which a rise of FBB no longer clears
    the set output. From each swept edge k from FLOP_FIRST on: x_k = FBB's rise after REFB's (read), and the output
    read before REF's next rise; the window is the mean REFB high time less the x midway between the largest x
    read as 0 and the smallest read as 1. Fails on a missing vector or edge, an output that is no logic level, no
    change over the sweep, or 0s and 1s that overlap (the reset does not follow x)."""
    for name in ("time",) + FLOP_VECTORS:
        if name not in raw:
            raise edges.MeasureError(f"the run has no vector {name}")
    t = raw["time"]
    half = vdd / 2
    ref = edges.rising_crossings(t, raw["v(fl_ref)"], half)
    refb = edges.rising_crossings(t, raw["v(fl_refb)"], half)
    refb_fall = falling_crossings(t, raw["v(fl_refb)"], half)
    fbb = edges.rising_crossings(t, raw["v(fl_fbb)"], half)
    if ref.size < LAST_EDGE + 1:
        raise edges.MeasureError(f"the flop copy has {ref.size} REF edges, {LAST_EDGE + 1} needed")
    xs, qs, highs = [], [], []
    for k in range(FLOP_FIRST, LAST_EDGE):
        rb = first_after(refb, ref[k], period / 2, f"the flop copy's edge {k}, REFB")
        highs.append(first_after(refb_fall, rb, period, f"the flop copy's edge {k}, REFB's fall") - rb)
        xs.append(first_after(fbb, rb, period, f"the flop copy's edge {k}, FBB") - rb)
        qs.append(level_at(t, raw["v(fl_bbq)"], ref[k + 1] - READ_BEFORE_S, vdd, f"the flop copy's edge {k}, BBQ"))
    xs, qs = np.asarray(xs), np.asarray(qs)
    zeros, ones = xs[qs == 0], xs[qs == 1]
    if zeros.size == 0 or ones.size == 0:
        raise edges.MeasureError("the flop copy's output does not change over its sweep: its reset window lies "
                                 "outside it")
    if zeros.max() >= ones.min():
        raise edges.MeasureError(f"the flop copy reads 0 up to x = {zeros.max() * 1e12:.1f} ps and 1 from "
                                 f"{ones.min() * 1e12:.1f} ps: the reset does not follow FBB's rise")
    return float(np.mean(highs) - 0.5 * (zeros.max() + ones.min()))


def measure(raw, vdd, period, t_first, stop):
    """Every band's readings from the run ({vector: array}): a list, one dict a band, with the figures of
    pulse_readings (in s), "bbq" and "harm" (the transistors' flags, 0 or 1), "vc" (V) at the read edge, "settle"
    (FB - REF of the edge before the read edge minus the read edge's, s) and "window" (flop_window, the same for
    every band). Fails on a missing vector, a missing or mismatched edge, a flag read that is no logic level, a
    read that is not clear of its switches (check_clear), a band whose FB - REF moved more than SETTLE_PS between
    its last two edges, or a VC that moved more than VC_SETTLE_V over the VC_SETTLE_EDGES edges before band 0's
    read."""
    for name in ("time",) + BENCH_VECTORS:
        if name not in raw:
            raise edges.MeasureError(f"the run has no vector {name}")
    t = raw["time"]
    vec = {"ref": raw["v(ref)"], "fb": raw["v(fb)"], "t0": raw["v(xcore.t0)"], "t8": raw["v(xcore.t8)"],
           "t10": raw["v(xcore.t10)"], "refb": raw["v(xcore.refb)"], "fbb": raw["v(xcore.fbb)"]}
    p = pulse_edges(vec, t, vdd, period)
    fbb_falls = falling_crossings(t, vec["fbb"], vdd / 2)
    if p["ref"].size < LAST_EDGE + 1:
        raise edges.MeasureError(f"only {p['ref'].size} REF edges in the run, {LAST_EDGE + 1} needed")
    window = flop_window(raw, vdd, period)
    vc_at = lambda k: float(np.interp(p["ref"][k], t, raw["v(xcore.vc)"]))  # noqa: E731
    r0 = SCHEDULE[0]["read"]
    drift = vc_at(r0) - vc_at(r0 - VC_SETTLE_EDGES)
    if abs(drift) > VC_SETTLE_V:
        raise edges.MeasureError(f"VC moved {drift * 1e3:.2f} mV over the {VC_SETTLE_EDGES} edges before band 0's "
                                 f"read, more than {VC_SETTLE_V * 1e3:g} mV: it has not settled at the hold level")
    out = []
    for band, row in enumerate(SCHEDULE):
        r = row["read"]
        got = pulse_readings(p, r, period)
        before = pulse_readings(p, r - 1, period)
        got["settle"] = before["d_fb"] - got["d_fb"]
        if abs(got["settle"]) * 1e12 > SETTLE_PS:
            raise edges.MeasureError(f"band {band}: FB - REF moved {got['settle'] * 1e12:.2f} ps from edge {r - 1} "
                                     f"to edge {r}, more than {SETTLE_PS:g} ps: the line has not settled")
        check_clear(p, band, row, period, t_first, stop, fbb_falls)
        when = p["ref"][row["flags_before"]] - READ_BEFORE_S
        got["bbq"] = level_at(t, raw["v(bbq)"], when, vdd, f"band {band}, BBQ")
        got["harm"] = level_at(t, raw["v(harm)"], when, vdd, f"band {band}, HARM")
        got["vc"] = vc_at(r)
        got["window"] = window
        got["band"] = band
        out.append(got)
    return out


# ---------------------------------------------------------------------------------------------------------------
# The rule, the table and the judge
# ---------------------------------------------------------------------------------------------------------------

def g_of(reading, n):
    """The detector's view of FB - REF (s) for tap n (6..10) of a band's reading."""
    return reading["t_fix"] + n * reading["td"] + reading["a_f"] - reading["a_r"]


def bbq_bounds(period, reading):
    """(reset, set) of BBQ's rule at a period for a band's reading (s, on x = G mod T): FBB rising before `reset`
    after REFB clears the output (lag); from `set` up FBB is still high at REFB's rise (lead, when no reset
    follows)."""
    reset = period / 2 + reading["s_r"] - reading["window"]
    set_ = period / 2 - reading["s_f"]
    return reset, set_


def bbq_rule(g, period, reading):
    """BBQ as ord_bbpd gives it for the detector's view g at a period: 0 (lag) when x = g mod T lies below the
    reset bound, 1 (lead) when it lies above both bounds, None when the flop keeps its last output (between the
    bounds, which happens only when the set bound lies above the reset bound)."""
    x = g % period
    reset, set_ = bbq_bounds(period, reading)
    if x < reset:
        return 0
    if x > set_:
        return 1
    return None


def boundary_distance(g, period, reading):
    """How far (s) x = g mod T lies from the nearest of BBQ's boundaries: the reset bound, the set bound where it
    lies above the reset bound, and 0 (= T)."""
    x = g % period
    reset, set_ = bbq_bounds(period, reading)
    near = [abs(x - reset), x, period - x]
    if set_ > reset:
        near.append(abs(x - set_))
    return min(near)


def lead_offset(reading, period):
    """T/2 less the x above which BBQ reads a lead (s): a fixed offset at every period."""
    reset, set_ = bbq_bounds(period, reading)
    return period / 2 - max(reset, set_)


def self_check(readings, period, margin=BOUNDARY_PS * 1e-12):
    """The rule against the transistors at the deck's own period and tap: returns the number of bands compared
    (those whose x lies further than margin from every boundary, and not where the flop keeps its output) and the
    list of those that disagree."""
    checked, wrong = 0, []
    for r in readings:
        g = g_of(r, SEL_TAP)
        want = bbq_rule(g, period, r)
        if want is None or boundary_distance(g, period, r) <= margin:
            continue
        checked += 1
        if want != r["bbq"]:
            wrong.append(r["band"])
    return checked, wrong


def pair_flags(readings, period, rule=None):
    """{(band, tap index): (G, BBQ (0, 1 or None: kept), HARM)} at a period, from the readings (one a band)."""
    rule = rule or lm.DEFAULT_HARM_RULE
    out = {}
    for r in readings:
        for ti, n in enumerate(TAPS):
            g = g_of(r, n)
            out[(r["band"], ti)] = (g, bbq_rule(g, period, r), lm.harm_decode(r["td"], period, rule, ti))
    return out


def table_words(readings, freqs_mhz):
    """The Icarus table: one 3-bit word "KHB" a line ({KEEP, HARM, BBQ}: KEEP 1 where the flop keeps its last output,
    BBQ then 0), index f*20 + band*5 + tap."""
    lines = []
    for f in freqs_mhz:
        flags = pair_flags(readings, 1e-6 / f)
        for band in range(N_BANDS):
            for ti in range(len(TAPS)):
                _, bbq, harm = flags[(band, ti)]
                lines.append(f"{int(bbq is None)}{harm}{bbq or 0}")
    return lines


def parse_tb(text, n_points):
    """{point: (outcome, band, tap 6..10, cycles)} from search_tb's output; fails on a garbled "search point" line,
    a point twice, a missing point, or no end line."""
    got = {}
    for line in text.splitlines():
        if not line.startswith("search point"):
            continue
        m = TB_LINE.match(line)
        if not m:
            raise BenchError(f"the Icarus run printed a garbled line: {line!r}")
        i, outcome, band, tap, cycles = int(m[1]), m[2], int(m[3]), int(m[4]), int(m[5])
        if i in got:
            raise BenchError(f"the Icarus run printed point {i} twice")
        if not (0 <= i < n_points and 0 <= band < N_BANDS and tap in TAPS):
            raise BenchError(f"the Icarus run printed a point out of range: {line!r}")
        got[i] = (outcome, band, tap, cycles)
    end = TB_END.findall(text)
    if end != [str(n_points)]:
        raise BenchError(f"the Icarus run did not end with its {n_points} points (end lines {end})")
    missing = [i for i in range(n_points) if i not in got]
    if missing:
        raise BenchError(f"the Icarus run printed no line for {len(missing)} points, the first {missing[0]}")
    return got


def closes(g, bbq, period):
    """A pair on which the loop closes by raising VC a little: past one period (floor(G/T) = 1) and not read as a
    lead (x below the lead boundary, about half a period)."""
    return math.floor(g / period) == 1 and bbq != 1


def reachable(flags, period):
    """The pairs past one period that do not lead, with HARM low: the ones a search could close the loop on."""
    return [key for key, (g, bbq, harm) in flags.items() if closes(g, bbq, period) and harm == 0]


def judge_point(outcome, band, tap, flags, period):
    """Whether one point's outcome is good (True) or bad: found or trial on a pair that closes (past one period,
    not a lead); fail when no pair with HARM low closes; never none."""
    if outcome in ("found", "trial"):
        g, bbq, _ = flags[(band, TAPS.index(tap))]
        return closes(g, bbq, period)
    if outcome == "fail":
        return not reachable(flags, period)
    return False


def inversions(order, g):
    """Adjacent pairs of the table's order (a list of (band, tap index)) whose G (a dict by the same keys) does not
    increase."""
    return sum(1 for a, b in zip(order, order[1:]) if not g[b] > g[a])


def judge(readings, outcomes, freqs_mhz):
    """The figures of the sweep. A point where some pair with HARM low closes (reachable) holds a crossing that the
    search must find: its outcome is judged (judge_point), and a bad one is a missed crossing. A point where none
    does lies beyond the line's reach at the hold level (the slowest pair short of a period, or every pair past
    one leading): no search can lock there, whatever it ends on. Returns {"missed": [MHz], "missed_by": {outcome:
    [MHz]}, "unreached": [MHz], "worst_excess": the largest share over the good found and trial outcomes, or
    None}."""
    missed, unreached, excess = [], [], []
    missed_by = {o: [] for o in ("found", "trial", "fail", "none")}
    for i, f in enumerate(freqs_mhz):
        period = 1e-6 / f
        flags = pair_flags(readings, period)
        outcome, band, tap, _ = outcomes[i]
        if not reachable(flags, period):
            unreached.append(f)
        elif not judge_point(outcome, band, tap, flags, period):
            missed.append(f)
            missed_by[outcome].append(f)
        elif outcome in ("found", "trial"):
            g = flags[(band, TAPS.index(tap))][0]
            excess.append((g - period) / (tap * readings[band]["td"]))
    return {"missed": missed, "missed_by": missed_by, "unreached": unreached,
            "worst_excess": max(excess) if excess else None}


# ---------------------------------------------------------------------------------------------------------------
# The runs
# ---------------------------------------------------------------------------------------------------------------

def run_child(cmd, cwd):
    """Runs a command in cwd; returns (exit code, its output, CPU seconds: user and system from wait4)."""
    log = Path(cwd) / f"{Path(cmd[0]).name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def run_icarus(words, folder, n_points):
    """Compiles and runs search_tb on the table words in folder; returns ({point: outcome}, CPU seconds)."""
    folder = Path(folder)
    table = folder / "search_table.mem"
    table.write_text("\n".join(words) + "\n")
    vvp = folder / "search_tb.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(RTL.parent), "-s", "search_tb", f"-Psearch_tb.NPOINTS={n_points}",
           f"-Psearch_tb.MAX_CYCLES={MAX_CYCLES}", "-o", str(vvp), str(TB), str(RTL)]
    rc, text, cpu = run_child(cmd, folder)
    if rc != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed ({rc}): {text.strip()[-800:]}")
    rc, text, cpu2 = run_child(["vvp", "-n", str(vvp), f"+table={table}"], folder)
    (folder / "search_tb.log").write_text(text)
    if rc != 0:
        raise BenchError(f"vvp failed ({rc}): {text.strip()[-800:]}")
    return parse_tb(text, n_points), cpu + cpu2


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            fail(f"{key} is not set: run this as signoff's command bench")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    try:
        order = [(b, ti) for b, ti, _ in read_svh(TABLE_SVH)]
        env = with_first_definitions(env)
        op_text, _, _, _ = deck_text(env)
    except (edges.MeasureError, ValueError, OSError) as error:
        fail(str(error))
    # the operating point first: the transient's deck starts the pump's idle node at its VCP
    deck = folder / "search_op.sp"
    deck.write_text(op_text)
    log = folder / "search_op.log"
    rc, cpu_op = run_ngspice(deck, log)
    try:
        log_text = log.read_text(errors="replace")
        check_log(log_text, rc)
        dum_v = op_vcp(log_text)
        text, period, t_first, stop = deck_text(env, dum_v)
    except edges.MeasureError as error:
        fail(f"{error}; see {log}")
    print(f"note: VCP at the operating point {dum_v:.4f} V: DUM, ZP and ZN start there")
    deck = folder / "search.sp"
    deck.write_text(text)
    log = folder / "search.log"
    rc, cpu_spice = run_ngspice(deck, log)
    cpu_spice += cpu_op
    try:
        check_log(log.read_text(errors="replace"), rc)
        raw = rawfile.read(folder / "search.raw")
        readings = measure(raw, vdd, period, t_first, stop)
    except (rawfile.RawError, edges.MeasureError) as error:
        fail(f"{error}; see {log}")
    for r in readings:
        g = g_of(r, SEL_TAP)
        reset, set_ = bbq_bounds(period, r)
        print(f"note: band {r['band']}: G at tap {SEL_TAP} {g * 1e12:.1f} ps, x {g % period * 1e12:.1f} ps against "
              f"the reset bound {reset * 1e12:.1f} and the set bound {set_ * 1e12:.1f} ps; BBQ {r['bbq']} (rule "
              f"{bbq_rule(g, period, r)}), HARM {r['harm']} (model "
              f"{lm.harm_decode(r['td'], period, lm.DEFAULT_HARM_RULE, TAPS.index(SEL_TAP))}); a_r "
              f"{r['a_r'] * 1e12:.1f} ps, a_f {r['a_f'] * 1e12:.1f} ps, h_f {r['h_f'] * 1e12:.1f} ps, h_r "
              f"{r['h_r'] * 1e12:.1f} ps, VC {r['vc']:.4f} V, settle {r['settle'] * 1e12:.2f} ps")
    checked, wrong = self_check(readings, period)
    print(f"note: self-check at {SEARCH_FREF_MHZ:g} MHz, tap {SEL_TAP}: {checked} of {len(readings)} bands compared "
          f"(x more than {BOUNDARY_PS:g} ps from every boundary)")
    if wrong:
        fail(f"the BBQ rule disagrees with the transistors at {SEARCH_FREF_MHZ:g} MHz on bands {wrong}")
    try:
        outcomes, cpu_ivl = run_icarus(table_words(readings, SWEEP_MHZ), folder, len(SWEEP_MHZ))
    except BenchError as error:
        fail(str(error))
    got = judge(readings, outcomes, SWEEP_MHZ)
    g_by_pair = {key: v[0] for key, v in pair_flags(readings, period).items()}
    with open(folder / "points.txt", "w") as out:
        out.write("# MHz outcome band tap cycles judged (good, missed, or unreached: no pair closes)\n")
        for i, f in enumerate(SWEEP_MHZ):
            o = outcomes[i]
            mark = "missed" if f in got["missed"] else "unreached" if f in got["unreached"] else "good"
            out.write(f"{f:.2f} {o[0]} {o[1]} {o[2]} {o[3]} {mark}\n")
    print(f"missed_crossings = {len(got['missed'])}")
    print(f"points = {len(SWEEP_MHZ)}")
    if got["missed"]:
        print(f"missed_lo_mhz = {min(got['missed']):.2f}")
        print(f"missed_hi_mhz = {max(got['missed']):.2f}")
    # the missed points by outcome: a found on a pair short of a period is a search that rests on the table's order
    for outcome, points in got["missed_by"].items():
        print(f"missed_{outcome}_points = {len(points)}")
        if points:
            print(f"missed_{outcome}_lo_mhz = {min(points):.2f}")
            print(f"missed_{outcome}_hi_mhz = {max(points):.2f}")
    # the points beyond the line's reach at the hold level: no pair closes there, whatever the search does
    print(f"unreached_points = {len(got['unreached'])}")
    if got["unreached"]:
        print(f"unreached_lo_mhz = {min(got['unreached']):.2f}")
        print(f"unreached_hi_mhz = {max(got['unreached']):.2f}")
    print(f"reach_lo_mhz = {1e-6 / max(g_by_pair.values()):.2f}")
    print(f"inversions = {inversions(order, g_by_pair)}")
    if got["worst_excess"] is not None:
        print(f"worst_excess_pct = {got['worst_excess'] * 100:.2f}")
    print(f"vc_hold_v = {np.mean([r['vc'] for r in readings]):.4f}")
    print(f"vc_spread_mv = {np.ptp([r['vc'] for r in readings]) * 1e3:.3f}")
    for name, key in (("td", "td"), ("t_fix", "t_fix"), ("fbb_shift", "s_f")):
        for r in readings:
            print(f"{name}_b{r['band']}_ps = {r[key] * 1e12:.2f}")
    print(f"fbb_shift_ps = {np.mean([r['s_f'] for r in readings]) * 1e12:.2f}")
    print(f"refb_shift_ps = {np.mean([r['s_r'] for r in readings]) * 1e12:.2f}")
    print(f"flop_window_ps = {readings[0]['window'] * 1e12:.1f}")
    for r in readings:
        print(f"bbq_offset_b{r['band']}_ps = {lead_offset(r, period) * 1e12:.1f}")
    print(f"settle_ps = {max(abs(r['settle']) for r in readings) * 1e12:.3f}")
    print(f"bbq_checked = {checked}")
    for i, key in enumerate(order):
        print(f"g_pair_{i}_ps = {g_by_pair[key] * 1e12:.1f}")
    print(f"cpu_s = {cpu_spice + cpu_ivl:.1f}")


if __name__ == "__main__":
    main()
