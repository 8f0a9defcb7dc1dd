"""Crossings of the amplifier's operating range on its schematic, with its largest device voltages."""

import argparse
import datetime
import os
import re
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

CONFIG = ROOT / "signoff" / "laven_opamp.toml"
NETLIST = ROOT / "build" / "netlist" / "laven_opamp.spice"
FOLDER = ROOT / "build" / "crossings"
TARGET = ROOT / "doc" / "opamp_design.md"
FALLBACK = ROOT / "doc" / "crossings.md"
CELL = "laven_opamp"
SECTION = "crossings"

RATING = 3.3  # V, the kit's gate rating and the top of the range
SUPPLIES = (3.0, 3.3)
VOLTAGE_BENCHES = ("loop", "swing", "startup")
WORKERS = min(os.cpu_count() or 1, 8)
VOLTAGE_PLOTS = ("Operating Point", "DC transfer characteristic", "Transient Analysis")
GROUND = ("0", "gnd")

# CROSSINGS: name, MOS, rppd, MIM, temperature; each at every supply
RANGE = (
    ("ss_cold", "ss", "wcs", "wcs", -40),
    ("ss_hot", "ss", "wcs", "wcs", 125),
    ("ff_cold", "ff", "bcs", "bcs", -40),
    ("ff_hot", "ff", "bcs", "bcs", 125),
    ("tt_hot_rbcs", "tt", "bcs", "typ", 125),
    ("ss_rbcs_cbcs", "ss", "bcs", "bcs", 27),
    ("ff_rwcs_cwcs", "ff", "wcs", "wcs", 27),
)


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


# CONFIGURATION
def load_configuration(path=CONFIG):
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


def crossings(locked_corners):
    """Every crossing of the range; a locked corner stands in where it is the same condition."""
    found = []
    for name, process, res, cap, temp in RANGE:
        for vdd in SUPPLIES:
            own = Crossing(f"{name}_{vdd:.1f}".replace(".", "v"), process, res, cap, temp, vdd)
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


def crossing_configuration(crossing_list, config=CONFIG):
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


def run_bench(bench, crossing, config_path):
    out = FOLDER / "runs" / f"{bench}.{crossing.name}"
    command = ["signoff", "sim", str(Path(config_path).relative_to(ROOT)), bench, "--schematic",
               "--corner", crossing.name, "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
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


def judge(row, crossing, runs):
    """The holding of one binding row at one crossing."""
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


def parse_netlist(text, cell=CELL):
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


def cell_instances(deck, cell=CELL):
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


def voltage_deck(deck, crossing, cell=CELL):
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


def run_voltages(bench, deck_path, crossing, netlist=NETLIST):
    """Peaks of one bench deck at one crossing, or the reason it failed."""
    folder = FOLDER / "voltages" / f"{bench}.{crossing.name}"
    shutil.rmtree(folder, ignore_errors=True)
    try:
        deck = (ROOT / deck_path).read_text()
        pins, devices = parse_netlist(Path(netlist).read_text())
        instances = cell_instances(deck)
        if not instances:
            raise CrossingError(f"{deck_path} has no instance of {CELL}")
        output = spice.run(voltage_deck(deck, crossing), folder, includes=[netlist],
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


def markers(name):
    script = "laven/montecarlo.py" if name == "monte carlo" else "laven/crossings.py"
    return f"<!-- {name}, typed by {script} -->", f"<!-- end of {name} -->"


def fill(text, name, body):
    """The text with the section between the markers of `name` replaced; None when the markers are missing."""
    start, end = markers(name)
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        return None
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{body}\n{end}{tail}"


def write_section(name, body, title, target=TARGET, fallback=FALLBACK):
    """Write the section into the target, or into the fallback file when the target lacks the markers."""
    text = target.read_text() if target.is_file() else ""
    filled = fill(text, name, body)
    if filled is not None:
        target.write_text(filled)
        return target
    start, end = markers(name)
    old = fallback.read_text() if fallback.is_file() else f"# {title}\n\n{start}\n{end}\n"
    fallback.write_text(fill(old, name, body) or f"# {title}\n\n{start}\n{body}\n{end}\n")
    return fallback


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


def section(made, version, config, elapsed, crossing_list, benches, voltage_benches, rows, absent, holdings,
            peaks, devices, failures, passed):
    command = "python -m laven.crossings" + ("" if config == CONFIG else f" --config {config.relative_to(ROOT)}")
    parts = [f"Run on {made} with {version}: `{command}`, {len(crossing_list)} crossings, "
             f"benches {', '.join(benches) or 'none'} through `signoff sim build/crossings/crossings.toml BENCH "
             f"--schematic --corner C --samples 0`, in {elapsed / 60:.1f} min on {WORKERS} workers.",
             "",
             crossings_table(crossing_list),
             "",
             "The figure of each binding row at each crossing follows, with a miss in bold. A row with samples "
             "is held on the nominal run, because the crossings run no samples.",
             "",
             rows_table(rows, crossing_list, holdings)]
    if absent:
        parts += ["", "The configuration lists no bench for these binding rows, so they were not run and the "
                  "crossings fail on them: " + ", ".join(f"{row['name']} ({row['figure']})" for row in absent) + "."]
    vgs = peaks.largest("vgs")
    vds = peaks.largest("vds")
    parts += ["",
              f"Device voltages come from our own ngspice runs of build/netlist/laven_opamp.spice with the decks of "
              f"{', '.join(voltage_benches) or 'no bench'} at every crossing, taken at every point of their operating "
              f"points, sweeps and transients, and each is held to {RATING:g} V. Where equal values occur, the first "
              f"crossing is named."]
    if vgs and vds:
        parts += ["",
                  "| quantity | device | largest | where |", "|---|---|---|---|",
                  f"| abs(Vgs) | {vgs[0]} | {vgs[1]:.3f} V | {vgs[2]} |",
                  f"| abs(Vds) | {vds[0]} | {vds[1]:.3f} V | {vds[2]} |"]
    parts += ["", voltage_table(peaks, devices)]
    if failures:
        parts += ["", "Failures of runs and voltages:", ""] + [f"- {failure}" for failure in failures]
    parts += ["", "Every binding row is met and every voltage is within 3.3 V at every crossing." if passed
              else "The crossings fail on the rows and failures above."]
    return "\n".join(parts)


def print_report(holdings, peaks, devices, failures):
    print(f"{'row':<28} {'crossing':<20} {'value':>14}  {'limit':<16} status")
    for holding in holdings:
        print(f"{holding.row['name']:<28} {holding.crossing.name:<20} {value_text(holding.value):>14}  "
              f"{limit_text(holding.row):<16} {holding.status}")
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
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.crossings")
    parser.add_argument("--config", default=str(CONFIG), help="the block's configuration")
    parser.add_argument("--target", default=str(TARGET), help="document with the crossings markers")
    arguments = parser.parse_args(argv)
    config = Path(arguments.config).resolve()
    started = time.monotonic()
    made = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        version = signoff_version()
        if not config.is_relative_to(ROOT):
            raise CrossingError(f"the configuration {config} lies outside the project")
        configuration = load_configuration(config)
        if not NETLIST.is_file():
            raise CrossingError(f"{NETLIST} is missing; run `make build` first")
        pins, devices = parse_netlist(NETLIST.read_text())
    except (CrossingError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    rows = binding_rows(configuration)
    configured = benches_of(configuration)
    cells = configuration.get("library", {}).get("cells", [])
    rows = [row for row in rows if bench_of(row) not in cells]
    benches = sorted({bench_of(row) for row in rows} & configured.keys())
    absent = [row for row in rows if bench_of(row) not in configured]
    rows = [row for row in rows if bench_of(row) in configured]
    voltage_benches = [bench for bench in VOLTAGE_BENCHES if bench in configured]
    crossing_list = crossings(configuration.get("corner", []))

    FOLDER.mkdir(parents=True, exist_ok=True)
    config_path = FOLDER / "crossings.toml"
    config_path.write_text(crossing_configuration(crossing_list, config))
    print(f"crossings: {len(crossing_list)} crossings, benches {' '.join(benches)}, voltages from "
          f"{' '.join(voltage_benches)}, {WORKERS} workers, {version}", flush=True)

    # RUNS
    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        bench_jobs = {(bench, crossing.name): pool.submit(run_bench, bench, crossing, config_path)
                      for crossing in crossing_list for bench in benches}
        voltage_jobs = [pool.submit(run_voltages, bench, configured[bench]["deck"], crossing)
                        for crossing in crossing_list for bench in voltage_benches]
        runs = {key: job.result() for key, job in bench_jobs.items()}
        peaks = Peaks()
        for job in voltage_jobs:
            found, failure = job.result()
            if failure:
                failures.append(f"voltages: {failure}")
            else:
                peaks.merge(found)
    if "loop" not in voltage_benches:
        failures.append("voltages: the configuration lists no loop bench")

    for run in runs.values():
        if run.failure:
            failures.append(f"{run.bench} at {run.crossing.name}: {run.failure}")
    unrun = [f"{row['name']}: no {bench_of(row)} bench in the configuration" for row in absent]
    holdings = [judge(row, crossing, runs) for row in rows for crossing in crossing_list]
    misses = [f"{holding.row['name']} at {holding.crossing.name}: {value_text(holding.value)}, {holding.status}"
              for holding in holdings if not holding.met]
    for (device, quantity), (value, where) in sorted(peaks.found.items()):
        if over_rating(value):
            failures.append(f"{device} |{quantity}| = {value:.4f} V over {RATING:g} V at {where}")
    for device in devices:
        for quantity in (("vgs", "vds") if device.is_mos else ("v",)):
            if (device.name, quantity) not in peaks.found:
                failures.append(f"{device.name} has no {quantity} from any run")

    passed = not failures and not misses and not unrun
    elapsed = time.monotonic() - started
    print_report(holdings, peaks, devices, misses + unrun + failures)
    body = section(made, version, config, elapsed, crossing_list, benches, voltage_benches, rows, absent, holdings,
                   peaks, devices, failures, passed)
    target = Path(arguments.target)
    written = write_section(SECTION, body, "laven_opamp crossings", target, FALLBACK)
    if written != target:
        print(f"crossings: {target} lacks the crossings markers, so the section went to {written}")
    print(f"crossings: {'PASS' if passed else 'FAIL'}, {len(misses)} missed, {len(unrun)} rows without a bench, "
          f"{len(failures)} other failures, {elapsed:.0f} s wall")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
