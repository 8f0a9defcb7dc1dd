"""python -m laven.checks: finger counts, ring, centroid, balance, latch-up and wide-metal checks on every built cell."""

import argparse
import sys
from pathlib import Path

from laven.build import ROOT, cell_scripts, load_grid, load_script, new_layout
from laven.checks import CheckError, centroid, fingers, latchup, ring, widemetal


def composite_records():
    """The record of every cell a cells/NAME/NAME.py script draws, drawn into a scratch layout."""
    records = {}
    for script in cell_scripts():
        _, record = load_script(script.relative_to(ROOT), script.stem).draw(new_layout())
        records[record.name] = record
    return records


def group_records():
    """The record of every amplifier group with devices, each drawn alone by cells/laven_opamp/groups.py."""
    groups = load_script("cells/laven_opamp/groups.py", "laven_opamp_groups")
    sized = groups.sizes()
    return {group.name: groups.draw(new_layout(), group, sized=sized)[1]
            for group in groups.GROUPS if group.kind in groups.MOS_KINDS}


def run(gds_folder, extracted_folder, netlist_folder, only_fingers=False, records=None):
    """Print a report line for each check of each cell; return the number of failures.

    Every cell is held to the schematic netlist of its name in `netlist_folder`. With
    `only_fingers` the finger counts alone run, on every cell that has a schematic there,
    and the ring, centroid and balance of each cell that `records` holds.
    """
    paths = sorted(Path(gds_folder).glob("*.gds"))
    if not paths:
        raise CheckError(f"no GDS in {gds_folder}; run make build first")
    schematics = fingers.subcircuits(netlist_folder)
    if only_fingers:
        finger_counts, composites = {}, dict(records or {})
    else:
        finger_counts = {cell["name"]: cell["nf"] for cell in load_grid().cells()}
        composites = composite_records()
    failures = 0
    for path in paths:
        name = path.stem
        try:
            netlist = Path(extracted_folder) / f"{name}.spice"
            if name not in schematics:
                raise CheckError(f"no schematic netlist in {netlist_folder} holds the subcircuit {name}")
            results = [] if only_fingers else latchup.measure(path) + widemetal.measure(path)
            if name in finger_counts:
                results.append(fingers.count(path, netlist, finger_counts[name]))
            results += fingers.compare(schematics[name], netlist, name)
            record = composites.get(name)
            if hasattr(record, "ring"):
                results.append(ring.check(path, kind=record.ring))
            if hasattr(record, "matched"):
                results.append(centroid.check(path, netlist, record.matched))
            if getattr(record, "balanced", None):  # a mirror of unequal devices names no pair
                results.append(centroid.balance(path, netlist, record.balanced))
        except CheckError as error:
            print(f"{name:16} ERROR {error}")
            failures += 1
            continue
        for result in results:
            print(result.line())
            failures += not result.passed
    expected = set(schematics) if only_fingers else set(finger_counts) | set(composites)
    missing = sorted(expected - {path.stem for path in paths})
    for name in missing:
        print(f"{name:16} ERROR no GDS in {gds_folder}")
    return failures + len(missing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.checks")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of built GDS files")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the netlists that signoff extract wrote")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"),
                        help="folder of the schematic netlists, one subcircuit a cell")
    parser.add_argument("--only-fingers", action="store_true",
                        help="count fingers alone, on every cell with a schematic in --netlists")
    parser.add_argument("--groups", action="store_true",
                        help="with --only-fingers, also the ring, centroid and balance of the amplifier groups")
    arguments = parser.parse_args(argv)
    if arguments.groups and not arguments.only_fingers:
        parser.error("--groups goes with --only-fingers")
    try:
        records = group_records() if arguments.groups else None
        failures = run(arguments.gds, arguments.extracted, arguments.netlists, arguments.only_fingers, records)
    except CheckError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 1
    print(f"checks: {failures} failing")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
