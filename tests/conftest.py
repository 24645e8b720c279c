"""pytest setup: the project's own unit tests live in tests/; measurement code in benches/ and model/.

Fixture loop_case: the known-answer deck tests/cases/loop_measure.sp (plain ngspice, no kit models) run once with
ngspice into a temporary folder; it gives that folder, which holds loop_measure.raw and the run's log. A missing
ngspice or a failed run fails every test that uses it (never a skip).
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def loop_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_case")
    deck = folder / "loop_measure.sp"
    shutil.copy(CASES / "loop_measure.sp", deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the loop bench's measurement tests need it")
    log = folder / "loop_measure.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=600)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad or not (folder / "loop_measure.raw").is_file():
        pytest.fail(f"the known-answer deck did not run (exit {done.returncode}): {bad[:2]}; see {log}")
    return folder
