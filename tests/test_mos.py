import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from laven import build, mos, tech

DEVICES = ("nmos", "pmos")
FAR = 10**7  # nm, past any drawn shape


def minimum(device):
    return tech.rule(mos.MIN_LENGTH[device])


@pytest.fixture
def layout():
    return build.new_layout()


def draw(layout, device="nmos", w=1.0, l=None, nf=1, **options):
    return mos.draw(layout, "dut", device, w, minimum(device) if l is None else l, nf, **options)


def region(cell, name, purpose="drawing"):
    layer = cell.layout().layer(*tech.layer(name, purpose))
    return kdb.Region(cell.begin_shapes_rec(layer))


def labels(cell, metal):
    layer = cell.layout().layer(*tech.layer(metal, "text"))
    return {shape.text_string for shape in cell.shapes(layer).each() if shape.is_text()}


def column(x1, x2, y1=-FAR, y2=FAR):
    return kdb.Region(kdb.Box(x1, y1, x2, y2))


def gates(cell):
    boxes = [polygon.bbox() for polygon in (region(cell, "GatPoly") & region(cell, "Activ")).merged().each()]
    return sorted(boxes, key=lambda box: box.left)


def gate_contacts(cell):
    return region(cell, "Cont").inside(region(cell, "GatPoly")).outside(region(cell, "Activ"))


def piece(cell, record, net):
    """The connected Metal2 that holds the pin of `net`."""
    return region(cell, "Metal2").merged().covering(kdb.Region(record.pins[net][1]))


def vias_over(cell, cuts):
    """The Via1 cuts on the Metal1 that the contact cuts `cuts` land on."""
    return region(cell, "Via1").inside(region(cell, "Metal1").merged().interacting(cuts))


# BAD INPUT
BAD = [
    ({"w": 0.295}, "finger width"),
    ({"w": 10.005}, "finger width"),
    ({"nf": 0}, "nf"),
    ({"w": 1.0025}, r"w = 1\.0025"),
    ({"l": 1.0025}, r"l = 1\.0025"),
    ({"device": "nokit_nmos"}, "nokit_nmos"),
    ({"contacts": "three"}, "contacts 'three'"),
]


@pytest.mark.parametrize("change, message", BAD)
def test_bad_input(tmp_path, change, message):
    parameters = {"device": "nmos", "w": 1.0, "l": 1.0, "nf": 1, **change}
    path = tmp_path / "x.gds"
    with pytest.raises(mos.MosError, match=message):
        build.write_mos(path, "x", **parameters)
    assert not path.exists()


@pytest.mark.parametrize("device", DEVICES)
def test_length_below_minimum(tmp_path, device):
    path = tmp_path / "x.gds"
    with pytest.raises(mos.MosError, match=r"\bl = "):
        build.write_mos(path, "x", device=device, w=1.0, l=round(minimum(device) - 0.005, 3), nf=1)
    assert not path.exists()


# LIMITS
@pytest.mark.parametrize("device, w", [("nmos", 0.3), ("nmos", 10.0), ("pmos", 0.3), ("pmos", 10.0)])
def test_finger_width_limits(tmp_path, device, w):
    path = tmp_path / "x.gds"
    record = build.write_mos(path, "x", device=device, w=w, l=1.0, nf=1)
    assert path.is_file()
    assert record.finger_width == w


@pytest.mark.parametrize("device", DEVICES)
def test_length_at_minimum(tmp_path, device):
    path = tmp_path / "x.gds"
    record = build.write_mos(path, "x", device=device, w=1.0, l=minimum(device), nf=1)
    assert path.is_file()
    assert record.l == minimum(device)


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "laven", *arguments], cwd=build.ROOT,
                          env=dict(os.environ), capture_output=True, text=True)


def test_command_line_bad_device(tmp_path):
    path = tmp_path / "x.gds"
    result = run("mos", "nokit_nmos", "--w", "1", "--l", "0.5", "-o", str(path))
    assert result.returncode != 0
    assert "nokit_nmos" in result.stderr
    assert not path.exists()


def test_command_line_good(tmp_path):
    path = tmp_path / "x.gds"
    result = run("mos", "nmos", "--w", "2", "--l", "1", "--nf", "2", "--dummies", "-o", str(path))
    assert result.returncode == 0, result.stderr
    assert path.is_file()


# FINGERS
@pytest.mark.parametrize("device, nf, l, dummies", [
    ("nmos", 2, None, False),
    ("nmos", 3, 1.0, True),
    ("pmos", 4, None, True),
    ("pmos", 5, 10.0, False),
    ("nmos", 1, None, True),
])
def test_fingers(layout, device, nf, l, dummies):
    cell, record = draw(layout, device, w=1.0 * nf, l=l, nf=nf, dummies=dummies)
    length = round(record.l * 1000)
    boxes = gates(cell)

    assert len(boxes) == (nf + 2 if dummies else nf)
    assert all(box.width() == length for box in boxes)
    pitches = {right.left - left.left for left, right in zip(boxes, boxes[1:])}
    assert pitches == {length + 2 * tech.rule_nm("Cnt.f") + tech.rule_nm("Cnt.a")}

    kinds = ["dummy"] + ["active"] * nf + ["dummy"] if dummies else ["active"] * nf
    assert [kind for _, _, kind in record.fingers] == kinds
    assert [(x1, x2) for x1, x2, _ in record.fingers] == [(box.left, box.right) for box in boxes]


# GATE CONTACTS
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("contacts", mos.CONTACT_STYLES)
def test_gate_contacts(layout, device, contacts):
    cell, record = draw(layout, device, w=3.0, nf=3, contacts=contacts, dummies=True)
    width = round(record.finger_width * 1000)
    cuts = gate_contacts(cell)

    for x1, x2, kind in record.fingers:
        if kind != "active":
            continue
        boxes = [polygon.bbox() for polygon in cuts.inside(column(x1, x2)).each()]
        above = [box for box in boxes if box.bottom > width]
        below = [box for box in boxes if box.top < 0]
        assert above
        assert len(above) + len(below) == len(boxes)
        assert bool(below) == (contacts == "two")


# DUMMIES ON THE SHARED NET
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("nf, contacts", [(2, "one"), (3, "two"), (4, "two"), (5, "one")])
def test_dummy_nets(layout, device, nf, contacts):
    cell, record = draw(layout, device, w=1.0 * nf, nf=nf, contacts=contacts, dummies=True)
    assert record.dummy_nets == (["S", "S"] if nf % 2 == 0 else ["S", "D"])
    assert record.dummy_nets == mos.dummy_nets(nf)

    pieces = {net: piece(cell, record, net) for net in ("D", "S")}
    assert all(metal.count() == 1 for metal in pieces.values())
    assert (pieces["D"] & pieces["S"]).is_empty()

    cuts = gate_contacts(cell)
    dummies = [(x1, x2) for x1, x2, kind in record.fingers if kind == "dummy"]
    for (x1, x2), net in zip(dummies, record.dummy_nets):
        other = "S" if net == "D" else "D"
        vias = vias_over(cell, cuts.inside(column(x1, x2)))
        assert not vias.is_empty()
        assert (vias - pieces[net]).is_empty()
        assert vias.interacting(pieces[other]).is_empty()


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("nf", [2, 3])
def test_dummy_diffusions(layout, device, nf):
    cell, record = draw(layout, device, w=1.0 * nf, nf=nf, dummies=True)
    width = round(record.finger_width * 1000)
    diffusion = region(cell, "Cont").inside(region(cell, "Activ")).outside(region(cell, "GatPoly"))
    spacing = 2 * tech.rule_nm("Cnt.f") + tech.rule_nm("Cnt.a")

    dummies = [(x1, x2) for x1, x2, kind in record.fingers if kind == "dummy"]
    for (x1, x2), net in zip(dummies, record.dummy_nets):
        other = "S" if net == "D" else "D"
        for side in (column(x1 - spacing, x1, 0, width), column(x2, x2 + spacing, 0, width)):
            vias = vias_over(cell, diffusion.inside(side))
            assert not vias.is_empty()
            assert (vias - piece(cell, record, net)).is_empty()
            assert vias.interacting(piece(cell, record, other)).is_empty()


# BODY TIE
def tie(cell):
    return region(cell, "Activ").not_interacting(region(cell, "GatPoly"))


@pytest.mark.parametrize("device", DEVICES)
def test_tie(layout, device):
    cell, record = draw(layout, device, w=2.0, nf=2)
    strip = tie(cell)

    assert strip.count() == 1
    assert record.pins["B"][0] == "Metal1"
    assert not strip.interacting(kdb.Region(record.pins["B"][1])).is_empty()
    assert "B" in labels(cell, "Metal1")
    if device == "nmos":
        assert (strip - region(cell, "pSD")).is_empty()
    else:
        assert (strip - region(cell, "NWell")).is_empty()
        assert (strip & region(cell, "pSD")).is_empty()


@pytest.mark.parametrize("device", DEVICES)
def test_no_tie(layout, device):
    cell, record = draw(layout, device, w=2.0, nf=2, tie=False)
    assert tie(cell).is_empty()
    assert "B" not in record.pins
    assert "B" not in labels(cell, "Metal1")


# SIZE GRID
@pytest.fixture(scope="module")
def grid():
    return build.load_grid()


def test_grid_draws(grid):
    layout = build.new_layout()
    for entry in grid.cells():
        parameters = {key: value for key, value in entry.items() if key != "name"}
        cell, record = mos.draw(layout, entry["name"], **parameters)
        assert set(record.pins) == {"D", "G", "S", "B"}, entry["name"]
        assert labels(cell, "Metal1") | labels(cell, "Metal2") == {"D", "G", "S", "B"}, entry["name"]


def test_grid_coverage(grid):
    cells = grid.cells()
    assert len(cells) <= 24
    assert {cell["device"] for cell in cells} == set(DEVICES)
    assert {cell["contacts"] for cell in cells} == set(mos.CONTACT_STYLES)
    assert {cell["dummies"] for cell in cells} == {True, False}

    for device in DEVICES:
        own = [cell for cell in cells if cell["device"] == device]
        fingers = {round(cell["w"] / cell["nf"], 6) for cell in own}
        lengths = {cell["l"] for cell in own}
        counts = {cell["nf"] for cell in own}
        assert {0.3, 1.0, 10.0} <= fingers, device
        assert {minimum(device), 1.0, 10.0} <= lengths, device
        assert {1, 2} <= counts, device
        assert any(nf > 2 and nf % 2 for nf in counts), device
        assert any(nf >= 16 for nf in counts), device


def test_grid_netlist(grid):
    committed = grid.NETLIST.read_text()
    assert committed == grid.netlist(grid.records())
    assert "generated" in committed.splitlines()[0]
