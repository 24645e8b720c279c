#!/usr/bin/env python3
"""Writes the results table of README.md from a signoff run's spec/table.md.

Usage: python3 docs/results.py RUN_FOLDER "WHAT RAN"
RUN_FOLDER is the run's out folder (build/signoff/ordith after `signoff run signoff/ordith.toml`); WHAT RAN names
the run (command, date, commit) and is printed above the table. The table replaces what stands between the
README's markers <!-- results:begin --> and <!-- results:end -->. This script is the table's generator: edit it,
not the table.
"""

import re
import sys
from pathlib import Path

README = Path(__file__).resolve().parents[1] / "README.md"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    table = Path(sys.argv[1]) / "spec" / "table.md"
    if not table.is_file():
        sys.exit(f"no {table}: run signoff first")
    rows = table.read_text().strip()
    if not rows.startswith("| Row |"):
        sys.exit(f"{table} is not a signoff table")
    text = README.read_text()
    block = (f"<!-- results:begin -->\nFrom {sys.argv[2]}. Written by docs/results.py from the run's spec/table.md; "
             "every transistor figure is from the schematic netlists (no layout is extracted yet).\n\n"
             f"{rows}\n<!-- results:end -->")
    new, count = re.subn(r"<!-- results:begin -->.*?<!-- results:end -->", lambda _: block, text, flags=re.S)
    if count != 1:
        sys.exit("README.md has no results markers")
    README.write_text(new)
    print(f"wrote the results table into {README}")


if __name__ == "__main__":
    main()
