"""Figures of the line bench and of the tuning bench from their ngspice logs.

Line bench (benches/line.sp; the default mode). For each band b = 0 .. 3 the deck prints the stage delay
(t(T10) - t(T0))/10 at the fast end of the control range (VC = 1.3 V) as d<b>_fast_ps and at the slow end
(VC = 0.5 V) as d<b>_slow_ps. From these:

  stage_min_ps      the least stage delay over the bands at the fast end;
  stage_max_ps      the greatest stage delay over the bands at the slow end;
  band_overlap_pct  for each adjacent pair of bands, the delay range that both reach over the narrower band's
                    range, x100; the worst (least) pair. A pair that does not overlap gives 0.

Each band's range runs from its fast-end delay up to its slow-end delay; a band whose fast end is not faster
than its slow end has no such range (the control would be inverted or dead) and is an error, as is a missing
or unreadable figure.

Guard against a swallowed pulse. The delay is timed on the first REF edge, from the first rising crossing of
T0 to the first of T10. If the line narrowed that pulse until it vanished, T10's first rising crossing would
belong to a later edge and the delay would read one reference period too long. So for each run the deck also
prints the five two-stage segments of the same edge, T0 -> T2, T2 -> T4, .., T8 -> T10, as s<b>_<end>_<k>_ps
(k = 1 .. 5), and the width of the high pulse at T10 over its width at T0 as w<b>_<end>_ratio. A pulse lost in
a segment adds a whole period to that segment alone; so every segment must lie within SEG_LO .. SEG_HI of the
five's median, and the pulse must keep WIDTH_LO .. WIDTH_HI of its width. A run that breaks either is an error:
the script then exits non-zero and the bench fails.

Tuning bench (benches/tuning.sp; `--tuning`). The deck prints the stage delay d<b>_<vc>_ps for band b at
VC = 0.5, 0.7, 0.9, 1.1, 1.3 V (vc = 05 .. 13, tenths of a volt) and the line's starving current
i_<vc>_ua (four starving units, as a stage's inverter has). From these:

  t0_<b>_ps, q_<b>_fc  the least-squares fit td = t0 + Q/I over the five points of band b: t0 is the part of the
                       stage delay that does not tune;
  islope_ratio         dI/dVC over the four 0.2 V steps, largest over least (1 for a straight line);
  grid_gap_pct         the 20 coarse points N*td(band, VC = 0.9 V), N = 6 .. 10, sorted: the largest ratio of a
                       point to the one below it, less 1, x100;
  grid_min_ns, grid_max_ns  the least and greatest of those points;
  least_slope_b<b>_ps_per_v  for band b, the least fall of the stage delay with VC over the grid's four 0.2 V
                       steps, (td(VC) - td(VC + 0.2 V)) / 0.2 V in ps/V: positive where the delay falls as VC
                       rises, so that a loop pushed up the range is pulled back; zero or negative where a step is
                       flat or turns back (printed as it is, not an error);
  least_slope_ps_per_v the least of the four bands' figures.

Run as a bench's post script: it reads $SIGNOFF_DIR/run.log (or a log named on the command line) and prints
`name = value` lines; it exits non-zero, with a message, when it cannot compute a figure.
"""

import math
import os
import re
import statistics
import sys
from pathlib import Path

BANDS = (0, 1, 2, 3)
ENDS = ("fast", "slow")
SEGMENTS = (1, 2, 3, 4, 5)
SEG_LO, SEG_HI = 0.6, 1.6
WIDTH_LO, WIDTH_HI = 0.5, 1.5
TUNING_VCS = (5, 7, 9, 11, 13)  # tenths of a volt
GRID_VC = 9
GRID_TAPS = (6, 7, 8, 9, 10)

_NUM = r"\s*=\s*(\S+)"
_DELAY = re.compile(r"^\s*(d[0-3]_(?:fast|slow)_ps)" + _NUM, re.M)
_SEG = re.compile(r"^\s*(s[0-3]_(?:fast|slow)_[1-5]_ps)" + _NUM, re.M)
_WIDTH = re.compile(r"^\s*(w[0-3]_(?:fast|slow)_ratio)" + _NUM, re.M)
_TD = re.compile(r"^\s*(d[0-3]_(\d\d)_ps)" + _NUM, re.M)
_CUR = re.compile(r"^\s*(i_(\d\d)_ua)" + _NUM, re.M)


class LineFigureError(ValueError):
    """The log does not hold the figures this script needs, or they make no band range."""


def _number(name, raw):
    try:
        value = float(raw)
    except ValueError:
        raise LineFigureError(f"{name} is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise LineFigureError(f"{name} is not finite: {raw!r}")
    return value


def _collect(pattern, text):
    """{name: value} for every match of pattern (group 1 the name, the last group the value)."""
    found = {}
    for m in pattern.finditer(text):
        name, value = m.group(1), _number(m.group(1), m.group(m.lastindex))
        if name in found and found[name] != value:
            raise LineFigureError(f"{name} is printed twice with different values")
        found[name] = value
    return found


def parse_delays(text):
    """The stage delays d<band>_<end>_ps printed in an ngspice log, as {(band, end): ps}."""
    raw = _collect(_DELAY, text)
    found = {(int(n[1]), n.split("_")[1]): v for n, v in raw.items()}
    missing = [f"d{b}_{e}_ps" for b in BANDS for e in ENDS if (b, e) not in found]
    if missing:
        raise LineFigureError("missing from the log: " + ", ".join(missing))
    return found


def parse_guard(text):
    """The guard figures: {(band, end): ([five segments in ps], width ratio)}."""
    segs = _collect(_SEG, text)
    widths = _collect(_WIDTH, text)
    out, missing = {}, []
    for b in BANDS:
        for e in ENDS:
            names = [f"s{b}_{e}_{k}_ps" for k in SEGMENTS]
            wname = f"w{b}_{e}_ratio"
            missing += [n for n in names + [wname] if n not in segs and n not in widths]
            if all(n in segs for n in names) and wname in widths:
                out[(b, e)] = ([segs[n] for n in names], widths[wname])
    if missing:
        raise LineFigureError("missing from the log: " + ", ".join(missing))
    return out


def check_edge(band, end, segments, width_ratio):
    """Raise LineFigureError when the timed crossings cannot all belong to the first edge."""
    where = f"band {band}, {end} end"
    if any(s <= 0 for s in segments):
        raise LineFigureError(f"{where}: a segment delay is not positive ({segments} ps): crossings out of order")
    mid = statistics.median(segments)
    for k, s in zip(SEGMENTS, segments):
        if not SEG_LO * mid <= s <= SEG_HI * mid:
            raise LineFigureError(
                f"{where}: segment {k} (T{2 * k - 2} -> T{2 * k}) takes {s:.1f} ps against a median of {mid:.1f} ps:"
                " a pulse was lost there, so T10's crossing belongs to another edge")
    if not WIDTH_LO <= width_ratio <= WIDTH_HI:
        raise LineFigureError(f"{where}: the pulse at T10 keeps {width_ratio:.3f} of its width at T0 "
                              f"(allowed {WIDTH_LO} .. {WIDTH_HI}): the line is swallowing or stretching pulses")


def band_ranges(delays):
    """Each band's (fast, slow) stage delays in ps, band 0 first; each must be positive with fast < slow."""
    ranges = []
    for b in BANDS:
        fast, slow = delays[(b, "fast")], delays[(b, "slow")]
        if fast <= 0 or slow <= 0:
            raise LineFigureError(f"band {b}: a stage delay is not positive ({fast} ps, {slow} ps)")
        if not fast < slow:
            raise LineFigureError(f"band {b}: fast end {fast} ps is not faster than slow end {slow} ps")
        ranges.append((fast, slow))
    return ranges


def stage_min(ranges):
    """Least stage delay over the bands at the fast end."""
    return min(fast for fast, _ in ranges)


def stage_max(ranges):
    """Greatest stage delay over the bands at the slow end."""
    return max(slow for _, slow in ranges)


def overlap_pct(a, b):
    """The delay range that bands a and b (each (fast, slow)) both reach, over the narrower one's range, x100."""
    both = min(a[1], b[1]) - max(a[0], b[0])
    narrower = min(a[1] - a[0], b[1] - b[0])
    return 100.0 * max(both, 0.0) / narrower


def band_overlap(ranges):
    """Overlap of each adjacent pair of bands (0-1, 1-2, 2-3) in %, and the worst (least) of them."""
    pairs = [overlap_pct(ranges[i], ranges[i + 1]) for i in range(len(ranges) - 1)]
    return min(pairs), pairs


def figures(text):
    """All the printed figures of the line bench, in order, from the text of a run.log."""
    ranges = band_ranges(parse_delays(text))
    guard = parse_guard(text)
    for (b, e), (segs, width) in sorted(guard.items()):
        check_edge(b, e, segs, width)
    worst, pairs = band_overlap(ranges)
    out = [("stage_min_ps", stage_min(ranges)), ("stage_max_ps", stage_max(ranges)),
           ("band_overlap_pct", worst)]
    out += [(f"overlap_{i}{i + 1}_pct", p) for i, p in enumerate(pairs)]
    return out


# ---- tuning bench ----

def parse_tuning(text):
    """({(band, vc): td in ps}, {vc: I in uA}) from a tuning bench log; every point must be there."""
    tds = {(int(n[1]), int(n[3:5])): v for n, v in _collect(_TD, text).items()}
    cur = {int(n[2:4]): v for n, v in _collect(_CUR, text).items()}
    missing = [f"d{b}_{v:02d}_ps" for b in BANDS for v in TUNING_VCS if (b, v) not in tds]
    missing += [f"i_{v:02d}_ua" for v in TUNING_VCS if v not in cur]
    if missing:
        raise LineFigureError("missing from the log: " + ", ".join(missing))
    for v in TUNING_VCS:
        if cur[v] <= 0:
            raise LineFigureError(f"i_{v:02d}_ua is not positive: {cur[v]}")
    for key, td in tds.items():
        if td <= 0:
            raise LineFigureError(f"d{key[0]}_{key[1]:02d}_ps is not positive: {td}")
    return tds, cur


def fit_t0(points):
    """Least-squares t0 and Q of td = t0 + Q/I over [(I, td)]; at least two distinct currents."""
    xs = [1.0 / i for i, _ in points]
    ys = [td for _, td in points]
    n = len(xs)
    if n < 2:
        raise LineFigureError("a fit of td = t0 + Q/I needs two points or more")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise LineFigureError("a fit of td = t0 + Q/I needs two different currents")
    q = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - q * mx, q


def current_slopes(cur):
    """dI/dVC (uA/V) over each step of TUNING_VCS, in order."""
    return [(cur[b] - cur[a]) / ((b - a) / 10.0) for a, b in zip(TUNING_VCS, TUNING_VCS[1:])]


def slope_ratio(slopes):
    """Largest slope over least; every slope must be positive (the current must rise with VC)."""
    if any(s <= 0 for s in slopes):
        raise LineFigureError(f"the starving current does not rise with VC at every step: {slopes} uA/V")
    return max(slopes) / min(slopes)


def coarse_grid(tds, vc=GRID_VC):
    """The 20 points N*td(band, vc) in ns, N in GRID_TAPS, sorted, as [(ns, band, N)]."""
    return sorted((n * tds[(b, vc)] / 1000.0, b, n) for b in BANDS for n in GRID_TAPS)


def grid_gap_pct(grid):
    """The largest ratio of a point to the one below it, less 1, x100."""
    values = [g[0] for g in grid]
    return max(100.0 * (hi / lo - 1.0) for lo, hi in zip(values, values[1:]))


def delay_slopes(tds, band):
    """The fall of band's stage delay with VC over each step of TUNING_VCS, in ps/V, lowest VC first."""
    return [(tds[(band, a)] - tds[(band, b)]) / ((b - a) / 10.0) for a, b in zip(TUNING_VCS, TUNING_VCS[1:])]


def least_slope(tds, band):
    """The least of delay_slopes(tds, band): the step where the delay falls least with VC (or rises)."""
    return min(delay_slopes(tds, band))


def tuning_figures(text):
    """All the printed figures of the tuning bench, in order."""
    tds, cur = parse_tuning(text)
    out = []
    for b in BANDS:
        t0, q = fit_t0([(cur[v], tds[(b, v)]) for v in TUNING_VCS])
        # ps * uA = 1e-18 C: Q in fC is q/1000
        out += [(f"t0_{b}_ps", t0), (f"q_{b}_fc", q / 1000.0)]
    slopes = current_slopes(cur)
    out += [(f"di_{a:02d}_{b:02d}_ua_per_v", s) for (a, b), s in zip(zip(TUNING_VCS, TUNING_VCS[1:]), slopes)]
    out.append(("islope_ratio", slope_ratio(slopes)))
    grid = coarse_grid(tds)
    out += [("grid_gap_pct", grid_gap_pct(grid)), ("grid_min_ns", grid[0][0]), ("grid_max_ns", grid[-1][0])]
    slopes = [least_slope(tds, b) for b in BANDS]
    out += [(f"least_slope_b{b}_ps_per_v", s) for b, s in zip(BANDS, slopes)]
    out.append(("least_slope_ps_per_v", min(slopes)))
    return out


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    tuning = "--tuning" in argv
    argv = [a for a in argv if a != "--tuning"]
    if argv:
        log = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("line_post: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 2
        log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as err:
        print(f"line_post: cannot read {log}: {err}", file=sys.stderr)
        return 2
    try:
        out = tuning_figures(text) if tuning else figures(text)
    except LineFigureError as err:
        print(f"line_post: {log}: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
