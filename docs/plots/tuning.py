#!/usr/bin/env python3
"""Draws docs/plots/tuning.png, the line's tuning curves (stage delay against VC, one curve a band).

Usage: python3 docs/plots/tuning.py RUN_LOG [LABEL]
RUN_LOG is the ngspice log of a run of benches/tuning.sp, e.g. the run.log that
`signoff sim signoff/ordith.toml tuning --corner tt` leaves in build/signoff/ordith.sim.tuning/spec/tuning/tt/
once the bench is listed; it holds d<band>_<vc>_ps for band 0..3 and vc = 05, 07, 09, 11, 13 (tenths of a volt)
and the starving current i_<vc>_ua. The log is read by benches/line_post.py (parse_tuning), which the tuning
bench's post script also uses, and the fit td = t0 + Q/I of each band is drawn dashed.
LABEL names the run in the title (default "schematic, tt": no layout is extracted yet). The committed
docs/plots/tuning.png is from bench tuning at tt on 2026-12-19 (signoff sim, schematic netlists of commit 2e44ef7),
drawn with LABEL "schematic, tt, 2026-12-19, 2e44ef7".
The script exits non-zero if a figure is missing or is not a number, so a stale or broken run draws nothing.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import line_post  # noqa: E402

BANDS = line_post.BANDS
VCS = line_post.TUNING_VCS  # tenths of a volt
OUT = Path(__file__).resolve().parent / "tuning.png"


def read_curves(text):
    """({band: [stage delay in ps at each VC of VCS]}, {band: (t0, q)}) from the text of the run's log."""
    try:
        tds, cur = line_post.parse_tuning(text)
    except line_post.LineFigureError as err:
        raise ValueError(str(err)) from None
    curves = {b: [tds[(b, v)] for v in VCS] for b in BANDS}
    fits = {b: line_post.fit_t0([(cur[v], tds[(b, v)]) for v in VCS]) for b in BANDS}
    return curves, fits, cur


def draw(curves, fits, cur, label, out=OUT):
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    vc = [v / 10 for v in VCS]
    for b in BANDS:
        line, = ax.plot(vc, curves[b], marker="o", ms=3.5, lw=1.4,
                        label=f"band {b} (B1 B0 = {b >> 1}{b & 1}), t0 = {fits[b][0]:.0f} ps")
        t0, q = fits[b]
        ax.plot(vc, [t0 + q / cur[v] for v in VCS], ls="--", lw=0.8, color=line.get_color())
    ax.axvspan(0.5, 1.3, color="0.94", zorder=0, label="control range 0.5 to 1.3 V")
    ax.axhspan(200, 500, color="C2", alpha=0.10, zorder=0, label="stage delay needed, 200 to 500 ps")
    ax.set_yscale("log")
    ax.set_yticks([70, 100, 150, 200, 300, 500, 700, 1000, 1500, 2000])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.set_xlabel("VC (V)")
    ax.set_ylabel("stage delay (ps), (t(T4) - t(T1))/3")
    ax.set_title(f"Ordith delay line tuning curves: {label}", fontsize=9)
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
        curves, fits, cur = read_curves(log.read_text(errors="replace"))
    except (OSError, ValueError) as err:
        print(f"tuning.py: {log}: {err}", file=sys.stderr)
        return 1
    draw(curves, fits, cur, f"{label}, run of benches/tuning.sp")
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
