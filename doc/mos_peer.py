"""Types doc/mos_peer.md, the size grid against the kit's PCells, both extracted by signoff (python doc/mos_peer.py)."""

import datetime
import itertools
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from laven import mos, shapes, taps, tech
from laven.build import ROOT, load_grid, write_mos

CONFIG = ROOT / "signoff" / "laven_mos.toml"
EXTRACTED = ROOT / "build" / "extracted"
PEER = ROOT / "build" / "peer"
PEER_CONFIG = PEER / "peer.toml"
PEER_SCHEMATIC = PEER / "peer.spice"
PEER_EXTRACTED = PEER / "extracted"
DRAWN = PEER / "pcell"
TARGET = ROOT / "doc" / "mos_peer.md"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
JOINED = ("D", "G", "S")
MODELS = set(mos.DEVICES.values())
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SIZES = ("w", "l", "as", "ad", "ps", "pd")

# Run by `klayout -zz -r`, which alone holds the kit's PCell library
KLAYOUT_SCRIPT = '''\
import json
import pya

for entry in json.loads(open(jobs).read()):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(entry["pcell"], "SG13_dev", entry["parameters"])
    if device is None:
        raise RuntimeError(f"the library SG13_dev has no PCell {entry['pcell']}")
    top = layout.create_cell(entry["name"])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(entry["path"], options)
    print("drew", entry["name"])
'''


class RunError(RuntimeError):
    pass


# EXTRACTED NETLISTS
def number(text):
    """A SPICE number such as 0.102p, 57f, 1.28u or 3.4e-16, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def net(node):
    """The net of a node; signoff names the pieces of a net NET__piece."""
    return node.split("__")[0]


def device(path, line, words):
    """Nodes and sizes (SI units) of a kit MOS finger; None for any other subcircuit."""
    positional = list(itertools.takewhile(lambda word: "=" not in word, words))
    if len(positional) < 2 or positional[-1] not in MODELS:
        return None
    nodes = positional[1:-1]
    if len(nodes) != 4:
        raise RunError(f"{path}: {line.strip()!r} does not have the four nodes D G S B")
    values = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    found = {"nodes": nodes}
    for key in SIZES:
        if key not in values:
            raise RunError(f"{path}: {line.strip()!r} gives no {key}")
        try:
            found[key] = number(values[key])
        except ValueError:
            raise RunError(f"{path}: no number in {key}={values[key]} of {line.strip()!r}") from None
    return found


def capacitor(path, line, words):
    if len(words) != 4:
        raise RunError(f"{path}: {line.strip()!r} is not a capacitor between two nodes")
    try:
        return number(words[3])
    except ValueError:
        raise RunError(f"{path}: no number in {line.strip()!r}") from None


def read_extraction(path, cell):
    """The MOS fingers and the Cw values (F) of the subcircuit `cell` in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    fingers, capacitors, inside = [], [], False
    for line in joined_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".subckt" and words[1:2] == [cell]
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("cw"):
            capacitors.append(capacitor(path, line, words))
        elif keyword.startswith("x"):
            found = device(path, line, words)
            if found:
                fingers.append(found)
    else:
        if not inside:
            raise RunError(f"{path} holds no .subckt {cell}")
        raise RunError(f"{path}: .subckt {cell} has no .ends")
    return fingers, capacitors


def is_dummy(finger):
    drain, gate, source, _ = map(net, finger["nodes"])
    return drain == gate == source


def summary(path, cell):
    """Sizes of the active fingers summed, L, the finger count and the wiring capacitance in fF.

    AS and PS belong to the terminal on net S: Magic writes either end of a finger first.
    """
    fingers, capacitors = read_extraction(path, cell)
    active = [finger for finger in fingers if not is_dummy(finger)]
    if not active:
        raise RunError(f"{path}: .subckt {cell} has no active MOS finger")
    lengths = {round(finger["l"] * 1e6, 6) for finger in active}
    if len(lengths) != 1:
        raise RunError(f"{path}: the active fingers of {cell} have unequal L: {', '.join(map(str, sorted(lengths)))} um")
    total = dict.fromkeys(("w", "as", "ad", "ps", "pd"), 0.0)
    for finger in active:
        drain, _, source, _ = map(net, finger["nodes"])
        swapped = drain == "S" and source == "D"
        total["w"] += finger["w"]
        total["as"] += finger["ad" if swapped else "as"]
        total["ad"] += finger["as" if swapped else "ad"]
        total["ps"] += finger["pd" if swapped else "ps"]
        total["pd"] += finger["ps" if swapped else "pd"]
    return {
        "w": total["w"] * 1e6,
        "l": lengths.pop(),
        "nf": len(active),
        "dummies": len(fingers) - len(active),
        "as": total["as"] * 1e12,
        "ad": total["ad"] * 1e12,
        "ps": total["ps"] * 1e6,
        "pd": total["pd"] * 1e6,
        "wiring_fF": sum(capacitors) * 1e15,
    }


# PEERS
def peer_name(cell):
    return "peer_" + cell["name"].removeprefix("grid_")


def pcell_parameters(cell):
    """The PCell's parameters of a grid cell, as the strings that the kit's PCells take."""
    return {"w": f"{cell['w']:g}u", "l": f"{cell['l']:g}u", "ng": str(cell["nf"])}


def klayout_environment():
    """The environment under which `klayout -zz` loads the kit's libraries."""
    return dict(os.environ, KLAYOUT_PATH=str(tech.kit_root() / "libs.tech" / "klayout"))


def draw_pcells(cells, folder=DRAWN):
    """Each size as the kit's PCell alone, in its own GDS, by KLayout with the kit's libraries loaded."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [{
        "name": peer_name(cell),
        "pcell": PCELLS[cell["device"]],
        "parameters": pcell_parameters(cell),
        "path": str(folder / f"{peer_name(cell)}.gds"),
    } for cell in cells]
    for job in jobs:
        Path(job["path"]).unlink(missing_ok=True)
    (folder / "jobs.json").write_text(json.dumps(jobs, indent=1))
    (folder / "draw.py").write_text(KLAYOUT_SCRIPT)
    try:
        result = subprocess.run(["klayout", "-zz", "-rd", f"jobs={folder / 'jobs.json'}", "-r", str(folder / "draw.py")],
                                env=klayout_environment(), capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise RunError("klayout is not on PATH") from None
    (folder / "draw.log").write_text(result.stdout + result.stderr)
    missing = [job["name"] for job in jobs if not Path(job["path"]).is_file()]
    if result.returncode != 0 or missing:
        raise RunError(f"KLayout drew no PCell for {', '.join(missing) or 'some sizes'}; see {folder / 'draw.log'}")
    return [Path(job["path"]) for job in jobs]


def merged_box(cell, name):
    region = kdb.Region(cell.shapes(shapes.layer_index(cell.layout(), name)))
    return region.bbox(), sorted((polygon.bbox() for polygon in region.each_merged()), key=lambda box: box.left)


def gate_head(cell, finger, activ, strip_top):
    """One contact on a finger's end beyond the drain and source strips, and its Metal1 pad."""
    cnt, m1_end = tech.rule_nm("Cnt.a"), tech.rule_nm("M1.c1")
    contact_low = max(strip_top + tech.rule_nm("M1.b") + m1_end, activ.top + tech.rule_nm("Cnt.e"))
    contact_left = shapes.snap_down(finger.center().x - cnt // 2)
    shapes.rect(cell, "GatPoly", finger.left, activ.top, finger.right, contact_low + cnt + tech.rule_nm("Cnt.d"))
    shapes.rect(cell, "Cont", contact_left, contact_low, contact_left + cnt, contact_low + cnt)
    width = cnt + 2 * m1_end
    height = max(width, -(-round(tech.rule("M1.d") * 1e6) // width // tech.grid_nm()) * tech.grid_nm())
    pad_low = contact_low - m1_end
    return shapes.rect(cell, "Metal1", contact_left - m1_end, pad_low, contact_left - m1_end + width, pad_low + height)


def finish_peer(cell_entry, source, target):
    """The PCell with what extraction needs: labels on every piece, a contact on each finger, a body tie below."""
    layout = kdb.Layout()
    layout.read(str(source))
    name = peer_name(cell_entry)
    if not layout.has_cell(name):
        raise RunError(f"{source} holds no cell {name}")
    cell = layout.cell(name)
    if layout.dbu != tech.DBU:
        raise RunError(f"{source} has a database unit of {layout.dbu} um, not {tech.DBU}")
    activ, _ = merged_box(cell, "Activ")
    _, fingers = merged_box(cell, "GatPoly")
    _, strips = merged_box(cell, "Metal1")
    if len(fingers) != cell_entry["nf"] or len(strips) != cell_entry["nf"] + 1:
        raise RunError(f"{source}: {len(fingers)} gate fingers and {len(strips)} Metal1 strips, "
                       f"where nf = {cell_entry['nf']} wants {cell_entry['nf']} and {cell_entry['nf'] + 1}")

    # LABELS ON DRAIN AND SOURCE STRIPS AND GATE HEADS
    strip_top = max(strip.top for strip in strips)
    for index, strip in enumerate(strips):
        shapes.pin(cell, "Metal1", "S" if index % 2 == 0 else "D", strip)
    for finger in fingers:
        shapes.pin(cell, "Metal1", "G", gate_head(cell, finger, activ, strip_top))

    # BODY TIE BELOW THE DEVICE
    if cell_entry["device"] == "nmos":
        top = activ.bottom - tech.rule_nm("Gat.c") - tech.rule_nm("Gat.d")
        tie, metal = taps.tie_strip(cell, "p", activ.left, activ.right, top)
        oxide = tie.enlarged(tech.rule_nm("TGO.a"), tech.rule_nm("TGO.a"))
    else:
        implant, _ = merged_box(cell, "pSD")
        top = implant.bottom - tech.rule_nm("pSD.d")
        tie, metal = taps.tie_strip(cell, "n", activ.left, activ.right, top)
        oxide = tie.enlarged(tech.rule_nm("NW.e1"), tech.rule_nm("NW.e1"))
        shapes.rect(cell, "NWell", oxide.left, oxide.bottom, oxide.right, oxide.top)
    shapes.rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    shapes.pin(cell, "Metal1", "B", metal)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return target


def peer_schematic(cells):
    lines = ["* peers of the laven_mos size grid: the kit's PCells, typed by doc/mos_peer.py"]
    for cell in cells:
        name = peer_name(cell)
        lines += ["", f".subckt {name} D G S B",
                  f"XM1 D G S B {mos.DEVICES[cell['device']]} w={cell['w']:g}u l={cell['l']:g}u ng={cell['nf']}",
                  f".ends {name}"]
    return "\n".join(lines) + "\n"


def peer_config(cells):
    return "\n".join([
        "# Peers of the laven_mos size grid, typed by doc/mos_peer.py",
        'kind = "analog"',
        'kit = "ihp-sg13g2"',
        "",
        "[library]",
        f"cells = {json.dumps([peer_name(cell) for cell in cells])}",
        f'layout = "{(PEER / "{cell}.gds").relative_to(ROOT)}"',
        f'schematic = "{PEER_SCHEMATIC.relative_to(ROOT)}"',
        'parasitics = "rc"',
        "# the PCell leaves its drains, sources and gates apart for the level above to join",
        f"joined = {json.dumps(list(JOINED))}",
    ]) + "\n"


def draw_peers(cells):
    sources = draw_pcells(cells)
    for cell, source in zip(cells, sources):
        finish_peer(cell, source, PEER / f"{peer_name(cell)}.gds")
    PEER_SCHEMATIC.write_text(peer_schematic(cells))
    PEER_CONFIG.write_text(peer_config(cells))


def draw_ours(cells):
    """The grid cells as `make build` draws them, so that both sides come from the same sources."""
    for cell in cells:
        parameters = {key: value for key, value in cell.items() if key != "name"}
        write_mos(ROOT / "build" / "gds" / f"{cell['name']}.gds", cell["name"], **parameters)


# EXTRACTION
def extract(config, names, folder, logs):
    """signoff extract of every named cell into folder, its logs into logs; each cell's old netlist is removed first."""
    for name in names:
        (folder / f"{name}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", str(config.relative_to(ROOT)), *names,
               "--to", str(folder.relative_to(ROOT)), "--out", str(logs.relative_to(ROOT))]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise RunError("signoff is not on PATH") from None
    output = result.stdout + result.stderr
    failed = [line for line in output.splitlines() if line.startswith(("FAIL", "SIGNOFF ERROR"))]
    if result.returncode != 0 or failed:
        raise RunError(f"`{' '.join(command)}` failed: " + ("; ".join(failed[:3]) or output.strip()[-300:]))


def signoff_version():
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise RunError("signoff is not on PATH") from None
    words = result.stdout.split()
    if result.returncode != 0 or len(words) != 2 or words[0] != "signoff":
        raise RunError(f"signoff --version printed {(result.stdout + result.stderr).strip()!r}")
    return words[1]


# TABLE
def rows(cells, ours, peers):
    return [{
        "cell": cell,
        "ours": summary(Path(ours) / f"{cell['name']}.spice", cell["name"]),
        "peer": summary(Path(peers) / f"{peer_name(cell)}.spice", peer_name(cell)),
    } for cell in cells]


def differs(row, keys, tolerance=5e-3):
    return any(not math.isclose(row["ours"][key], row["peer"][key], rel_tol=tolerance, abs_tol=1e-9) for key in keys)


def pair(row, key, form):
    return f"{row['ours'][key]:{form}} / {row['peer'][key]:{form}}"


def ratio(row):
    return row["ours"]["wiring_fF"] / row["peer"]["wiring_fF"] if row["peer"]["wiring_fF"] else math.inf


def names(table):
    return ", ".join(row["cell"]["name"] for row in table)


def findings(table):
    """Sentences on what the table shows, each decided by its numbers."""
    sentences = []
    sizes = [row for row in table if differs(row, ("w", "l", "nf"))]
    sentences.append(f"W, L or the finger count differ in {names(sizes)}." if sizes
                     else "W, L and the finger count agree in every row.")

    # DIFFUSIONS
    diffusions = ("as", "ad", "ps", "pd")
    changed = [row for row in table if differs(row, diffusions)]
    with_dummies = [row for row in table if row["cell"]["dummies"]]
    smaller = all(row["ours"][key] <= row["peer"][key] * (1 + 5e-3) for row in changed for key in diffusions)
    if changed and changed == with_dummies and smaller:
        sentences.append(
            "AS, AD, PS and PD agree wherever our cell has no dummies, and are smaller in ours wherever it has them "
            f"({names(changed)}). There an outer active finger shares a diffusion strip with a dummy, and Magic gives "
            "the finger half of that strip, where the PCell's outer strip belongs to its finger alone. This takes "
            "from AS and PS, and from AD and PD too where a dummy sits on D, as it does for an odd nf.")
    elif changed:
        sentences.append(f"AS, AD, PS or PD differ in {names(changed)}.")
    else:
        sentences.append("AS, AD, PS and PD agree in every row.")

    # WIRING
    low, high = min(table, key=ratio), max(table, key=ratio)
    cell = high["cell"]
    sentences.append(
        f"Our wiring capacitance is {ratio(low):.2f} ({low['cell']['name']}) to {ratio(high):.2f} "
        f"({cell['name']}) times the peer's; {cell['name']} has "
        f"{cell['w'] / cell['nf']:g} um fingers, a {cell['contacts']}-ended gate and "
        f"{'' if cell['dummies'] else 'no '}dummies. Ours carries what the PCell leaves out: the Metal1 gate strap "
        "over a poly bar along the finger ends (at both ends, joined by a Metal1 rail, for a two-ended gate), "
        "Metal2 over every strip down to the drain and source bars, with Via1 along each strip, Metal1 strips at "
        f"least {mos.STRIP_WIDTH / 1000:g} um wide where the PCell's are as wide as their contacts, and the dummies "
        "with their pads. The peer's figure holds only its "
        "strips, gate heads and tie, and no wire that would join its fingers, so it is a lower bound on the PCell "
        "once wired.")
    return sentences


def markdown(table, version, date):
    lines = [
        "# laven_mos size grid against the kit's PCells",
        "",
        "Each size of the grid is drawn a second time as the kit's own PCell of the SG13_dev library, nmosHV or "
        "pmosHV with w the total width and l and ng as in the grid, and both are extracted by `signoff extract` "
        "with wire resistance (parasitics = \"rc\"). The PCell draws the device alone, with pin shapes but no "
        "labels, and no gate strap, body tie or dummies. For extraction each peer gets a Metal1 label S or D on "
        "each of its Metal1 strips, a head on each gate finger (the poly carried past the strips to one contact "
        "under a Metal1 pad of the minimum area, labelled G) and a body tie labelled B below the device, drawn by "
        "laven/taps.py across the width of the diffusion: a ptap in pSD for nmosHV, an ntap in added NWell for "
        "pmosHV, both under ThickGateOx. The PCell leaves the pieces of D, G and S apart, so the peers' "
        "configuration names them `joined` and signoff takes them as joined by the level above; the extraction is "
        "otherwise that of signoff/laven_mos.toml. The peers were not checked by DRC.",
        "",
        "Each cell of the table holds ours / peer. W, AS, AD, PS and PD are summed over the active fingers, and "
        "dummies, whose gate, source and drain are on one net, are left out. AS and PS are those of the terminal "
        "on net S, whichever end of a finger Magic writes first. The wiring capacitance is the sum of every Cw of "
        "the extracted netlist, and the ratio is ours over the peer's.",
        "",
        "| size | device | gate | dummies | W (um) | L (um) | nf | AS (um2) | AD (um2) | PS (um) | PD (um) | "
        "wiring (fF) | wiring ratio |",
        "|" + "---|" * 13,
    ]
    for row in table:
        cell = row["cell"]
        lines.append(
            f"| {cell['name']} | {cell['device']} | {cell['contacts']}-ended | {'yes' if cell['dummies'] else 'no'} | "
            f"{pair(row, 'w', 'g')} | {pair(row, 'l', 'g')} | {pair(row, 'nf', 'd')} | {pair(row, 'as', '.3f')} | "
            f"{pair(row, 'ad', '.3f')} | {pair(row, 'ps', '.2f')} | {pair(row, 'pd', '.2f')} | "
            f"{pair(row, 'wiring_fF', '.2f')} | {ratio(row):.2f} |")
    lines += [
        "",
        " ".join(findings(table)),
        "",
        f"Both sides were drawn and extracted by `python doc/mos_peer.py` with signoff {version} on {date}: our "
        "cells as `make build` draws them, extracted by signoff/laven_mos.toml into build/extracted, and the peers "
        "drawn by KLayout into build/peer and extracted by build/peer/peer.toml into build/peer/extracted.",
    ]
    return "\n".join(lines) + "\n"


def main():
    try:
        cells = load_grid().cells()
        draw_ours(cells)
        draw_peers(cells)
        extract(CONFIG, [cell["name"] for cell in cells], EXTRACTED, PEER / "signoff" / "ours")
        extract(PEER_CONFIG, [peer_name(cell) for cell in cells], PEER_EXTRACTED, PEER / "signoff" / "peers")
        table = rows(cells, EXTRACTED, PEER_EXTRACTED)
        version = signoff_version()
    except (RunError, mos.MosError, tech.KitError) as error:
        print(f"mos_peer: {error}", file=sys.stderr)
        return 1
    TARGET.write_text(markdown(table, version, datetime.date.today().isoformat()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
