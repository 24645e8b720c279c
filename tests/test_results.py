"""docs/results.py: the README's results tables from signoff run folders."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("results", Path(__file__).resolve().parents[1] / "docs" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| a row | at most 200 | 229.2 |\n"


def run_folder(tmp_path, name, text):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(text)
    return folder


def test_two_tables_in_order_with_their_sources(tmp_path):
    a = run_folder(tmp_path, "ordith", TABLE)
    b = run_folder(tmp_path, "ord_line", TABLE.replace("229.2", "138.2"))
    out = results.block("the run X", [(a, "schematic"), (b, "extracted layout")])
    assert out.startswith("<!-- results:begin -->\nFrom the run X.")
    assert out.endswith("<!-- results:end -->")
    i, j = out.index("**signoff/ordith.toml**: schematic"), out.index("**signoff/ord_line.toml**: extracted layout")
    assert i < j
    assert out.index("229.2") < j < out.index("138.2")


def test_replace_needs_exactly_one_marker_pair():
    text = "x\n<!-- results:begin -->old<!-- results:end -->\ny"
    assert results.replace(text, "NEW") == "x\nNEW\ny"
    with pytest.raises(SystemExit):
        results.replace("no markers here", "NEW")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.table_of(tmp_path / "absent")
    garbled = run_folder(tmp_path, "bad", "Row, Limit\n1, 2\n")
    with pytest.raises(SystemExit):
        results.table_of(garbled)
    header_only = run_folder(tmp_path, "short", "| Row | Limit |\n")
    with pytest.raises(SystemExit):
        results.table_of(header_only)


def test_odd_argument_count_fails():
    with pytest.raises(SystemExit):
        results.main(["results.py", "what", "folder"])
