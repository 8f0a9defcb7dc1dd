"""The groups of laven_opamp, each drawn by one LAVEN generator at the sizing table's sizes."""

from dataclasses import dataclass, field

from laven import mirror, mos, pair, passives
from laven.build import load_script, new_layout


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
    Group("pair_mn12", "pair", ("MN1", "MN2"), {"rows": 1}),
    Group("matched_mp56", "matched", ("MP5", "MP6"), {"rows": 3}, cell="matched_p_mp56"),
    Group("matched_mabp", "matched", ("MABP", "MFP"), {"rows": 1}),
    Group("matched_mabn", "matched", ("MABN", "MFN"), {"rows": 1}),

    # MIRRORS
    Group("mirror_mb3", "mirror", ("MB3", "MB4", "MP3", "MP4", "MBNS", "MQNS", "MCNS"), {"rows": 2},
          ("NBB", "A1", "A2", "NBB2", "VABN", "VBNC"), cell="mirror_p_mb3"),
    Group("mirror_ma3", "mirror", ("MA3", "MA4", "MTP"), {"rows": 1}, ("VNA", "TAILP")),
    Group("mirror_mnm1", "mirror", ("MNM1", "MNM2", "MNM3"), {"rows": 1}, ("TAILN", "PX")),
    Group("mirror_mpx", "mirror", ("MPX", "MPX1", "MPX2"), {"rows": 1}, ("A1", "A2")),
    Group("mirror_mbn", "mirror", ("MBN", "MQPS", "MCPS"), {"rows": 1}, ("VABP", "VBPC")),
    Group("mirror_ma1", "mirror", ("MA1", "MVS3"), {"rows": 1}, ("VSW",)),
    Group("cascode_mn36", "cascode", ("MN3", "MN4", "MN5", "MN6"), cell="cascode_n_mn36"),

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


def finger(row):
    return round(row.w / row.nf, 6)


def halves(row):
    if row.nf % 2:
        raise ValueError(f"{row.name}: {row.nf} fingers cannot be split into units of one finger a half")
    return row.nf // 2


def draw(layout, group, name=None, sized=None):
    """Draw `group` into a new cell of `layout`, named `name` or the group's; returns (cell, record)."""
    rows, items = sized or sizes()
    name = name or group.name
    first = rows.get(group.devices[0])
    if group.kind == "pair":
        return pair.draw(layout, name, first.model, finger(first), first.l, groups=first.nf // 2, **group.options)
    if group.kind == "matched":
        return pair.draw_matched(layout, name, first.model, finger(first), first.l, groups=first.nf // 2,
                                 **group.options)
    if group.kind == "mirror":
        outputs = {pin: halves(rows[device]) for pin, device in zip(group.pins, group.devices[1:])}
        return mirror.draw_units(layout, name, first.model, finger(first), first.l, reference=halves(first),
                                 outputs=outputs, **group.options)
    if group.kind == "cascode":
        bottom, output, top, top_output = (rows[device] for device in group.devices)
        cascode = {"finger_width": finger(top), "length": top.l, "units": {"REF": halves(top), "OUT": halves(top_output)},
                   "gate": "CASC", "middles": {"REF": "B1", "OUT": "B2"}}
        return mirror.draw_units(layout, name, bottom.model, finger(bottom), bottom.l, reference=halves(bottom),
                                 outputs={"OUT": halves(output)}, cascode=cascode)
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
    raise ValueError(f"group {group.name}: kind {group.kind!r} is unknown")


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
