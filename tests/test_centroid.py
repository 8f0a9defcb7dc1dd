from pathlib import Path

import klayout.db as kdb
import pytest

from laven import build
from laven.checks import CheckError, centroid
from laven.shapes import layer_index, rect

CASES = Path(__file__).resolve().parent / "cases" / "centroid"

LENGTH = 500  # nm, gate length
WIDTH = 1000  # nm, finger width
CUT = 160  # nm, contact
ENCLOSURE = 70  # nm, Activ past the contacts
SPACE = 300  # nm, gate to contact
PITCH = LENGTH + 2 * SPACE + CUT
END = ENCLOSURE + CUT + SPACE  # Activ end to the first gate
GAP = 600  # nm between islands
ROW = 4000  # nm between rows

PAIR = (["DA", "DA", "T", "DB", "T", "DA", "DA"], ["DA", "INP", "INN", "INN", "INP", "DA"])
MIRROR = (["VSS", "VSS", "OUT", "VSS", "REF", "VSS", "OUT", "VSS", "VSS"],
          ["VSS", "REF", "REF", "REF", "REF", "REF", "REF", "VSS"])
PAIR_GROUP = [("INP", "DA"), ("INN", "DB")]
MIRROR_GROUP = [("REF", "REF"), ("REF", "OUT")]


def label(cell, net, x, y):
    cell.shapes(layer_index(cell.layout(), "Metal1", "text")).insert(kdb.Text(net, kdb.Trans(x, y)))


def island_width(gates):
    return 2 * END + len(gates) * LENGTH + (len(gates) - 1) * (2 * SPACE + CUT)


def island(cell, x, y, nets, gates, shifts=None):
    """Fingers on one Activ from (x, y); nets[i] is the diffusion left of gate i, None for one without contacts.

    `shifts` moves gates, by index, to the right by so many nm.
    """
    shifts = shifts or {}
    rect(cell, "Activ", x, y, x + island_width(gates), y + WIDTH)
    for index, net in enumerate(nets):
        if net is None:
            continue
        column = x + ENCLOSURE + index * PITCH
        rect(cell, "Cont", column, y + 420, column + CUT, y + 580)
        rect(cell, "Metal1", column - 60, y + 100, column + CUT + 60, y + WIDTH - 100)
        label(cell, net, column + 80, y + 500)
    for index, net in enumerate(gates):
        left = x + END + index * PITCH + shifts.get(index, 0)
        rect(cell, "GatPoly", left, y - 600, left + LENGTH, y + WIDTH + 180)
        rect(cell, "Cont", left + 170, y - 500, left + 330, y - 340)
        rect(cell, "Metal1", left + 100, y - 570, left + 400, y - 270)
        label(cell, net, left + 250, y - 420)


def draw(tmp_path, name, islands):
    """A GDS of one cell `name` holding the islands, each (x, y, nets, gates) with an optional map of gate shifts."""
    layout = build.new_layout()
    cell = layout.create_cell(name)
    for spec in islands:
        island(cell, *spec)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def abba(tmp_path, shifts=None):
    return draw(tmp_path, "pair", [(0, 0, *PAIR, shifts)])


# PAIRS
def test_abba_pair_passes(tmp_path):
    result = centroid.check(abba(tmp_path), CASES / "pair.spice", [PAIR_GROUP])
    assert result.passed, result.line()
    assert result.worst.size == 0
    assert result.sources == {"INP:DA": (1, 2), "INN:DB": (1, 2)}


@pytest.mark.parametrize("shift, passed", [(10, True), (20, False)])
def test_one_and_two_grid_steps(tmp_path, shift, passed):
    result = centroid.check(abba(tmp_path, {1: shift}), CASES / "pair.spice", [PAIR_GROUP])
    assert result.worst.size == shift / 2
    assert result.worst.dx == -shift / 2 and result.worst.dy == 0
    assert result.passed is passed


@pytest.mark.parametrize("lift, passed", [(10, True), (20, False)])
def test_offset_in_y(tmp_path, lift, passed):
    """Two rows, A over B and B over A; the upper A island raised by `lift`."""
    second = island_width(["INP"]) + GAP
    islands = [(0, 0, ["T", "DA"], ["INP"]), (second, 0, ["DB", "T"], ["INN"]),
               (0, ROW, ["T", "DB"], ["INN"]), (second, ROW + lift, ["DA", "T"], ["INP"])]
    result = centroid.check(draw(tmp_path, "pair", islands), CASES / "pair.spice", [PAIR_GROUP])
    assert result.worst.size == lift / 2
    assert result.worst.dx == 0
    assert result.passed is passed


def test_flipped_finger_fails(tmp_path):
    """A B B A on three islands; the last A faces like the first, so A has both sources on the left."""
    first = island_width(["INP"])
    middle = island_width(["INN", "INN"])
    islands = [(0, 0, ["T", "DA"], ["INP"]), (first + GAP, 0, ["DB", "T", "DB"], ["INN", "INN"]),
               (first + middle + 2 * GAP, 0, ["T", "DA"], ["INP"])]
    result = centroid.check(draw(tmp_path, "pair", islands), CASES / "pair.spice", [PAIR_GROUP])
    assert result.worst.size == 0
    assert not result.passed
    assert result.sources == {"INP:DA": (2, 2), "INN:DB": (1, 2)}
    assert "INP:DA source left in 2 of 2" in result.line()


# TWO GROUPS
def two(tmp_path, pair_shifts=None, mirror_shifts=None):
    return draw(tmp_path, "two", [(0, 0, *PAIR, pair_shifts), (0, ROW, *MIRROR, mirror_shifts)])


def test_mirror_of_unequal_devices_passes(tmp_path):
    result = centroid.check(two(tmp_path), CASES / "two.spice", [PAIR_GROUP, MIRROR_GROUP])
    assert result.passed, result.line()
    assert result.sources["REF:REF"] == (1, 2)
    assert result.sources["REF:OUT"] == (2, 4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_of_two_groups_is_reported(tmp_path, order):
    gds = two(tmp_path, {1: 20}, {3: 60})
    groups = [[PAIR_GROUP, MIRROR_GROUP][index] for index in order]
    result = centroid.check(gds, CASES / "two.spice", groups)
    assert not result.passed
    worst = result.worst
    assert (worst.first, worst.second, worst.size, worst.dx) == ("REF:REF", "REF:OUT", 30, -30)
    assert "worst offset 30.0 nm" in result.line()
    assert sorted(offset.size for offset in result.offsets) == [10, 30]


# UNLABELLED MIDDLE NODES
def cascode(tmp_path):
    step = island_width(["REF", "CASC"]) + GAP
    islands = [(0, 0, ["VSS", None, "REF"], ["REF", "CASC"]),
               (step, 0, ["VSS", None, "OUT"], ["REF", "CASC"]),
               (2 * step, 0, ["OUT", None, "VSS"], ["CASC", "REF"]),
               (3 * step, 0, ["REF", None, "VSS"], ["CASC", "REF"])]
    return draw(tmp_path, "cascode", islands)


def test_cascode_keyed_through_its_middle_node(tmp_path):
    groups = [["REF:CASC:REF", "REF:CASC:OUT"], [("CASC", "REF"), ("CASC", "OUT")]]
    result = centroid.check(cascode(tmp_path), CASES / "cascode.spice", groups)
    assert result.passed, result.line()
    assert result.sources == {"REF:CASC:REF": (1, 2), "REF:CASC:OUT": (1, 2), "CASC:REF": (1, 2), "CASC:OUT": (1, 2)}


def test_key_forms():
    assert centroid.parse_key("INP:DA") == ("INP", "DA")
    assert centroid.parse_key("REF:CASC:OUT") == ("REF", ("CASC", "OUT"))
    assert centroid.key_text(("REF", ("CASC", "OUT"))) == "REF:CASC:OUT"
    with pytest.raises(CheckError, match="not GATE:DRAIN"):
        centroid.parse_key("INP")


# BAD INPUT
def test_unknown_device_fails(tmp_path):
    with pytest.raises(CheckError, match="no device of gate INP on DB"):
        centroid.check(abba(tmp_path), CASES / "pair.spice", [[("INP", "DB"), ("INN", "DB")]])


def test_netlist_short_of_a_finger_fails(tmp_path):
    netlist = tmp_path / "pair.spice"
    lines = (CASES / "pair.spice").read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith("X3 ")) + "\n")
    with pytest.raises(CheckError, match="2 fingers drawn and 1 extracted"):
        centroid.check(abba(tmp_path), netlist, [PAIR_GROUP])


def test_netlist_of_another_drawing_fails(tmp_path):
    with pytest.raises(CheckError, match="no device of the netlist"):
        centroid.check(draw(tmp_path, "pair", [(0, 0, *MIRROR)]), CASES / "pair.spice", [PAIR_GROUP])


@pytest.mark.parametrize("name, message", [("garbled.spice", "3 nets"), ("none.spice", "missing")])
def test_bad_netlist_fails(tmp_path, name, message):
    with pytest.raises(CheckError, match=message):
        centroid.check(abba(tmp_path), CASES / name, [PAIR_GROUP])


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "pair.gds"
    path.write_text("not a layout")
    with pytest.raises(CheckError, match="cannot be read"):
        centroid.check(path, CASES / "pair.spice", [PAIR_GROUP])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        centroid.check(tmp_path / "pair.gds", CASES / "pair.spice", [PAIR_GROUP])


def test_group_of_one_fails(tmp_path):
    with pytest.raises(CheckError, match="fewer than two"):
        centroid.check(abba(tmp_path), CASES / "pair.spice", [[("INP", "DA")]])


def test_command_exit_codes(tmp_path):
    good, netlist = str(abba(tmp_path)), str(CASES / "pair.spice")
    assert centroid.main([good, netlist, "--group", "INP:DA,INN:DB"]) == 0
    (tmp_path / "shifted").mkdir()
    shifted = str(abba(tmp_path / "shifted", {1: 20}))
    assert centroid.main([shifted, netlist, "--group", "INP:DA,INN:DB"]) == 1
    assert centroid.main([good, str(CASES / "none.spice"), "--group", "INP:DA,INN:DB"]) == 1
    assert centroid.main([good, netlist, "--group", "INP"]) == 1
