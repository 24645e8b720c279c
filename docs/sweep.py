#!/usr/bin/env python3
"""Writes the table of bench search at every crossing of supply and temperature into docs/loop-design.md.

Usage: python3 docs/sweep.py FOLDER "WHAT RAN"
FOLDER is the out folder of `make search-sweep` (build/search_sweep): FOLDER/spec/search/POINT/command.log for each
point, POINT as signoff names it (CORNER_temp_T_vdd_V). WHAT RAN names the run (command, commit, date). The table
replaces what stands between the markers <!-- sweep:begin --> and <!-- sweep:end --> in docs/loop-design.md; a
point whose run gave no figures stays in the table with the error it printed. This script is the table's
generator: edit it, not the table.
"""

import re
import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent / "loop-design.md"
POINT = re.compile(r"^(tt|ss|ff)_temp_(-?\d+(?:\.\d+)?)_vdd_(\d+(?:\.\d+)?)$")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
CORNERS = ("tt", "ss", "ff")


def figures(log_text):
    """{name: float} of the `name = value` lines of a run's log; a value that is not a number fails."""
    out = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SystemExit(f"figure {m.group(1)} is not a number: {m.group(2)!r}") from None
    return out


def point_rows(folder):
    """[(corner, vdd, temp, {figures} or None, error text)] for every point's folder, sorted by corner, supply,
    temperature; fails on a folder with no point, a point name it cannot read, or a point with no log."""
    runs = Path(folder) / "spec" / "search"
    if not runs.is_dir():
        raise SystemExit(f"no {runs}: run make search-sweep first")
    rows = []
    for d in runs.iterdir():
        m = POINT.match(d.name)
        if not m:
            raise SystemExit(f"{d}: not a point of the sweep (CORNER_temp_T_vdd_V)")
        log = d / "command.log"
        if not log.is_file():
            raise SystemExit(f"{d}: no command.log")
        text = log.read_text(errors="replace")
        got = figures(text)
        error = next((line.strip() for line in text.splitlines() if line.startswith("Error:")), "")
        if "missed_crossings" not in got:
            got = None
            error = error or "no figures"
        rows.append((m.group(1), float(m.group(3)), float(m.group(2)), got, error))
    if not rows:
        raise SystemExit(f"{runs} holds no point")
    return sorted(rows, key=lambda r: (CORNERS.index(r[0]), r[1], r[2]))


def span(f, count, prefix):
    """'N (lo to hi MHz)' from the figures count, prefix_lo_mhz and prefix_hi_mhz; '0' for none."""
    n = int(f[count])
    return f"{n} ({f[prefix + '_lo_mhz']:.2f} to {f[prefix + '_hi_mhz']:.2f} MHz)" if n else "0"


def table(rows, what_ran):
    head = ("| Corner | Supply (V) | Temperature (C) | Missed crossings | Unreached points | Reach down to (MHz) | "
            "Inversions | td1/td0 | VC at hold (V) | CPU s |\n|---|---|---|---|---|---|---|---|---|---|")
    lines = []
    for corner, vdd, temp, f, error in rows:
        if f is None:
            lines.append(f"| {corner} | {vdd:g} | {temp:g} | no figure: {error} | | | | | | |")
            continue
        lines.append(f"| {corner} | {vdd:g} | {temp:g} | {span(f, 'missed_crossings', 'missed')} | "
                     f"{span(f, 'unreached_points', 'unreached')} | {f['reach_lo_mhz']:.2f} | {int(f['inversions'])} | "
                     f"{f['td_b1_ps'] / f['td_b0_ps']:.3f} | {f['vc_hold_v']:.4f} | {f['cpu_s']:.0f} |")
    return (f"<!-- sweep:begin -->\nFrom {what_ran}. Written by docs/sweep.py from the run's logs; each point's 801 "
            f"frequencies, 200 to 400 MHz.\n\n{head}\n" + "\n".join(lines) + "\n<!-- sweep:end -->")


def replace(text, new_block):
    new, count = re.subn(r"<!-- sweep:begin -->.*?<!-- sweep:end -->", lambda _: new_block, text, flags=re.S)
    if count != 1:
        raise SystemExit(f"{DOC.name} has no sweep markers")
    return new


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    DOC.write_text(replace(DOC.read_text(), table(point_rows(argv[1]), argv[2])))
    print(f"wrote the sweep table into {DOC}")


if __name__ == "__main__":
    main(sys.argv)
