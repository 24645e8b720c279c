#!/usr/bin/env python3
"""Writes rtl/ord_ctrl_table.svh, the logic's coarse search order and pump codes, from the line's corner figures.

Usage: python3 model/gen_table.py TT_PARAMS [--corner PARAMS ...] [--out OUT] [--cases DIR --run RUN]
  TT_PARAMS is the Params set of the tt corner (model/loop_model.py) as bench `model` writes it to params.json in
  its run folder; each --corner adds the set of another corner (ss, ff). OUT defaults to rtl/ord_ctrl_table.svh.
  With --cases, every set given is also written to DIR/params_CORNER.json (tests/cases/: params_tt.json is the
  logic bench's figures; all of them are this table's inputs), its source naming this generator and the run
  (RUN, e.g. "bench model at tt, ss and ff, fref_mhz 400, 2026-12-19").

Order. The 20 (band, tap) pairs sorted by their nominal delay N*td(band, v_mid) at tt, N = 6..10 the tap, v_mid
the hold level where the coarse search leaves VC; i = 0 the least delay. The logic visits them in this order. The
search does not rest on this order holding at other corners (at fast transistors, 1.89 V, 125 C, band 1's tap 6
is shorter than band 0's tap 10): it only needs every pair visited after its down-set, the pairs of no larger band
and no larger tap, which are shorter at any corner; check_order fails a table that breaks this.

Lock points. For each corner given and each reference frequency from 200 to 400 MHz in 10 MHz steps, the coarse
search's rule (rtl/ord_ctrl.sv) is worked on the model at v_mid: the first pair that lags after a lead in its
down-set, HARM low there and in its down-set; or, when none does and the first pair lagged, the first pair's trial. The lock then lies on that pair
at the VC above v_mid where FB - REF reaches the bang-bang threshold (wrapped to a period):
  lock VC    wrap(t_fix + N*td(band, VC) - bb_offset) = 0, VC in [v_mid, top of the control range]
A point whose crossing lies beyond the top of the range is listed as out of reach.

Pump code. a(c) = Icp(c)*Kd/C at a point, Icp(c) = (1 + c)*unit (the mean of the pump's up and down unit
currents), Kd = N_eff*kd(band, VC) and C = C1 + C2; on a line with td = t0 + Q/I and I linear in VC this is the
architecture's a = N*(td - t0)*gm*p(c)/C, p(c) = (1 + c)/80. A pair with lock points takes the c in 0..31 judged
by the rows' own figures at each of its points (the model at that point's corner and frequency, loop_figures):
first the fewest of the points at 200 and 400 MHz (where the specification judges the rows) outside the bandwidth
row (f_ref/BW 80 to 200) or under the phase margin row (55 deg), then the fewest of all its points outside them,
then the least worst |ln(f_ref/BW / 126.5)| (126.5 the geometric middle of 80 and 200), then the lower code. (On
the cells of the one-level tree mux, pair 7 had codes 3 and 4 each with two of its six points outside: 4, the
nearer on the distance, put ff at 400 MHz at f_ref/BW 61; 3 puts it at 83 and leaves ss at 260 and 270 MHz out.) (A
target on a alone, 0.05 a cycle, left f_ref/BW at 66 to 73 at tt and ff at 400 MHz on the figures of the bias and
the range loads: the loop's fractional latency and the ripple pole widen the bandwidth beyond 2 pi/a.) A pair
with none (no corner locks on it between 200 and 400 MHz) takes the c whose a at tt is nearest 0.05 at the middle
of its tt lock interval: between the previous pair's nominal delay and its own (for pair 0, its least delay at
the top of the control range and its nominal one). Points whose pair has no code inside both rows are listed in
the table's header.
"""

from __future__ import annotations

import argparse
import math
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import loop_model as lm  # noqa: E402

A_TARGET = 0.05  # the per-cycle gain aimed at on a pair with no lock point
BW_ROW = (80.0, 200.0)  # the bandwidth row: f_ref/BW
PM_ROW = 55.0  # the phase margin row: deg
BW_MID = math.sqrt(BW_ROW[0] * BW_ROW[1])
BW_POINTS = 4001  # frequency points of loop_figures for the code search (its figures move < 0.3% from 200001)
CODES = range(32)  # IP4..IP0
FREQS_MHZ = tuple(range(200, 401, 10))
ROW_FREQS_MHZ = (200, 400)  # where the specification judges the bandwidth and phase margin rows
OUT = ROOT / "rtl" / "ord_ctrl_table.svh"


def vc_for_delay(m, band, tap, delay, lo, hi):
    """The VC in [lo, hi] where N*td(band, VC) equals delay (td falls as VC rises), clamped to the ends."""
    n = lm.TAPS[tap]
    if delay >= n * m.td(band, lo):
        return lo
    if delay <= n * m.td(band, hi):
        return hi
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if n * m.td(band, mid) > delay:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def order(params: lm.Params):
    """[(nominal delay s, band, tap index)] sorted by N*td(band, v_mid) at tt."""
    if params.corner != "tt":
        raise ValueError(f"the search order is set from the tt figures, not {params.corner}")
    m = lm.LoopModel(params, 400e6)  # the frequency does not enter the delays
    pairs = sorted((lm.TAPS[tap] * m.td(band, params.v_mid), band, tap) for band in range(4) for tap in range(5))
    check_order(pairs)
    return pairs


def below(band, tap, other_band, other_tap):
    """Whether pair (other_band, other_tap) lies in the down-set of (band, tap): no larger band, no larger tap, not
    the pair itself. Such a pair is shorter at any corner: a pair's delay grows with its tap (more stages) and with
    its band (more switched load on every stage) at one VC."""
    return other_band <= band and other_tap <= tap and (other_band, other_tap) != (band, tap)


def check_order(pairs):
    """Fails (ValueError) unless every pair comes after its down-set, as the search needs (rtl/ord_ctrl.sv: a lag
    ends the search only after a lead read in its down-set)."""
    seen = set()
    for _, band, tap in pairs:
        missing = [(b, t) for b in range(4) for t in range(5) if below(band, tap, b, t) and (b, t) not in seen]
        if missing:
            raise ValueError(f"band {band} tap {lm.TAPS[tap]} comes before its shorter pairs {missing}")
        seen.add((band, tap))


def search(m, pairs, step=0.0):
    """The coarse search's rule (rtl/ord_ctrl.sv) on the model at v_mid, with the returned clock `step` seconds
    later: the first pair that lags after a lead at a pair of its down-set (below), with HARM low at it and at every
    pair of its down-set read before it (a shorter line spanning a period bars the longer ones): (index, "found");
    or, when none does and the first pair lagged with HARM low, (0, "trial"); else None."""
    v = m.p.v_mid
    led, harmed = set(), set()
    first_lagged = False
    for i, (_, band, tap) in enumerate(pairs):
        lead = m.wrap(m.delay(band, tap, v) + step - m.p.bb_offset) < 0
        harm = m.harm_flag(band, v, tap) or any(below(band, tap, b, t) for b, t in harmed)
        if lead:
            led.add((band, tap))
        elif i == 0 and not harm:
            first_lagged = True
        if m.harm_flag(band, v, tap):
            harmed.add((band, tap))
        if not lead and not harm and any(below(band, tap, b, t) for b, t in led):
            return i, "found"
    return (0, "trial") if first_lagged else None


def lock_vc(m, band, tap):
    """The VC in [v_mid, top] where the wrapped FB - REF falls through the threshold, or None beyond the top."""
    lo, hi = m.p.v_mid, m.p.vc_grid[-1]

    def err(v):
        return m.wrap(m.delay(band, tap, v) - m.p.bb_offset)

    if err(lo) < 0:
        return None
    # the wrapped error falls with VC from lo; find its first sign change (a jump from -T/2 to T/2 is not one)
    n = 400
    prev_v, prev_e = lo, err(lo)
    for j in range(1, n + 1):
        v = lo + (hi - lo) * j / n
        e = err(v)
        if e < 0 <= prev_e and prev_e - e < m.T / 2:
            a, b = prev_v, v
            for _ in range(50):
                mid = 0.5 * (a + b)
                if err(mid) >= 0:
                    a = mid
                else:
                    b = mid
            return 0.5 * (a + b)
        prev_v, prev_e = v, e
    return None


def lock_points(params_list, pairs):
    """{pair index: [(corner, f_mhz, vc)]} and [(corner, f_mhz, reason)] for the points out of reach."""
    points, missed = {}, []
    for params in params_list:
        for f in FREQS_MHZ:
            m = lm.LoopModel(params, f * 1e6)
            found = search(m, pairs)
            if found is None:
                missed.append((params.corner, f, "the search finds no pair"))
                continue
            i, how = found
            _, band, tap = pairs[i]
            vc = lock_vc(m, band, tap)
            if vc is None:
                missed.append((params.corner, f, f"pair {i} ({how}): the lock lies beyond the top of the range"))
                continue
            points.setdefault(i, []).append((params.corner, f, vc))
    return points, missed


def point_figures(params_by_corner, band, tap, code, pts):
    """[(f_ref/BW, PM deg)] at each lock point (corner, f_mhz, vc) for the code, on the model at that point's
    corner and frequency; (inf, 0) where the loop has no crossover or no -3 dB point."""
    out = []
    for corner, f, vc in pts:
        m = lm.LoopModel(params_by_corner[corner], f * 1e6)
        try:
            fig = lm.loop_figures(m, band, tap, code, vc, points=BW_POINTS)
            out.append((fig["fref_over_bw"], fig["pm_deg"]))
        except ValueError:
            out.append((math.inf, 0.0))
    return out


def outside(fig):
    """Whether (f_ref/BW, PM) misses the bandwidth or the phase margin row."""
    bw, pm = fig
    return not (BW_ROW[0] <= bw <= BW_ROW[1]) or pm < PM_ROW


def best_code(params_by_corner, band, tap, pts):
    """The code with the fewest of the rows' own points (ROW_FREQS_MHZ) outside the rows, then the fewest points
    of the whole sweep outside them, then the least worst |ln(f_ref/BW / BW_MID)|, then the lower code; (code,
    [(f_ref/BW, PM) at each point])."""
    def key(c):
        figs = point_figures(params_by_corner, band, tap, c, pts)
        worst = max(abs(math.log(bw / BW_MID)) if 0 < bw < math.inf else math.inf for bw, _ in figs)
        own = sum(outside(x) for (_, f, _), x in zip(pts, figs) if f in ROW_FREQS_MHZ)
        return (own, sum(outside(x) for x in figs), worst, c), figs

    scored = [key(c) for c in CODES]
    best = min(range(len(scored)), key=lambda i: scored[i][0])
    return CODES[best], scored[best][1]


def boundary_points(points, i):
    """The rows' own points (ROW_FREQS_MHZ) of pair i's neighbours whose next sweep point at the same corner lies on
    pair i: the logic's cold lock can end a pair away from the rule's at such a boundary (bench model at ss, 200 MHz,
    2026-12-21: the cosim locked on the pair that the rule gave 210 MHz, one above the rule's pair for 200 MHz), so
    pair i's code is judged at them too."""
    own = {(c, f) for c, f, _ in points.get(i, [])}
    out = []
    for j in (i - 1, i + 1):
        for c, f, v in points.get(j, []):
            if f in ROW_FREQS_MHZ and any((c, f + d) in own for d in (-10, 10)):
                out.append((c, f, v))
    return out


def table(tt: lm.Params, others=()):
    """(rows, missed, points, outliers). rows: [(nominal delay s, band, tap index, code, lo, hi, how)] in search
    order; "points": lo and hi the least and largest f_ref/BW over the pair's lock points at that code; "tt
    middle": the a at the tt interval middle, lo = hi. outliers: [(corner, f_mhz, pair, f_ref/BW, PM)] of the lock
    points outside the bandwidth or phase margin row at their pair's code."""
    pairs = order(tt)
    params_list = [tt, *others]
    corners = [p.corner for p in params_list]
    if len(set(corners)) != len(corners):
        raise ValueError(f"a corner is given twice: {corners}")
    models = {p.corner: lm.LoopModel(p, 400e6) for p in params_list}
    points, missed = lock_points(params_list, pairs)
    m = models[tt.corner]
    by_corner = {p.corner: p for p in params_list}
    vmid, vtop = tt.v_mid, tt.vc_grid[-1]
    rows, outliers = [], []
    for i, (delay, band, tap) in enumerate(pairs):
        if i in points:
            code, figs = best_code(by_corner, band, tap, points[i] + boundary_points(points, i))
            figs = figs[:len(points[i])]
            if not all(bw < math.inf for bw, _ in figs):
                raise ValueError(f"band {band} tap {lm.TAPS[tap]}: no loop bandwidth at a lock point")
            bws = [bw for bw, _ in figs]
            rows.append((delay, band, tap, code, min(bws), max(bws), "points"))
            outliers += [(c, f, i, bw, pm) for (c, f, _), (bw, pm) in zip(points[i], figs) if outside((bw, pm))]
            continue
        before = pairs[i - 1][0] if i else lm.TAPS[tap] * m.td(band, vtop)
        vc = vc_for_delay(m, band, tap, 0.5 * (before + delay), vmid, vtop)
        gains = [m.loop_gain(band, tap, c, vc) for c in CODES]
        if not all(g > 0 for g in gains):
            raise ValueError(f"band {band} tap {lm.TAPS[tap]}: no loop gain at VC {vc:g} V (the delay does not fall "
                             "with VC)")
        code = min(CODES, key=lambda c: (abs(gains[c] - A_TARGET), c))
        rows.append((delay, band, tap, code, gains[code], gains[code], f"tt middle, VC {vc:.3f} V"))
    return rows, missed, points, outliers


def svh_text(rows, missed, points, params_list, paths, outliers=()):
    said = ("Generated by model/gen_table.py from " + ", ".join(Path(x).name for x in paths) + "; their figures: "
            + "; ".join(f"{p.corner}: {p.source}" for p in params_list))
    wrapped = "\n".join("// " + line for line in textwrap.wrap(said, 114))
    tt = params_list[0]
    used = ", ".join(p.corner for p in params_list)
    miss = ("\n".join("//   " + line for c, f, why in missed for line in textwrap.wrap(f"{c} {f} MHz: {why}", 110))
            or "//   none")
    outs = ("\n".join(f"//   {c} {f} MHz, pair {i}: f_ref/BW {bw:.0f}, PM {pm:.1f} deg" for c, f, i, bw, pm in outliers)
            or "//   none")
    head = f"""// ord_ctrl_table.svh: the coarse search order and the pump code of each (band, tap) pair, included by ord_ctrl.
//
{wrapped}
// Do not edit: rerun the generator on the figures of bench model.
//
// Order: the 20 pairs sorted by their nominal delay N*td(band, VC mid) at tt, VC mid = {tt.v_mid:.4f} V (the hold
// level), N = 6..10 the tap (tap code 0..4), i = 0 the least delay. The coarse search stops at the first pair that
// lags after a lead in its down-set (the pairs of no larger band and no larger tap, shorter at any corner); the
// order only has to visit every pair after its down-set, which the generator checks, not to hold at every corner.
// Where it does hold, a lock on pair i sits where its delay lies between pair i - 1's and its own (the first
// pair's trial: below its nominal delay).
// Pump code: over the pair's lock points from 200 to 400 MHz in 10 MHz steps at the corners {used} (the model's
// search rule and lock VC, the model at each point's corner and frequency), the c in 0..31 (Icp = (1 + c)*unit)
// with the fewest of the points at {" and ".join(map(str, ROW_FREQS_MHZ))} MHz (the rows' own) outside f_ref/BW {BW_ROW[0]:g} to {BW_ROW[1]:g} or under PM {PM_ROW:g} deg,
// then the fewest of all its points outside them, then the least worst |ln(f_ref/BW / {BW_MID:.1f})|; a pair on which no corner locks takes the c whose a at tt is nearest {A_TARGET} at
// the middle of its tt lock interval. The comments give the nominal delay, and the range of f_ref/BW (or the a)
// at that code with where it was taken.
// Lock points out of reach (no code helps these):
{miss}
// Lock points outside the bandwidth or phase margin row at their pair's code (no one code holds the pair's points):
{outs}

localparam int NCAND = 20;
"""

    def where(i, how):
        if how != "points":
            return how
        pts = points[i]
        return ", ".join(f"{c} {min(f for cc, f, _ in pts if cc == c)}-{max(f for cc, f, _ in pts if cc == c)} MHz"
                         for c in dict.fromkeys(c for c, _, _ in pts))

    band_lines = "\n".join(f"    5'd{i}: cand_band = 2'd{b};  // {d * 1e12:.0f} ps" for i, (d, b, *_) in enumerate(rows))
    tap_lines = "\n".join(f"    5'd{i}: cand_tap = 3'd{t};  // tap {lm.TAPS[t]}" for i, (d, b, t, *_) in enumerate(rows))
    def span(lo, hi, how):
        return f"f_ref/BW = {lo:.0f} .. {hi:.0f}" if how == "points" else f"a = {lo:.4f}"

    ip_lines = "\n".join(f"    5'd{i}: cand_ip = 5'd{c};  // {span(lo, hi, how)} ({where(i, how)})"
                         for i, (d, b, t, c, lo, hi, how) in enumerate(rows))
    index = {(b, t): i for i, (d, b, t, *_) in enumerate(rows)}
    idx_lines = "\n".join(f"    {{2'd{b}, 3'd{t}}}: cand_index = 5'd{index[(b, t)]};" for b in range(4) for t in range(5))
    return head + f"""
function automatic logic [1:0] cand_band(input logic [4:0] i);
  unique case (i)
{band_lines}
    default: cand_band = 2'd0;
  endcase
endfunction

function automatic logic [2:0] cand_tap(input logic [4:0] i);  // 0..4 = taps 6..10
  unique case (i)
{tap_lines}
    default: cand_tap = 3'd0;
  endcase
endfunction

function automatic logic [4:0] cand_ip(input logic [4:0] i);  // pump code for that pair
  unique case (i)
{ip_lines}
    default: cand_ip = 5'd0;
  endcase
endfunction

function automatic logic [4:0] cand_index(input logic [1:0] band, input logic [2:0] tap);
  unique case ({{band, tap}})
{idx_lines}
    default: cand_index = 5'd0;
  endcase
endfunction
"""


def read_svh(path=OUT):
    """The table a generated include holds: [(band, tap index, pump code)] in search order. Fails on a table that is
    not the 20 pairs, each once."""
    import re  # noqa: PLC0415

    text = Path(path).read_text()
    got = {}
    for fn, width in (("cand_band", 2), ("cand_tap", 3), ("cand_ip", 5)):
        part = text.split(f"function automatic logic [{width - 1}:0] {fn}(", 1)
        if len(part) != 2:
            raise ValueError(f"{path}: no function {fn}")
        rows = re.findall(r"5'd(\d+)\s*:\s*" + fn + r"\s*=\s*\d+'d(\d+)\s*;", part[1].split("endfunction", 1)[0])
        vals = dict((int(i), int(v)) for i, v in rows)
        if len(rows) != 20 or sorted(vals) != list(range(20)):
            raise ValueError(f"{path}: {fn} does not give the 20 entries 0..19 once each")
        got[fn] = vals
    table = [(got["cand_band"][i], got["cand_tap"][i], got["cand_ip"][i]) for i in range(20)]
    if sorted((b, t) for b, t, _ in table) != [(b, t) for b in range(4) for t in range(5)]:
        raise ValueError(f"{path}: the entries are not the 20 (band, tap) pairs")
    return table


def cases_params(params: lm.Params, params_path, run):
    """The Params set for the logic bench: the same figures, its source naming this generator and the run."""
    out = lm.Params(**{f: getattr(params, f) for f in params.__dataclass_fields__})
    out.source = (f"generated by model/gen_table.py (--cases) from {Path(params_path).name} of {run}; that set's "
                  f"figures: {params.source}")
    out.validate()
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("tt")
    ap.add_argument("--corner", action="append", default=[])
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--cases")
    ap.add_argument("--run")
    args = ap.parse_args(argv)
    if args.cases and not (args.run and args.run.strip()):
        ap.error("--cases needs --run with the run's name")
    tt = lm.Params.from_json(args.tt)
    others = [lm.Params.from_json(x) for x in args.corner]
    rows, missed, points, outliers = table(tt, others)
    Path(args.out).write_text(svh_text(rows, missed, points, [tt, *others], [args.tt, *args.corner], outliers))
    print(f"wrote {args.out}")
    for c, f, why in missed:
        print(f"out of reach: {c} {f} MHz: {why}")
    if args.cases:
        for params, path in zip([tt, *others], [args.tt, *args.corner]):
            out = Path(args.cases) / f"params_{params.corner}.json"
            cases_params(params, path, args.run).to_json(out)
            print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
