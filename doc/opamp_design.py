"""Types the devices, budget, estimates and rows sections of doc/opamp_design.md (python doc/opamp_design.py [FILE])."""

import argparse
import csv
import fnmatch
import hashlib
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laven import mos, noise, passives, runfolder, sizing, spice, tech
from laven.build import ROOT, load_script

COMMAND = "signoff run signoff/laven_opamp.toml"
RUN = ROOT / "build" / "signoff" / "laven_opamp"
LIMITS = ROOT / "signoff" / "laven_opamp.limits.toml"
NETLIST = ROOT / "build" / "netlist" / "laven_opamp.spice"
NETLIST_INPUT = "build/netlist/laven_opamp.spice"  # its key among the inputs of report.json
TARGET = ROOT / "doc" / "opamp_design.md"
SECTIONS = ("devices", "budget", "estimates", "rows", "groups")
DESIGN = load_script("cells/laven_opamp/design.py", "laven_opamp_design")
GROUPS = load_script("cells/laven_opamp/groups.py", "laven_opamp_groups")
GENERATORS = {"pair": "pair.draw", "matched": "pair.draw_matched", "mirror": "mirror.draw_units",
              "cascode": "mirror.draw_units", "mos": "mos.draw", "rppd": "passives.draw_rppd_single",
              "cmim": "passives.draw_cmim_single"}
AREA_STRETCH = 40000  # um2, the area row

# FOLLOWER
LOAD_RESISTANCE = 10e3
LOAD_CAPACITANCE = 10e-12
VALUES = ("ids", "gm", "gds", "cgg", "vgs")
TYPICAL = "tt"
HOT = "ff_hot"
PSRR_FREQUENCY = 1e5
UA = 1e-6
RAMP = 100e-6  # s, the supply ramp of benches/startup.sp
SWING_PASSES = 3  # the gap moves the load current by a few %, so two passes settle it
NOISE_SOURCES = ("MN1", "MP1", "MP4", "MN4", "MPX2")
GAMMA = sizing.LONG_CHANNEL_GAMMA

# BUDGET of the architecture, uA at tt; a block holds the devices of its name patterns
BLOCKS = (
    ("bias and start-up", ("MA*", "MS[0-9]*", "MB[0-9]*", "MBK", "MVS*"), 15),
    ("input tails", ("MTP", "MSW", "MNM*", "MPX*"), 40),
    ("summing circuit", ("MP3", "MP4", "MP5", "MP6", "MN3", "MN4", "MN5", "MN6"), 50),
    ("class-AB control", ("MQ*", "MBN*", "MCP*", "MCN*", "MABP", "MABN", "MFP", "MFN"), 15),
    ("output quiescent", ("MOP", "MON"), 70),
)
BUDGET_TOTAL = 190  # uA at tt
BUDGET_HOT = 250  # uA at ff_hot, at most
BUDGET_TOLERANCE = 0.01  # relative, block sum against the VDD current

WHERE_SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
WHERE_STATISTIC = re.compile(r"^(\S+), (\w+) of (\d+) samples$")


RunError = runfolder.RunError


# MARKERS
def markers(name, script="doc/opamp_design.py"):
    return f"<!-- {name}, typed by {script} -->", f"<!-- end of {name} -->"


def fill(text, name, body, script="doc/opamp_design.py"):
    start, end = markers(name, script)
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise RunError(f"the target must hold {start!r} once, followed by {end!r} once")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{body}\n{end}{tail}"


# SPECIFICATION
def specification(limits=LIMITS):
    """(corners, spec rows) of the limits file, each in its order there."""
    found = tomllib.loads(Path(limits).read_text())
    return found["corner"], found["spec"]


def corner_of(corners, name):
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise RunError(f"the limits name no corner {name}")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return " and ".join(bounds) or "no limit"


# RUN FOLDER
def read_report(run):
    return runfolder.read_report(run, COMMAND)


class Values(dict):
    """(row, where) to value, from one netlist: "schematic", or "layout" for the extracted layout."""

    netlist = "schematic"


def read_values(run, specs):
    """Every row of spec/values.csv as (row, where) to value, each checked against its limits row.

    A run on the layout gives the extracted figures, and a run without one the schematic's.
    """
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    by_name = {spec["name"]: spec for spec in specs}
    tables = {"schematic": Values(), "layout": Values()}
    tables["layout"].netlist = "layout"
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path} has the columns {reader.fieldnames}, not row, where, value, unit and netlist")
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise RunError(f"{path}: line {number} does not have five cells")
            if line["row"] not in by_name:
                raise RunError(f"{path}: line {number} holds row {line['row']!r}, which {LIMITS.name} does not name")
            try:
                value = float(line["value"])
            except ValueError:
                raise RunError(f"{path}: row {line['row']} at {line['where']} has no number in "
                               f"{line['value']!r}") from None
            if not math.isfinite(value):
                raise RunError(f"{path}: row {line['row']} at {line['where']} is not finite")
            unit = by_name[line["row"]].get("unit", "")
            if line["unit"] != unit:
                raise RunError(f"{path}: row {line['row']} at {line['where']} is in {line['unit']!r}, "
                               f"its limits in {unit!r}")
            if line["netlist"] not in tables:
                raise RunError(f"{path}: line {number} is on the netlist {line['netlist']!r}, not schematic or layout")
            tables[line["netlist"]][(line["row"], line["where"])] = value
    return tables["layout"] or tables["schematic"]


def simulated(values, row, where=TYPICAL, run=RUN):
    if (row, where) not in values:
        netlist = "extracted layout" if getattr(values, "netlist", "") == "layout" else "schematic"
        raise RunError(f"{run / 'spec' / 'values.csv'}: no row {row} at {where} on the {netlist}")
    return values[(row, where)]


# OPERATING POINT
@dataclass
class Point:
    """The follower at VDD/2 at one corner: each device's VALUES and the VDD current, in SI units."""

    corner: str
    devices: dict
    vdd_current: float

    def get(self, name, value):
        if value not in self.devices.get(name, {}):
            raise RunError(f"the follower at {self.corner} holds no {value} of {name}")
        return self.devices[name][value]


def vector(row, value):
    return f"@n.xa.x{row.name.lower()}.n{mos.DEVICES[row.model]}[{value}]"


def corner_libraries(corner):
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    return (f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}\n"
            f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}\n")


def follower_deck(rows, corner):
    vdd = corner["vdd"]
    lines = [f"* laven_opamp follower at VDD/2, operating point at {corner['name']}, typed by doc/opamp_design.py",
             corner_libraries(corner).rstrip("\n"),
             f"VDD vdd 0 {vdd:g}",
             f"VIN inp 0 {vdd / 2:g}",
             f"VMID mid 0 {vdd / 2:g}",
             "XA inp out out vdd 0 laven_opamp",
             f"RL out mid {LOAD_RESISTANCE:g}",
             f"CL out mid {LOAD_CAPACITANCE:g}",
             ".control",
             "op"]
    for row in rows:
        for value in VALUES:
            lines += [f"let value = {vector(row, value)}", f'echo "{row.name}.{value} = $&value"']
    lines += ["let value = -i(vdd)", 'echo "vdd_current = $&value"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(output, rows, corner_name):
    """A Point from ngspice's output; an error line or a missing figure raises RunError."""
    failures = spice.errors(output)
    if failures:
        raise RunError(f"the follower at {corner_name} failed: {failures[0]}")
    try:
        found = spice.figures(output)
    except spice.SpiceError as error:
        raise RunError(f"the follower at {corner_name}: {error}") from None
    wanted = [f"{row.name}.{value}" for row in rows for value in VALUES] + ["vdd_current"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"the follower at {corner_name} printed no {', '.join(missing[:5])}"
                       + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    devices = {row.name: {value: found[f"{row.name}.{value}"] for value in VALUES} for row in rows}
    return Point(corner_name, devices, found["vdd_current"])


def operating_point(rows, corner, netlist=NETLIST, folder=None):
    """One ngspice op of the follower at one corner of the limits."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RunError(f"{netlist} is missing; run `make build` first")
    with tempfile.TemporaryDirectory(prefix="opamp_design_") as scratch:
        run_folder = Path(folder or scratch) / corner["name"]
        try:
            output = spice.run(follower_deck(rows, corner), run_folder, includes=[netlist],
                               process=corner["process"], temp=corner["temp"], vdd=corner["vdd"])
        except (spice.SpiceError, tech.KitError) as error:
            raise RunError(f"the follower at {corner['name']} did not run: {error}") from None
    return read_point(output, rows, corner["name"])


# BUDGET
def from_vdd(row):
    return row.model == "pmos" and row.nets[2] == "vdd"


def block_of(name):
    found = [block for block, patterns, _ in BLOCKS if any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)]
    if len(found) > 1:
        raise RunError(f"{name} falls in the blocks {' and '.join(found)}")
    return found[0] if found else None


def split(rows, point):
    """Per block, the devices whose source is vdd and the sum of their drain currents in A."""
    blocks = {block: ([], 0.0) for block, _, _ in BLOCKS}
    for row in rows:
        if not from_vdd(row):
            continue
        block = block_of(row.name)
        if block is None:
            raise RunError(f"{row.name} draws from VDD but falls in no block")
        names, current = blocks[block]
        blocks[block] = (names + [row.name], current + abs(point.devices[row.name]["ids"]))
    return blocks


def check_total(blocks, point, tolerance=BUDGET_TOLERANCE):
    total = sum(current for _, current in blocks.values())
    if not math.isclose(total, point.vdd_current, rel_tol=tolerance):
        raise RunError(f"at {point.corner} the blocks draw {total / UA:.2f} uA, the VDD current is "
                       f"{point.vdd_current / UA:.2f} uA, more than {tolerance * 100:g} % apart")
    return total


def sized_current(rows, names):
    """The sizing rows' current of the named devices in A; width-sized ones carry none."""
    by_name = {row.name: row for row in rows}
    return sum(by_name[name].current or 0.0 for name in names)


# ESTIMATES
def miller(passive_list=None):
    """(Cmn, Cmp) in F from the cap_cmim passives, w and l in um."""
    if passive_list is None:
        passive_list = DESIGN.drawn_passives()
    found = {entry["name"]: entry["w"] * entry["l"] * 1e-12 * passives.CMIM_AREA_CAPACITANCE
             for entry in passive_list if entry["kind"] == "cmim"}
    if set(found) != {"CMN", "CMP"}:
        raise RunError(f"the passives hold the cap_cmim {', '.join(sorted(found)) or 'none'}, not CMN and CMP")
    return found["CMN"], found["CMP"]


def input_gm(point):
    return point.devices["MN1"]["gm"] + point.devices["MP1"]["gm"]


def output_gm(point):
    return point.devices["MOP"]["gm"] + point.devices["MON"]["gm"]


def unity_gain(point, cmn, cmp):
    return input_gm(point) / (2 * math.pi * (cmn + cmp))


def node_resistance(point):
    """(R_up, R_down, R_node) at gp and gn, the class-AB control left out."""
    device = point.devices
    up = (device["MP6"]["gm"] / device["MP6"]["gds"]) / (device["MP4"]["gds"] + device["MPX2"]["gds"]
                                                         + device["MN1"]["gds"])
    down = (device["MN6"]["gm"] / device["MN6"]["gds"]) / (device["MN4"]["gds"] + device["MP1"]["gds"])
    return up, down, up * down / (up + down)


def output_gain(point, load=LOAD_RESISTANCE):
    return output_gm(point) / (1 / load + point.devices["MOP"]["gds"] + point.devices["MON"]["gds"])


def dc_gain_db(point):
    return 20 * math.log10(input_gm(point) * node_resistance(point)[2] * output_gain(point))


def output_gate(point):
    return point.devices["MOP"]["cgg"] + point.devices["MON"]["cgg"]


def second_pole(point, cmn, cmp, load=LOAD_CAPACITANCE):
    miller_total, gate = cmn + cmp, output_gate(point)
    return output_gm(point) * miller_total / (2 * math.pi * (load * (gate + miller_total) + gate * miller_total))


def phase_margin(point, cmn, cmp):
    return 90 - math.degrees(math.atan(unity_gain(point, cmn, cmp) / second_pole(point, cmn, cmp)))


def psrr_db(point, cmn, cmp, frequency=PSRR_FREQUENCY):
    return 20 * math.log10(unity_gain(point, cmn, cmp) / frequency) - 20 * math.log10(cmp / (cmn + cmp))


def quiescent_budget(rows):
    """(current in A, width-sized names left out) over the devices whose source is vdd."""
    drawing = [row for row in rows if from_vdd(row)]
    return (sum(row.current for row in drawing if row.current is not None),
            [row.name for row in drawing if row.current is None])


def row_of(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise RunError(f"the sizing rows hold no {name}")


def gm_id_at(table, current_density):
    """gm/ID of a sizing table at ID/W in A/m, interpolated in log(ID/W) from the gm/ID peak to strong inversion."""
    part = table.monotonic()[::-1]
    low, high = table.density[part[0]], table.density[part[-1]]
    if not low <= current_density <= high:
        raise RunError(f"ID/W = {current_density:.3g} A/m is outside the range {low:.3g} to {high:.3g} A/m "
                       f"of the {table.label} table")
    return float(np.interp(math.log(current_density), np.log(table.density[part]), table.gm_id[part]))


def swing_gap(point, row, table, vdd, load=LOAD_RESISTANCE):
    """(gap in V, drain current in A) of an output device at its rail, the gap taken as 2 / (gm/ID) there."""
    idle = abs(point.get(row.name, "ids"))
    gap = 0.0
    for _ in range(SWING_PASSES):
        current = (vdd / 2 - gap) / load + idle
        gap = 2 / gm_id_at(table, current / (row.w * 1e-6))
    return gap, current


def input_noise(point, temp):
    """Thermal noise density at the input in V/rtHz, both sides of the pairs and of the summing circuit."""
    sources = sum(point.get(name, "gm") for name in NOISE_SOURCES)
    pairs = point.get("MN1", "gm") + point.get("MP1", "gm")
    return math.sqrt(8 * noise.BOLTZMANN * (temp + noise.KELVIN) * GAMMA * sources) / pairs


def slew_rate(point, cmn, cmp):
    return abs(point.get("MTP", "ids")) / (cmn + cmp)


def wake_up(point, vdd, ramp=RAMP):
    """(VDD in V, time in s) at which the beta multiplier's diodes MA1 and MA3 conduct during the supply ramp."""
    supply = abs(point.get("MA1", "vgs")) + abs(point.get("MA3", "vgs"))
    if supply >= vdd:
        raise RunError(f"the beta multiplier needs {supply:.3f} V, more than the {vdd:g} V at the end of the ramp")
    return supply, ramp * supply / vdd


# TEXT
def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def figure(value, digits=4):
    return f"{value:.{digits}g}"


def devices_table(rows, point):
    lines = ["| device | role | W (um) | L (um) | nf | ID (uA) | gm/ID (1/V) | Vdsat (mV) | region | "
             "gate-resistance noise (%) | ID at tt (uA) | gm/ID at tt (1/V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = point.devices[row.name]
        current = abs(found["ids"])
        lines.append(f"| {row.name} | {row.role} | {sizing.um(row.w)} | {sizing.um(row.l)} | {row.nf} | "
                     f"{sizing.number(row.current, 1e6)} | {sizing.number(row.gm_id)} | "
                     f"{sizing.number(row.vdsat, 1e3)} | {row.region or '-'} | "
                     f"{sizing.number(row.gate_share, 100, 2)} | {current / UA:.3g} | "
                     f"{found['gm'] / current:.3g} |")
    lines += ["", "W, L and nf come from `laven.sizing.size(design.BUDGET)` of cells/laven_opamp/design.py. ID, gm/ID "
                  "and Vdsat are the budget's, from the tt tables at |Vds| = 1 V, a ratio device taking its "
                  "current from the drawn widths. The gate-resistance share is computed for the devices whose "
                  "fingers the noise sets. The last two columns are the operating point of the follower at "
                  "VDD/2 at tt."]
    return "\n".join(lines)


def budget_table(rows, points):
    typical, hot = points[TYPICAL], points[HOT]
    splits = {corner: split(rows, point) for corner, point in points.items()}
    totals = {corner: check_total(splits[corner], point) for corner, point in points.items()}
    lines = ["| block | devices drawing from VDD | architecture (uA) | sizing rows (uA) | tt (uA) | ff_hot (uA) |",
             "|---|---|---|---|---|---|"]
    for block, _, planned in BLOCKS:
        names, current = splits[TYPICAL][block]
        lines.append(f"| {block} | {', '.join(names) or '-'} | {planned:g} | "
                     f"{sized_current(rows, names) / UA:.1f} | {current / UA:.1f} | "
                     f"{splits[HOT][block][1] / UA:.1f} |")
    sized_total, _ = quiescent_budget(rows)
    lines.append(f"| total | | {BUDGET_TOTAL:g}, at most {BUDGET_HOT:g} at ff_hot | {sized_total / UA:.1f} | "
                 f"{totals[TYPICAL] / UA:.1f} | {totals[HOT] / UA:.1f} |")
    apart = {corner: abs(totals[corner] / point.vdd_current - 1) * 100 for corner, point in points.items()}
    lines += ["", f"Each block sums the drain currents of its devices whose source is vdd, in the follower at VDD/2 "
                  f"with 10 kOhm and 10 pF to VDD/2. The VDD current of the same operating point is "
                  f"{typical.vdd_current / UA:.1f} uA at tt and {hot.vdd_current / UA:.1f} uA at ff_hot, and the "
                  f"block sums lie {apart[TYPICAL]:.3f} % and {apart[HOT]:.3f} % from it, where the generator "
                  f"allows {BUDGET_TOLERANCE * 100:g} %. Width-sized devices carry no current in the sizing rows."]
    return "\n".join(lines)


def estimates_table(rows, point, values, cmn, cmp, corner, run=RUN, table_lookup=sizing.tt_table):
    gain = dc_gain_db(point)
    bandwidth = unity_gain(point, cmn, cmp)
    margin = phase_margin(point, cmn, cmp)
    rejection = psrr_db(point, cmn, cmp)
    quiescent, left_out = quiescent_budget(rows)
    up, down, node = node_resistance(point)
    found = {name: simulated(values, name, run=run) for name in (
        "dc_gain", "unity_gain_bandwidth", "phase_margin", "psrr_vdd", "quiescent_current", "swing_low", "swing_high",
        "input_noise", "slew_rate", "startup")}
    gaps = {}
    for side, name in (("low", "MON"), ("high", "MOP")):
        device = row_of(rows, name)
        try:
            table = table_lookup(device.model, device.l)
        except sizing.SizingError as error:
            raise RunError(f"{name}: {error}") from None
        gaps[side] = swing_gap(point, device, table, corner["vdd"])
    density = input_noise(point, corner["temp"])
    rate = slew_rate(point, cmn, cmp)
    wake_supply, wake_time = wake_up(point, corner["vdd"])
    lines = ["| figure | formula | estimate | simulated at tt | estimate against simulated |",
             "|---|---|---|---|---|",
             f"| DC gain (dB) | 20 log10((gm_MN1 + gm_MP1) R_node A_out) | {gain:.1f} | {found['dc_gain']:.1f} | "
             f"{gain - found['dc_gain']:+.1f} dB |",
             f"| UGB (MHz) | (gm_MN1 + gm_MP1) / (2 pi (Cmn + Cmp)) | {bandwidth / 1e6:.2f} | "
             f"{found['unity_gain_bandwidth']:.2f} | x{bandwidth / 1e6 / found['unity_gain_bandwidth']:.2f} |",
             f"| phase margin (deg) | 90 - atan(UGB / p2) | {margin:.1f} | {found['phase_margin']:.1f} | "
             f"{margin - found['phase_margin']:+.1f} deg |",
             f"| PSRR(VDD) at 100 kHz (dB) | 20 log10(UGB / 100 kHz) - 20 log10(Cmp / (Cmn + Cmp)) | "
             f"{rejection:.1f} | {found['psrr_vdd']:.1f} | {rejection - found['psrr_vdd']:+.1f} dB |",
             f"| quiescent current (uA) | sum of the sizing rows' ID whose source is vdd | {quiescent / UA:.1f} | "
             f"{found['quiescent_current']:.1f} | x{quiescent / UA / found['quiescent_current']:.2f} |",
             f"| swing gap to VSS (V) | 2 / (gm/ID)_MON at ID = (VDD/2 - gap) / 10 kOhm + ID_MON | "
             f"{gaps['low'][0]:.3f} | {found['swing_low']:.3f} | x{gaps['low'][0] / found['swing_low']:.2f} |",
             f"| swing gap to VDD (V) | 2 / (gm/ID)_MOP at ID = (VDD/2 - gap) / 10 kOhm + ID_MOP | "
             f"{gaps['high'][0]:.3f} | {found['swing_high']:.3f} | x{gaps['high'][0] / found['swing_high']:.2f} |",
             f"| input noise at 100 kHz (nV/rtHz) | sqrt(8 k T gamma (gm_MN1 + gm_MP1 + gm_MP4 + gm_MN4 + gm_MPX2)) / "
             f"(gm_MN1 + gm_MP1) | {density * 1e9:.1f} | {found['input_noise']:.1f} | "
             f"x{density * 1e9 / found['input_noise']:.2f} |",
             f"| slew rate (V/us) | ID_MTP / (Cmn + Cmp) | {rate / 1e6:.2f} | {found['slew_rate']:.2f} | "
             f"x{rate / 1e6 / found['slew_rate']:.2f} |",
             f"| start-up after the ramp (us) | 0 once VDD passes Vgs_MA1 + abs(Vgs_MA3) within the "
             f"{RAMP * 1e6:g} us ramp | 0 (VDD = {wake_supply:.2f} V at {wake_time * 1e6:.1f} us) | "
             f"{found['startup']:.1f} | {0 - found['startup']:+.1f} us |",
             "",
             "| quantity | formula | value at tt |",
             "|---|---|---|",
             f"| gm_MN1 + gm_MP1 | | {point.devices['MN1']['gm'] / UA:.1f} + {point.devices['MP1']['gm'] / UA:.1f} "
             f"uS |",
             f"| Cmn, Cmp | w l 1.5 fF/um2 of CMN and CMP | {cmn * 1e12:.3f}, {cmp * 1e12:.3f} pF |",
             f"| R_up | (gm_MP6 / gds_MP6) / (gds_MP4 + gds_MPX2 + gds_MN1) | {up / 1e6:.1f} MOhm |",
             f"| R_down | (gm_MN6 / gds_MN6) / (gds_MN4 + gds_MP1) | {down / 1e6:.1f} MOhm |",
             f"| R_node | R_up R_down / (R_up + R_down) | {node / 1e6:.1f} MOhm |",
             f"| A_out | (gm_MOP + gm_MON) / (1 / 10 kOhm + gds_MOP + gds_MON) | {output_gain(point):.1f} |",
             f"| C1 | cgg_MOP + cgg_MON | {output_gate(point) * 1e12:.3f} pF |",
             f"| p2 | (gm_MOP + gm_MON) Cm / (2 pi (CL (C1 + Cm) + C1 Cm)), Cm = Cmn + Cmp, CL = 10 pF | "
             f"{second_pole(point, cmn, cmp) / 1e6:.2f} MHz |",
             f"| ID_MON, ID_MOP at the gaps | (VDD/2 - gap) / 10 kOhm + ID at VDD/2 | "
             f"{gaps['low'][1] / UA:.1f}, {gaps['high'][1] / UA:.1f} uA |",
             f"| (gm/ID)_MON, (gm/ID)_MOP at the gaps | tt sizing table of the device's L at ID/W | "
             f"{2 / gaps['low'][0]:.2f}, {2 / gaps['high'][0]:.2f} 1/V |",
             f"| gm_MP4 + gm_MN4 + gm_MPX2 | | {point.get('MP4', 'gm') / UA:.1f} + {point.get('MN4', 'gm') / UA:.1f} + "
             f"{point.get('MPX2', 'gm') / UA:.1f} uS |",
             f"| ID_MTP | | {abs(point.get('MTP', 'ids')) / UA:.1f} uA |",
             f"| Vgs_MA1 + abs(Vgs_MA3) | | {abs(point.get('MA1', 'vgs')):.3f} + "
             f"{abs(point.get('MA3', 'vgs')):.3f} V |",
             "",
             "ID, Vgs, gm, gds and cgg are PSP's at the operating point of the follower at VDD/2 at tt; PSP's cgg leaves out "
             "the overlaps. R_node and with it the gain leave out the class-AB control transistors between gp and "
             "gn. The phase margin leaves out every pole above p2, so it is an upper bound. The simulated bandwidth "
             "and phase margin are the least of the follower at 0.3 V, VDD/2 and VDD - 0.3 V, the estimates are "
             "at VDD/2."]
    if left_out:
        lines[-1] += f" The quiescent estimate leaves out {listed(left_out)}, sized by width, with no budget current."
    lines += ["",
              "The swing gaps take Vdsat of the output device as 2 / (gm/ID) at the current it carries at the gap, "
              "with gm/ID read from the tt table of its length at abs(Vds) = 1 V. The bench places the gap where the "
              "open-loop gain has fallen 6 dB from mid-supply, that is about where the output conductance has "
              "doubled, gds of the output device having grown to match 1 / 10 kOhm and the other device's gds as its "
              "Vds falls to Vdsat. The estimate leaves out the shape of that triode edge and the rise of gm with the "
              "current. It also adds the device's whole current at VDD/2 to the load current. Near the rail the "
              "class-AB control lowers the other device to its minimum current, and only that minimum adds to the "
              "load current, so the current is taken high.",
              "",
              f"The input noise is the thermal channel noise of the input pairs and of MP4, MN4 and MPX2, doubled "
              f"for the two sides of the summing circuit, at T = {corner['temp'] + noise.KELVIN:.2f} K with "
              f"gamma = 2/3, the long-channel value in saturation. The input pairs run in weak inversion, where the "
              f"factor is n/2, close to 2/3 for n near 1.3. Flicker noise at 100 kHz is left out, as are the "
              f"cascodes and the class-AB control. The slew rate takes the whole tail current of MTP into the Miller "
              f"capacitors, and the simulated figure is the slower edge of a 2 V step. The start-up estimate is 0 "
              f"because the beta multiplier's diodes MA1 and MA3 carry their tt current once VDD passes the sum of "
              f"their Vgs, before the ramp ends. It leaves out the time the bias and the output take to settle "
              f"after that."]
    return "\n".join(lines)


def corner_cells(spec, values, corner_names):
    """Each corner's cell of one limits row: the value, the worst sample, or the statistic."""
    cells = {name: [] for name in corner_names}
    samples = {}
    for (row, where), value in values.items():
        if row != spec["name"]:
            continue
        sample = WHERE_SAMPLE.match(where)
        statistic = WHERE_STATISTIC.match(where)
        if where in cells:
            cells[where].append(figure(value))
        elif sample and sample.group(1) in cells:
            samples.setdefault(sample.group(1), []).append((value, int(sample.group(2))))
        elif statistic and statistic.group(1) in cells:
            cells[statistic.group(1)].append(f"{figure(value)} ({statistic.group(2)} of {statistic.group(3)} "
                                             f"samples)")
        else:
            raise RunError(f"row {spec['name']} at {where!r} is at no corner of the limits")
    for corner, found in samples.items():
        found.sort(key=lambda pair: pair[1])
        if "max" in spec or "min" in spec:
            value, number = max(found) if "max" in spec else min(found)
            cells[corner].append(f"{figure(value)} (worst of {len(found)} samples, sample {number})")
        else:
            cells[corner].append(f"{figure(min(found)[0])} to {figure(max(found)[0])} ({len(found)} samples)")
    return {name: "; ".join(found) or "not measured" for name, found in cells.items()}


def rows_table(specs, values, corner_names, report, made):
    lines = ["| row | limit | " + " | ".join(corner_names) + " |",
             "|---|---|" + "---|" * len(corner_names)]
    for spec in specs:
        cells = corner_cells(spec, values, corner_names)
        name = f"{spec['name']} (stretch)" if spec.get("stretch") else spec["name"]
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells[corner] for corner in corner_names)
                     + " |")
    netlist = "extracted layout" if getattr(values, "netlist", "") == "layout" else "schematic"
    lines += ["", f"From `{COMMAND}` (signoff {report['version']}, verdict {report['verdict']}) of {made}, on the "
                  f"{netlist}, typed by doc/opamp_design.py."]
    return "\n".join(lines)


def netlist_note(report, netlist):
    """A sentence when the simulated netlist is not the one the signoff run read."""
    recorded = report.get("inputs", {}).get(NETLIST_INPUT)
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    if recorded is None or recorded == digest:
        return ""
    return (f" The netlist simulated here (sha256 {digest[:12]}) is not the one the signoff run read "
            f"({recorded[:12]}), so the simulated column and the operating point come from different netlists.")


def groups_table(drawn):
    """Every group with its generator, its laven_cells cell, its box and area, and the sum."""
    lines = ["| group | devices | generator | laven_cells cell | box (um) | area (um2) |", "|---|---|---|---|---|---|"]
    total = 0.0
    for group, width, height in drawn:
        area = width * height
        total += area
        lines.append(f"| {group.name} | {', '.join(group.devices)} | {GENERATORS[group.kind]} | {group.cell or '-'} | "
                     f"{width:.2f} x {height:.2f} | {area:.0f} |")
    lines.append(f"| sum | {sum(len(group.devices) for group, _, _ in drawn)} devices | | | | {total:.0f} |")
    lines += ["", f"Drawn by cells/laven_opamp/groups.py from the sizing table, each group alone with its ring or tie, "
                  f"typed by doc/opamp_design.py. The area row (stretch, at most {AREA_STRETCH} um2) leaves "
                  f"{AREA_STRETCH / total:.2f} times the sum of the groups for their placement and routing."]
    return "\n".join(lines) + "\n"


def sections(run=RUN, limits=LIMITS, netlist=NETLIST, rows=None, folder=None):
    """The body of each marked section."""
    corners, specs = specification(limits)
    report, made = read_report(run)
    values = read_values(run, specs)
    if rows is None:
        try:
            rows = sizing.size(DESIGN.BUDGET)
        except sizing.SizingError as error:
            raise RunError(f"the sizing failed: {error}") from None
    points = {name: operating_point(rows, corner_of(corners, name), netlist, folder) for name in (TYPICAL, HOT)}
    cmn, cmp = miller()
    return {
        "devices": devices_table(rows, points[TYPICAL]),
        "budget": budget_table(rows, points),
        "estimates": estimates_table(rows, points[TYPICAL], values, cmn, cmp, corner_of(corners, TYPICAL), run)
        + netlist_note(report, netlist),
        "rows": rows_table(specs, values, [corner["name"] for corner in corners], report, made),
        "groups": groups_table(GROUPS.areas()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/opamp_design.py")
    parser.add_argument("target", nargs="?", default=str(TARGET), help="document with the four marker pairs")
    target = Path(parser.parse_args(argv).target)
    try:
        if not target.is_file():
            raise RunError(f"{target} is missing")
        bodies = sections(RUN, LIMITS, NETLIST)
        text = target.read_text()
        for name in SECTIONS:
            text = fill(text, name, bodies[name])
    except (RunError, tech.KitError) as error:
        print(f"opamp_design: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
