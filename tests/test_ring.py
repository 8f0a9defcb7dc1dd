import klayout.db as kdb
import pytest

from laven import build, tech
from laven.checks import CheckError, ring
from laven.shapes import contacts, layer_index, rect

INNER = kdb.Box(-1000, -1000, 9000, 3000)  # nm; the long sides run past the 6 um gap limit
WIDTH = 300  # nm, ring Activ
ENCLOSURE = 70  # nm, Activ past the contacts
SLIT = 100  # nm


def device(cell, x, y, kind):
    """Two gate fingers across a 2 um by 1 um Activ; P+ under pSD for the n-well ring."""
    rect(cell, "Activ", x, y, x + 2000, y + 1000)
    for left in (600, 1200):
        rect(cell, "GatPoly", x + left, y - 180, x + left + 200, y + 1180)
    if kind == "n":
        rect(cell, "pSD", x - 180, y - 300, x + 2180, y + 1300)


def draw_ring(cell, kind, bare_top=False):
    """A ring of Activ, contacts and Metal1 around INNER; `bare_top` leaves the top side without contacts."""
    outer = INNER.enlarged(WIDTH, WIDTH)
    sides = [
        kdb.Box(outer.left, outer.bottom, outer.right, INNER.bottom),
        kdb.Box(outer.left, INNER.top, outer.right, outer.top),
        kdb.Box(outer.left, INNER.bottom, INNER.left, INNER.top),
        kdb.Box(INNER.right, INNER.bottom, outer.right, INNER.top),
    ]
    for index, side in enumerate(sides):
        rect(cell, "Activ", side.left, side.bottom, side.right, side.top)
        rect(cell, "Metal1", side.left, side.bottom, side.right, side.top)
        if bare_top and index == 1:
            continue
        space = ENCLOSURE if index < 2 else tech.rule_nm("Cnt.b")
        contacts(cell, side.left + ENCLOSURE, side.bottom + space, side.right - ENCLOSURE, side.top - space)
    if kind == "p":
        grown, hole = outer.enlarged(30, 30), INNER.enlarged(-30, -30)
        psd = kdb.Region(grown) - kdb.Region(hole)
        cell.shapes(layer_index(cell.layout(), "pSD")).insert(psd)
    supply = "VSS" if kind == "p" else "VDD"
    cell.shapes(layer_index(cell.layout(), "Metal1", "text")).insert(
        kdb.Text(supply, kdb.Trans(outer.left + 150, outer.bottom + 150)))


def cut(cell, names):
    """A 0.1 um slit across the right side of the ring through the named layers, and the contacts it meets."""
    right = INNER.right
    slit = kdb.Region(kdb.Box(right - 100, 1000, right + WIDTH + 100, 1000 + SLIT))
    layout = cell.layout()
    for name in names + ("Cont",):
        shapes = cell.shapes(layer_index(layout, name))
        kept = kdb.Region(shapes) - slit if name != "Cont" else kdb.Region(shapes).not_interacting(slit)
        shapes.clear()
        shapes.insert(kept)


def draw(tmp_path, kind="p", with_ring=True, outside=False, slit=None, bare_top=False, strip=False):
    layout = build.new_layout()
    cell = layout.create_cell("group")
    device(cell, 0, 0, kind)
    device(cell, 11000 if outside else 5000, 0, kind)
    if with_ring:
        draw_ring(cell, kind, bare_top)
    if strip:
        rect(cell, "Activ", -1300, -1300, 9300, -1000)
        contacts(cell, -1230, -1230, 9230, -1070)
        rect(cell, "Metal1", -1300, -1300, 9300, -1000)
        if kind == "p":
            rect(cell, "pSD", -1330, -1330, 9330, -970)
    if slit:
        cut(cell, slit)
    if kind == "n":
        rect(cell, "NWell", -2000, -2000, 14000, 4000)
    path = tmp_path / "group.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kind", ["p", "n"])
def test_closed_ring_passes(tmp_path, kind):
    result = ring.check(draw(tmp_path, kind), kind=kind)
    assert result.passed, result.reason
    assert result.fingers == 4
    assert 0.18 <= result.gap < 0.5
    assert "pass" in result.line()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_gap_through_activ_and_metal_fails(tmp_path, kind):
    result = ring.check(draw(tmp_path, kind, slit=("Activ", "Metal1")), kind=kind)
    assert not result.passed
    assert "open" in result.reason


def test_gap_in_metal_alone_fails(tmp_path):
    result = ring.check(draw(tmp_path, slit=("Metal1",)))
    assert not result.passed
    assert result.reason == "the Metal1 over the ring is open"


def test_gap_in_implant_fails(tmp_path):
    result = ring.check(draw(tmp_path, slit=("pSD",)))
    assert not result.passed
    assert "no closed loop" in result.reason


@pytest.mark.parametrize("kind", ["p", "n"])
def test_device_left_outside_fails(tmp_path, kind):
    result = ring.check(draw(tmp_path, kind, outside=True), kind=kind)
    assert not result.passed
    assert result.fingers == 2
    assert "2 of 4 devices outside the ring" in result.reason


@pytest.mark.parametrize("kind", ["p", "n"])
def test_missing_ring_fails(tmp_path, kind):
    result = ring.check(draw(tmp_path, kind, with_ring=False), kind=kind)
    assert not result.passed
    assert result.reason.startswith("no ")


def test_tie_strip_is_no_ring(tmp_path):
    result = ring.check(draw(tmp_path, with_ring=False, strip=True))
    assert not result.passed
    assert "no closed loop" in result.reason


def test_side_without_contacts_fails(tmp_path):
    result = ring.check(draw(tmp_path, bare_top=True))
    assert not result.passed
    assert result.gap > 10
    assert "between contacts" in result.reason


@pytest.mark.parametrize("drawn, checked", [("p", "n"), ("n", "p")])
def test_ring_of_the_other_kind_fails(tmp_path, drawn, checked):
    assert not ring.check(draw(tmp_path, drawn), kind=checked).passed


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "group.gds"
    path.write_text("not a layout")
    with pytest.raises(CheckError, match="cannot be read"):
        ring.check(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        ring.check(tmp_path / "none.gds")


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(CheckError, match="unknown"):
        ring.check(draw(tmp_path), kind="x")


def test_command_exit_codes(tmp_path):
    good = draw(tmp_path)
    assert ring.main(["--kind", "p", str(good)]) == 0
    assert ring.main(["--kind", "n", str(good)]) == 1
    assert ring.main(["--kind", "p", str(tmp_path / "none.gds")]) == 1
