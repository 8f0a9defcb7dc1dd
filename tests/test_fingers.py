from pathlib import Path

import klayout.db as kdb
import pytest

from laven import build, mos, tech
from laven.checks import CheckError, fingers

CASES = Path(__file__).resolve().parent / "cases" / "fingers"


def draw(tmp_path, remove=None, **options):
    """A four-finger device named dut in a GDS file; `remove` drops that active finger's poly."""
    layout = build.new_layout()
    cell, record = mos.draw(layout, "dut", "nmos", 4.0, 0.5, 4, contacts="two", **options)
    if remove is not None:
        x_left, x_right, _ = [finger for finger in record.fingers if finger[2] == "active"][remove]
        poly = layout.layer(*tech.layer("GatPoly"))
        doomed = [shape for shape in cell.shapes(poly).each()
                  if shape.box.left == x_left and shape.box.right == x_right]
        assert len(doomed) == 1
        cell.shapes(poly).erase(doomed[0])
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    return path


def test_good_cell_passes(tmp_path):
    result = fingers.count(draw(tmp_path, dummies=True), CASES / "dut.spice", 4)
    assert result.passed
    assert (result.netlist, result.gds, result.dummies) == (4, 4, 2)


def test_drawn_finger_removed_fails(tmp_path):
    result = fingers.count(draw(tmp_path, remove=1), CASES / "dut.spice", 4)
    assert not result.passed and result.gds == 3


def test_extracted_finger_missing_fails(tmp_path):
    result = fingers.count(draw(tmp_path), CASES / "three.spice", 4)
    assert not result.passed and result.netlist == 3


def test_dummies_are_not_counted(tmp_path):
    with_dummies = fingers.count(draw(tmp_path, dummies=True), CASES / "dut.spice", 4)
    (tmp_path / "plain").mkdir()
    without = fingers.count(draw(tmp_path / "plain", dummies=False), CASES / "dut.spice", 4)
    assert with_dummies.gds == without.gds == 4


def test_piece_names_reduce_to_their_net():
    assert fingers.base_net("S__label1xt3") == "S"
    assert fingers.base_net("G") == "G"


@pytest.mark.parametrize("name, message", [("garbled.spice", "3 nets"), ("none.spice", "missing")])
def test_bad_netlist_fails(tmp_path, name, message):
    with pytest.raises(CheckError, match=message):
        fingers.count(draw(tmp_path), CASES / name, 4)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="no subcircuit other"):
        fingers.netlist_devices(CASES / "dut.spice", "other")


def test_bad_multiplier_fails(tmp_path):
    path = tmp_path / "m.spice"
    path.write_text((CASES / "dut.spice").read_text().replace("w=1u l=0.5u pre_layout=0\nX2", "w=1u l=0.5u ng=two\nX2"))
    with pytest.raises(CheckError, match="ng = 'two'"):
        fingers.netlist_devices(path, "dut")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "dut.gds"
    path.write_text("not a layout")
    with pytest.raises(CheckError, match="cannot be read"):
        fingers.count(path, CASES / "dut.spice", 4)


def test_command_exit_codes(tmp_path):
    gds = draw(tmp_path)
    assert fingers.main([str(gds), str(CASES / "dut.spice"), "--nf", "4"]) == 0
    assert fingers.main([str(gds), str(CASES / "dut.spice"), "--nf", "5"]) == 1
    assert fingers.main([str(gds), str(CASES / "none.spice"), "--nf", "4"]) == 1
