"""The groups of laven_opamp, each drawn by one LAVEN generator at the sizing table's sizes."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from laven import mirror, mos, pair, passives, sizing
from laven.build import ROOT, load_script, new_layout


@dataclass
class Group:
    name: str
    kind: str  # pair, matched, mirror, cascode, mos, rppd or cmim
    devices: tuple  # amplifier devices: the reference first for a mirror, A then B for a pair
    options: dict = field(default_factory=dict)
    pins: tuple = ()  # output pins of a mirror, one for each output device
    cell: str = ""  # the laven_cells cell that signs this group off at its size


GROUPS = [
    # INPUT PAIRS AND MATCHED DEVICES
    Group("pair_mp12", "pair", ("MP1", "MP2"), {"rows": 4}, cell="pair_p_mp12"),
    Group("pair_mn12", "pair", ("MN1", "MN2"), {"rows": 2}),
    Group("matched_mp56", "matched", ("MP5", "MP6"), {"rows": 2}, cell="matched_p_mp56"),
    Group("matched_mabp", "matched", ("MABP", "MFP"), {"rows": 2}),
    Group("matched_mabn", "matched", ("MABN", "MFN"), {"rows": 2}),

    # MIRRORS
    Group("mirror_mb3", "mirror", ("MB3", "MB4", "MP3", "MP4", "MBNS", "MQNS", "MCNS"),
          {"rows": 4, "ends": ("A1", "A2", "REF", "NBB"), "balanced": [("A1", "A2")]},
          ("NBB", "A1", "A2", "NBB2", "VABN", "VBNC"), cell="mirror_p_mb3"),
    Group("mirror_ma3", "mirror", ("MA3", "MA4", "MTP"), {"rows": 1}, ("VNA", "TAILP")),
    Group("mirror_mnm1", "mirror", ("MNM1", "MNM2", "MNM3"), {"rows": 1}, ("TAILN", "PX")),
    Group("mirror_mpx", "mirror", ("MPX", "MPX1", "MPX2"), {"rows": 1}, ("A1", "A2")),
    Group("mirror_mbn", "mirror", ("MBN", "MQPS", "MCPS"), {"rows": 1}, ("VABP", "VBPC")),
    Group("mirror_ma1", "mirror", ("MA1", "MVS3"), {"rows": 1}, ("VSW",)),
    Group("cascode_mn36", "cascode", ("MN3", "MN4", "MN5", "MN6"), {"balanced": [("REF", "OUT")]},
          cell="cascode_n_mn36"),

    # SINGLE DEVICES
    # The start-up devices and the kick carry no matched current, so they go without dummies.
    *[Group(f"mos_{name.lower()}", "mos", (name,), {"dummies": False}) for name in ("MS1", "MS2", "MS3", "MBK")],
    *[Group(f"mos_{name.lower()}", "mos", (name,), {"dummies": True}) for name in
      ("MA2", "MSW", "MVS1", "MB1", "MB2", "MOP", "MON", "MQP1", "MQP2", "MQN1", "MQN2", "MCP", "MCN")],

    # PASSIVES
    Group("rppd_ra", "rppd", ("RA",)),
    Group("rppd_rs", "rppd", ("RS",), cell="rppd_rs"),
    Group("rppd_rb", "rppd", ("RB",)),
    Group("cmim_cmn", "cmim", ("CMN",), cell="cmim_cmn"),
    Group("cmim_cmp", "cmim", ("CMP",)),
]


def design():
    return load_script("cells/laven_opamp/design.py", "laven_opamp_design")


def sizes():
    """Sizing rows by device name, and passives by name."""
    module = design()
    return {row.name: row for row in module.rows()}, {item["name"]: item for item in module.PASSIVES}


class GroupError(ValueError):
    pass


def finger(row):
    return round(row.w / row.nf, 6)


def halves(row):
    if row.nf % 2:
        raise GroupError(f"{row.name}: {row.nf} fingers cannot be split into units of one finger a half")
    return row.nf // 2


def matched(group, rows):
    """Device A of a pair or matched pair, after B is found equal in W, L and nf and the count even."""
    first, second = (rows[name] for name in group.devices)
    for key, unit in (("w", " um"), ("l", " um"), ("nf", "")):
        if getattr(first, key) != getattr(second, key):
            raise GroupError(f"group {group.name}: {first.name} and {second.name} differ in {key} "
                             f"({getattr(first, key):g}{unit} against {getattr(second, key):g}{unit}); "
                             f"matched devices are drawn at one size")
    if first.nf % 2:
        raise GroupError(f"group {group.name}: {first.name} has {first.nf} fingers; a device of an ABBA pair "
                         f"has an even count")
    return first


def same_finger(group, reference, others):
    """Refuse a mirror device whose finger width or L differs from its reference's."""
    for row in others:
        if finger(row) != finger(reference) or row.l != reference.l:
            raise GroupError(f"group {group.name}: {row.name} has fingers of {finger(row):g} by {row.l:g} um, "
                             f"its reference {reference.name} {finger(reference):g} by {reference.l:g} um; "
                             f"a mirror copies in whole units of one finger")


def draw(layout, group, name=None, sized=None):
    """Draw `group` into a new cell of `layout`, named `name` or the group's; returns (cell, record).

    A pair's devices must match in W, L and an even nf, and a mirror's outputs must have the
    finger width and L of their reference; anything else is refused with a GroupError.
    """
    rows, items = sized or sizes()
    name = name or group.name
    first = rows.get(group.devices[0])
    if group.kind == "pair":
        first = matched(group, rows)
        return pair.draw(layout, name, first.model, finger(first), first.l, groups=first.nf // 2, **group.options)
    if group.kind == "matched":
        first = matched(group, rows)
        return pair.draw_matched(layout, name, first.model, finger(first), first.l, groups=first.nf // 2,
                                 **group.options)
    if group.kind == "mirror":
        same_finger(group, first, [rows[device] for device in group.devices[1:]])
        outputs = {pin: halves(rows[device]) for pin, device in zip(group.pins, group.devices[1:])}
        return mirror.draw_units(layout, name, first.model, finger(first), first.l, reference=halves(first),
                                 outputs=outputs, **group.options)
    if group.kind == "cascode":
        bottom, output, top, top_output = (rows[device] for device in group.devices)
        same_finger(group, bottom, [output])
        same_finger(group, top, [top_output])
        cascode = {"finger_width": finger(top), "length": top.l, "units": {"REF": halves(top), "OUT": halves(top_output)},
                   "gate": "CASC", "middles": {"REF": "B1", "OUT": "B2"}}
        return mirror.draw_units(layout, name, bottom.model, finger(bottom), bottom.l, reference=halves(bottom),
                                 outputs={"OUT": halves(output)}, cascode=cascode, **group.options)
    if group.kind == "mos":
        contacts = "two" if first.gate_share is not None else "one"
        return mos.draw(layout, name, first.model, first.w, first.l, first.nf, contacts=contacts, **group.options)
    item = items[group.devices[0]]
    if group.kind == "rppd":
        width = design().RPPD_WIDTH
        length = passives.plan_rppd_single(item["ohm"], width, item["segments"])
        return passives.draw_rppd_single(layout, name, width, length, item["segments"])
    if group.kind == "cmim":
        return passives.draw_cmim_single(layout, name, item["farad"])
    raise GroupError(f"group {group.name}: kind {group.kind!r} is unknown")


def areas():
    """(group, generator, width um, height um) of every group, each drawn alone."""
    sized = sizes()
    found = []
    for group in GROUPS:
        layout = new_layout()
        cell, _ = draw(layout, group, sized=sized)
        box = cell.bbox()
        found.append((group, box.width() * layout.dbu, box.height() * layout.dbu))
    return found


# FINGER COUNTS OF THE GROUPS
# Each group with devices is drawn alone and netlisted with the sizing table's W, L and ng
# on the group's own pins, so that `signoff extract` and laven.checks.fingers hold the drawn
# fingers to the sizing table and not to the generator's own record.

MOS_KINDS = ("pair", "matched", "mirror", "cascode", "mos")


def netlist(group, record, rows):
    """The group's subcircuit: the record's devices and pins, each device at its sizing row's size."""
    if group.kind == "mos":
        ports = ["D", "G", "S", "B"]
        nets = [dict(zip("dgsb", ports))]
    else:
        typed = record.schematic()
        ports = [net for net, _ in typed["ports"]]
        nets = [device["nets"] for device in typed["devices"]]
    if len(nets) != len(group.devices):
        raise GroupError(f"group {group.name}: the drawn record holds {len(nets)} devices, the group "
                         f"{len(group.devices)}")
    lines = [f"* {group.name}: {', '.join(group.devices)} at the sizing table's sizes, typed by "
             f"cells/laven_opamp/groups.py", f".subckt {group.name} {' '.join(ports)}"]
    for name, pins in zip(group.devices, nets):
        row = rows[name]
        lines.append(f"X{name} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {mos.DEVICES[row.model]} "
                     f"w={sizing.um(row.w)}u l={sizing.um(row.l)}u ng={row.nf} m=1")
    lines.append(f".ends {group.name}")
    return "\n".join(lines) + "\n"


def config(names, folder="build/groups"):
    """A configuration that `signoff extract` reads: the groups, their GDS and their netlists under `folder`."""
    cells = ", ".join(f'"{name}"' for name in names)
    return ("# Typed by cells/laven_opamp/groups.py for signoff extract; no signoff run reads it\n"
            'kind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\n'
            f"cells = [{cells}]\n"
            f'layout = "{folder}/gds/{{cell}}.gds"\n'
            f'schematic = "{folder}/netlist/{{cell}}.spice"\n'
            'parasitics = "rc"\n')


def write(out):
    """Every group with devices as GDS and netlist under `out`, and the configuration; returns the names."""
    sized = sizes()
    rows, _ = sized
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    names = []
    for group in GROUPS:
        if group.kind not in MOS_KINDS:
            continue
        layout = new_layout()
        cell, record = draw(layout, group, sized=sized)
        layout.write(str(out / "gds" / f"{group.name}.gds"))
        (out / "netlist" / f"{group.name}.spice").write_text(netlist(group, record, rows))
        names.append(group.name)
    folder = out.resolve()
    if folder.is_relative_to(ROOT):
        folder = folder.relative_to(ROOT)
    (out / "groups.toml").write_text(config(names, folder.as_posix()))
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python cells/laven_opamp/groups.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "groups"), help="folder of the groups' GDS and netlists")
    arguments = parser.parse_args(argv)
    names = write(Path(arguments.out))
    print(f"{len(names)} groups with devices written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
