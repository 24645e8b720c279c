#!/usr/bin/env python3
"""Seconds of ngspice a reference cycle, from the logs of bench loop's runs (benches/loop.py).

Usage: python3 benches/cycle_cost.py LOG_OR_RUN_FOLDER ...
Each argument is a loop bench's log (loop.log) or the run folder that holds it, e.g.
build/signoff/ordith.sim.loop/spec/loop/tt_fref_mhz_400 after `signoff sim signoff/ordith.toml loop --corner tt`.
The deck prints ngspice's resource use after its transient ("Total analysis time (seconds) = ...") and the number
of reference cycles it ran ("loop bench: reference cycles = N"); this script prints, for each log,

  RUN: cycles = N, analysis_s = S, op_s = S - S_tran, s_per_cycle = S/N, tran_s_per_cycle = S_tran/N

and exits non-zero when a log is missing or lacks either line (a run that ngspice did not finish has no resource
lines). The analysis time S is ngspice's own (the transient with its operating point, not the netlist's reading),
and ngspice times it by the clock, not the CPU: on a shared machine it is more than the CPU time (a 14-cycle run
at tt, 2026-12-19: 282 s of analysis in a process of 201 CPU seconds). S_tran ("Transient analysis time") is the
transient's share, so op_s is what the operating point cost (at ff it can fall back to gmin stepping, which costs
tens of seconds). Where the run folder also holds the bench's printed figures (command.log, with cpu_s: the
ngspice process's CPU seconds), the line adds cpu_s and cpu_s_per_cycle.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)\s*$", re.M)
TRANSIENT = re.compile(r"^Transient analysis time = *([0-9.eE+-]+)\s*$", re.M)
CYCLES = re.compile(rf"^{re.escape(loop.CYCLES_LINE)} *([0-9]+)\s*$", re.M)
CPU = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.M)


class CostError(Exception):
    """The log cannot give the cost: missing, or without the analysis time or the cycle count."""


def transient_seconds(log_text):
    """ngspice's transient analysis time from a log text (the analysis time less the operating point)."""
    times = TRANSIENT.findall(log_text)
    if len(times) != 1:
        raise CostError(f"the log gives the transient analysis time {len(times)} times, once needed")
    return float(times[0])


def cycle_cost(log_text):
    """(cycles, analysis seconds, seconds a cycle) from a loop bench's log text."""
    times = ANALYSIS.findall(log_text)
    counts = CYCLES.findall(log_text)
    if len(times) != 1:
        raise CostError(f"the log gives the analysis time {len(times)} times, once needed")
    if len(counts) != 1:
        raise CostError(f"the log gives the cycle count {len(counts)} times, once needed")
    seconds = float(times[0])
    cycles = int(counts[0])
    if cycles < 1 or not seconds > 0:
        raise CostError(f"{cycles} cycles in {seconds} s is not a run")
    return cycles, seconds, seconds / cycles


def log_path(argument):
    path = Path(argument)
    return path / "loop.log" if path.is_dir() else path


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    status = 0
    for argument in argv:
        path = log_path(argument)
        try:
            try:
                text = path.read_text(errors="replace")
            except OSError as error:
                raise CostError(f"cannot read {path}: {error}") from None
            cycles, seconds, each = cycle_cost(text)
            tran = transient_seconds(text)
            if not 0 < tran <= seconds:
                raise CostError(f"the transient's {tran} s is not part of the analysis's {seconds} s")
        except CostError as error:
            print(f"Error: cycle cost: {path}: {error}")
            status = 1
            continue
        line = (f"{path.parent.name}: cycles = {cycles}, analysis_s = {seconds:.1f}, op_s = {seconds - tran:.1f}, "
                f"s_per_cycle = {each:.2f}, tran_s_per_cycle = {tran / cycles:.2f}")
        printed = path.with_name("command.log")
        if printed.is_file():
            cpu = CPU.findall(printed.read_text(errors="replace"))
            if len(cpu) != 1:
                print(f"Error: cycle cost: {printed}: cpu_s printed {len(cpu)} times, once needed")
                status = 1
                continue
            line += f", cpu_s = {float(cpu[0]):.1f}, cpu_s_per_cycle = {float(cpu[0]) / cycles:.2f}"
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
