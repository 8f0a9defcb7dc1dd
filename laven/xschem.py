"""SPICE netlists of the cell schematics, written by xschem in batch mode for LVS."""

import os
import re
import subprocess
from pathlib import Path

from laven import tech

CELLS = Path(__file__).resolve().parent.parent / "cells"
XSCHEMRC = "libs.tech/xschem/xschemrc"

# Undo buffer in memory: runs started in the same second otherwise clash on disk and exit 1
SETTINGS = "set undo_type memory; set top_is_subckt 1"


class XschemError(RuntimeError):
    pass


def xschemrc():
    path = tech.kit_root() / XSCHEMRC
    if not path.is_file():
        raise XschemError(f"the kit's xschemrc {path} is missing")
    return path


def sources(cell_folder):
    """The schematic and symbol of the cell whose folder is `cell_folder`, named after the folder."""
    folder = Path(cell_folder).resolve()
    schematic = folder / f"{folder.name}.sch"
    symbol = folder / f"{folder.name}.sym"
    if not schematic.is_file():
        raise XschemError(f"the schematic {schematic} is missing")
    if not symbol.is_file():
        raise XschemError(f"the symbol {symbol} is missing; xschem takes the subcircuit's pin order from it")
    return schematic, symbol


def subckt(text, cell):
    """The pins of `.subckt cell` in `text`; an error when the subcircuit is absent, empty of pins or cut off."""
    lines = [line.split() for line in text.splitlines()]
    heads = [index for index, words in enumerate(lines) if words[:2] == [".subckt", cell]]
    if not heads:
        raise XschemError(f"the netlist has no .subckt {cell}")
    pins = lines[heads[0]][2:]
    if not pins:
        raise XschemError(f".subckt {cell} has no pins")
    if not any(words[:1] == [".ends"] for words in lines[heads[0]:]):
        raise XschemError(f".subckt {cell} has no .ends; the netlist is cut off")
    return pins


def netlist(cell_folder, out_path):
    """Write the cell of `cell_folder` as a SPICE subcircuit into `out_path`; return the netlist text."""
    schematic, _ = sources(cell_folder)
    cell = schematic.stem
    out_path = Path(out_path).resolve()
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.unlink(missing_ok=True)

    (Path.home() / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, PDK=tech.KIT)
    command = ["xschem", "-r", "-n", "-s", "-q", "-x",
               "--rcfile", str(xschemrc()), "--tcl", SETTINGS,
               "-o", str(out_path.parent), "-N", out_path.name, str(schematic)]
    try:
        result = subprocess.run(command, cwd=out_path.parent, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise XschemError("xschem is not on PATH") from None

    if result.returncode != 0:
        messages = [line for line in result.stderr.splitlines() if re.search(r"error|warning|not found|unable", line, re.I)]
        raise XschemError(f"xschem exited {result.returncode} on {schematic}: " + ("; ".join(messages) or "no message"))
    if not out_path.is_file():
        raise XschemError(f"xschem wrote no netlist for {schematic}")
    text = out_path.read_text()
    subckt(text, cell)
    return text


def netlist_all(cells, out_folder, cells_folder=CELLS):
    """Netlist each cell of `cells` from `cells_folder`/<cell> into `out_folder`/<cell>.spice; return the paths."""
    paths = []
    for cell in cells:
        path = Path(out_folder) / f"{cell}.spice"
        netlist(Path(cells_folder) / cell, path)
        paths.append(path)
    return paths
