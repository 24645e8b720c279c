#!/usr/bin/env python3
"""Bench `line`: the line deck benches/line.sp at this corner, and its figures (benches/line_post.py).

A signoff command bench. It writes the deck of benches/line.sp with the corner's header ($SIGNOFF_HEADER) and the
leaf netlists ($SIGNOFF_NETLIST) in front of it, runs it in $SIGNOFF_DIR (line.sp, its log line.log; command.log is
what this script prints) and prints the figures of line_post.py from that log (stage_min_ps, stage_max_ps,
band_overlap_pct and each pair's overlap), then for each ngspice process it ran (line, and line_nodeset where
there is one) cpu_NAME_s, its CPU seconds (user and system), and gmin_ops_NAME, its operating points that left
direct Newton for gmin stepping, and last cpu_s, their sum, which benches/cost.py reads.

At a corner colder than NODESET_BELOW_C the deck's operating points start from a nodeset made in this run: a short
deck of the same circuit at the deck's first condition (band 0, VC = 1.3 V: the first run's), `op` only
(model/bench.py's nodeset_deck), writes every node voltage, and these become line_nodeset.inc, which the deck
includes (nodeset_lines). At -40 C every operating point of this circuit fails direct Newton from ngspice's default
start and takes true gmin stepping (docs/failures.md), thousands of iterations each; from the nodeset Newton
converges directly. The nodeset is only the start of each operating point's Newton iteration: each run still
solves its own point at its own condition, and nothing is kept from one bench run to the next. At the other corners
the deck runs as it is (their points converge in far fewer iterations, and the short deck would cost a second load
of the kit's models).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import line_post  # noqa: E402
from bench import nodeset_deck, nodeset_lines, with_nodeset  # noqa: E402  (model/bench.py)
from edges import MeasureError  # noqa: E402

DECK = HERE / "line.sp"
NODESET_BELOW_C = 0.0  # deg C: corners colder than this start each operating point from the run's own nodeset
GMIN_NOTE = "Starting dynamic gmin stepping"  # ngspice's note as an operating point leaves direct Newton
LOG_FAILURES = r"^\s*(Error|ERROR)\b(?!: measure)|Timestep too small|aborted"  # a failed .meas prints an Error
# line of its own; that one is left to line_post, which fails on the figure it leaves missing
_INCLUDE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?\s*$', re.I)


def fail(message):
    print(f"line bench error: {message}", file=sys.stderr)
    print(f"Error: line bench: {message}")
    sys.exit(1)


def deck_text(env, deck=DECK, root=ROOT):
    """The deck of `deck` with the corner's header and the leaf netlists included after its title line, and its own
    relative .include paths made absolute (from the project's root). Fails on an empty deck or one whose first
    line is an element or a dot line rather than a title."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the line deck: {error}") from None
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise MeasureError(f"{deck} does not start with a title line")
    body = []
    for line in lines[1:]:
        m = _INCLUDE.match(line)
        if m and not Path(m.group(2)).is_absolute():
            line = f'{m.group(1)}"{Path(root) / m.group(2)}"'
        body.append(line)
    head = [lines[0], f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    return "\n".join(head + body) + "\n"


def wants_nodeset(temp_c, below=NODESET_BELOW_C):
    """True at a corner colder than `below` (deg C). Fails on a temperature that is not a finite number."""
    try:
        t = float(temp_c)
    except (TypeError, ValueError):
        raise MeasureError(f"the corner's temperature {temp_c!r} is not a number") from None
    if t != t or t in (float("inf"), float("-inf")):
        raise MeasureError(f"the corner's temperature {temp_c!r} is not finite")
    return t < below


def gmin_ops(log_text):
    """The operating points of a log that left direct Newton for gmin stepping: ngspice's note GMIN_NOTE, once a
    point (model/bench.py counts the same note)."""
    return log_text.count(GMIN_NOTE)


def run_ngspice(folder, name, text):
    """Writes NAME.sp in folder and runs it in batch, its output into NAME.log; returns (log text, CPU seconds of
    the process). Fails on a non-zero exit or a line of LOG_FAILURES."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        # line-buffered, so that ngspice's notes (stderr) and its output (stdout) keep their order in the log
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log_text = log.read_text(errors="replace")
    bad = [line for line in log_text.splitlines() if re.search(LOG_FAILURES, line)]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {code}): {bad[:2]}; see {log}")
    return log_text, usage.ru_utime + usage.ru_stime


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not env.get(key):
            fail(f"{key} is not set: run this as signoff's command bench")
    folder = Path(env["SIGNOFF_DIR"])
    cpu, gmin = {}, {}
    try:
        text = deck_text(env)
        if wants_nodeset(env["SIGNOFF_TEMP"]):
            log_text, cpu["line_nodeset"] = run_ngspice(folder, "line_nodeset", nodeset_deck(text, "line_nodeset.raw"))
            gmin["line_nodeset"] = gmin_ops(log_text)
            raw_text = (folder / "line_nodeset.raw").read_text(errors="replace")
            (folder / "line_nodeset.inc").write_text(
                "* every node voltage of the line deck's operating point at its first condition, made in this run "
                "(line_nodeset.sp): the start of each of the deck's operating points\n"
                + "\n".join(nodeset_lines(raw_text)) + "\n")
            text = with_nodeset(text, "line_nodeset.inc")
        log_text, cpu["line"] = run_ngspice(folder, "line", text)
        gmin["line"] = gmin_ops(log_text)
        out = line_post.figures(log_text)
    except (MeasureError, line_post.LineFigureError, OSError) as error:
        fail(str(error))
    for name, value in out:
        print(f"{name} = {value:.4g}")
    for name in sorted(cpu):
        print(f"cpu_{name}_s = {cpu[name]:.1f}")
        print(f"gmin_ops_{name} = {gmin[name]}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    main()
