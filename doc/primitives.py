"""Types doc/primitives.md, the datasheet of the primitives and the cells of laven_opamp (python doc/primitives.py)."""

import collections
import csv
import datetime
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from laven import mirror, pair, runfolder, spice, taps, tech
from laven.build import ROOT, cell_scripts, load_script, new_layout
from laven.checks import CheckError, latchup, load, region, ring
from laven.crossings import CrossingError, document_lines, kept_section

COMMAND = "signoff run signoff/laven_cells.toml"
CONFIG = ROOT / "signoff" / "laven_cells.toml"
LIMITS = ROOT / "signoff" / "laven_cells.limits.toml"
RUN = ROOT / "build" / "signoff" / "laven_cells"
TARGET = ROOT / "doc" / "primitives.md"
PAIRS = ("pair_n", "pair_p")
MIRRORS = ("mirror_n", "mirror_p", "cascode_n", "cascode_p", "cascode_p_l065")
ARRAYS = ("rppd_array", "cmim_array")
RELEASE = PAIRS + MIRRORS + ARRAYS
AMPLIFIER_PAIRS = ("pair_p_mp12", "matched_p_mp56")
UNIT_MIRRORS = ("mirror_p_mb3", "cascode_n_mn36")
SINGLES = ("rppd_rs", "cmim_cmn")
BARE = ("cmim_array_bare",)
SECTIONS = PAIRS + AMPLIFIER_PAIRS + MIRRORS + UNIT_MIRRORS + ARRAYS + BARE + SINGLES
MIRROR_RUNS = {  # bench entry: cell, output pin, label
    "mirror_n": ("mirror_n", "OUT", "mirror_n"),
    "mirror_p": ("mirror_p", "OUT", "mirror_p"),
    "cascode_n_1v2": ("cascode_n", "OUT", "cascode_n at 1.2 V"),
    "cascode_n_2v7": ("cascode_n", "OUT", "cascode_n at 2.7 V"),
    "cascode_p_1v2": ("cascode_p", "OUT", "cascode_p at 1.2 V"),
    "cascode_p_2v7": ("cascode_p", "OUT", "cascode_p at 2.7 V"),
    "cascode_p_l065_1v2": ("cascode_p_l065", "OUT", "cascode_p_l065 at 1.2 V"),
    "cascode_p_l065_2v7": ("cascode_p_l065", "OUT", "cascode_p_l065 at 2.7 V"),
    "mirror_p_mb3_nbb": ("mirror_p_mb3", "NBB", "mirror_p_mb3 NBB"),
    "mirror_p_mb3_a1": ("mirror_p_mb3", "A1", "mirror_p_mb3 A1"),
    "mirror_p_mb3_a2": ("mirror_p_mb3", "A2", "mirror_p_mb3 A2"),
    "mirror_p_mb3_nbb2": ("mirror_p_mb3", "NBB2", "mirror_p_mb3 NBB2"),
    "mirror_p_mb3_vabn": ("mirror_p_mb3", "VABN", "mirror_p_mb3 VABN"),
    "mirror_p_mb3_vbnc": ("mirror_p_mb3", "VBNC", "mirror_p_mb3 VBNC"),
    "cascode_n_mn36_1v2": ("cascode_n_mn36", "OUT", "cascode_n_mn36 at 1.2 V"),
    "cascode_n_mn36_2v7": ("cascode_n_mn36", "OUT", "cascode_n_mn36 at 2.7 V"),
}
DECK_RATIO = re.compile(r"^let err_(\w+) = 100 \* \(i\(\w+\) / \((\S+) \* i\(\w+\)\) - 1\)", re.MULTILINE)
SINGLE_FIGURES = {"rppd": "rs_kohm", "cmim": "cmn_pf"}
OFFSETS = ("vos_n_mv", "vos_p_mv", "vos_mv")
RATIOS = {
    "rppd": ("rppd_ratio", "r_a_ohm", "r_b_ohm"),
    "cmim": ("cap_ratio", "c_a_ff", "c_b_ff"),
}
CHECKED_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")
AGREEMENT = 1e-6  # relative, between two copies of one figure
SYMBOL_PIN = re.compile(r"\{name=(\S+) dir=(\w+)\}")
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}
RING_KINDS = {"p": "p+ substrate ring", "n": "n-well guard ring"}

PAIR_PINS = {
    "INP": "gate of device A",
    "INN": "gate of device B",
    "DA": "drain of device A, and both end dummies",
    "DB": "drain of device B",
    "TAIL": "source of both devices",
    "VSS": "p+ substrate ring, the body of the NMOS devices",
    "VDD": "n-well guard ring, the body of the PMOS devices",
}
MIRROR_PINS = {
    "REF": "reference current, at the drain of the reference devices (of the reference cascode in a cascode "
           "mirror) and the gates of all mirror devices",
    "OUT": "output current, the drain of the output devices or of the output cascode",
    "CASC": "gates of the cascodes, biased from outside",
    "VSS": "sources of the mirror devices, the end dummies of the mirror row and the p+ substrate ring",
    "VDD": "sources of the mirror devices, the end dummies of the mirror row and the n-well guard ring",
}
RPPD_PINS = {
    "RA1": "first end of RA",
    "RA2": "second end of RA",
    "RB1": "first end of RB",
    "RB2": "second end of RB",
    "VSS": "p+ substrate ring, and both ends of every dummy segment",
}
AMPLIFIER_PAIR_PINS = {
    "INP": "gate of device A",
    "INN": "gate of device B",
    "G": "gate of both devices",
    "DA": "drain of device A",
    "DB": "drain of device B",
    "TAIL": "source of both devices",
    "SA": "source of device A",
    "SB": "source of device B",
    "VDD": "n-well guard ring and the ties between rows, the body of the PMOS devices",
}
UNIT_MIRROR_PINS = {
    "REF": "reference current, at the drain of the reference (of its cascode where there is one) and the gates "
           "of all mirror devices",
    "CASC": "gates of the cascodes, biased from outside",
    "VSS": "sources of the mirror devices and the p+ substrate ring",
    "VDD": "sources of the mirror devices and the n-well guard ring",
}
SINGLE_PINS = {
    "R1": "first end of RS, at the bottom of the first segment",
    "R2": "second end of RS, at the far end of the last segment",
    "TOP": "top plate of CMN, the TopMetal1 bus above the MIM",
    "BOT": "bottom plate of CMN, the Metal4 header below the MIM",
    "VSS": "p+ substrate ring, and both ends of every dummy segment of rppd_rs",
}
CMIM_PINS = {
    "CA_TOP": "top plate of CA, the TopMetal1 spine left of the array",
    "CA_BOT": "bottom plate of CA, the Metal4 header above the array",
    "CB_TOP": "top plate of CB, the TopMetal1 spine right of the array",
    "CB_BOT": "bottom plate of CB, the Metal4 header below the array",
    "VSS": "p+ substrate ring, and both plates of every dummy unit",
}


RunError = runfolder.RunError


# SPECIFICATION
def library(config=CONFIG):
    """(cells, layout pattern) of the [library] of the configuration."""
    found = tomllib.loads(Path(config).read_text())["library"]
    return found["cells"], found["layout"]


def specification(limits=LIMITS):
    """(corners, spec rows by name) of the limits file."""
    found = tomllib.loads(Path(limits).read_text())
    return found["corner"], {row["name"]: row for row in found["spec"]}


def typical(corners):
    """The corner of process tt, where signoff runs the mismatch samples."""
    for corner in corners:
        if corner["process"] == "tt":
            return corner["name"]
    raise RunError("the limits name no corner of process tt")


# RUN FOLDER
def read_report(run):
    return runfolder.read_report(run, COMMAND, ("version", "verdict", "figures"))[0]


def report_figure(report, name, run):
    if name not in report["figures"]:
        raise RunError(f"{run / 'report.json'}: figure {name} is missing")
    value = report["figures"][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{run / 'report.json'}: figure {name} is {value!r}, not a finite number")
    return value


def read_values(run):
    """Every row of spec/values.csv as (row, where) to (value, netlist)."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or ()):
            raise RunError(f"{path} lacks one of the columns row, where, value and netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: row {line['row']} at {line['where']} has no number in "
                               f"{line['value']!r}") from None
            if not math.isfinite(value):
                raise RunError(f"{path}: row {line['row']} at {line['where']} is not finite")
            table[(line["row"], line["where"])] = (value, line["netlist"])
    return table


def row_value(values, row, where, run):
    if (row, where) not in values:
        raise RunError(f"{run / 'spec' / 'values.csv'}: no row {row} at {where}")
    value, netlist = values[(row, where)]
    if netlist != "layout":
        raise RunError(f"{run / 'spec' / 'values.csv'}: row {row} at {where} ran on the {netlist} netlist, "
                       "not on the extracted layout")
    return value


def log_figures(path, names):
    """The named figures that a bench printed into one run.log."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        found = spice.figures(path.read_text())
    except spice.SpiceError as error:
        raise RunError(f"{path}: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return found


def agree(value, expected, what):
    if not math.isclose(value, expected, rel_tol=AGREEMENT):
        raise RunError(f"{what} ({value:g} against {expected:g})")


def largest(errors):
    """(name, signed value) of the error of the largest magnitude; the first named wins a tie."""
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


# BENCHES
def deck_ratios(path):
    """The ratio by which the mirror deck divides the reference current of each entry."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    for name, ratio in DECK_RATIO.findall(path.read_text()):
        try:
            found[name] = float(ratio)
        except ValueError:
            raise RunError(f"{path}: err_{name} takes the ratio {ratio!r}, not a number") from None
    missing = [f"err_{name}" for name in MIRROR_RUNS if name not in found]
    if missing:
        raise RunError(f"{path}: no ratio for {', '.join(missing)}")
    return found


def mirror_results(run, corner_names, values):
    results = {}
    for corner in corner_names:
        folder = run / "spec" / "mirror" / corner
        path = folder / "run.log"
        found = log_figures(path, [f"err_{name}" for name in MIRROR_RUNS] + ["error_pct"])
        errors = {name: found[f"err_{name}"] for name in MIRROR_RUNS}
        worst = largest(errors)
        agree(abs(worst[1]), found["error_pct"], f"{path}: error_pct is not the largest magnitude of the errors")
        row = row_value(values, "mirror_error", corner, run)
        agree(row, found["error_pct"], f"{run / 'spec' / 'values.csv'}: mirror_error at {corner} is not the "
                                       f"error_pct of {path}")
        results[corner] = {"errors": errors, "worst": worst, "row": row, "ratios": deck_ratios(folder / "run.sp")}
    return results


def single_results(run, corner_names):
    """RS and CMN at each corner, as the rppd and cmim benches print them."""
    results = {}
    for corner in corner_names:
        results[corner] = {}
        for bench, name in SINGLE_FIGURES.items():
            path = run / "spec" / bench / corner / "run.log"
            value = log_figures(path, [name])[name]
            if value <= 0:
                raise RunError(f"{path}: {name} is {value:g}, not a positive value")
            results[corner][name] = value
    return results


def ratio_results(run, bench, corner_names, values):
    row_name, first, second = RATIOS[bench]
    results = {}
    for corner in corner_names:
        path = run / "spec" / bench / corner / "run.log"
        found = log_figures(path, [first, second, "ratio_error_signed_pct", "ratio_error_pct"])
        row = row_value(values, row_name, corner, run)
        agree(row, found["ratio_error_pct"], f"{run / 'spec' / 'values.csv'}: {row_name} at {corner} is not the "
                                             f"ratio_error_pct of {path}")
        results[corner] = {"a": found[first], "b": found[second], "signed": found["ratio_error_signed_pct"],
                           "error": found["ratio_error_pct"], "row": row}
    return results


def pair_results(run, corner, samples, values):
    """Each pair's offsets over the mismatch samples, their sigma and mean, and the row pair_offset_sigma."""
    if samples < 2:
        raise RunError(f"a sigma wants 2 samples or more, not {samples}")
    row = row_value(values, "pair_offset_sigma", f"{corner}, sigma of {samples} samples", run)
    series = {name: [] for name in OFFSETS}
    for sample in range(1, samples + 1):
        path = run / "spec" / "pair" / f"{corner}_sample_{sample}" / "run.log"
        found = log_figures(path, OFFSETS)
        _, larger = largest({"pair_n": found["vos_n_mv"], "pair_p": found["vos_p_mv"]})
        agree(found["vos_mv"], larger, f"{path}: vos_mv is not the offset of the larger magnitude")
        for name in OFFSETS:
            series[name].append(found[name])
    sigma = {name: statistics.stdev(series[name]) for name in OFFSETS}
    agree(sigma["vos_mv"], row, f"{run / 'spec' / 'values.csv'}: pair_offset_sigma is not the sigma of vos_mv "
                                f"over {samples} samples")
    return {"corner": corner, "samples": samples, "series": series, "sigma": sigma,
            "mean": {name: statistics.fmean(series[name]) for name in OFFSETS}, "row": row}


def run_results(run, cells, corners, samples):
    """Every figure of the run that the document gives, each checked against its other copies in the run."""
    report = read_report(run)
    values = read_values(run)
    names = [corner["name"] for corner in corners]
    results = {
        "report": report,
        "cells": {cell: {figure: report_figure(report, f"{cell}.{figure}", run)
                         for figure in ("area_um2", "wiring_fF")} for cell in cells},
        "mirror": mirror_results(run, names, values),
        "rppd": ratio_results(run, "rppd", names, values),
        "cmim": ratio_results(run, "cmim", names, values),
        "single": single_results(run, names),
        "pair": pair_results(run, typical(corners), samples, values),
    }
    for row, bench in (("mirror_error", "mirror"), ("rppd_ratio", "rppd"), ("cap_ratio", "cmim")):
        worst = max(entry["row"] for entry in results[bench].values())
        agree(report_figure(report, f"spec.{row}", run), worst,
              f"{run / 'report.json'}: spec.{row} is not the worst of its rows in spec/values.csv")
    agree(report_figure(report, "spec.pair_offset_sigma", run), results["pair"]["row"],
          f"{run / 'report.json'}: spec.pair_offset_sigma is not its row in spec/values.csv")
    return results


# LAYOUT
def drawn(names):
    """(layout, cell, record) of each named cell, drawn by its script cells/NAME/NAME.py."""
    scripts = {path.stem: path for path in cell_scripts()}
    found = {}
    for name in names:
        if name not in scripts:
            raise RunError(f"cells/{name}/{name}.py is missing")
        layout = new_layout()
        cell, record = load_script(scripts[name].relative_to(ROOT), name).draw(layout)
        found[name] = (layout, cell, record)
    return found


def layout_paths(names, pattern, root=ROOT):
    """Each cell's GDS, by the layout path of the configuration."""
    return {name: Path(root) / pattern.format(cell=name) for name in names}


def as_run(paths, run):
    """Each GDS holds, on every layer that the checks read, the layout that the run extracted."""
    for name, path in paths.items():
        extracted = run / "cells" / name / "flat.gds"
        try:
            ours, theirs = load(path), load(extracted)
        except CheckError as error:
            raise RunError(str(error)) from None
        for layer in CHECKED_LAYERS:
            if not (region(ours[1], layer) ^ region(theirs[1], layer)).is_empty():
                raise RunError(f"{path} differs in {layer} from {extracted}, which the run extracted; "
                               f"run `{COMMAND}` again")


def layout_results(cells, paths):
    """Latch-up distances of each cell, and its ring where the record names one, measured on its GDS."""
    results = {}
    for name, (layout, _, record) in cells.items():
        path = paths[name]
        try:
            written, _ = load(path)
            if not kdb.LayoutDiff().compare(layout, written, kdb.LayoutDiff.SmartCellMapping):
                raise RunError(f"{path} is not what cells/{name}/{name}.py draws now")
            results[name] = {
                "latchup": {measured.rule: measured for measured in latchup.measure(path)},
                "ring": ring.check(path, kind=record.ring) if hasattr(record, "ring") else None,
            }
        except CheckError as error:
            raise RunError(str(error)) from None
    return results


def drawn_ratio(record, output):
    """I_OUT / I_REF as drawn: units of the output over those of REF."""
    if not isinstance(record, mirror.UnitMirrorRecord):
        raise RunError(f"{record.name} is no mirror")
    if output not in record.units or output == "REF":
        raise RunError(f"{record.name} has no output {output}")
    return record.units[output] / record.units["REF"]


def bench_ratios(cells, results):
    """The drawn ratio of every entry of the mirror bench, which each corner's deck must take as its ratio."""
    ratios = {}
    for entry, (name, output, label) in MIRROR_RUNS.items():
        ratios[entry] = drawn_ratio(cells[name][2], output)
        for corner, found in results["mirror"].items():
            agree(found["ratios"][entry], ratios[entry],
                  f"the mirror deck at {corner} takes {label} against another ratio than the drawn one")
    return ratios


# TEXT
def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def corner_text(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner and corner.get("res") == corner.get("cap"):
        parts.append(f"res and cap {corner['res']}")
    else:
        parts += [f"{key} {corner[key]}" for key in ("res", "cap") if key in corner]
    return f"{corner['name']} ({', '.join(parts)})"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return " and ".join(bounds) or "no limit"


def symbol_pins(name, root=ROOT):
    path = Path(root) / "cells" / name / f"{name}.sym"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    pins = dict(SYMBOL_PIN.findall(path.read_text()))
    if not pins:
        raise RunError(f"{path} has no pins")
    return pins


def pin_table(names, meanings):
    """Pin, direction and meaning of the pins of the named cells, from their xschem symbols."""
    rows = {}
    for name in names:
        for pin, direction in symbol_pins(name).items():
            if pin not in meanings:
                raise RunError(f"pin {pin} of {name} has no meaning in doc/primitives.py")
            if direction not in DIRECTIONS:
                raise RunError(f"pin {pin} of {name} has the unknown direction {direction!r}")
            rows.setdefault(pin, []).append((name, direction))
    lines = ["| pin | direction | meaning |", "|---|---|---|"]
    for pin, found in rows.items():
        directions = {direction for _, direction in found}
        if len(directions) != 1:
            raise RunError(f"pin {pin} has the directions {', '.join(sorted(directions))} in {listed(names)}")
        owners = "" if len(found) == len(names) else f" ({listed(name for name, _ in found)})"
        lines.append(f"| {pin}{owners} | {DIRECTIONS[directions.pop()]} | {meanings[pin]} |")
    return lines


def box(cell):
    size = cell.dbbox()
    return f"{size.width():.2f} x {size.height():.2f}"


def figures_of(results, name):
    return f"{results['cells'][name]['area_um2']:.2f} | {results['cells'][name]['wiring_fF']:.2f}"


def pair_section(cells, results, rows):
    records = [cells[name][2] for name in PAIRS]
    groups = {record.nf // 2 for record in records}
    pair = results["pair"]
    lines = [
        "## Differential pairs pair_n and pair_p",
        "",
        "pair_n and pair_p are common-centroid differential pairs of sg13_hv devices, drawn by laven/pair.py. "
        "Device A (gate INP, drain DA) and device B (gate INN, drain DB) share the source TAIL. Their "
        f"{listed(str(count) for count in sorted(groups))} groups lie in one row, half of them A B B A on one "
        "island and half B A A B on a second, with the tail between A and B, so that both devices have one "
        "centroid. The dummy at each island end sits on the drain it shares, so A and B have the same dummies, "
        "drain diffusion and row ends. The NMOS pair sits inside a p+ substrate ring on VSS, the PMOS pair inside "
        "an n-well guard ring on VDD.",
        "",
        *pin_table(PAIRS, PAIR_PINS),
        "",
        "| cell | device | finger W (um) | L (um) | fingers of each device | W of each device (um) | row | dummies | "
        "ring | width x height (um) | area (um2) | wiring (fF) |",
        "|" + "---|" * 12,
    ]
    for name, record in zip(PAIRS, records):
        row = ", ".join(record.order)
        lines.append(f"| {name} | {record.model} | {record.finger_width:g} | {record.l:g} | {record.nf} | "
                     f"{record.w:g} | {row} | {row_dummies(record)} | {RING_KINDS[record.ring]}, {record.supply} | "
                     f"{box(cells[name][1])} | {figures_of(results, name)} |")
    lines += [
        "",
        "The bench benches/pair.sp gives each pair an ideal 20 uA tail and two 100 kOhm loads, holds INP at VDD/2 "
        "and sweeps INN from 50 mV below INP to 50 mV above it in steps of 0.5 mV. The offset is V(INP) minus "
        "V(INN) where the two drain voltages cross, interpolated between the sweep points, and is taken only with "
        "5 to 15 uA in each side. A stronger device A gives a negative offset in pair_n and a positive one in "
        f"pair_p. signoff runs the bench on the extracted cells for {pair['samples']} mismatch samples with fixed "
        f"seeds at {pair['corner']}. In each sample vos_mv is the offset of the pair with the larger magnitude, "
        "with its sign, and the stretch row pair_offset_sigma is the sigma of vos_mv over the samples. "
        f"{stretch_text(rows['pair_offset_sigma'])} We give each pair's own sigma and mean from the same samples. "
        "The sigma is the sample standard deviation (n - 1), which gives the row's value from vos_mv.",
        "",
        "| offset | samples | sigma (mV) | mean (mV) |",
        "|---|---|---|---|",
        f"| pair_n, vos_n_mv | {pair['samples']} | {pair['sigma']['vos_n_mv']:.3f} | {pair['mean']['vos_n_mv']:+.3f} |",
        f"| pair_p, vos_p_mv | {pair['samples']} | {pair['sigma']['vos_p_mv']:.3f} | {pair['mean']['vos_p_mv']:+.3f} |",
        f"| the larger, vos_mv (row pair_offset_sigma) | {pair['samples']} | {pair['row']:.3f} | "
        f"{pair['mean']['vos_mv']:+.3f} |",
    ]
    return lines


def row_dummies(record):
    """Where the end dummies of a pair sit, each island end on its own net."""
    return " and ".join(f"{count} on {net}" for net, count in record.dummies.items())


def amplifier_pair_section(cells, results):
    records = [cells[name][2] for name in AMPLIFIER_PAIRS]
    lines = [
        f"## Pairs of the amplifier {listed(AMPLIFIER_PAIRS)}",
        "",
        "pair_p_mp12 is the PMOS input pair MP1 and MP2 of laven_opamp, drawn by the draw function of "
        "laven/pair.py with the pins and the A B B A groups of pair_p, but in several rows. matched_p_mp56 holds "
        "the PMOS cascodes MP5 and MP6, drawn by draw_matched. Its devices A and B share the gate G but no "
        "diffusion, so each has its own source (SA, SB) and drain (DA, DB). Its groups run A B B A as in the "
        "pair, each two fingers of one device on an island of their own around their drain, and the lone finger "
        "at each row end faces outward with its source, which carries the end dummy.",
        "",
        "In both cells an even number of rows take turns A B B A and B A A B and are centred on one vertical "
        "axis, so that A and B keep one centroid and the ends of half the rows each, and the first rows take the "
        "spare group where the groups do not share out evenly. Each row has its own tracks, and Metal2 straps beside the rows join each net of every "
        "row. A body tie runs across the cell between each two rows and joins the n-well guard ring on VDD in "
        "Metal1, which keeps the middle rows near a tie (LU.a in the table of the guard rings).",
        "",
        *pin_table(AMPLIFIER_PAIRS, AMPLIFIER_PAIR_PINS),
        "",
        "| cell | devices | device | finger W (um) | L (um) | fingers of each device | W of each device (um) | rows | "
        "groups in each row | dummies | ring | width x height (um) | area (um2) | wiring (fF) |",
        "|" + "---|" * 14,
    ]
    for name, record in zip(AMPLIFIER_PAIRS, records):
        if isinstance(record, pair.MatchedRecord):
            kind = f"matched, gate {listed(dict.fromkeys(record.gates))}"
        else:
            kind = "differential pair, source TAIL"
        groups = listed(str(sum(count for _, count in islands)) for islands in record.plan)
        lines.append(f"| {name} | {kind} | {record.model} | {record.finger_width:g} | {record.l:g} | {record.nf} | "
                     f"{record.w:g} | {record.rows} | {groups} | {row_dummies(record)} | "
                     f"{RING_KINDS[record.ring]}, {record.supply} | {box(cells[name][1])} | "
                     f"{figures_of(results, name)} |")
    lines += [
        "",
        "No bench of laven_cells measures these two cells. Their centroids are held by laven.checks.centroid, "
        "which `make test` runs through `python -m laven.checks` on every built cell whose record names matched "
        "devices. It finds each device's fingers from the GDS and the extracted netlist, and asks that the "
        f"centroids of A and B lie within one grid step ({tech.grid_nm()} nm) of each other and that the same "
        "share of the fingers of A and of B have the source on the left.",
    ]
    return lines


def stretch_text(row):
    if "min" not in row and "max" not in row:
        return "No limit applies to it."
    return f"It is printed against {limit_text(row)} and gates nothing."


def mirror_section(cells, results, corners, rows):
    records = [cells[name][2] for name in MIRRORS]
    lines = [
        f"## Current mirrors {listed(MIRRORS)}",
        "",
        f"{listed(MIRRORS)} are current mirrors of sg13_hv devices, drawn by draw of laven/mirror.py, which "
        "calls draw_units with one reference unit of two fingers for an even ratio and two for an odd one. "
        "Each device's units are split between the two halves of the row and spread through them, and the second "
        "half is the mirror image of the first, so that every centroid sits on the middle. The units share the "
        "supply as their source, the gates of all mirror devices join REF, and a dummy at each row end sits on "
        "the diffusion it shares. In a cascode mirror a second row above holds the cascodes, and REF is the drain "
        "of the reference cascode, a low-voltage cascode. Its gates CASC want a bias from outside near "
        "Vgs + Vdsat + 0.1 V from the supply, which keeps the mirror devices just in saturation. The nodes between "
        "mirror device and cascode are no pins. The NMOS mirrors "
        "sit inside a p+ substrate ring on VSS, the PMOS mirrors inside an n-well guard ring on VDD. "
        "cascode_p_l065 is drawn at L = 0.65 um, one of the lengths at which the Via1 cuts of the dummy-gate pads "
        "once filled the pad from edge to edge, so that the kit's DRC holds their enclosure in every run.",
        "",
        *pin_table(MIRRORS, MIRROR_PINS),
        "",
        "| cell | device | ratio | finger W (um) | L (um) | reference fingers | output fingers | fingers in each row | "
        "cascodes | dummies | ring | width x height (um) | area (um2) | wiring (fF) |",
        "|" + "---|" * 14,
    ]
    for name, record in zip(MIRRORS, records):
        bottoms, cascodes = unit_rows(record)
        fingers = record.fingers
        rows_text = fingers_text(bottoms + ([cascodes] if cascodes else []))
        dummies = end_nets(bottoms) + (f", and {end_nets([cascodes])} in the cascode row" if cascodes else "")
        lines.append(f"| {name} | {record.model} | 1:{drawn_ratio(record, 'OUT'):g} | {record.finger_width:g} | "
                     f"{record.l:g} | {fingers['REF']} | {fingers['OUT']} | {rows_text} | "
                     f"{'yes' if record.cascode else 'no'} | {dummies} | "
                     f"{RING_KINDS[record.ring]}, {record.supply} | {box(cells[name][1])} | "
                     f"{figures_of(results, name)} |")
    entries = [entry for entry, (name, _, _) in MIRROR_RUNS.items() if name in MIRRORS]
    lines += [
        "",
        "The bench benches/mirror.sp feeds each NMOS mirror 10 uA and draws 5 uA from each PMOS mirror. It holds "
        "the output of a plain mirror at the drain voltage of its reference, and puts the output of a cascode "
        "mirror at 1.2 V and at 2.7 V with CASC 0.5 V above REF (NMOS) or 0.45 V below it (PMOS). The error is "
        "100 (I_OUT / (ratio I_REF) - 1) in %, positive where the output carries more than the drawn ratio, on "
        "the extracted cells at each corner. The row mirror_error takes the largest magnitude of these errors "
        "and of those of the unit-finger mirrors below, and its values follow that section.",
        "",
        "| corner | " + " | ".join(f"{MIRROR_RUNS[entry][2]} (%)" for entry in entries) + " |",
        "|" + "---|" * (len(entries) + 1),
    ]
    for corner in corners:
        errors = results["mirror"][corner["name"]]["errors"]
        lines.append(f"| {corner['name']} | " + " | ".join(f"{errors[entry]:+.3f}" for entry in entries) + " |")
    return lines


def error_text(value):
    """An error in % to three places, or to two digits where three places would show no digit."""
    return f"{value:+.3f}" if value == 0 or abs(value) >= 0.0005 else f"{value:+.1e}"


def unit_rows(record):
    """(bottom rows, cascode row or None) of a unit-finger mirror, each row as islands of (gates, nets)."""
    return record.bottom_plan(), record.cascode_plan()


def end_nets(rows):
    """Where the dummies at the two ends of each row sit, as a count on each net."""
    found = collections.Counter()
    for islands in rows:
        found[islands[0][1][0]] += 1
        found[islands[-1][1][-1]] += 1
    return " and ".join(f"{count} on {net}" for net, count in found.items())


def pairs_text(record):
    return listed(f"{first} and {second}" for first, second in record.pairs) if record.pairs else "none"


def row_ends(rows):
    """The active fingers at the row ends, as a count on each device."""
    found = collections.Counter()
    for islands in rows:
        found[islands[0][0][0]] += 1
        found[islands[-1][0][-1]] += 1
    return ", ".join(f"{count} {device}" for device, count in found.items())


def fingers_text(rows):
    return listed(str(sum(len(gates) for gates, _ in islands)) for islands in rows)


def unit_mirror_section(cells, results, corners, rows, ratios):
    records = [cells[name][2] for name in UNIT_MIRRORS]
    meanings = dict(UNIT_MIRROR_PINS)
    for record in records:
        meanings |= {net: f"output current of {count} units" for net, count in record.units.items() if net != "REF"}
        if record.cascode:
            meanings |= {middle: f"node between the mirror device of {net} and its cascode"
                         for net, middle in record.cascode["middles"].items()}
    lines = [
        f"## Unit-finger mirrors {listed(UNIT_MIRRORS)}",
        "",
        f"{listed(UNIT_MIRRORS)} are current mirrors of laven_opamp, drawn by draw_units of laven/mirror.py. "
        "Each device is a whole number of units of two fingers, so that the ratio of an output to the reference "
        "is the ratio of their units. Each device's fingers are split evenly between the two halves of the row "
        "and spread through them, and the second half is the mirror image of the first, so that every device has "
        "its centroid on the middle. In two rows the mirror image lies above the first half. In four rows, "
        "rows 1 and 4, and rows 2 and 3, are half-turn images of each other about the centre of the cell, so "
        "every centroid sits on the centre, and a body tie runs between each two rows. The devices of a balanced "
        "pair trade places in the mirror image of every row, so that they see the same diffusions and the same "
        "row ends, and in one row the first half puts both on one centroid by itself. The gates of all "
        "mirror devices join REF, the drain of the reference, which makes it the diode. The sources sit on the "
        "supply, and a dummy at each row end sits on the diffusion it shares. In a "
        "cascode mirror a row of cascodes of their own size lies above, each device under a cascode of its own, "
        "and REF is the drain of the reference's cascode. The nodes between mirror devices and cascodes are "
        "pins of the cell. Metal2 straps beside the rows join each net that appears in several rows. The NMOS "
        "mirror sits inside a p+ substrate ring on VSS, the PMOS mirror inside an n-well guard ring on VDD.",
        "",
        *pin_table(UNIT_MIRRORS, meanings),
        "",
        "| cell | device | finger W (um) | L (um) | reference units | output units | rows | fingers in each row | "
        "cascodes | balanced pairs | row ends | dummies | ring | width x height (um) | area (um2) | wiring (fF) |",
        "|" + "---|" * 16,
    ]
    for name, record in zip(UNIT_MIRRORS, records):
        bottoms, cascodes = unit_rows(record)
        outputs = ", ".join(f"{net} {count}" for net, count in record.units.items() if net != "REF")
        if record.cascode:
            cascode = record.cascode
            units = ", ".join(f"{net} {count}" for net, count in cascode["units"].items())
            cascode_text = (f"finger W {cascode['finger_width']:g} um, L {cascode['length']:g} um, units {units}, "
                            f"{fingers_text([cascodes])} fingers, gate {cascode['gate']}")
            dummies = f"{end_nets(bottoms)}, and {end_nets([cascodes])} in the cascode row"
        else:
            cascode_text = "no"
            dummies = end_nets(bottoms)
        lines.append(f"| {name} | {record.model} | {record.finger_width:g} | {record.l:g} | {record.units['REF']} | "
                     f"{outputs} | {record.rows} | {fingers_text(bottoms)} | {cascode_text} | "
                     f"{pairs_text(record)} | {row_ends(bottoms + ([cascodes] if cascodes else []))} | {dummies} | "
                     f"{RING_KINDS[record.ring]}, {record.supply} | {box(cells[name][1])} | "
                     f"{figures_of(results, name)} |")
    entries = [entry for entry, (name, _, _) in MIRROR_RUNS.items() if name in UNIT_MIRRORS]
    names = [corner["name"] for corner in corners]
    lines += [
        "",
        "The bench benches/mirror.sp draws 4.5 uA from the reference of mirror_p_mb3 and holds each of its "
        "outputs at the drain voltage of the reference. It feeds cascode_n_mn36 27.4 uA and puts its output at "
        "1.2 V and at 2.7 V with CASC 0.5 V above REF and the middle nodes open. The error is that of the "
        "mirrors above, against the drawn ratio of units.",
        "",
        "| cell | output | units | drawn I_OUT / I_REF | " + " | ".join(f"{corner} (%)" for corner in names) + " |",
        "|" + "---|" * (len(names) + 4),
    ]
    for entry in entries:
        name, output, label = MIRROR_RUNS[entry]
        record = cells[name][2]
        shown = label.removeprefix(f"{name} ")
        errors = " | ".join(error_text(results["mirror"][corner]["errors"][entry]) for corner in names)
        lines.append(f"| {name} | {shown} | {record.units[output]} | {ratios[entry]:g} | {errors} |")
    lines += [
        "",
        f"The row mirror_error takes the largest magnitude of all {len(MIRROR_RUNS)} errors of the bench, those "
        f"of the current mirrors above included, and holds it to {limit_text(rows['mirror_error'])}.",
        "",
        f"| corner | largest error (%) | output | mirror_error ({rows['mirror_error'].get('unit', '%')}) |",
        "|---|---|---|---|",
    ]
    for corner in names:
        entry = results["mirror"][corner]
        lines.append(f"| {corner} | {entry['worst'][1]:+.3f} | {MIRROR_RUNS[entry['worst'][0]][2]} | "
                     f"{entry['row']:.3f} |")
    return lines


def ring_section(cells, results, layouts):
    guarded = [name for name in cells if layouts[name]["ring"] is not None]
    limit = tech.rule(ring.GAP_RULE)
    lines = [
        "## Guard rings",
        "",
        "The rings are drawn by laven/taps.py and are signed off inside the cells they guard, not as cells of "
        "their own. A ring is one closed loop of tie Activ with contacts under Metal1, its inner edge "
        f"{taps.RING_CLEARANCE / 1000:g} um outside the box of what it holds, and its Metal1 reaches "
        f"{taps.RING_METAL_MARGIN / 1000:g} um past the Activ on each side so that via stacks can land on it. The "
        "pairs and mirrors are ringed whole. An NMOS cell gets a p+ substrate ring in pSD, labelled VSS, and a "
        "PMOS cell an n-well guard ring inside an NWell over everything, labelled VDD. ThickGateOx covers the "
        "ring and all it holds. The rppd and cap_cmim cells carry a p+ substrate ring on VSS without thick "
        "oxide, as they hold no gate.",
        "",
        "laven.checks.ring finds the ring as the polygon of tie diffusion with one hole, and asks that every gate "
        "finger, rppd body and MIM plate of the cell lie in that hole, that the Metal1 over the ring form a loop "
        f"of its own, and that no gap between neighbouring contacts along it exceed the {limit:g} um of "
        f"{ring.GAP_RULE}. The gate fingers include the dummies.",
        "",
        "| cell | ring | devices inside | longest contact gap (um) | result |",
        "|---|---|---|---|---|",
    ]
    for name in guarded:
        found = layouts[name]["ring"]
        gap = f"{found.gap:.3f}" if found.gap is not None else "not measured"
        result = f"closed, gap within {found.limit:g} um" if found.passed else f"fails, {found.reason}"
        lines.append(f"| {name} | {RING_KINDS[found.kind]}, {cells[name][2].supply} | {held_text(found)} | {gap} | "
                     f"{result} |")
    rules = {rule: next(iter(layouts.values()))["latchup"][rule].limit for rule in ("LU.a", "LU.b")}
    lines += [
        "",
        "laven.checks.latchup measures the distance from every point of P+ active in an n-well to the nearest "
        "contacted tie of that well (LU.a), and from every point of N+ active outside an n-well to the nearest "
        "contacted substrate tie (LU.b), channels under the gates included, and names the farthest point. The "
        "margin is the kit's maximum less the distance. A rule is not applicable to a cell that holds no such "
        "active.",
        "",
        f"| cell | LU.a, max {rules['LU.a']:g} um | LU.b, max {rules['LU.b']:g} um |",
        "|---|---|---|",
    ]
    for name in cells:
        lines.append(f"| {name} | " + " | ".join(latchup_text(layouts[name]["latchup"][rule])
                                                  for rule in ("LU.a", "LU.b")) + " |")
    return lines


def held_text(found):
    counts = [(found.fingers, "gate finger"), (found.bodies, "rppd body"), (found.plates, "MIM plate")]
    held = [f"{count} {what}" if count == 1 else f"{count} {what.replace('body', 'bodie')}s"
            for count, what in counts if count]
    return listed(held) if held else "none"


def latchup_text(measured):
    if measured.value is None:
        return f"not applicable, {measured.note}"
    return (f"{measured.value:.3f} um, margin {measured.margin:+.3f} um at "
            f"({measured.where[0]:.3f}, {measured.where[1]:.3f})")


def ratio_table(results, bench, corners, row, quantity, unit, form):
    lines = [
        f"| corner | {quantity}_A ({unit}) | {quantity}_B ({unit}) | signed error (%) | ratio error (%) | "
        f"{row['name']} ({row.get('unit', '%')}) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        entry = results[bench][corner["name"]]
        lines.append(f"| {corner['name']} | {entry['a']:{form}} | {entry['b']:{form}} | {entry['signed']:+.3g} | "
                     f"{entry['error']:.3g} | {entry['row']:.3g} |")
    worst = max(corners, key=lambda corner: results[bench][corner["name"]]["row"])["name"]
    lines += ["", f"The largest ratio error is {results[bench][worst]['row']:.3g} % at {worst}."]
    return lines


def rppd_section(cells, results, corners, rows):
    record = cells["rppd_array"][2]
    joined = ("joined end to end in Metal1 at alternate ends, and a link that a riser of the other resistor "
              "crosses runs in Metal2" if record.connection == "series" else
              "joined by a bus at each end, and a bus that a riser of the other resistor crosses runs in Metal2")
    lines = [
        "## rppd segment array rppd_array",
        "",
        "rppd_array holds two matched resistors RA and RB, drawn by draw_rppd of laven/passives.py. They are "
        "straight rppd segments side by side, all of one width and length, in the order A B B A, A B B A, and so "
        "on, so that both have one centroid. An odd count ends in one more A B. "
        f"The segments of each resistor are {joined}. Dummy segments at both ends of the row have both ends on the "
        "substrate ring, so that LVS drops them as shorted and the schematic leaves them out. One SalBlock covers "
        "every body, pSD and EXTBlock cover the whole row, and a p+ substrate ring on VSS surrounds the array.",
        "",
        *pin_table(["rppd_array"], RPPD_PINS),
        "",
        "| segment W (um) | segment L (um) | segments of each resistor | connection | dummies at each end | row | "
        "nominal R of each resistor (kOhm) | width x height (um) | area (um2) | wiring (fF) |",
        "|" + "---|" * 10,
        f"| {record.width:g} | {record.length:g} | {record.segments} | {record.connection} | {record.dummies} | "
        f"{' '.join(record.pattern)} | {record.resistance() / 1000:.2f} | {box(cells['rppd_array'][1])} | "
        f"{figures_of(results, 'rppd_array')} |",
        "",
        "The row lists the segments from left to right, dummies as D. The nominal resistance comes from the "
        "sheet resistance, the end resistance and the width bias that the process specification gives as "
        "targets. The process spreads it by about 10 %.",
        "",
        "The bench benches/rppd.sp puts 1 V across each resistor, from RA1 and RB1 down to RA2 and RB2, which sit "
        "at 0 V with VSS, and reads each current. The ratio error is 100 (max / min - 1) of the two resistances, "
        "the signed error 100 (R_A / R_B - 1). The bench runs once at each corner on the extracted cell, without "
        f"mismatch samples. The row rppd_ratio holds the ratio error to {limit_text(rows['rppd_ratio'])}.",
        "",
        *ratio_table(results, "rppd", corners, rows["rppd_ratio"], "R", "ohm", ".1f"),
    ]
    return lines


def cmim_section(cells, results, corners, rows):
    record = cells["cmim_array"][2]
    rings = "one ring" if record.dummy_ring == 1 else f"{record.dummy_ring} rings"
    lines = [
        "## cap_cmim array cmim_array",
        "",
        "cmim_array holds two matched capacitors CA and CB of equal square cap_cmim units, drawn by draw_cmim of "
        "laven/passives.py. Rows of A B B A and B A A B take turns, so that every row holds as many A as B units "
        "and both centroids lie on the middle of the array, and CB is CA turned half round about that middle. "
        "Each unit's top plate is TopMetal1 over Vmim. The buses of CA's top plates join a spine left of the "
        "array, those of CB one right of it. Each unit has its own Metal5 bottom plate, and Metal4 lines under "
        f"the columns join them, CA's to a header above the array and CB's to one below. {rings.capitalize()} of "
        "dummy units surrounds the array with both plates on VSS, and their Metal5 frame joins the p+ substrate "
        "ring at the four corners.",
        "",
        *pin_table(["cmim_array"], CMIM_PINS),
        "",
        "| unit (um) | inner rows x columns | dummy rings | rows from the bottom | units of each capacitor | "
        "MIM area of each capacitor (um2) | nominal C of each capacitor (pF) | width x height (um) | area (um2) | "
        "wiring (fF) |",
        "|" + "---|" * 10,
        f"| {record.unit:g} x {record.unit:g} | {record.rows} x {record.columns} | {record.dummy_ring} | "
        f"{' '.join(record.arrangement)} | {record.units} | {record.area_um2:g} | {record.capacitance() * 1e12:.3f} | "
        f"{box(cells['cmim_array'][1])} | {figures_of(results, 'cmim_array')} |",
        "",
        "The nominal capacitance comes from the MIM area alone at the area capacitance that the process "
        "specification gives as its target. The process spreads it by about 10 %.",
        "",
        "The bench benches/cmim.sp measures each capacitor in its own copy of the array, its top plate driven by "
        "1 V AC at 1 MHz and every other pin at ground, so that C_A and C_B are the whole capacitance of each top "
        "plate net, units and wiring. The ratio error is 100 (max / min - 1) of the two capacitances, the signed "
        "error 100 (C_A / C_B - 1). The bench runs once at each corner on the extracted cell, without mismatch "
        f"samples. The row cap_ratio holds the ratio error to {limit_text(rows['cap_ratio'])}.",
        "",
        *ratio_table(results, "cmim", corners, rows["cap_ratio"], "C", "fF", ".2f"),
    ]
    if all(entry["a"] == entry["b"] for entry in results["cmim"].values()):
        lines[-1] += (" C_A and C_B agree to every printed digit at each corner. CB is drawn as CA turned half "
                      "round, so the extraction meets the same shapes in both.")
    return lines + bare_section(cells, results)


def bare_section(cells, results):
    name = BARE[0]
    record = cells[name][2]
    return [
        "",
        f"### Without a dummy ring: {name}",
        "",
        f"{name} is drawn by the same generator with dummy_ring = 0, for a place where the block around it "
        "gives the outer units their surroundings. Without the ring the top-plate buses of CA stop short of "
        "CB's spine by the TopMetal1 space TM1.b, and still reach the top plates of the last column. The cmim "
        "bench does not measure it.",
        "",
        *pin_table([name], {**CMIM_PINS, "VSS": "p+ substrate ring"}),
        "",
        "| unit (um) | inner rows x columns | rows from the bottom | units of each capacitor | "
        "nominal C of each capacitor (pF) | width x height (um) | area (um2) | wiring (fF) |",
        "|" + "---|" * 8,
        f"| {record.unit:g} x {record.unit:g} | {record.rows} x {record.columns} | {' '.join(record.arrangement)} | "
        f"{record.units} | {record.capacitance() * 1e12:.3f} | {box(cells[name][1])} | {figures_of(results, name)} |",
    ]


def runs_text(pattern):
    """A row of segments as runs, DRRRD as "1 D, 3 R, 1 D"."""
    runs, start = [], 0
    for index in range(1, len(pattern) + 1):
        if index == len(pattern) or pattern[index] != pattern[start]:
            runs.append(f"{index - start} {pattern[start]}")
            start = index
    return ", ".join(runs)


def single_section(cells, results, corners):
    resistor, capacitor = (cells[name][2] for name in SINGLES)
    plates = ("one square cap_cmim" if capacitor.units == 1 else
              f"{capacitor.units} square cap_cmim units in parallel")
    far_end = "top" if resistor.segments % 2 else "bottom"
    nominal_r = resistor.resistance() / 1000
    nominal_c = capacitor.capacitance() * 1e12
    lines = [
        f"## Single passives {listed(SINGLES)}",
        "",
        f"rppd_rs is RS of laven_opamp, one rppd resistor of {resistor.segments} segments in series, drawn by "
        "draw_rppd_single of laven/passives.py as the series mode of the rppd array with a single resistor. The "
        "segments are joined end to end in Metal1 at alternate ends, R1 at the bottom of the first and R2 at the "
        f"{far_end} of the last. Dummy segments at both ends of the row have both ends on the substrate ring, "
        "one SalBlock covers every body, and pSD and EXTBlock cover the whole row.",
        "",
        f"cmim_cmn is CMN of laven_opamp, {plates}, drawn by draw_cmim_single. The TopMetal1 plate reaches up to "
        "a TopMetal1 bus above the MIM, which carries TOP, and the Metal5 bottom plate reaches down over a Metal4 "
        "header below it, which carries BOT. It has no dummy units. Both cells sit inside a p+ substrate ring on "
        "VSS.",
        "",
        *pin_table(SINGLES, SINGLE_PINS),
        "",
        "| cell | segment W (um) | segment L (um) | segments | row | nominal R (kOhm) | width x height (um) | "
        "area (um2) | wiring (fF) |",
        "|" + "---|" * 9,
        f"| rppd_rs | {resistor.width:g} | {resistor.length:g} | {resistor.segments} | {runs_text(resistor.pattern)} | "
        f"{nominal_r:.2f} | {box(cells['rppd_rs'][1])} | {figures_of(results, 'rppd_rs')} |",
        "",
        "| cell | MIM side (um) | units | MIM area (um2) | nominal C (pF) | width x height (um) | area (um2) | "
        "wiring (fF) |",
        "|" + "---|" * 8,
        f"| cmim_cmn | {capacitor.side:g} | {capacitor.units} | {capacitor.area_um2:g} | {nominal_c:.3f} | "
        f"{box(cells['cmim_cmn'][1])} | {figures_of(results, 'cmim_cmn')} |",
        "",
        "The row of rppd_rs lists its segments from left to right, dummies as D. The nominal R comes from the "
        "targets of the process specification as for the array. The nominal C comes from the MIM area at the "
        "target area capacitance and from the MIM perimeter at the target perimeter capacitance of the process "
        "specification.",
        "",
        "The bench benches/rppd.sp puts 1 V across RS, from R1 down to R2, which sits at 0 V with VSS, and "
        "reads RS (rs_kohm) from the current. The bench benches/cmim.sp drives TOP with 1 V AC at 1 MHz with BOT "
        "and VSS at ground, as it does the top plate of CA, and reads CMN (cmn_pf) from the current, so that CMN "
        "holds the wiring of TOP as well. Both run once at each corner on the extracted cells, beside the ratio "
        "of the arrays, and no row of the specification holds them. The deviation is 100 (value / nominal - 1).",
        "",
        f"| corner | RS (kOhm) | RS against {nominal_r:.2f} kOhm (%) | CMN (pF) | CMN against {nominal_c:.3f} pF (%) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        found = results["single"][corner["name"]]
        lines.append(f"| {corner['name']} | {found['rs_kohm']:.2f} | {deviation(found['rs_kohm'], nominal_r):+.2f} | "
                     f"{found['cmn_pf']:.3f} | {deviation(found['cmn_pf'], nominal_c):+.2f} |")
    return lines


def deviation(value, nominal):
    return 100 * (value / nominal - 1)


def crossings_section(kept):
    return document_lines(
        "The benches of the binding rows (mirror, rppd and cmim) also run outside CI with `make crossings`, on "
        "the extracted cells, at five crossings of the operating range beyond the corners above. They are ss at "
        "-40 C, ff at 125 C with VDD = 3.0 V, tt at 125 C with rppd bcs, and ss and ff at 27 C with the rppd and "
        "MIM corners set against the MOS corner. The pair bench holds only a stretch row over mismatch samples, "
        "which the crossings do not run. At VDD = 3.0 V the PMOS cascode outputs held at 2.7 V sit only 0.3 V "
        "below VDD, at the edge of the cascode's compliance, so the mirror error of ff_hot_3v0 is the largest of "
        "the crossings and comes from cascode_p and cascode_p_l065 at 2.7 V. The section below is typed by that "
        "run and kept when this document is typed again.",
        kept)


def markdown(configured, cells, results, layouts, corners, rows, made, kept=None):
    report = results["report"]
    ratios = bench_ratios(cells, results)
    lines = [
        "# Primitives of release 0.2",
        "",
        f"The {len(RELEASE)} cells of release 0.2 of LAVEN hold its primitives: the common-centroid differential "
        "pairs, the plain and the low-voltage cascode current mirrors, the guard rings they sit in, the rppd "
        "segment array and the cap_cmim array. Beside them, the same generators draw cells at the sizes of "
        "laven_opamp: its input pair, a matched pair, two mirrors of unit fingers, a single rppd resistor, a "
        "single cap_cmim capacitor, and the cap_cmim array without its ring of dummy units. "
        f"The library holds {len(configured)} cells in all. Each cell is drawn by its "
        "script in cells/CELL/ with an xschem schematic beside it (typed from the cell's record by laven.views "
        f"for the cells of laven_opamp), and `{COMMAND}` signs them off together with the kit's DRC, LVS against "
        "the schematics, extraction with wire resistance and the benches below on the extracted netlists, at the "
        f"corners {listed(corner_text(corner) for corner in corners)}. The sizes are those of the records that "
        "the cell scripts return. Area and wiring are signoff's figures CELL.area_um2 and CELL.wiring_fF, the "
        "wiring being the capacitance of the extracted wires.",
        "",
        *pair_section(cells, results, rows),
        "",
        *amplifier_pair_section(cells, results),
        "",
        *mirror_section(cells, results, corners, rows),
        "",
        *unit_mirror_section(cells, results, corners, rows, ratios),
        "",
        *ring_section(cells, results, layouts),
        "",
        *rppd_section(cells, results, corners, rows),
        "",
        *cmim_section(cells, results, corners, rows),
        "",
        *single_section(cells, results, corners),
        "",
        *crossings_section(kept),
        "",
        "## The run",
        "",
        "The rings and the latch-up distances were measured by laven.checks.ring and laven.checks.latchup on the "
        "GDS files in build/gds. On every layer that those checks read, these files hold the layouts that the run "
        "extracted, and the cell scripts draw them again unchanged. The figures come from "
        f"`{COMMAND}` (signoff {report['version']}, verdict {report['verdict']}) of {made}, typed by "
        "doc/primitives.py.",
    ]
    return "\n".join(lines) + "\n"


def main():
    try:
        names, pattern = library(CONFIG)
        if sorted(names) != sorted(SECTIONS):
            raise RunError(f"{CONFIG} lists {listed(names)}, where the document has sections for {listed(SECTIONS)}")
        corners, rows = specification(LIMITS)
        samples = rows.get("pair_offset_sigma", {}).get("samples")
        if isinstance(samples, bool) or not isinstance(samples, int):
            raise RunError(f"{LIMITS} gives no sample count for the row pair_offset_sigma")
        results = run_results(RUN, SECTIONS, corners, samples)
        paths = layout_paths(SECTIONS, pattern)
        as_run(paths, RUN)
        cells = drawn(SECTIONS)
        layouts = layout_results(cells, paths)
        made = datetime.date.fromtimestamp((RUN / "report.json").stat().st_mtime).isoformat()
        text = markdown(names, cells, results, layouts, corners, rows, made, kept_section(TARGET))
    except (RunError, CrossingError, tech.KitError) as error:
        print(f"primitives: {error}", file=sys.stderr)
        return 1
    TARGET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
