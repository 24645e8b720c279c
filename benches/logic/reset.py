#!/usr/bin/env python3
"""Bench `reset`: ord_ctrl in Icarus after reset; prints unknown_outputs = N (output bits still X or Z).

The testbench (benches/logic/reset_tb.sv) drives every input to a known level, asserts RST_B with no clock edge,
releases it and clocks the logic eight cycles, sampling every output bit after each step; a bit that reads X or
Z at any sample counts once. The figure is the count; the names of the unknown bits follow it in the log.

Usage: python3 benches/logic/reset.py [--rtl FILE] [--include DIR] [--workdir DIR]
(defaults: rtl/ord_ctrl.sv, its folder for the table include, $SIGNOFF_DIR or a temporary folder).
Exits non-zero when the compile or the simulation fails or prints no count: a check that cannot run fails.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "benches" / "logic" / "reset_tb.sv"
_COUNT = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)


def run_reset(rtl, include, workdir):
    """Compiles and runs the reset bench; returns (count, log text). Raises RuntimeError when it cannot run."""
    rtl, include, workdir = Path(rtl), Path(include), Path(workdir)
    if not rtl.is_file():
        raise RuntimeError(f"RTL file not found: {rtl}")
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "reset_tb.vvp"
    comp = subprocess.run(
        ["iverilog", "-g2012", "-I", str(include), "-s", "reset_tb", "-o", str(vvp), str(TB), str(rtl)],
        capture_output=True, text=True)
    if comp.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed ({comp.returncode}):\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=workdir)
    log = sim.stdout + sim.stderr
    found = _COUNT.findall(sim.stdout)
    if sim.returncode != 0 or len(found) != 1 or "reset bench: end" not in sim.stdout:
        raise RuntimeError(f"the reset simulation did not finish with one count ({sim.returncode}):\n{log}")
    return int(found[0]), log


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=str(ROOT / "rtl" / "ord_ctrl.sv"))
    ap.add_argument("--include", default=None, help="folder of ord_ctrl_table.svh (default: the RTL's folder)")
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args(argv)
    include = args.include or str(Path(args.rtl).resolve().parent)
    try:
        if args.workdir:
            count, log = run_reset(args.rtl, include, args.workdir)
        else:
            with tempfile.TemporaryDirectory() as tmp:
                count, log = run_reset(args.rtl, include, tmp)
    except RuntimeError as err:
        print(f"reset bench failed: {err}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("unknown bit:"):
            print(line)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
