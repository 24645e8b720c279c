#!/usr/bin/env python3
"""Draws docs/plots/lock.png, the lock transient of the transistor loop, from a run of bench `loop`.

Usage: python3 docs/plots/lock.py RUN_FOLDER [CORNER]
RUN_FOLDER is the folder where a run of bench loop left the corner's run: build/signoff/ordith.sim.loop/spec/loop/
tt_fref_mhz_400 after `signoff sim signoff/ordith.toml loop --corner tt`, or build/signoff/ordith/spec/loop/
tt_fref_mhz_400 after `signoff run`; it holds errors_ps.txt, written by benches/loop.py.
The figure is from the schematic netlists (no layout is extracted yet), and its title says so.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import edges  # noqa: E402
import loop  # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    err = np.loadtxt(folder / "errors_ps.txt")
    if err.ndim != 1 or err.size < 64:
        sys.exit(f"{folder}/errors_ps.txt holds too few cycles")
    end = loop.RUN_CYCLES  # the hold window is the HOLD_CYCLES cycles before this one
    if err.size < end:
        sys.exit(f"{folder}/errors_ps.txt holds {err.size} cycles, the bench runs {end}")
    first = int(np.argmax(np.isfinite(err)))  # the first cycle has no returned edge yet
    if not np.all(np.isfinite(err[first:end])):
        sys.exit(f"{folder}/errors_ps.txt has a cycle with no returned edge")
    n = loop.MEAN_CYCLES
    mean = edges.running_mean(err[first:], n)
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=100)
    ax.plot(np.arange(err.size), err, lw=0.6, color="0.6", label="FB - REF, each cycle")
    ax.plot(np.arange(first + n - 1, err.size), mean, lw=1.6, color="C0", label=f"{n}-cycle running mean")
    ax.axvspan(end - loop.HOLD_CYCLES, end, color="C2", alpha=0.15, label="hold window")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("phase error (ps)")
    ax.set_title(f"Ordith lock at 400 MHz, corner {corner}: schematic netlists, bench loop", fontsize=10)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    out = Path(__file__).resolve().parent / "lock.png"
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
