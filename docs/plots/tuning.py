#!/usr/bin/env python3
"""Draws docs/plots/tuning.png, the line's tuning curves (stage delay against VC, one curve a band).

Usage: python3 docs/plots/tuning.py RUN_LOG [LABEL]
RUN_LOG is the ngspice log of a run of benches/tuning.sp, e.g. the run.log that
`signoff sim signoff/ordith.toml tuning --corner tt` leaves in build/signoff/ordith.sim.tuning/spec/tuning/tt/
once the bench is listed; it holds d<band>_<vc>_ps for band 0..3 and vc = 04..14 (tenths of a volt).
LABEL names the run in the title (default "schematic, tt": no layout is extracted yet).
The script exits non-zero if a figure is missing or is not a number, so a stale or broken run draws nothing.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = (0, 1, 2, 3)
VCS = tuple(range(4, 15))  # tenths of a volt
OUT = Path(__file__).resolve().parent / "tuning.png"
_FIG = re.compile(r"^\s*d([0-3])_(\d\d)_ps\s*=\s*(\S+)", re.M)


def read_curves(text):
    """{band: [stage delay in ps at each VC of VCS]} from the text of the run's log."""
    got = {}
    for m in _FIG.finditer(text):
        try:
            value = float(m.group(3))
        except ValueError:
            raise ValueError(f"d{m.group(1)}_{m.group(2)}_ps is not a number: {m.group(3)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"d{m.group(1)}_{m.group(2)}_ps is not finite")
        got[(int(m.group(1)), int(m.group(2)))] = value
    missing = [f"d{b}_{v:02d}_ps" for b in BANDS for v in VCS if (b, v) not in got]
    if missing:
        raise ValueError("missing from the log: " + ", ".join(missing))
    return {b: [got[(b, v)] for v in VCS] for b in BANDS}


def draw(curves, label, out=OUT):
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    vc = [v / 10 for v in VCS]
    for b in BANDS:
        ax.plot(vc, curves[b], marker="o", ms=3.5, lw=1.4, label=f"band {b} (B1 B0 = {b >> 1}{b & 1})")
    ax.axvspan(0.5, 1.3, color="0.94", zorder=0, label="control range 0.5 to 1.3 V")
    ax.axhspan(200, 500, color="C2", alpha=0.10, zorder=0, label="stage delay needed, 200 to 500 ps")
    ax.set_yscale("log")
    ax.set_yticks([100, 150, 200, 300, 500, 700, 1000, 1500, 2000])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.set_xlabel("VC (V)")
    ax.set_ylabel("stage delay (ps), (t(T4) - t(T1))/3")
    ax.set_title(f"Ordith delay line tuning curves: {label}", fontsize=10)
    ax.grid(True, which="both", lw=0.4, alpha=0.5)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    log = Path(argv[0])
    label = argv[1] if len(argv) > 1 else "schematic, tt"
    try:
        curves = read_curves(log.read_text(errors="replace"))
    except (OSError, ValueError) as err:
        print(f"tuning.py: {log}: {err}", file=sys.stderr)
        return 1
    draw(curves, f"{label}, run of benches/tuning.sp")
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
