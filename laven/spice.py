"""ngspice runs on the kit's models, for studies and tests outside signoff."""

import math
import os
import re
import subprocess
from pathlib import Path

from laven import tech

MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def header(process="tt", temp=27, vdd=3.3):
    if process not in MOS_SECTIONS:
        raise SpiceError(f"process {process!r} is unknown; the legal ones are {', '.join(MOS_SECTIONS)}")
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    return (f".lib {models / 'cornerMOShv.lib'} {MOS_SECTIONS[process]}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n")


def spiceinit():
    osdi = tech.kit_root() / "libs.tech" / "ngspice" / "osdi"
    models = "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    return "set num_threads=1\n" + models


def run(deck, folder, includes=(), process="tt", temp=27, vdd=3.3):
    """Run `deck` (text with a title line) in `folder` on one thread; return ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    title, _, body = deck.partition("\n")
    text = title + "\n" + header(process, temp, vdd)
    text += "".join(f".include {Path(path).resolve()}\n" for path in includes)
    (folder / "run.sp").write_text(text + body)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    return output


def passive_libraries(res="typ", cap="typ"):
    """The kit's rppd and MIM corner sections, which signoff adds to a bench itself."""
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    return f".lib {models / 'cornerRES.lib'} res_{res}\n.lib {models / 'cornerCAP.lib'} cap_{cap}\n"


def run_bench(deck, folder, cells, res="typ", cap="typ", **corner):
    """Run a bench deck on the cell netlist `cells` (text) as signoff would, with the passive corners added."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(cells)
    title, _, body = deck.partition("\n")
    return run(title + "\n" + passive_libraries(res, cap) + body, folder, includes=[path], **corner)


def figures(output):
    """Every `name = number` line of an ngspice output; a value that is not a finite number is an error."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is not finite: {line.strip()!r}")
        found[name] = number
    return found


def errors(output):
    return [line.strip() for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
