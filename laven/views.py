"""xschem schematics and symbols typed from a list of kit devices, for the opamp and for generated cells."""

import argparse
import sys
from pathlib import Path

COLUMNS = 8
PITCH_X, PITCH_Y = 240, 200
STUB = 40
DIRECTIONS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# PIN OFFSETS of the kit symbols, rotation 0
MOS_PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}
TWO_PINS = {"plus": (0, -30), "minus": (0, 30)}


class ViewError(ValueError):
    pass


def label(x, y, net, index, flip):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{index} sig_type=std_logic lab={net}}}"


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def mos(device, x, y, count):
    """A kit MOS symbol with a short wire and a net label on each of its four pins."""
    lines = [f"C {{sg13g2_pr/sg13_hv_{device['model']}.sym}} {x} {y} 0 0 {{name={device['name']}",
             f"l={device['l']:g}u", f"w={device['w']:g}u", f"ng={device['nf']}", "m=1",
             f"model=sg13_hv_{device['model']}", "spiceprefix=X", "}"]
    for pin, (dx, dy) in MOS_PINS[device["model"]].items():
        net = device["nets"][pin]
        if pin == "g":
            x1, y1, x2, y2, flip = x + dx, y + dy, x + dx - STUB, y + dy, False
        elif pin == "b":
            x1, y1, x2, y2, flip = x + dx, y + dy, x + dx + STUB, y + dy, True
        else:
            x1, y1, x2, y2, flip = x + dx, y + dy, x + dx, y + dy + (-STUB if dy < 0 else STUB), True
        lines.append(wire(x1, y1, x2, y2, net))
        lines.append(label(x2, y2, net, next(count), flip))
    return lines


def passive(item, x, y, count):
    """A kit rppd or cap_cmim symbol with labels on its two pins."""
    if item["kind"] == "rppd":
        lines = [f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={item['name']}", f"w={item['w']:g}e-6",
                 f"l={item['l']:g}e-6", "model=rppd", f"body={item['body']}", "spiceprefix=X", "b=0", "m=1", "}"]
    else:
        lines = [f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={item['name']}", "model=cap_cmim",
                 f"w={item['w']:g}e-6", f"l={item['l']:g}e-6", "m=1", "spiceprefix=X", "}"]
    for pin, (dx, dy) in TWO_PINS.items():
        net = item[pin]
        y2 = y + dy + (-STUB if dy < 0 else STUB)
        lines.append(wire(x + dx, y + dy, x + dx, y2, net))
        lines.append(label(x + dx, y2, net, next(count), True))
    return lines


def schematic(title, ports, devices):
    """The whole schematic: ports, then every device on a grid, each pin labelled with its net.

    `ports` are (net, direction) with direction in, out or inout. A device is a dict of kind mos
    (name, model nmos or pmos, w and l in um, nf, nets d g s b), rppd (name, w, l, body, plus,
    minus) or cmim (name, w, l, plus, minus).
    """
    count = iter(range(1, 100000))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} 0 -160 0 0 0.4 0.4 {{}}"]
    for index, (net, direction) in enumerate(ports):
        if direction not in DIRECTIONS:
            raise ViewError(f"port {net}: direction {direction!r} is unknown; the legal ones are "
                            f"{', '.join(DIRECTIONS)}")
        lines.append(f"C {{devices/{DIRECTIONS[direction]}.sym}} {index * PITCH_X} -80 0 0 "
                     f"{{name=p{index + 1} lab={net}}}")
    for index, device in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS + 1) * PITCH_Y
        if device.get("kind", "mos") == "mos":
            lines += mos(device, x, y, count)
        elif device["kind"] in ("rppd", "cmim"):
            lines += passive(device, x, y, count)
        else:
            raise ViewError(f"device {device.get('name')}: kind {device['kind']!r} is unknown")
    return "\n".join(lines) + "\n"


def symbol(ports):
    """A box with the inputs on the left, the outputs on the right and the inouts below."""
    sides = {"in": [], "out": [], "inout": []}
    for net, direction in ports:
        if direction not in DIRECTIONS:
            raise ViewError(f"port {net}: direction {direction!r} is unknown; the legal ones are "
                            f"{', '.join(DIRECTIONS)}")
        sides[direction].append(net)
    rows = max(len(sides["in"]), len(sides["out"]), 1)
    half_height = 20 * rows + 20
    half_width = max(70, 20 * len(sides["inout"]) + 30)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"L 4 -{half_width} -{half_height} {half_width} -{half_height} {{}}",
             f"L 4 {half_width} -{half_height} {half_width} {half_height} {{}}",
             f"L 4 -{half_width} {half_height} {half_width} {half_height} {{}}",
             f"L 4 -{half_width} -{half_height} -{half_width} {half_height} {{}}"]
    texts = []
    for side, sign in (("in", -1), ("out", 1)):
        for index, net in enumerate(sides[side]):
            y = -half_height + 40 + 40 * index
            edge, end = sign * half_width, sign * (half_width + 20)
            lines.append(f"L 4 {min(edge, end)} {y} {max(edge, end)} {y} {{}}")
            lines.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={net} dir={side}}}")
            texts.append(f"T {{{net}}} {edge - sign * 5} {y - 6} 0 {0 if sign < 0 else 1} 0.2 0.2 {{}}")
    for index, net in enumerate(sides["inout"]):
        x = -20 * (len(sides["inout"]) - 1) + 40 * index
        lines.append(f"L 4 {x} {half_height} {x} {half_height + 20} {{}}")
        lines.append(f"B 5 {x - 2.5} {half_height + 17.5} {x + 2.5} {half_height + 22.5} {{name={net} dir=inout}}")
        texts.append(f"T {{{net}}} {x} {half_height - 20} 3 1 0.2 0.2 {{}}")
    texts += [f"T {{@symname}} 0 -{half_height - 6} 0 0 0.25 0.25 {{hcenter=true}}",
              f"T {{@name}} {half_width + 5} -{half_height + 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines + texts) + "\n"


# GENERATED CELLS
def typed(record):
    """(schematic, symbol) text of a cell whose record offers schematic()."""
    view = record.schematic()
    ports = view["ports"]
    return schematic(view["title"], ports, view["devices"]), symbol(ports)


def generated(root):
    """name to (record, folder) of every drawn cell whose script sets TYPED_VIEWS, its views typed from its record."""
    from laven.build import cell_scripts, load_script, new_layout

    found = {}
    for script in cell_scripts():
        module = load_script(script.relative_to(root), script.stem)
        if not getattr(module, "TYPED_VIEWS", False):
            continue
        _, record = module.draw(new_layout())
        if not hasattr(record, "schematic"):
            raise ViewError(f"{script.relative_to(root)} sets TYPED_VIEWS, but its record has no schematic()")
        found[record.name] = (record, script.parent)
    return found


def main(argv=None):
    from laven.build import ROOT

    parser = argparse.ArgumentParser(prog="python -m laven.views")
    parser.add_argument("--write", action="store_true", help="write the views instead of comparing them")
    arguments = parser.parse_args(argv)
    stale = 0
    for name, (record, folder) in sorted(generated(ROOT).items()):
        for text, path in zip(typed(record), (folder / f"{name}.sch", folder / f"{name}.sym")):
            if arguments.write:
                path.write_text(text)
            elif not path.is_file() or path.read_text() != text:
                print(f"{path.relative_to(ROOT)} differs from what laven.views types; run python -m laven.views --write")
                stale += 1
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
