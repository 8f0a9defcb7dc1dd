"""Types cells/laven_opamp/laven_opamp.sch from the sizing table (python cells/laven_opamp/schematic.py)."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TARGET = HERE / "laven_opamp.sch"
PORTS = [("inp", "ipin"), ("inn", "ipin"), ("out", "opin"), ("vdd", "iopin"), ("vss", "iopin")]
COLUMNS = 8
PITCH_X, PITCH_Y = 240, 200

# PIN OFFSETS of the kit symbols, rotation 0
MOS_PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}
TWO_PINS = {"plus": (0, -30), "minus": (0, 30)}
STUB = 40


def label(x, y, net, index, flip):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{index} sig_type=std_logic lab={net}}}"


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def mos(row, x, y, count):
    """A kit MOS symbol with a short wire and a net label on each of its four pins."""
    lines = [f"C {{sg13g2_pr/sg13_hv_{row['model']}.sym}} {x} {y} 0 0 {{name={row['name']}",
             f"l={row['l']:g}u", f"w={row['w']:g}u", f"ng={row['nf']}", "m=1",
             f"model=sg13_hv_{row['model']}", "spiceprefix=X", "}"]
    for pin, (dx, dy) in MOS_PINS[row["model"]].items():
        net = row["nets"][pin]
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


def text(rows, passives, title):
    """The whole schematic: ports, then every device on a grid, each pin labelled with its net."""
    count = iter(range(1, 100000))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} 0 -160 0 0 0.4 0.4 {{}}"]
    for index, (net, kind) in enumerate(PORTS):
        x = index * PITCH_X
        lines.append(f"C {{devices/{kind}.sym}} {x} -80 0 0 {{name=p{index + 1} lab={net}}}")
    items = [("mos", row) for row in rows] + [("passive", item) for item in passives]
    for index, (kind, item) in enumerate(items):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS + 1) * PITCH_Y
        lines += mos(item, x, y, count) if kind == "mos" else passive(item, x, y, count)
    return "\n".join(lines) + "\n"


def main():
    from laven.build import load_script

    design = load_script("cells/laven_opamp/design.py", "laven_opamp_design")
    rows = design.sized()
    TARGET.write_text(text(rows, design.PASSIVES, design.TITLE))
    print(f"{len(rows)} devices and {len(design.PASSIVES)} passives typed into {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
