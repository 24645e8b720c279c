#!/usr/bin/env python3
"""Writes the results tables of README.md from signoff runs' spec/table.md.

Usage: python3 docs/results.py "WHAT RAN" FOLDER "SOURCE" [FOLDER "SOURCE" ...]
WHAT RAN names the run (command, date, commit) and is printed above the tables. Each FOLDER is a configuration's
out folder (build/signoff/ordith after `signoff run signoff/ordith.toml`, build/signoff/ord_line after
`signoff run signoff/ord_line.toml`); its table is printed under the configuration's name with SOURCE, the words
that say what its figures come from (the model, the schematic or the extracted layout). The tables replace what
stands between the README's markers <!-- results:begin --> and <!-- results:end -->. This script is the tables'
generator: edit it, not the tables.
"""

import re
import sys
from pathlib import Path

README = Path(__file__).resolve().parents[1] / "README.md"


def table_of(folder):
    """The signoff table of one run folder, checked to be one."""
    table = Path(folder) / "spec" / "table.md"
    if not table.is_file():
        raise SystemExit(f"no {table}: run signoff first")
    rows = table.read_text().strip()
    lines = rows.splitlines()
    if not rows.startswith("| Row |") or len(lines) < 3 or not lines[1].startswith("|---"):
        raise SystemExit(f"{table} is not a signoff table")
    return rows


def block(what_ran, pairs):
    """The README's results block: one table for each (folder, source) pair."""
    parts = [f"<!-- results:begin -->\nFrom {what_ran}. Written by docs/results.py from each configuration's "
             "spec/table.md."]
    for folder, source in pairs:
        name = Path(folder).name
        parts.append(f"**signoff/{name}.toml**: {source}\n\n{table_of(folder)}")
    return "\n\n".join(parts) + "\n<!-- results:end -->"


def replace(text, new_block):
    new, count = re.subn(r"<!-- results:begin -->.*?<!-- results:end -->", lambda _: new_block, text, flags=re.S)
    if count != 1:
        raise SystemExit("README.md has no results markers")
    return new


def main(argv):
    if len(argv) < 4 or len(argv) % 2 != 0:
        raise SystemExit(__doc__)
    pairs = list(zip(argv[2::2], argv[3::2]))
    README.write_text(replace(README.read_text(), block(argv[1], pairs)))
    print(f"wrote {len(pairs)} results table(s) into {README}")


if __name__ == "__main__":
    main(sys.argv)
