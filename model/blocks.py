"""Block decks of bench `model`: the block figures that the z-domain model takes, measured at one corner.

Each function *_deck writes the text of one short ngspice deck (with the corner's header and the leaf netlists,
both from signoff), and each *_figures reads what that deck's run wrote and returns figures in SI units. The
readers are plain functions of arrays and text, so that tests can hand them signals with a known answer; each
raises MeasureError when a figure cannot be had (a missing vector, too few edges, a sign that is wrong).

Decks (docs/model.md gives the figures' definitions):
  line    ord_line at each band and control voltage, loaded as in ord_core (ord_obuf and the replica tree after TM,
          the bang-bang flop's input stage on REF and FB, ord_pfd on R and F, stand-ins for ord_dsm's clock input
          and ord_ahd's flop inputs): the stage delay td(band, VC), the fixed delay t_fix, the tree's delay, the
          matched path's half stage and the dither mux's T1 step
  pump    ord_pfd into ord_cp, the pump's mirror gates from an ord_line at each VC, the output held at VC: the
          charge a cycle at three detector offsets gives the up and down currents; the PFD's reset pulse
  filter  ord_lpf with the pump on VCP and the line's converter on VC: an AC run gives C1, R and C2, an operating
          point the hold level and, with EN low, the leakage off VC
  bbpd    ord_bbpd behind its two input-stage copies, FB - REF swept in 1 ps steps about zero (and 40 ps steps out
          to +-150 ps) in one run: the offset at which Q flips
The line's stage-delay runs and its mid-VC runs share one ngspice process (line_deck with mid_period), and so does
each other deck's sweep: each process loads the kit's models for its circuit once (38 s of CPU for the line's
circuit: a deck of five of bench model's line runs at tt, 2026-12-19, schematic netlists).
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402
from edges import MeasureError  # noqa: E402

TREE_SPICE = ROOT / "benches" / "fixtures" / "tree.spice"

VC_GRID = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)  # V: the control range, where the model's tables lie.
# 0.1 V apart: at 0.2 V the interpolated slope of the earlier converter (steep below 0.9 V, flat above) was off by
# about two (bench agree's trial at tt, a_model 0.040 against the equations' 0.019 at 0.9 V)
LINE_VC = (0.5, 0.6, 0.7, 0.9, 1.0, 1.1, 1.2, 1.3)  # V: where the line decks measure td. The degenerated
# converter makes the starving current I about linear in VC, and td = t0 + Q/I, so 1/(td - t0) is nearly linear in
# VC: each band's t0 is fitted to the points and 1/(td - t0) interpolated (monotone cubic) onto VC_GRID
# (line_table). Against all nine points (bench model, tt, 400 MHz, MODEL_FULL_GRID=1): with these eight the table
# is within 1.7 ps everywhere; with 0.5, 0.7, 0.9, 1.1, 1.3 alone it was 44 ps off at 0.6 V (band 3: the current
# is not linear near the converter's threshold) and the loop gain a at the lock point 7% low (0.0332 against
# 0.0356), the slope above 0.9 V being poorly set by three points
PUMP_VC = (0.5, 0.9, 1.3)  # V: where the pump deck measures its unit currents (each about a fixed share of the
# line's current, linear in VC): a parabola through the three puts them on VC_GRID (pump_table)
FULL_GRID_ENV = "MODEL_FULL_GRID"  # set to 1: the line and pump decks measure at every point of VC_GRID (the
# reference that the short sets are checked against), the line on two REF edges a run
VC_MID = 0.9  # V: the grid point where t_fix, the half stage and the dither step are taken
LINE_TAP = 8  # the tap the line decks select (SEL2): t_fix = FB - REF - 8*td
LINE_TD_PERIOD = 10e-9  # s: REF's period in the stage-delay runs of two edges (the full grid). At 400 MHz a slow
                        # line loses pulses (band 3 at VC 0.5 V, tt: one edge of six reached T10)
LINE_TD_EDGES = 1  # REF edges in a stage-delay run: td is read on the first, which leaves the operating point
                   # (the line is static before it, as between edges at any period longer than the line's delay;
                   # the full grid reads a second edge 10 ns later, and prints the largest difference)
LINE_MID_EDGES = 9  # REF edges in a mid-VC run at the bench's frequency: D = 0 for edges 0..7, D = 1 for edge 8
LINE_D0_EDGE, LINE_D1_EDGE = 7, 8  # the edges read with D = 0 and with D = 1: ord_tmux5 of kit cells walks from the
                                   # operating point's state to SEL's tap one tap a cycle (up to about six edges,
                                   # cells/ord_tmux5.sch), and with five edges the fourth FB edge was still the walk's
                                   # at tt, ss and ff (F found no edge after it: bench model, 2026-12-21), so the
                                   # eighth and ninth are read
MID_BANDS_LEAST = 2  # bands of the mid-VC runs that must carry every edge
LINE_MID_STEP = 100  # the mid-VC runs' largest time step, a period over this, and at most LINE_MID_STEP_MAX
LINE_MID_STEP_MAX = 25e-12  # s (at 50 ps, a period over 100 at 200 MHz, R - T0 scattered by 8 ps from edge to edge
                            # with D = 0, tt; at 25 ps, 400 MHz, by under 1 ps)
LINE_D_SWITCH = 0.3  # D rises this share of a period after REF edge LINE_D0_EDGE, while T0 and T1 are high: ord_dmux2
                     # takes D in the window after both fall, so D = 1 reaches edge LINE_D1_EDGE. (At 0.6 of a period
                     # it came after that window at 200 MHz on bands 0 and 1, tt: the dither step read 0.44)
LINE_MAX_STOP = 30e-9  # s after the REF edge: the longest a one-edge run may take (it stops at T10's edge; the
                       # slowest stage of the line's tuning runs, band 3 at VC 0.5 V, is about 1.3 ns at tt)
LINE_FIRST_STOP = 9e-9  # s after the last REF edge: the first (fastest) run of each band's VC sweep
LINE_STOP_FACTOR = 2.8  # each later run (VC lower: slower) stops this many times the last run's T0-to-T10 time
                        # (at 1.6 a band-2 run at tt, 0.2 V lower, outran its stop; 0.5 V against 0.7 V is about
                        # 2.1 times slower on band 3 at tt, the line's tuning bench)
LINE_STOP_MARGIN = 1e-9  # after the last REF edge, plus this margin
LINE_MID_STOP = 2.5e-9  # s after the last REF edge in the mid-VC runs, plus 10 times that band's td at VC mid
                        # (the last F edge comes t_fix, 1.2 to 1.8 ns, plus 8.5 stages and the matched path's
                        # input stage and mux after its REF edge)
PUMP_CODE = 8  # the pump code whose unit currents fill the single-code fields icp_unit_up and icp_unit_dn
PUMP_CODES = (1, 8, 23)  # the codes the pump deck measures at each VC of PUMP_VC: the low end, the middle and the
                         # highest code the logic's table uses (the fastest pair at ss); the model interpolates the
                         # current and the zero-error charge linearly in the code between them
PUMP_OFFSET = 400e-12  # s: the detector offset of the pump deck, R leading (UP) then F leading (DN)
PUMP_PERIOD = 2.5e-9  # s: the pump deck's period at every bench frequency (400 MHz, the shorter run): the unit
                      # currents are mirror ratios and the reset pulse the PFD's own, neither set by the period
PUMP_BLOCK = 4  # cycles a block of the pump deck: offset 0, +PUMP_OFFSET, -PUMP_OFFSET, charge read in its last
BBPD_SPAN = 150  # ps: the bang-bang deck's sweep of FB - REF reaches from -150 to +150 ps
BBPD_OUTER = 40  # ps: its steps outside the 1 ps window: they find a flip far from zero and check Q's sense
BBPD_FINE = tuple(range(-12, 13))  # ps: the 1 ps steps about a flip
BBPD_WINDOW = 12  # ps: the one run steps 1 ps from -12 to +12 ps and BBPD_OUTER outside (bbpd_steps); a flip it
                  # finds outside -10 to +10 ps is read again by a run of 1 ps steps about it (BBPD_FINE)
BBPD_SETTLE = 4
BBPD_FB_DUTY = 0.44  # FB's high share: its falling edge stays clear of REF's (near-equal falling edges stall
                     # ngspice's step control, blk_ord_bbpd's deck)
BBPD_READ = 0.92  # Q is read this share of a period after REF's edge: it changes after CK falls (ord_bbpd)
EDGE_S = 50e-12  # 10-90% edge of the bench's sources before the kit drivers
T_FIRST = 1e-9  # the first REF edge (50% of the source)


from loop import LINE_CELL, line_view, subckt_ports, tree_text  # noqa: E402  (benches/loop.py: the drawn block's
# name and which of its netlists signoff handed, one reader of a subcircuit's ports, and the replica tree on the
# merged clkbuf_16)
from loop_model import PUMP_FIXED  # noqa: E402  (ord_cp's always-on segments)


def inst(path, cell, iname, nets, tie=None):
    """An instance line of `cell` (defined in the SPICE file `path`) with its ports on the nets named by port in
    `nets` ({PORT: net}); ports listed in `tie` ({PORT: net}) may be absent from the cell. Fails on a port of the
    cell that neither names, or a port of `nets` that the cell lacks (its port list changed)."""
    ports = subckt_ports(path, cell)
    tie = tie or {}
    missing = [p for p in ports if p not in nets and p not in tie]
    unknown = [p for p in nets if p not in ports]
    if missing or unknown:
        raise MeasureError(f"{cell}'s ports {ports} do not match the deck: unconnected {missing}, absent {unknown}")
    return f"{iname} " + " ".join(nets.get(p, tie.get(p)) for p in ports) + f" {cell}"


def _ports(spec):
    """{PORT: net} from 'PORT=net PORT=net ...'."""
    return dict(item.split("=") for item in spec.split())


def _kit_static(name, value):
    """A static logic level through a kit buffer, as the logic's registers drive it."""
    return f"x_{name} {'vddl' if value else '0'} 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2"


def _pulse_train(rises, period, vdd, edge=EDGE_S, duty=0.5):
    """PWL text of a clock with rising 50% points at `rises` (ascending, spaced by about a period), high for
    duty*period."""
    ramp = edge / 0.8
    pts = [(0.0, 0.0)]
    for t in rises:
        for start, v0, v1 in ((t - ramp / 2, 0, vdd), (t + duty * period - ramp / 2, vdd, 0)):
            pts.append((start, v0))
            pts.append((start + ramp, v1))
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def _head(title, env):
    return f"""* {title}
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
"""


def _tail(saved, stop, step, raw):
    return f""".save {saved}
.option klu
.tran 2p {stop:.6e} 0 {step:.4e}
.control
set num_threads=1
run
write {raw} {saved}
quit
.endc
.end
"""


def _id(band, i):
    return f"b{band}_v{i}"


# ---------------------------------------------------------------------------------------------------------------
# Line and pump: one instance each, rerun at every condition from the deck's control block (ngspice holds every
# BSIM4 instance's own model in memory, about 1 GB a line, so the conditions run one after another)
# ---------------------------------------------------------------------------------------------------------------

def _sequential_control(runs, saved, step, tail=(), tail_saved=""):
    """Control lines: for each (name, [lines before], stop, [lines after]) the lines before, a transient to stop (a
    number, or a control vector's name as $&NAME), the raw file NAME.raw, the lines after (which may measure the
    run), and the plot's removal. A run given as (name, before, stop, after, saved, step) writes its own vectors
    and takes its own largest step; the save list is every run's vectors and tail_saved's (saving does not change a
    run). The tail's lines (other analyses) come after the runs."""
    runs = [tuple(r) + (saved, step) if len(r) == 4 else tuple(r) for r in runs]
    every = []
    for r in runs:
        every += [v for v in r[4].split() if v not in every]
    every += [v for v in tail_saved.split() if v not in every]
    out = [".option klu", ".control", "set num_threads=1", "set filetype=binary", f"save {' '.join(every)}"]
    for name, before, stop, after, run_saved, run_step in runs:
        out += before
        stop_text = stop if isinstance(stop, str) else f"{stop:.6e}"
        out += [f"tran 2p {stop_text} 0 {run_step:.4e}", f"write {name}.raw {run_saved}"]
        out += after
        out += ["destroy all"]
    out += list(tail)
    out += ["quit", ".endc", ".end"]
    return "\n".join(out)


def line_runs(vc_grid=LINE_VC):
    return [((band, i), f"line_{_id(band, i)}") for band in range(4) for i in range(len(vc_grid))]


def line_mid_runs():
    return [(band, f"linemid_b{band}") for band in range(4)]


def _line_text(env, title, period, rises, d_switch):
    """The line deck's circuit: one ord_line loaded as in ord_core, SEL at tap LINE_TAP, VC and the band from
    sources that the control block alters. The replica tree is the fixture on the kit's clkbuf_16 with its parallel
    fingers merged (benches/loop.py's tree_text, as bench loop has it: the same transistors on the same nodes, 24
    devices in place of 240), since each MOSFET costs a model evaluation at every iteration whatever its m.
    ord_line is the one of $SIGNOFF_NETLIST (signoff's [[cell]] ord_line: its schematic, or its extraction once
    it has its layout key), instantiated by its ports there."""
    vdd = float(env["SIGNOFF_VDD"])
    try:
        netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read the leaf netlists: {error}") from None
    view = line_view(env["SIGNOFF_NETLIST"])
    lines = [_head(title, env),
             f"* {LINE_CELL}: its {view} netlist, from $SIGNOFF_NETLIST", tree_text(netlist_text, TREE_SPICE),
             f"vdd vdd 0 {vdd}", f"vddt vddt 0 {vdd}", f"vdrv vdrv 0 {vdd}", f"vddl vddl 0 {vdd}",
             f"vrefsrc refs 0 PWL({_pulse_train(rises, period, vdd)})",
             f"vdsrc dsrc 0 PWL(0 0 {d_switch:.6e} 0 {d_switch + 50e-12:.6e} {vdd})",
             "x_d dsrc 0 0 vddl vddl dd sky130_fd_sc_hd__buf_2",
             _kit_static("en", 1), _kit_static("rst_b", 1),
             "vb0src b0s 0 0", "x_b0 b0s 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_2",
             "vb1src b1s 0 0", "x_b1 b1s 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_2"]
    for j in range(5):
        lines.append(_kit_static(f"sel{j}", int(j == LINE_TAP - 6)))
    net = env["SIGNOFF_NETLIST"]
    lines.append(f"""* VC through 1 kohm (the source impedance of a filter node); ac 1 for the converter's ac runs
vvc vcs 0 {VC_MID} ac 1
rvc vcs vc 1k
xrd refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4
{inst(net, LINE_CELL, "xl", _ports("REF=ref FB=fb VC=vc EN=en B0=b0 B1=b1 SEL0=sel0 SEL1=sel1 SEL2=sel2 SEL3=sel3 SEL4=sel4 D=dd T0=t0 T2=t2 T4=t4 T6=t6 T8=t8 T10=t10 TM=tm R=r F=f VN=vn VP=vp VBN=vbnl VBP=vbpl VDD=vdd VSS=0"))}
* the line's loads in ord_core: ord_obuf and the tree after TM, the three input-stage copies on REF and FB with
* their loads, ord_ahd on the even taps, ord_pfd on R and F; a stand-in for ord_dsm's clock input on T0 (a kit
* clkbuf_1); the odd taps carry ord_ahd's inputs inside ord_line
{inst(net, "ord_obuf", "xob", _ports("IN=tm EN=en OUT=tree VDD=vdd VSS=0"))}
xtr tree fb vddt 0 ord_tree
* REF and FB each through an ord_ibuf copy to ord_bbpd alone (REFB, FBB, 3.2 fF of wire each); a third copy, REFA,
* clocks ord_ahd (on the even taps, with the tap selects) and ord_div4 (9.6 fF of wire), as in ord_core
{inst(net, "ord_ibuf", "xbr", _ports("IN=ref EN=en OUT=refb VDD=vdd VSS=0"))}
{inst(net, "ord_ibuf", "xbf", _ports("IN=fb EN=en OUT=fbb VDD=vdd VSS=0"))}
{inst(net, "ord_ibuf", "xba", _ports("IN=ref EN=en OUT=refa VDD=vdd VSS=0"))}
{inst(net, "ord_bbpd", "xbb", _ports("CK=refb D=fbb Q=bbq VDD=vdd VSS=0"))}
{inst(net, "ord_ahd", "xahd", _ports("CK=refa RST_B=rst_b T2=t2 T4=t4 T6=t6 T8=t8 T10=t10 SEL2=sel2 SEL3=sel3 SEL4=sel4 HARM=harm VDD=vdd VSS=0"))}
{inst(net, "ord_div4", "xdiv", _ports("CK=refa RST_B=rst_b EN=en Q=lclk VDD=vdd VSS=0"))}
cwrefb refb 0 3.2f
cwfbb fbb 0 3.2f
cwrefa refa 0 9.6f
* ord_core's routes of T0 (40 um to ord_dsm) and of the even taps (20 um to ord_ahd), as in ord_core
cwt0 t0 0 3.4f
cwt2 t2 0 1.7f
cwt4 t4 0 1.7f
cwt6 t6 0 1.7f
cwt8 t8 0 1.7f
cwt10 t10 0 1.7f
{inst(net, "ord_pfd", "xpd", _ports("R=r F=f UP=up UP_B=upb DN=dn DN_B=dnb VDD=vdd VSS=0"))}
xk0 t0 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_1""")
    return lines


def _band_alters(band, vdd):
    return [f"alter vb0src {vdd * (band & 1)}", f"alter vb1src {vdd * (band >> 1 & 1)}"]


LINE_SAVED = "v(ref) v(t0) v(t10)"  # the stage-delay runs' vectors
LINE_MID_SAVED = "v(ref) v(t0) v(t8) v(t10) v(tree) v(fb) v(r) v(f)"  # the mid-VC runs' vectors


def _pwl_alter(source, text):
    """A control line giving the PWL source `source` the points of `text` (the 'T V T V ...' of _pulse_train)."""
    return f"alter @{source}[pwl] = [ {text} ]"


def line_deck(env, vc_grid=LINE_VC, n_edges=LINE_TD_EDGES, mid_period=None):
    """The stage-delay runs: n_edges REF edges LINE_TD_PERIOD apart, every band and VC of vc_grid in turn. Each
    band's sweep runs from the fastest VC down, and a run stops LINE_STOP_FACTOR times the last run's T0-to-T10
    time (its last edge) after the last REF edge, plus a margin, so that fast runs stay short.
    With mid_period (s), the same process goes on to the mid-VC runs at that period (line_mid_runs): REF's and D's
    sources are given the mid-VC runs' points, and each band's run stops LINE_MID_STOP plus that band's T0-to-T10
    time at VC_MID (its stage-delay run's, measured on the edge that its td is read on) after the last REF edge.
    One ngspice process loads the line's kit models once for both sets of runs (the load takes about a minute)."""
    vdd = float(env["SIGNOFF_VDD"])
    period = LINE_TD_PERIOD
    rises = [T_FIRST + k * period for k in range(n_edges)]
    title = f"model bench, line deck: ord_line at {len(vc_grid)} VC x 4 bands in turn, tap {LINE_TAP}"
    if mid_period is not None:
        title += f", then at VC {VC_MID} V for each band at REF {1e-6 / mid_period:g} MHz"
    lines = _line_text(env, title, period, rises, rises[-1] + period)
    last = rises[-1]
    mid_at = None
    if mid_period is not None:
        near = [i for i, v in enumerate(vc_grid) if abs(v - VC_MID) < 1e-9]
        if not near:
            raise MeasureError(f"the line's VC set {list(vc_grid)} lacks VC_MID {VC_MID} V, which sets the mid-VC "
                               "runs' stop")
        mid_at = near[0]
    td_step = period / 150

    def mid_meas(band, i):  # the T0-to-T10 time at VC_MID on the edge td is read on (rise n_edges)
        if i != mid_at:
            return []
        # control variables (set), unlike vectors, outlive the run's plot
        return [f"meas tran tmid0_b{band} when v(t0)={vdd / 2} rise={n_edges}",
                f"meas tran tmid10_b{band} when v(t10)={vdd / 2} rise={n_edges}",
                f"set tmid0_b{band} = $&tmid0_b{band}", f"set tmid10_b{band} = $&tmid10_b{band}"]

    runs = []
    if n_edges == 1:  # each run stops at T10's rising edge (ngspice's breakpoint, cleared after the run)
        for band in range(4):
            for i in sorted(range(len(vc_grid)), key=lambda i: -vc_grid[i]):
                before = [f"alter vvc {vc_grid[i]}"] + _band_alters(band, vdd) + [f"stop when v(t10) > {vdd / 2}"]
                runs.append((f"line_{_id(band, i)}", before, last + LINE_MAX_STOP, ["delete all"] + mid_meas(band, i),
                             LINE_SAVED, td_step))
    else:
        for band in range(4):
            order = sorted(range(len(vc_grid)), key=lambda i: -vc_grid[i])
            for j, i in enumerate(order):
                before = [f"alter vvc {vc_grid[i]}"] + _band_alters(band, vdd)
                if j == 0:
                    before.append(f"let tstop = {last + LINE_FIRST_STOP:.6e}")
                after = [f"meas tran tt10 when v(t10)={vdd / 2} rise={n_edges}",
                         f"let tstop = {last:.6e} + {LINE_STOP_FACTOR} * (tt10 - {last:.6e}) + {LINE_STOP_MARGIN:.3e}"]
                runs.append((f"line_{_id(band, i)}", before, "$&tstop", after + mid_meas(band, i), LINE_SAVED,
                             td_step))
    if mid_period is not None:
        runs += _line_mid_runs_control(vdd, mid_period)
    lines.append(_sequential_control(runs, LINE_SAVED, td_step, tail=converter_control(vdd), tail_saved=CV_SAVED))
    return "\n".join(lines)


# The converter's lags: ord_vcvt's outputs VN and VP drive the starving gates of every stage (and the matched
# path's), so they follow VC with the lag of those loads. After the line deck's transients, an ac analysis at each
# VC of CV_VC (band 0, REF low, the latches as the nodeset leaves them) reads VN/VC and VP/VC at CV_FREQS; each
# lag is the first-order one with the same phase at CV_FIT_HZ, near the loop's bandwidth (1.4 to 4.2 MHz at tt),
# relative to the response at the lowest frequency (VP's is inverted: the ratio takes the sign out). A trial at
# tt, VC 0.7755 V (2026-12-20): VN's phase gave 2.9 to 3.4 ns from 1 to 20 MHz and VP's 6.3 to 7.9 ns (a second
# pole above 20 MHz); their mean response 4.6 to 5.2 ns.
CV_VC = (0.5, 0.9, 1.3)  # V
CV_FREQS = "lin 3 1e4 1e7"  # ac sweep: 10 kHz, 5.005 MHz, 10 MHz
CV_FIT_HZ = 5e6  # the row nearest this sets each lag
CV_SAVED = "v(vc) v(vn) v(vp)"


def converter_runs():
    return [(i, f"cv_{i}.txt") for i in range(len(CV_VC))]


def converter_control(vdd):
    """Control lines of the converter's ac runs (after the line deck's transients): for each VC of CV_VC, band 0,
    an operating point and ac, VN/VC and VP/VC written by wrdata to cv_<i>.txt (frequency, real and imaginary
    part for each)."""
    out = []
    for i, v in converter_runs():
        out += [f"alter vvc {CV_VC[i]}"] + _band_alters(0, vdd)
        out += [f"ac {CV_FREQS}", "let hn = v(vn)/v(vc)", "let hp = v(vp)/v(vc)", f"wrdata {v} hn hp",
                "destroy all"]
    return out


def converter_figures(texts, vcs=CV_VC, fit_hz=CV_FIT_HZ):
    """tau_cvn and tau_cvp (s, one at each VC of vcs) from the wrdata text of each ac run ({i: text}): the phase
    of H(f)/H(f_lowest) at the row nearest fit_hz, tau = tan(-phase)/(2 pi f). Fails on a missing run, a garbled
    row, a response that does not lag (phase outside -90..0 deg) or one that grows with frequency."""
    taus = {"n": [], "p": []}
    for i, vc in enumerate(vcs):
        if i not in texts:
            raise MeasureError(f"no ac run of the converter at VC {vc:g} V")
        rows = []
        for line in texts[i].splitlines():
            if not line.strip():
                continue
            try:
                vals = [float(x) for x in line.split()]
            except ValueError:
                raise MeasureError(f"converter run at VC {vc:g} V: a row that is not numbers: {line!r}") from None
            if len(vals) != 6 or vals[0] != vals[3] or not all(math.isfinite(x) for x in vals):
                raise MeasureError(f"converter run at VC {vc:g} V: a row of {len(vals)} values, not frequency, "
                                   f"re and im of VN/VC and of VP/VC: {line!r}")
            rows.append(vals)
        if len(rows) < 2:
            raise MeasureError(f"converter run at VC {vc:g} V: {len(rows)} frequencies, at least 2 needed")
        f = np.array([r[0] for r in rows])
        if np.any(np.diff(f) <= 0):
            raise MeasureError(f"converter run at VC {vc:g} V: the frequencies do not rise")
        k = int(np.argmin(np.abs(f[1:] - fit_hz))) + 1
        for col, name in ((1, "n"), (4, "p")):
            h0 = complex(rows[0][col], rows[0][col + 1])
            hk = complex(rows[k][col], rows[k][col + 1])
            if h0 == 0:
                raise MeasureError(f"converter run at VC {vc:g} V: V{name.upper()}/VC is 0 at {f[0]:g} Hz")
            ratio = hk / h0
            phase = math.atan2(ratio.imag, ratio.real)
            if not (-math.pi / 2 < phase <= 0) or abs(ratio) > 1.001:
                raise MeasureError(f"converter run at VC {vc:g} V: V{name.upper()} against VC at {f[k]:g} Hz is "
                                   f"{abs(ratio):.4f} at {math.degrees(phase):.1f} deg of its low-frequency "
                                   "response, not a lag")
            taus[name].append(math.tan(-phase) / (2 * math.pi * f[k]))
    return taus["n"], taus["p"]


LINE_SETTLE_EDGES = 10  # REF edges of the run that sets the line's latches before its deck (line_settle): ord_tmux5
                       # registers SEL at T6's rise and walks one tap a cycle towards it, from the operating point's
                       # state within about six edges (its block decks' start, cells/ord_tmux5.sch); ten leave
                       # margin; ord_dmux2 takes D and ord_pfd resets on the first. Four edges and 4 ns after the last
                       # left ord_ahd's HARM and ord_dmux2's flop in other states at ff (a trial on bench model's
                       # ff 400 MHz run, 2026-12-20); at tt they gave the same operating point within 0.2 uV
LINE_SETTLE_PERIOD = 2.5e-9  # s: their period (400 MHz; the first condition, band 0 at the fastest VC, is the
                             # line's fastest)


def line_settle(vdd):
    """Control lines of the line circuit's settling run at the deck's first condition: REF's source given
    LINE_SETTLE_EDGES edges LINE_SETTLE_PERIOD apart and D held low, then a transient to LINE_FIRST_STOP after the
    last edge (the fastest line is static by then). The latches of ord_tmux5, ord_dmux2 and ord_pfd are bistable
    with every tap low, so an operating point alone leaves them in whichever state Newton or gmin stepping finds
    (at tt, 400 MHz, states that differed from run to run moved td by up to 2.6 ps); this run leaves them as a
    running line holds them between edges, the state that bench model's line runs start from (bench.py,
    run_block_deck)."""
    rises = [T_FIRST + k * LINE_SETTLE_PERIOD for k in range(LINE_SETTLE_EDGES)]
    return [_pwl_alter("vrefsrc", _pulse_train(rises, LINE_SETTLE_PERIOD, vdd)), _pwl_alter("vdsrc", "0 0 1 0"),
            f"tran 2p {rises[-1] + LINE_FIRST_STOP:.6e} 0 {LINE_TD_PERIOD / 150:.4e}"]


def _line_mid_times(period):
    """(REF's rising 50% points, D's switch time) of the mid-VC runs at `period`."""
    rises = [T_FIRST + k * period for k in range(LINE_MID_EDGES)]
    return rises, T_FIRST + (LINE_D0_EDGE + LINE_D_SWITCH) * period


def _line_mid_runs_control(vdd, period):
    """The mid-VC runs after the stage-delay runs in line_deck's process: REF's and D's sources altered to the
    mid-VC points, VC = VC_MID, each band in turn, stopped after its band's measured T0-to-T10 time."""
    rises, d_switch = _line_mid_times(period)
    sources = [_pwl_alter("vrefsrc", _pulse_train(rises, period, vdd)),
               _pwl_alter("vdsrc", f"0 0 {d_switch:.6e} 0 {d_switch + 50e-12:.6e} {vdd:g}")]
    step = min(period / LINE_MID_STEP, LINE_MID_STEP_MAX)
    runs = []
    for band, name in line_mid_runs():
        before = (sources if band == 0 else []) + [f"alter vvc {VC_MID}"] + _band_alters(band, vdd)
        before.append(f"let tstop_mid = {rises[-1] + LINE_MID_STOP:.6e} + ($tmid10_b{band} - $tmid0_b{band})")
        runs.append((name, before, "$&tstop_mid", [], LINE_MID_SAVED, step))
    return runs


def line_mid_deck(env, period, td_mid):
    """The mid-VC runs at the bench's period in a process of their own: VC = VC_MID, each band in turn
    (td_mid[band] sets its stop). Bench model runs them in line_deck's process (mid_period)."""
    vdd = float(env["SIGNOFF_VDD"])
    rises, d_switch = _line_mid_times(period)
    lines = _line_text(env, f"model bench, line deck at VC {VC_MID} V: ord_line, 4 bands in turn, tap {LINE_TAP}",
                       period, rises, d_switch)
    runs = [(name, [f"alter vvc {VC_MID}"] + _band_alters(band, vdd), rises[-1] + LINE_MID_STOP + 10 * td_mid[band],
             []) for band, name in line_mid_runs()]
    lines.append(_sequential_control(runs, LINE_MID_SAVED, min(period / LINE_MID_STEP, LINE_MID_STEP_MAX)))
    return "\n".join(lines)


def _edge(t, v, level, k, what):
    e = edges.rising_crossings(t, v, level)
    if e.size <= k:
        raise MeasureError(f"{what}: {e.size} rising edges, edge {k} needed")
    return float(e[k])


def _edge_after(t, v, level, after, within, what):
    """The first rising crossing after `after` and no later than after + within."""
    e = edges.rising_crossings(t, v, level)
    e = e[(e > after) & (e <= after + within)]
    if e.size == 0:
        raise MeasureError(f"{what}: no rising edge within {within * 1e9:.2f} ns after {after * 1e9:.3f} ns")
    return float(e[0])


def line_td(raws, vdd, vc_grid=LINE_VC, edge=0):
    """td[band][i] = (t(T10) - t(T0))/10 on REF edge `edge` of each stage-delay run ({(band, i): raw}); fails on a
    missing run or edge, or a delay that rises with VC by more than 2%."""
    half = vdd / 2
    td = [[0.0] * len(vc_grid) for _ in range(4)]
    for band in range(4):
        for i, vc in enumerate(vc_grid):
            if (band, i) not in raws:
                raise MeasureError(f"no run of the line at band {band}, VC {vc:g} V")
            raw = raws[(band, i)]
            t = _vector(raw, "time")
            t0, t10 = _vector(raw, "v(t0)"), _vector(raw, "v(t10)")
            what = f"band {band} VC {vc:g} V"
            stage = (_edge(t, t10, half, edge, what + ", T10") - _edge(t, t0, half, edge, what + ", T0")) / 10
            if not stage > 0:
                raise MeasureError(f"{what}: T10 does not follow T0")
            td[band][i] = float(stage)
        row = np.asarray(td[band])
        if np.any(np.diff(row) > 0.02 * row[:-1]):
            raise MeasureError(f"band {band}: the stage delay rises with VC by more than 2% somewhere: {row}")
    return td


def fit_t0(vc, td):
    """The part t0 of the stage delay that does not tune, fitted so that 1/(td - t0) is linear in VC (td = t0 +
    Q/I with I linear in VC): least squares on td over t0 from 0 to 0.98 of the least td. Needs three points or
    more and a td that falls as VC rises."""
    vc = np.asarray(vc, dtype=float)
    td = np.asarray(td, dtype=float)
    if vc.size < 3 or td.size != vc.size or not np.all(np.isfinite(td)) or np.any(td <= 0):
        raise MeasureError(f"t0's fit needs three or more positive delays, got {td.tolist()}")
    if not np.all(np.diff(td) < 0):
        raise MeasureError(f"t0's fit needs a delay that falls as VC rises, got {td.tolist()}")

    def resid(t0):
        u = 1.0 / (td - t0)
        slope, icpt = np.polyfit(vc, u, 1)
        model = icpt + slope * vc
        if np.any(model <= 0):
            return float("inf")
        return float(np.sum((t0 + 1.0 / model - td) ** 2))

    grid = np.linspace(0.0, 0.98 * td.min(), 197)
    errs = np.array([resid(x) for x in grid])
    i = int(np.argmin(errs))
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, grid.size - 1)]
    for _ in range(50):
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if resid(m1) < resid(m2):
            hi = m2
        else:
            lo = m1
    return float(0.5 * (lo + hi))


def line_table(vc_meas, td_meas, vc_grid=VC_GRID):
    """Each band's td on vc_grid from its measured points: t0 fitted (fit_t0), 1/(td - t0) interpolated by the
    model's monotone cubic through the measured points (exact at them). Returns (td on vc_grid, [t0 per band])."""
    from loop_model import Curve  # noqa: PLC0415

    vc_meas = [float(v) for v in vc_meas]
    if min(vc_grid) < min(vc_meas) - 1e-9 or max(vc_grid) > max(vc_meas) + 1e-9:
        raise MeasureError(f"the grid {list(vc_grid)} reaches beyond the measured VC {vc_meas}")
    out, t0s = [], []
    for row in td_meas:
        t0 = fit_t0(vc_meas, row)
        u = Curve(vc_meas, [1.0 / (x - t0) for x in row])
        out.append([float(t0 + 1.0 / u(v)) for v in vc_grid])
        t0s.append(t0)
    return out, t0s


def pump_table(vc_meas, units, vc_grid=VC_GRID, positive=True):
    """A unit current (or, with positive False, the zero-error charge q0, of either sign) on vc_grid from its
    measured points: the polynomial through them (a parabola through three), exact at them. Fails on a garbled
    input, and with positive on a non-positive result."""
    vc_meas = np.asarray(vc_meas, dtype=float)
    units = np.asarray(units, dtype=float)
    if vc_meas.size != units.size or vc_meas.size < 2 or not np.all(np.isfinite(units)):
        raise MeasureError(f"the pump's figures {units.tolist()} do not match the VC points {vc_meas.tolist()}")
    coef = np.polyfit(vc_meas, units, vc_meas.size - 1)
    out = np.polyval(coef, np.asarray(vc_grid, dtype=float))
    if positive and np.any(out <= 0):
        raise MeasureError(f"the pump's unit current interpolates to a non-positive value: {out.tolist()}")
    return [float(x) for x in out]


def line_mid_figures(raws, vdd, period):
    """From the mid-VC runs ({band: raw}): t_fix, t_tree, half_stage, dither_step (means over bands) and t_fix's
    spread over bands. Each FB edge is the first after its T8 edge (ord_tmux5 may drop edges while it starts),
    F the first after FB, R the first after T0; td is the run's own (T10 - T0)/10. A band whose line loses pulses
    at the bench's frequency (fewer T10 than REF edges: band 3 at ss, 400 MHz, with stages of 810 ps) is left out
    of the means and named in "bands_lost"; fewer than MID_BANDS_LEAST bands left is a failure. "t_fix_band" holds
    each band's own t_fix (None for a band left out)."""
    half = vdd / 2
    t_fix, t_tree, half_stage, dither, lost = [], [], [], [], []
    t_fix_band = [None] * 4
    for band in range(4):
        if band not in raws:
            raise MeasureError(f"no mid-VC run of the line at band {band}")
        raw = raws[band]
        t = _vector(raw, "time")
        v = {n: _vector(raw, f"v({n})") for n in ("ref", "t0", "t8", "t10", "tree", "fb", "r", "f")}
        n_ref = edges.rising_crossings(t, v["ref"], half).size
        if n_ref >= LINE_MID_EDGES and edges.rising_crossings(t, v["t10"], half).size < n_ref:
            lost.append(band)
            continue
        at = {}
        for k in (LINE_D0_EDGE, LINE_D1_EDGE):
            what = f"mid-VC run, band {band}, edge {k}"
            x = {n: _edge(t, v[n], half, k, f"{what}, {n}") for n in ("ref", "t0", "t8", "t10")}
            x["fb"] = _edge_after(t, v["fb"], half, x["t8"], period, what + ", FB")
            x["tree"] = _edge_after(t, v["tree"], half, x["t8"], period, what + ", TREE")
            x["f"] = _edge_after(t, v["f"], half, x["fb"], period, what + ", F")
            x["r"] = _edge_after(t, v["r"], half, x["t0"], period, what + ", R")
            at[k] = x
        a, b = at[LINE_D0_EDGE], at[LINE_D1_EDGE]
        stage = float(np.mean([(x["t10"] - x["t0"]) / 10 for x in (a, b)]))
        t_fix.append(a["fb"] - a["ref"] - LINE_TAP * stage)
        t_fix_band[band] = float(t_fix[-1])
        t_tree.append(a["fb"] - a["tree"])
        half_stage.append(((a["f"] - a["fb"]) - (a["r"] - a["ref"])) / stage)
        dither.append(((b["r"] - b["ref"]) - (a["r"] - a["ref"])) / stage)
    if len(t_fix) < MID_BANDS_LEAST:
        raise MeasureError(f"the line loses pulses at the bench's frequency on bands {lost}: fewer than "
                           f"{MID_BANDS_LEAST} bands give the fixed delays")
    return {"t_fix": float(np.mean(t_fix)), "t_fix_spread": float(np.ptp(t_fix)), "t_tree": float(np.mean(t_tree)),
            "half_stage": float(np.mean(half_stage)), "dither_step": float(np.mean(dither)), "bands_lost": lost,
            "t_fix_band": t_fix_band}


def pump_offsets():
    """The detector offset (F after R, s) of each cycle of the pump deck: blocks of 0, +offset, -offset."""
    return [0.0] * PUMP_BLOCK + [PUMP_OFFSET] * PUMP_BLOCK + [-PUMP_OFFSET] * PUMP_BLOCK


def pump_runs(vc_grid=PUMP_VC, codes=PUMP_CODES):
    """[((code, VC index), run name)]: every code at every VC, one run each."""
    return [((c, i), f"pump_c{c}_{i}") for c in codes for i in range(len(vc_grid))]


LINE_STARVED = 12  # ord_dcell instances on VN and VP in ord_line (ten stages, the dummy eleventh, the matched
                  # path's dummy), besides its one ord_hcell


def vn_source(net):
    """VN and VP as ord_line makes them with its input low: its converter ord_vcvt (VC, EN) with every starved cell
    that ord_line hangs on VN and VP (LINE_STARVED ord_dcell and one ord_hcell, inputs low, band 0, EN high, ENB from
    a kit inv_1 as inside ord_line) and the same wires (17 fF each on VN, VP, EN and ENB). The line's muxes, input
    stages and ord_ahd dummy are left out: they do not touch VN or VP, and the pump deck runs about twice as fast.
    The LINE_STARVED ord_dcell are one instance with m = LINE_STARVED: with the same inputs on the same nodes and
    each output on a net of its own with nothing on it, they are one circuit twelve times over, and ngspice's m on a
    subcircuit multiplies every device inside it (its MOSFETs' currents and charges, the band capacitors), at the
    cost of one model evaluation a device in place of twelve."""
    out = ["* VN and VP as ord_line makes them with REF low: its own bias, its converter and every starved cell on VN",
           "* and VP (VBN's 1.7 fF of wire as in ord_line)",
           inst(net, "ord_bias", "xbl", _ports("EN=en VBN=vbnl VBP=vbpl VDD=vdd VSS=0")),
           inst(net, "ord_vcvt", "xvc", _ports("VC=vc EN=en VBN=vbnl VN=vn VP=vp VDD=vdd VSS=0")), "cwvbnl vbnl 0 1.7f",
           "xenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1",
           "cwvn vn 0 17f", "cwvp vp 0 17f", "cwen en 0 17f", "cwenb enb 0 17f"]
    out.append(f"* the {LINE_STARVED} ord_dcell of ord_line (its ten stages, the dummy eleventh and the matched path's "
               f"dummy) as one instance with m = {LINE_STARVED}:")
    out.append("* here they are the same circuit on the same nodes (input low, band 0, EN high), each output unloaded")
    out.append(inst(net, "ord_dcell", "xsd", _ports("IN=lo OUT=so VN=vn VP=vp B0=lo B1=lo EN=en ENB=enb VDD=vdd VSS=0"))
               + f" m={LINE_STARVED}")
    out.append(inst(net, "ord_hcell", "xsh", _ports("IN=lo OUT=soh VN=vn VP=vp B0=lo B1=lo EN=en ENB=enb VDD=vdd VSS=0")))
    return "\n".join(out)


def pump_deck(env, period, vc_grid=PUMP_VC, codes=PUMP_CODES):
    """ord_pfd into ord_cp, the mirror gates VN, VP from the line's converter and starved cells with their inputs
    low (vn_source), the pump's output held at VC by a source whose current is read; run at each code of `codes`
    (the code bits from sources that the control block alters, through kit buffers as the logic's registers drive
    them) and each VC of vc_grid in turn."""
    vdd = float(env["SIGNOFF_VDD"])
    offs = pump_offsets()
    r_rises = [T_FIRST + k * period for k in range(len(offs))]
    f_rises = [r + d for r, d in zip(r_rises, offs)]
    stop = r_rises[-1] + period
    lines = [_head(f"model bench, pump deck: ord_pfd into ord_cp at codes {list(codes)} and {len(vc_grid)} VC in turn",
                   env),
             f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}", f"vddl vddl 0 {vdd}",
             f"vrsrc rs 0 PWL({_pulse_train(r_rises, period, vdd)})",
             f"vfsrc fs 0 PWL({_pulse_train(f_rises, period, vdd)})",
             _kit_static("en", 1), _kit_static("lo", 0), _kit_static("sel2", 1),
             "* the pump's enable as in ord_core: EN and not HOLD (a kit and2b_1), HOLD low",
             "xpen lo en 0 0 vdd vdd pen sky130_fd_sc_hd__and2b_1"]
    net = env["SIGNOFF_NETLIST"]
    for j in range(5):
        lines.append(f"vip{j}src ips{j} 0 {vdd * (codes[0] >> j & 1)}")
        lines.append(f"x_ip{j} ips{j} 0 0 vddl vddl ip{j} sky130_fd_sc_hd__buf_2")
    lines.append(f"""vvc vcs 0 {vc_grid[0]}
rvc vcs vc 1k
{vn_source(net)}
* the detector's inputs through kit buffers (in ord_core: ord_dmux2 and ord_hcell)
xrd rs 0 0 vdrv vdrv r sky130_fd_sc_hd__clkbuf_1
xfd fs 0 0 vdrv vdrv f sky130_fd_sc_hd__clkbuf_1
{inst(net, "ord_pfd", "xpd", _ports("R=r F=f UP=up UP_B=upb DN=dn DN_B=dnb VDD=vdd VSS=0"))}
* the pump makes its own cascode gates VBNC and VBPC (outputs, nets of their own); its follower tails' gate VBN
* comes from the line's bias, the IP's one (xbl in vn_source; 3.2 fF more of wire to the pump, as in ord_core)
cwvbnp vbnl 0 3.2f
{inst(net, "ord_cp", "xcp", _ports("UP=up UP_B=upb DN=dn DN_B=dnb OUT=out EN=pen VN=vn VP=vp IP0=ip0 IP1=ip1 IP2=ip2 IP3=ip3 IP4=ip4 VBNC=vbnc VBPC=vbpc VBN=vbnl VDD=vdd VSS=0"))}
* the pump's output held at VC (VCP equals VC at rest); its current is the pump's
vout out 0 {vc_grid[0]}""")
    runs = [(name, [f"alter vvc {vc_grid[i]}", f"alter vout {vc_grid[i]}"]
             + [f"alter vip{j}src {vdd * (code >> j & 1)}" for j in range(5)], stop, [])
            for (code, i), name in pump_runs(vc_grid, codes)]
    lines.append(_sequential_control(runs, "i(vout) v(up) v(dn) v(r)", period / 150))
    return "\n".join(lines), period


def _integral(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 3:
        raise MeasureError("too few points to integrate the pump's current")
    return float(np.trapezoid(y[m], t[m]) if hasattr(np, "trapezoid") else np.trapz(y[m], t[m]))


def _widths(t, v, level):
    """Pulse widths at `level`: each rising crossing to the next falling one."""
    up = edges.rising_crossings(t, v, level)
    down = edges.rising_crossings(t, -v, -level)
    out = []
    for r in up:
        later = down[down > r]
        if later.size:
            out.append(later[0] - r)
    return np.asarray(out)


def pump_charges(t, i_out, r_edges, period):
    """Charge into the held output (C, positive raises VC) over the last cycle of each block: (q0, q_up, q_dn)."""
    blocks = []
    for b in range(3):
        k = (b + 1) * PUMP_BLOCK - 1
        if k >= len(r_edges):
            raise MeasureError(f"the pump deck has {len(r_edges)} R edges, {k + 1} needed")
        c = r_edges[k]
        blocks.append(_integral(t, i_out, c - 0.45 * period, c + 0.55 * period))
    return tuple(blocks)


def pump_currents(q0, q_up, q_dn, offset=PUMP_OFFSET, code=PUMP_CODE):
    """Unit currents (A per code unit) from the charges at offsets 0, +offset (UP longer) and -offset (DN longer):
    Iup = (q_up - q0)/offset, Idn = (q0 - q_dn)/offset, each over (PUMP_FIXED + code). Fails on a wrong sign."""
    iup = (q_up - q0) / offset
    idn = (q0 - q_dn) / offset
    if not (iup > 0 and idn > 0):
        raise MeasureError(f"the pump's charge does not follow the detector: Iup {iup:.3e} A, Idn {idn:.3e} A "
                           "(UP must raise VC and DN lower it)")
    return iup / (PUMP_FIXED + code), idn / (PUMP_FIXED + code)


def pump_figures(raws, vdd, period, vc_grid=PUMP_VC, codes=PUMP_CODES):
    """From the pump deck's runs ({(code, i): raw}): for each code of `codes`, the unit currents and the charge a
    cycle at zero detector error (q0, C, positive raises VC) at each VC of vc_grid; the PFD's reset pulse (the mean
    UP and DN width at offset 0 over every run); q0 at code PUMP_CODE and VC mid. Fails on a missing run, a pump
    whose charge does not follow the detector, or a cycle at offset 0 that is not one UP and one DN pulse."""
    codes = [int(c) for c in codes]
    up, dn, q0 = {}, {}, {}
    resets = []
    for code in codes:
        up[code], dn[code], q0[code] = [], [], []
        for i, vc in enumerate(vc_grid):
            if (code, i) not in raws:
                raise MeasureError(f"no run of the pump at code {code}, VC {vc:g} V")
            raw = raws[(code, i)]
            t = _vector(raw, "time")
            # ngspice's convention: a source's current flows into its + node, here OUT: positive when the pump sources
            i_out = _vector(raw, "i(vout)")
            r_edges = edges.rising_crossings(t, _vector(raw, "v(r)"), vdd / 2)
            q_zero, q_up, q_dn = pump_charges(t, i_out, r_edges, period)
            u, d = pump_currents(q_zero, q_up, q_dn, code=code)
            up[code].append(u)
            dn[code].append(d)
            q0[code].append(q_zero)
            # the reset pulse: UP and DN widths in the last cycle of the offset-0 block
            k = PUMP_BLOCK - 1
            lo, hi = r_edges[k] - 0.45 * period, r_edges[k] + 0.55 * period
            m = (t >= lo) & (t <= hi)
            w_up = _widths(t[m], _vector(raw, "v(up)")[m], vdd / 2)
            w_dn = _widths(t[m], _vector(raw, "v(dn)")[m], vdd / 2)
            if w_up.size != 1 or w_dn.size != 1:
                raise MeasureError(f"code {code}, VC {vc:g} V: {w_up.size} UP and {w_dn.size} DN pulses in one cycle "
                                   "at offset 0")
            resets.append(0.5 * (w_up[0] + w_dn[0]))
    mid = int(np.argmin(np.abs(np.asarray(vc_grid) - VC_MID)))
    ref = PUMP_CODE if PUMP_CODE in codes else codes[len(codes) // 2]
    return {"icp_unit_up": up[ref], "icp_unit_dn": dn[ref], "t_pfd_reset": float(np.mean(resets)),
            "q0_mid": q0[ref][mid], "pump_codes": codes, "up_codes": [up[c] for c in codes],
            "dn_codes": [dn[c] for c in codes], "q0_codes": [q0[c] for c in codes]}


# ---------------------------------------------------------------------------------------------------------------
# Filter: C1, R, C2 from AC; hold level and leakage from an operating point
# ---------------------------------------------------------------------------------------------------------------

FILTER_FREQS = (3e5, 1e6, 3e6, 1e7, 2e7, 3e7, 5e7)
FILTER_RESOLVED = 0.995  # R and the split of C1 and C2 are read only where |VC/VCP| is below this: at 0.3 MHz,
                         # ss, VC followed VCP within 0.02% and the split solved to C1 0.17 pF, C2 0.68 pF (against
                         # 0.61 and 0.25 pF from 1 MHz up), R 14 kohm against 39 (bench model's filter deck)
FILTER_C_AGREE = 0.05  # C1 + C2 must agree within 5% over FILTER_FREQS
FILTER_R_AGREE = 0.40  # R within 40%: R is a chain of res_high_po with its body's capacitance (distributed: the
                       # solved R rose from 30.6 to 35.3 kohm from 0.3 to 30 MHz and spread 25.2% to 50 MHz, ord_lpf
                       # at tt); the figures are taken where |VC/VCP| is nearest 1/sqrt(2), the ripple pole
LEAK_SHARES = (0.05, 0.25, 0.5, 0.75, 0.95)  # VC, as shares of VDD, where the standby leakage is read (operating
                                             # points): the model integrates the drift through these levels
HOLD_TIMES = (0.0, 2e-9, 5e-9, 1e-8, 2e-8, 3e-8, 4.5e-8, 6e-8, 8e-8, 1e-7, 1.25e-7, 1.5e-7, 2e-7, 2.5e-7, 3e-7,
              4e-7, 5e-7, 6.5e-7, 8e-7, 1e-6, 1.3e-6, 1.6e-6, 2e-6)  # s: VC is read at these times under HOLD from
# each rail (ord_lpf's block deck: within 1 mV of the hold level in 164 to 346 ns at the three corners, from 0.5 and
# 1.3 V); spaced about evenly in the log of the distance from the hold level, so that the model's interpolation of
# that log between them is close to the waveform
HOLD_STEP = 2e-9  # s: the hold runs' largest time step (the divider's time constant is about 40 ns)
HOLD_SETTLED = 2e-3  # V: the last reading from each rail must lie this close to the operating point's hold level
HOLD_MV = 1e-3  # V: the printed settling time is to within this of the hold level


def filter_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    meas = []
    for j, f in enumerate(FILTER_FREQS):
        for q in ("vr", "vi"):
            for node in ("vcpa", "vca"):
                meas.append(f"meas ac {q}_{node}_{j} find {q}({node}) at={f:g}")
    meas_text = "\n".join(meas)
    leak = []
    for j, share in enumerate(LEAK_SHARES):
        leak += [f"alter vleak {share * vdd:.6g}", "op", f"let leak_a_{j} = -i(vleak)",
                 f'echo "filter_leak_a_{j} = $&leak_a_{j}"']
    leak_text = "\n".join(leak)
    hold = []
    for j, t in enumerate(HOLD_TIMES):
        at = max(t, 1e-12)
        hold += [f"meas tran hold_vss_{j} find v(vcz) at={at:.6e}", f"meas tran hold_vdd_{j} find v(vcu) at={at:.6e}"]
    hold_text = "\n".join(hold)
    net = env["SIGNOFF_NETLIST"]

    def I(cell, name, spec):  # noqa: E743
        return inst(net, cell, name, _ports(spec))

    pump = ("UP=lo UP_B=hi DN=lo DN_B=hi OUT={out} EN={en} VN={vn} VP={vp} IP0=lo IP1=lo IP2=lo IP3=ip3 IP4=lo "
            "VBNC={bn} VBPC={bp} VBN={vbn} VDD=vdd VSS=0")
    return f"""{_head("model bench, filter deck: ord_lpf with the pump on VCP and the converter on VC", env)}vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
{_kit_static("en", 1)}
{_kit_static("lo", 0)}
{_kit_static("hi", 1)}
{_kit_static("ip3", 1)}
* Each pump makes its own cascode gates (VBNC, VBPC: outputs, nets of their own) and is enabled as in ord_core,
* EN and not HOLD (a kit and2b_1): on in the AC copy, off in the hold copy (HOLD high) and in standby (EN low).
xpena lo en 0 0 vdd vdd pena sky130_fd_sc_hd__and2b_1
xpenh hi en 0 0 vdd vdd penh sky130_fd_sc_hd__and2b_1
xpenl lo lo 0 0 vdd vdd penl sky130_fd_sc_hd__and2b_1
* The bias as in the IP: the line's ord_bias, the IP's one (VBN to the converters' keep-alive floor and the pumps'
* follower tails, VBP to the filters' hold replica); the standby copies have their own, with EN low.
{I("ord_bias", "xbl", "EN=en VBN=vbnl VBP=vbpl VDD=vdd VSS=0")}
{I("ord_bias", "xbll", "EN=lo VBN=vbnll VBP=vbpll VDD=vdd VSS=0")}
* AC: a current into VCP; VC loaded by the line's converter, VCP by the idle pump (UP low, DN low); HOLD low.
* VCP gets its DC level through 1 Tohm (no effect above 1 kHz).
{I("ord_lpf", "xlpfa", "VCP=vcpa VC=vca HOLD=lo EN=en VBP=vbpl VDD=vdd VSS=0")}
{I("ord_vcvt", "xcva", "VC=vca EN=en VBN=vbnl VN=vna VP=vpa VDD=vdd VSS=0")}
{I("ord_cp", "xcpa", pump.format(out="vcpa", en="pena", vn="vna", vp="vpa", bn="vbnca", bp="vbpca", vbn="vbnl"))}
cwa1 vcpa 0 3.2f
cwa2 vca 0 3.2f
iac 0 vcpa dc 0 ac 1
rdca vcpa vma 1e12
vma vma 0 {vdd / 2}
* Hold level: HOLD high, EN high, the same loads.
{I("ord_lpf", "xlpfh", "VCP=vcph VC=vch HOLD=hi EN=en VBP=vbpl VDD=vdd VSS=0")}
{I("ord_vcvt", "xcvh", "VC=vch EN=en VBN=vbnl VN=vnh VP=vph VDD=vdd VSS=0")}
{I("ord_cp", "xcph", pump.format(out="vcph", en="penh", vn="vnh", vp="vph", bn="vbnch", bp="vbpch", vbn="vbnl"))}
* Standby leakage: EN low everywhere (filter, pump, converter), VC held at VDD/2 by vleak.
{I("ord_lpf", "xlpfl", "VCP=vcpl VC=vcl HOLD=lo EN=lo VBP=vbpll VDD=vdd VSS=0")}
{I("ord_vcvt", "xcvl", "VC=vcl EN=lo VBN=vbnll VN=vnl VP=vpl VDD=vdd VSS=0")}
{I("ord_cp", "xcpl", pump.format(out="vcpl", en="penl", vn="vnl", vp="vpl", bn="vbncl", bp="vbpcl", vbn="vbnll"))}
vleak vcl 0 {vdd / 2}
* HOLD from each rail: HOLD and EN high (the pump off, as in ord_core), VCP and VC from VSS (copy z) and from VDD
* (copy u), each with the same loads; the transient's operating point holds them there (.ic), then releases them
{I("ord_lpf", "xlpfz", "VCP=vcpz VC=vcz HOLD=hi EN=en VBP=vbpl VDD=vdd VSS=0")}
{I("ord_vcvt", "xcvz", "VC=vcz EN=en VBN=vbnl VN=vnz VP=vpz VDD=vdd VSS=0")}
{I("ord_cp", "xcpz", pump.format(out="vcpz", en="penh", vn="vnz", vp="vpz", bn="vbncz", bp="vbpcz", vbn="vbnl"))}
{I("ord_lpf", "xlpfu", "VCP=vcpu VC=vcu HOLD=hi EN=en VBP=vbpl VDD=vdd VSS=0")}
{I("ord_vcvt", "xcvu", "VC=vcu EN=en VBN=vbnl VN=vnu VP=vpu VDD=vdd VSS=0")}
{I("ord_cp", "xcpu", pump.format(out="vcpu", en="penh", vn="vnu", vp="vpu", bn="vbncu", bp="vbpcu", vbn="vbnl"))}
cwz1 vcpz 0 3.2f
cwz2 vcz 0 3.2f
cwu1 vcpu 0 3.2f
cwu2 vcu 0 3.2f
.ic v(vcpz)=0 v(vcz)=0 v(vcpu)={vdd} v(vcu)={vdd}
.control
set num_threads=1
op
print v(vch) i(vleak) v(vcpl)
let hold_v = v(vch)
let leak_a = -i(vleak)
echo "filter_hold_v = $&hold_v"
echo "filter_leak_a = $&leak_a"
{leak_text}
ac dec 20 1e5 1e9
{meas_text}
tran 1n {HOLD_TIMES[-1]:.6e} 0 {HOLD_STEP:.3e}
{hold_text}
quit
.endc
.end
""", FILTER_FREQS


def solve_filter(freq, v1, v2):
    """C1, R, C2 of the two-node network (C1 on VCP, R, C2 on VC) from one AC point with 1 A into VCP:
    1 = jw(C1*V1 + C2*V2) and (V1 - V2)/R = jw*C2*V2 (V1, V2 complex node voltages)."""
    w = 2 * math.pi * freq
    # C1*V1 + C2*V2 = 1/(jw): two real equations in C1, C2
    rhs = 1 / (1j * w)
    a = np.array([[v1.real, v2.real], [v1.imag, v2.imag]])
    b = np.array([rhs.real, rhs.imag])
    if abs(np.linalg.det(a)) < 1e-30:
        raise MeasureError(f"the filter's AC point at {freq:g} Hz does not resolve C1 and C2")
    c1, c2 = np.linalg.solve(a, b)
    rc2 = (v1 - v2) / (1j * w * v2)
    r = rc2.real / c2
    return float(c1), float(r), float(c2)


def filter_figures(log_text, freqs=FILTER_FREQS, vdd=None, leak_shares=LEAK_SHARES, hold_times=HOLD_TIMES):
    """C1, R, C2 (solved at each AC frequency; those at the ripple pole, where |VC/VCP| is nearest 1/sqrt(2)),
    the spread of R over the frequencies, the hold level and the standby leakage at VDD/2, from the filter deck's
    log; with vdd given, also the leakage at each level of leak_shares (leak_figures) and VC under HOLD from each
    rail at hold_times (hold_figures). Fails on a missing figure, a non-positive element, or C1 + C2 or R spread
    beyond FILTER_C_AGREE and FILTER_R_AGREE."""
    if vdd is None:
        leak_shares = hold_times = None
    vals = _log_figures(log_text)
    sols, ratio = [], []
    for j, f in enumerate(freqs):
        try:
            v1 = complex(vals[f"vr_vcpa_{j}"], vals[f"vi_vcpa_{j}"])
            v2 = complex(vals[f"vr_vca_{j}"], vals[f"vi_vca_{j}"])
        except KeyError as missing:
            raise MeasureError(f"the filter deck's log lacks {missing}") from None
        sols.append(solve_filter(f, v1, v2))
        ratio.append(abs(v2 / v1))
    sols = np.array(sols)
    ratio_a = np.asarray(ratio)
    resolved = ratio_a < FILTER_RESOLVED
    if resolved.sum() < 2:
        raise MeasureError(f"the filter's AC points resolve R and the C1/C2 split at {int(resolved.sum())} "
                           "frequencies, two needed")
    sols_r = sols[resolved]
    if np.any(sols_r <= 0):
        raise MeasureError(f"the filter solves to a non-positive element: C1, R, C2 = {sols_r.tolist()}")
    c_tot = sols[:, 0] + sols[:, 2]
    c_spread = float(np.ptp(c_tot) / np.median(c_tot))
    r_spread = float(np.ptp(sols_r[:, 1]) / np.median(sols_r[:, 1]))
    if c_spread > FILTER_C_AGREE or r_spread > FILTER_R_AGREE:
        raise MeasureError(f"C1 + C2 spreads {c_spread * 100:.1f}% and R {r_spread * 100:.1f}% across {freqs}: "
                           "not a C1-R-C2 network")
    pick = int(np.argmin(np.abs(np.asarray(ratio) - 2 ** -0.5)))
    for key in ("filter_hold_v", "filter_leak_a"):
        if key not in vals:
            raise MeasureError(f"the filter deck's log lacks {key}")
    c1, r, c2 = sols[pick]
    out = {"c1": float(c1), "r": float(r), "c2": float(c2), "v_mid": vals["filter_hold_v"],
           "i_leak": vals["filter_leak_a"], "r_spread": r_spread, "filter_freq": freqs[pick]}
    if leak_shares is not None:
        out.update(leak_figures(vals, vdd, leak_shares))
    if hold_times is not None:
        out.update(hold_figures(vals, out["v_mid"], vdd, hold_times))
    return out


def leak_figures(vals, vdd, shares=LEAK_SHARES):
    """The standby leakage off VC (A, positive discharges) at the levels shares*vdd, from the filter deck's
    figures: {"leak_vc": [V], "leak_i": [A]}. Fails on a missing or non-finite figure."""
    levels, currents = [], []
    for j, share in enumerate(shares):
        key = f"filter_leak_a_{j}"
        if key not in vals or not math.isfinite(vals[key]):
            raise MeasureError(f"the filter deck's log lacks {key} (the leakage at {share * vdd:g} V)")
        levels.append(float(share * vdd))
        currents.append(float(vals[key]))
    return {"leak_vc": levels, "leak_i": currents}


def hold_figures(vals, v_mid, vdd, times=HOLD_TIMES):
    """VC under HOLD from VSS and from VDD at `times`, from the filter deck's figures: {"hold_t", "hold_vc_vss",
    "hold_vc_vdd"} and the settling times to within HOLD_MV of v_mid from each rail ("hold_settle_vss",
    "hold_settle_vdd", s, interpolated in the log of the distance). Fails on a missing reading, a start that is not
    at its rail, a waveform that moves away from the hold level, or a last reading more than HOLD_SETTLED from v_mid."""
    waves = {}
    for side, rail in (("vss", 0.0), ("vdd", vdd)):
        w = []
        for j in range(len(times)):
            key = f"hold_{side}_{j}"
            if key not in vals or not math.isfinite(vals[key]):
                raise MeasureError(f"the filter deck's log lacks {key} (VC under HOLD from {side.upper()})")
            w.append(float(vals[key]))
        dist = np.abs(np.asarray(w) - v_mid)
        if abs(w[0] - rail) > 0.1 * vdd:
            raise MeasureError(f"VC under HOLD from {side.upper()} starts at {w[0]:.3f} V, not at its rail {rail:g} V")
        if np.any(np.diff(dist) > HOLD_SETTLED):
            raise MeasureError(f"VC under HOLD from {side.upper()} moves away from the hold level: {w}")
        if dist[-1] > HOLD_SETTLED:
            raise MeasureError(f"VC under HOLD from {side.upper()} ends {dist[-1] * 1e3:.2f} mV from the hold level "
                               f"{v_mid:.4f} V after {times[-1] * 1e6:g} us")
        waves[side] = w
    out = {"hold_t": [float(t) for t in times], "hold_vc_vss": waves["vss"], "hold_vc_vdd": waves["vdd"]}
    for side in ("vss", "vdd"):
        out[f"hold_settle_{side}"] = settle_time(times, waves[side], v_mid, HOLD_MV)
    return out


def settle_time(times, wave, level, within):
    """The first time at which |wave - level| falls to `within`, interpolated in the log of the distance; fails
    when it never does."""
    d = np.maximum(np.abs(np.asarray(wave, dtype=float) - level), 1e-9)
    t = np.asarray(times, dtype=float)
    below = np.nonzero(d <= within)[0]
    if below.size == 0:
        raise MeasureError(f"the waveform never comes within {within * 1e3:g} mV of {level:.4f} V")
    j = int(below[0])
    if j == 0:
        return float(t[0])
    la, lb = math.log(d[j - 1]), math.log(d[j])
    return float(t[j - 1] + (t[j] - t[j - 1]) * (la - math.log(within)) / (la - lb))


# ---------------------------------------------------------------------------------------------------------------
# Bang-bang flop
# ---------------------------------------------------------------------------------------------------------------

def bbpd_deck(env, period, steps_ps, raw="bbpd.raw"):
    """REF and FB through equal kit drivers to the pins, each pin loaded as in ord_core (the line's input stage or
    its matched copy, and the bang-bang flop's own copy); FB - REF steps through steps_ps, one a cycle, after
    BBPD_SETTLE cycles at the first step."""
    vdd = float(env["SIGNOFF_VDD"])
    shifts = [steps_ps[0] * 1e-12] * BBPD_SETTLE + [s * 1e-12 for s in steps_ps]
    r_rises = [T_FIRST + k * period for k in range(len(shifts))]
    f_rises = [r + d for r, d in zip(r_rises, shifts)]
    stop = r_rises[-1] + period
    net = env["SIGNOFF_NETLIST"]

    def I(cell, name, spec):  # noqa: E743
        return inst(net, cell, name, _ports(spec))

    return f"""{_head("model bench, bang-bang deck: ord_bbpd behind its input-stage copies", env)}vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vddl vddl 0 {vdd}
{_kit_static("rst_b", 1)}
{_kit_static("en", 1)}
vrsrc rs 0 PWL({_pulse_train(r_rises, period, vdd)})
vfsrc fs 0 PWL({_pulse_train(f_rises, period, vdd, duty=BBPD_FB_DUTY)})
xrd rs 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4
xfd fs 0 0 vdrv vdrv fb sky130_fd_sc_hd__clkbuf_4
* pin loads as in ord_core: on REF the line's input stage and two copies (REFB to the flop, REFA to ord_ahd and
* ord_div4); on FB the matched path's copy and the flop's copy (FBB)
{I("ord_ibuf", "xlr", "IN=ref EN=en OUT=lr VDD=vdd VSS=0")}
{I("ord_ibuf", "xlf", "IN=fb EN=en OUT=lf VDD=vdd VSS=0")}
{I("ord_ibuf", "xbr", "IN=ref EN=en OUT=refb VDD=vdd VSS=0")}
{I("ord_ibuf", "xbf", "IN=fb EN=en OUT=fbb VDD=vdd VSS=0")}
{I("ord_ibuf", "xba", "IN=ref EN=en OUT=refa VDD=vdd VSS=0")}
{I("ord_bbpd", "xbb", "CK=refb D=fbb Q=bbq VDD=vdd VSS=0")}
* REFB and FBB carry the flop's input and their wire only; REFA clocks ord_ahd (its tap inputs and selects low)
* and ord_div4, with its wire
cwrefb refb 0 3.2f
cwfbb fbb 0 3.2f
{I("ord_ahd", "xahd", "CK=refa RST_B=rst_b T2=0 T4=0 T6=0 T8=0 T10=0 SEL2=0 SEL3=0 SEL4=0 HARM=harm VDD=vdd VSS=0")}
{I("ord_div4", "xdiv", "CK=refa RST_B=rst_b EN=en Q=lclk VDD=vdd VSS=0")}
cwrefa refa 0 9.6f
* BBQ's load: the logic's flop
xlbb lclk bbq 0 0 vddl vddl qbb sky130_fd_sc_hd__dfxtp_1
{_tail("v(ref) v(fb) v(bbq)", stop, period / 150, raw)}""", shifts


def bbpd_steps(span=BBPD_SPAN, outer=BBPD_OUTER, window=BBPD_WINDOW):
    """FB - REF (ps) of the bang-bang deck's one run, ascending: 1 ps steps from -window to +window, and steps of
    `outer` from -span and +span towards the window (those within it left out)."""
    inner = list(range(-window, window + 1))
    side = [s for s in range(span, window, -outer)]
    return tuple(sorted(set(inner + side + [-s for s in side])))


def bbpd_in_window(offset_s, window=BBPD_WINDOW, margin=2):
    """True when a flip at offset_s (s) lies at least `margin` 1 ps steps inside the 1 ps window of bbpd_steps,
    so that the 1 ps steps about it are in the run."""
    return abs(offset_s) * 1e12 <= window - margin


def bbpd_offset(shifts_s, q, max_mixed=3e-12):
    """The FB - REF at which Q flips from 1 (FB leads) to 0: the midpoint between the largest shift read as 1 and
    the smallest read as 0. Fails when Q never flips, flips the wrong way, or is mixed over more than max_mixed."""
    shifts_s = np.asarray(shifts_s, dtype=float)
    q = np.asarray(q)
    ones, zeros = shifts_s[q == 1], shifts_s[q == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the bang-bang flop's Q does not change over the sweep")
    lo, hi = zeros.min(), ones.max()
    if hi > lo + max_mixed:
        raise MeasureError(f"Q is 1 up to {hi * 1e12:.1f} ps and 0 from {lo * 1e12:.1f} ps: mixed, or the wrong way")
    if np.median(ones) > np.median(zeros):
        raise MeasureError("Q reads 1 when FB lags: the flop's sense is swapped")
    return float(0.5 * (hi + lo))


def bbpd_figures(raw, vdd, period, n_steps, max_mixed=3e-12):
    """The offset from one run of the bang-bang deck with n_steps swept cycles (FB - REF read at the pins)."""
    t = _vector(raw, "time")
    ref = edges.rising_crossings(t, _vector(raw, "v(ref)"), vdd / 2)
    fb = edges.rising_crossings(t, _vector(raw, "v(fb)"), vdd / 2)
    bbq = _vector(raw, "v(bbq)")
    need = BBPD_SETTLE + n_steps
    if ref.size < need or fb.size < need:
        raise MeasureError(f"the bang-bang deck has {ref.size} REF and {fb.size} FB edges, {need} needed")
    shifts, qs = [], []
    for k in range(BBPD_SETTLE, need):
        shifts.append(fb[k] - ref[k])
        at = ref[k] + BBPD_READ * period
        qs.append(int(np.interp(at, t, bbq) > vdd / 2))
    return {"bb_offset": bbpd_offset(shifts, qs, max_mixed)}


# ---------------------------------------------------------------------------------------------------------------
# Shared readers
# ---------------------------------------------------------------------------------------------------------------

_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def _log_figures(text):
    out = {}
    for m in _FIG.finditer(text):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return out


def _vector(raw, name):
    if name not in raw:
        raise MeasureError(f"the run has no vector {name}")
    return raw[name]
