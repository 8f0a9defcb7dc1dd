"""Types cells/laven_opamp/laven_opamp.sch from the sizing table (python cells/laven_opamp/schematic.py)."""

import sys
from pathlib import Path

from laven import views

HERE = Path(__file__).resolve().parent
TARGET = HERE / "laven_opamp.sch"
PORTS = [("inp", "in"), ("inn", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")]


def text(rows, passives, title):
    """The whole schematic: ports, then every device and passive, each pin labelled with its net."""
    devices = [dict(row, kind="mos") for row in rows] + list(passives)
    return views.schematic(title, PORTS, devices)


def main():
    from laven.build import load_script

    design = load_script("cells/laven_opamp/design.py", "laven_opamp_design")
    rows = design.sized()
    TARGET.write_text(text(rows, design.drawn_passives(), design.TITLE))
    print(f"{len(rows)} devices and {len(design.drawn_passives())} passive devices typed into {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
