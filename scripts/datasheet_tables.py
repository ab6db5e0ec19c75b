#!/usr/bin/env python3
"""Paste the row tables of sign-off runs into the datasheet between its markers."""

import argparse
import re
import sys
from pathlib import Path

MARKER = re.compile(r"(<!-- rows of (\w+), written by scripts/datasheet_tables.py -->\n)(.*?)(<!-- end of rows -->)", re.S)


def table(run):
    """spec/table.md of a run folder, which must be a Markdown table."""
    text = (Path(run) / "spec" / "table.md").read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not all(line.startswith("|") for line in lines):
        raise ValueError(f"{run}: spec/table.md is not a table")
    return "\n".join(lines) + "\n"


def paste(document, runs):
    """The document with each marked section replaced by its configuration's table."""
    seen = set()

    def replace(match):
        name = match[2]
        if name not in runs:
            raise ValueError(f"no run folder given for {name}")
        seen.add(name)
        return match[1] + table(runs[name]) + match[4]

    result = MARKER.sub(replace, document)
    unused = set(runs) - seen
    if unused:
        raise ValueError(f"the document has no section for {', '.join(sorted(unused))}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("document", type=Path)
    parser.add_argument("runs", nargs="+", help="NAME=FOLDER, for example agasar=build/signoff/agasar")
    arguments = parser.parse_args(argv)
    try:
        runs = dict(entry.split("=", 1) for entry in arguments.runs)
        arguments.document.write_text(paste(arguments.document.read_text(), runs))
    except (OSError, ValueError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_tables: pasted {', '.join(sorted(runs))} into {arguments.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
