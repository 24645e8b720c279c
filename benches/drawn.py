"""Bench line of signoff/ord_line.toml: the drawn line alone, its least stage delay, its fixed path REF -> FB and its
tree mux's steps at 400 and 200 MHz.

A signoff command bench (cell ord_line). It writes one ngspice deck with the corner's header ($SIGNOFF_HEADER) and
the netlist signoff gives ($SIGNOFF_NETLIST: ord_line extracted from its layout, or its schematic under
--schematic), runs it once, and prints its figures as `name = value`. The line is the device under test; what it
drives is the bench's, as benches/line.sp has it (the schematic line bench, whose stage_fast row is this row's
twin), on the leaves' schematic netlists (build/netlists, from `make netlists`), each copied into the deck under the
name ld_CELL so that it never clashes with a cell of the line's own netlist:
  TM by ord_obuf (EN high), as in ord_core, whose output TREE (the IP's TREE pin) drives the replica tree
  fixture (benches/fixtures/tree.spice) whole: the IP's 200 um met2 output route (pi: 20 fF, 40 ohm, 20 fF), the
  root clkbuf_16, the trunk, four splits and the leaf net with their junction and wire estimates, on the kit's own
  netlist of clkbuf_16 ($PDK_ROOT's sky130_fd_sc_hd.spice, not signoff's extraction of the kit cell) with its
  parallel fingers merged, as bench loop and bench model have the tree (their t_fix is this bench's t_fix_ps); the
  tree's return, OUT, is FB: it drives the line's FB pin and ord_bbpd's ord_ibuf copy, as in ord_core;
  T2, T4, T6, T8, T10 by a real ord_ahd clocked by REF through its own ord_ibuf copy, RST_B high;
  T0 by the clock input of a real ord_dsm (fine code 16, RST_B high);
  R and F by a real ord_pfd; REF and FB each also by the ord_ibuf copy that feeds ord_bbpd in ord_core;
  ord_core's wire estimates on the taps that leave the line (3.4 fF on T0, 1.7 fF on each even tap).
REF: a pulse source of 60 ps edges at 400 MHz (from 1 ns) through a sky130_fd_sc_hd__clkbuf_2; FB is the tree's
return (until 2026-12-21 a source of its own at REF's instants). VC: an ideal source through 2 kohm (the loop
filter's resistor), at the fast end of the control
range, 1.3 V, as benches/line.sp defines it. B1 B0 = 00, the fastest band (docs/blocks.md, benches/line.sp). EN high,
D low (R from T0) through a sky130_fd_sc_hd__clkbuf_1. The line has a supply of its own, vddl.

(a) stage_min_ps, one transient (tran 1) of TRAN1_NS: the first REF edge enters a line at rest and
    stage_min_ps = (t(T10) - t(T0))/10 at 50% rising crossings, as benches/line.sp times d0_fast_ps. The same
    guard against a swallowed pulse as benches/line_post.py: the edge's five two-stage segments T0 -> T2 .. T8 ->
    T10 must each lie within 0.6 .. 1.6 of their median and the pulse at T10 must keep 0.5 .. 1.5 of its width at
    T0 (line_post.check_edge), or the script exits 1.
(b) the tree mux stepped T6 -> T7 -> T8 -> T9 -> T10 -> T9 -> T8 -> T7 -> T6 at 400 MHz in a second transient
    (tran 2) of the same circuit in the same ngspice process, same band and VC. SEL is one-hot: at each step the
    old bit falls and the new one rises at the same instant, each through a sky130_fd_sc_hd__clkbuf_1 (as the
    logic's flops would drive it), 80 ps source edges. The first step comes SETTLE_CYCLES reference cycles after
    the first REF edge, then one every STEP_CYCLES cycles. Each step is placed inside its cycle midway between two
    adjacent crossings of the taps T6 .. T10 (their first-edge crossings in tran 1, less the SEL buffer's delay,
    measured in tran 1 on each bit's own load by a toggle and back after the first edge), in one of the gaps between those crossings round the cycle that
    are wider than MIN_GAP_PS, so that no select change lines up with a tap edge whatever the stage delay, taken in
    an order (STEP_ORDER) that puts successive steps in different parts of the cycle. Printed from tran 2 (REF, the taps,
    SEL and TM from a raw file):
      sel_gap_ps          the least distance from a SEL pin change (50%) to a crossing (50%) of any of T6 .. T10
      tm_high_min_ps, tm_low_min_ps    the narrowest high and low pulses on TM (50% crossings) over the count
                          window below
      tm_high_ps, tm_low_ps            the mux's settled pulse widths: the median high and low widths over the
                          settled cycles of every setting
      tm_edges_expected   K, the count window's length in cycles; the window runs from a quarter period after a
                          settled TM rise on T6 before the first step to K periods later, a quarter period after a
                          settled TM rise on T6 after the last step (the same phase), so it holds K rising and K
                          falling edges if the mux adds or drops none
      tm_rises            TM's rising 50% crossings in the window
      tm_edge_errors      the sum over 10%, 50% and 90% of VDD, rising and falling, of |crossings - K|: 0 when no
                          edge is missing or extra and no runt crosses one level without the others
      tm_delay_ps         the mux's settled delay: the median over the nine settings of TM's rise less the
                          latest rise of the tap asked for
      tm_delay_spread_ps  the largest less the least of those nine delays: about zero when every setting selects
                          the tap asked for, a stage or more when one does not
      steps_done, steps   the steps across which the delay moves by less than half a stage (stage_min_ps), of
                          the 8: a step that the mux did not take moves it by a stage or more (TM stays on the old
                          tap, timed against the new one)
    (b)'s figures are printed, not judged by a row. A mux that stops toggling leaves out the figures that TM cannot
    give (widths, delays; a note on stderr names them) and still prints (a), the counts and steps_done. A waveform
    that lacks a vector, a first edge that (a) cannot time, or SEL changes that are not the sequence's make the
    script exit 1.
(c) the fixed path on T6, from tran 2 (no run of its own): the last TM rise in the settled cycles before the first
    step (the settled window before it, as (b) times setting T6) and the rising edges round it (fixed_path): T6 the
    latest rise before TM's, T0 and REF the rises of the same count (the line starts at rest and passes every
    edge), TREE the first rise from TM's on, FB the first after TREE's; all 50% crossings at the corner's header,
    band 00, VC 1.3 V, 400 MHz:
      ref_fb_ps           REF -> FB through the line, its mux and the tree: the loop needs a period of at least
                          ref_fb_ps at the fast end of band 00 (T6 is the least tap the logic takes), so at 400 MHz
                          it is to stay under 2,400 ps at ss (the period less 100 ps of reach)
      ref_t0_ps, t0_t6_ps, t6_tm_ps, tm_tree_ps, tree_fb_ps    its parts (tm_tree_ps: ord_obuf)
      t_fix_ps            ref_fb_ps less t0_t6_ps (the six stages): bench model's t_fix on this line
    A mux that passes no edge in those cycles leaves the seven out (a note on stderr); an edge missing from the
    chain round a TM rise makes the script exit 1.
(d) the tree mux stepped through the same sequence at 200 MHz (SWEEP_200): band 11, VC 0.85 V, the block deck
    blk_ord_tmux5_200's point, where the schematic line's stage is 455 / 595 / 340 ps at tt / ss / ff against the
    200 MHz locks' 454 / 534 / 477 ps (band 2 tap 9, band 2 tap 7, band 3 tap 9: the logic's table, on bench
    model's figures of 2026-12-21). tran 3 (SWEEP_200.first_ns) times the first REF edge into the line at rest with
    SEL held on T6 (the SEL buffers' delays are tran 1's, kept as variables), tran 4 takes the steps, placed as in
    (b) from tran 3's crossings; SETTLE_CYCLES cycles before the first step, then one every STEP_CYCLES, the
    settled TM rises of each setting from MUX_LATENCY_CYCLES after the step before it to the next step
    (settled_window), as (b)'s, and the largest time step 40 ps
    (125 points a period, as tran 2's 20 ps at 400 MHz). Printed with the suffix _200: stage_ps_200, seg_min_ps_200,
    seg_max_ps_200, width_ratio_200 (tran 3's first edge, line_post's guard) and every figure of (b). A first edge
    that fails the guard is a note on stderr, steps_done_200 = 0 and the rest of (d) left out (the row's figure, (b)
    and (c) still print).
Also printed: the (a) guard's figures seg_min_ps, seg_max_ps, width_ratio, and cpu_s, the CPU seconds of the
ngspice process (user and system, the kit's model files' loading included), the bench's cost.

On the schematic (`--line cells/ord_line.spice` in a scratch configuration of kind models listing the leaves'
netlists, `signoff sim CONFIG line --corner CORNER`, 2026-12-20, this script at commit 0bc5902): stage_min_ps
116.79 / 149.59 / 89.81 at tt / ss / ff (the schematic line bench's d0_fast_ps: 149.6 at ss, 89.81 at ff); the mux
takes all eight steps at each corner, tm_edge_errors 0, tm_delay_spread_ps 3.3 / 4.7 / 2.7, tm_high_ps 1364.0 /
1425.0 / 1330.8 against tm_high_min_ps 1354.5 / 1418.5 / 1323.4, tm_low_ps 1135.5 / 1075.0 / 1168.2 against
tm_low_min_ps 1008.9 / 913.1 / 1069.7 (a step to an earlier tap shortens one low by about a stage), sel_gap_ps
43.7 / 65.8 / 31.5; 229 / 201 / 277 CPU-s. On the extraction (`signoff run signoff/ord_line.toml -j 1`, same date
and commit, the GDS of ord_line from `make layout` at commit 50c540b of its drawing): stage_min_ps 240.13 /
306.12 / 184.99, the row missed at tt and ss; the mux takes 0 / 0 / 7 steps (docs/failures.md); 302 / 330 / 432
CPU-s (5.0 / 5.5 / 7.2 CPU-minutes). In the clean-clone CI run of 9a108f5 (2026-12-20, ord_dcell and ord_hcell in
columns, a kit flop on each odd tap): stage_min_ps 179.81 / 229.23 / 138.16, the row missed at ss; the mux takes
2 / 0 / 6 steps, tm_edge_errors 0 / 172 / 0; 5.3 / 5.1 / 7.0 CPU-minutes (make cost).
On 2026-12-21 (`signoff sim signoff/ord_line.toml line --corner ss`, and tt and ff with --out, extraction of this
script's commit's drawing: ord_ibuf redrawn with its first stage at 3.6/3.6, TM the IP's TREE pin with no ord_obuf,
the drawn ord_tmux5 as before with its 1.0/2.6 output inverter): ss / tt / ff stage_min_ps 229.11 / 179.77 /
138.25; at 400 MHz the mux takes 0 / 2 / 6 steps (tm_edge_errors 174 / 0 / 0); ref_fb_ps left out at ss (TM passes
no edge), 2535.2 / 1908.2 at tt / ff (ref_t0_ps 94.5 / 71.6, t0_t6_ps 1073.9 / 827.1, t6_tm_ps 725.2 / 530.5 on the
drawn mux, tree_fb_ps 641.7 / 479.0; t_fix_ps 1461.4 / 1081.1); at 200 MHz stage_ps_200 705.87 / 541.81 / 407.31,
steps_done_200 8 / 8 / 8, tm_edge_errors_200 0 / 0 / 0, tm_delay_ps_200 868.6 / 634.7 / 477.0,
tm_delay_spread_ps_200 392.8 / 42.6 / 22.2; cpu_s 687.2 / 826.5 / 871.6, the 200 MHz part (tran 3 and 4) 336 of
the 688 s at ss (the files' times), on a machine running six or seven other simulations. The same deck before the 200 MHz sweep
and the tree (the script of commit 880e95a on that commit's drawing) took 250.4 CPU-s at ss on a quieter machine
(stage_min_ps 229.21); on that drawing, with ord_obuf, an earlier form of this script (4 cycles before the 200 MHz
sweep's first step, the tree on signoff's extraction of the kit cell) read stage_min_ps 229.25 and 696.9 CPU-s at
ss: the tree's return on FB moved the row's figure by 0.04 ps.
"""

import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line_post  # noqa: E402
from edges import MeasureError  # noqa: E402
from loop import TREE_SPICE, merged_cell, spice_lines  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlists"
LOAD_CELLS = ("ord_obuf", "ord_ahd", "ord_dsm", "ord_pfd", "ord_ibuf")
LOAD_PREFIX = "ld_"

PERIOD_NS = 2.5             # 400 MHz
REF_START_NS = 1.0          # the REF and FB sources' first rising edge
REF_EDGE_PS = 60
VC_FAST = 1.3               # the fast end of the control range (benches/line.sp)
TSTEP_PS = 20               # benches/line.sp's step
TRAN1_NS = 10.0             # the first edge's crossings of every tap (by SEL_TEST_NS[0]), then SEL's test toggles
SEL_TEST_NS = (7.0, 8.5)    # tran 1: each SEL bit's source toggles here and back, to time its buffer on its real load
SEL_EDGE_PS = 80
# ord_tmux5 takes a select change after up to about four periods (its request register samples SEL at T6's rise,
# its next-state and state flops follow at the taps' next falls and rises: 1.5 to 3.9 periods in the block decks
# and on the extraction, cells/ord_tmux5.sch), and from the operating point's state it walks to SEL's tap within
# about six: each setting's settled TM rises are taken from MUX_LATENCY_CYCLES after the step that made it.
MUX_LATENCY_CYCLES = 4.5
SETTLE_CYCLES = 9
STEP_CYCLES = 7
SEQUENCE = (6, 7, 8, 9, 10, 9, 8, 7, 6)
TAPS = (6, 7, 8, 9, 10)
# Where each step's select change sits in its cycle: midway between two adjacent crossings of T6 .. T10 (rising
# and falling, the first edge's, modulo a period), in one of the gaps wider than MIN_GAP_PS, sorted by their place
# in the cycle and taken in this order (scaled to their count), so that successive steps fall in different parts.
STEP_ORDER = (0, 3, 6, 1, 4, 7, 2, 5)
SEL_LATE_S = 0.6e-9         # a SEL pin change comes within this of its source's ramp (the kit buffer's delay)
MIN_GAP_PS = 62.5           # a quarter of the ten crossings' mean spacing (a period over ten)
END_CYCLES = SETTLE_CYCLES + STEP_CYCLES * (len(SEQUENCE) - 1) + 2


class Sweep(NamedTuple):
    """One tap sweep's point: its figures' suffix (name), the suffix of its nutmeg names (var), REF's period, the
    band (B1 B0) and VC, the transient's largest step, the cycles before the first step and between steps, and the
    first-edge transient's length (tran 1 or tran 3)."""
    name: str
    var: str
    period_ns: float
    band: int
    vc: float
    tstep_ps: float
    settle: int
    step_cycles: int
    first_ns: float

    @property
    def end_cycles(self):
        return self.settle + self.step_cycles * (len(SEQUENCE) - 1) + 2

    @property
    def min_gap_ps(self):
        return self.period_ns * 1000 / 40  # a quarter of the ten crossings' mean spacing


# (b) at 400 MHz, band 00, VC 1.3 V; (d) at 200 MHz, band 11, VC 0.85 V (the module's docstring gives the reasons).
SWEEP_400 = Sweep("", "", PERIOD_NS, 0, VC_FAST, TSTEP_PS, SETTLE_CYCLES, STEP_CYCLES, TRAN1_NS)
SWEEP_200 = Sweep("_200", "w", 5.0, 3, 0.85, 40, SETTLE_CYCLES, STEP_CYCLES, 16.0)
LOG_FAILURES = r"^\s*(Error|ERROR)\b|Timestep too small|aborted|IC on non-existent node|no such vector"

# The line's tap nets as the deck names them: ports on bench nets, the odd taps inside the line.
TAP_NETS = {0: "t0", 2: "t2", 4: "t4", 6: "t6", 7: "xl.t7", 8: "t8", 9: "xl.t9", 10: "t10"}
LINE_PORTS = ("REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VN VP VBN VBP VDD VSS"
              .split())
LINE_NETS = {"VDD": "vddl", "VSS": "0", "SEL0": "sel0", "SEL1": "sel1", "SEL2": "sel2", "SEL3": "sel3",
             "SEL4": "sel4"}


# TM drives ord_obuf (EN high), whose output tr is the IP's TREE pin, the tree fixture's input, as in ord_core.
TM_TO_TREE = f"xob tm en tr vdd 0 {LOAD_PREFIX}ord_obuf"

MUX_FIGURES = ("sel_gap_ps", "tm_high_min_ps", "tm_low_min_ps", "tm_high_ps", "tm_low_ps", "tm_edges_expected",
               "tm_rises", "tm_edge_errors", "tm_delay_ps", "tm_delay_spread_ps", "steps_done", "steps")


class DrawnError(Exception):
    """A netlist, log or waveform that cannot give this bench's figures."""


# ---------------------------------------------------------------- the deck

def subckt_ports(text, name):
    """The port list (upper case) of subcircuit `name` in SPICE text; fails unless it is defined exactly once."""
    heads = [line.split() for line in spice_lines(text)
             if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(heads) != 1:
        raise DrawnError(f"the netlist defines subckt {name} {len(heads)} times, once needed")
    return [word.upper() for word in heads[0][2:] if "=" not in word]


def load_cell(text, cell, prefix=LOAD_PREFIX):
    """A leaf's xschem netlist (its .subckt and .ends written as comments, `**.subckt`) as a subcircuit named
    prefix + cell; fails unless it holds that cell's subckt line and its end once each."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if re.match(rf"^\*\*\.subckt\s+{re.escape(cell)}\s", line)]
    ends = [i for i, line in enumerate(lines) if re.match(r"^\*\*\.ends\b", line)]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise DrawnError(f"the netlist of {cell} is not one xschem subcircuit")
    body = lines[heads[0] + 1:ends[0]]
    if any(re.match(r"^\s*\.(subckt|ends|include|lib)\b", line, re.I) for line in body):
        raise DrawnError(f"the netlist of {cell} holds a .subckt, .ends, .include or .lib of its own")
    head = lines[heads[0]][2:].split()
    head[1] = prefix + cell
    return "\n".join([" ".join(head)] + body + [f".ends {prefix + cell}"])


def line_instance(ports):
    """ord_line's instance line, each port on the bench net of its name; fails unless the ports are LINE_PORTS."""
    if sorted(ports) != sorted(LINE_PORTS) or len(set(ports)) != len(ports):
        raise DrawnError(f"ord_line's ports are not the bench's: {ports}")
    return "xl " + " ".join(LINE_NETS.get(p, p.lower()) for p in ports) + " ord_line"


def sel_levels(sequence=SEQUENCE):
    """For each SEL bit (0 .. 4 for taps 6 .. 10): its level before the first step and the steps (1-based) at which
    it changes, from the one-hot sequence of taps."""
    out = {}
    for bit, tap in enumerate(TAPS):
        on = [t == tap for t in sequence]
        out[bit] = (on[0], [k for k in range(1, len(on)) if on[k] != on[k - 1]])
    return out


def sel_pwl(bit, start_high, changes, times=None, var=""):
    """A SEL bit's PWL point list as ngspice text: its level at 0, then for each change at step k a ramp from
    $tsk to $tek (variables that the control block sets; $tsk<var>, $tek<var> for a sweep whose nutmeg names carry
    the suffix var), or, if times is given, tran 1's test toggles at SEL_TEST_NS and then each change at its
    nominal time (ns), which tran 1 does not reach."""
    high = start_high
    points = ["0", ("{vdd}" if times else "$vddv") if high else "0"]
    if times is not None:  # tran 1's test toggles: to the other level and back
        for t in SEL_TEST_NS:
            points += [f"{t:.4f}n", "{vdd}" if high else "0", f"{t + SEL_EDGE_PS / 1000:.4f}n",
                       "0" if high else "{vdd}"]
            high = not high
    for k in changes:
        old, new = ("$vddv", "0") if high else ("0", "$vddv")
        if times is None:
            points += [f"$ts{k}{var}", old, f"$te{k}{var}", new]
        else:
            t = times[k]
            points += [f"{t:.4f}n", "{vdd}" if high else "0", f"{t + SEL_EDGE_PS / 1000:.4f}n",
                       "0" if high else "{vdd}"]
        high = not high
    return " ".join(points)


def sel_delay_meas(bit, start_high):
    """tran 1's lines that time SEL bit's buffer on its load from its test toggles: bdr<bit> (rising) and bdf<bit>
    (falling), pin at 50% less the source ramp's midpoint."""
    first, second = (t + SEL_EDGE_PS / 2000 for t in SEL_TEST_NS)
    rise_src, fall_src = (second, first) if start_high else (first, second)
    return "\n".join([f"meas tran pr{bit} when v(sel{bit})=$halfv rise=1",
                      f"meas tran pf{bit} when v(sel{bit})=$halfv fall=1",
                      f"let bdr{bit} = pr{bit} - {rise_src:.4f}e-9",
                      f"let bdf{bit} = pf{bit} - {fall_src:.4f}e-9",
                      f"print bdr{bit} bdf{bit}"])


def control_steps(sweep=SWEEP_400):
    """The control block's lines that place each step's SEL change, from the first edge's crossings of T6 .. T10
    (r6 .. r10, f6 .. f10), REF's first rise (rref) and the SEL buffers' delays on their loads (bdr<b> rising,
    bdf<b> falling, from tran 1's test toggles): for k = 1 .. 8, ts<k> (the source's ramp start) and te<k> (its
    end), placed so that the mean of the old bit's fall and the new bit's rise at the pins falls on the gap's
    midpoint. The crossings' and the step times' names carry the sweep's var suffix (r6w, rrefw, ts1w for the
    200 MHz sweep), and each step's source time is echoed as step<k><name>_source_s. In nutmeg: the ten crossings'
    offsets from rref modulo a period (e), the gap from each to the next one round the cycle (g) and its midpoint
    (mid); the gaps wider than the sweep's min_gap_ps (a rise and a fall that nearly meet leave a gap of a few ps,
    which is no place for a step), nv of them, sorted by their place in the cycle (order); step k takes the one at
    floor(STEP_ORDER[k-1] * nv / 8)."""
    v = sweep.var
    n = 2 * len(TAPS)
    names = [f"r{tap}{v}" for tap in TAPS] + [f"f{tap}{v}" for tap in TAPS]
    out = [f"let per = {sweep.period_ns}e-9", f"let e = vector({n})"]
    out += [f"let e[{i}] = {name} - rref{v}" for i, name in enumerate(names)]
    out += ["let e = e - per*floor(e/per)",
            f"let g = vector({n})", f"let mid = vector({n})", f"let used = vector({n})*0",
            "let i = 0", f"while i < {n}", "  let dd = e - e[i]", "  let dd = dd + per*(dd le 0)",
            "  let g[i] = vecmin(dd)", "  let mid[i] = e[i] + g[i]/2", "  let i = i + 1", "end",
            f"let order = vector({n})", "let nv = 0", "let more = 1", "while more > 0",
            "  let best = -1", "  let bm = 3*per", "  let i = 0", f"  while i < {n}", "    if used[i] = 0",
            f"      if g[i] > {sweep.min_gap_ps}e-12", "        if mid[i] < bm", "          let bm = mid[i]",
            "          let best = i", "        end", "      end", "    end", "    let i = i + 1", "  end",
            "  if best < 0", "    let more = 0", "  else", "    let order[nv] = best", "    let used[best] = 1",
            "    let nv = nv + 1", "  end", "end"]
    for k, place in enumerate(STEP_ORDER, start=1):
        cycle = sweep.settle + sweep.step_cycles * (k - 1)
        old, new = TAPS.index(SEQUENCE[k - 1]), TAPS.index(SEQUENCE[k])
        out += [f"let j = order[floor({place}*nv/{len(STEP_ORDER)})]",
                f"let m{k} = mid[j] - per*floor(mid[j]/per)",
                f"let ts{k}{v}v = rref{v} + {cycle}*per + m{k} - (bdf{old} + bdr{new})/2 - {SEL_EDGE_PS / 2}e-12",
                f"let te{k}{v}v = ts{k}{v}v + {SEL_EDGE_PS}e-12",
                f"set ts{k}{v} = $&ts{k}{v}v",
                f"set te{k}{v} = $&te{k}{v}v",
                f"echo step{k}{sweep.name}_source_s = $ts{k}{v}"]
    return out


def deck_text(header, netlist_path, netlist_text, load_texts, vdd, line_path=None, line_text="", tree_fixture=None,
              tree_kit=None):
    """The whole deck: header, the line's netlist, the load cells, the replica tree (tree_fixture: its text, by
    default benches/fixtures/tree.spice; tree_kit: SPICE text that defines the kit's clkbuf_16 as the kit's netlist
    has it, by default the netlist's own), the bench and its control block. line_path: a file that defines ord_line
    over the netlist's leaves (cells/ord_line.spice, for a run on the leaves' schematic netlists with the level's
    wire estimates), included after the netlist."""
    if tree_fixture is None:
        tree_fixture = TREE_SPICE.read_text()
    if tree_kit is None:
        tree_kit = netlist_text
    ports = subckt_ports(netlist_text + "\n" + line_text, "ord_line")
    line_include = f'.include "{line_path}"' if line_path else "* ord_line is in the netlist"
    loads = "\n".join(load_cell(load_texts[cell], cell) for cell in LOAD_CELLS)
    levels = sel_levels()
    nominal = {k: REF_START_NS + PERIOD_NS * (SETTLE_CYCLES + STEP_CYCLES * (k - 1)) + 0.5
               for k in range(1, len(SEQUENCE))}
    sel_sources = "\n".join(
        f"vs{bit} ss{bit} 0 pwl({sel_pwl(bit, high, changes, nominal)})\n"
        f"xsb{bit} ss{bit} 0 0 vdd vdd sel{bit} sky130_fd_sc_hd__clkbuf_1"
        for bit, (high, changes) in levels.items())
    sel_alters = "\n".join(f"alter @vs{bit}[pwl] = [ {sel_pwl(bit, high, changes)} ]"
                           for bit, (high, changes) in levels.items())
    slow = SWEEP_200
    sel_alters_200 = "\n".join(f"alter @vs{bit}[pwl] = [ {sel_pwl(bit, high, changes, var=slow.var)} ]"
                               for bit, (high, changes) in levels.items())
    sel_static = "\n".join(f"alter @vs{bit}[pwl] = [ 0 {'$vddv' if high else '0'} 1e-6 {'$vddv' if high else '0'} ]"
                           for bit, (high, _) in levels.items())
    period = PERIOD_NS
    width = period / 2 - REF_EDGE_PS / 1000
    width_200 = slow.period_ns / 2 - REF_EDGE_PS / 1000
    taps = " ".join(f"v({TAP_NETS[n]})" for n in sorted(TAP_NETS))
    sel_meas = "\n".join(sel_delay_meas(bit, high) for bit, (high, _) in levels.items())
    # the SEL buffers' delays outlive tran 1's plot as variables, for the 200 MHz sweep's placement
    sel_keep = "\n".join(f"set {x}{bit}k = $&{x}{bit}" for bit in levels for x in ("bdr", "bdf"))
    sel_back = "\n".join(f"let {x}{bit} = ${x}{bit}k" for bit in levels for x in ("bdr", "bdf"))

    def tap_meas(var=""):
        return "\n".join(
            f"meas tran {kind}{n}{var} when v({TAP_NETS[n]})=$halfv {'rise' if kind == 'r' else 'fall'}=1"
            for n in TAPS for kind in ("r", "f"))
    tree = tree_fixture_text(tree_kit, tree_fixture)
    saved_b = f"v(ref) {taps} v(tm) v(tr) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4)"
    return f"""* drawn line bench: ord_line alone, fastest band at the fast end of the control range, tree mux steps
.include "{header}"
.include "{netlist_path}"
{line_include}
* The line's loads, as benches/line.sp has them: leaf schematics copied under the name {LOAD_PREFIX}CELL
{loads}
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vref refs 0 pulse(0 {{vdd}} {REF_START_NS}n {REF_EDGE_PS}p {REF_EDGE_PS}p {width:.4f}n {period}n)
xbr refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
vd ds 0 0
xdd ds 0 0 vdd vdd d sky130_fd_sc_hd__clkbuf_1
vb0 b0 0 0
vb1 b1 0 0
ven en 0 {{vdd}}
vc vcs 0 {VC_FAST}
rc vcs vc 2k
* SEL: one-hot, each bit through a kit clkbuf_1; the step times are set in the control block
{sel_sources}
{line_instance(ports)}
* TM by ord_obuf, whose output is the IP's TREE pin, into the replica tree (benches/fixtures/tree.spice: the IP's 200 um met2 output route, the
* root clkbuf_16, trunk, splits, leaf net), whose return FB drives the line's FB pin and ord_bbpd's ord_ibuf copy, as
* in ord_core; the tree's clkbuf_16 with its parallel fingers merged
{TM_TO_TREE}
{tree}
xtree tr fb vdd 0 ord_tree
* the even taps: ord_ahd, clocked by REF's ord_ibuf copy; REF and FB: the ord_ibuf copies of ord_bbpd's inputs
xbref ref en refb vdd 0 {LOAD_PREFIX}ord_ibuf
xbfb fb en fbb vdd 0 {LOAD_PREFIX}ord_ibuf
cw_refb refb 0 5f
xahd refb vdd t2 t4 t6 t8 t10 vdd 0 0 harm vdd 0 {LOAD_PREFIX}ord_ahd
* T0: ord_dsm's clock input (fine code 16)
xdsm t0 vdd 0 0 0 0 vdd dsmd vdd 0 {LOAD_PREFIX}ord_dsm
* ord_core's wires on the taps that leave ord_line
cw_t0 t0 0 3.4f
cw_t2 t2 0 1.7f
cw_t4 t4 0 1.7f
cw_t6 t6 0 1.7f
cw_t8 t8 0 1.7f
cw_t10 t10 0 1.7f
* R, F: ord_pfd
xp r f up upb dn dnb vdd 0 {LOAD_PREFIX}ord_pfd
.save v(vdd) v(ref) {taps} v(tm) v(tr) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4)
.options klu
.control
set num_threads=1
op
let vdv = v(vdd)
let hv = vdv/2
set vddv = $&vdv
set halfv = $&hv
destroy all
* tran 1: (a), the first REF edge into a line at rest, the taps' first crossings; then each SEL bit toggled and
* back, its buffer's delays on its real load
tran {TSTEP_PS}p {TRAN1_NS}n
write drawn_a.raw v(ref) {taps}
meas tran rref when v(ref)=$halfv rise=1
{tap_meas()}
{sel_meas}
{sel_keep}
{chr(10).join(control_steps())}
{sel_alters}
destroy all
* tran 2: (b), the tree mux stepped through every tap and back; the fixed path REF -> FB before the first step
tran {TSTEP_PS}p {REF_START_NS + PERIOD_NS * END_CYCLES:.3f}n
write drawn_b.raw {saved_b}
destroy all
* tran 3: (d) at {1000 / slow.period_ns:g} MHz, band {slow.band:02b}, VC {slow.vc} V: the first REF edge into the line
* at rest, SEL held on T6
alter @vref[pulse] = [ 0 $vddv {REF_START_NS}e-9 {REF_EDGE_PS}e-12 {REF_EDGE_PS}e-12 {width_200:.4f}e-9 \
{slow.period_ns}e-9 ]
alter @vb0[dc] = {'$vddv' if slow.band & 1 else '0'}
alter @vb1[dc] = {'$vddv' if slow.band & 2 else '0'}
alter @vc[dc] = {slow.vc}
{sel_static}
tran {slow.tstep_ps}p {slow.first_ns}n
write drawn_c.raw v(ref) {taps}
meas tran rref{slow.var} when v(ref)=$halfv rise=1
{tap_meas(slow.var)}
{sel_back}
{chr(10).join(control_steps(slow))}
{sel_alters_200}
destroy all
* tran 4: (d), the tree mux stepped through every tap and back at {1000 / slow.period_ns:g} MHz
tran {slow.tstep_ps}p {REF_START_NS + slow.period_ns * slow.end_cycles:.3f}n
write drawn_d.raw {saved_b}
rusage all
quit
.endc
.end
"""


TREE_KIT_CELL = "sky130_fd_sc_hd__clkbuf_16"  # every buffer of the replica tree (benches/fixtures/tree.spice)
TREE_MERGED_CELL = "bench_clkbuf_16_merged"


def kit_spice():
    """The kit's standard-cell SPICE ($PDK_ROOT's sky130_fd_sc_hd.spice): the replica tree's cells as the IP's
    benches have them (the kit's netlist, no wiring and no junctions, the fixture's junction estimates instead),
    not as signoff extracts them for this configuration."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawnError("PDK_ROOT is not set: the replica tree's kit cells come from the kit's SPICE")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_cell_text(kit_text, cell=TREE_KIT_CELL):
    """The one subcircuit `cell` out of the kit's SPICE text; fails unless it is there once, with its .ends."""
    found = re.findall(rf"(?ms)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", kit_text)
    if len(found) != 1:
        raise DrawnError(f"the kit's SPICE defines {cell} {len(found)} times, once needed")
    return found[0]


def tree_fixture_text(kit_text, fixture_text):
    """The replica tree fixture on the kit's clkbuf_16 (kit_text: SPICE that defines it, as the kit's netlist has it)
    with its parallel fingers merged (benches/loop.py's merged_cell, as bench loop and bench model have the tree:
    the same devices on the same nodes): the merged cell, then the fixture with its instances renamed. Fails
    (DrawnError) on a kit cell that merged_cell refuses, or on a fixture with no clkbuf_16."""
    kit, mine = TREE_KIT_CELL, TREE_MERGED_CELL
    try:
        cell, before, after = merged_cell(kit_text, kit, mine)
    except MeasureError as error:
        raise DrawnError(f"the replica tree's kit cell: {error}") from None
    instances = re.findall(rf"^x\S*\s.*\s{kit}\s*$", fixture_text, re.M | re.I)
    if not instances:
        raise DrawnError(f"the tree fixture has no {kit}")
    body = re.sub(rf"(?im)^(x\S*\s.*\s){kit}(\s*)$", rf"\g<1>{mine}\g<2>", fixture_text)
    return (f"* The kit's {kit} (its own netlist) with its parallel fingers merged ({before} devices as {after},\n"
            f"* benches/loop.py's merged_cell), for the replica tree's {len(instances)} buffers.\n{cell}\n{body}")


# ---------------------------------------------------------------- measurements

def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise DrawnError("time and voltage must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DrawnError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise DrawnError("time does not increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising) or downwards, linearly interpolated between samples."""
    t, v = _checked(t, v)
    if rising:
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _first(times, what):
    if len(times) == 0:
        raise DrawnError(f"no {what}")
    return float(times[0])


def stage_figures(t, taps, vdd):
    """(a) from tran 1: {tap: waveform} of taps 0, 2, 4, 6, 8, 10. Returns stage_min_ps, the five two-stage
    segments (ps) and T10's width over T0's; raises line_post.LineFigureError through check_edge when the edge
    guard fails, DrawnError when a crossing is missing."""
    half = vdd / 2
    rise = {n: _first(crossings(t, taps[n], half), f"rising crossing of T{n}") for n in (0, 2, 4, 6, 8, 10)}
    fall0 = [x for x in crossings(t, taps[0], half, rising=False) if x > rise[0]]
    fall10 = [x for x in crossings(t, taps[10], half, rising=False) if x > rise[10]]
    width = (_first(fall10, "falling crossing of T10 after its rise") - rise[10]) / (
        _first(fall0, "falling crossing of T0 after its rise") - rise[0])
    segments = [(rise[2 * k] - rise[2 * k - 2]) * 1e12 for k in (1, 2, 3, 4, 5)]
    line_post.check_edge(0, "fast", segments, width)
    return (rise[10] - rise[0]) / 10 * 1e12, segments, width


def sel_changes(t, sels, vdd):
    """The SEL pin changes as [(time, bit, rising)], in time order, at 50% of vdd."""
    out = []
    for bit, v in sels.items():
        out += [(x, bit, True) for x in crossings(t, v, vdd / 2)]
        out += [(x, bit, False) for x in crossings(t, v, vdd / 2, rising=False)]
    return sorted(out)


def step_times(changes, sequence=SEQUENCE):
    """The time of each step from the SEL pin changes: each step is one falling bit (the old tap's) and one rising
    bit (the new tap's); returns [time of step k] for k = 1 .. len(sequence) - 1, the later of its two changes.
    Fails unless the changes are exactly those of the sequence, in order."""
    want = []
    for a, b in zip(sequence, sequence[1:]):
        want.append({(TAPS.index(a), False), (TAPS.index(b), True)})
    if len(changes) != 2 * len(want):
        raise DrawnError(f"{len(changes)} SEL changes, {2 * len(want)} expected")
    out = []
    for k, pair in enumerate(want):
        got = changes[2 * k:2 * k + 2]
        if {(bit, rising) for _, bit, rising in got} != pair:
            raise DrawnError(f"step {k + 1}: SEL changes {got} are not the sequence's")
        out.append(max(x for x, _, _ in got))
    return out


def least_gap(changes, tap_edges):
    """The least distance (s) from any SEL change to any tap crossing."""
    edges = np.sort(np.asarray(tap_edges, dtype=float))
    if edges.size == 0 or not changes:
        raise DrawnError("no tap crossings or no SEL changes")
    return min(float(np.min(np.abs(edges - x))) for x, _, _ in changes)


def latest_before(edges, x):
    """The latest of the sorted edges before x, or None."""
    i = np.searchsorted(edges, x) - 1
    return float(edges[i]) if i >= 0 else None


def settled_window(step_cycles=STEP_CYCLES):
    """How long before each step (in periods) a setting's settled TM rises are taken: from MUX_LATENCY_CYCLES
    after the step before it to the next step (ord_tmux5 takes a select change after up to about four periods)."""
    if step_cycles < MUX_LATENCY_CYCLES + 1.0:
        raise DrawnError(f"{step_cycles} cycles between steps leave no settled cycle")
    return step_cycles - MUX_LATENCY_CYCLES


def mux_figures(t, waves, vdd, period, stage_ps, sequence=SEQUENCE, step_cycles=STEP_CYCLES):
    """(b) from tran 2 (or (d) from tran 4). waves: {'tm': v, 'sel0'..'sel4': v, 6..10: tap waveforms}. Returns a
    dict of figures.

    A mux that stops toggling is a result, not an error: a setting whose settled cycles hold no TM rise gets no
    delay (its steps are not done), the count window then runs over REF's cycles from settled_window periods
    before the first step (2.5 at STEP_CYCLES) to MUX_LATENCY_CYCLES + 2.5 periods after the last, and the pulse widths that TM does not
    give are left out of the dict. Fails (DrawnError) on a waveform that is not one (crossings), or on SEL changes
    that are not the sequence's."""
    half = vdd / 2
    taps_up = {n: crossings(t, waves[n], half) for n in TAPS}
    taps_all = np.concatenate([taps_up[n] for n in TAPS] +
                              [crossings(t, waves[n], half, rising=False) for n in TAPS])
    changes = sel_changes(t, {b: waves[f"sel{b}"] for b in range(len(TAPS))}, vdd)
    steps = step_times(changes, sequence)
    tm_up = crossings(t, waves["tm"], half)
    tm_dn = crossings(t, waves["tm"], half, rising=False)
    # settled TM rises of each setting s: the last settled_window periods before the next step (2.5 at
    # STEP_CYCLES); after the last step, from MUX_LATENCY_CYCLES after it to 2.5 periods later
    window = settled_window(step_cycles) * period
    bounds = [(steps[s] - window, steps[s]) for s in range(len(steps))]
    bounds.append((steps[-1] + MUX_LATENCY_CYCLES * period, steps[-1] + (MUX_LATENCY_CYCLES + 2.5) * period))
    if bounds[-1][1] > t[-1]:
        raise DrawnError("the last setting's settled cycles end after the run")
    delays, settled = [], []
    for s, (lo, hi) in enumerate(bounds):
        rises = [x for x in tm_up if lo <= x < hi]
        lags = [x - tap for x in rises for tap in [latest_before(taps_up[sequence[s]], x)] if tap is not None]
        delays.append(statistics.median(lags) if lags else None)
        settled.append(rises)
    if settled[0] and settled[-1]:
        # a quarter period after the first settled rise on T6 before the first step, K periods long, K such that
        # it ends a quarter period after a settled rise on T6 after the last step (the same phase)
        t_a = settled[0][0] + period / 4
        k_cycles = int(round((settled[-1][0] - settled[0][0]) / period))
    else:
        t_a = bounds[0][0]
        k_cycles = int(round((bounds[-1][1] - t_a) / period))
    t_b = t_a + k_cycles * period

    def in_window(c):
        return c[(c > t_a) & (c <= t_b)]

    errors = 0
    for level in (0.1, 0.5, 0.9):
        for rising in (True, False):
            errors += abs(in_window(crossings(t, waves["tm"], level * vdd, rising)).size - k_cycles)
    up, dn = in_window(tm_up), in_window(tm_dn)
    highs = [float(d - latest_before(up, d)) for d in dn if latest_before(up, d) is not None]
    lows = [float(u - latest_before(dn, u)) for u in up if latest_before(dn, u) is not None]
    settled_high, settled_low = [], []
    for rises in settled:
        for x in rises:
            d = tm_dn[tm_dn > x]
            if d.size:
                settled_high.append(float(d[0] - x))
            u = tm_up[tm_up > x]
            if d.size and u.size and u[0] > d[0]:
                settled_low.append(float(u[0] - d[0]))
    half_stage = stage_ps * 1e-12 / 2
    out = {"sel_gap_ps": least_gap(changes, taps_all) * 1e12}
    if highs:
        out["tm_high_min_ps"] = min(highs) * 1e12
    if lows:
        out["tm_low_min_ps"] = min(lows) * 1e12
    if settled_high:
        out["tm_high_ps"] = statistics.median(settled_high) * 1e12
    if settled_low:
        out["tm_low_ps"] = statistics.median(settled_low) * 1e12
    out.update({"tm_edges_expected": k_cycles, "tm_rises": int(up.size), "tm_edge_errors": errors})
    if all(d is not None for d in delays):
        out["tm_delay_ps"] = statistics.median(delays) * 1e12
        out["tm_delay_spread_ps"] = (max(delays) - min(delays)) * 1e12
    out["steps_done"] = sum(1 for a, b in zip(delays, delays[1:])
                            if a is not None and b is not None and abs(b - a) < half_stage)
    out["steps"] = len(sequence) - 1
    return out


FIXED_NETS = ("ref", "t0", "t6", "tm", "tr", "fb")
FIXED_FIGURES = ("ref_fb_ps", "ref_t0_ps", "t0_t6_ps", "t6_tm_ps", "tm_tree_ps", "tree_fb_ps", "t_fix_ps")


def fixed_path(t, waves, vdd, window):
    """The fixed path on T6, from tran 2: waves {'ref', 't0', 't6', 'tm', 'tr' (TREE), 'fb': waveform}, window
    (lo, hi) the settled cycles before the first step. The last TM rise in the window and the edges round it, every
    one rising at 50% of vdd: T6 the latest rise before it (the tap the mux passes, as mux_figures times it), T0
    and REF the rises of the same count as T6's (tran 2 starts at rest); TREE the first rise from TM's on, FB the
    first after TREE's (the output stage and the tree take less than a period). Returns {name: ps} of
    FIXED_FIGURES (t_fix_ps: REF -> FB less T0 -> T6, the six stages), or None when TM has no rise in the window (a
    mux that passes no edge). Fails (DrawnError) on a garbled waveform or on an edge of the chain that is missing."""
    half = vdd / 2
    missing = [n for n in FIXED_NETS if n not in waves]
    if missing:
        raise DrawnError(f"the fixed path lacks {missing}")
    up = {n: crossings(t, waves[n], half) for n in FIXED_NETS}
    lo, hi = window
    in_window = up["tm"][(up["tm"] >= lo) & (up["tm"] < hi)]
    if in_window.size == 0:
        return None
    at = {"tm": float(in_window[-1])}
    at["t6"] = latest_before(up["t6"], at["tm"])
    if at["t6"] is None:
        raise DrawnError(f"no rise of T6 before TM's at {at['tm'] * 1e9:.3f} ns")
    # REF and T0 by count: the line starts at rest and passes every edge (the first-edge guard), so T6's k-th rise
    # comes from T0's and REF's k-th, however many periods the six stages take
    k = int(np.searchsorted(up["t6"], at["t6"]))
    for net in ("t0", "ref"):
        if up[net].size <= k:
            raise DrawnError(f"{up[net].size} rises of {net.upper()}, fewer than T6's {k + 1}")
        at[net] = float(up[net][k])
    if not at["ref"] < at["t0"] < at["t6"]:
        raise DrawnError(f"the {k + 1}th rises of REF, T0 and T6 are not in order")
    for net, after, strict in (("tr", "tm", False), ("fb", "tr", True)):
        later = up[net][up[net] > at[after]] if strict else up[net][up[net] >= at[after]]
        if later.size == 0:
            name = "TREE" if net == "tr" else net.upper()
            raise DrawnError(f"no rise of {name} after {after.upper()}'s at {at[after] * 1e9:.3f} ns")
        at[net] = float(later[0])
    ps = {"ref_fb_ps": at["fb"] - at["ref"], "ref_t0_ps": at["t0"] - at["ref"], "t0_t6_ps": at["t6"] - at["t0"],
          "t6_tm_ps": at["tm"] - at["t6"], "tm_tree_ps": at["tr"] - at["tm"], "tree_fb_ps": at["fb"] - at["tr"]}
    ps["t_fix_ps"] = ps["ref_fb_ps"] - ps["t0_t6_ps"]
    return {name: value * 1e12 for name, value in ps.items()}


# ---------------------------------------------------------------- running

def check_log(text, returncode):
    bad = [line for line in text.splitlines() if re.search(LOG_FAILURES, line)]
    if returncode != 0 or bad:
        raise DrawnError(f"ngspice failed (exit {returncode}): {bad[:2]}")


def run_ngspice(deck, log):
    """Runs ngspice on the deck in its folder, its output into log; returns (exit code, CPU seconds of the
    process, user and system)."""
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def vectors(raw, names):
    missing = [n for n in names if n not in raw]
    if missing:
        raise DrawnError(f"the raw file lacks {missing}")
    return [raw[n] for n in names]


def planned_steps(log_text, count=len(SEQUENCE) - 1, name=""):
    """The steps' source times (s) that the control block placed, step<k><name>_source_s in the log (name the
    sweep's suffix), k = 1 .. count."""
    found = {}
    for m in re.finditer(rf"^step(\d+){re.escape(name)}_source_s = (\S+)\s*$", log_text, re.M):
        try:
            found[int(m.group(1))] = float(m.group(2))
        except ValueError:
            raise DrawnError(f"step {m.group(1)}'s source time is not a number: {m.group(2)!r}") from None
    if sorted(found) != list(range(1, count + 1)):
        raise DrawnError(f"the log gives the source times of steps {sorted(found)}, not 1 .. {count}")
    return [found[k] for k in range(1, count + 1)]


def check_steps(changes, planned, sequence=SEQUENCE, late=SEL_LATE_S):
    """Fails unless both SEL changes of each step (its old bit's fall and its new bit's rise at the pins) come
    within `late` after the source time that the control block planned for it: a PWL that ngspice did not alter
    keeps the deck's nominal times and shows here."""
    step_times(changes, sequence)  # the sequence's changes, in order
    for k, when in enumerate(planned):
        for x, bit, rising in changes[2 * k:2 * k + 2]:
            if not when <= x <= when + late:
                raise DrawnError(f"step {k + 1}: SEL{bit} {'rises' if rising else 'falls'} at {x * 1e9:.3f} ns, "
                                 f"its source at {when * 1e9:.3f} ns")


def sweep_waves(raw):
    """tran 2's or tran 4's waveforms: (time, {'tm', 'tr', 'fb', 'ref', 't0', 'sel0'..'sel4', 6..10})."""
    t = vectors(raw, ["time"])[0]
    names = (["v(tm)", "v(tr)", "v(fb)", "v(ref)", f"v({TAP_NETS[0]})"] + [f"v(sel{b})" for b in range(5)] +
             [f"v({TAP_NETS[n]})" for n in TAPS])
    keys = ["tm", "tr", "fb", "ref", "t0"] + [f"sel{b}" for b in range(5)] + list(TAPS)
    waves = dict(zip(keys, vectors(raw, names)))
    waves["t6"] = waves[6]
    return t, waves


def first_edge(raw, vdd, sweep):
    """(a) from tran 1 (or tran 3): stage_ps, the segments and the width ratio (stage_figures), on a run that has
    T10's first pulse fallen by SEL_TEST_NS[0] (tran 1's first SEL toggle; tran 3 has none)."""
    t = vectors(raw, ["time"])[0]
    taps = dict(zip((0, 2, 4, 6, 8, 10), vectors(raw, [f"v({TAP_NETS[n]})" for n in (0, 2, 4, 6, 8, 10)])))
    stage_ps, segments, width = stage_figures(t, taps, vdd)
    by = SEL_TEST_NS[0] if sweep is SWEEP_400 else sweep.first_ns
    late = [x for x in crossings(t, taps[10], vdd / 2, rising=False) if x < by * 1e-9]
    if not late:
        raise DrawnError(f"T10's first pulse has not fallen by {by} ns"
                         + (", where tran 1 toggles SEL" if sweep is SWEEP_400 else ""))
    return stage_ps, segments, width


def sweep_figures(raw, log_text, vdd, stage_ps, sweep):
    """(b) or (d): the mux's figures of one sweep, named with its suffix; and, at 400 MHz, (c), the fixed path's."""
    t, waves = sweep_waves(raw)
    changes = sel_changes(t, {b: waves[f"sel{b}"] for b in range(len(TAPS))}, vdd)
    check_steps(changes, planned_steps(log_text, name=sweep.name))
    period = sweep.period_ns * 1e-9
    out = [(name + sweep.name, value) for name, value in
           mux_figures(t, waves, vdd, period, stage_ps, step_cycles=sweep.step_cycles).items()]
    if sweep is SWEEP_400:
        first_step = step_times(changes)[0]
        window = (first_step - settled_window(sweep.step_cycles) * period, min(x for x, _, _ in changes[:2]))
        fixed = fixed_path(t, waves, vdd, window)
        if fixed is not None:
            out += list(fixed.items())
    return out


def measure(folder, vdd):
    """All figures from the run's raw files, as [(name, value)], and the notes for stderr: (a), (b) and (c) from
    tran 1 and tran 2 (a failure there is the bench's), (d) from tran 3 and tran 4, whose first edge failing its
    guard is a note and steps_done_200 = 0 (the row's figure still stands)."""
    log_text = (folder / "drawn.log").read_text(errors="replace")
    stage_ps, segments, width = first_edge(rawfile.read(folder / "drawn_a.raw"), vdd, SWEEP_400)
    out = [("stage_min_ps", stage_ps), ("seg_min_ps", min(segments)), ("seg_max_ps", max(segments)),
           ("width_ratio", width)]
    out += sweep_figures(rawfile.read(folder / "drawn_b.raw"), log_text, vdd, stage_ps, SWEEP_400)
    slow, notes = SWEEP_200, []
    try:
        stage_200, segments, width = first_edge(rawfile.read(folder / "drawn_c.raw"), vdd, slow)
    except line_post.LineFigureError as error:
        notes.append(f"the {1000 / slow.period_ns:g} MHz sweep's first edge: {error}; its mux figures left out")
        return out + [("steps_done" + slow.name, 0), ("steps" + slow.name, len(SEQUENCE) - 1)], notes
    out += [("stage_ps" + slow.name, stage_200), ("seg_min_ps" + slow.name, min(segments)),
            ("seg_max_ps" + slow.name, max(segments)), ("width_ratio" + slow.name, width)]
    out += sweep_figures(rawfile.read(folder / "drawn_d.raw"), log_text, vdd, stage_200, slow)
    return out, notes


def fail(message):
    print(f"drawn: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            fail(f"{key} is not set: run this as signoff's command bench")
    args = sys.argv[1:]
    line_path = None
    if args[:1] == ["--line"] and len(args) == 2:
        line_path = Path(args[1]).resolve()
    elif args:
        fail("usage: drawn.py [--line FILE] (FILE defines ord_line over the netlist's leaves)")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
        line_text = line_path.read_text(errors="replace") if line_path else ""
        loads = {cell: (NETLISTS / f"{cell}.spice").read_text(errors="replace") for cell in LOAD_CELLS}
        tree = TREE_SPICE.read_text()
        tree_kit = kit_cell_text(kit_spice().read_text(errors="replace"))
    except OSError as error:
        fail(f"{error} (the loads' netlists come from `make netlists`)")
    except DrawnError as error:
        fail(str(error))
    try:
        text = deck_text(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], netlist, loads, vdd, line_path, line_text,
                         tree, tree_kit)
    except DrawnError as error:
        fail(str(error))
    deck = folder / "drawn.sp"
    deck.write_text(text)
    log = folder / "drawn.log"
    returncode, cpu_s = run_ngspice(deck, log)
    try:
        check_log(log.read_text(errors="replace"), returncode)
        figures, notes = measure(folder, vdd)
    except (DrawnError, rawfile.RawError, line_post.LineFigureError) as error:
        fail(f"{error}; see {log}")
    got = dict(figures)
    for sweep in (SWEEP_400, SWEEP_200):
        left_out = [n + sweep.name for n in MUX_FIGURES if n + sweep.name not in got]
        ran = sweep is SWEEP_400 or "stage_ps" + sweep.name in got  # (d) left out whole has its own note
        if left_out and ran:
            print(f"drawn: TM gave no value for {', '.join(left_out)} (the mux stopped toggling)", file=sys.stderr)
    if "ref_fb_ps" not in got:
        print("drawn: TM gave no rise on T6 before the first step: the fixed path's figures "
              f"({', '.join(FIXED_FIGURES)}) are left out", file=sys.stderr)
    for note in notes:
        print(f"drawn: {note}", file=sys.stderr)
    for name, value in figures + [("cpu_s", cpu_s)]:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
