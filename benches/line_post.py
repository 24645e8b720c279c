"""Figures of the line bench from its ngspice log: stage_min_ps, stage_max_ps and band_overlap_pct.

benches/line.sp prints, for each band b = 0 .. 3, the stage delay (t(T10) - t(T0))/10 at the fast end of the
control range (VC = 1.3 V) as d<b>_fast_ps and at the slow end (VC = 0.5 V) as d<b>_slow_ps. From these:

  stage_min_ps      the least stage delay over the bands at the fast end;
  stage_max_ps      the greatest stage delay over the bands at the slow end;
  band_overlap_pct  for each adjacent pair of bands, the delay range that both reach over the narrower band's
                    range, x100; the worst (least) pair. A pair that does not overlap gives 0.

Each band's range runs from its fast-end delay up to its slow-end delay; a band whose fast end is not faster
than its slow end has no such range (the control would be inverted or dead) and is an error, as is a missing
or unreadable figure. Run as the bench's post script: it reads $SIGNOFF_DIR/run.log and prints
`name = value` lines; it exits non-zero, with a message, when it cannot compute a figure.
"""

import math
import os
import re
import sys
from pathlib import Path

BANDS = (0, 1, 2, 3)
ENDS = ("fast", "slow")
_NAME = re.compile(r"^\s*(d[0-3]_(?:fast|slow)_ps)\s*=\s*(\S+)", re.M)


class LineFigureError(ValueError):
    """The log does not hold the figures this script needs, or they make no band range."""


def parse_delays(text):
    """The stage delays d<band>_<end>_ps printed in an ngspice log, as {(band, end): ps}."""
    found = {}
    for m in _NAME.finditer(text):
        name, raw = m.group(1), m.group(2)
        try:
            value = float(raw)
        except ValueError:
            raise LineFigureError(f"{name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise LineFigureError(f"{name} is not finite: {raw!r}")
        band, end = int(name[1]), name.split("_")[1]
        if (band, end) in found and found[(band, end)] != value:
            raise LineFigureError(f"{name} is printed twice with different values")
        found[(band, end)] = value
    missing = [f"d{b}_{e}_ps" for b in BANDS for e in ENDS if (b, e) not in found]
    if missing:
        raise LineFigureError("missing from the log: " + ", ".join(missing))
    return found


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
    """All the printed figures, in order, from the text of a run.log."""
    ranges = band_ranges(parse_delays(text))
    worst, pairs = band_overlap(ranges)
    out = [("stage_min_ps", stage_min(ranges)), ("stage_max_ps", stage_max(ranges)),
           ("band_overlap_pct", worst)]
    out += [(f"overlap_{i}{i + 1}_pct", p) for i, p in enumerate(pairs)]
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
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
        out = figures(text)
    except LineFigureError as err:
        print(f"line_post: {log}: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
