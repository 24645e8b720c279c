#!/usr/bin/env python3
"""The logic ord_ctrl in Icarus around the loop's z-domain model, through cocotb (benches/logic/tb_cases.py).

    run(params_json, fref_mhz, cases, workdir) -> dict

runs the named cases at fref_mhz (e.g. ["cold_lock", "relock"]) and returns
    {"cold_lock_us": us from reset to LOCK (None without a lock),
     "relock_us": {standby length in s: us from standby exit to LOCK, None without a relock, ...} (from case
                   "relock": 1e-6, 1e-4 and 1e-2 s; a length after a failed relock is not run and is None),
     "lock_state": {"band", "tap", "k", "ip", "vc", "a" (the model's per-cycle loop gain there)} after the cold
                   lock,
     "cases": [one record a case: case, ok, message, figures, logic_cycles],
     "failures": the number of cases that failed}
The model bench takes cold_lock_us and the worst of relock_us from it. Case "relock" locks and then stands by
for 1 us, 100 us and 10 ms in turn, relocking after each.

As a script it is bench `logic`: every case of the logic's self-checking bench (LOGIC_CASES) with the project's
tt figures (tests/cases/params_tt.json); it prints each case's result, then `failures = N` and `cases = N`.
It exits non-zero when the simulation cannot run or leaves a case unrecorded (a check that cannot run fails).
"""

import argparse
import json
import math
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PARAMS_TT = ROOT / "tests" / "cases" / "params_tt.json"

# The self-checking bench's cases: (case, reference frequency in MHz).
LOGIC_CASES = [
    ("cold_lock", 200),
    ("cold_lock", 400),
    ("two_period_start", 400),
    ("beyond_reach", 200),
    ("first_pair", 400),
    ("inverted_order", 200),
    ("inverted_order", 250),
    ("harm_alias", 400),
    ("standby_1us", 200),
    ("standby_100us", 200),
    ("standby_10ms", 200),
    ("standby_1s", 200),
    ("standby_clocked_100us", 400),
    ("phase_jump", 400),
    ("harm_in_lock", 200),
    ("step_40ps", 400),
    ("step_150ps", 200),
    ("step_minus_150ps", 400),
    ("step_150ps", 400),
    ("registers", 200),
    ("manual", 400),
    ("reset_mid_search", 200),
]


def simulate(params_json, case_list, workdir, rtl_dir=None):
    """Builds ord_ctrl (from rtl_dir, default rtl/) and runs [(case, fref_mhz)]; returns the case records.
    Raises RuntimeError when the simulation gives no record for a case."""
    from cocotb_tools.runner import get_runner

    rtl_dir = Path(rtl_dir or ROOT / "rtl").resolve()
    params_json = Path(params_json).resolve()
    if not params_json.is_file():
        raise RuntimeError(f"no figures file {params_json}")
    sys.path.insert(0, str(ROOT / "model"))
    import loop_model

    try:
        loop_model.Params.from_json(params_json)
    except (ValueError, TypeError, KeyError, json.JSONDecodeError) as err:
        raise RuntimeError(f"{params_json}: {err}") from None
    for name in ("ord_ctrl.sv", "ord_ctrl_table.svh"):
        if not (rtl_dir / name).is_file():
            raise RuntimeError(f"no {name} in {rtl_dir}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "cases.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl_dir / "ord_ctrl.sv"], includes=[rtl_dir], hdl_toplevel="ord_ctrl",
                     build_args=["-g2012"], timescale=("1ns", "1ps"), build_dir=workdir / "sim_build",
                     always=True, log_file=workdir / "build.log")
    except (SystemExit, Exception) as err:
        raise RuntimeError(f"the build failed ({err}; see {workdir / 'build.log'})") from None
    env = {
        "ORD_PARAMS": str(params_json),
        "ORD_CASES": ",".join(f"{c}:{f:g}" for c, f in case_list),
        "ORD_RESULTS": str(results),
        "ORD_TABLE": str(rtl_dir / "ord_ctrl_table.svh"),
    }
    # The runner hands the simulator's Python this process's sys.path (its own PYTHONPATH setting), run from
    # workdir: the cases' folder goes first, as an absolute path.
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(hdl_toplevel="ord_ctrl", test_module="tb_cases", build_dir=workdir / "sim_build",
                    test_dir=workdir, extra_env=env, results_xml=str(workdir / "results.xml"),
                    log_file=workdir / "sim.log")
    except SystemExit as err:  # the runner exits when the cocotb test itself breaks
        raise RuntimeError(f"the simulation failed ({err.code}; see {workdir / 'sim.log'})") from None
    if not results.is_file():
        raise RuntimeError(f"the simulation wrote no results (see {workdir / 'sim.log'})")
    records = json.loads(results.read_text())
    want = [f"{c}_{f:g}" for c, f in case_list]
    got = [r.get("case") for r in records]
    if got != want:
        raise RuntimeError(f"cases recorded {got}, asked {want}")
    return records


def summarize(records):
    """(failures, cases, [names of failed cases]) from the case records; an empty list fails."""
    if not records:
        raise ValueError("no case ran")
    for r in records:
        if not isinstance(r.get("ok"), bool) or not r.get("case"):
            raise ValueError(f"garbled case record: {r!r}")
    failed = [r["case"] for r in records if not r["ok"]]
    return len(failed), len(records), failed


def figures(records):
    """cold_lock_us, relock_us and lock_state from the case records (see run())."""
    out = {"cold_lock_us": None, "relock_us": {}, "lock_state": None}
    for r in records:
        fig = r.get("figures") or {}
        if r["name"] == "cold_lock":
            out["cold_lock_us"] = fig.get("cold_lock_us")
            out["lock_state"] = fig.get("lock_state")
        elif r["name"] == "relock":
            if out["cold_lock_us"] is None:
                out["cold_lock_us"] = fig.get("cold_lock_us")
            out["relock_us"] = {float(k): v for k, v in (fig.get("relock_us") or {}).items()}
            if fig.get("lock_state") is not None and out["lock_state"] is None:
                out["lock_state"] = fig["lock_state"]
    return out


def run(params_json, fref_mhz, cases, workdir):
    """The interface for the model bench: see the module's text."""
    if isinstance(cases, str):
        cases = [cases]
    if not cases:
        raise ValueError("no case named")
    if not (isinstance(fref_mhz, (int, float)) and math.isfinite(fref_mhz) and fref_mhz > 0):
        raise ValueError(f"bad reference frequency {fref_mhz!r}")
    records = simulate(params_json, [(c, float(fref_mhz)) for c in cases], workdir)
    failures, _, _ = summarize(records)
    out = figures(records)
    out["cases"] = records
    out["failures"] = failures
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench logic: the logic's self-checking cases around the model")
    ap.add_argument("--params", default=str(PARAMS_TT))
    ap.add_argument("--rtl-dir", default=None)
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--cases", default=None, help="case:fref_mhz,... (default: the whole bench)")
    args = ap.parse_args(argv)
    case_list = LOGIC_CASES
    if args.cases:
        case_list = [(c.split(":")[0], float(c.split(":")[1])) for c in args.cases.split(",")]
    tmp = None
    workdir = args.workdir
    if not workdir:
        tmp = tempfile.TemporaryDirectory()
        workdir = tmp.name
    try:
        records = simulate(args.params, case_list, Path(workdir) / "logic_sim", args.rtl_dir)
        failures, cases, failed = summarize(records)
    except (RuntimeError, ValueError) as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        return 1
    finally:
        if tmp:
            tmp.cleanup()
    for r in records:
        extra = ", ".join(f"{k} {v:.3g}" for k, v in r["figures"].items() if isinstance(v, float))
        print(f"case {r['case']}: {'ok' if r['ok'] else 'FAILED: ' + r['message'].splitlines()[0]}"
              + (f" ({extra})" if extra else ""))
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
