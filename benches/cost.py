#!/usr/bin/env python3
"""CPU cost of a sign-off run: each bench's seconds at each corner and point, as a Markdown table.

Usage: python3 benches/cost.py [RUN_FOLDER ...]     (default: build/signoff/ordith, what `signoff run` leaves)

A run folder is what `signoff run` or `signoff sim ... --out FOLDER` leaves: FOLDER/spec/BENCH/POINT/, one folder
a run of a bench at a corner and point (POINT is the corner, then each parameter and its value: tt_fref_mhz_400),
holding the tool's log and, beside it, the log's command line (LOG.cmd, which signoff writes as the tool starts).
A command bench's log is command.log (what the command printed), a deck's is run.log (what ngspice printed).
Runs under other folders of a run folder (a fault's copy) are found the same way and named by their path.

Each run's seconds come from, in this order:
  cpu     the figure `cpu_s = N` that the bench printed: its simulator processes' CPU seconds (their process
          times). Benches loop, model, agree and search print it (CPU_BENCHES), and a run of theirs without it,
          or with it printed twice or not as a number, fails.
  wall    a bench that prints no cpu_s (a deck: ngspice's rusage lines time its analyses by the clock, and give
          no CPU time): the time from the log's command line (written as the tool started) to the log's last
          write. For a single-threaded simulator on a core of its own that is its CPU time; on a shared machine it
          is more, so the table marks it as wall time, an upper bound.
A run folder with no log, or a log with no command line beside it, fails (exit 1): a run that left no record is
not a run that cost nothing.

Printed: a Markdown table (bench, corner and point, CPU-minutes, source) with the total, and the 2-core estimate:
the total over 2 cores against CI's 120 minutes (CI_MINUTES). A post script's Python time (post.log) is not
counted: it is the deck's reading, not a simulator.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_FOLDER = ROOT / "build" / "signoff" / "ordith"
CPU_BENCHES = ("loop", "model", "agree", "search")  # benches that print cpu_s (their simulators' CPU seconds)
LOGS = ("command.log", "run.log")         # a command bench's log, a deck's log
CI_MINUTES = 120.0                        # CI's limit on one machine
CORES = 2                                 # the smallest machine CI runs on

CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.M)


class CostError(Exception):
    """A run's cost cannot be read: no log, no command line, or a figure that is missing or garbled."""


@dataclass
class Cost:
    group: str     # the path from the run folder to its spec/ folder ('' for the run itself)
    bench: str
    point: str     # corner and point, as 'tt' or 'tt fref_mhz=400'
    seconds: float
    source: str    # cpu or wall


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CostError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CostError(f"{what} {text!r} is not a time")
    return value


def point_name(folder_name):
    """'tt_fref_mhz_400' -> 'tt fref_mhz=400'; 'ss' -> 'ss'. The corner is the first word, the value the last."""
    corner, _, rest = folder_name.partition("_")
    if not rest:
        return corner
    key, _, value = rest.rpartition("_")
    return f"{corner} {key}={value}" if key else f"{corner} {value}"


def cpu_figure(text):
    """The one `cpu_s = N` a command bench printed; fails when there is none, more than one, or no number."""
    found = CPU_LINE.findall(text)
    if len(found) != 1:
        raise CostError(f"the log gives cpu_s {len(found)} times, once needed")
    return number(found[0], "cpu_s")


def run_cost(folder, bench):
    """(seconds, source) of one run folder of a bench (see the module's text)."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise CostError(f"{folder} holds {len(logs)} of {', '.join(LOGS)}, one needed")
    log = logs[0]
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise CostError(f"{log} has no command line beside it ({command.name}): not a run that signoff made")
    text = log.read_text(errors="replace")
    try:
        if bench in CPU_BENCHES or CPU_LINE.search(text):
            return cpu_figure(text), "cpu"
    except CostError as error:
        raise CostError(f"{log}: {error}") from None
    wall = log.stat().st_mtime - command.stat().st_mtime
    if not wall >= 0:
        raise CostError(f"{log} was last written before its command line: no wall time")
    return wall, "wall"


def find_runs(top):
    """Every run folder under top: a folder spec/BENCH/POINT, with its group (the path above spec)."""
    top = Path(top)
    if not top.is_dir():
        raise CostError(f"{top} is not a folder")
    runs = []
    for spec in sorted(top.rglob("spec")):
        if not spec.is_dir():
            continue
        group = spec.parent.relative_to(top).as_posix()
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            for point in sorted(p for p in bench.iterdir() if p.is_dir()):
                runs.append((group if group != "." else "", bench.name, point))
    if not runs:
        raise CostError(f"{top} holds no run folder spec/BENCH/POINT")
    return runs


def costs(top):
    """[Cost] of every run under top; the first run whose cost cannot be read fails (CostError)."""
    out = []
    for group, bench, folder in find_runs(top):
        seconds, source = run_cost(folder, bench)
        out.append(Cost(group, bench, point_name(folder.name), seconds, source))
    return out


def table(rows, title):
    """The Markdown table of rows, with the total and the 2-core estimate."""
    lines = [f"CPU cost of {title}", "",
             "| Bench | Corner / point | CPU-minutes | Source |", "|---|---|---|---|"]
    for row in rows:
        name = f"{row.group}: {row.bench}" if row.group else row.bench
        lines.append(f"| {name} | {row.point} | {row.seconds / 60:.1f} | {row.source} |")
    total = sum(row.seconds for row in rows) / 60
    lines.append(f"| **total** | {len(rows)} runs | **{total:.1f}** | |")
    walls = sum(1 for row in rows if row.source == "wall")
    lines += ["", f"2-core estimate: {total:.1f} CPU-minutes over {CORES} cores = {total / CORES:.1f} minutes, "
                  f"against CI's {CI_MINUTES:g} ({'within' if total / CORES <= CI_MINUTES else 'over'})."]
    if walls:
        lines.append(f"{walls} of the runs are timed by wall time (no CPU figure in their logs): an upper bound.")
    return "\n".join(lines)


def main(argv):
    folders = argv or [str(DEFAULT_FOLDER)]
    status = 0
    for folder in folders:
        try:
            rows = costs(folder)
        except CostError as error:
            print(f"Error: cost: {error}")
            status = 1
            continue
        print(table(rows, folder))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
