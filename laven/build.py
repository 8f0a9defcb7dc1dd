"""python -m laven.build: every GDS of the project from source, into build/."""

import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

from laven import mos, tech

ROOT = Path(__file__).resolve().parent.parent


def load_grid():
    spec = importlib.util.spec_from_file_location("mos_grid", ROOT / "cells" / "mos_grid" / "grid.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def write_mos(path, name, **parameters):
    """Draw one device and write it to `path`; nothing is written when the parameters are illegal."""
    layout = new_layout()
    cell, record = mos.draw(layout, name, **parameters)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return record


def build_grid(folder):
    records = []
    for cell in load_grid().cells():
        parameters = {key: value for key, value in cell.items() if key != "name"}
        records.append(write_mos(folder / f"{cell['name']}.gds", cell["name"], **parameters))
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.build")
    parser.add_argument("--out", default=str(ROOT / "build"), help="build folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out) / "gds"
    records = build_grid(folder)
    print(f"{len(records)} grid cells written to {folder}")


if __name__ == "__main__":
    sys.exit(main())
