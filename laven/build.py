"""python -m laven.build: every GDS and schematic netlist of the project from source, into build/."""

import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

from laven import mos, tech, xschem

ROOT = Path(__file__).resolve().parent.parent


def load_script(relative, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_grid():
    return load_script("cells/mos_grid/grid.py", "mos_grid")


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


def build_grid(out):
    """Every grid cell's GDS, and the grid netlist and bench typed again beside them for [[rebuilt]]."""
    grid = load_grid()
    records = []
    for cell in grid.cells():
        parameters = {key: value for key, value in cell.items() if key != "name"}
        records.append(write_mos(out / "gds" / f"{cell['name']}.gds", cell["name"], **parameters))
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    (out / "netlist" / "mos_grid.spice").write_text(grid.netlist(records))
    (out / "benches").mkdir(parents=True, exist_ok=True)
    (out / "benches" / "grid.sp").write_text(load_script("benches/grid.py", "grid_bench").deck(grid.cells()))
    return records


def cell_scripts():
    """Every cells/NAME/NAME.py, the script that draws the cell NAME."""
    return sorted(path for path in (ROOT / "cells").glob("*/*.py") if path.stem == path.parent.name)


def build_cells(out):
    """The GDS of every drawn cell, and the netlist of its xschem schematic."""
    records = []
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for script in cell_scripts():
        layout = new_layout()
        cell, record = load_script(script.relative_to(ROOT), script.stem).draw(layout)
        layout.write(str(out / "gds" / f"{cell.name}.gds"))
        records.append(record)
    xschem.netlist_all(schematics(), out / "netlist")
    return records


def schematics():
    """Every cell with a schematic cells/NAME/NAME.sch, drawn or not yet drawn."""
    return sorted(path.stem for path in (ROOT / "cells").glob("*/*.sch") if path.stem == path.parent.name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.build")
    parser.add_argument("--out", default=str(ROOT / "build"), help="build folder")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    records = build_grid(out)
    print(f"{len(records)} grid cells written to {out / 'gds'}")
    cells = build_cells(out)
    print(f"{len(cells)} composite cells written to {out / 'gds'}, {len(schematics())} schematics to {out / 'netlist'}")


if __name__ == "__main__":
    sys.exit(main())
