"""Gate fingers of a drawn device against its nf, from the extracted netlist and from the GDS."""

import argparse
import sys
from dataclasses import dataclass

from laven.checks import CheckError, base_net, instances, load, region, trace

GATE_NET = "G"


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


def count(gds, netlist, nf, cell=None):
    layout, top = load(gds, cell)
    active, dummies = netlist_devices(netlist, top.name)
    on_gate, _ = drawn_gates(layout, top)
    return FingerCount(top.name, nf, active, on_gate, dummies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.checks.fingers")
    parser.add_argument("gds", help="GDS of the cell")
    parser.add_argument("netlist", help="netlist that signoff extract wrote for the cell")
    parser.add_argument("--nf", type=int, required=True, help="drawn finger count")
    parser.add_argument("--cell", help="cell name, when the GDS holds more than one top cell")
    arguments = parser.parse_args(argv)
    try:
        result = count(arguments.gds, arguments.netlist, arguments.nf, arguments.cell)
    except CheckError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    print(result.line())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
