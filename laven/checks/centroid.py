"""Common centroid, finger orientation and balance of matched devices, from the GDS and the extracted netlist."""

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as kdb

from laven import tech
from laven.checks import NUMBER, SCALES, CheckError, base_net, instances, load, region, trace

UNLABELLED = "?"

# NETS
# A finger's gate net is the net of its poly; the nets left and right of it are those
# of the diffusion there, traced through its contacts and the metals above. A
# labelled net is known by its label, in the GDS and in the netlist alike. An
# unlabelled one, such as a cascode's middle node, is known by what it joins: the
# gate and the far diffusion net of each finger beside it, and the diffusion nets of
# each finger it gates, with "?" for a further unlabelled net. So fingers in series
# whose middle diffusions are separate nodes, one a finger, still make one device.


@dataclass
class Finger:
    x: float  # nm, centre
    y: float
    area: float  # nm2
    gate: object  # a label, or a tuple for an unlabelled net
    left: object
    right: object
    span: tuple = ()  # (bottom, top) of the gate in nm; fingers of one row share it

    @property
    def dummy(self):
        return self.gate == self.left == self.right


@dataclass
class Member:
    """A device of a matched group."""

    name: str  # its key, as written on the command line
    device: tuple  # (gate, {drain, source})
    fingers: list
    left: int  # fingers with the source on the left


@dataclass
class Offset:
    first: str
    second: str
    dx: float  # nm, centroid of the second less that of the first
    dy: float

    @property
    def size(self):
        return max(abs(self.dx), abs(self.dy))


@dataclass
class CentroidResult:
    cell: str
    grid: int  # nm
    offsets: list = field(default_factory=list)
    sources: dict = field(default_factory=dict)  # key to (fingers with the source on the left, fingers)
    unequal: list = field(default_factory=list)  # groups whose fingers face unequally

    @property
    def worst(self):
        return max(self.offsets, key=lambda offset: offset.size)

    @property
    def passed(self):
        return self.worst.size <= self.grid + 1e-6 and not self.unequal

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        worst = self.worst
        text = (f"{self.cell:16} centroid {verdict} worst offset {worst.size:.1f} nm (dx {worst.dx:+.1f}, "
                f"dy {worst.dy:+.1f}) between {worst.first} and {worst.second} against max {self.grid} nm; ")
        if not self.unequal:
            return text + "orientation alike in every group"
        return text + "orientation unequal: " + "; ".join(self.unequal)


# KEYS
def parse_key(text):
    """"INP:DA" as ("INP", "DA"); "REF:CASC:OUT" as ("REF", ("CASC", "OUT")), the drain being the source of CASC:OUT."""
    parts = text.split(":")
    if len(parts) < 2 or not all(parts):
        raise CheckError(f"device key {text!r} is not GATE:DRAIN")
    key = (parts[-2], parts[-1])
    for gate in reversed(parts[:-2]):
        key = (gate, key)
    return key


def key_text(key):
    gate, drain = key
    return f"{gate}:{drain if isinstance(drain, str) else key_text(drain)}"


def checked_key(key):
    if isinstance(key, str):
        return parse_key(key)
    if not (isinstance(key, tuple) and len(key) == 2 and isinstance(key[0], str)):
        raise CheckError(f"device key {key!r} is not (gate, drain)")
    gate, drain = key
    if isinstance(drain, str):
        return (gate, parse_key(drain)) if ":" in drain else key
    return gate, checked_key(drain)


# UNLABELLED NETS
def describe(triples):
    """Each unlabelled net of the (gate, diffusion, diffusion) triples mapped to what it joins."""
    def label(net):
        return net if isinstance(net, str) else UNLABELLED

    joins = defaultdict(set)
    for gate, first, second in triples:
        for net, other in ((first, second), (second, first)):
            if not isinstance(net, str):
                joins[net].add(("beside", label(gate), label(other)))
        if not isinstance(gate, str):
            joins[gate].add(("gates",) + tuple(sorted((label(first), label(second)))))
    return {net: tuple(sorted(entries)) for net, entries in joins.items()}


def signatures(triples):
    """(gate, {diffusion nets}) of each triple, unlabelled nets replaced by what they join."""
    names = describe(triples)
    known = [tuple(names.get(net, net) for net in triple) for triple in triples]
    return [(gate, frozenset((first, second))) for gate, first, second in known], names


def shown(net):
    return net if isinstance(net, str) else "an unlabelled net"


# DRAWN FINGERS
def drawn_fingers(layout, top):
    """(fingers, labels): every gate finger (GatPoly over Activ) with its nets, and every net label of the cell."""
    # one circuit, so that every probe answers with a net of the top cell
    top.flatten(True)
    extractor, layers = trace(layout, top, diffusion=True)
    gates = (region(top, "GatPoly") & region(top, "Activ")).merged()
    if gates.is_empty():
        raise CheckError(f"{top.name} has no gate finger")

    nm = layout.dbu * 1000
    fingers = []
    for polygon in gates.each():
        box = polygon.bbox()
        x, y = (box.left + box.right) / 2 * nm, (box.bottom + box.top) / 2 * nm
        where = f"({x / 1000:.3f}, {y / 1000:.3f}) um"
        if not polygon.is_box():
            raise CheckError(f"{top.name}: the gate finger at {where} is not a rectangle")
        middle = (box.bottom + box.top) // 2
        probes = [("gate", layers["GatPoly"], kdb.Point((box.left + box.right) // 2, middle)),
                  ("left", layers["diffusion"], kdb.Point(box.left - 1, middle)),
                  ("right", layers["diffusion"], kdb.Point(box.right + 1, middle))]
        nets = []
        for side, layer, point in probes:
            net = extractor.probe_net(layer, point)
            if net is None:
                raise CheckError(f"{top.name}: the gate finger at {where} has no diffusion on its {side}; "
                                 f"the check reads rows of vertical fingers")
            nets.append(net.name or ("drawn", net.cluster_id))
        fingers.append(Finger(x, y, box.area() * nm * nm, *nets, span=(box.bottom * nm, box.top * nm)))

    circuit = extractor.netlist().circuit_by_name(top.name)
    labels = {part for net in circuit.each_net() for part in net.name.split(",") if part}
    return fingers, labels


# EXTRACTED FINGERS
def extracted_fingers(path, cell, labels):
    """((gate, drain, source), multiplier) of each line but the dummies; names the GDS lacks are unlabelled nets."""
    found = []
    for device in instances(path, cell):
        nets = [base_net(net) for net in (device.gate, device.drain, device.source)]
        if nets[0] == nets[1] == nets[2]:
            continue
        found.append((tuple(net if net in labels else ("extracted", net) for net in nets), device.multiplier))
    return found


# DEVICES
def devices(fingers, lines):
    """Fingers of each device, a device being (gate, {drain, source}); raises when the GDS and the netlist disagree."""
    active = [finger for finger in fingers if not finger.dummy]
    drawn, names = signatures([(finger.gate, finger.left, finger.right) for finger in active])
    extracted, _ = signatures([triple for triple, _ in lines])
    counts = defaultdict(int)
    for signature, (_, multiplier) in zip(extracted, lines):
        counts[signature] += multiplier

    found = defaultdict(list)
    for finger, signature in zip(active, drawn):
        if signature not in counts:
            nets = " and ".join(sorted(map(shown, signature[1])))
            raise CheckError(f"the finger at ({finger.x / 1000:.3f}, {finger.y / 1000:.3f}) um, "
                             f"gate {shown(signature[0])} on {nets}, is no device of the netlist")
        found[signature].append(finger)
    for signature, count in counts.items():
        if len(found[signature]) != count:
            nets = " and ".join(sorted(map(shown, signature[1])))
            raise CheckError(f"the device of gate {shown(signature[0])} on {nets} has {len(found[signature])} "
                             f"fingers drawn and {count} extracted")
    return found, names


def resolve(key, found):
    """(device, drain, source) of the device a key names."""
    gate, drain = key
    if not isinstance(drain, str):
        _, _, drain = resolve(drain, found)
    matches = [device for device in found if device[0] == gate and drain in device[1]]
    if not matches:
        raise CheckError(f"no device of gate {gate} on {shown(drain)} in the netlist (key {key_text(key)})")
    if len(matches) > 1:
        raise CheckError(f"{len(matches)} devices of gate {gate} on {shown(drain)} (key {key_text(key)})")
    device = matches[0]
    sources = device[1] - {drain}
    if len(sources) != 1:
        raise CheckError(f"device {key_text(key)} has its source on its drain")
    return device, drain, next(iter(sources))


def centroid(fingers):
    """(x, y) in nm, each finger weighted by its gate area."""
    area = sum(finger.area for finger in fingers)
    return (sum(finger.x * finger.area for finger in fingers) / area,
            sum(finger.y * finger.area for finger in fingers) / area)


# CHECK
# Devices of unequal size, such as a 1:N mirror, compare their orientation as the
# share of their fingers with the source on the left.
def check(gds, netlist, groups, cell=None):
    """Centroids and orientation of each group of matched devices, a device keyed as (gate net, drain net)."""
    groups = [tuple(checked_key(key) for key in group) for group in groups]
    if not groups:
        raise CheckError("no group of matched devices given")
    for group in groups:
        if len(group) < 2:
            raise CheckError(f"group {', '.join(map(key_text, group))} names fewer than two devices")

    layout, top = load(gds, cell)
    fingers, labels = drawn_fingers(layout, top)
    found, names = devices(fingers, extracted_fingers(netlist, top.name, labels))
    result = CentroidResult(top.name, tech.grid_nm())

    for group in groups:
        members = []
        for key in group:
            device, _, source = resolve(key, found)
            own = found[device]
            left = sum(1 for finger in own if names.get(finger.left, finger.left) == source)
            members.append(Member(key_text(key), device, own, left))
            result.sources[key_text(key)] = (left, len(own))
        if len({member.device for member in members}) < len(members):
            raise CheckError(f"group {', '.join(member.name for member in members)} names one device twice")

        # centroids
        for first, second in combinations(members, 2):
            (x1, y1), (x2, y2) = centroid(first.fingers), centroid(second.fingers)
            result.offsets.append(Offset(first.name, second.name, x2 - x1, y2 - y1))

        # orientation
        lead = members[0]
        if any(member.left * len(lead.fingers) != lead.left * len(member.fingers) for member in members[1:]):
            result.unequal.append(", ".join(f"{member.name} source left in {member.left} of {len(member.fingers)}"
                                            for member in members))
    return result


# BALANCE
# Magic keeps the diffusion of each finger on its own terminal: a strip between two fingers
# is halved, an end strip goes whole to its finger. A finger with source and drain on one
# net keeps one side only and reads 0 on the other, so a dummy counts the strip on its left.
# ext2spice writes a figure to five decimals of its SI prefix, after a C float.
FIGURES = {"area": ("ad", "as", 1e12, "um2"), "perimeter": ("pd", "ps", 1e6, "um")}
FLOAT = 2.0 ** -24  # relative rounding of a C float


@dataclass
class Total:
    value: float = 0.0  # um2 or um
    bound: float = 0.0  # how far the written figures can lie from Magic's own, summed


@dataclass
class Comparison:
    first: str
    second: str
    figure: str  # "drain area", "source perimeter", "row ends" and so on
    values: tuple  # of the first and of the second
    tolerance: float
    unit: str = ""

    @property
    def difference(self):
        return self.values[1] - self.values[0]

    @property
    def passed(self):
        return abs(self.difference) <= self.tolerance + 1e-9

    @property
    def excess(self):
        """The difference as a multiple of the tolerance."""
        if self.tolerance > 0:
            return abs(self.difference) / self.tolerance
        return math.inf if self.difference else 0.0

    def text(self):
        if self.figure == "row ends":
            return (f"row ends of {self.first} {self.values[0]} and {self.second} {self.values[1]}, "
                    f"difference {self.difference:+d} against max 0")
        difference = round(self.difference, 9) + 0.0  # no "-0.00000" from rounding noise
        return (f"{self.figure} of {self.first} {self.values[0]:.5f} and {self.second} {self.values[1]:.5f} "
                f"{self.unit}, difference {difference:+.5f} {self.unit} against max {self.tolerance:.5f}")


@dataclass
class BalanceResult:
    cell: str
    comparisons: list = field(default_factory=list)

    @property
    def worst(self):
        return max(self.comparisons, key=lambda comparison: comparison.excess)

    @property
    def passed(self):
        return all(comparison.passed for comparison in self.comparisons)

    def line(self):
        if self.passed:
            return f"{self.cell:16} balance  pass, nearest its limit the {self.worst.text()}"
        failing = "; ".join(comparison.text() for comparison in self.comparisons if not comparison.passed)
        return f"{self.cell:16} balance  FAIL {failing}"


def written(text, value):
    """How far a figure that ext2spice wrote as `text` can lie from Magic's own, in SI units."""
    if value == 0:
        return 0.0
    prefix = NUMBER.fullmatch(text).group(2) or ""
    return 0.5e-5 * SCALES.get(prefix.lower(), 1) + FLOAT * value


def diffusion_totals(path, cell):
    """Drain and source figures of every line, dummies included, summed by net as {(net, "area"): Total}."""
    totals = defaultdict(Total)
    for device in instances(path, cell):
        if device.multiplier != 1:
            raise CheckError(f"{path}: {device.name} stands for {device.multiplier} fingers; the balance reads "
                             f"one finger a line, as signoff extract writes them")
        for figure, (drain_key, source_key, scale, _) in FIGURES.items():
            for net, key in ((device.drain, drain_key), (device.source, source_key)):
                value = device.size(key, path, zero=True)
                total = totals[base_net(net), figure]
                total.value += value * scale
                total.bound += written(device.parameters[key], value) * scale
    return totals


def extracted_nets(lines):
    """Each net of the device signatures, to the netlist nets it stands for."""
    _, names = signatures([triple for triple, _ in lines])
    nets = defaultdict(set)
    for triple, _ in lines:
        for net in triple:
            nets[names.get(net, net)].add(net if isinstance(net, str) else net[1])
    return nets


def row_ends(fingers):
    """Ids of the first and the last finger but the dummies of each row; a row is the fingers of one gate span."""
    rows = defaultdict(list)
    for finger in fingers:
        if not finger.dummy:
            rows[finger.span].append(finger)
    ends = set()
    for row in rows.values():
        row.sort(key=lambda finger: finger.x)
        ends.update((id(row[0]), id(row[-1])))
    return ends


def balance(gds, netlist, pairs, cell=None):
    """Diffusion figures and row-end fingers of each pair of balanced devices, keyed as in check().

    The drain nets of the two devices are compared, and their source nets where these differ.
    """
    pairs = [tuple(checked_key(key) for key in pair) for pair in pairs]
    if not pairs:
        raise CheckError("no pair of balanced devices given")
    for pair in pairs:
        if len(pair) != 2:
            raise CheckError(f"balanced devices {', '.join(map(key_text, pair))} are not two")

    layout, top = load(gds, cell)
    totals = diffusion_totals(netlist, top.name)
    fingers, labels = drawn_fingers(layout, top)
    lines = extracted_fingers(netlist, top.name, labels)
    found, _ = devices(fingers, lines)
    nets = extracted_nets(lines)
    ends = row_ends(fingers)
    result = BalanceResult(top.name)

    for pair in pairs:
        first, second = map(key_text, pair)
        resolved = [resolve(key, found) for key in pair]
        if resolved[0][0] == resolved[1][0]:
            raise CheckError(f"balanced devices {first} and {second} are one device")
        sides = [("drain", [drain for _, drain, _ in resolved])]
        sources = [source for _, _, source in resolved]
        if sources[0] != sources[1]:
            sides.append(("source", sources))

        # diffusion
        for side, both in sides:
            for figure, (_, _, _, unit) in FIGURES.items():
                sums = [Total() for _ in both]
                for net, total in zip(both, sums):
                    for name in nets[net]:
                        part = totals[name, figure]
                        total.value += part.value
                        total.bound += part.bound
                result.comparisons.append(Comparison(first, second, f"{side} {figure}",
                                                     tuple(total.value for total in sums),
                                                     sum(total.bound for total in sums), unit))

        # row ends
        counts = tuple(sum(id(finger) in ends for finger in found[device]) for device, _, _ in resolved)
        result.comparisons.append(Comparison(first, second, "row ends", counts, 0))
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.checks.centroid")
    parser.add_argument("gds", help="GDS of the cell")
    parser.add_argument("netlist", help="netlist that signoff extract wrote for the cell")
    parser.add_argument("--group", action="append", default=[],
                        help="matched devices as GATE:DRAIN keys, comma-separated, such as INP:DA,INN:DB; "
                             "a drain written GATE:DRAIN is the source of that device")
    parser.add_argument("--balanced", action="append", default=[],
                        help="two devices, keyed as in --group, whose diffusion and row ends must be equal")
    parser.add_argument("--cell", help="cell name, when the GDS holds more than one top cell")
    arguments = parser.parse_args(argv)
    if not arguments.group and not arguments.balanced:
        parser.error("give --group, --balanced or both")
    try:
        results = []
        if arguments.group:
            groups = [[parse_key(key) for key in group.split(",")] for group in arguments.group]
            results.append(check(arguments.gds, arguments.netlist, groups, arguments.cell))
        if arguments.balanced:
            pairs = [[parse_key(key) for key in pair.split(",")] for pair in arguments.balanced]
            results.append(balance(arguments.gds, arguments.netlist, pairs, arguments.cell))
    except (CheckError, tech.KitError) as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
