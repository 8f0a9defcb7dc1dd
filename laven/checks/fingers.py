"""Gate fingers of drawn devices against the schematic's ng and w/ng, from the extracted netlist and the GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from laven.checks import CheckError, base_net, instances, load, region, trace

GATE_NET = "G"
WIDTH_TOLERANCE = 0.5e-3  # um; drawn finger widths lie on the 5 nm grid


@dataclass
class FingerCount:
    cell: str
    nf: int
    netlist: int
    gds: int
    dummies: int

    @property
    def passed(self):
        return self.netlist == self.nf and self.gds == self.nf

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.cell:16} fingers  {verdict} nf {self.nf}, extracted {self.netlist}, drawn {self.gds}, "
                f"{self.dummies} dummies skipped")


# EXTRACTED NETLIST
def netlist_devices(path, cell):
    """(active fingers, dummies) of the subcircuit `cell`; a dummy has gate, source and drain on one net."""
    active = dummies = 0
    for device in instances(path, cell):
        if base_net(device.drain) == base_net(device.gate) == base_net(device.source):
            dummies += device.multiplier
        else:
            active += device.multiplier
    return active, dummies


# DRAWN GATES
def drawn_gates(layout, cell, gate_net=GATE_NET):
    """Gate fingers (GatPoly over Activ) whose poly reaches the labelled gate net."""
    extractor, layers = trace(layout, cell)
    gates = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    on_gate = 0
    for polygon in gates.each():
        inside = polygon.bbox().center()
        if not polygon.inside(inside):
            raise CheckError(f"{cell.name}: gate finger {polygon} is not a rectangle")
        net = extractor.probe_net(layers["GatPoly"], inside)
        if net is not None and net.name == gate_net:
            on_gate += 1
    return on_gate, gates.count()


# EVERY DEVICE AGAINST THE SCHEMATIC
# LVS merges parallel fingers, so a layout of 8 fingers passes against ng = 10 at the same W.
# Each extracted finger is given to the schematic device with its gate and its pair of
# diffusion nets; devices of the schematic on the same three nets are taken together.

@dataclass
class DeviceFingers:
    cell: str
    devices: str  # schematic names, or "none" for fingers that no device of the schematic has
    nets: str  # gate: drain and source
    nf: int  # fingers in the schematic, ng times m
    extracted: int
    widths: tuple  # um, each finger of the schematic, sorted
    extracted_widths: tuple  # um, each extracted finger, sorted

    @property
    def passed(self):
        if self.devices == "none" or self.extracted != self.nf:
            return False
        return all(abs(drawn - wanted) <= WIDTH_TOLERANCE for drawn, wanted in zip(self.extracted_widths, self.widths))

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        wanted = "/".join(f"{width:g}" for width in sorted(set(self.widths))) or "-"
        drawn = "/".join(f"{width:g}" for width in sorted(set(self.extracted_widths))) or "-"
        return (f"{self.cell:16} fingers  {verdict} {self.devices} ({self.nets}): ng {self.nf} of {wanted} um, "
                f"extracted {self.extracted} of {drawn} um")


@dataclass
class NoDevice:
    cell: str
    passed: bool = True

    def line(self):
        return f"{self.cell:16} fingers  not applicable: no MOS device in the schematic or the extraction"


def fingers_of(device, path):
    """(key, finger count, finger width in um) of a netlist line; the key is the gate and the diffusion nets."""
    split = 1
    for key in ("ng", "nf"):
        if key in device.parameters:
            split *= int(device.parameters[key])
    width = device.size("w", path) * 1e6 / split
    nets = sorted(base_net(net).lower() for net in (device.drain, device.source))
    return (base_net(device.gate).lower(), *nets), device.multiplier, round(width, 6)


def compare(schematic, extracted, cell):
    """A DeviceFingers for every set of schematic devices on one gate and diffusion pair, dummies skipped."""
    wanted, names = {}, {}
    for device in instances(schematic, cell):
        key, count, width = fingers_of(device, schematic)
        wanted.setdefault(key, []).extend([width] * count)
        names.setdefault(key, []).append(device.name)
    drawn = {}
    for device in instances(extracted, cell):
        if base_net(device.drain) == base_net(device.gate) == base_net(device.source):
            continue
        key, count, width = fingers_of(device, extracted)
        drawn.setdefault(key, []).extend([width] * count)
    if not wanted and not drawn:
        return [NoDevice(cell)]
    results = []
    for key in sorted(set(wanted) | set(drawn)):
        gate, first, second = key
        results.append(DeviceFingers(cell, "+".join(names.get(key, ["none"])), f"{gate}: {first} {second}",
                                     len(wanted.get(key, [])), len(drawn.get(key, [])),
                                     tuple(sorted(wanted.get(key, []))), tuple(sorted(drawn.get(key, [])))))
    return results


def subcircuits(folder):
    """Every subcircuit name of the netlists in `folder`, to its file."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                found[words[1]] = path
    return found


def count(gds, netlist, nf, cell=None):
    layout, top = load(gds, cell)
    active, dummies = netlist_devices(netlist, top.name)
    on_gate, _ = drawn_gates(layout, top)
    return FingerCount(top.name, nf, active, on_gate, dummies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.checks.fingers")
    parser.add_argument("gds", help="GDS of the cell")
    parser.add_argument("netlist", help="netlist that signoff extract wrote for the cell")
    parser.add_argument("--nf", type=int, help="fingers on the gate G, counted in the GDS too (grid cells)")
    parser.add_argument("--schematic", help="schematic netlist: every device's ng and w/ng against the extraction")
    parser.add_argument("--cell", help="cell name, when the GDS holds more than one top cell")
    arguments = parser.parse_args(argv)
    if arguments.nf is None and arguments.schematic is None:
        parser.error("give --nf, --schematic or both")
    try:
        results = []
        if arguments.nf is not None:
            results.append(count(arguments.gds, arguments.netlist, arguments.nf, arguments.cell))
        if arguments.schematic is not None:
            _, top = load(arguments.gds, arguments.cell)
            results += compare(arguments.schematic, arguments.netlist, top.name)
    except CheckError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
