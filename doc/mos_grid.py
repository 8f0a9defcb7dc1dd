"""Types doc/mos_grid.md from a finished signoff run of laven_mos (python doc/mos_grid.py)."""

import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from laven.build import ROOT, load_grid
from laven.crossings import CrossingError, document_lines, kept_section

RUN = ROOT / "build" / "signoff" / "laven_mos"
LIMITS = ROOT / "signoff" / "laven_mos.limits.toml"
TARGET = ROOT / "doc" / "mos_grid.md"
ERROR_LINE = re.compile(r"^err_(\w+)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    pass


def corners(limits=LIMITS):
    return [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]


def cell_errors(log, names):
    """Signed drain-current error of each named cell in one run.log of the grid bench."""
    if not log.is_file():
        raise RunError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = ERROR_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{log}: no number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{log}: {line.strip()!r} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{log}: no error printed for {', '.join(missing)}")
    return found


def rows(run, cells, corner_names):
    report_path = run / "report.json"
    if not report_path.is_file():
        raise RunError(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    names = [cell["name"] for cell in cells]
    errors = {corner: cell_errors(run / "spec" / "grid" / corner / "run.log", names) for corner in corner_names}
    table = []
    for cell in cells:
        name = cell["name"]
        for figure in ("area_um2", "wiring_fF"):
            if f"{name}.{figure}" not in report["figures"]:
                raise RunError(f"{report_path}: figure {name}.{figure} is missing")
        by_corner = [errors[corner][name] for corner in corner_names]
        table.append({
            **cell,
            "area_um2": report["figures"][f"{name}.area_um2"],
            "wiring_fF": report["figures"][f"{name}.wiring_fF"],
            "errors": by_corner,
            "worst": max(by_corner, key=abs),
        })
    return report, table


def crossings_section(kept):
    return document_lines(
        "The grid bench also runs outside CI with `make crossings`, on the extracted cells, at five crossings of "
        "the operating range beyond the three corners above. They are ss at -40 C, ff at 125 C with VDD = 3.0 V, "
        "tt at 125 C with rppd bcs, and ss and ff at 27 C with the passive corners set against the MOS corner. The gamma bench "
        "is not run there, so the row gamma_arithmetic is held at the three corners only. The section below is "
        "typed by that run and kept when this document is typed again.",
        kept)


def markdown(report, table, corner_names, made, kept=None):
    lines = [
        "# laven_mos size grid",
        "",
        "The size grid holds each parameter of the MOS generator at its extremes. Every cell has its own "
        "pins D, G, S and B and is extracted with wire resistance. The error is the drain current of the "
        "extracted cell against the kit model of the same W, L and nf, at |Vgs| = 0.9 V and |Vds| = 1.65 V, "
        "positive where the drawn cell carries more current. The row drain_current holds its magnitude to 2 %.",
        "",
        "| cell | device | W (um) | finger (um) | L (um) | nf | gate | dummies | area (um2) | wiring (fF) | "
        + " | ".join(f"error {corner} (%)" for corner in corner_names) + " |",
        "|" + "---|" * (10 + len(corner_names)),
    ]
    for row in table:
        finger = row["w"] / row["nf"]
        lines.append(
            f"| {row['name']} | {row['device']} | {row['w']:g} | {finger:g} | {row['l']:g} | {row['nf']} | "
            f"{row['contacts']}-ended | {'yes' if row['dummies'] else 'no'} | {row['area_um2']:.2f} | "
            f"{row['wiring_fF']:.2f} | " + " | ".join(f"{value:+.3f}" for value in row["errors"]) + " |")
    worst = max(table, key=lambda row: abs(row["worst"]))
    lines += [
        "",
        f"The largest error is {worst['worst']:+.3f} % in {worst['name']}. The table comes from "
        f"`signoff run signoff/laven_mos.toml` (signoff {report['version']}, verdict {report['verdict']}) "
        f"of {made}, typed by doc/mos_grid.py.",
        "",
        *crossings_section(kept),
    ]
    return "\n".join(lines) + "\n"


def main():
    corner_names = corners()
    try:
        report, table = rows(RUN, load_grid().cells(), corner_names)
        kept = kept_section(TARGET)
    except (RunError, CrossingError) as error:
        print(f"mos_grid: {error}", file=sys.stderr)
        return 1
    made = datetime.date.fromtimestamp((RUN / "report.json").stat().st_mtime).isoformat()
    TARGET.write_text(markdown(report, table, corner_names, made, kept))
    return 0


if __name__ == "__main__":
    sys.exit(main())
