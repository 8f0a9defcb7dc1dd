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


# EVERY DEVICE AGAINST THE SCHEMATIC
EXTRACTED = CASES / "cascode_n.spice"
SCHEMATIC = CASES / "cascode_n_schematic.spice"


def schematic_copy(tmp_path, old, new):
    """The schematic of cascode_n with one device line changed."""
    text = SCHEMATIC.read_text()
    assert text.count(old) == 1
    path = tmp_path / "schematic.spice"
    path.write_text(text.replace(old, new))
    return path


def failing(results):
    return [result.devices for result in results if not result.passed]


def test_every_device_of_a_composite_passes():
    results = fingers.compare(SCHEMATIC, EXTRACTED, "cascode_n")
    assert failing(results) == []
    counts = {result.devices: (result.nf, result.extracted) for result in results}
    assert counts == {"XMR": (2, 2), "XMO": (4, 4), "XMCR": (2, 2), "XMCO": (4, 4)}


@pytest.mark.parametrize("ng, total", [(5, "8u"), (3, "8u")], ids=["too few drawn", "too many drawn"])
def test_one_ng_changed_fails(tmp_path, ng, total):
    changed = schematic_copy(tmp_path, "XMO XO REF VSS VSS sg13_hv_nmos w=8u l=1u ng=4",
                             f"XMO XO REF VSS VSS sg13_hv_nmos w={total} l=1u ng={ng}")
    results = fingers.compare(changed, EXTRACTED, "cascode_n")
    assert failing(results) == ["XMO"]
    result = next(result for result in results if result.devices == "XMO")
    assert (result.nf, result.extracted) == (ng, 4)


def test_finger_width_off_by_one_grid_step_fails(tmp_path):
    changed = schematic_copy(tmp_path, "XMO XO REF VSS VSS sg13_hv_nmos w=8u", "XMO XO REF VSS VSS sg13_hv_nmos w=8.02u")
    assert failing(fingers.compare(changed, EXTRACTED, "cascode_n")) == ["XMO"]


def test_finger_width_is_w_over_ng():
    result = next(result for result in fingers.compare(SCHEMATIC, EXTRACTED, "cascode_n") if result.devices == "XMO")
    assert result.widths == (2.0,) * 4 and result.extracted_widths == (2.0,) * 4


def test_fingers_that_no_device_has_fail(tmp_path):
    changed = schematic_copy(tmp_path, "XMCO OUT CASC XO", "XMCO OUT CASC XR")
    results = fingers.compare(changed, EXTRACTED, "cascode_n")
    assert sorted(failing(results)) == ["XMCO", "none"]


def test_devices_on_the_same_nets_are_taken_together(tmp_path):
    changed = schematic_copy(tmp_path, "XMO XO REF VSS VSS sg13_hv_nmos w=8u l=1u ng=4 m=1",
                             "XMO XO REF VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1\n"
                             "XMP XO REF VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1")
    results = fingers.compare(changed, EXTRACTED, "cascode_n")
    assert failing(results) == []
    assert any(result.devices == "XMO+XMP" and result.nf == 4 for result in results)


def test_extracted_dummies_are_skipped():
    lines = [line for line in EXTRACTED.read_text().splitlines() if "sg13_hv_nmos" in line]
    dummies = [line for line in lines if len({word.split("__")[0] for word in line.split()[1:4]}) == 1]
    assert len(dummies) == 4
    assert sum(result.extracted for result in fingers.compare(SCHEMATIC, EXTRACTED, "cascode_n")) == len(lines) - 4


def test_a_cell_without_devices_is_not_applicable(tmp_path):
    path = tmp_path / "passive.spice"
    path.write_text(".subckt passive A B\nXC1 A B cap_cmim w=5u l=5u m=1\n.ends\n")
    (result,) = fingers.compare(path, path, "passive")
    assert result.passed and "not applicable" in result.line()


@pytest.mark.parametrize("which", ["schematic", "extracted"])
def test_a_missing_netlist_fails(tmp_path, which):
    paths = {"schematic": SCHEMATIC, "extracted": EXTRACTED}
    paths[which] = tmp_path / "none.spice"
    with pytest.raises(CheckError, match="missing"):
        fingers.compare(paths["schematic"], paths["extracted"], "cascode_n")


@pytest.mark.parametrize("which", ["schematic", "extracted"])
def test_a_garbled_width_fails(tmp_path, which):
    paths = {"schematic": SCHEMATIC, "extracted": EXTRACTED}
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(paths[which].read_text().replace(" w=", " w=wide", 1))
    paths[which] = garbled
    with pytest.raises(CheckError, match="no number for w"):
        fingers.compare(paths["schematic"], paths["extracted"], "cascode_n")


def test_schematic_without_the_cell_fails():
    with pytest.raises(CheckError, match="no subcircuit other"):
        fingers.compare(SCHEMATIC, EXTRACTED, "other")


def test_command_holds_every_device(tmp_path):
    gds = tmp_path / "cascode_n.gds"
    layout = build.new_layout()
    layout.create_cell("cascode_n")
    layout.write(str(gds))
    assert fingers.main([str(gds), str(EXTRACTED), "--schematic", str(SCHEMATIC)]) == 0
    changed = schematic_copy(tmp_path, "XMO XO REF VSS VSS sg13_hv_nmos w=8u l=1u ng=4", "XMO XO REF VSS VSS sg13_hv_nmos w=8u l=1u ng=5")
    assert fingers.main([str(gds), str(EXTRACTED), "--schematic", str(changed)]) == 1


@pytest.mark.parametrize("total, passes", [("8.0016u", True), ("8.0024u", False)],
                         ids=["0.4 nm off passes", "0.6 nm off fails"])
def test_finger_width_tolerance_is_half_a_nanometre(tmp_path, total, passes):
    changed = schematic_copy(tmp_path, "XMO XO REF VSS VSS sg13_hv_nmos w=8u", f"XMO XO REF VSS VSS sg13_hv_nmos w={total}")
    assert failing(fingers.compare(changed, EXTRACTED, "cascode_n")) == ([] if passes else ["XMO"])
