"""python -m laven mos DEVICE ...: draw one device into a GDS file."""

import argparse
import sys
from pathlib import Path

from laven import build, mos, tech


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("mos", help="one sg13_hv MOS device")
    draw.add_argument("device", help="nmos or pmos")
    draw.add_argument("--w", type=float, required=True, help="total width, um")
    draw.add_argument("--l", type=float, required=True, help="gate length, um")
    draw.add_argument("--nf", type=int, default=1, help="number of gate fingers")
    draw.add_argument("--contacts", default="one", help="gate contacted on one or two ends")
    draw.add_argument("--dummies", action="store_true", help="one dummy finger at each end")
    draw.add_argument("--no-tie", action="store_true", help="leave out the body tie; the cell then needs a ring or tie beside it for LU.a and LU.b")
    draw.add_argument("--name", default="mos", help="cell name")
    draw.add_argument("-o", "--output", required=True, help="GDS file to write")
    arguments = parser.parse_args(argv)
    try:
        record = build.write_mos(Path(arguments.output), arguments.name, device=arguments.device,
                                 w=arguments.w, l=arguments.l, nf=arguments.nf,
                                 contacts=arguments.contacts, dummies=arguments.dummies,
                                 tie=not arguments.no_tie)
    except (mos.MosError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    dummies = f", dummies on {'/'.join(record.dummy_nets)}" if record.dummy_nets else ""
    print(f"{arguments.output}: {record.model} w={record.w:g}u l={record.l:g}u nf={record.nf}{dummies}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
