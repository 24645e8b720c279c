"""Tests of bench `reset` (benches/logic/reset.py): ord_ctrl's outputs after reset in Icarus."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import reset as rb  # noqa: E402

RTL = ROOT / "rtl"


def patched_copy(tmp_path, old, new, count=1):
    """A copy of rtl/ with one edit made in ord_ctrl.sv (the edit must be found `count` times)."""
    dst = tmp_path / "rtl"
    shutil.copytree(RTL, dst)
    text = (dst / "ord_ctrl.sv").read_text()
    assert text.count(old) == count, f"edit not found as expected: {old!r}"
    (dst / "ord_ctrl.sv").write_text(text.replace(old, new))
    return dst / "ord_ctrl.sv"


def test_clean_rtl_has_no_unknown_output(tmp_path):
    count, log = rb.run_reset(RTL / "ord_ctrl.sv", RTL, tmp_path)
    assert count == 0, log


def test_planted_x_on_one_output_counts_one(tmp_path):
    rtl = patched_copy(tmp_path, "assign LOL       = lol_q;", "assign LOL       = 1'bx;")
    count, log = rb.run_reset(rtl, rtl.parent, tmp_path / "run")
    assert count == 1
    assert "unknown bit: LOL" in log


def test_planted_z_counts_every_bit(tmp_path):
    """An 8-bit output left floating counts 8 (not 1, not 16)."""
    rtl = patched_copy(tmp_path, "assign REG_RDATA = rdata_q;", "assign REG_RDATA = 8'bz;")
    count, log = rb.run_reset(rtl, rtl.parent, tmp_path / "run")
    assert count == 8
    assert "unknown bit: REG_RDATA[7]" in log and "unknown bit: REG_RDATA[0]" in log


def test_register_without_reset_is_counted(tmp_path):
    """K's register left out of the reset: X after reset, known only once clocked; it still counts (5 bits of K
    and the same 5 in STATUS)."""
    rtl = patched_copy(tmp_path, "      k_q     <= K_MID;\n", "      k_q     <= 5'bx;\n")
    count, log = rb.run_reset(rtl, rtl.parent, tmp_path / "run")
    assert count == 10
    assert "unknown bit: K[4]" in log and "unknown bit: STATUS[0]" in log


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(RuntimeError):
        rb.run_reset(tmp_path / "none.sv", RTL, tmp_path)
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "reset.py"), "--rtl",
                          str(tmp_path / "none.sv")], capture_output=True, text=True)
    assert res.returncode != 0
    assert "unknown_outputs" not in res.stdout


def test_garbled_rtl_fails(tmp_path):
    rtl = patched_copy(tmp_path, "endmodule", "endmodul")
    with pytest.raises(RuntimeError):
        rb.run_reset(rtl, rtl.parent, tmp_path / "run")


def test_script_prints_the_figure():
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "reset.py")],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert res.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"
