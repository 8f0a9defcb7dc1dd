"""Crossings of a block's operating range, with the largest device voltages of one of its cells."""

import argparse
import datetime
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from laven import spice, tech
from laven.build import ROOT

FOLDER = ROOT / "build" / "crossings"
SECTION = "crossings"
SCRIPT = "laven/crossings.py"

RATING = 3.3  # V, the kit's gate rating and the top of the range
SUPPLIES = (3.0, 3.3)
WORKERS = min(os.cpu_count() or 1, 4)  # other flows share the machine
VOLTAGE_PLOTS = ("Operating Point", "DC transfer characteristic", "Transient Analysis")
GROUND = ("0", "gnd")
NOT_CHOSEN = "not run (bench not chosen)"

# FULL RANGE: name, MOS, rppd, MIM, temperature; each at every supply
RANGE = (
    ("ss_cold", "ss", "wcs", "wcs", -40),
    ("ss_hot", "ss", "wcs", "wcs", 125),
    ("ff_cold", "ff", "bcs", "bcs", -40),
    ("ff_hot", "ff", "bcs", "bcs", 125),
    ("tt_hot_rbcs", "tt", "bcs", "typ", 125),
    ("ss_rbcs_cbcs", "ss", "bcs", "bcs", 27),
    ("ff_rwcs_cwcs", "ff", "wcs", "wcs", 27),
)

# SHORT RANGE of the primitives: name, MOS, rppd, MIM, temperature, supply
SHORT = (
    ("ss_cold", "ss", "wcs", "wcs", -40, 3.3),
    ("ff_hot_3v0", "ff", "bcs", "bcs", 125, 3.0),
    ("tt_hot_rbcs", "tt", "bcs", "typ", 125, 3.3),
    ("ss_rbcs_cbcs", "ss", "bcs", "bcs", 27, 3.3),
    ("ff_rwcs_cwcs", "ff", "wcs", "wcs", 27, 3.3),
)

RANGES = {
    "full": tuple((f"{name}_{vdd:.1f}".replace(".", "v"), process, res, cap, temp, vdd)
                  for name, process, res, cap, temp in RANGE for vdd in SUPPLIES),
    "short": SHORT,
}


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    locked: bool = False

    def corner(self):
        """The [[corner]] table of this crossing, without the typical passives."""
        table = {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}
        if self.res != "typ":
            table["res"] = self.res
        if self.cap != "typ":
            table["cap"] = self.cap
        return table


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple

    @property
    def is_mos(self):
        return self.model.endswith("mos")


@dataclass
class BenchRun:
    bench: str
    crossing: Crossing
    figures: dict = field(default_factory=dict)  # name: (least, greatest), or None when garbled
    verdicts: dict = field(default_factory=dict)  # row: signoff's words
    failure: str = ""


@dataclass
class Holding:
    row: dict
    crossing: Crossing
    value: tuple
    status: str

    @property
    def met(self):
        return self.status == "met"

    @property
    def failed(self):
        return not self.met and self.status != NOT_CHOSEN


@dataclass
class Study:
    command: str
    config: Path
    range_name: str
    crossing_list: list
    benches: list
    schematic: bool
    generated: Path
    workers: int
    voltage_benches: list = field(default_factory=list)
    netlist: Path = None
    cell: str = ""


# CONFIGURATION
def load_configuration(path):
    """The keys of a configuration and of every file it includes, lists added up."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"the configuration {path} is missing")
    data = tomllib.loads(path.read_text())
    includes = data.pop("include", [])
    merged = {}
    for name in [includes] if isinstance(includes, str) else includes:
        merge(merged, load_configuration(ROOT / name))
    merge(merged, data)
    return merged


def merge(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            into[key] = {**into[key], **value}
        else:
            into[key] = value


def binding_rows(configuration):
    return [row for row in configuration.get("spec", []) if not row.get("stretch")]


def benches_of(configuration):
    return {bench["name"]: bench for bench in configuration.get("bench", [])}


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def figure_name(row):
    return row["figure"].split(".", 1)[1]


def names(text, what):
    """The names of a comma-separated option."""
    found = [name.strip() for name in text.split(",") if name.strip()]
    if not found:
        raise CrossingError(f"{what} names nothing")
    return found


def plan(configuration, chosen=None):
    """(binding rows held, benches to run, rows whose bench the configuration lacks); None chooses every bench."""
    configured = benches_of(configuration)
    cells = configuration.get("library", {}).get("cells", [])
    rows = [row for row in binding_rows(configuration) if bench_of(row) not in cells]
    feeding = {bench_of(row) for row in rows} & configured.keys()
    if chosen is None:
        chosen = feeding
    unknown = [bench for bench in chosen if bench not in configured]
    if unknown:
        raise CrossingError(f"the configuration has no bench {', '.join(unknown)} "
                            f"(it has {', '.join(sorted(configured)) or 'none'})")
    idle = [bench for bench in chosen if bench not in feeding]
    if idle:
        raise CrossingError(f"the bench {', '.join(idle)} feeds no binding row, so the crossings would hold it to "
                            f"nothing (benches of binding rows: {', '.join(sorted(feeding)) or 'none'})")
    absent = [row for row in rows if bench_of(row) not in configured]
    held = [row for row in rows if bench_of(row) in configured]
    return held, sorted(set(chosen)), absent


def voltage_cell(configuration, cell=None):
    """The cell whose device voltages are held: the one given, or the configuration's only cell."""
    cells = configuration.get("library", {}).get("cells", [])
    if cell is None:
        if len(cells) != 1:
            raise CrossingError(f"the configuration lists {len(cells)} cells ({', '.join(cells) or 'none'}), "
                                "so the device voltages need --cell to name one")
        return cells[0]
    if cell not in cells:
        raise CrossingError(f"the configuration lists no cell {cell} (it has {', '.join(cells) or 'none'})")
    return cell


def voltage_netlist(configuration, cell):
    """The configuration's [library] schematic with {cell} filled."""
    pattern = configuration.get("library", {}).get("schematic")
    if not isinstance(pattern, str) or not pattern:
        raise CrossingError("the configuration gives no [library] schematic as one file, so there is no netlist "
                            "for the device voltages")
    return ROOT / pattern.replace("{cell}", cell)


def crossings(locked_corners, conditions=RANGES["full"]):
    """Every crossing of a range; a locked corner stands in where it is the same condition."""
    found = []
    for name, process, res, cap, temp, vdd in conditions:
        own = Crossing(name, process, res, cap, temp, vdd)
        found.append(locked_match(own, locked_corners) or own)
    return found


def locked_match(crossing, locked_corners):
    for corner in locked_corners:
        same = (corner.get("process") == crossing.process and float(corner.get("vdd")) == crossing.vdd
                and float(corner.get("temp")) == crossing.temp
                and corner.get("res", "typ") == crossing.res and corner.get("cap", "typ") == crossing.cap)
        if same:
            return Crossing(corner["name"], crossing.process, crossing.res, crossing.cap,
                            crossing.temp, crossing.vdd, locked=True)
    return None


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else f"{value:g}"


def crossing_configuration(crossing_list, config):
    lines = [f'include = "{Path(config).relative_to(ROOT)}"', ""]
    for crossing in crossing_list:
        if crossing.locked:
            continue
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in crossing.corner().items()]
        lines.append("")
    return "\n".join(lines)


# SIGNOFF RUNS
def parse_value(text):
    """(least, greatest) of a printed value such as 4.2 or 4..7(sigma 1.2); None when it is no number."""
    parts = text.split("(", 1)[0].split("..")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        return None
    if len(numbers) > 2 or not all(numpy.isfinite(numbers)):
        return None
    return min(numbers), max(numbers)


def parse_printout(output, bench, corner):
    """(figures, verdicts) from what `signoff sim` printed for one bench at one corner."""
    figures = {}
    verdicts = {}
    line_of_figures = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$")
    line_of_row = re.compile(r"^row (\S+), ([^:]*)")
    for line in output.splitlines():
        match = line_of_figures.match(line.strip())
        if match:
            for item in match.group(1).split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = parse_value(value.strip())
            continue
        match = line_of_row.match(line.strip())
        if match:
            verdicts[match.group(1)] = match.group(2).strip()
    return figures, verdicts


def sim_command(config_path, bench, corner, schematic):
    command = ["signoff", "sim", str(Path(config_path).relative_to(ROOT)), bench]
    return command + (["--schematic"] if schematic else []) + ["--corner", corner, "--samples", "0", "-j", "1"]


def run_bench(bench, crossing, config_path, folder, schematic):
    out = Path(folder) / "runs" / f"{bench}.{crossing.name}"
    command = sim_command(config_path, bench, crossing.name, schematic) + ["--out", str(out.relative_to(ROOT))]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = BenchRun(bench, crossing)
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                                check=False)
    except OSError as error:
        run.failure = f"signoff sim did not finish: {error}"
        return run
    output = result.stdout + result.stderr
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(out.suffix + ".txt").write_text(" ".join(command) + "\n" + output)
    run.figures, run.verdicts = parse_printout(output, bench, crossing.name)
    if result.returncode not in (0, 1):
        run.failure = f"signoff sim exited {result.returncode}: {last_line(output)}"
    elif not run.figures:
        run.failure = f"signoff sim printed no figure: {last_line(output)}"
    elif result.returncode == 1 and not any(unmet(words) for words in run.verdicts.values()):
        run.failure = f"signoff sim exited 1 with no row unmet: {last_line(output)}"
    return run


def last_line(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def unmet(words):
    return words.startswith("missed") or words.startswith("not measured")


# HOLDING
def hold(row, value):
    """'met', 'missed' or 'no figure' for a (least, greatest) pair against the row's min and max."""
    if value is None:
        return "no figure"
    least, greatest = value
    if "min" in row and least < row["min"]:
        return "missed"
    if "max" in row and greatest > row["max"]:
        return "missed"
    return "met"


def judge(row, crossing, runs, chosen=None):
    """The holding of one binding row at one crossing; None chooses every bench."""
    if chosen is not None and bench_of(row) not in chosen:
        return Holding(row, crossing, None, NOT_CHOSEN)
    run = runs.get((bench_of(row), crossing.name))
    if run is None:
        return Holding(row, crossing, None, f"no {bench_of(row)} bench in the configuration")
    if run.failure:
        return Holding(row, crossing, None, f"failed run ({run.failure})")
    value = run.figures.get(figure_name(row))
    status = hold(row, value)
    words = run.verdicts.get(row["name"], "")
    if status == "met" and unmet(words):
        status = f"missed by signoff ({words})"
    return Holding(row, crossing, value, status)


def outcome(rows, absent, crossing_list, runs, chosen):
    """(holdings, misses, rows without a bench, rows not run); a row not run is no failure."""
    holdings = [judge(row, crossing, runs, chosen) for row in rows for crossing in crossing_list]
    misses = [f"{holding.row['name']} at {holding.crossing.name}: {value_text(holding.value)}, {holding.status}"
              for holding in holdings if holding.failed]
    unrun = [f"{row['name']}: no {bench_of(row)} bench in the configuration" for row in absent]
    unchosen = list(dict.fromkeys(holding.row["name"] for holding in holdings if holding.status == NOT_CHOSEN))
    return holdings, misses, unrun, unchosen


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def value_text(value):
    if value is None:
        return "none"
    least, greatest = value
    if least == greatest:
        return f"{least:.4g}"
    return f"{least:.4g}..{greatest:.4g}"


# NETLIST
def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_line(line):
    """(name, nets, model) of an X line; the model is the last word before the parameters."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise CrossingError(f"the instance line {line!r} has no nets")
    return words[0], tuple(word.lower() for word in words[1:-1]), words[-1].lower()


def parse_netlist(text, cell):
    """(pins, devices) of the subcircuit `cell`."""
    pins = None
    devices = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            pins = tuple(word.lower() for word in words[2:] if "=" not in word)
        elif keyword == ".ends" and pins is not None:
            break
        elif pins is not None and keyword.startswith("x"):
            name, nets, model = instance_line(line)
            wanted = 4 if model.endswith("mos") else 2
            if len(nets) < wanted:
                raise CrossingError(f"{name} ({model}) has {len(nets)} terminals, fewer than {wanted}")
            devices.append(Device(name, model, nets))
    if pins is None:
        raise CrossingError(f"the netlist has no .subckt {cell}")
    if not devices:
        raise CrossingError(f"the subcircuit {cell} has no devices")
    return pins, devices


def cell_instances(deck, cell):
    """(name, nets) of every top-level instance of `cell` in a deck."""
    found = []
    depth = 0
    for line in logical_lines(deck):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            name, nets, model = instance_line(line)
            if model == cell:
                found.append((name.lower(), nets))
    return found


# VOLTAGE RUNS
def passive_libraries(crossing):
    return spice.passive_libraries(crossing.res, crossing.cap)


def voltage_deck(deck, crossing, cell):
    """A bench deck that writes every real plot to voltages_PLOT.raw, on the kit's passives of the crossing."""
    title, _, body = deck.partition("\n")
    kept = []
    skipping = False
    for line in body.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            skipping = True
        if not skipping and keyword not in (".lib", ".include", ".inc"):
            kept.append(line)
        if keyword == ".ends" and skipping:
            skipping = False
    writing = ["set filetype=ascii",
               "foreach plot_name $plots",
               "  setplot $plot_name",
               "  write voltages_{$plot_name}.raw",
               "end"]
    ends = [index for index, line in enumerate(kept) if line.strip().lower() == ".endc"]
    if ends:
        place = ends[-1]
        while place > 0 and kept[place - 1].strip().lower() in ("quit", "exit"):
            place -= 1
        kept[place:place] = writing
    else:
        close = [index for index, line in enumerate(kept) if line.strip().lower() == ".end"]
        place = close[-1] if close else len(kept)
        kept[place:place] = [".control", "run", *writing, ".endc"]
    return title + "\n" + passive_libraries(crossing) + "\n".join(kept) + "\n"


def read_raw(path):
    """(plot name, vector names, values with a row a point) of an ngspice ASCII raw file of one real plot."""
    text = Path(path).read_text()
    head, marker, data = text.partition("\nValues:\n")
    if not marker:
        raise CrossingError(f"{path} has no values")
    header = {}
    names = []
    lines = head.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in lines[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if "complex" in header.get("Flags", ""):
        return header.get("Plotname", ""), names, None
    points = int(header.get("No. Points", "0"))
    words = data.split()
    if not names or len(words) != points * (len(names) + 1):
        raise CrossingError(f"{path} holds {len(words)} numbers, not {points} points of {len(names)} vectors")
    values = numpy.array(words, dtype=float).reshape(points, len(names) + 1)[:, 1:]
    return header.get("Plotname", ""), names, values


def node_vector(instance, nets, pins, net):
    if net in pins:
        top = nets[pins.index(net)]
        return None if top in GROUND else f"v({top})"
    return f"v({instance}.{net})"


def terminal_voltage(columns, values, vector):
    if vector is None:
        return numpy.zeros(values.shape[0])
    if vector not in columns:
        raise CrossingError(f"no vector {vector} was saved")
    return values[:, columns[vector]]


def stresses(devices, pins, instance, nets, names, values):
    """(device, quantity, voltage per point) of every device of one instance; quantity is vgs, vds or v."""
    columns = {name: index for index, name in enumerate(names)}

    def voltage(net):
        return terminal_voltage(columns, values, node_vector(instance, nets, pins, net))

    for device in devices:
        if device.is_mos:
            drain, gate, source = (voltage(net) for net in device.terminals[:3])
            yield device, "vgs", gate - source
            yield device, "vds", drain - source
        else:
            first, second = (voltage(net) for net in device.terminals[:2])
            yield device, "v", first - second


class Peaks:
    """The largest magnitude of each device quantity, with where it occurred."""

    def __init__(self):
        self.found = {}

    def add(self, device, quantity, value, where):
        key = (device, quantity)
        if key not in self.found or abs(value) > self.found[key][0]:
            self.found[key] = (abs(value), where)

    def add_series(self, device, quantity, series, where, scale=None, scale_name=""):
        index = int(numpy.argmax(numpy.abs(series)))
        point = f", {scale_name} = {scale[index]:.4g}" if scale is not None else ""
        self.add(device, quantity, float(series[index]), where + point)

    def largest(self, quantity):
        """(device, magnitude, where) of the largest value of one quantity over every device."""
        candidates = [(key[0], value, where) for key, (value, where) in self.found.items() if key[1] == quantity]
        if not candidates:
            return None
        return max(candidates, key=lambda item: item[1])

    def merge(self, other):
        for (device, quantity), (value, where) in other.found.items():
            self.add(device, quantity, value, where)


def over_rating(value, rating=RATING):
    return abs(value) > rating


def run_voltages(bench, deck_path, crossing, netlist, cell, folder):
    """Peaks of one bench deck at one crossing, or the reason it failed."""
    folder = Path(folder) / "voltages" / f"{bench}.{crossing.name}"
    shutil.rmtree(folder, ignore_errors=True)
    try:
        deck = (ROOT / deck_path).read_text()
        pins, devices = parse_netlist(Path(netlist).read_text(), cell)
        instances = cell_instances(deck, cell)
        if not instances:
            raise CrossingError(f"{deck_path} has no instance of {cell}")
        output = spice.run(voltage_deck(deck, crossing, cell), folder, includes=[netlist],
                           process=crossing.process, temp=crossing.temp, vdd=crossing.vdd)
        failures = spice.errors(output)
        if failures:
            raise CrossingError(f"ngspice: {failures[0]}")
        peaks = Peaks()
        plots = 0
        for path in sorted(folder.glob("voltages_*.raw")):
            plot, names, values = read_raw(path)
            if plot not in VOLTAGE_PLOTS or values is None:
                continue
            plots += 1
            scale = None if plot == "Operating Point" else values[:, 0]
            scale_name = "" if scale is None else names[0].removeprefix("v(").removesuffix(")")
            for instance, nets in instances:
                where = f"{crossing.name} {bench} {instance}"
                for device, quantity, series in stresses(devices, pins, instance, nets, names, values):
                    peaks.add_series(device.name, quantity, series, where, scale, scale_name)
        if not plots:
            raise CrossingError("ngspice wrote no operating point, sweep or transient")
    except (CrossingError, spice.SpiceError, tech.KitError, OSError, ValueError) as error:
        return None, f"{bench} at {crossing.name}: {error}"
    return peaks, ""


# REPORT
def signoff_version():
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=False)
    except OSError as error:
        raise CrossingError(f"signoff does not run: {error}") from None
    return (result.stdout + result.stderr).strip() or "signoff, version unknown"


def markers(name=SECTION, script=SCRIPT):
    return f"<!-- {name}, typed by {script} -->", f"<!-- end of {name} -->"


def section_of(text, name=SECTION, script=SCRIPT):
    """The body between the markers of `name`, or None when the text holds neither marker."""
    start, end = markers(name, script)
    if start not in text and end not in text:
        return None
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise CrossingError(f"the markers {start!r} and {end!r} are not there once each and in order")
    return text.split(start)[1].split(end)[0].strip("\n")


def kept_section(path):
    """The crossings section of a document as it stands, None when the document or its section is absent."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        return section_of(path.read_text())
    except CrossingError as error:
        raise CrossingError(f"{path}: {error}") from None


def document_lines(lead, kept):
    """Lines of a document's crossings section: heading, lead-in, and the typed section kept between its markers."""
    start, end = markers()
    return ["## Crossings of the operating range", "", lead, "", start,
            kept if kept is not None else "The crossings have not been typed into this document yet.", end]


def fill(text, name, body, script=SCRIPT):
    """The text with the section between the markers of `name` replaced; None when the markers are missing."""
    start, end = markers(name, script)
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        return None
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{body}\n{end}{tail}"


def write_section(name, body, title, target, script=SCRIPT):
    """Type the section between its markers in the target; True when the markers had to be added at its end."""
    target = Path(target)
    text = target.read_text() if target.is_file() else f"# {title}\n"
    filled = fill(text, name, body, script)
    if filled is not None:
        target.write_text(filled)
        return False
    start, end = markers(name, script)
    if start in text or end in text:
        raise CrossingError(f"{target} holds the markers of the {name} section more than once or out of order")
    target.write_text(f"{text.rstrip()}\n\n{start}\n{body}\n{end}\n")
    return True


def crossings_table(crossing_list):
    lines = ["| crossing | MOS | rppd | MIM | temperature | VDD | corner |",
             "|---|---|---|---|---|---|---|"]
    for crossing in crossing_list:
        source = "locked" if crossing.locked else "own"
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.res} | {crossing.cap} | "
                     f"{crossing.temp:g} C | {crossing.vdd:.1f} V | {source} |")
    return "\n".join(lines)


def rows_table(rows, crossing_list, holdings):
    lines = ["| crossing | " + " | ".join(f"{row['name']} ({limit_text(row)})" for row in rows) + " |",
             "|---|" + "---|" * len(rows)]
    for crossing in crossing_list:
        cells = []
        for row in rows:
            holding = next(item for item in holdings if item.row is row and item.crossing is crossing)
            if holding.met:
                cells.append(value_text(holding.value))
            elif not holding.failed:
                cells.append(holding.status)
            elif holding.value is None:
                cells.append(f"**{holding.status}**")
            else:
                cells.append(f"**{value_text(holding.value)} {holding.status}**")
        lines.append(f"| {crossing.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def voltage_table(peaks, devices):
    lines = ["| device | model | largest abs(Vgs) | where | largest abs(Vds) | where |",
             "|---|---|---|---|---|---|"]
    for device in devices:
        if not device.is_mos:
            continue
        cells = []
        for quantity in ("vgs", "vds"):
            value, where = peaks.found.get((device.name, quantity), (None, "not run"))
            shown = "none" if value is None else f"{value:.3f} V" + (" **over 3.3 V**" if over_rating(value) else "")
            cells.append(shown)
            cells.append(where)
        lines.append(f"| {device.name} | {device.model} | " + " | ".join(cells) + " |")
    lines += ["", "| device | model | largest voltage across | where |", "|---|---|---|---|"]
    for device in devices:
        if device.is_mos:
            continue
        value, where = peaks.found.get((device.name, "v"), (None, "not run"))
        shown = "none" if value is None else f"{value:.3f} V" + (" **over 3.3 V**" if over_rating(value) else "")
        lines.append(f"| {device.name} | {device.model} | {shown} | {where} |")
    return "\n".join(lines)


def section(study, made, version, elapsed, rows, absent, holdings, unchosen, peaks, devices, failures, passed):
    sim = " ".join(sim_command(study.generated, "BENCH", "C", study.schematic))
    netlists = "schematics" if study.schematic else "extracted netlists"
    lead = "The figure of each binding row at each crossing follows, with a miss in bold."
    if any(row.get("samples") for row in rows):
        lead += " A row with samples is held on the nominal run, because the crossings run no samples."
    parts = [f"Run on {made} with {version}: `{study.command}`, {len(study.crossing_list)} crossings of the "
             f"{study.range_name} range, benches {', '.join(study.benches)} on the {netlists} through `{sim}`, "
             f"in {elapsed / 60:.1f} min on {study.workers} workers.",
             "",
             crossings_table(study.crossing_list),
             "",
             lead,
             "",
             rows_table(rows, study.crossing_list, holdings)]
    if absent:
        parts += ["", "The configuration lists no bench for these binding rows, so they were not run and the "
                  "crossings fail on them: " + ", ".join(f"{row['name']} ({row['figure']})" for row in absent) + "."]
    if len(unchosen) == 1:
        parts += ["", f"The row {unchosen[0]} was not run, because its bench was not chosen."]
    elif unchosen:
        parts += ["", f"The rows {', '.join(unchosen)} were not run, because their benches were not chosen."]
    if study.voltage_benches:
        vgs = peaks.largest("vgs")
        vds = peaks.largest("vds")
        parts += ["",
                  f"Device voltages of {study.cell} come from our own ngspice runs of "
                  f"{study.netlist.relative_to(ROOT)} with the decks of {', '.join(study.voltage_benches)} at every "
                  f"crossing, taken at every point of their operating points, sweeps and transients, and each is "
                  f"held to {RATING:g} V. Where equal values occur, the first crossing is named."]
        if vgs and vds:
            parts += ["",
                      "| quantity | device | largest | where |", "|---|---|---|---|",
                      f"| abs(Vgs) | {vgs[0]} | {vgs[1]:.3f} V | {vgs[2]} |",
                      f"| abs(Vds) | {vds[0]} | {vds[1]:.3f} V | {vds[2]} |"]
        parts += ["", voltage_table(peaks, devices)]
    else:
        parts += ["", "No device voltages were taken in this run."]
    if failures:
        parts += ["", "Failures of runs and voltages:", ""] + [f"- {failure}" for failure in failures]
    if passed:
        voltages = f" and every voltage is within {RATING:g} V" if study.voltage_benches else ""
        parts += ["", f"Every binding row that was run is met{voltages} at every crossing."]
    else:
        parts += ["", "The crossings fail on the rows and failures above."]
    return "\n".join(parts)


def print_report(holdings, peaks, devices, failures):
    print(f"{'row':<28} {'crossing':<20} {'value':>14}  {'limit':<16} status")
    for holding in holdings:
        print(f"{holding.row['name']:<28} {holding.crossing.name:<20} {value_text(holding.value):>14}  "
              f"{limit_text(holding.row):<16} {holding.status}")
    if devices:
        print()
        print(f"{'device':<8} {'max |Vgs|':>10} {'max |Vds|':>10} {'max |V|':>10}")
    for device in devices:
        shown = []
        for quantity in ("vgs", "vds", "v"):
            value = peaks.found.get((device.name, quantity))
            shown.append(f"{value[0]:10.3f}" if value else f"{'':>10}")
        print(f"{device.name:<8} " + " ".join(shown))
    for quantity in ("vgs", "vds", "v"):
        largest = peaks.largest(quantity)
        if largest:
            print(f"largest |{quantity.upper()}|: {largest[0]} {largest[1]:.4f} V at {largest[2]}")
    for failure in failures:
        print(f"FAIL {failure}")


# MAIN
def parser():
    found = argparse.ArgumentParser(prog="python -m laven.crossings")
    found.add_argument("--config", required=True, help="the block's signoff configuration")
    found.add_argument("--range", required=True, choices=sorted(RANGES), dest="range_name",
                       help="full: 14 crossings of both supplies; short: the primitives' five")
    found.add_argument("--benches", help="benches to run, with commas between them (default: every bench of a "
                                         "binding row)")
    found.add_argument("--schematic", action="store_true", help="run on the schematics, not the extracted netlists")
    found.add_argument("--voltages", help="benches whose decks give the device voltages, with commas between them")
    found.add_argument("--cell", help="the cell whose device voltages are held, where the library lists several")
    found.add_argument("--target", required=True, help="document with the crossings markers")
    found.add_argument("--workers", type=int, default=WORKERS, help=f"parallel runs (default {WORKERS})")
    return found


def prepare(arguments, command):
    """The study that the arguments ask for, with the netlist's devices when voltages are taken."""
    config = Path(arguments.config).resolve()
    if not config.is_relative_to(ROOT):
        raise CrossingError(f"the configuration {config} lies outside the project")
    if arguments.workers < 1:
        raise CrossingError("--workers must be at least 1")
    if arguments.cell and not arguments.voltages:
        raise CrossingError("--cell names the cell of the device voltages, so it needs --voltages")
    configuration = load_configuration(config)
    chosen = names(arguments.benches, "--benches") if arguments.benches is not None else None
    rows, benches, absent = plan(configuration, chosen)
    if not benches and not absent:
        raise CrossingError("the configuration has no binding row with a bench, so there is nothing to run")
    configured = benches_of(configuration)
    crossing_list = crossings(configuration.get("corner", []), RANGES[arguments.range_name])
    folder = FOLDER / config.stem
    study = Study(command, config, arguments.range_name, crossing_list, benches, arguments.schematic,
                  folder / "crossings.toml", arguments.workers)
    devices = []
    if arguments.voltages is not None:
        study.voltage_benches = names(arguments.voltages, "--voltages")
        unknown = [bench for bench in study.voltage_benches if bench not in configured]
        if unknown:
            raise CrossingError(f"--voltages names {', '.join(unknown)}, which the configuration has no bench of")
        study.cell = voltage_cell(configuration, arguments.cell)
        study.netlist = voltage_netlist(configuration, study.cell)
        if not study.netlist.is_file():
            raise CrossingError(f"{study.netlist} is missing, run `make build` first")
        _, devices = parse_netlist(study.netlist.read_text(), study.cell)
    return study, configuration, rows, absent, devices


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    command = shlex.join(["python", "-m", "laven.crossings", *argv])
    started = time.monotonic()
    made = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        study, configuration, rows, absent, devices = prepare(arguments, command)
        version = signoff_version()
    except (CrossingError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    configured = benches_of(configuration)
    folder = study.generated.parent
    folder.mkdir(parents=True, exist_ok=True)
    study.generated.write_text(crossing_configuration(study.crossing_list, study.config))
    print(f"crossings: {len(study.crossing_list)} crossings of the {study.range_name} range, benches "
          f"{' '.join(study.benches)} on the {'schematics' if study.schematic else 'extracted netlists'}, voltages "
          f"{'from ' + ' '.join(study.voltage_benches) if study.voltage_benches else 'not taken'}, "
          f"{study.workers} workers, {version}", flush=True)

    # RUNS
    failures = []
    with ThreadPoolExecutor(max_workers=study.workers) as pool:
        bench_jobs = {(bench, crossing.name): pool.submit(run_bench, bench, crossing, study.generated, folder,
                                                          study.schematic)
                      for crossing in study.crossing_list for bench in study.benches}
        voltage_jobs = [pool.submit(run_voltages, bench, configured[bench]["deck"], crossing, study.netlist,
                                    study.cell, folder)
                        for crossing in study.crossing_list for bench in study.voltage_benches]
        runs = {key: job.result() for key, job in bench_jobs.items()}
        peaks = Peaks()
        for job in voltage_jobs:
            found, failure = job.result()
            if failure:
                failures.append(f"voltages: {failure}")
            else:
                peaks.merge(found)

    # HOLDING
    for run in runs.values():
        if run.failure:
            failures.append(f"{run.bench} at {run.crossing.name}: {run.failure}")
    holdings, misses, unrun, unchosen = outcome(rows, absent, study.crossing_list, runs, study.benches)
    for (device, quantity), (value, where) in sorted(peaks.found.items()):
        if over_rating(value):
            failures.append(f"{device} |{quantity}| = {value:.4f} V over {RATING:g} V at {where}")
    for device in devices:
        for quantity in (("vgs", "vds") if device.is_mos else ("v",)):
            if (device.name, quantity) not in peaks.found:
                failures.append(f"{device.name} has no {quantity} from any run")

    # REPORT
    passed = not failures and not misses and not unrun
    elapsed = time.monotonic() - started
    print_report(holdings, peaks, devices, misses + unrun + failures)
    body = section(study, made, version, elapsed, rows, absent, holdings, unchosen, peaks, devices, failures, passed)
    (folder / "section.md").write_text(body + "\n")
    target = Path(arguments.target)
    try:
        if write_section(SECTION, body, f"Crossings of {study.config.stem}", target):
            print(f"crossings: {target} lacked the crossings markers, so they were added at its end")
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}, the section is in {folder / 'section.md'}", file=sys.stderr)
        passed = False
    print(f"crossings: {'PASS' if passed else 'FAIL'}, {len(misses)} missed, {len(unrun)} rows without a bench, "
          f"{len(unchosen)} rows not run (bench not chosen), {len(failures)} other failures, {elapsed:.0f} s wall")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
