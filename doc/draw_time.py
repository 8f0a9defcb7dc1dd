"""Times the generators and the kit's PCells and types the draw time section of doc/opamp_design.md (python doc/draw_time.py)."""

import argparse
import json
import math
import os
import platform
import statistics
import subprocess
import sys
import time
from pathlib import Path

from laven import mos, tech
from laven.build import ROOT, load_grid, load_script, new_layout

DESIGN_DOC = load_script("doc/opamp_design.py", "opamp_design_doc")
PEER_DOC = load_script("doc/mos_peer.py", "mos_peer_doc")
RunError = DESIGN_DOC.RunError

SECTION = "draw time"
SCRIPT = "doc/draw_time.py"
TARGET = DESIGN_DOC.TARGET
FOLDER = ROOT / "build" / "drawtime"
REPEATS = 7

# Run by `klayout -zz -r`, which alone holds the kit's PCell library. Our generator is timed in the
# same process so that both sides run on the same Python and the same klayout.db.
KLAYOUT_SCRIPT = '''\
import json
import sys
import time

import pya

settings = json.loads(open(jobs).read())
sys.path.insert(0, settings["root"])
from laven import mos
from laven.build import new_layout

times = {"ours": {}, "pcell": {}}
for cell in settings["cells"]:
    times["ours"][cell["name"]] = []
    times["pcell"][cell["name"]] = []

for repeat in range(settings["repeats"]):
    for cell in settings["cells"]:
        start = time.perf_counter()
        layout = new_layout()
        drawn, _ = mos.draw(layout, cell["name"], **cell["parameters"])
        times["ours"][cell["name"]].append(time.perf_counter() - start)
        if drawn.bbox().empty():
            raise RuntimeError(f"mos.draw drew nothing for {cell['name']}")
        layout._destroy()

    for cell in settings["cells"]:
        start = time.perf_counter()
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        drawn = layout.create_cell(cell["pcell"], "SG13_dev", cell["pcell_parameters"])
        times["pcell"][cell["name"]].append(time.perf_counter() - start)
        if drawn is None or drawn.bbox().empty():
            raise RuntimeError(f"the PCell {cell['pcell']} of SG13_dev drew nothing for {cell['name']}")
        layout._destroy()

times["python"] = sys.version.split()[0]
times["klayout"] = pya.Application.instance().version()
with open(settings["result"], "w") as handle:
    json.dump(times, handle)
'''


# OUR GENERATORS IN THIS PROCESS
def time_groups(repeats):
    """Seconds of each repeat of drawing every amplifier group, each into its own layout."""
    groups = DESIGN_DOC.GROUPS
    sized = groups.sizes()
    totals = []
    for _ in range(repeats):
        start = time.perf_counter()
        for group in groups.GROUPS:
            groups.draw(new_layout(), group, sized=sized)
        totals.append(time.perf_counter() - start)
    return totals


def time_grid(cells, repeats):
    totals = []
    for _ in range(repeats):
        start = time.perf_counter()
        for cell in cells:
            mos.draw(new_layout(), **cell)
        totals.append(time.perf_counter() - start)
    return totals


# GRID AND PCELLS IN KLAYOUT
def klayout_jobs(cells, repeats, result):
    return {
        "root": str(ROOT),
        "repeats": repeats,
        "result": str(result),
        "cells": [{
            "name": cell["name"],
            "parameters": {key: value for key, value in cell.items() if key != "name"},
            "pcell": PEER_DOC.PCELLS[cell["device"]],
            "pcell_parameters": PEER_DOC.pcell_parameters(cell),
        } for cell in cells],
    }


def read_result(path, names, repeats):
    """The times of the KLayout run, checked to hold `repeats` finite times a side for every cell."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the KLayout run wrote no result {path}")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise RunError(f"the result {path} cannot be read: {error}") from None
    if not isinstance(found, dict) or not all(isinstance(found.get(key), str) for key in ("python", "klayout")):
        raise RunError(f"the result {path} names no Python and KLayout version")
    for side in ("ours", "pcell"):
        times = found.get(side)
        if not isinstance(times, dict):
            raise RunError(f"the result {path} holds no {side} times")
        for name in names:
            values = times.get(name)
            if (not isinstance(values, list) or len(values) != repeats
                    or not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                               for value in values)):
                raise RunError(f"the result {path} does not hold {repeats} {side} times of {name}")
    return found


def time_in_klayout(cells, repeats, folder=FOLDER):
    folder.mkdir(parents=True, exist_ok=True)
    jobs, script, result, log = (folder / name for name in ("jobs.json", "time.py", "result.json", "klayout.log"))
    result.unlink(missing_ok=True)
    jobs.write_text(json.dumps(klayout_jobs(cells, repeats, result), indent=1))
    script.write_text(KLAYOUT_SCRIPT)
    try:
        run = subprocess.run(["klayout", "-zz", "-rd", f"jobs={jobs}", "-r", str(script)],
                             env=PEER_DOC.klayout_environment(), capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise RunError("klayout is not on PATH") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"klayout exited with {run.returncode}; see {log}")
    return read_result(result, [cell["name"] for cell in cells], repeats)


# TABLE
def repeat_totals(times, names):
    """The sum over the cells of each repeat."""
    return [sum(values) for values in zip(*(times[name] for name in names))]


def run_line(command, date, cores, python, klayout):
    return (f"Typed by `{command}` on {date}, on a machine with {cores} cores that other jobs shared, so the times "
            f"are noisy. The groups were timed in this project's Python {python}, the grid and the PCells in one "
            f"`klayout -zz` process ({klayout['klayout']}, Python {klayout['python']}).")


def table(cells, groups, grid, klayout, repeats, run):
    """The section's body: medians of the whole sets, then the grid cell by cell in its own order."""
    names = [cell["name"] for cell in cells]
    ours = statistics.median(repeat_totals(klayout["ours"], names))
    pcells = statistics.median(repeat_totals(klayout["pcell"], names))
    lines = [
        f"| drawn | process | cells | median of {repeats} (ms) |",
        "|---|---|---|---|",
        f"| amplifier groups, LAVEN generators | project Python | {len(DESIGN_DOC.GROUPS.GROUPS)} | "
        f"{statistics.median(groups) * 1e3:.1f} |",
        f"| size grid, laven.mos | project Python | {len(cells)} | {statistics.median(grid) * 1e3:.1f} |",
        f"| size grid, laven.mos | KLayout | {len(cells)} | {ours * 1e3:.1f} |",
        f"| size grid, SG13_dev PCells | KLayout | {len(cells)} | {pcells * 1e3:.1f} |",
        "",
        f"In the KLayout process laven.mos took {ours / pcells:.2f} times the PCells' time over the size grid.",
        "",
        "| cell | device | W (um) | L (um) | nf | laven.mos (ms) | PCell (ms) | ratio |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        own = statistics.median(klayout["ours"][cell["name"]])
        peer = statistics.median(klayout["pcell"][cell["name"]])
        lines.append(f"| {cell['name']} | {PEER_DOC.PCELLS[cell['device']]} | {cell['w']:g} | {cell['l']:g} | "
                     f"{cell['nf']} | {own * 1e3:.2f} | {peer * 1e3:.2f} | {own / peer:.2f} |")
    lines += ["", run]
    return "\n".join(lines)


def date():
    try:
        found = subprocess.run(["date"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise RunError("date is not on PATH") from None
    if found.returncode != 0 or not found.stdout.strip():
        raise RunError(f"date printed {(found.stdout + found.stderr).strip()!r}")
    return found.stdout.strip()


def type_into(target, body):
    target = Path(target)
    if not target.is_file():
        raise RunError(f"{target} is missing")
    target.write_text(DESIGN_DOC.fill(target.read_text(), SECTION, body, SCRIPT))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/draw_time.py")
    parser.add_argument("target", nargs="?", default=str(TARGET), help="document with the draw time markers")
    parser.add_argument("--repeats", type=int, default=REPEATS, help="repeats of each side, whose median is typed")
    parser.add_argument("--command", default="python doc/draw_time.py", help="the command named in the table")
    arguments = parser.parse_args(argv)
    if arguments.repeats < 1:
        parser.error("--repeats must be at least 1")
    try:
        cells = load_grid().cells()
        groups = time_groups(arguments.repeats)
        grid = time_grid(cells, arguments.repeats)
        klayout = time_in_klayout(cells, arguments.repeats)
        run = run_line(arguments.command, date(), os.cpu_count(), platform.python_version(), klayout)
        body = table(cells, groups, grid, klayout, arguments.repeats, run)
        print(body)
        type_into(arguments.target, body)
    except (RunError, mos.MosError, tech.KitError) as error:
        print(f"draw_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
