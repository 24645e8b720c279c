"""docs/plots/layout.py: draws a PNG from a known GDS, and refuses a missing or garbled one.

It needs the klayout module, which $PYTHON_EXE has: the tests run the script under $PYTHON_EXE and fail (never
skip) where that is not set or has no klayout, as a check that cannot run fails.
"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "docs/plots/layout.py"
PY = os.environ.get("PYTHON_EXE", "")


def _has_klayout():
    if not PY:
        return False
    return subprocess.run([PY, "-c", "import klayout.db, klayout.lay"], capture_output=True).returncode == 0


@pytest.fixture(autouse=True)
def _klayout():
    if not _has_klayout():
        pytest.fail("these tests need $PYTHON_EXE with the klayout module (docs/plots/layout.py runs under it)")


def _gds(path, cell, boxes):
    """A GDS of one cell with met1 (68/20) boxes in um, written by klayout under $PYTHON_EXE."""
    code = (
        "import klayout.db as db, sys\n"
        "ly = db.Layout(); ly.dbu = 0.001\n"
        f"c = ly.create_cell({cell!r}); l = ly.layer(68, 20)\n"
        f"for b in {boxes!r}: c.shapes(l).insert(db.DBox(*b))\n"
        f"ly.write({str(path)!r})\n"
    )
    subprocess.run([PY, "-c", code], check=True)


def _run(*args):
    return subprocess.run([PY, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_known_gds_draws_png(tmp_path):
    gds = tmp_path / "leaf_a.gds"
    _gds(gds, "leaf_a", [(0, 0, 10, 5), (2, 6, 4, 8)])
    png = tmp_path / "out.png"
    r = _run(gds, "--out", png, "--label", "test")
    assert r.returncode == 0, r.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_two_cells_in_either_order(tmp_path):
    a, b = tmp_path / "leaf_a.gds", tmp_path / "leaf_b.gds"
    _gds(a, "leaf_a", [(0, 0, 10, 5)])
    _gds(b, "leaf_b", [(0, 0, 3, 3)])
    for order in ((a, b), (b, a)):
        png = tmp_path / "two.png"
        r = _run(*order, "--out", png)
        assert r.returncode == 0, r.stderr
        assert png.stat().st_size > 0


def test_missing_gds_fails(tmp_path):
    r = _run(tmp_path / "nothing.gds", "--out", tmp_path / "x.png")
    assert r.returncode != 0
    assert "missing GDS" in (r.stdout + r.stderr)
    assert not (tmp_path / "x.png").exists()


def test_gds_without_its_cell_fails(tmp_path):
    gds = tmp_path / "leaf_a.gds"
    _gds(gds, "other_name", [(0, 0, 1, 1)])
    r = _run(gds, "--out", tmp_path / "x.png")
    assert r.returncode != 0
    assert "holds no cell leaf_a" in (r.stdout + r.stderr)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "leaf_a.gds"
    gds.write_bytes(b"not a gds file at all")
    r = _run(gds, "--out", tmp_path / "x.png")
    assert r.returncode != 0
    assert not (tmp_path / "x.png").exists()


def _png_size(png):
    data = png.read_bytes()
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_cells_wrap_onto_rows(tmp_path):
    # two 10 x 5 um cells: side by side under the default row width, one over the other under a row width of 12 um
    a, b = tmp_path / "leaf_a.gds", tmp_path / "leaf_b.gds"
    _gds(a, "leaf_a", [(0, 0, 10, 5)])
    _gds(b, "leaf_b", [(0, 0, 10, 5)])
    for order in ((a, b), (b, a)):
        wide, tall = tmp_path / "wide.png", tmp_path / "tall.png"
        assert _run(*order, "--out", wide).returncode == 0
        r = _run(*order, "--out", tall, "--row-width", 12)
        assert r.returncode == 0, r.stderr
        (ww, wh), (tw, th) = _png_size(wide), _png_size(tall)
        assert ww == tw == 1600
        assert th > 1.5 * wh


def test_bad_row_width_fails(tmp_path):
    gds = tmp_path / "leaf_a.gds"
    _gds(gds, "leaf_a", [(0, 0, 10, 5)])
    for bad in ("0", "-3", "wide"):
        r = _run(gds, "--out", tmp_path / "x.png", "--row-width", bad)
        assert r.returncode != 0
        assert not (tmp_path / "x.png").exists()
