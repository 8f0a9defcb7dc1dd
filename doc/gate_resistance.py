"""Types doc/gate_resistance.md from the hand model, PSP and the rc extraction (python doc/gate_resistance.py)."""

import datetime
import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy

from laven import mos, noise, spice, tech
from laven.build import ROOT, load_grid

CELLS = ("grid_n01", "grid_n04", "grid_n06", "grid_n07", "grid_n08", "grid_p07")
CONFIG = "signoff/laven_mos.toml"
EXTRACTED = ROOT / "build" / "extracted"
SPICE_RUN = ROOT / "build" / "gate_resistance"
TARGET = ROOT / "doc" / "gate_resistance.md"
GATE_PIN = "G"
MODELS = set(mos.DEVICES.values())


class RunError(RuntimeError):
    pass


# EXTRACTION
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def resistor(path, line, words):
    if len(words) > 4:
        raise RunError(f"{path}: {line.strip()!r} is not a resistor between two nodes")
    try:
        ohms = float(words[3])
    except (IndexError, ValueError):
        raise RunError(f"{path}: no number in {line.strip()!r}") from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise RunError(f"{path}: {line.strip()!r} is not a positive resistance")
    return words[1], words[2], ohms


def device(path, line, words):
    """(drain, gate, source) of a kit MOS device; None for any other subcircuit."""
    positional = list(itertools.takewhile(lambda word: "=" not in word, words))
    model, nodes = positional[-1], positional[1:-1]
    if model not in MODELS:
        return None
    if len(nodes) != 4:
        raise RunError(f"{path}: {line.strip()!r} does not have the four nodes D G S B")
    return nodes[0], nodes[1], nodes[2]


def read_extraction(path, cell):
    """Pins, MOS devices and Rw resistors of the subcircuit `cell` in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing; run `signoff extract {CONFIG} {cell}` from {ROOT} after make build")
    pins, devices, resistors = None, [], []
    for line in joined_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if pins is None:
            if keyword == ".subckt" and words[1:2] == [cell]:
                pins = words[2:]
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("rw"):
            resistors.append(resistor(path, line, words))
        elif keyword.startswith("x"):
            found = device(path, line, words)
            if found:
                devices.append(found)
    else:
        if pins is None:
            raise RunError(f"{path} holds no .subckt {cell}")
        raise RunError(f"{path}: .subckt {cell} has no .ends")
    return pins, devices, resistors


def collapsed(resistors):
    """The net of each node once every resistor is a short."""
    parent = {}

    def net(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in resistors:
        parent[net(a)] = net(b)
    return net


def gate_resistance(pins, devices, resistors, pin=GATE_PIN):
    """Resistance from `pin` to the gates of every active device joined into one node, by nodal analysis.

    A device is a dummy when its gate, source and drain are one net or its gate is on another net than the pin.
    """
    if pin not in pins:
        raise RunError(f"the subcircuit has no pin {pin}; its pins are {' '.join(pins)}")
    net = collapsed(resistors)
    gates = {gate for drain, gate, source in devices
             if net(gate) == net(pin) and not net(gate) == net(source) == net(drain)}
    if not gates:
        raise RunError(f"pin {pin} reaches no device gate")
    if pin in gates:
        return 0.0

    # nodes of the gate net
    wiring = [(a, b, ohms) for a, b, ohms in resistors if net(a) == net(pin)]
    index = {}
    for a, b, _ in wiring:
        for node in (a, b):
            if node not in gates:
                index.setdefault(node, len(index))

    # nodal analysis, the joined gates as reference
    conductance = numpy.zeros((len(index), len(index)))
    for a, b, ohms in wiring:
        ends = [index[node] for node in (a, b) if node in index]
        for end in ends:
            conductance[end, end] += 1.0 / ohms
        if len(ends) == 2:
            conductance[ends[0], ends[1]] -= 1.0 / ohms
            conductance[ends[1], ends[0]] -= 1.0 / ohms
    current = numpy.zeros(len(index))
    current[index[pin]] = 1.0
    return float(numpy.linalg.solve(conductance, current)[index[pin]])


def extracted_gate_resistance(path, cell):
    pins, devices, resistors = read_extraction(path, cell)
    try:
        return gate_resistance(pins, devices, resistors)
    except RunError as error:
        raise RunError(f"{path}: {error}") from None


# KIT MODEL AT OPERATING POINT
def operating_point_rg(records, folder=SPICE_RUN):
    """PSP's own rg of the kit device of each record; every node at 0 V, as rg does not depend on bias."""
    lines = ["rg of the kit's PSP devices, typed by doc/gate_resistance.py"]
    lines += [f"X{record.name} 0 0 0 0 {record.model} w={record.w:g}u l={record.l:g}u ng={record.nf}"
              for record in records]
    lines += [".control", "op"]
    lines += [f'echo "rg_{record.name} = $&@n.x{record.name}.n{record.model}[rg]"' for record in records]
    lines += [".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", folder)
    try:
        found = spice.figures(output)
    except spice.SpiceError as error:
        raise RunError(f"{folder / 'run.out'}: {error}") from None
    missing = [record.name for record in records if f"rg_{record.name}" not in found]
    if missing:
        problems = spice.errors(output)
        raise RunError(f"ngspice printed no rg for {', '.join(missing)}; see {folder / 'run.out'}"
                       + (f" ({problems[0]})" if problems else ""))
    return {record.name: found[f"rg_{record.name}"] for record in records}


# TABLE
def grid_records(names=CELLS):
    records = {record.name: record for record in load_grid().records()}
    unknown = [name for name in names if name not in records]
    if unknown:
        raise RunError(f"the size grid has no cell {', '.join(unknown)}")
    return [records[name] for name in names]


def rows(records, extracted=EXTRACTED, folder=SPICE_RUN):
    by_extraction = {record.name: extracted_gate_resistance(Path(extracted) / f"{record.name}.spice", record.name)
                     for record in records}
    rg = operating_point_rg(records, folder)
    return [{
        "record": record,
        "hand": noise.gate_resistance_of(record),
        "formula": noise.model_gate_resistance(record.device, record.finger_width, record.l, record.nf),
        "rg": rg[record.name],
        "extracted": by_extraction[record.name],
    } for record in records]


def signoff_version():
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise RunError("signoff is not on PATH") from None
    words = result.stdout.split()
    if result.returncode != 0 or len(words) != 2 or words[0] != "signoff":
        raise RunError(f"signoff --version printed {(result.stdout + result.stderr).strip()!r}")
    return words[1]


def made(paths):
    dates = sorted({datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat() for path in paths})
    return dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"


def markdown(table, version, date):
    lines = [
        "# Gate resistance of the laven_mos size grid",
        "",
        "The table gives the gate resistance of some cells of the size grid in three ways, all in ohm. The hand "
        "model of laven/noise.py adds the distributed resistance of the silicided gate poly, the gate contacts "
        "of every finger end in parallel and the Metal1 strap as the pin sees it. The PSP formula is the kit "
        "card's rshg (Wf / 6 + xgw) / (2 L nf) + rint / (Wf L nf) + rgo as laven/noise.py writes it, and PSP op rg is the rg that "
        "ngspice prints at the operating point of the kit device of the same W, L and ng on the tt models. The "
        "rc extraction is the resistance of the Rw network of the extracted cell from pin G to the gates of its "
        "active devices joined into one node. Dummies and capacitors are left out.",
        "",
        "| cell | device | finger (um) | L (um) | nf | gate contacts | hand distributed | hand contacts | "
        "hand strap | hand total | PSP formula | PSP op rg | rc extraction |",
        "|" + "---|" * 13,
    ]
    for row in table:
        record, hand = row["record"], row["hand"]
        lines.append(
            f"| {record.name} | {record.device} | {record.finger_width:g} | {record.l:g} | {record.nf} | "
            f"{record.contacts}-ended | {hand.distributed:.2f} | {hand.contact:.2f} | {hand.strap:.2f} | "
            f"{hand.total:.2f} | {row['formula']:.2f} | {row['rg']:.2f} | {row['extracted']:.2f} |")
    lines += [
        "",
        f"The extraction comes from `signoff extract {CONFIG}` (signoff {version}) of {date}, "
        "typed by doc/gate_resistance.py.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    if (sys.argv[1:] if argv is None else argv) == ["--cells"]:
        print(" ".join(CELLS))
        return 0
    try:
        records = grid_records()
        table = rows(records)
        version = signoff_version()
    except (RunError, noise.NoiseError, spice.SpiceError, tech.KitError) as error:
        print(f"gate_resistance: {error}", file=sys.stderr)
        return 1
    date = made(EXTRACTED / f"{record.name}.spice" for record in records)
    TARGET.write_text(markdown(table, version, date))
    return 0


if __name__ == "__main__":
    sys.exit(main())
