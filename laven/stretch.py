"""python -m laven.stretch: every stretch row that a signoff run missed or did not measure is listed in signoff/pending."""

import argparse
import json
import re
import sys
from pathlib import Path

NOTE = re.compile(r"stretch row (?P<row>[A-Za-z0-9_]+), (?P<state>met|missed|measured|not measured)"
                  r"(?: on the schematic)?: (?P<text>.+)")
OPEN = ("missed", "not measured")
PREFIX = "laven:stretch:"


class StretchError(RuntimeError):
    pass


def states(report):
    """Stretch row name to (state, signoff's text) from one run's report.json."""
    path = Path(report)
    if not path.is_file():
        raise StretchError(f"{path} is missing")
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
    except (ValueError, KeyError, TypeError) as error:
        raise StretchError(f"{path} has no spec check to read: {error!r}") from None
    found = {}
    for note in spec.get("notes", []):
        if not note.startswith("stretch row"):
            continue
        match = NOTE.fullmatch(note)
        if not match:
            raise StretchError(f"{path}: a stretch note that cannot be read: {note!r}")
        found[match["row"]] = (match["state"], match["text"])
    return found


def listed(pending):
    """Stretch row name to its reason, from the rows laven:stretch:NAME of the pending list."""
    path = Path(pending)
    if not path.is_file():
        raise StretchError(f"{path} is missing")
    rows = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if not key.startswith(PREFIX):
            continue
        name = key[len(PREFIX):]
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise StretchError(f"{path}: {key} names no single stretch row")
        rows[name] = reason.strip()
    return rows


def compare(runs, rows):
    """(report lines, failures) for the stretch rows of every run against the pending rows."""
    lines, failures = [], 0
    open_rows = set()
    for run, found in runs.items():
        for row, (state, text) in sorted(found.items()):
            if state in OPEN:
                open_rows.add(row)
                verdict = "listed" if row in rows else "FAIL not listed in signoff/pending"
                failures += row not in rows
            else:
                verdict = "ok"
            lines.append(f"{run:12} {row:28} {state}: {text} [{verdict}]")
    for row in sorted(set(rows) - open_rows):
        lines.append(f"{'pending':12} {PREFIX}{row} FAIL: no run missed this stretch row, so its line is dropped")
        failures += 1
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.stretch")
    parser.add_argument("reports", nargs="+", help="report.json of every signoff run")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list")
    arguments = parser.parse_args(argv)
    try:
        runs = {Path(report).parent.name: states(report) for report in arguments.reports}
        lines, failures = compare(runs, listed(arguments.pending))
    except StretchError as error:
        print(f"stretch: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"stretch: {failures} failing")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
